# =============================================================================
# zc/char/tables.py  points, tables and the load limit
# =============================================================================

import math

from .cells import POSITIVE
from .logs import LogError, assemble
from .states import slowest_table


class TableError(Exception):
    pass


# -- Index catalogue -----------------------------------------------------------

class Catalogue:
    # Every index value gets one small number, used in measure labels.
    def __init__(self, values):
        self.values = []
        for value in values:
            self.key(value)

    def key(self, value):
        value = float(value)
        if value not in self.values:
            self.values.append(value)
        return self.values.index(value)

    def value(self, key):
        return self.values[key]


# -- Edges ---------------------------------------------------------------------

def input_edge(sense, output_rising):
    # the input edge that moves the output in the asked direction
    rising = output_rising if sense == POSITIVE else not output_rising
    return "r" if rising else "f"


def output_rises(sense, input_mark):
    rising = input_mark == "r"
    return rising if sense == POSITIVE else not rising


# -- Tables of one arc ---------------------------------------------------------

def arc_table(points, stimulus, output, output_rising, quantity, slews, loads, where):
    # points: list of ((input, state, output, mark, slew, loads, quantity), value),
    # where loads holds every output's load; loads here maps each load of the
    # table to the outputs' loads that it is taken with
    mark = input_edge(stimulus.sense(output), output_rising)
    keys = [(slew, load) for slew in slews for load in loads]
    columns = {assigned: load for load, assigned in loads.items()}
    wanted = [((slew, columns[assigned]), value) for (pin, state, out, edge, slew, assigned, kind), value in points
              if (pin, state, out, edge, kind) == (stimulus.input, stimulus.state.label, output, mark, quantity)
              and slew in slews and assigned in columns]
    try:
        edge = "rise" if output_rising else "fall"
        return assemble(wanted, keys, f"{where} {quantity} {stimulus.label} {output} {edge}")
    except LogError as error:
        raise TableError(str(error)) from None


def merge_states(tables):
    merged = slowest_table(tables)
    values = {point: value for point, (value, _) in merged.items()}
    sources = {point: state for point, (_, state) in merged.items()}
    return values, sources


def as_rows(table, slews, loads):
    return [[table[(slew, load)] for load in loads] for slew in slews]


def check_positive(table, what):
    for point, value in table.items():
        if not value > 0:
            raise TableError(f"{what}: transition at {point} is {value}, not positive")


# -- Energy --------------------------------------------------------------------

def internal_energy(vdd, charge, rest_current, window, supplied_loads):
    # charge and rest current as ngspice gives them for the supply source
    # (negative when it delivers); supplied_loads holds the load of every
    # output that the supply charged on this edge, whose C V^2 is the load's
    # and not the cell's.
    delivered = -(charge - rest_current * window)
    return vdd * delivered - sum(supplied_loads) * vdd * vdd


def supply_charges(charge, rest_current, window, load, vdd, share=0.5):
    # the supply charged a rising output when it delivered at least this share
    # of the output's charge on that edge
    delivered = -(charge - rest_current * window)
    return delivered >= share * load * vdd


# -- Load limit ----------------------------------------------------------------

def load_limit(worst, limit, resolution):
    # worst: {load: worst transition}, loads on the resolution grid; returns the
    # largest passing load when the next one up is known to fail, else None
    passing = [load for load, value in worst.items() if value <= limit]
    failing = [load for load, value in worst.items() if value > limit]
    if not passing:
        return None
    best = max(passing)
    above = [load for load in failing if load > best]
    if above and math.isclose(min(above), best + resolution, rel_tol=0, abs_tol=resolution * 1e-6):
        return best
    return None


def next_load(worst, limit, resolution, ceiling):
    # next load to simulate: the secant between the closest passing and
    # failing loads, kept on the grid and inside the bracket
    passing = sorted(load for load, value in worst.items() if value <= limit)
    failing = sorted(load for load, value in worst.items() if value > limit)
    if not passing:
        low = 0.0
        low_value = None
    else:
        low = passing[-1]
        low_value = worst[low]
    above = [load for load in failing if load > low]
    if not above:
        if low >= ceiling:
            raise TableError(f"the output stays within {limit} ns up to {ceiling} pF")
        return min(ceiling, round_down(max(low * 2, low + 10 * resolution), resolution))
    high = min(above)
    if low_value is None:
        return round_down(high / 2, resolution) if high > resolution else resolution
    guess = low + (limit - low_value) * (high - low) / (worst[high] - low_value)
    guess = round_down(guess, resolution)
    guess = min(max(guess, low + resolution), high - resolution)
    return round(guess, 9)


def round_down(value, resolution):
    return round(math.floor(value / resolution + 1e-9) * resolution, 9)
