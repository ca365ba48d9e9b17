# =============================================================================
# tests/test_char_corners.py  corners read from the sign-off limits
# =============================================================================

import pytest

from zc.char.corners import CornerError, corners_from_table, pick_corners, read_corners

TABLE = {
    "kit": "ihp-sg13g2",
    "corner": [
        {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25},
        {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125},
    ],
}


def test_project_limits_give_three_corners():
    corners = read_corners()
    assert [(corner.name, corner.section, corner.vdd, corner.temp) for corner in corners] == [
        ("typ_1p20V_25C", "mos_tt", 1.2, 25.0),
        ("slow_1p08V_125C", "mos_ss", 1.08, 125.0),
        ("fast_1p32V_m40C", "mos_ff", 1.32, -40.0),
    ]
    assert corners[0].library == "zc_typ_1p20V_25C"


def test_wrong_kit_fails():
    with pytest.raises(CornerError, match="nokit"):
        corners_from_table({**TABLE, "kit": "nokit"})


def test_unknown_process_fails():
    table = {**TABLE, "corner": [{**TABLE["corner"][0], "process": "sf"}]}
    with pytest.raises(CornerError, match="section"):
        corners_from_table(table)


def test_incomplete_corner_fails():
    table = {**TABLE, "corner": [{"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2}]}
    with pytest.raises(CornerError, match="incomplete"):
        corners_from_table(table)


def test_garbled_supply_fails():
    table = {**TABLE, "corner": [{**TABLE["corner"][0], "vdd": "one point two"}]}
    with pytest.raises(CornerError):
        corners_from_table(table)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CornerError, match="cannot read"):
        read_corners(tmp_path / "none.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("kit = \n")
    with pytest.raises(CornerError, match="cannot read"):
        read_corners(path)


def test_pick_by_name_and_refuse_unknown():
    corners = corners_from_table(TABLE)
    assert [corner.name for corner in pick_corners(corners, ["slow_1p08V_125C"])] == ["slow_1p08V_125C"]
    assert pick_corners(corners, None) == corners
    with pytest.raises(CornerError, match="unknown"):
        pick_corners(corners, ["hot"])
