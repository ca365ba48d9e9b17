# =============================================================================
# tests/test_walk_accuracy.py  reference decks of the walk accuracy bench
# =============================================================================

import importlib.util
import sys
from concurrent.futures import Future
from pathlib import Path

from zc.char import decks, grid
from zc.char.cells import find_cell, read_subckt, stimuli
from zc.char.corners import Corner
from zc.char.runs import RunError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "zc_xnxo2_1.spice"
CELL = find_cell("zc_xnxo2_1")
FAST = Corner("fast_1p32V_m40C", "ff", 1.32, -40.0)
WINDOW = decks.Window(0.15, 24.96)

spec = importlib.util.spec_from_file_location("walk_accuracy", ROOT / "benches" / "walk_accuracy.py")
walk_accuracy = importlib.util.module_from_spec(spec)
sys.modules["walk_accuracy"] = walk_accuracy
spec.loader.exec_module(walk_accuracy)


def walk(load=0.14):
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing: run `make extract` first"
    ports = read_subckt(NETLIST, CELL.name)[0]
    stimulus = next(entry for entry in stimuli(CELL) if entry.label == "a_b0")
    return decks.walk_deck("walk", CELL, ports, FAST, "cell.spice", stimulus, load, list(grid.SLEWS_NS),
                           list(range(len(grid.SLEWS_NS))), 0, WINDOW)


# -- Reference deck ------------------------------------------------------------

def test_reference_holds_every_step_to_half_a_picosecond():
    deck = walk()
    copy = walk_accuracy.reference(deck)
    step = walk_accuracy.REFERENCE_STEP_NS
    assert step <= 0.0005
    assert copy.lines == deck.lines
    changed = [(old, new) for old, new in zip(deck.control, copy.control) if old != new]
    assert len(copy.control) == len(deck.control) and len(changed) == 2 * len(grid.SLEWS_NS)
    for old, new in changed:
        assert new == f"tran {step}n {old.split()[2]} 0 {step}n"
    assert copy.labels == deck.labels and copy.name == "walk.ref"
    assert ".option seed=1 reltol=0.01" in copy.text()


class FailedReference:
    def __init__(self, *args):
        pass

    def submit(self, deck):
        future = Future()
        if deck.name.endswith(".ref"):
            future.set_exception(RunError(f"{deck.name}: Timestep too small"))
        else:
            future.set_result({})
        return future

    def close(self):
        pass


def test_a_reference_that_cannot_run_fails_the_bench(monkeypatch, capsys):
    walk()
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(walk_accuracy, "Pool", FailedReference)
    monkeypatch.setattr(walk_accuracy, "window_of", lambda cell, corner: WINDOW)
    assert walk_accuracy.main(["zc_xnxo2_1", "--corner", FAST.name, "--loads", "0.001"]) == 1
    assert "Timestep too small" in capsys.readouterr().err
