# =============================================================================
# tests/test_template.py  template values against the SG13G2 kit
# =============================================================================

import copy

import pytest

from zc import template
from zc.template import KitError, differences, measure, tracks_reached

# -- The kit read again --------------------------------------------------------

@pytest.fixture(scope="module")
def measured():
    return measure()


def test_reference_cells_are_read(measured):
    assert set(measured) == set(template.REFERENCE_CELLS)


def test_template_equals_kit(measured):
    assert differences(measured=measured) == []


# -- Tolerance -----------------------------------------------------------------

@pytest.mark.parametrize("shift", [0.001, -0.001])
def test_template_value_past_tolerance_is_reported(measured, shift):
    values = dict(template.VALUES)
    values["nwell_bottom"] += shift
    found = differences(values=values, measured=measured)
    assert sorted((cell, key) for cell, key, *_ in found) == \
        sorted((cell, "nwell_bottom") for cell in template.REFERENCE_CELLS)


@pytest.mark.parametrize("shift", [0.0004, -0.0004])
def test_template_value_within_tolerance_is_not_reported(measured, shift):
    values = dict(template.VALUES)
    values["nwell_bottom"] += shift
    assert differences(values=values, measured=measured) == []


@pytest.mark.parametrize("key", ["rail_width", "vss_rail_centre", "vdd_rail_centre"])
@pytest.mark.parametrize("shift", [0.001, -0.001])
def test_kit_value_past_tolerance_is_reported(measured, key, shift):
    kit = copy.deepcopy(measured)
    cell = template.REFERENCE_CELLS[-1]
    kit[cell][key] += shift
    found = differences(measured=kit)
    assert [(c, k) for c, k, *_ in found] == [(cell, key)]


def test_value_the_kit_lacks_is_reported(measured):
    kit = copy.deepcopy(measured)
    cell = template.REFERENCE_CELLS[0]
    del kit[cell]["tap_cont_pitch"]
    assert (cell, "tap_cont_pitch", template.VALUES["tap_cont_pitch"], None) in differences(measured=kit)


# -- Missing and garbled kit files ---------------------------------------------

@pytest.mark.parametrize("argument", ["lef", "tech_lef", "gds"])
def test_missing_kit_file_raises(tmp_path, argument):
    with pytest.raises(KitError, match="kit file missing"):
        measure(**{argument: tmp_path / "nokit" / "missing"})


def _cut_inside(text, start, end):
    first = text.index(start)
    last = text.index(end, first)
    return text[: (first + last) // 2]


@pytest.mark.parametrize("start, end", [
    ("SITE", "END"),
    ("MACRO sg13g2_inv_1\n", "END sg13g2_inv_1\n"),
    ("MACRO sg13g2_xor2_1\n", "END sg13g2_xor2_1\n"),
])
def test_truncated_kit_lef_raises(tmp_path, start, end):
    lef = tmp_path / "sg13g2_stdcell.lef"
    lef.write_text(_cut_inside(template.KIT_LEF.read_text(), start, end))
    with pytest.raises(KitError):
        measure(lef=lef)


def test_kit_lef_with_unreadable_size_raises(tmp_path):
    text = template.KIT_LEF.read_text()
    macro = text.index("MACRO sg13g2_inv_1\n")
    size = text.index("SIZE", macro)
    lef = tmp_path / "sg13g2_stdcell.lef"
    lef.write_text(text[:size] + "SIZE x BY y" + text[text.index(";", size) - 1:])
    with pytest.raises(KitError):
        measure(lef=lef)


def test_garbled_kit_gds_raises(tmp_path):
    gds = tmp_path / "sg13g2_stdcell.gds"
    gds.write_bytes(template.KIT_GDS.read_bytes()[:4096])
    with pytest.raises(KitError):
        measure(gds=gds)


# -- Pin rule ------------------------------------------------------------------

LONG = template.VALUES["via1_m1_long"]
SHORT = template.VALUES["via1_m1_short"]
WIDTH = 1.92
BAR = (0.48 - LONG / 2, 1.00, 0.96 + LONG / 2, 1.00 + SHORT)


def test_bar_covering_two_footprints_reaches_both():
    assert tracks_reached([BAR], WIDTH) == [0.48, 0.96]


def test_bar_shortened_at_right_end_reaches_one():
    x1, y1, x2, y2 = BAR
    assert tracks_reached([(x1, y1, x2 - 0.01, y2)], WIDTH) == [0.48]


def test_bar_shortened_at_left_end_reaches_one():
    x1, y1, x2, y2 = BAR
    assert tracks_reached([(x1 + 0.01, y1, x2, y2)], WIDTH) == [0.96]


def test_bar_too_short_for_either_via_reaches_none():
    x1, y1, x2, _ = BAR
    assert tracks_reached([(x1, y1, x2, y1 + 0.20)], WIDTH) == []


def test_upright_footprint_is_accepted():
    column = (0.48 - SHORT / 2, 1.00, 0.48 + SHORT / 2, 1.00 + LONG)
    assert tracks_reached([column], WIDTH) == [0.48]
