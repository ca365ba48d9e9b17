# =============================================================================
# tests/test_size_cinv.py  deck, reader, independence and choice of the sweep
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

SCHEMATIC = Sizing(0.74, 1.12)
SMALLER = Sizing(0.55, 0.84)
LARGER = Sizing(0.90, 1.36)


# -- Fixtures ------------------------------------------------------------------
# size_cinv_slow.sp is size_cinv.deck(SLOW, SCHEMATIC, cell, bit).text() of the
# committed schematics, with its file name line set to size_cinv_slow.sp.
# size_cinv_slow.out is the output of "ngspice -b size_cinv_slow.sp" run in a
# folder holding the kit's .spiceinit, with PDK=ihp-sg13g2 and PDK_ROOT=/opt/pdk.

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


def changed(devices, name, **fields):
    return [device if device.name != name else size_cinv.Device(**{**device.__dict__, **fields})
            for device in devices]


# -- Schematics ----------------------------------------------------------------

def test_schematic_is_a_swept_sizing(circuits):
    (ports, devices), _ = circuits
    assert ports == ("CIN_N", "COUT", "COUT_N", "VDD", "VSS")
    assert size_cinv.sizing_of(devices) == SCHEMATIC
    assert SCHEMATIC in size_cinv.SIZINGS


def test_sweep_holds_the_kit_inverter_and_sizes_around_it():
    labels = [sizing.label() for sizing in size_cinv.SIZINGS]
    below = [sizing for sizing in size_cinv.SIZINGS if sizing.total_um < SCHEMATIC.total_um]
    above = [sizing for sizing in size_cinv.SIZINGS if sizing.total_um > SCHEMATIC.total_um]
    assert "0.74/1.12" in labels and len(below) >= 2 and len(above) >= 2


@pytest.mark.parametrize("cell, width, fingers", [("sg13g2_inv_1", 0.74, 1), ("sg13g2_inv_2", 1.48, 2)])
def test_diffusion_rule_is_the_kits(cell, width, fingers):
    kit = dict(re.findall(r"\b(ad|as|pd|ps)=(\S+)", kit_line(cell)))
    ours = dict(re.findall(r"\b(ad|as|pd|ps)=(\S+)", size_cinv.diffusion(width, fingers)))
    assert {key: float(value) for key, value in ours.items()} == \
        pytest.approx({key: float(value) for key, value in kit.items()}, rel=1e-6)


def test_three_fingers_are_not_estimated():
    with pytest.raises(BenchError, match="3 fingers"):
        size_cinv.diffusion(2.22, 3)


@pytest.mark.parametrize("name, fingers", [("MN2", 1), ("MP1", 2)])
def test_wrong_finger_count_is_refused(circuits, name, fingers):
    (_, devices), _ = circuits
    with pytest.raises(BenchError, match=f"{name} has {fingers} fingers"):
        size_cinv.sizing_of(changed(devices, name, fingers=fingers))


@pytest.mark.parametrize("name, gate", [("MP2", "CIN_N"), ("MN1", "COUT")])
def test_swapped_gate_is_refused(circuits, name, gate):
    (_, devices), _ = circuits
    with pytest.raises(BenchError, match=f"{name} is not"):
        size_cinv.sizing_of(changed(devices, name, gate=gate))


@pytest.mark.parametrize("name, width", [("MN0", 1.47), ("MP2", 2.25)])
def test_output_off_drive_2_is_refused(circuits, name, width):
    (_, devices), _ = circuits
    with pytest.raises(BenchError, match=f"{name} is {width} um wide, not the"):
        size_cinv.sizing_of(changed(devices, name, width_um=width))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        size_cinv.read_cdl(tmp_path / "nokit.cdl", size_cinv.CELL)


def test_garbled_schematic_fails(tmp_path):
    path = tmp_path / "zc_cinv_2.cdl"
    path.write_text(".SUBCKT zc_cinv_2 CIN_N COUT COUT_N VDD VSS\nMN0 COUT CIN_N VSS\n.ENDS\n")
    with pytest.raises(BenchError, match="not understood"):
        size_cinv.read_cdl(path, size_cinv.CELL)


# -- Deck ----------------------------------------------------------------------

def test_deck_holds_every_copy(run):
    text = run.text()
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".temp 125" in text
    assert text.count(" bit\n") == 2 * size_cinv.BITS
    assert text.count("sg13g2_dfrbpq_1") == 2 * size_cinv.BITS
    assert text.count(" sg13g2_inv_1\n") == 4
    assert "xcinv_chain cin_chain cout_chain c0_chain vdd 0 cinv_swept" in text
    assert "xcinv_light ramp cout_light c0_light vdd 0 cinv_swept" in text
    assert f"xnext_chain c{size_cinv.BITS}_chain next_chain next_n_chain vdd 0 cinv_load" in text
    assert "ccout_chain_heavy cout_chain_heavy 0 6.000e-13" in text
    assert "ccout_cout cout_cout 0 5.000e-15" in text
    assert "ccout_n_cout_n_loaded c0_cout_n_loaded 0 6.000e-13" in text
    assert text.index(".control") < text.index("set num_threads=1") < text.index(".endc")


def test_deck_sizes_only_the_inner_inverter(circuits, run):
    swept = re.search(r"^\.subckt cinv_swept .*?^\.ends", run.text(), re.S | re.M).group(0)
    assert "XMN1 CIN CIN_N VSS VSS sg13_lv_nmos w=0.740u" in swept
    assert "XMN2 COUT_N CIN VSS VSS sg13_lv_nmos w=1.480u l=0.13u ng=2" in swept
    other = size_cinv.deck(SLOW, SMALLER, *circuits).text()
    swept = re.search(r"^\.subckt cinv_swept .*?^\.ends", other, re.S | re.M).group(0)
    loaded = re.search(r"^\.subckt cinv_load .*?^\.ends", other, re.S | re.M).group(0)
    assert "XMP1 CIN CIN_N VDD VDD sg13_lv_pmos w=0.840u l=0.13u ng=1" in swept
    assert "XMP1 CIN CIN_N VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1" in loaded


def test_case_deck_is_current(run):
    saved = (CASES / "size_cinv_slow.sp").read_text().splitlines()
    written = run.text().splitlines()
    assert saved[3:] == written[3:]


@pytest.mark.parametrize("output, edge, trigger", [("cout", "fall", "rise=1"), ("cout", "rise", "fall=1"),
                                                   ("cout_n", "rise", "rise=1"), ("chain", "fall", "fall=1")])
def test_delay_starts_at_the_right_input_edge(run, output, edge, trigger):
    copy = "chain" if output == "chain" else "light"
    line = next(line for line in run.lines if line.startswith(f".meas tran sc_delay_{copy}_{output}_{edge} "))
    assert line.split(" targ ")[0].endswith(trigger)
    assert line.endswith(f"{edge}=1")


def test_extracted_deck_holds_the_ramp_copies_only(tmp_path):
    netlist = tmp_path / "zc_cinv_2.spice"
    text = size_cinv.extracted_deck(size_cinv.EXTRACTED_CORNERS[0], 2.5, netlist).text()
    assert f".include {netlist.resolve()}" in text and ".lib cornerMOSlv.lib mos_tt" in text
    assert "vin " not in text and " bit" not in text
    assert "xcinv_cout_loaded ramp cout_cout_loaded c0_cout_loaded vdd 0 zc_cinv_2" in text
    assert "vramp ramp 0 pwl(0 0 1n 0 3.5n {vdd} 17n {vdd} 19.5n 0)" in text


def test_extracted_run_without_a_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no extracted netlist"):
        size_cinv.extracted(1, tmp_path / "nokit.spice")


# -- Reading a run -------------------------------------------------------------

def test_log_gives_the_figures(run, log):
    found = size_cinv.read_log(log, run, VDD, "case")
    assert found[("delay", "chain", "chain", "rise")] == pytest.approx(1123.062, abs=1e-3)
    assert found[("delay", "chain", "cout_n", "rise")] == pytest.approx(146.3192, abs=1e-3)
    assert found[("delay", "light", "cout_n", "fall")] == pytest.approx(94.13008, abs=1e-3)
    assert set(found) == set(size_cinv.keys())


def test_missing_log_fails(run):
    with pytest.raises(BenchError, match="ngspice wrote nothing"):
        size_cinv.read_log("", run, VDD, "case")


def test_log_missing_a_measure_fails(run, log):
    text = "\n".join(line for line in log.splitlines() if not line.startswith("sc_delay_chain_chain_fall"))
    with pytest.raises(BenchError, match="1 labelled values missing"):
        size_cinv.read_log(text, run, VDD, "case")


def test_garbled_log_fails(run, log):
    text = re.sub(r"^(sc_delay_chain_chain_rise\s*=\s*)\S+", r"\1garbage", log, flags=re.M)
    with pytest.raises(BenchError, match="sc_delay_chain_chain_rise has no number"):
        size_cinv.read_log(text, run, VDD, "case")


def test_truncated_log_fails(run, log):
    with pytest.raises(BenchError, match="labelled values missing"):
        size_cinv.read_log(log[: log.index("sc_delay_chain_chain_rise")], run, VDD, "case")


def values(copies=size_cinv.COPIES, **changes):
    """Labelled values of a settled run, with some replaced."""
    found = {f"sc_{kind}_{copy}_{output}_{edge}": ((kind, copy, output, edge), 1e-10)
             for kind, copy, output, edge in size_cinv.keys(copies)}
    for index, (_, high) in enumerate(size_cinv.probes()):
        for copy in copies:
            for output in size_cinv.settled_outputs(copy):
                level = 1 - high if output == "cout" else high
                found[f"sc_level_{index}_{copy.name}_{output}"] = (("level", copy.name, output, level),
                                                                   VDD if level else 0.0)
    for label, value in changes.items():
        found[label] = (found[label][0], value)
    return found


def test_settled_run_passes():
    assert size_cinv.figures(values(), VDD, "toy")[("delay", "chain", "chain", "rise")] == pytest.approx(100.0)


def test_ramp_copies_alone_pass():
    found = size_cinv.figures(values(size_cinv.RAMP_COPIES), VDD, "toy", size_cinv.RAMP_COPIES)
    assert set(found) == set(size_cinv.keys(size_cinv.RAMP_COPIES))


@pytest.mark.parametrize("label, value, passes", [
    ("sc_level_1_chain_chain", 0.9 * VDD + 1e-4, True),
    ("sc_level_1_chain_chain", 0.9 * VDD - 1e-4, False),
    ("sc_level_0_light_cout_n", 0.1 * VDD - 1e-4, True),
    ("sc_level_0_light_cout_n", 0.1 * VDD + 1e-4, False),
    ("sc_level_2_cout_heavy_cout", 0.9 * VDD - 1e-4, False),
    ("sc_level_1_cout_n_loaded_cout", 0.1 * VDD + 1e-4, False),
])
def test_level_limit(label, value, passes):
    if passes:
        size_cinv.figures(values(**{label: value}), VDD, "toy")
    else:
        with pytest.raises(BenchError, match=f"{label} = .* is not settled"):
            size_cinv.figures(values(**{label: value}), VDD, "toy")


def test_negative_delay_fails():
    with pytest.raises(BenchError, match="sc_delay_light_cout_rise = .* is not a delay"):
        size_cinv.figures(values(sc_delay_light_cout_rise=-1e-12), VDD, "toy")


def test_missing_level_fails():
    found = values()
    del found["sc_level_2_cout_n_loaded_cout"]
    with pytest.raises(BenchError, match="levels missing"):
        size_cinv.figures(found, VDD, "toy")


def test_missing_figure_fails():
    found = values()
    del found["sc_slew_cout_loaded_cout_n_fall"]
    with pytest.raises(BenchError, match="figures .*cout_loaded.* missing"):
        size_cinv.figures(found, VDD, "toy")


# -- Independence of the outputs -----------------------------------------------

def ramp_figures():
    """Figures of the ramp copies, all 100 ps."""
    return {key: 100.0 for key in size_cinv.keys(size_cinv.RAMP_COPIES)}


@pytest.mark.parametrize("reference, limit", [(100.0, 5.0), (20.0, 2.0), (40.0, 2.0), (41.0, 2.05)])
def test_limit_is_the_larger_of_share_and_picoseconds(reference, limit):
    assert size_cinv.allowed(reference) == pytest.approx(limit)


@pytest.mark.parametrize("loaded, passes", [(104.99, True), (105.01, False), (95.01, True), (94.99, False)])
def test_share_just_inside_and_past(loaded, passes):
    found = ramp_figures()
    found[("delay", "cout_loaded", "cout_n", "rise")] = loaded
    row = next(row for row in size_cinv.shifts(found) if row[:3] == ("delay", "cout_n", "rise"))
    assert row[-1] is passes


@pytest.mark.parametrize("loaded, passes", [(21.99, True), (22.01, False), (18.01, True), (17.99, False)])
def test_picoseconds_just_inside_and_past(loaded, passes):
    found = ramp_figures()
    found[("slew", "light", "cout", "fall")] = 20.0
    found[("slew", "cout_n_loaded", "cout", "fall")] = loaded
    row = next(row for row in size_cinv.shifts(found) if row[:3] == ("slew", "cout", "fall"))
    assert row[-1] is passes


def test_every_judged_figure_is_compared():
    rows = size_cinv.shifts(ramp_figures())
    assert len(rows) == 2 * 2 * 2 and all(row[-1] for row in rows)


def test_failures_name_the_run():
    moved = ramp_figures()
    moved[("delay", "cout_loaded", "cout_n", "fall")] = 110.0
    found = size_cinv.failures({"good": ramp_figures(), "bad": moved})
    assert [(place, row[:3]) for place, row in found] == [("bad", ("delay", "cout_n", "fall"))]


def test_missing_judged_figure_fails():
    found = ramp_figures()
    del found[("delay", "cout_n_loaded", "cout", "rise")]
    with pytest.raises(BenchError, match="no delay of cout rise in the light or cout_n_loaded copy"):
        size_cinv.shifts(found)


# -- Choice --------------------------------------------------------------------

def stage(rise, fall=100.0):
    return {("delay", "chain", "cout_n", "rise"): rise, ("delay", "chain", "cout_n", "fall"): fall}


def results(*rows):
    # rows: (sizing, worst stage at 125 C, at -40 C)
    return {sizing: {"hot": stage(hot), "cold": stage(cold)} for sizing, hot, cold in rows}


@pytest.mark.parametrize("hot, cold, corner", [(140.0, 150.0, "cold"), (150.0, 140.0, "hot")])
def test_worst_takes_the_larger_corner_either_way(hot, cold, corner):
    found = size_cinv.worst(results((SCHEMATIC, hot, cold)), SCHEMATIC, *size_cinv.STAGE)
    assert found == (150.0, corner, "rise")


@pytest.mark.parametrize("rise, fall, edge", [(120.0, 110.0, "rise"), (110.0, 120.0, "fall")])
def test_worst_takes_the_larger_edge_either_way(rise, fall, edge):
    table = {SCHEMATIC: {"hot": stage(rise, fall)}}
    assert size_cinv.worst(table, SCHEMATIC, *size_cinv.STAGE) == (120.0, "hot", edge)


def test_no_figure_of_a_copy_fails():
    with pytest.raises(BenchError, match="no delay of cout_n in the chain copy"):
        size_cinv.worst({SCHEMATIC: {"hot": {}}}, SCHEMATIC, *size_cinv.STAGE)


@pytest.mark.parametrize("first, second", [(149.0, 155.0), (155.0, 149.0)])
def test_faster_of_two_fitting_is_taken_either_way(first, second):
    table = results((SCHEMATIC, first, first), (SMALLER, second, second))
    assert size_cinv.choose(table) == (SCHEMATIC if first < second else SMALLER)


def test_larger_inverter_beyond_the_row_is_not_taken():
    table = results((SCHEMATIC, 150.0, 150.0), (LARGER, 140.0, 140.0))
    assert not LARGER.fits_row
    assert size_cinv.choose(table) == SCHEMATIC


@pytest.mark.parametrize("inner_n, inner_p, fits", [(0.74, 1.12, True), (0.75, 1.12, False), (0.74, 1.13, False)])
def test_row_limit_just_past(inner_n, inner_p, fits):
    assert Sizing(inner_n, inner_p).fits_row is fits


def test_tie_goes_to_the_smaller():
    table = results((SCHEMATIC, 150.0, 150.0), (SMALLER, 150.0, 150.0))
    assert size_cinv.choose(table) == SMALLER


def test_nothing_fitting_fails():
    with pytest.raises(BenchError, match="fits one finger"):
        size_cinv.choose(results((LARGER, 140.0, 140.0)))
