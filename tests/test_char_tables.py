# =============================================================================
# tests/test_char_tables.py  edges, energies, settling and the load limit
# =============================================================================

import pytest

from zc.char.cells import NEGATIVE, POSITIVE
from zc.char.characterise import (WINDOW_FLOOR_NS, WINDOW_MARGIN, CharError, fit_window, load_index, middle,
                                   rest_faults)
from zc.char.tables import (Catalogue, input_edge, internal_energy, load_limit, next_load, output_rises,
                            round_down, supply_charges)

LIMIT = 2.5074
STEP = 0.001


def test_edges_follow_the_sense():
    assert input_edge(POSITIVE, True) == "r"
    assert input_edge(NEGATIVE, True) == "f"
    assert output_rises(NEGATIVE, "r") is False
    assert output_rises(POSITIVE, "r") is True


def test_catalogue_keys_are_stable():
    catalogue = Catalogue((0.0186, 0.0966))
    assert catalogue.key(0.0576) == 2
    assert catalogue.key(0.0966) == 1
    assert catalogue.value(2) == 0.0576


# -- Energy --------------------------------------------------------------------

def test_internal_energy_takes_off_leakage_and_the_supplied_load():
    # 20 fC delivered in 2 ns with 1 nA at rest, 10 fF charged by the supply at 1.2 V
    energy = internal_energy(1.2, -20e-15, -1e-9, 2e-9, [10e-15])
    assert energy == pytest.approx(1.2 * 18e-15 - 10e-15 * 1.44)


def test_each_supplied_output_takes_off_its_own_load():
    energy = internal_energy(1.2, -20e-15, 0.0, 2e-9, [10e-15, 1e-15])
    assert energy == pytest.approx(1.2 * 20e-15 - 11e-15 * 1.44)


def test_load_charged_through_an_input_is_not_taken_off():
    assert internal_energy(1.2, -2e-15, 0.0, 1e-9, []) == pytest.approx(2.4e-15)


@pytest.mark.parametrize("charge, charged", [(-5.95e-15, False), (-6.05e-15, True)])
def test_supply_charges_a_load_past_half_its_charge(charge, charged):
    assert supply_charges(charge, 0.0, 1e-9, 10e-15, 1.2) is charged


def test_pin_value_lies_within_the_same_factor_of_every_state():
    values = [6.0, 7.0, 9.0]
    value = middle(values)
    assert max(values) / value == pytest.approx(value / min(values))


# -- Settling ------------------------------------------------------------------
# Every output and listed node must end its window within 2% of the rail its
# function gives.

def rests(output_value, node_value):
    return [("a_b0", 1, "X", 1, output_value), ("a_b0", 1, "BN", 0, node_value)]


def test_settled_nodes_pass():
    assert rest_faults(rests(1.2 * 0.981, 1.2 * 0.019), 1.2) == []


def test_output_just_short_of_its_rail_fails():
    faults = rest_faults(rests(1.2 * 0.979, 0.0), 1.2)
    assert len(faults) == 1 and "X" in faults[0]


def test_node_just_off_its_rail_fails():
    faults = rest_faults(rests(1.2, 1.2 * 0.021), 1.2)
    assert len(faults) == 1 and "BN" in faults[0]


def test_node_at_the_other_rail_fails():
    assert rest_faults(rests(0.0, 0.0), 1.2)


# -- Window --------------------------------------------------------------------

def test_window_covers_every_settle_with_the_margin():
    settles = [(0.001, 0.10), (0.001, 0.12), (0.05, 1.0), (0.2, 3.0)]
    window = fit_window(settles)
    for load, value in settles:
        assert window.settle(load) >= WINDOW_MARGIN * value - 1e-9


@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_the_larger_settle_at_one_load_in_either_order(order):
    window = fit_window([(0.001, 0.3), (0.001, 0.2)][::order] + [(0.2, 2.0)])
    assert window.base_ns == pytest.approx(WINDOW_MARGIN * 0.3)


def test_window_never_falls_below_its_floor():
    assert fit_window([(0.001, 0.01), (0.2, 0.02)]).base_ns == WINDOW_FLOOR_NS


def test_window_without_settles_fails():
    with pytest.raises(CharError, match="no settle"):
        fit_window([])


def test_window_from_a_garbled_settle_fails():
    with pytest.raises(CharError, match="finite"):
        fit_window([(0.001, float("nan"))])


# -- Load index ----------------------------------------------------------------

def test_load_index_runs_from_one_femtofarad_to_its_top():
    index = load_index(0.2)
    assert index[0] == 0.001 and index[-1] == 0.2 and len(index) == 7
    assert list(index) == sorted(index)


def test_load_index_below_its_first_point_fails():
    with pytest.raises(CharError):
        load_index(0.0009)


# -- Load limit ----------------------------------------------------------------

def test_limit_found_when_next_step_fails():
    assert load_limit({0.176: LIMIT - 0.01, 0.177: LIMIT + 0.001}, LIMIT, STEP) == 0.176


def test_limit_just_at_the_bound_passes():
    assert load_limit({0.176: LIMIT, 0.177: LIMIT + 1e-6}, LIMIT, STEP) == 0.176


def test_no_limit_while_the_bracket_is_wide():
    assert load_limit({0.1: 2.0, 0.3: 3.0}, LIMIT, STEP) is None


def test_no_limit_when_nothing_passes():
    assert load_limit({0.001: 2.6}, LIMIT, STEP) is None


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_next_load_is_the_secant_in_either_order(order):
    readings = {0.1: 2.0, 0.3: 3.0}
    guess = next_load({load: readings[load] for load in order}, LIMIT, STEP, 3.0)
    assert guess == round_down(0.1 + (LIMIT - 2.0) * 0.2 / 1.0, STEP)


def test_next_load_stays_inside_the_bracket():
    assert next_load({0.176: 2.50, 0.178: 2.52}, LIMIT, STEP, 3.0) == 0.177


def test_next_load_grows_when_everything_passes():
    assert next_load({0.3: 2.0}, LIMIT, STEP, 3.0) == 0.6


def test_next_load_fails_past_the_ceiling():
    with pytest.raises(Exception, match="stays within"):
        next_load({3.0: 2.0}, LIMIT, STEP, 3.0)


@pytest.mark.parametrize("ratio, fits", [(1.35 ** 2 * 0.999, True), (1.35 ** 2 * 1.001, False)])
def test_one_capacitance_fits_every_state_only_below_the_squared_factor(ratio, fits):
    from zc.char.characterise import fits_every_state
    assert fits_every_state([0.005, 0.005 * ratio]) is fits
