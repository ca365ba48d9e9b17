# =============================================================================
# tests/test_abc_read.py  Liberty files read by ABC beside the kit's
# =============================================================================

from pathlib import Path

import pytest

from zc.abc_read import KIT_LIBRARY, AbcError, check_library, library_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
KIT_TYP = str(KIT_LIBRARY).format(corner="typ_1p20V_25C")


# -- Committed Liberty ---------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_library_is_listed_beside_the_kit(corner):
    library = ROOT / "lib" / f"zc_{corner}.lib"
    cells = check_library(str(KIT_LIBRARY).format(corner=corner), library)
    assert "zc_xnxo2_1" in cells


def test_small_case_is_listed():
    assert check_library(KIT_TYP, CASES / "abc_small.lib") == ["zc_case_1"]


# -- Bad tables ----------------------------------------------------------------

def test_table_that_does_not_match_its_template_fails():
    with pytest.raises(AbcError, match="exited"):
        check_library(KIT_TYP, CASES / "abc_template_mismatch.lib")


def test_missing_template_fails():
    with pytest.raises(AbcError, match="cannot"):
        check_library(KIT_TYP, CASES / "abc_template_missing.lib")


# -- Missing and garbled input -------------------------------------------------

def test_missing_library_fails(tmp_path):
    with pytest.raises(AbcError, match="missing"):
        check_library(KIT_TYP, tmp_path / "zc_typ_1p20V_25C.lib")


def test_missing_kit_library_fails():
    with pytest.raises(AbcError, match="missing"):
        check_library(str(KIT_LIBRARY).format(corner="nokit"), CASES / "abc_small.lib")


def test_garbled_library_fails(tmp_path):
    text = (CASES / "abc_small.lib").read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(AbcError):
        check_library(KIT_TYP, garbled)


def test_library_without_cells_fails(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("library (zc_case) {\n  delay_model : table_lookup;\n}\n")
    with pytest.raises(AbcError, match="no cell"):
        library_cells(empty)


def test_missing_tool_fails():
    with pytest.raises(AbcError, match="not on PATH"):
        check_library(KIT_TYP, CASES / "abc_small.lib", tool="nokit-abc")
