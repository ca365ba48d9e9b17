# =============================================================================
# zc/abc_read.py  Liberty read the way ABC reads it
# =============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from zc import template as tp

TOOL = "yosys-abc"
KIT_LIBRARY = tp.STDCELL / "lib" / "sg13g2_stdcell_{corner}.lib"
CELL = re.compile(r"^\s*cell\s*\(\s*\"?([A-Za-z_][\w]*)\"?\s*\)", re.MULTILINE)
LISTED = re.compile(r"^\s*\d+\s*:\s*(\S+)\s", re.MULTILINE)
REFUSED = re.compile(r"cannot|failed", re.IGNORECASE)


class AbcError(RuntimeError):
    pass


def library_cells(path):
    path = Path(path)
    if not path.is_file():
        raise AbcError(f"{path} is missing")
    cells = CELL.findall(path.read_text(errors="replace"))
    if not cells:
        raise AbcError(f"{path} names no cell")
    return cells


def read_together(kit, library, tool=TOOL):
    # ABC exits 0 on a missing file and refuses a library of fewer than three
    # cell classes, so our file is always read behind the kit's and judged by
    # the listing, not by the exit status alone.
    for path in (kit, library):
        if not Path(path).is_file():
            raise AbcError(f"{path} is missing")
    if shutil.which(tool) is None:
        raise AbcError(f"{tool} is not on PATH")
    # abc hangs on a long TMPDIR, so it gets the short one
    environment = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run([tool, "-c", f"read_lib -w {kit} {library}; print_lib"], capture_output=True,
                          text=True, env=environment)
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise AbcError(f"{tool} exited with {done.returncode} reading {library}: {last_line(log)}")
    refused = [line.strip() for line in log.splitlines() if REFUSED.search(line)]
    if refused:
        raise AbcError(f"{tool} reading {library}: {refused[0]}")
    return LISTED.findall(log)


def check_library(kit, library, tool=TOOL):
    wanted = library_cells(library)
    listed = set(read_together(kit, library, tool))
    missing = [cell for cell in wanted if cell not in listed]
    if missing:
        raise AbcError(f"{tool} does not list {', '.join(missing)} from {library}")
    return wanted


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zc.abc_read",
                                     description="read each Liberty file with ABC beside the kit's")
    parser.add_argument("libraries", nargs="+", metavar="LIB")
    args = parser.parse_args(argv)
    failed = 0
    for library in args.libraries:
        corner = re.sub(r"^zc_", "", Path(library).stem)
        try:
            cells = check_library(str(KIT_LIBRARY).format(corner=corner), library)
        except AbcError as error:
            print(f"zc.abc_read: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"zc.abc_read: {library}: {' '.join(cells)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
