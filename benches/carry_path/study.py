#!/usr/bin/env python3
# =============================================================================
# benches/carry_path/study.py  whole-path period of every candidate
# =============================================================================

import argparse
import json
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from zc.char import runs  # noqa: E402

from carry_path import candidates, circuits, deck, kit, paths, search  # noqa: E402

RUNS = ROOT / "build" / "carry_path"
RESULTS = RUNS / "results.json"
KIT_NETLIST = RUNS / "orfs" / "results" / "ihp-sg13g2" / "acc16" / "kit" / "1_2_yosys.v"

ARRIVAL_PERIOD_NS = 10.0
BRACKET_LOW_NS = 0.0
BRACKET_HIGH_NS = 0.6
DIRECTIONS = ("generate", "kill")
CASE_LABEL = re.compile(r"^([a-z]+)(\d+)$")
FAILURES = (runs.RunError, deck.DeckError, search.SearchError, circuits.CircuitError, kit.KitError, OSError)


class StudyError(Exception):
    pass


# -- One path at one corner ----------------------------------------------------

class Bench:
    def __init__(self, pool):
        self.pool = pool

    def values(self, path, corner, case, period_ns, arrivals=False):
        name = f"{path.name}.{corner.name}.{case.name}.{round(period_ns * 1000)}"
        if arrivals:
            name += ".arrivals"
        built = deck.whole_path(name, path, corner, case, deck.Timing(period_ns), arrivals)
        values = self.pool.submit(built).result()
        return values, built.where

    def passes(self, path, corner, case, period_ns):
        values, where = self.values(path, corner, case, period_ns)
        return deck.judge(values, corner.vdd, where)

    def arrivals(self, path, corner, case):
        values, where = self.values(path, corner, case, ARRIVAL_PERIOD_NS, arrivals=True)
        if not deck.judge(values, corner.vdd, where):
            raise StudyError(f"{where}: the sum is not stored right even at {ARRIVAL_PERIOD_NS} ns")
        timing = {"clock_to_q": values["cp_clock_to_q"][1], "arrive": {}, "slew": {}}
        for meaning, value in values.values():
            kind, index, _ = meaning
            node = deck.outputs()[index]
            if kind == "arrive":
                timing["arrive"][node] = value
            elif kind in ("t20", "t80"):
                timing["slew"].setdefault(node, {})[kind] = value
        timing["slew"] = {node: abs(edges["t80"] - edges["t20"]) for node, edges in timing["slew"].items()}
        timing["last"], _ = search.worst(timing["arrive"].items())
        return timing

    def shortest(self, path, corner, case, timing):
        finder = search.Search(lambda period: self.passes(path, corner, case, period))
        finder.trials[round(ARRIVAL_PERIOD_NS * 1000 / finder.step_ps)] = True
        arrival = timing["arrive"][timing["last"]] * 1e9
        period = finder.shortest(max(finder.step_ps / 1000, arrival + BRACKET_LOW_NS), arrival + BRACKET_HIGH_NS)
        trials = {steps * finder.step_ps: ok for steps, ok in sorted(finder.trials.items())}
        return period, trials


def study_one(bench, path, corner, direction, launch=0):
    case = deck.Case(direction, launch)
    began = time.monotonic()
    timing = bench.arrivals(path, corner, case)
    period, trials = bench.shortest(path, corner, case, timing)
    return {
        "period_ns": period,
        "trials_ps": trials,
        "clock_to_q_ns": timing["clock_to_q"] * 1e9,
        "last": timing["last"],
        "arrive_ns": {node: value * 1e9 for node, value in timing["arrive"].items()},
        "slew_ns": {node: value * 1e9 for node, value in timing["slew"].items()},
        "seconds": round(time.monotonic() - began, 1),
    }


def screen(bench, path, corner, cases):
    """Latest D arrival at a long period for every case."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        for case in cases:
            jobs[case.name] = pool.submit(bench.arrivals, path, corner, case)
    found = {}
    for label, job in jobs.items():
        timing = job.result()
        found[label] = {"last": timing["last"], "arrive_ns": timing["arrive"][timing["last"]] * 1e9,
                        "slew_ns": timing["slew"][timing["last"]] * 1e9}
    return found


# -- Paths ---------------------------------------------------------------------

def zc_paths():
    return {candidate.name: (candidate.description, paths.chain_path(candidate.chain))
            for candidate in candidates.candidates()}


def kit_path(netlist):
    if not Path(netlist).is_file():
        raise StudyError(f"the kit-only netlist {netlist} is missing; run the kit synthesis first")
    design = kit.netlist_json(netlist, RUNS / "kit_netlist.json")
    return ("the accumulator mapped by ORFS onto sg13g2_stdcell only", paths.mapped_path(design, "kit"))


# -- Results -------------------------------------------------------------------

def load_results(path=RESULTS):
    if not Path(path).is_file():
        return {}
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} is not JSON: {error}") from None


def complete(entry):
    """Both directions at bit 0 searched at every corner."""
    return (set(entry["corners"]) == {corner.name for corner in deck.CORNERS} and
            all(set(DIRECTIONS) <= set(directions) for directions in entry["corners"].values()))


def searched_cases(entry):
    # a list holds the cases searched at every corner, a dict those of each corner
    searched = entry.get("searched", [])
    if isinstance(searched, list):
        return {corner.name: searched for corner in deck.CORNERS} if searched else {}
    return searched


def rated(entry):
    return complete(entry) or set(searched_cases(entry)) == {corner.name for corner in deck.CORNERS}


def case_label(direction, launch):
    return f"{direction}{launch}"


def parse_case(label):
    match = CASE_LABEL.match(label)
    if not match or match.group(1) not in deck.DIRECTIONS:
        raise StudyError(f"{label!r} names no carry direction and launching bit")
    try:
        deck.Case(match.group(1), int(match.group(2)))
    except deck.DeckError as error:
        raise StudyError(f"{label!r}: {error}") from None
    return match.group(1), int(match.group(2))


def latest(screened, count):
    """The count cases of a screen whose last D arrives latest."""
    if count < 1 or len(screened) < count:
        raise StudyError(f"a screen of {len(screened)} cases cannot give its {count} latest")
    for label, figure in screened.items():
        parse_case(label)
        search.worst([(label, figure["arrive_ns"])])
    return [label for label, _ in sorted(screened.items(), key=lambda item: -item[1]["arrive_ns"])[:count]]


def candidate_worst(results, name):
    """Worst period at each corner over every case searched, and the worst corner."""
    base = results.get(name)
    if base is None or not rated(base):
        raise StudyError(f"{name} lacks a corner or a direction at bit 0 and a screen searched at every corner")
    found = {}
    for key, entry in results.items():
        if key.split("@")[0] != name:
            continue
        for corner, directions in entry["corners"].items():
            for direction, figure in directions.items():
                found.setdefault(corner, []).append((case_label(direction, entry["launch"]), figure["period_ns"]))
    for corner, labels in searched_cases(base).items():
        for label in labels:
            if label not in dict(found.get(corner, [])):
                raise StudyError(f"{name}: the screened case {label} has no period at {corner}")
    corners = {corner: search.worst(figures) for corner, figures in found.items()}
    corner, period = search.worst((corner, value) for corner, (_, value) in corners.items())
    return corners, corner, period


def table(results, names, reference="kit"):
    """Rows of the candidates' table: worst case at each corner, ratio to the reference."""
    _, _, kit_period = candidate_worst(results, reference)
    rows = []
    for name in names:
        corners, _, period = candidate_worst(results, name)
        entry = results[name]
        rows.append([name, *(f"{corners[corner.name][1]:.3f} ({corners[corner.name][0]})" for corner in deck.CORNERS),
                     f"{period / kit_period:.2f}", str(entry["transistors"]), str(entry["sites"]),
                     "every bit" if entry.get("searched") else "bit 0"])
    return rows


def print_rows(header, rows):
    widths = [max(len(row[i]) for row in [header, *rows]) for i in range(len(header))]
    for row in [header, *rows]:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())


# -- Main ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Shortest clock period of the accumulator's carry path.")
    parser.add_argument("names", nargs="*", help="candidates to run (default: every zc candidate and kit)")
    parser.add_argument("-j", "--workers", type=int, default=2, help="ngspice workers (default 2)")
    parser.add_argument("--kit-netlist", default=str(KIT_NETLIST), help="netlist of the kit-only synthesis")
    parser.add_argument("--launch", type=int, nargs="+", default=[0],
                        help="launching bits; the carry is generated or killed there (default 0)")
    parser.add_argument("--corners", nargs="+", default=[corner.name for corner in deck.CORNERS])
    parser.add_argument("--directions", nargs="+", choices=deck.DIRECTIONS,
                        help="carry cases (default every case that changes the carry at each bit)")
    parser.add_argument("--cases", nargs="+", help="cases by name (pkill3 kill4), in place of --launch")
    parser.add_argument("--force", action="store_true", help="run again what results.json holds")
    parser.add_argument("--results", default=str(RESULTS), help=f"results file (default {RESULTS})")
    parser.add_argument("--max-step", type=float, default=deck.MAX_STEP_NS,
                        help=f"largest time step in ns (default {deck.MAX_STEP_NS})")
    parser.add_argument("--table", action="store_true", help="print the table of results.json and stop")
    parser.add_argument("--from-screen", nargs="+", help="screens' JSON: search the latest cases of each candidate")
    parser.add_argument("--top", type=int, default=2, help="cases taken from the screen (default 2)")
    parser.add_argument("--screen", action="store_true",
                        help="only the latest D arrival at a long period for each launching bit")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("workers must be at least 1")
    if not 0 < arguments.max_step <= deck.MAX_STEP_NS:
        parser.error(f"the time step must lie above 0 and at most {deck.MAX_STEP_NS} ns")
    deck.MAX_STEP_NS = arguments.max_step
    results_path = Path(arguments.results)

    try:
        if arguments.table:
            if not results_path.is_file():
                raise StudyError(f"{results_path} is missing; run the study first")
            results = load_results(results_path)
            names = arguments.names or sorted(key for key in results if "@" not in key)
            header = ["candidate", *(corner.name for corner in deck.CORNERS), "to kit", "transistors", "sites",
                      "launching"]
            print_rows(header, table(results, [name for name in names if rated(results[name])]))
            partial = [[name, corner, direction, f"{figure['period_ns']:.3f}", str(results[name]["sites"])]
                       for name in names if not rated(results[name])
                       for corner, directions in sorted(results[name]["corners"].items())
                       for direction, figure in sorted(directions.items())]
            if partial:
                print()
                print_rows(["screened", "corner", "direction", "period", "sites"], partial)
            return 0

        known = zc_paths()
        names = arguments.names or [*known, "kit"]
        if "kit" in names:
            known["kit"] = kit_path(arguments.kit_netlist)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise StudyError(f"unknown candidates {unknown}; known: {sorted(known)}")
        corners = [corner for corner in deck.CORNERS if corner.name in arguments.corners]
        if len(corners) != len(set(arguments.corners)):
            raise StudyError(f"unknown corners in {arguments.corners}")

        if arguments.cases:
            chosen = [deck.Case(*parse_case(label)) for label in arguments.cases]
        elif arguments.directions:
            chosen = [deck.Case(direction, launch) for launch in arguments.launch for direction in arguments.directions]
        else:
            chosen = deck.cases(arguments.launch)

        if arguments.screen:
            pool = runs.Pool(RUNS / "screen_runs", arguments.workers, label=deck.LABEL)
            try:
                screened = {}
                for name in names:
                    for corner in corners:
                        found = screen(Bench(pool), known[name][1], corner, chosen)
                        screened[f"{name}.{corner.name}"] = found
                        for case, figure in found.items():
                            print(f"{name:16s} {corner.name:16s} {case:11s} last {figure['last']:4s} "
                                  f"{figure['arrive_ns']:.3f} ns, slew {figure['slew_ns']:.3f} ns", flush=True)
            finally:
                pool.close()
            (RUNS / f"screen_{'_'.join(names)}.json").write_text(json.dumps(screened, indent=1, sort_keys=True))
            return 0

        results = load_results(results_path)

        def entry_of(name, launch):
            description, path = known[name]
            key = name if launch == 0 else f"{name}@{launch}"
            return key, results.setdefault(key, {"description": description, "transistors": path.transistors,
                                                 "sites": path.sites, "launch": launch, "corners": {}})

        # each corner's latest cases of the screen are searched at that corner
        plans = {name: [(corner, case.direction, case.launch) for corner in corners for case in chosen]
                 for name in names}
        if arguments.from_screen:
            screens = {}
            for screen_path in arguments.from_screen:
                if not Path(screen_path).is_file():
                    raise StudyError(f"screen {screen_path} is missing")
                screens.update(load_results(screen_path))
            for name in names:
                _, base = entry_of(name, 0)
                plans[name] = []
                searched = searched_cases(base)
                for corner in corners:
                    key = f"{name}.{corner.name}"
                    if key not in screens:
                        raise StudyError(f"the screens hold no screen of {name} at {corner.name}")
                    picked = latest(screens[key], arguments.top)
                    base.setdefault("screen", {})[corner.name] = {
                        label: figure["arrive_ns"] for label, figure in screens[key].items()}
                    searched[corner.name] = sorted(set(searched.get(corner.name, [])) | set(picked))
                    plans[name] += [(corner, *parse_case(label)) for label in picked]
                base["searched"] = searched

        jobs = []
        for name in names:
            path = known[name][1]
            for corner, direction, launch in plans[name]:
                key, entry = entry_of(name, launch)
                done = entry["corners"].get(corner.name, {}).get(direction)
                if done and not arguments.force:
                    continue
                jobs.append((key, path, corner, direction, launch))

        RUNS.mkdir(parents=True, exist_ok=True)
        pool = runs.Pool(RUNS / "runs", arguments.workers, label=deck.LABEL)
        lock = threading.Lock()
        bench = Bench(pool)

        def one(job):
            key, path, corner, direction, launch = job
            figure = study_one(bench, path, corner, direction, launch)
            with lock:
                results[key]["corners"].setdefault(corner.name, {})[direction] = figure
                results_path.write_text(json.dumps(results, indent=1, sort_keys=True))
                print(f"{key:16s} {corner.name:16s} {direction:8s} {figure['period_ns']:.3f} ns "
                      f"(last {figure['last']} at {figure['arrive_ns'][figure['last']]:.3f} ns, "
                      f"{len(figure['trials_ps'])} runs, {figure['seconds']:.0f} s)", flush=True)

        # searches are sequential inside, so twice as many run side by side as there are workers
        try:
            with ThreadPoolExecutor(max_workers=2 * arguments.workers) as searches:
                for future in [searches.submit(one, job) for job in jobs]:
                    future.result()
        finally:
            pool.close()

        results_path.write_text(json.dumps(results, indent=1, sort_keys=True))
        for name in names:
            if name not in results or not rated(results[name]):
                continue
            corners_worst, corner, period = candidate_worst(results, name)
            cells = ", ".join(f"{corner_name} {value:.3f} ns ({label})"
                              for corner_name, (label, value) in corners_worst.items())
            print(f"{name}: {cells}; worst {period:.3f} ns at {corner}")
    except (StudyError, *FAILURES) as error:
        print(f"carry_path: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
