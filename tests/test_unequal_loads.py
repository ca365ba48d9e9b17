# =============================================================================
# tests/test_unequal_loads.py  arcs with one output loaded apart
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "unequal_loads.csv"
PENDING = ROOT / "signoff" / "pending"

spec = importlib.util.spec_from_file_location("unequal_loads", ROOT / "benches" / "unequal_loads.py")
unequal_loads = importlib.util.module_from_spec(spec)
sys.modules["unequal_loads"] = unequal_loads
spec.loader.exec_module(unequal_loads)
BenchError = unequal_loads.BenchError


def listed_misses():
    rows = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {row[len("miss:"):] for row in rows if row.startswith("miss:")}


# -- Judgement -----------------------------------------------------------------

def test_table_just_below_the_limit_holds():
    holds, limit = unequal_loads.judge(1.0, 0.9501)
    assert holds and limit == pytest.approx(0.05)


def test_table_just_past_the_limit_misses():
    assert not unequal_loads.judge(1.0, 0.9499)[0]


def test_small_figures_take_two_picoseconds():
    assert unequal_loads.judge(0.020, 0.0181)[0]
    assert not unequal_loads.judge(0.020, 0.0179)[0]


def test_a_table_above_the_run_holds():
    assert unequal_loads.judge(0.5, 2.0)[0]


def test_a_figure_that_is_not_finite_fails():
    with pytest.raises(BenchError, match="finite"):
        unequal_loads.judge(float("nan"), 1.0)


@pytest.mark.parametrize("values", [{"a0": 0.2, "a1": 0.3}, {"a1": 0.3, "a0": 0.2}])
def test_worst_state_is_the_slowest_in_either_order(values):
    assert unequal_loads.worst(values) == ("a1", 0.3)


def test_worst_of_no_state_fails():
    with pytest.raises(BenchError, match="no side state"):
        unequal_loads.worst({})


# -- Liberty -------------------------------------------------------------------

def test_bilinear_at_a_point_and_between_points():
    values = [[1.0, 2.0], [3.0, 4.0]]
    assert unequal_loads.bilinear([0.1, 0.2], [1.0, 2.0], values, 0.1, 2.0) == pytest.approx(2.0)
    assert unequal_loads.bilinear([0.1, 0.2], [1.0, 2.0], values, 0.15, 1.5) == pytest.approx(2.5)


def test_a_point_outside_the_table_fails():
    with pytest.raises(BenchError, match="outside"):
        unequal_loads.bilinear([0.1, 0.2], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]], 0.3, 1.0)


def test_a_missing_arc_in_the_liberty_fails():
    case = unequal_loads.read_cases(CASES)[0]
    wrong = unequal_loads.Case(**{**case.__dict__, "input": "A"})
    with pytest.raises(BenchError, match="0 timing groups"):
        unequal_loads.liberty_value(ROOT / "lib" / "zc_typ_1p20V_25C.lib", wrong)


def test_a_missing_liberty_fails(tmp_path):
    case = unequal_loads.read_cases(CASES)[0]
    with pytest.raises(BenchError, match="no cell_fall"):
        unequal_loads.liberty_value(tmp_path / "none.lib", case)


# -- Cases ---------------------------------------------------------------------

def test_the_issue_cases_are_read():
    cases = unequal_loads.read_cases(CASES)
    first = cases[0]
    assert (first.cell, first.input, first.output, first.table) == ("zc_cinv_2", "CIN_N", "COUT_N", "cell_fall")
    assert (first.slew_ns, first.load_pf, first.other_pf) == (0.0966, 0.001, 0.6)


def test_a_missing_case_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        unequal_loads.read_cases(tmp_path / "none.csv")


@pytest.mark.parametrize("row, message", [
    ("x,zc_cinv_2,CIN_N,COUT_N,fall,delay,typ_1p20V_25C,0.0966,0.001", "columns"),
    ("x,zc_cinv_2,CIN_N,COUT_N,down,delay,typ_1p20V_25C,0.0966,0.001,0.6", "neither rise nor fall"),
    ("x,zc_cinv_2,CIN_N,COUT_N,fall,slope,typ_1p20V_25C,0.0966,0.001,0.6", "neither delay nor transition"),
    ("x,zc_cinv_2,CIN_N,COUT_N,fall,delay,typ_1p20V_25C,fast,0.001,0.6", "not a number"),
    ("x,zc_cinv_2,CIN_N,COUT_N,fall,delay,typ_1p20V_25C,0.0966,-0.001,0.6", "not positive"),
])
def test_a_garbled_case_fails(tmp_path, row, message):
    path = tmp_path / "cases.csv"
    path.write_text(",".join(unequal_loads.COLUMNS) + "\n" + row + "\n")
    with pytest.raises(BenchError, match=message):
        unequal_loads.read_cases(path)


# -- Extracted cells -----------------------------------------------------------

def test_every_case_holds_or_is_a_listed_miss(monkeypatch):
    # A case that misses must stand in the pending list, and a listed case
    # that holds must leave it.
    monkeypatch.chdir(ROOT)
    for cell in ("zc_cinv_2", "zc_xnxo2_1", "zc_fa20c_1"):
        for path in (ROOT / "build" / "extracted" / f"{cell}.spice", ROOT / "build" / "lib" / "zc_typ_1p20V_25C.lib"):
            assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run `make extract lib` first"
    pool = unequal_loads.Pool(unequal_loads.RUNS, 2, label=unequal_loads.LABEL)
    try:
        outcomes = unequal_loads.run_cases(unequal_loads.read_cases(CASES), pool)
    finally:
        pool.close()
    misses = listed_misses()
    wrong = [f"{item.case.name}: {item.simulated_ns * 1e3:.1f} ps run, {item.table_ns * 1e3:.1f} ps in Liberty, "
             f"{'listed' if item.case.name in misses else 'not listed'}"
             for item in outcomes if item.holds == (item.case.name in misses)]
    assert not wrong, "\n" + unequal_loads.report(outcomes) + "\n" + "\n".join(wrong)
