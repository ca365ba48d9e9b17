# =============================================================================
# tests/test_size_cinv.py  deck, reader and choice of the zc_cinv_2 sweep
# =============================================================================

import importlib.util
import re
import sys
from pathlib import Path

import pytest

from zc import template

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("size_cinv", ROOT / "benches" / "size_cinv.py")
size_cinv = importlib.util.module_from_spec(spec)
sys.modules["size_cinv"] = size_cinv
spec.loader.exec_module(size_cinv)

BenchError = size_cinv.BenchError
Sizing = size_cinv.Sizing
SLOW = size_cinv.CORNERS[0]
VDD = SLOW.vdd

SCHEMATIC = Sizing(1.48, 2.24, 1.48, 2.24)
SMALLER = Sizing(1.10, 1.68, 1.48, 2.24)
LARGER = Sizing(1.48, 2.24, 1.48, 2.60)


# -- Fixtures ------------------------------------------------------------------
# size_cinv_slow.out is ngspice's own output for size_cinv_slow.sp, run in a
# folder holding the kit's .spiceinit with PDK=ihp-sg13g2.

@pytest.fixture(scope="module")
def circuits():
    return (size_cinv.read_cdl(size_cinv.CELL_CDL, size_cinv.CELL),
            size_cinv.read_cdl(size_cinv.BIT_CDL, size_cinv.BIT))


@pytest.fixture(scope="module")
def run(circuits):
    return size_cinv.deck(SLOW, SCHEMATIC, *circuits)


@pytest.fixture(scope="module")
def log():
    return (CASES / "size_cinv_slow.out").read_text()


def kit_line(cell):
    text = (template.STDCELL / "spice" / "sg13g2_stdcell.spice").read_text()
    block = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.S | re.M | re.I).group(0)
    return next(line for line in block.splitlines() if " sg13_lv_nmos " in line)


# -- Schematics ----------------------------------------------------------------

def test_schematic_is_a_swept_sizing(circuits):
    (ports, devices), _ = circuits
    assert ports == ("CIN_N", "COUT", "COUT_N", "VDD", "VSS")
    assert size_cinv.sizing_of(devices) == SCHEMATIC
    assert SCHEMATIC in size_cinv.SIZINGS


@pytest.mark.parametrize("cell, width, fingers", [("sg13g2_inv_1", 0.74, 1), ("sg13g2_inv_2", 1.48, 2)])
def test_diffusion_rule_is_the_kits(cell, width, fingers):
    kit = dict(re.findall(r"\b(ad|as|pd|ps)=(\S+)", kit_line(cell)))
    ours = dict(re.findall(r"\b(ad|as|pd|ps)=(\S+)", size_cinv.diffusion(width, fingers)))
    assert {key: float(value) for key, value in ours.items()} == \
        pytest.approx({key: float(value) for key, value in kit.items()}, rel=1e-6)


def test_three_fingers_are_not_estimated():
    with pytest.raises(BenchError, match="3 fingers"):
        size_cinv.diffusion(2.22, 3)


def test_one_finger_inverter_is_refused(circuits):
    (_, devices), _ = circuits
    changed = [device if device.name != "MN1" else
               size_cinv.Device(**{**device.__dict__, "fingers": 1}) for device in devices]
    with pytest.raises(BenchError, match="MN1 has 1 fingers"):
        size_cinv.sizing_of(changed)


def test_swapped_gate_is_refused(circuits):
    (_, devices), _ = circuits
    changed = [device if device.name != "MP1" else
               size_cinv.Device(**{**device.__dict__, "gate": "CIN_N"}) for device in devices]
    with pytest.raises(BenchError, match="MP1 is not"):
        size_cinv.sizing_of(changed)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        size_cinv.read_cdl(tmp_path / "nokit.cdl", size_cinv.CELL)


def test_garbled_schematic_fails(tmp_path):
    path = tmp_path / "zc_cinv_2.cdl"
    path.write_text(".SUBCKT zc_cinv_2 CIN_N COUT COUT_N VDD VSS\nMN0 COUT CIN_N VSS\n.ENDS\n")
    with pytest.raises(BenchError, match="not understood"):
        size_cinv.read_cdl(path, size_cinv.CELL)


# -- Deck ----------------------------------------------------------------------

def test_deck_holds_the_chain(run):
    text = run.text()
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".temp 125" in text
    assert text.count(" bit\n") == size_cinv.BITS
    assert text.count("sg13g2_dfrbpq_1") == size_cinv.BITS
    assert "xcinv cin cout c0 vdd 0 cinv_swept" in text
    assert f"xnext c{size_cinv.BITS} next next_n vdd 0 cinv_load" in text
    assert "cout_load cout_out 0 5.000e-15" in text
    assert text.index(".control") < text.index("set num_threads=1") < text.index(".endc")


def test_case_deck_is_current(run):
    saved = (CASES / "size_cinv_slow.sp").read_text().splitlines()
    written = run.text().splitlines()
    assert saved[3:] == written[3:]


# -- Reading a run -------------------------------------------------------------

def test_log_gives_the_delays(run, log):
    delays = size_cinv.read_log(log, run, VDD, "case")
    assert delays[("chain", "rise")] == pytest.approx(1016.407, abs=1e-3)
    assert delays[("chain", "fall")] == pytest.approx(871.6171, abs=1e-3)
    assert delays[("cout", "fall")] == pytest.approx(58.87823, abs=1e-3)
    assert set(delays) == set(size_cinv.DELAYS)


def test_missing_log_fails(run):
    with pytest.raises(BenchError, match="ngspice wrote nothing"):
        size_cinv.read_log("", run, VDD, "case")


def test_log_missing_a_measure_fails(run, log):
    text = "\n".join(line for line in log.splitlines() if not line.startswith("sc_chain_fall"))
    with pytest.raises(BenchError, match="1 labelled values missing"):
        size_cinv.read_log(text, run, VDD, "case")


def test_garbled_log_fails(run, log):
    text = re.sub(r"^(sc_chain_rise\s*=\s*)\S+", r"\1garbage", log, flags=re.M)
    with pytest.raises(BenchError, match="sc_chain_rise has no number"):
        size_cinv.read_log(text, run, VDD, "case")


def test_truncated_log_fails(run, log):
    with pytest.raises(BenchError, match="labelled values missing"):
        size_cinv.read_log(log[: log.index("sc_chain_rise")], run, VDD, "case")


def values(**changes):
    """Labelled values of a settled run, with some replaced."""
    found = {
        "sc_chain_rise": (("delay", "chain", "rise"), 1.0e-9),
        "sc_chain_fall": (("delay", "chain", "fall"), 0.9e-9),
        "sc_stage_rise": (("delay", "stage", "rise"), 1.0e-10),
        "sc_stage_fall": (("delay", "stage", "fall"), 0.9e-10),
        "sc_cout_rise": (("delay", "cout", "rise"), 5.5e-11),
        "sc_cout_fall": (("delay", "cout", "fall"), 5.9e-11),
    }
    for index, (_, high) in enumerate(size_cinv.probes()):
        found[f"sc_level_{index}_chain"] = (("level", "chain", high), VDD if high else 0.0)
        found[f"sc_level_{index}_cout"] = (("level", "cout", 1 - high), 0.0 if high else VDD)
    for label, value in changes.items():
        found[label] = (found[label][0], value)
    return found


def test_settled_run_passes():
    assert size_cinv.figures(values(), VDD, "toy")[("chain", "rise")] == pytest.approx(1000.0)


@pytest.mark.parametrize("label, value, passes", [
    ("sc_level_1_chain", 0.9 * VDD + 1e-4, True),
    ("sc_level_1_chain", 0.9 * VDD - 1e-4, False),
    ("sc_level_0_chain", 0.1 * VDD - 1e-4, True),
    ("sc_level_0_chain", 0.1 * VDD + 1e-4, False),
    ("sc_level_2_cout", 0.9 * VDD - 1e-4, False),
    ("sc_level_1_cout", 0.1 * VDD + 1e-4, False),
])
def test_level_limit(label, value, passes):
    if passes:
        size_cinv.figures(values(**{label: value}), VDD, "toy")
    else:
        with pytest.raises(BenchError, match=f"{label} = .* is not settled"):
            size_cinv.figures(values(**{label: value}), VDD, "toy")


def test_negative_delay_fails():
    with pytest.raises(BenchError, match="sc_cout_rise = .* is not a delay"):
        size_cinv.figures(values(sc_cout_rise=-1e-12), VDD, "toy")


def test_missing_level_fails():
    found = values()
    del found["sc_level_2_cout"]
    with pytest.raises(BenchError, match="levels missing"):
        size_cinv.figures(found, VDD, "toy")


# -- Choice --------------------------------------------------------------------

def delays(chain, cout, fall_chain=800.0, fall_cout=50.0):
    return {("chain", "rise"): chain, ("chain", "fall"): fall_chain, ("stage", "rise"): 100.0,
            ("stage", "fall"): 90.0, ("cout", "rise"): fall_cout, ("cout", "fall"): cout}


def results(*rows):
    # rows: (sizing, chain at 125 C, chain at -40 C, cout)
    return {sizing: {"hot": delays(hot, cout), "cold": delays(cold, cout)} for sizing, hot, cold, cout in rows}


@pytest.mark.parametrize("hot, cold, corner", [(1000.0, 1060.0, "cold"), (1060.0, 1000.0, "hot")])
def test_worst_takes_the_larger_corner_either_way(hot, cold, corner):
    found = size_cinv.worst(results((SCHEMATIC, hot, cold, 60.0)), SCHEMATIC, "chain")
    assert found == (1060.0, corner, "rise")


@pytest.mark.parametrize("rise, fall, edge", [(60.0, 55.0, "rise"), (55.0, 60.0, "fall")])
def test_worst_takes_the_larger_edge_either_way(rise, fall, edge):
    table = {SCHEMATIC: {"hot": delays(1000.0, fall, fall_cout=rise)}}
    assert size_cinv.worst(table, SCHEMATIC, "cout") == (60.0, "hot", edge)


def test_no_delay_of_a_copy_fails():
    with pytest.raises(BenchError, match="no cout delay"):
        size_cinv.worst({SCHEMATIC: {"hot": {("chain", "rise"): 1.0}}}, SCHEMATIC, "cout")


def test_schematic_kept_without_gain():
    table = results((SCHEMATIC, 1000.0, 1060.0, 60.0), (SMALLER, 1000.0, 1055.0, 60.0))
    assert size_cinv.choose(table, SCHEMATIC) == SCHEMATIC


@pytest.mark.parametrize("faster, chosen", [(0.951, SCHEMATIC), (0.949, SMALLER)])
def test_gain_just_short_and_just_past(faster, chosen):
    table = results((SCHEMATIC, 1000.0, 1000.0, 60.0), (SMALLER, 1000.0 * faster, 900.0, 60.0))
    assert size_cinv.choose(table, SCHEMATIC) == chosen


def test_larger_sizing_is_not_taken():
    table = results((SCHEMATIC, 1000.0, 1000.0, 60.0), (LARGER, 800.0, 800.0, 50.0))
    assert size_cinv.choose(table, SCHEMATIC) == SCHEMATIC


@pytest.mark.parametrize("cout, chosen", [(60.0, SMALLER), (60.1, SCHEMATIC)])
def test_slower_cout_is_not_taken(cout, chosen):
    table = results((SCHEMATIC, 1000.0, 1000.0, 60.0), (SMALLER, 900.0, 900.0, cout))
    assert size_cinv.choose(table, SCHEMATIC) == chosen


@pytest.mark.parametrize("first, second", [(880.0, 900.0), (900.0, 880.0)])
def test_faster_of_two_gains_is_taken_either_way(first, second):
    other = Sizing(1.48, 1.68, 1.48, 2.24)
    table = results((SCHEMATIC, 1000.0, 1000.0, 60.0), (SMALLER, first, first, 60.0),
                    (other, second, second, 60.0))
    assert size_cinv.choose(table, SCHEMATIC) == (SMALLER if first < second else other)
