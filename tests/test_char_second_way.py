# =============================================================================
# tests/test_char_second_way.py  characterised figures against separate decks
# =============================================================================

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from zc.char import grid

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "zc_xnxo2_1.spice"
LIBRARY = ROOT / "build" / "lib" / "zc_typ_1p20V_25C.lib"
RECORD = ROOT / "build" / "char" / "zc_xnxo2_1.typ_1p20V_25C.json"
VDD = 1.2
AGREE = 0.03

# One edge at t0 with the kit's 20-80% input transition; the window ends
# once every node has settled.
T0 = 1e-9
WINDOW = 3e-9


def built(path):
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: build it with `make lib` first"
    return path


def ramp(level_before, slew):
    full = slew / 0.6
    after = VDD - level_before
    return f"pwl(0 {level_before} {T0:.6e} {level_before} {T0 + full:.6e} {after})"


def deck(title, sources, load, measures, window=WINDOW):
    # typical corner, kit models through the run folder's .spiceinit; load is
    # one for both outputs, or X's and XN's
    return "\n".join([
        f"* {title}",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {built(NETLIST)}",
        ".temp 25",
        ".option seed=1",
        f"vvdd vdd 0 {VDD}",
        *sources,
        "xcell a b x xn vdd 0 zc_xnxo2_1",
        f"cx x 0 {load if isinstance(load, float) else load[0]}",
        f"cxn xn 0 {load if isinstance(load, float) else load[1]}",
        f".tran 1p {T0 + window:.6e} 0 1p",
        *measures,
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, text):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    folder.mkdir(exist_ok=True)
    shutil.copy(Path(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"error|failed|timestep too small", log, re.IGNORECASE), log
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE))
    return {name: float(value) for name, value in values.items()}


def liberty_table(pin, related, group, kind):
    library = parse_liberty(built(LIBRARY).read_text())
    cell = library.get_group("cell", "zc_xnxo2_1")
    entries = [entry for entry in cell.get_group("pin", pin).get_groups(group)
               if entry["related_pin"].value == related]
    assert len(entries) == 1
    table = entries[0].get_group(kind)
    slews = [float(value) for value in table["index_1"][0].value.split(",")]
    loads = [float(value) for value in table["index_2"][0].value.split(",")]
    return slews, loads, table.get_array("values")


def liberty_entry(pin, related, group, kind, slew, load):
    slews, loads, values = liberty_table(pin, related, group, kind)
    return values[slews.index(slew)][loads.index(load)]


# -- Delay ---------------------------------------------------------------------

def max_capacitance(pin):
    library = parse_liberty(built(LIBRARY).read_text())
    return float(library.get_group("cell", "zc_xnxo2_1").get_group("pin", pin)["max_capacitance"])


def test_a_to_x_rise_delay(tmp_path):
    # X rises when A rises under B = 0 and when A falls under B = 1, and XN
    # may carry 1 fF up to its max_capacitance; the table holds the slowest.
    slews, loads, values = liberty_table("X", "A", "timing", "cell_rise")
    load = min(loads, key=lambda value: abs(value - 0.0234))
    slew = 0.0966e-9
    delays = {}
    for b, a_before, a_edge in ((0, 0, "rise"), (VDD, VDD, "fall")):
        for other in (loads[0], max_capacitance("XN")):
            text = deck("A to X rise delay", [f"va a 0 {ramp(a_before, slew)}", f"vb b 0 {b}"],
                        (load * 1e-12, other * 1e-12),
                        [f".meas tran tpd trig v(a) val=0.6 {a_edge}=1 targ v(x) val=0.6 rise=1"])
            delays[(b, other)] = simulate(tmp_path, f"delay_b{int(b > 0)}_{other:g}", text)["tpd"]
    table = values[slews.index(0.0966)][loads.index(load)]
    assert delays[(0, loads[0])] != pytest.approx(delays[(VDD, loads[0])], rel=0.2)
    assert table == pytest.approx(max(delays.values()) * 1e9, rel=AGREE)


# -- Transition ----------------------------------------------------------------

def test_a_to_xn_fall_transition_between_points(tmp_path):
    # XN falls when A falls under B = 1, through the transmission gate that
    # carries A's slope, and when A rises under B = 0, through one device
    # from BN. The first has the shorter delay and the slower edge. X may
    # carry 1 fF up to its max_capacitance.
    slew, load = 0.9e-9, 0.14e-12
    slews, loads, values = liberty_table("XN", "A", "timing", "fall_transition")
    transitions = {}
    for b, a_before in ((VDD, VDD), (0, 0)):
        for other in (loads[0], max_capacitance("X")):
            text = deck("A to XN fall transition", [f"va a 0 {ramp(a_before, slew)}", f"vb b 0 {b}"],
                        (other * 1e-12, load),
                        [".meas tran tf trig v(xn) val=0.96 fall=1 targ v(xn) val=0.24 fall=1"], window=8e-9)
            transitions[(b, other)] = simulate(tmp_path, f"transition_b{int(b > 0)}_{other:g}", text)["tf"]
    table = grid.bilinear(slews, loads, values, 0.9, 0.14)
    assert transitions[(VDD, loads[0])] > 1.2 * transitions[(0, loads[0])]
    assert table == pytest.approx(max(transitions.values()) * 1e9, rel=0.05)


# -- Pin capacitance -----------------------------------------------------------

def test_b_capacitance_under_a_low(tmp_path):
    slew, load = 0.0186e-9, 1e-15
    text = deck("B charge under A = 0", ["va a 0 0", f"vb b 0 {ramp(0, slew)}"], load,
                [f".meas tran charge integ i(vb) from={T0:.6e} to={T0 + WINDOW:.6e}",
                 f".meas tran rest find i(vb) at={T0 + WINDOW:.6e}"])
    values = simulate(tmp_path, "charge", text)
    capacitance = -(values["charge"] - values["rest"] * WINDOW) / VDD
    record = json.loads(built(RECORD).read_text())
    pin = next(entry for entry in record["inputs"] if entry["name"] == "B")
    assert pin["states"]["a0 r"] == pytest.approx(capacitance * 1e12, rel=AGREE)


# -- Energy --------------------------------------------------------------------

def test_a_to_xn_rise_energy(tmp_path):
    # XN rises when A falls under B = 0, through the pMOS from BN, so the
    # supply charges its load, and when A rises under B = 1, through the
    # transmission gate from A's driver. X switches at the same edge, so each
    # edge's energy is shared by the two outputs, and the table holds the
    # mean over both kept side states.
    slew, load = 0.0966e-9, 1e-15
    energies = []
    for b, a_before, supply_charges_xn in ((0, VDD, True), (VDD, 0, False)):
        text = deck("A edge that raises XN", [f"va a 0 {ramp(a_before, slew)}", f"vb b 0 {b}"], load,
                    [f".meas tran charge integ i(vvdd) from={T0:.6e} to={T0 + WINDOW:.6e}",
                     f".meas tran rest find i(vvdd) at={T0 + WINDOW:.6e}"])
        values = simulate(tmp_path, f"energy_b{int(b > 0)}", text)
        supplied = VDD * -(values["charge"] - values["rest"] * WINDOW)
        internal = supplied - (load * VDD * VDD if supply_charges_xn else 0.0)
        energies.append(internal / 2)
    table = liberty_entry("XN", "A", "internal_power", "rise_power", 0.0966, 0.001)
    assert energies[0] > 2 * abs(energies[1])
    assert table == pytest.approx(sum(energies) / 2 * 1e12, rel=AGREE)
