# =============================================================================
# tests/test_char_states.py  choice of side states and slowest tables
# =============================================================================

import pytest

from zc.char.states import KEEP_WITHIN, StateError, keep_apart, keep_side_states, slowest_table
from zc.char.tables import merge_states

POINTS = ("rise 0.0186 0.001", "fall 0.0186 0.001", "rise 2.5074 0.3")


def screen(scale):
    return {point: scale * (k + 1) * 1e-10 for k, point in enumerate(POINTS)}


# -- Slowest and within the share ----------------------------------------------

@pytest.mark.parametrize("order", [("b0", "b1"), ("b1", "b0")])
def test_faster_state_is_dropped_in_either_order(order):
    figures = {"b0": screen(1.0), "b1": screen(1.5)}
    kept = keep_side_states({state: figures[state] for state in order})
    assert kept == ["b1"]


@pytest.mark.parametrize("order", [("b0", "b1"), ("b1", "b0")])
def test_state_just_inside_the_share_is_kept(order):
    figures = {"b0": screen(1.0 - KEEP_WITHIN * 0.99), "b1": screen(1.0)}
    kept = keep_side_states({state: figures[state] for state in order})
    assert kept == ["b1", "b0"]


@pytest.mark.parametrize("order", [("b0", "b1"), ("b1", "b0")])
def test_state_just_outside_the_share_is_dropped(order):
    figures = {"b0": screen(1.0 - KEEP_WITHIN * 1.01), "b1": screen(1.0)}
    kept = keep_side_states({state: figures[state] for state in order})
    assert kept == ["b1"]


def test_state_slowest_at_one_point_only_is_kept():
    fast = screen(1.0)
    slow = screen(2.0)
    fast["rise 2.5074 0.3"] = 10e-10
    kept = keep_side_states({"a0": fast, "a1": slow})
    assert set(kept) == {"a0", "a1"}


def test_negative_delays_compare_by_magnitude():
    kept = keep_side_states({"b0": {"p": -1.00e-11}, "b1": {"p": -1.04e-11}, "b2": {"p": -1.06e-11}})
    assert kept == ["b0", "b1"]


# -- Missing and garbled input -------------------------------------------------

def test_no_state_fails():
    with pytest.raises(StateError):
        keep_side_states({})


def test_states_at_different_points_fail():
    with pytest.raises(StateError, match="other points"):
        keep_side_states({"b0": screen(1.0), "b1": {"rise 0.0186 0.001": 1e-10}})


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "1e-10"])
def test_garbled_delay_fails(value):
    figures = screen(1.0)
    figures[POINTS[0]] = value
    with pytest.raises(StateError, match="finite"):
        keep_side_states({"b0": screen(1.0), "b1": figures})


# -- Slowest table -------------------------------------------------------------

@pytest.mark.parametrize("order", [("a0", "a1"), ("a1", "a0")])
def test_every_point_takes_the_larger_value(order):
    tables = {"a0": {(0, 0): 2.0, (0, 1): 5.0}, "a1": {(0, 0): 3.0, (0, 1): 4.0}}
    merged = slowest_table({state: tables[state] for state in order})
    assert merged == {(0, 0): (3.0, "a1"), (0, 1): (5.0, "a0")}


def test_tables_over_other_points_fail():
    with pytest.raises(StateError):
        slowest_table({"a0": {(0, 0): 1.0}, "a1": {(0, 1): 1.0}})


# -- Delay and transition judged apart -----------------------------------------
# b1 has the slower delay and b0 the slower edge, as a transmission gate that
# follows its input does.

DELAYS = {"b0": screen(1.0), "b1": screen(1.5)}
TRANSITIONS = {"b0": screen(3.0), "b1": screen(1.0)}
DELAY_TABLES = {"b0": {(0, 0): 1.0e-10, (0, 1): 2.0e-10}, "b1": {(0, 0): 1.5e-10, (0, 1): 3.0e-10}}
TRANSITION_TABLES = {"b0": {(0, 0): 3.0e-10, (0, 1): 6.0e-10}, "b1": {(0, 0): 1.0e-10, (0, 1): 2.0e-10}}


@pytest.mark.parametrize("order", [("b0", "b1"), ("b1", "b0")])
def test_each_table_keeps_its_larger_value_in_either_order(order):
    kept = keep_apart({state: DELAYS[state] for state in order}, {state: TRANSITIONS[state] for state in order})
    assert kept == ["b1", "b0"]
    delay, delay_from = merge_states({state: DELAY_TABLES[state] for state in order if state in kept})
    transition, transition_from = merge_states({state: TRANSITION_TABLES[state] for state in order
                                                if state in kept})
    assert delay == {(0, 0): 1.5e-10, (0, 1): 3.0e-10}
    assert set(delay_from.values()) == {"b1"}
    assert transition == {(0, 0): 3.0e-10, (0, 1): 6.0e-10}
    assert set(transition_from.values()) == {"b0"}


@pytest.mark.parametrize("order", [("b0", "b1"), ("b1", "b0")])
def test_state_slower_on_neither_is_dropped(order):
    transitions = {"b0": screen(1.0), "b1": screen(2.0)}
    kept = keep_apart({state: DELAYS[state] for state in order}, {state: transitions[state] for state in order})
    assert kept == ["b1"]


@pytest.mark.parametrize("order", [("b0", "b1"), ("b1", "b0")])
def test_transition_just_outside_the_share_is_dropped(order):
    transitions = {"b0": screen(1.0 - KEEP_WITHIN * 1.01), "b1": screen(1.0)}
    kept = keep_apart({state: DELAYS[state] for state in order}, {state: transitions[state] for state in order})
    assert kept == ["b1"]


@pytest.mark.parametrize("order", [("b0", "b1"), ("b1", "b0")])
def test_transition_just_inside_the_share_is_kept(order):
    transitions = {"b0": screen(1.0 - KEEP_WITHIN * 0.99), "b1": screen(1.0)}
    kept = keep_apart({state: DELAYS[state] for state in order}, {state: transitions[state] for state in order})
    assert kept == ["b1", "b0"]


def test_states_screened_apart_must_agree():
    with pytest.raises(StateError, match="differ"):
        keep_apart(DELAYS, {"b0": screen(1.0)})


def test_garbled_transition_fails():
    transitions = {"b0": screen(1.0), "b1": {**screen(1.0), POINTS[1]: float("nan")}}
    with pytest.raises(StateError, match="finite"):
        keep_apart(DELAYS, transitions)
