# =============================================================================
# tests/test_char_other_loads.py  tables over the other outputs' load
# =============================================================================

from pathlib import Path

import pytest

from zc.char import decks, grid
from zc.char.cells import find_cell, read_subckt, stimuli
from zc.char.characterise import Characteriser
from zc.char.corners import Corner

ROOT = Path(__file__).resolve().parents[1]
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


class Idle:
    def submit(self, deck):
        raise AssertionError(f"{deck.name} was submitted")


def characteriser(name, monkeypatch):
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    assert netlist.is_file(), f"{netlist.relative_to(ROOT)} is missing: run `make extract` first"
    monkeypatch.chdir(ROOT)
    return Characteriser(find_cell(name), [TYP], Idle())


# -- Ends of the other outputs ---------------------------------------------------

def test_stated_limits_end_the_other_outputs_range(monkeypatch):
    adder = characteriser("zc_fa20c_1", monkeypatch)
    assert adder.other_ends("S") == [{"COUT_N": 0.001}, {"COUT_N": 0.01}]
    assert adder.other_ends("COUT_N") == [{"S": 0.001}, {"S": 0.005}]
    assert adder.assignments("S", 0.0023) == [(0.0023, 0.001), (0.0023, 0.01)]


def test_an_unknown_limit_takes_the_index_top_until_it_is_found(monkeypatch):
    module = characteriser("zc_xnxo2_1", monkeypatch)
    assert module.other_ends("X") == [{"XN": 0.001}, {"XN": module.index[-1]}]
    module.limits = {"X": 0.176, "XN": 0.142}
    assert module.other_ends("X") == [{"XN": 0.001}, {"XN": 0.142}]
    assert module.assignments("XN", 0.001) == [(0.001, 0.001), (0.176, 0.001)]


def test_the_smallest_load_on_both_ends_is_one_run(monkeypatch):
    module = characteriser("zc_xnxo2_1", monkeypatch)
    module.limits = {"X": 0.001, "XN": 0.142}
    assert module.assignments("XN", 0.05) == [(0.001, 0.05)]


# -- Worse end at every point ----------------------------------------------------

def points_for(module, arc, values):
    # values: {other load: {(slew, load): value}} for the edges that raise the
    # arc's output; the falling edges all take 0.1 ns
    stimulus = module.stimulus(arc.input, arc.kept[0])
    mark = "r" if stimulus.sense(arc.output) == "positive_unate" else "f"
    found = []
    for other, table in values.items():
        for (slew, load), value in table.items():
            loads = module.assignment(arc.output, load, {"COUT_N": other})
            for kind in ("delay", "transition"):
                found.append(((arc.input, arc.kept[0].label, arc.output, mark, slew, loads, kind), value))
            falling = "f" if mark == "r" else "r"
            for kind in ("delay", "transition"):
                found.append(((arc.input, arc.kept[0].label, arc.output, falling, slew, loads, kind), 1e-10))
    return found


@pytest.mark.parametrize("heavy_first", [True, False])
def test_each_point_takes_the_worse_end_in_either_order(monkeypatch, heavy_first):
    adder = characteriser("zc_fa20c_1", monkeypatch)
    result = adder.results[TYP.name]
    arc = next(arc for arc in result.arcs if arc.name == "A->S")
    result.arcs = [arc]
    arc.kept = [arc.groups[0][0][0]]
    arc.slews, arc.loads = (0.1, 0.2), (0.001, 0.005)
    light = {(0.1, 0.001): 1e-10, (0.1, 0.005): 3e-10, (0.2, 0.001): 2e-10, (0.2, 0.005): 4e-10}
    heavy = {(0.1, 0.001): 2e-10, (0.1, 0.005): 2e-10, (0.2, 0.001): 2e-10, (0.2, 0.005): 5e-10}
    values = {0.01: heavy, 0.001: light} if heavy_first else {0.001: light, 0.01: heavy}
    result.points = points_for(adder, arc, values)
    adder.build_tables()

    table, sources = arc.tables["cell_rise"], arc.sources["cell_rise"]
    assert table == {(0.1, 0.001): 2e-10, (0.1, 0.005): 3e-10, (0.2, 0.001): 2e-10, (0.2, 0.005): 5e-10}
    assert sources[(0.1, 0.001)].endswith("COUT_N=0.01")
    assert sources[(0.1, 0.005)].endswith("COUT_N=0.001")


def test_a_missing_end_fails_the_table(monkeypatch):
    adder = characteriser("zc_fa20c_1", monkeypatch)
    result = adder.results[TYP.name]
    arc = next(arc for arc in result.arcs if arc.name == "A->S")
    result.arcs = [arc]
    arc.kept = [arc.groups[0][0][0]]
    arc.slews, arc.loads = (0.1,), (0.001,)
    result.points = points_for(adder, arc, {0.001: {(0.1, 0.001): 1e-10}})
    with pytest.raises(Exception, match="indices missing"):
        adder.build_tables()


# -- Decks -----------------------------------------------------------------------

def test_walk_deck_loads_each_output_apart():
    cell = find_cell("zc_xnxo2_1")
    netlist = ROOT / "build" / "extracted" / "zc_xnxo2_1.spice"
    ports = read_subckt(netlist, cell.name)[0]
    stimulus = next(entry for entry in stimuli(cell) if entry.label == "b_a1")
    deck = decks.walk_deck("walk", cell, ports, TYP, "cell.spice", stimulus, {"X": 0.142, "XN": 0.001},
                           [grid.SLEWS_NS[0]], [0], (5, 0), decks.Window(0.15, 25.0))
    text = deck.text()
    assert "cload_x x 0 0.142p" in text and "cload_xn xn 0 0.001p" in text
    delays = [meaning for meaning in deck.labels.values() if meaning[0] == "delay"]
    assert delays and all(meaning[-1] == (5, 0) for meaning in delays)
    assert any(label.endswith("_l5_0") for label in deck.labels)


def test_loads_for_other_outputs_fail():
    cell = find_cell("zc_xnxo2_1")
    with pytest.raises(ValueError, match="not for"):
        decks.output_loads(cell, {"X": 0.001, "S": 0.001})
