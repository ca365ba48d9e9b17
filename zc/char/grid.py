# =============================================================================
# zc/char/grid.py  table index, thresholds and sharp bends
# =============================================================================

import math

# -- Kit index and thresholds --------------------------------------------------

SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
TEMPLATE = "zc_delay"
POWER_TEMPLATE = "zc_power"

DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

ARC_RELATIVE = 0.05
ARC_ABSOLUTE_NS = 0.002
INDEX_DIGITS = 5


class GridError(Exception):
    pass


def full_ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def screen_points(slews, loads):
    last_slew, last_load = len(slews) - 1, len(loads) - 1
    middle = (last_slew // 2, last_load // 2)
    points = [(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), middle]
    return [(slews[i], loads[j]) for i, j in dict.fromkeys(points)]


# -- Sharp bends ---------------------------------------------------------------

def misses(value, estimate, relative=ARC_RELATIVE, absolute=ARC_ABSOLUTE_NS):
    return abs(value - estimate) > max(relative * abs(value), absolute)


def interpolate(x0, y0, x1, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def bilinear(index_1, index_2, values, x, y):
    # values[i][j] at index_1[i], index_2[j], read between points as OpenSTA does
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise GridError(f"point ({x}, {y}) lies outside the table")
    i = next(k for k in range(len(index_1) - 1) if index_1[k] <= x <= index_1[k + 1])
    j = next(k for k in range(len(index_2) - 1) if index_2[k] <= y <= index_2[k + 1])
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def bends_along(index, values, relative=ARC_RELATIVE, absolute=ARC_ABSOLUTE_NS):
    if len(index) != len(values):
        raise GridError(f"{len(values)} values for an index of {len(index)}")
    found = []
    for k in range(1, len(index) - 1):
        estimate = interpolate(index[k - 1], values[k - 1], index[k + 1], values[k + 1], index[k])
        if misses(values[k], estimate, relative, absolute):
            found.append(k)
    return found


def table_bends(slews, loads, table, relative=ARC_RELATIVE, absolute=ARC_ABSOLUTE_NS):
    # table[i][j] at slews[i], loads[j]; returns the interior positions that bend
    rows = set()
    columns = set()
    for i in range(len(slews)):
        columns.update(bends_along(loads, table[i], relative, absolute))
    for j in range(len(loads)):
        rows.update(bends_along(slews, [table[i][j] for i in range(len(slews))], relative, absolute))
    return sorted(rows), sorted(columns)


def midpoints(index, positions):
    added = set()
    for k in positions:
        for left, right in ((k - 1, k), (k, k + 1)):
            middle = round((index[left] + index[right]) / 2, INDEX_DIGITS)
            if index[left] < middle < index[right]:
                added.add(middle)
    return sorted(added - set(index))


def merged(index, added):
    values = sorted(set(index) | set(added))
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise GridError(f"index {values} holds a value that is not positive")
    return tuple(values)
