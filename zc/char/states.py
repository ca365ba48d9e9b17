# =============================================================================
# zc/char/states.py  choice of side states and slowest tables
# =============================================================================

import math

KEEP_WITHIN = 0.05


class StateError(Exception):
    pass


def keep_side_states(screens, within=KEEP_WITHIN):
    # screens: {state: {point: delay}}, every state at the same points.
    # A state is kept when it is the slowest, or within the share of it, at
    # any screened point; the result starts with the slowest overall.
    if not screens:
        raise StateError("no side state to choose from")
    points = None
    for state, figures in screens.items():
        if not figures:
            raise StateError(f"side state {state} has no screened point")
        if points is None:
            points = set(figures)
        elif set(figures) != points:
            raise StateError(f"side state {state} was screened at other points")
        for point, value in figures.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StateError(f"side state {state} at {point} has no finite delay: {value!r}")

    slowest = {point: max(figures[point] for figures in screens.values()) for point in points}
    kept = [state for state, figures in screens.items()
            if any(slowest[point] - figures[point] <= within * abs(slowest[point]) for point in points)]
    total = {state: sum(screens[state].values()) for state in kept}
    return sorted(kept, key=lambda state: -total[state])


def keep_apart(delays, transitions, within=KEEP_WITHIN):
    # A state is kept for its delay or for its transition, judged apart,
    # because the state of the slowest delay can have the faster edge (a
    # transmission gate that follows its input carries the input's slope).
    # The delay's choice comes first, so the slowest delay leads.
    if set(delays) != set(transitions):
        raise StateError(f"states screened on delay {sorted(delays)} and on transition {sorted(transitions)} differ")
    on_delay = keep_side_states(delays, within)
    on_transition = keep_side_states(transitions, within)
    return on_delay + [state for state in on_transition if state not in on_delay]


def slowest_table(tables):
    # tables: {state: {point: value}}; every point takes its largest value
    if not tables:
        raise StateError("no table to merge")
    points = None
    for state, table in tables.items():
        if points is None:
            points = set(table)
        elif set(table) != points:
            raise StateError(f"side state {state} covers other points")
    merged = {}
    for point in sorted(points):
        values = [(table[point], state) for state, table in tables.items()]
        for value, state in values:
            if not math.isfinite(value):
                raise StateError(f"side state {state} at {point} is not finite: {value}")
        merged[point] = max(values, key=lambda entry: entry[0])
    return merged
