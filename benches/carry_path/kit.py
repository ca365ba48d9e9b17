# =============================================================================
# benches/carry_path/kit.py  kit cells and the kit-only mapping
# =============================================================================

import json
import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
SITE_AREA_UM2 = 0.48 * 3.78
FLIP_FLOP = "sg13g2_dfrbpq_1"
SLOW_LIBERTY = "sg13g2_stdcell_slow_1p08V_125C.lib"


class KitError(Exception):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, KIT, *parts)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def stdcell_spice():
    return kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def stdcell_liberty(name=SLOW_LIBERTY):
    return kit_file("libs.ref", "sg13g2_stdcell", "lib", name)


# -- Cell facts ----------------------------------------------------------------

@lru_cache(maxsize=None)
def subckts(spice_path=None):
    # name -> (ports, transistor count)
    text = Path(spice_path or stdcell_spice()).read_text()
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, ports, count = words[1], tuple(words[2:]), 0
        elif head == ".ends" and name:
            cells[name] = (ports, count)
            name = None
        elif name and head.startswith("x") and any(word.startswith("sg13_lv_") for word in words):
            count += 1
    if not cells:
        raise KitError(f"{spice_path}: no subcircuit read")
    return cells


def ports_of(cell):
    try:
        return subckts()[cell][0]
    except KeyError:
        raise KitError(f"{cell} is not in the kit's SPICE cells") from None


def transistors_of(cell):
    try:
        return subckts()[cell][1]
    except KeyError:
        raise KitError(f"{cell} is not in the kit's SPICE cells") from None


@lru_cache(maxsize=None)
def areas(liberty_path=None):
    text = Path(liberty_path or stdcell_liberty()).read_text()
    found = dict(re.findall(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*area\s*:\s*([0-9.]+)", text))
    if not found:
        raise KitError(f"{liberty_path}: no cell area read")
    return {name: float(area) for name, area in found.items()}


def sites_of(cell):
    try:
        return round(areas()[cell] / SITE_AREA_UM2)
    except KeyError:
        raise KitError(f"{cell} has no area in the kit's Liberty") from None


# -- Kit-only mapping ----------------------------------------------------------

def netlist_json(netlist, out):
    # yosys reads the mapped netlist against the kit's cells and writes it as JSON
    script = f"read_liberty -lib {stdcell_liberty()}; read_verilog {netlist}; hierarchy -top acc16; write_json {out}"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if done.returncode != 0:
        raise KitError(f"yosys could not read {netlist}: {done.stderr.strip()[-400:]}")
    return json.loads(Path(out).read_text())
