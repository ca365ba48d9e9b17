# =============================================================================
# tests/test_single_edges.py  Liberty arcs against single edges from rest
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "single_edges.csv"
PENDING = ROOT / "signoff" / "pending"

spec = importlib.util.spec_from_file_location("single_edges", ROOT / "benches" / "single_edges.py")
single_edges = importlib.util.module_from_spec(spec)
sys.modules["single_edges"] = single_edges
spec.loader.exec_module(single_edges)
BenchError = single_edges.BenchError


def listed_misses():
    rows = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {row[len("miss:"):] for row in rows if row.startswith("miss:")}


# -- Judgement -----------------------------------------------------------------

def test_table_just_below_the_limit_holds():
    holds, limit = single_edges.judge(1.0, 0.9501)
    assert holds and limit == pytest.approx(0.05)


def test_table_just_past_the_limit_misses():
    assert not single_edges.judge(1.0, 0.9499)[0]


def test_small_figures_take_two_picoseconds():
    assert single_edges.judge(0.020, 0.0181)[0]
    assert not single_edges.judge(0.020, 0.0179)[0]


def test_a_table_above_the_run_holds():
    assert single_edges.judge(0.5, 2.0)[0]


def test_agreement_holds_just_inside_on_both_sides():
    assert single_edges.agree(1.0, 1.0499)[0]
    assert single_edges.agree(1.0, 0.9501)[0]


def test_agreement_misses_just_past_on_both_sides():
    assert not single_edges.agree(1.0, 1.0501)[0]
    assert not single_edges.agree(1.0, 0.9499)[0]


def test_a_figure_that_is_not_finite_fails():
    with pytest.raises(BenchError, match="finite"):
        single_edges.judge(float("nan"), 1.0)


@pytest.mark.parametrize("values", [{"a0": 0.2, "a1": 0.3}, {"a1": 0.3, "a0": 0.2}])
def test_worst_state_is_the_slowest_in_either_order(values):
    assert single_edges.worst(values) == ("a1", 0.3)


def test_worst_of_no_state_fails():
    with pytest.raises(BenchError, match="no side state"):
        single_edges.worst({})


# -- Liberty -------------------------------------------------------------------

def test_a_point_outside_the_table_fails():
    with pytest.raises(BenchError, match="outside"):
        single_edges.bilinear([0.1, 0.2], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]], 0.3, 1.0)


def test_a_missing_arc_in_the_liberty_fails():
    case = single_edges.read_cases(CASES)[0]
    wrong = single_edges.Case(**{**case.__dict__, "input": "A"})
    with pytest.raises(BenchError, match="0 timing groups"):
        single_edges.liberty_value(ROOT / "lib" / "zc_typ_1p20V_25C.lib", wrong)


def test_other_ends_run_from_the_smallest_load_to_max_capacitance():
    case = single_edges.read_cases(CASES)[0]
    ends = single_edges.other_ends(ROOT / "lib" / "zc_typ_1p20V_25C.lib", case, ("COUT", "COUT_N"))
    assert ends == [{"COUT": 0.001}, {"COUT": 0.6}]


def test_an_other_output_without_max_capacitance_fails(tmp_path):
    text = (ROOT / "lib" / "zc_typ_1p20V_25C.lib").read_text()
    path = tmp_path / "bare.lib"
    path.write_text(text.replace("max_capacitance : 0.6;", ""))
    case = single_edges.read_cases(CASES)[0]
    with pytest.raises(BenchError, match="no max_capacitance"):
        single_edges.other_ends(path, case, ("COUT", "COUT_N"))


def test_a_missing_liberty_fails(tmp_path):
    case = single_edges.read_cases(CASES)[0]
    with pytest.raises(BenchError, match="no cell_fall"):
        single_edges.liberty_value(tmp_path / "none.lib", case)


# -- Cases ---------------------------------------------------------------------

def test_ends_stand_for_the_other_outputs_range(tmp_path):
    path = tmp_path / "cases.csv"
    path.write_text(",".join(single_edges.COLUMNS) + "\n"
                    "x,zc_cinv_2,CIN_N,COUT_N,fall,delay,typ_1p20V_25C,,0.0966,0.001,ends\n")
    assert single_edges.read_cases(path)[0].other_pf is None


def test_the_issue_cases_are_read():
    cases = single_edges.read_cases(CASES)
    first = cases[0]
    assert (first.cell, first.input, first.output, first.table) == ("zc_cinv_2", "CIN_N", "COUT_N", "cell_fall")
    assert (first.slew_ns, first.load_pf, first.other_pf) == (0.0966, 0.001, 0.6)


def test_a_missing_case_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        single_edges.read_cases(tmp_path / "none.csv")


@pytest.mark.parametrize("row, message", [
    ("x,zc_cinv_2,CIN_N,COUT_N,fall,delay,typ_1p20V_25C,,0.0966,0.001", "columns"),
    ("x,zc_cinv_2,CIN_N,COUT_N,down,delay,typ_1p20V_25C,,0.0966,0.001,0.6", "neither rise nor fall"),
    ("x,zc_cinv_2,CIN_N,COUT_N,fall,slope,typ_1p20V_25C,,0.0966,0.001,0.6", "neither delay nor transition"),
    ("x,zc_cinv_2,CIN_N,COUT_N,fall,delay,typ_1p20V_25C,,fast,0.001,0.6", "not a number"),
    ("x,zc_cinv_2,CIN_N,COUT_N,fall,delay,typ_1p20V_25C,,0.0966,-0.001,0.6", "not positive"),
])
def test_a_garbled_case_fails(tmp_path, row, message):
    path = tmp_path / "cases.csv"
    path.write_text(",".join(single_edges.COLUMNS) + "\n" + row + "\n")
    with pytest.raises(BenchError, match=message):
        single_edges.read_cases(path)


# -- Extracted cells -----------------------------------------------------------

def test_every_case_holds_or_is_a_listed_miss(monkeypatch):
    # A case that misses must stand in the pending list, and a listed case
    # that holds must leave it.
    monkeypatch.chdir(ROOT)
    for cell in ("zc_cinv_2", "zc_xnxo2_1", "zc_fa20c_1"):
        for path in (ROOT / "build" / "extracted" / f"{cell}.spice", ROOT / "build" / "lib" / "zc_typ_1p20V_25C.lib"):
            assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run `make extract lib` first"
    pool = single_edges.Pool(single_edges.RUNS, 2, label=single_edges.LABEL)
    try:
        outcomes = single_edges.run_cases(single_edges.read_cases(CASES), pool)
    finally:
        pool.close()
    misses = listed_misses()
    wrong = [f"{item.case.name}: {item.simulated_ns * 1e3:.1f} ps run, {item.table_ns * 1e3:.1f} ps in Liberty, "
             f"{'listed' if item.case.name in misses else 'not listed'}"
             for item in outcomes if item.holds == (item.case.name in misses)]
    assert not wrong, "\n" + single_edges.report(outcomes) + "\n" + "\n".join(wrong)


def test_a_side_state_the_arc_does_not_have_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    case = single_edges.read_cases(CASES)[0]
    wrong = single_edges.Case(**{**case.__dict__, "state": "a1b1"})
    with pytest.raises(BenchError, match="under a1b1"):
        single_edges.run_cases([wrong], None)
