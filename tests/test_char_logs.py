# =============================================================================
# tests/test_char_logs.py  ngspice log reading of the characteriser
# =============================================================================

import re
from pathlib import Path

import pytest

from zc.char.logs import LogError, assemble, parse_log

CASES = Path(__file__).parent / "cases"
MEASURE = re.compile(r"^\.meas\s+\w+\s+(\w+)\s", re.IGNORECASE | re.MULTILINE)


def labels(deck):
    return MEASURE.findall((CASES / deck).read_text())


def log(name):
    return (CASES / name).read_text()


# -- Logs ----------------------------------------------------------------------

def test_clean_log_gives_every_label():
    expected = labels("char_ok.sp")
    values = parse_log(log("char_ok.out"), expected, "char_ok")
    assert set(values) == {label.lower() for label in expected}
    assert len(values) == 21


@pytest.mark.parametrize("case, deck, message", [
    ("char_failed_measure.out", "char_failed_measure.sp", "failed"),
    ("char_timestep.out", "char_timestep.sp", "Timestep too small"),
    ("char_missing_vector.out", "char_missing_vector.sp", "nothere"),
    ("char_repeated_index.out", "char_repeated_index.sp", "printed twice"),
    ("char_missing_index.out", "char_ok.sp", "missing"),
    ("char_garbled.out", "char_ok.sp", "no number"),
])
def test_faulty_log_fails_naming_the_run(case, deck, message):
    with pytest.raises(LogError, match=message) as caught:
        parse_log(log(case), labels(deck), f"run folder build/char/worker0, deck {case}")
    assert "deck " + case in str(caught.value)


def test_missing_index_case_lacks_exactly_one_label():
    assert set(labels("char_ok.sp")) - set(labels("char_missing_index.sp")) == {"zcd_a_b0_xn_f_s1_l1"}


def test_empty_log_fails():
    with pytest.raises(LogError, match="nothing"):
        parse_log("", ["zcd_a"], "empty")


def test_unexpected_label_fails():
    text = "zcd_a_b0_x_r_s0_l0 = 1e-11\nzcd_a_b0_x_r_s0_l9 = 2e-11\n"
    with pytest.raises(LogError, match="unexpected"):
        parse_log(text, ["zcd_a_b0_x_r_s0_l0"], "extra")


@pytest.mark.parametrize("raw", ["nan", "inf", "-inf"])
def test_non_finite_value_fails(raw):
    with pytest.raises(LogError, match="not finite"):
        parse_log(f"zcd_a_b0_x_r_s0_l0 = {raw}\n", ["zcd_a_b0_x_r_s0_l0"], "finite")


def test_label_without_value_fails():
    with pytest.raises(LogError, match="label = value"):
        parse_log("zcd_a_b0_x_r_s0_l0 nothing here\n", ["zcd_a_b0_x_r_s0_l0"], "shape")


# -- Tables --------------------------------------------------------------------

KEYS = [(0.0186, 0.001), (0.0186, 0.3), (2.5074, 0.001), (2.5074, 0.3)]


def test_full_table_is_accepted():
    table = assemble([(key, 1e-10 * (k + 1)) for k, key in enumerate(KEYS)], KEYS, "table")
    assert table[(2.5074, 0.3)] == 4e-10


def test_repeated_index_fails():
    points = [(key, 1e-10) for key in KEYS] + [(KEYS[2], 2e-10)]
    with pytest.raises(LogError, match="twice"):
        assemble(points, KEYS, "table")


def test_missing_index_fails():
    with pytest.raises(LogError, match="missing"):
        assemble([(key, 1e-10) for key in KEYS[:-1]], KEYS, "table")


def test_non_finite_point_fails():
    points = [(key, 1e-10) for key in KEYS[:-1]] + [(KEYS[-1], float("nan"))]
    with pytest.raises(LogError, match="finite"):
        assemble(points, KEYS, "table")


def test_point_outside_table_fails():
    points = [(key, 1e-10) for key in KEYS] + [((0.0966, 0.001), 1e-10)]
    with pytest.raises(LogError, match="outside"):
        assemble(points, KEYS, "table")


def test_a_wave_out_of_order_fails():
    # ngspice only warns of such a wave, and then measures the wrong edge
    text = ("Warning : voltage source vb has non-increasing PWL time points.\n"
            "zcd_b_a1_x_r_s0_l0 = 1.148e-11 targ= 1.0e-09 trig= 1.0e-09\n")
    with pytest.raises(LogError, match="non-increasing"):
        parse_log(text, ["zcd_b_a1_x_r_s0_l0"], "wave")
