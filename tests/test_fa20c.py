# =============================================================================
# tests/test_fa20c.py  width limits of the zc_fa20c PCell
# =============================================================================

import math

import klayout.db as db
import pytest

from zc import pcells, template
from zc.pcells import fa20c

STEP = 0.005


def build(**changes):
    _, params = pcells.VARIANTS["zc_fa20c_1"]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("zc_fa20c_1")
    fa20c.draw(layout, cell, **{**params, **changes})
    return layout, cell


# -- Widths the floorplan holds ------------------------------------------------

@pytest.mark.parametrize("name", sorted(fa20c.LIMITS))
@pytest.mark.parametrize("side", [0, 1])
def test_width_at_limit_builds(name, side):
    layout, cell = build(**{name: fa20c.LIMITS[name][side]})
    boundary = cell.bbox_per_layer(layout.layer(*template.PR_BOUNDARY))
    assert boundary.width() * layout.dbu == pytest.approx(fa20c.SITES * template.SITE_WIDTH)


@pytest.mark.parametrize("name", sorted(fa20c.LIMITS))
@pytest.mark.parametrize("side, step", [(0, -STEP), (1, STEP)])
def test_width_just_past_limit_fails(name, side, step):
    with pytest.raises(ValueError, match=name):
        build(**{name: fa20c.LIMITS[name][side] + step})


def test_garbled_width_fails():
    with pytest.raises(ValueError, match="wn_carry"):
        build(wn_carry=math.nan)


def test_missing_width_fails():
    _, params = pcells.VARIANTS["zc_fa20c_1"]
    params = {k: v for k, v in params.items() if k != "wp_sum"}
    layout = db.Layout()
    with pytest.raises(TypeError):
        fa20c.draw(layout, layout.create_cell("zc_fa20c_1"), **params)


def test_variant_is_inside_limits():
    _, params = pcells.VARIANTS["zc_fa20c_1"]
    for name, (low, high) in fa20c.LIMITS.items():
        assert low <= params[name] <= high


# -- Pin tracks ----------------------------------------------------------------

def test_track_pair_just_fits():
    assert fa20c._track_pair(0.335, 1.105) == (0.335, 1.105)


def test_track_pair_just_short_fails():
    with pytest.raises(ValueError):
        fa20c._track_pair(0.335, 1.095)
