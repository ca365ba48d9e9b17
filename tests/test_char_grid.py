# =============================================================================
# tests/test_char_grid.py  index, ramps and sharp bends
# =============================================================================

import pytest

from zc.char import grid

SLEWS = (0.1, 0.2, 0.3)
LOADS = (0.01, 0.02, 0.03)


def test_ramp_covers_twenty_to_eighty_percent():
    assert grid.full_ramp(0.0966) == pytest.approx(0.161)


def test_screen_points_are_corners_and_centre():
    points = grid.screen_points(grid.SLEWS_NS, grid.LOADS_PF)
    assert points == [(0.0186, 0.001), (0.0186, 0.3), (2.5074, 0.001), (2.5074, 0.3), (0.3294, 0.0648)]


# -- Sharp bends ---------------------------------------------------------------

def line(middle):
    return [1.0, middle, 3.0]


def test_straight_table_has_no_bend():
    assert grid.bends_along(SLEWS, line(2.0)) == []


# The miss is judged against the table's own value, as ngspice's would be.
@pytest.mark.parametrize("middle, bends", [
    (2.0 / 0.95 * 0.999, False), (2.0 / 0.95 * 1.001, True),
    (2.0 / 1.05 * 1.001, False), (2.0 / 1.05 * 0.999, True),
])
def test_relative_limit(middle, bends):
    assert bool(grid.bends_along(SLEWS, line(middle))) is bends


@pytest.mark.parametrize("offset, bends", [(0.00199, False), (0.00201, True)])
def test_absolute_limit_for_small_values(offset, bends):
    values = [0.010, 0.020 + offset, 0.030]
    assert bool(grid.bends_along(SLEWS, values)) is bends


def test_table_bends_along_both_axes():
    table = [[1.0, 2.0, 3.0], [2.0, 3.5, 4.0], [3.0, 4.0, 5.0]]
    rows, columns = grid.table_bends(SLEWS, LOADS, table)
    assert rows == [1]
    assert columns == [1]


def test_midpoints_are_added_on_both_sides():
    assert grid.midpoints(grid.SLEWS_NS, [1]) == [0.0576, 0.1353]


def test_merged_index_is_sorted_and_unique():
    assert grid.merged((0.1, 0.3), [0.2, 0.2]) == (0.1, 0.2, 0.3)


def test_merged_index_refuses_a_non_positive_value():
    with pytest.raises(grid.GridError):
        grid.merged((0.1, 0.3), [0.0])


def test_table_of_wrong_length_fails():
    with pytest.raises(grid.GridError):
        grid.bends_along(SLEWS, [1.0, 2.0])


# -- Reading between points ------------------------------------------------------

def test_bilinear_at_a_point_and_between_points():
    values = [[1.0, 2.0], [3.0, 4.0]]
    assert grid.bilinear([0.1, 0.2], [1.0, 2.0], values, 0.1, 2.0) == pytest.approx(2.0)
    assert grid.bilinear([0.1, 0.2], [1.0, 2.0], values, 0.15, 1.5) == pytest.approx(2.5)


def test_bilinear_outside_the_table_fails():
    with pytest.raises(grid.GridError, match="outside"):
        grid.bilinear([0.1, 0.2], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]], 0.1, 2.5)
