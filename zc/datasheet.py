# =============================================================================
# zc/datasheet.py  one-page datasheet of a cell from its runs
# =============================================================================

import argparse
import csv
import itertools
import json
import re
import sys
from pathlib import Path

from zc import template as tp
from zc.char.cells import CellError, evaluate
from zc.char.decks import CHARGE_LOAD_PF
from zc.char.specify import SpecifyError, point_of

# -- Where figures come from ---------------------------------------------------

CHAR_DIR = Path("build/char")
LEVELS_CSV = Path("build/levels/values.csv")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
LEVEL_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")

TITLES = {
    "zc_xnxo2_1": "dual-output XOR/XNOR",
    "zc_fa20c_1": "full adder with complemented carry",
    "zc_cinv_2": "carry inverter and repeater",
}

# The kit has no full adder, so its peers are one mapping onto kit cells.
# S is XNOR(A ^ B, CIN_N) on xor2 and xnor2, and COUT_N is
# !(A & B | (A ^ B) & CIN) on a22oi, with CIN from the inverter.
KIT_PEERS = {
    "zc_xnxo2_1": ("sg13g2_xor2_1", "sg13g2_xnor2_1"),
    "zc_fa20c_1": ("sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1"),
    "zc_cinv_2": ("sg13g2_inv_2", "sg13g2_buf_2"),
}

# Benches whose rows fill a cell's levels table
LEVEL_BENCHES = {
    "zc_xnxo2_1": ("pass_levels",),
    "zc_fa20c_1": ("adder_levels", "pass_levels"),
}

LEVEL_NODES = {
    "zc_xnxo2_1": (("X of zc_xnxo2_1", "x"), ("XN of zc_xnxo2_1", "xn"),
                   ("X of sg13g2_xor2_1", "xor2"), ("Y of sg13g2_xnor2_1", "xnor2")),
    "zc_fa20c_1": (("S of zc_fa20c_1", "fa20c_s"), ("COUT_N of zc_fa20c_1", "fa20c_cout_n"),
                   ("X of zc_fa20c_1", "fa20c_x"), ("XN of zc_fa20c_1", "fa20c_xn"),
                   ("X of sg13g2_xor2_1", "xor2"), ("Y of sg13g2_xnor2_1", "xnor2")),
}


class DatasheetError(RuntimeError):
    pass


# -- Inputs --------------------------------------------------------------------

def load_char(cell, corner, char_dir=CHAR_DIR):
    path = Path(char_dir) / f"{cell}.{corner}.json"
    if not path.is_file():
        raise DatasheetError(f"{path} missing: run the characteriser first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not readable JSON: {error}") from None


def load_levels(path=LEVELS_CSV):
    """{(corner, figure): value} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} missing: make build/levels/values.csv writes it")
    values = {}
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    for row in rows:
        try:
            figure = row["row"]
            corner = row["where"]
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: unreadable row {row}") from None
        if (corner, figure) in values:
            raise DatasheetError(f"{path}: {figure} at {corner} given twice")
        values[(corner, figure)] = value
    return values


def transistor_count(cdl):
    text = Path(cdl).read_text()
    count = sum(1 for line in text.splitlines() if re.match(r"^[MmXx]\w*\s", line))
    if count == 0:
        raise DatasheetError(f"{cdl} holds no device")
    return count


def kit_width(cell):
    text = tp.KIT_LEF.read_text()
    match = re.search(rf"^MACRO {cell}\n.*?SIZE\s+([\d.]+)\s+BY", text, re.S | re.M)
    if not match:
        raise DatasheetError(f"{cell} not in the kit LEF")
    return float(match.group(1))


# -- Table lookups -------------------------------------------------------------

def at_point(arc, table, slew, load, source="tables"):
    slews = arc["slews_ns"]
    loads = arc["loads_pf"]
    try:
        i = next(k for k, value in enumerate(slews) if abs(value - slew) < 1e-9)
        j = next(k for k, value in enumerate(loads) if abs(value - load) < 1e-9)
    except StopIteration:
        raise DatasheetError(f"{slew} ns / {load} pF is not a table point") from None
    return arc[source][table][i][j]


def arcs_of(data):
    for output in data["outputs"]:
        for arc in output["arcs"]:
            yield output["name"], arc


# -- Page ----------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def function_rows(data):
    inputs = [pin["name"] for pin in data["inputs"]]
    outputs = [output["name"] for output in data["outputs"]]
    rows = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        scope = dict(zip(inputs, values))
        row = list(values)
        for output in data["outputs"]:
            try:
                row.append(evaluate(output["function"], scope))
            except CellError as error:
                raise DatasheetError(str(error)) from None
        rows.append(row)
    return inputs + outputs, rows


def worst_state(pin):
    # the largest charge over swing of any side state and edge, in pF
    states = pin.get("states")
    if not states:
        raise DatasheetError(f"{pin['name']} has no capacitance by side state")
    return max(states.values())


def pass_inputs(chars):
    # A pin that an output follows through a pass device hands that output's
    # load to its own driver, which no Liberty capacitance can say.
    typ, slow = chars[CORNERS[0]], chars[CORNERS[1]]
    rows = []
    for pin in typ["inputs"]:
        loaded = pin.get("loaded")
        if loaded is None:
            raise DatasheetError(f"{pin['name']} has no charge at a stated load")
        if not loaded["passes"]:
            continue
        slow_loaded = next(p for p in slow["inputs"] if p["name"] == pin["name"])["loaded"]
        rows.append([pin["name"], f"{loaded['load_pf'] * 1e3:.1f}", f"{pin['capacitance_pf'] * 1e3:.2f}",
                     f"{loaded['capacitance_pf'] * 1e3:.2f}", f"{slow_loaded['capacitance_pf'] * 1e3:.2f}",
                     loaded["state"]])
    if not rows:
        return []
    load = typ["inputs"][0]["loaded"]["load_pf"] * 1e3
    return [f"An output follows each input below through a pass device, so the input's driver also "
            f"charges that output's load. With {load:.1f} fF on every output, the driver carries the "
            "charge below, given as charge over swing on the worst edge and side state.", "",
            table(["pin", "output load (fF)", "Liberty C typ (fF)", "driver sees typ (fF)", "driver sees slow (fF)",
                   "worst state and edge"], rows), ""]


def page(cell, chars, levels, cdl):
    typ = chars[CORNERS[0]]
    width = typ["area_um2"] / tp.ROW_HEIGHT
    sites = round(width / tp.SITE_WIDTH)
    peers = KIT_PEERS.get(cell, ())
    peer_sites = sum(round(kit_width(peer) / tp.SITE_WIDTH) for peer in peers)
    peer_area = sum(kit_width(peer) * tp.ROW_HEIGHT for peer in peers)
    runs = {corner: chars[corner]["command"] for corner in CORNERS}

    out = [f"# {cell}: {TITLES.get(cell, cell)}", ""]
    out += ["This page is generated by zc/datasheet.py from the runs named in section 7. It must not "
            "be edited by hand, because `make datasheets` writes it again.", ""]

    out += ["## 1 Function", "", "The outputs follow this table in every corner.", ""]
    header, rows = function_rows(typ)
    out += [table(header, rows), ""]

    out += ["## 2 Cell", "", "The cell abuts sg13g2_stdcell on CoreSite rows.", ""]
    rows = [["transistors", transistor_count(cdl)],
            ["width", f"{sites} sites ({width:.2f} um)"],
            ["height", f"{tp.ROW_HEIGHT:.2f} um"],
            ["area", f"{typ['area_um2']:.2f} um2"]]
    if peers:
        rows.append([" + ".join(peers), f"{peer_sites} sites, {peer_area:.2f} um2"])
    out += [table(["item", "value"], rows), ""]

    out += ["## 3 Pins", "",
            f"Input capacitance is charge over swing with {CHARGE_LOAD_PF * 1e3:.0f} fF on every output, "
            "the geometric mean of the smallest and largest side state, so a pin draws more in its "
            "worst state, which is given beside it. An output driven only through pass devices "
            "carries the max_capacitance of Liberty.", ""]
    rows = []
    for pin in typ["inputs"]:
        slow = next(p for p in chars[CORNERS[1]]["inputs"] if p["name"] == pin["name"])
        rows.append([pin["name"], "input", f"{pin['capacitance_pf'] * 1e3:.2f}",
                     f"{slow['capacitance_pf'] * 1e3:.2f}", f"{worst_state(pin) * 1e3:.2f}",
                     f"{worst_state(slow) * 1e3:.2f}", ""])
    for output in typ["outputs"]:
        limit = output.get("max_capacitance_pf")
        rows.append([output["name"], "output", "", "", "", "",
                     f"{limit * 1e3:.0f}" if limit is not None else ""])
    out += [table(["pin", "direction", "C typ (fF)", "C slow (fF)", "worst state C typ (fF)",
                   "worst state C slow (fF)", "max C (fF)"], rows), ""]
    out += pass_inputs(chars)

    try:
        slew, load = point_of(typ)
    except SpecifyError as error:
        raise DatasheetError(str(error)) from None
    lightest = typ["loads_pf"][0]
    out += ["## 4 Delay and energy", "",
            f"Each arc is quoted at an input transition of {slew} ns and a load of "
            f"{load * 1e3:.2f} fF, the middle of the cell's own load index. Liberty holds the largest delay and, apart from it, the "
            "largest transition over the side states kept in screening, so the two can come from "
            "different states. Every table holds over the other output's allowed load, because each "
            f"point takes the worse of two runs, one with {lightest * 1e3:.0f} fF on the other output and "
            "one with its max_capacitance. Energy is the internal energy of one output edge, drawn from "
            f"the supplies less leakage, averaged over the kept states, with {lightest * 1e3:.0f} fF on the "
            "other output. A pass output takes its charge from the input driver, so such an edge can "
            "read slightly below zero.", ""]
    rows = []
    slow = chars[CORNERS[1]]
    for (name, arc), (_, arc_slow) in zip(arcs_of(typ), arcs_of(slow)):
        for edge, delay, transition, energy in (("rise", "cell_rise", "rise_transition", "rise_power"),
                                          ("fall", "cell_fall", "fall_transition", "fall_power")):
            rows.append([f"{arc['input']} to {name}", edge,
                         f"{at_point(arc, delay, slew, load) * 1e3:.1f}",
                         f"{at_point(arc_slow, delay, slew, load) * 1e3:.1f}",
                         f"{at_point(arc, transition, slew, load) * 1e3:.1f}",
                         f"{at_point(arc_slow, transition, slew, load) * 1e3:.1f}",
                         f"{at_point(arc, energy, slew, load, source='energy_pj') * 1e3:.2f}",
                         f"{at_point(arc_slow, energy, slew, load, source='energy_pj') * 1e3:.2f}"])
    out += [table(["arc", "output", "delay typ (ps)", "delay slow (ps)", "transition typ (ps)",
                   "transition slow (ps)", "energy typ (fJ)", "energy slow (fJ)"], rows), ""]

    out += ["## 5 Leakage", "", "Leakage is given for every input state.", ""]
    rows = []
    for state, state_slow in zip(typ["leakage"], slow["leakage"]):
        rows.append([state["when"], f"{state['power_pw']:.1f}", f"{state_slow['power_pw']:.1f}"])
    out += [table(["state", "typ (pW)", "slow (pW)"], rows), ""]

    nodes = LEVEL_NODES.get(cell, ())
    if nodes:
        out += ["## 6 Pass-node levels", "",
                "The lowest high and the highest low of each node over every input vector are "
                "given beside the kit's XOR and XNOR cells, driven and loaded alike.", ""]
        rows = []
        for corner in LEVEL_CORNERS:
            row = [corner]
            for _, key in nodes:
                high = levels.get((corner, f"{key}_high_min"))
                low = levels.get((corner, f"{key}_low_max"))
                if high is None or low is None:
                    raise DatasheetError(f"level of {key} at {corner} missing")
                row.append(f"{high:.4f} / {low * 1e6:.1f}")
            rows.append(row)
        out += [table(["corner"] + [f"{label}, high (V) / low (uV)" for label, _ in nodes], rows), ""]

    out += ["## 7 Runs", "", "Every figure above comes from one of these runs.", ""]
    rows = [[f"sections 3 to 5, {corner}", f"`{command}` on {chars[corner]['netlist']}"]
            for corner, command in runs.items()]
    if nodes:
        commands = " and ".join(f"`signoff sim signoff/zc.toml {bench}`" for bench in LEVEL_BENCHES[cell])
        rows.append(["section 6", f"{commands} on the extracted netlists"])
    out += [table(["figures", "run"], rows), ""]
    return "\n".join(out)


def write(cell, out_dir, char_dir=CHAR_DIR, levels_csv=LEVELS_CSV):
    chars = {corner: load_char(cell, corner, char_dir) for corner in CORNERS}
    levels = load_levels(levels_csv) if LEVEL_NODES.get(cell) else {}
    cdl = Path("cells") / cell / f"{cell}.cdl"
    text = page(cell, chars, levels, cdl)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / cell / "README.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zc.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out-dir", default="build/datasheets")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            print(write(cell, args.out_dir))
    except DatasheetError as error:
        print(f"zc.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
