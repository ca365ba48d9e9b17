# =============================================================================
# tests/test_char_pass_load.py  charge a pass input's driver carries
# =============================================================================

import pytest

from zc.char.characterise import PASS_SHARE, CharError, pass_load

LIGHT, HEAVY = 0.001, 0.0234
ADDED = HEAVY - LIGHT


def charges(growth_r, growth_f):
    light = {("b0", "r"): 0.007, ("b0", "f"): 0.008}
    heavy = {("b0", "r"): 0.007 + growth_r, ("b0", "f"): 0.008 + growth_f}
    return light, heavy


def test_growth_just_above_the_share_passes():
    light, heavy = charges(PASS_SHARE * ADDED * 1.01, 0.0)
    assert pass_load(light, heavy, LIGHT, HEAVY)["passes"]


def test_growth_just_below_the_share_does_not_pass():
    light, heavy = charges(PASS_SHARE * ADDED * 0.99, 0.0)
    assert not pass_load(light, heavy, LIGHT, HEAVY)["passes"]


@pytest.mark.parametrize("growths", [(0.02, 0.001), (0.001, 0.02)])
def test_worst_edge_is_taken_in_either_order(growths):
    light, heavy = charges(*growths)
    found = pass_load(light, heavy, LIGHT, HEAVY)
    worst = max(heavy.values())
    assert found["capacitance_pf"] == worst
    assert found["state"] == ("b0 r" if growths[0] > growths[1] else "b0 f")
    assert found["growth_pf"] == pytest.approx(max(growths))


def test_charges_over_other_states_fail():
    light, heavy = charges(0.02, 0.0)
    del heavy[("b0", "f")]
    with pytest.raises(CharError, match="other states"):
        pass_load(light, heavy, LIGHT, HEAVY)
