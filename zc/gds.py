# =============================================================================
# zc/gds.py  flat GDS of each drawn cell from the ZC PCells
# =============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from zc import pcells


def build(name, out_dir):
    if name not in pcells.VARIANTS:
        raise KeyError(f"{name} is not a drawn cell")
    pcell, params = pcells.VARIANTS[name]
    library = pcells.library()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    variant = layout.create_cell(pcell, library.name(), params)
    if variant is None:
        raise RuntimeError(f"PCell {pcell} not in library {library.name()}")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)

    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zc.gds")
    parser.add_argument("cells", nargs="*", default=sorted(pcells.VARIANTS))
    parser.add_argument("--out-dir", default="build/gds", type=Path)
    args = parser.parse_args(argv)
    for name in args.cells:
        print(build(name, args.out_dir))
    return 0


if __name__ == "__main__":
    sys.exit(main())
