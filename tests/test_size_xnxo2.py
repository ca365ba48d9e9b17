# =============================================================================
# tests/test_size_xnxo2.py  picks, limits and output parsing of the sizing sweep
# =============================================================================

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("size_xnxo2", ROOT / "benches" / "size_xnxo2.py")
size_xnxo2 = importlib.util.module_from_spec(spec)
sys.modules["size_xnxo2"] = size_xnxo2
spec.loader.exec_module(size_xnxo2)

BenchError = size_xnxo2.BenchError


# -- Fixtures ------------------------------------------------------------------

# The .out cases are ngspice's own output for the decks of the same name,
# run in a folder holding the kit's .spiceinit with PDK=ihp-sg13g2.

@pytest.fixture(scope="module")
def walk():
    cell = size_xnxo2.read_subckt(size_xnxo2.CELL_CDL, size_xnxo2.CELL)
    copy = size_xnxo2.Copy(0, size_xnxo2.CELL, cell.ports, size_xnxo2.XNXO2_OUTPUTS, size_xnxo2.CELL)
    edges = size_xnxo2.walk_edges()
    expected = size_xnxo2.measure_names(size_xnxo2.walk_measures(copy, edges))
    return copy, edges, expected


def case(name):
    return (CASES / name).read_text()


def arc(delay, edge=1):
    return size_xnxo2.Arc(edge, "A", True, "X", True, delay, delay + 50e-12, 80e-12, False)


# -- Output parsing ------------------------------------------------------------

def test_real_output_parses(walk):
    copy, edges, expected = walk
    values = size_xnxo2.parse_measures(case("xnxo2_walk_typ.out"), expected)
    figures = size_xnxo2.figures_of(copy, values, 1.2, edges)
    assert figures.levels_pass()
    assert len(figures.arcs) == 16
    assert all(5e-12 < item.delay < 300e-12 for item in figures.arcs)


def test_empty_output_fails(walk):
    for text in ("", None, "\n\n"):
        with pytest.raises(BenchError, match="ngspice wrote nothing"):
            size_xnxo2.parse_measures(text, walk[2])


def test_truncated_output_fails(walk):
    lines = case("xnxo2_walk_typ.out").splitlines()
    cut = next(index for index, line in enumerate(lines) if line.startswith("k0_e_5_"))
    with pytest.raises(BenchError, match="missing"):
        size_xnxo2.parse_measures("\n".join(lines[:cut]), walk[2])


def test_garbled_value_fails(walk):
    with pytest.raises(BenchError, match="no number"):
        size_xnxo2.parse_measures(case("xnxo2_walk_typ_garbled.out"), walk[2])


def test_garbled_line_fails(walk):
    text = case("xnxo2_walk_typ.out").replace("k0_e_4_x_last       =", "k0_e_4_x_last")
    with pytest.raises(BenchError, match="is not .label = value."):
        size_xnxo2.parse_measures(text, walk[2])


def test_non_finite_value_fails(walk):
    text = case("xnxo2_walk_typ.out").replace("k0_e_3_x_last       =   3.15206e-09",
                                              "k0_e_3_x_last       =   nan")
    with pytest.raises(BenchError, match="not finite"):
        size_xnxo2.parse_measures(text, walk[2])


def test_failed_measure_fails(walk):
    with pytest.raises(BenchError, match=r"line \d+: "):
        size_xnxo2.parse_measures(case("xnxo2_walk_typ_sense.out"), walk[2])


def test_timestep_too_small_fails(walk):
    text = case("xnxo2_walk_typ.out") + "\ndoAnalyses: TRAN:  Timestep too small; time = 3.1e-09\n"
    with pytest.raises(BenchError, match=r"line \d+: "):
        size_xnxo2.parse_measures(text, walk[2])


def test_duplicate_measure_fails(walk):
    text = case("xnxo2_walk_typ.out")
    line = next(line for line in text.splitlines() if line.startswith("k0_v_3_x "))
    with pytest.raises(BenchError, match="twice"):
        size_xnxo2.parse_measures(text + "\n" + line + "\n", walk[2])


# -- Picks ---------------------------------------------------------------------

@pytest.mark.parametrize("readings", [
    [(1, 1.10), (1, 1.05), (0, 0.02), (0, 0.06)],
    [(0, 0.06), (0, 0.02), (1, 1.05), (1, 1.10)],
])
def test_level_picks_both_orders(readings):
    assert size_xnxo2.lowest_high(readings) == 1.05
    assert size_xnxo2.highest_low(readings) == 0.06


@pytest.mark.parametrize("delays", [(40e-12, 55e-12), (55e-12, 40e-12)])
def test_worst_arc_both_orders(delays):
    assert size_xnxo2.worst_arc([arc(delays[0], 1), arc(delays[1], 2)]).delay == 55e-12


def test_worst_of_figures_both_orders():
    for delays in ((70e-12, 90e-12), (90e-12, 70e-12)):
        figures = size_xnxo2.Figures("case", 1.2, arcs=[arc(delays[0], 1), arc(delays[1], 2)])
        assert figures.worst().delay == 90e-12


def test_sizing_pick_both_orders():
    fast = size_xnxo2.Sizing(400, 620, 740, 1120)
    slow = size_xnxo2.Sizing(500, 820, 740, 1120)
    candidates = [(fast, True, 150e-12), (slow, True, 160e-12)]
    assert size_xnxo2.pick_sizing(candidates) == fast
    assert size_xnxo2.pick_sizing(candidates[::-1]) == fast


def test_sizing_pick_skips_level_failure():
    failing = size_xnxo2.Sizing(300, 420, 420, 640)
    passing = size_xnxo2.Sizing(400, 620, 740, 1120)
    candidates = [(failing, False, 120e-12), (passing, True, 150e-12)]
    assert size_xnxo2.pick_sizing(candidates) == passing
    assert size_xnxo2.pick_sizing(candidates[::-1]) == passing
    with pytest.raises(BenchError, match="no sizing"):
        size_xnxo2.pick_sizing([(failing, False, 120e-12)])


# -- Level limit ---------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_level_just_past_limit_rejected(vdd):
    high, low = 0.9 * vdd, 0.1 * vdd
    assert size_xnxo2.within_rail(high + 1e-4, 1, vdd)
    assert not size_xnxo2.within_rail(high - 1e-4, 1, vdd)
    assert size_xnxo2.within_rail(low - 1e-4, 0, vdd)
    assert not size_xnxo2.within_rail(low + 1e-4, 0, vdd)


def test_figures_reject_one_level_past_limit():
    figures = size_xnxo2.Figures("case", 1.2)
    figures.levels["X"] = [(1, 1.20), (0, 0.0), (1, 1.0799)]
    assert not figures.levels_pass()
    figures.levels["X"][2] = (1, 1.0801)
    assert figures.levels_pass()


def test_real_output_with_level_past_limit_rejected(walk):
    copy, edges, expected = walk
    text = case("xnxo2_walk_typ.out").replace("k0_v_1_x            =  1.200000e+00",
                                              "k0_v_1_x            =  1.079000e+00")
    values = size_xnxo2.parse_measures(text, expected)
    assert not size_xnxo2.figures_of(copy, values, 1.2, edges).levels_pass()


# -- Schematic -----------------------------------------------------------------

def test_schematic_is_in_swept_family():
    cell = size_xnxo2.read_subckt(size_xnxo2.CELL_CDL, size_xnxo2.CELL)
    assert cell.ports == ("A", "B", "X", "XN", "VDD", "VSS")
    sizing = size_xnxo2.sizing_of(cell)
    assert sizing.pass_n in size_xnxo2.PASS_N and sizing.pass_p in size_xnxo2.PASS_P


def test_unequal_pass_widths_rejected(tmp_path):
    text = size_xnxo2.CELL_CDL.read_text()
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("MN2 "))
    lines[index] = re.sub(r"w=\S+", "w=980.00n", lines[index])
    path = tmp_path / "unequal.cdl"
    path.write_text("\n".join(lines))
    with pytest.raises(BenchError, match="differ"):
        size_xnxo2.sizing_of(size_xnxo2.read_subckt(path, size_xnxo2.CELL))


def test_wrong_length_rejected(tmp_path):
    path = tmp_path / "long.cdl"
    path.write_text(size_xnxo2.CELL_CDL.read_text().replace("l=130.00n", "l=150.00n", 1))
    with pytest.raises(BenchError, match="l=130n"):
        size_xnxo2.sizing_of(size_xnxo2.read_subckt(path, size_xnxo2.CELL))


def test_walk_takes_every_single_input_edge_once():
    edges = size_xnxo2.walk_edges()
    taken = {(edge.before, edge.after) for edge in edges}
    assert len(taken) == 8
    for before in [(0, 0), (0, 1), (1, 0), (1, 1)]:
        for position in (0, 1):
            after = list(before)
            after[position] ^= 1
            assert (before, tuple(after)) in taken
