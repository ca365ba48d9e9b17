# =============================================================================
# tests/test_char_walks.py  walk and screening decks, windows and ties
# =============================================================================

from pathlib import Path

import pytest

from zc.char import decks, grid
from zc.char.cells import find_cell, read_subckt, stimuli
from zc.char.characterise import TIE_ABSOLUTE_NS, TIE_RELATIVE, Characteriser, CornerResult, rest_faults, tied
from zc.char.corners import Corner
from zc.char.runs import Pool

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "zc_xnxo2_1.spice"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
CELL = find_cell("zc_xnxo2_1")


def built():
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing: run `make extract` first"
    return read_subckt(NETLIST, CELL.name)[0]


def stimulus(label):
    return next(entry for entry in stimuli(CELL) if entry.label == label)


# -- Breakpoints ---------------------------------------------------------------

def test_marks_cover_each_ramp_evenly_and_grow_after_each_start():
    step = decks.walk_steps(stimulus("a_b0"), 0.001, [0.6408], decks.Window(1.0, 0.0))[0]
    times = [float(time) for time in decks.mark_times(step)]
    ramp = grid.full_ramp(step.slew)
    inside = [time for time in times if step.start < time <= step.ramp_end + 1e-9]
    assert len(inside) >= decks.MARKS_PER_RAMP
    after = sorted(time - step.start for time in times if step.ramp_end < time < step.end)
    assert after[-1] / after[-2] < decks.MARK_RATIO + 1e-3
    assert max(b - a for a, b in zip(inside, inside[1:])) <= ramp / decks.MARKS_PER_RAMP + 1e-6


def test_slow_ramp_keeps_only_the_first_geometric_mark_early():
    step = decks.walk_steps(stimulus("a_b0"), 0.001, [grid.SLEWS_NS[-1]], decks.Window(1.0, 0.0))[0]
    ramp = grid.full_ramp(step.slew)
    spacing = ramp / decks.MARKS_PER_RAMP
    offsets = [float(time) - step.start for time in decks.mark_times(step)
               if step.start < float(time) <= step.ramp_end + 1e-9]
    geometric = [offset for offset in offsets if abs(offset / spacing - round(offset / spacing)) > 1e-3]
    assert geometric[0] == pytest.approx(decks.FIRST_MARK_NS, abs=1e-5)
    assert len(geometric) > 1
    assert all(offset >= decks.QUIET_SHARE * ramp for offset in geometric[1:])
    assert sum(offset < decks.QUIET_SHARE * ramp for offset in offsets) == \
        1 + sum(k / decks.MARKS_PER_RAMP < decks.QUIET_SHARE for k in range(1, decks.MARKS_PER_RAMP + 1))


def test_fast_ramp_keeps_every_geometric_mark():
    step = decks.walk_steps(stimulus("a_b0"), 0.001, [grid.SLEWS_NS[0]], decks.Window(1.0, 0.0))[0]
    assert grid.full_ramp(step.slew) / decks.MARKS_PER_RAMP < decks.FIRST_MARK_NS
    offsets = [float(time) - step.start for time in decks.mark_times(step)]
    offset = decks.FIRST_MARK_NS
    while offset < step.end - step.start:
        assert min(abs(offset - other) for other in offsets) < 1e-5, offset
        offset *= decks.MARK_RATIO


def test_marks_strictly_increase_for_every_edge():
    for step in decks.walk_steps(stimulus("b_a1"), 0.3, list(grid.SLEWS_NS), decks.GENEROUS):
        times = [float(time) for time in decks.mark_times(step)]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("points", [[("0", "0"), ("1.000000", "0"), ("0.900000", "1.2")],
                                    [("0", "0"), ("1.000000", "0"), ("1.000000", "1.2")]])
def test_a_wave_whose_times_do_not_increase_is_refused(points):
    with pytest.raises(ValueError, match="do not strictly increase"):
        decks.pwl("vb", points)


def test_six_digits_lose_the_picosecond_past_100_ns():
    time = 123.4567891
    assert abs(float(decks.number(time)) - time) > 1e-4
    assert abs(float(decks.instant(time)) - time) <= 0.5e-6


# -- One analysis an edge --------------------------------------------------------

def test_every_edge_is_an_analysis_from_its_own_operating_point():
    ports = ("A", "B", "X", "XN", "VDD", "VSS")
    deck = decks.walk_deck("walk", CELL, ports, TYP, "cell.spice", stimulus("b_a1"), 0.001, list(grid.SLEWS_NS),
                           list(range(len(grid.SLEWS_NS))), 0, decks.Window(0.15, 25.0))
    control = deck.control
    trans = [k for k, line in enumerate(control) if line.startswith("tran ")]
    assert len(trans) == 2 * len(grid.SLEWS_NS)
    assert not any(line.startswith(".tran") for line in deck.lines)
    for number, k in enumerate(trans):
        rising = number % 2 == 0
        alters = control[k - 3:k]
        assert [line.split()[1] for line in alters] == ["@va[pwl]", "@vb[pwl]", "@vmark[pwl]"]
        assert alters[0] == "alter @va[pwl] = [ 0n 1.2 ]"
        wave = alters[1].split("[ ")[1].split()
        assert wave[:2] == (["0n", "0"] if rising else ["0n", "1.2"])
        assert wave[2] == f"{decks.instant(decks.START_NS)}n"
    measured = [line for line in control if line.startswith("meas tran zcd_")]
    assert len(measured) == 2 * len(grid.SLEWS_NS) * 2
    assert all("val=0.6 " in line for line in measured)
    assert control.count("destroy all") == len(trans)


def test_rests_are_read_at_the_start_and_end_of_every_edge():
    ports = ("A", "B", "X", "XN", "VDD", "VSS")
    deck = decks.walk_deck("walk", CELL, ports, TYP, "cell.spice", stimulus("b_a1"), 0.001, [grid.SLEWS_NS[0]],
                           [0], 0, decks.Window(0.15, 25.0))
    rests = {(meaning[2], meaning[3]): meaning[4] for meaning in deck.labels.values() if meaning[0] == "rest"}
    assert rests[("1b", "X")] == 1 and rests[("1e", "X")] == 0
    assert rests[("2b", "X")] == 0 and rests[("2e", "X")] == 1


# -- Screening deck ------------------------------------------------------------

def test_screening_deck_measures_every_stimulus_each_from_its_operating_point():
    chosen = stimuli(CELL)
    deck = decks.screen_deck("screen", CELL, ("A", "B", "X", "XN", "VDD", "VSS"), TYP, "cell.spice", chosen,
                             0.0966, 0.001, 1, 0)
    delays = [meaning for meaning in deck.labels.values() if meaning[0] == "delay"]
    assert len(delays) == sum(2 * len(entry.outputs) for entry in chosen)
    assert sum(line.startswith("tran ") for line in deck.control) == 2 * len(chosen)
    settles = {meaning[1] for meaning in deck.labels.values() if meaning[0] == "settle"}
    assert settles == {"X", "XN", "BN"}
    assert ".option seed=1 reltol=0.01" in deck.text()


class Collect:
    def __init__(self):
        self.decks = []

    def submit(self, deck):
        self.decks.append(deck)


def test_slow_limit_screen_runs_without_the_slow_corner_among_the_tables(monkeypatch):
    built()
    monkeypatch.chdir(ROOT)
    slow = Corner("slow_1p08V_125C", "ss", 1.08, 125.0)
    pool = Collect()
    characteriser = Characteriser(CELL, [TYP], pool)
    result = CornerResult(slow, characteriser.new_arcs())
    jobs = characteriser.screen_one(result)
    assert jobs and all(job[0] is result for job in jobs)
    assert pool.decks and all(f".lib cornerMOSlv.lib {slow.section}" in deck.text() for deck in pool.decks)
    assert list(characteriser.results) == [TYP.name]


# -- Settling at the window's end ----------------------------------------------

def run_walk(tmp_path, window, load):
    ports = built()
    deck = decks.walk_deck("zc_xnxo2_1.typ_1p20V_25C.walk.a_b0.l0.0001", CELL, ports, TYP, str(NETLIST),
                           stimulus("a_b0"), load, [grid.SLEWS_NS[0]], [0], 0, window)
    pool = Pool(tmp_path / "char", 1)
    try:
        values = pool.submit(deck).result()
    finally:
        pool.close()
    return [(*meaning[1:], value) for meaning, value in values.values() if meaning[0] == "rest"]


def test_walk_still_moving_at_the_window_end_fails(tmp_path):
    faults = rest_faults(run_walk(tmp_path, decks.Window(3.0, 0.0), 0.2), TYP.vdd)
    assert faults and "not within 2%" in faults[0]


def test_walk_with_a_long_window_settles(tmp_path):
    assert rest_faults(run_walk(tmp_path, decks.Window(0.5, 40.0), 0.2), TYP.vdd) == []


# -- Ties between side states --------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_tie_just_inside_holds_in_either_order(order):
    pair = (300e-12, 300e-12 * (1 + TIE_RELATIVE * 0.99))[::order]
    assert tied(*pair)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_just_outside_breaks_in_either_order(order):
    pair = (300e-12, 300e-12 * (1 + TIE_RELATIVE * 1.01))[::order]
    assert not tied(*pair)


def test_small_values_tie_within_the_absolute_bound():
    assert tied(10e-12, 10e-12 + TIE_ABSOLUTE_NS * 0.99e-9)
    assert not tied(10e-12, 10e-12 + TIE_ABSOLUTE_NS * 1.01e-9)
