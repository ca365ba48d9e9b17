#!/usr/bin/env python3
# =============================================================================
# benches/walk_accuracy.py  walk decks against a 0.5 ps reference step
# =============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

from zc.char import decks, grid
from zc.char.cells import CellError, find_cell, read_subckt, stimuli
from zc.char.characterise import NETLIST
from zc.char.corners import CornerError, pick_corners, read_corners
from zc.char.runs import Pool, RunError

RUNS = Path("build/walk_accuracy")
REFERENCE_STEP_NS = 0.0005
LIMIT = 0.01


class AccuracyError(RuntimeError):
    pass


def reference(deck):
    # Every step of every analysis is held to 0.5 ps. A 1 ps reference once
    # stopped at the fast corner with "Timestep too small" at an input edge,
    # and the two agree within 0.22% where both run.
    found = [k for k, line in enumerate(deck.control or []) if line.startswith("tran ")]
    if not found:
        raise AccuracyError(f"{deck.name}: no transient analysis")
    copy = decks.Deck(deck.name + ".ref", f"{deck.title}, {REFERENCE_STEP_NS * 1000:g} ps step", list(deck.lines),
                      dict(deck.labels), kind=deck.kind, control=list(deck.control), vdd=deck.vdd)
    for k in found:
        stop = deck.control[k].split()[2]
        copy.control[k] = f"tran {REFERENCE_STEP_NS}n {stop} 0 {REFERENCE_STEP_NS}n"
    return copy


def errors(walked, referenced, floor_s=0.0005e-9):
    # relative error of every delay and transition, over a 0.5 ps floor
    if set(walked) != set(referenced):
        raise AccuracyError("the two runs measured different labels")
    found = []
    for label, (meaning, value) in walked.items():
        if meaning[0] not in ("delay", "transition"):
            continue
        truth = referenced[label][1]
        found.append((abs(value - truth) / max(abs(truth), floor_s), label, abs(value - truth)))
    if not found:
        raise AccuracyError("no delay or transition was measured")
    return found


def window_of(cell, corner):
    path = Path("build/char") / f"{cell}.{corner}.json"
    try:
        record = json.loads(path.read_text())
        return decks.Window(float(record["window"]["base_ns"]), float(record["window"]["per_pf"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AccuracyError(f"no fitted window in {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/walk_accuracy.py")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--loads", nargs="+", type=float, required=True, metavar="PF")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        cell = find_cell(args.cell)
        corner = pick_corners(read_corners(), [args.corner])[0]
        netlist = Path(NETLIST.format(cell=cell.name))
        ports, _ = read_subckt(netlist, cell.name)
        window = window_of(cell.name, corner.name)
        include = Path("..", "..", "extracted", netlist.name).as_posix()
        pool = Pool(RUNS, args.workers)
        jobs = []
        try:
            for load in args.loads:
                for k, stimulus in enumerate(stimuli(cell)):
                    name = f"{cell.name}.{corner.name}.walk.{stimulus.label}.{k}.l{load:g}"
                    deck = decks.walk_deck(name, cell, ports, corner, include, stimulus, load, list(grid.SLEWS_NS),
                                           list(range(len(grid.SLEWS_NS))), 0, window)
                    jobs.append((load, stimulus, pool.submit(deck), pool.submit(reference(deck)), deck))
            rows, worst = [], (0.0, None)
            for load, stimulus, walked, referenced, deck in jobs:
                found = errors(walked.result(), referenced.result())
                largest = max(found)
                worst = max(worst, (largest[0], f"{stimulus.label} at {load:g} pF: {largest[1]}, "
                                                f"{largest[2] * 1e12:.2f} ps"), key=lambda entry: entry[0])
                rows.append((load, stimulus.label, deck.seconds / len(grid.SLEWS_NS), largest[0],
                             max(entry[2] for entry in found)))
        finally:
            pool.close()
    except (AccuracyError, CellError, CornerError, RunError, OSError) as error:
        print(f"walk_accuracy: {error}", file=sys.stderr)
        return 1
    print(f"{'load (pF)':>10} {'stimulus':>12} {'s a point':>10} {'worst error':>12} {'largest (ps)':>13}")
    for load, label, cost, error, largest in rows:
        print(f"{load:>10g} {label:>12} {cost:>10.3f} {error:>12.2%} {largest * 1e12:>13.2f}")
    print(f"worst {worst[0]:.2%} ({worst[1]}), limit {LIMIT:.0%}")
    return 0 if worst[0] <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
