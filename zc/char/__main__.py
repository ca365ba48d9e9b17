# =============================================================================
# zc/char/__main__.py  command line of the characteriser
# =============================================================================

import argparse
import json
import sys
import time
from pathlib import Path

from .cells import CellError, find_cell
from .characterise import CAPACITANCE_FACTOR, LEF, CharError, Characteriser, lef_area
from .corners import CornerError, pick_corners, read_corners
from .liberty import library_text
from .logs import LogError
from .runs import Pool, RunError
from .specify import SpecifyError, with_specify
from .states import StateError
from .tables import TableError

RUNS = Path("build/char")
LIBRARIES = Path("build/lib")
VERILOG = Path("build/verilog")
MODEL = "cells/{cell}/{cell}.v"
FAILURES = (CellError, CharError, CornerError, LogError, RunError, SpecifyError, StateError, TableError, OSError)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m zc.char", description="characterise ZC cells in ngspice")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--workers", type=int, required=True, help="parallel ngspice runs")
    parser.add_argument("--corners", nargs="+", metavar="NAME", help="corners of signoff/zc.limits.toml (all)")
    return parser.parse_args(argv)


def slow_corner(corners):
    slow = [corner for corner in corners if corner.process == "ss"]
    if len(slow) != 1:
        raise CornerError(f"{len(slow)} slow (ss) corners in the limits, expected one")
    return slow[0]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    # the worker count is left out, because the committed views must not depend on the machine
    command = " ".join(["python3 -m zc.char", *options.cells,
                        *(["--corners", *options.corners] if options.corners else [])])
    started = time.monotonic()
    try:
        every = read_corners()
        corners = pick_corners(every, options.corners)
        slow = slow_corner(every)
        cells = [find_cell(name) for name in dict.fromkeys(options.cells)]
        RUNS.mkdir(parents=True, exist_ok=True)
        pool = Pool(RUNS, options.workers)
        records = {corner.name: [] for corner in corners}
        try:
            for cell in cells:
                cell_started = time.monotonic()
                characteriser = Characteriser(cell, corners, pool)
                characteriser.run(slow)
                wall = time.monotonic() - cell_started
                area = lef_area(LEF.format(cell=cell.name))
                total = sum(result.runs for result in characteriser.results.values())
                for name, record in characteriser.records(area).items():
                    record.update(command=command, workers=options.workers, cell_wall_seconds=round(wall, 1),
                                  cell_runs=total)
                    records[name].append(record)
                    for pin in record["inputs"]:
                        if not pin["one_value_fits"]:
                            print(f"note: {cell.name} {pin['name']} at {name}: its states' capacitances span "
                                  f"{pin['spread']:.2f} times, so no single value lies within "
                                  f"{CAPACITANCE_FACTOR} of each")
                    write(RUNS / f"{cell.name}.{name}.json", json.dumps(record, indent=1) + "\n")
                counts = ", ".join(f"{name} {result.runs}" for name, result in characteriser.results.items())
                busy = ", ".join(f"{name} {result.run_seconds:.0f}" for name, result in characteriser.results.items())
                print(f"{cell.name}: {total} runs ({counts}) in {wall:.1f} s on {options.workers} workers; "
                      f"ngspice seconds by corner: {busy}")
        finally:
            pool.close()

        for corner in corners:
            write(LIBRARIES / f"{corner.library}.lib", library_text(corner, records[corner.name]))
        model_corner = next((corner for corner in corners if corner.process == "tt"), corners[0])
        for record in records[model_corner.name]:
            model = Path(MODEL.format(cell=record["cell"])).read_text()
            write(VERILOG / f"{record['cell']}.v", with_specify(model, record))
    except FAILURES as error:
        print(f"zc.char: error: {error}", file=sys.stderr)
        return 1
    print(f"zc.char: done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
