#!/usr/bin/env python3
# =============================================================================
# benches/single_edges.py  Liberty arcs against single edges from rest
# =============================================================================

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from zc.char.cells import CellError, find_cell, read_subckt, side_states
from zc.char.characterise import NETLIST
from zc.char.corners import CornerError, pick_corners, read_corners
from zc.char.decks import Deck
from zc.char import grid
from zc.char.grid import DELAY_SHARE, SLEW_HIGH, SLEW_LOW, full_ramp
from zc.char.runs import Pool, RunError
from zc.char.tables import input_edge

CASES = Path("tests/cases/single_edges.csv")
LIBRARIES = Path("build/lib")
RUNS = Path("build/single_edges")
LABEL = r"unl_[a-z0-9_]+"

RELATIVE = 0.05
ABSOLUTE_NS = 0.002
DRIVE_OHM = 10
START_NS = 1.0
STEP_PS = 1
SETTLE_NS = 3.0
SETTLE_NS_PER_PF = 25.0
REST_SHARE = 0.02
TAIL_NS = 0.01

COLUMNS = ("name", "cell", "input", "output", "edge", "quantity", "corner", "state", "slew_ns", "load_pf",
           "other_pf")
QUANTITIES = {"delay": "cell", "transition": "transition"}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    cell: str
    input: str
    output: str
    edge: str
    quantity: str
    corner: str
    slew_ns: float
    load_pf: float
    other_pf: object
    state: str = ""

    @property
    def table(self):
        # cell_rise, fall_transition and so on
        return f"cell_{self.edge}" if self.quantity == "delay" else f"{self.edge}_transition"


# -- Cases ---------------------------------------------------------------------

def positive(row, key, where):
    try:
        value = float(row[key])
    except (TypeError, ValueError):
        raise BenchError(f"{where}: {key} = {row[key]!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{where}: {key} = {value} is not positive")
    return value


def read_cases(path=CASES):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    rows = list(csv.DictReader(line for line in text.splitlines() if line.strip() and not line.startswith("#")))
    if not rows:
        raise BenchError(f"{path}: no case")
    cases = []
    for number, row in enumerate(rows, 1):
        where = f"{path} case {number}"
        if set(row) != set(COLUMNS) or None in row.values():
            raise BenchError(f"{where}: columns are not {', '.join(COLUMNS)}")
        if row["edge"] not in ("rise", "fall"):
            raise BenchError(f"{where}: edge {row['edge']!r} is neither rise nor fall")
        if row["quantity"] not in QUANTITIES:
            raise BenchError(f"{where}: quantity {row['quantity']!r} is neither delay nor transition")
        # "ends" takes the other outputs at both ends of their allowed load
        other = None if row["other_pf"] == "ends" else positive(row, "other_pf", where)
        cases.append(Case(row["name"], row["cell"], row["input"], row["output"], row["edge"], row["quantity"],
                          row["corner"], positive(row, "slew_ns", where), positive(row, "load_pf", where), other,
                          row["state"]))
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: case names repeat")
    return cases


# -- Liberty -------------------------------------------------------------------

def bilinear(index_1, index_2, values, x, y):
    try:
        return grid.bilinear(index_1, index_2, values, x, y)
    except grid.GridError as error:
        raise BenchError(str(error)) from None


def liberty_table(path, case):
    # index_1, index_2, values and the library's cell group
    try:
        library = parse_liberty(Path(path).read_text())
        cell = library.get_group("cell", case.cell)
        pin = cell.get_group("pin", case.output)
        timings = [group for group in pin.get_groups("timing") if group["related_pin"].value == case.input]
        if len(timings) != 1:
            raise BenchError(f"{path}: {case.cell} {case.input} to {case.output} has {len(timings)} timing groups")
        table = timings[0].get_group(case.table)
        slews = [float(value) for value in table["index_1"][0].value.split(",")]
        loads = [float(value) for value in table["index_2"][0].value.split(",")]
        values = table.get_array("values").tolist()
    except BenchError:
        raise
    except Exception as error:
        raise BenchError(f"{path}: no {case.table} of {case.cell} {case.input} to {case.output}: {error}") from None
    return slews, loads, values, cell


def liberty_value(path, case):
    # the table's value at the case's point, in ns
    slews, loads, values, _ = liberty_table(path, case)
    return bilinear(slews, loads, values, case.slew_ns, case.load_pf)


def other_ends(path, case, outputs):
    # the other outputs' allowed load: the table's smallest load up to each
    # one's max_capacitance
    _, loads, _, cell = liberty_table(path, case)
    ends = []
    for other in outputs:
        if other == case.output:
            continue
        try:
            ends.append((other, float(cell.get_group("pin", other)["max_capacitance"])))
        except Exception as error:
            raise BenchError(f"{path}: {case.cell} {other} has no max_capacitance: {error}") from None
    return [{other: loads[0] for other, _ in ends}, dict(ends)]


# -- Decks ---------------------------------------------------------------------

def edge_deck(case, cell, ports, corner, include, state, sense, others):
    # One input edge from the operating point of its side state; every node
    # holds still until the ramp starts. others: the other outputs' loads.
    rising_input = input_edge(sense, case.edge == "rise") == "r"
    before, after = (0.0, corner.vdd) if rising_input else (corner.vdd, 0.0)
    loads = {**others, case.output: case.load_pf}
    ramp_end = START_NS + full_ramp(case.slew_ns)
    end = ramp_end + SETTLE_NS + SETTLE_NS_PER_PF * max(loads.values())

    shown = "_".join(f"{load:g}" for output, load in sorted(others.items()))
    name = f"{case.name}.{state.label}.{shown}"
    deck = Deck(name, f"{cell.name} {case.input} to {case.output} {case.edge} under {state.label} at {corner.name}",
                kind="edge")
    nodes = {cell.power: "supply", cell.ground: "0", **{pin: pin.lower() for pin in cell.pins}}
    deck.lines += [
        f".lib cornerMOSlv.lib {corner.section}",
        f".include {include}",
        f".temp {corner.temp:g}",
        "",
        f"vsupply supply 0 {corner.vdd:g}",
        f"vdrive drive 0 pwl(0 {before:g} {START_NS:.6f}n {before:g} {ramp_end:.6f}n {after:g})",
        f"rdrive drive {case.input.lower()} {DRIVE_OHM}",
    ]
    for pin, value in state.values:
        deck.lines.append(f"v{pin.lower()} {pin.lower()} 0 {corner.vdd * value:g}")
    deck.lines.append(f"xcell {' '.join(nodes[port] for port in ports)} {cell.name}")
    for output, load in loads.items():
        deck.lines.append(f"cload_{output.lower()} {output.lower()} 0 {load:g}p")
    deck.lines.append(f".tran {STEP_PS}p {end + TAIL_NS:.6f}n 0 {STEP_PS}p")

    output = case.output.lower()
    edge = "rise" if rising_input else "fall"
    low, high = (SLEW_LOW, SLEW_HIGH) if case.edge == "rise" else (SLEW_HIGH, SLEW_LOW)
    span = f"td={START_NS:.6f}n"
    deck.measure("tran", "unl_delay",
                 f"trig v({case.input.lower()}) val='{DELAY_SHARE * corner.vdd:g}' {span} {edge}=1 "
                 f"targ v({output}) val='{DELAY_SHARE * corner.vdd:g}' {span} {case.edge}=1", ("delay",))
    deck.measure("tran", "unl_transition",
                 f"trig v({output}) val='{low * corner.vdd:g}' {span} {case.edge}=1 "
                 f"targ v({output}) val='{high * corner.vdd:g}' {span} {case.edge}=1", ("transition",))
    deck.measure("tran", "unl_rest", f"find v({output}) at={end:.6f}n", ("rest",))
    deck.lines += ["", ".control", "set num_threads=1", ".endc"]
    return deck


def settled(case, vdd, rest, where):
    target = vdd if case.edge == "rise" else 0.0
    if abs(rest - target) > REST_SHARE * vdd:
        raise BenchError(f"{where}: {case.output} ends at {rest:.4f} V, not within {REST_SHARE:.0%} of its rail")


# -- Judgement -----------------------------------------------------------------

def judge(simulated_ns, table_ns, relative=RELATIVE, absolute=ABSOLUTE_NS):
    # Liberty holds when it lies no further below the run than 5% or 2 ps,
    # whichever is larger; a table above the run errs on the safe side.
    for value in (simulated_ns, table_ns):
        if not (isinstance(value, float) and math.isfinite(value)):
            raise BenchError(f"{value!r} is not a finite figure")
    limit = max(relative * simulated_ns, absolute)
    return simulated_ns - table_ns <= limit, limit


def agree(simulated_ns, table_ns, relative=RELATIVE, absolute=ABSOLUTE_NS):
    # Liberty agrees when it lies within 5% or 2 ps of the run on either side.
    holds, limit = judge(simulated_ns, table_ns, relative, absolute)
    return holds and table_ns - simulated_ns <= limit, limit


def worst(values):
    # values: {state label: ns}; the slowest state and its figure
    if not values:
        raise BenchError("no side state was run")
    for state, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"side state {state} gave {value}")
    state = max(values, key=lambda label: (values[label], label))
    return state, values[state]


@dataclass
class Outcome:
    case: Case
    state: str
    simulated_ns: float
    table_ns: float
    limit_ns: float
    holds: bool


def run_cases(cases, pool, libraries=LIBRARIES):
    corners = {corner.name: corner for corner in read_corners()}
    jobs = []
    for case in cases:
        if case.corner not in corners:
            raise BenchError(f"case {case.name}: unknown corner {case.corner}")
        corner = corners[case.corner]
        cell = find_cell(case.cell)
        netlist = Path(NETLIST.format(cell=cell.name))
        ports, _ = read_subckt(netlist, cell.name)
        if case.input not in cell.inputs or case.output not in cell.outputs:
            raise BenchError(f"case {case.name}: {cell.name} has no arc from {case.input} to {case.output}")
        include = Path("..", "..", "extracted", netlist.name).as_posix()
        library = Path(libraries) / f"zc_{case.corner}.lib"
        # a named side state, or every one
        states = [(state, sense) for state, sense in side_states(cell, case.input, case.output)
                  if case.state in ("", state.label)]
        if not states:
            raise BenchError(f"case {case.name}: {case.output} does not follow {case.input} under "
                             f"{case.state or 'any side state'}")
        if case.other_pf is None:
            choices = other_ends(library, case, cell.outputs)
        else:
            choices = [{other: case.other_pf for other in cell.outputs if other != case.output}]
        runs = []
        for state, sense in states:
            for others in choices:
                deck = edge_deck(case, cell, ports, corner, include, state, sense, others)
                label = " ".join([state.label] + [f"{other}={load:g}" for other, load in others.items()])
                runs.append((label, deck, pool.submit(deck)))
        jobs.append((case, corner, library, runs))

    outcomes = []
    for case, corner, library, runs in jobs:
        values = {}
        for label, deck, future in runs:
            found = {meaning[0]: value for meaning, value in future.result().values()}
            settled(case, corner.vdd, found["rest"], deck.where)
            values[label] = found[case.quantity] * 1e9
        state, simulated = worst(values)
        table = liberty_value(library, case)
        holds, limit = (judge if case.other_pf is not None else agree)(simulated, table)
        outcomes.append(Outcome(case, state, simulated, table, limit, holds))
    return outcomes


def report(outcomes):
    lines = [f"{'case':<38} {'worst state and loads':>24} {'run (ps)':>10} {'Liberty (ps)':>13} "
             f"{'limit (ps)':>11}  holds"]
    for item in outcomes:
        lines.append(f"{item.case.name:<38} {item.state:>24} {item.simulated_ns * 1e3:>10.1f} "
                     f"{item.table_ns * 1e3:>13.1f} {item.limit_ns * 1e3:>11.1f}  {'yes' if item.holds else 'no'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/single_edges.py")
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--only", nargs="+", metavar="NAME")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        cases = read_cases(args.cases)
        if args.only:
            unknown = sorted(set(args.only) - {case.name for case in cases})
            if unknown:
                raise BenchError(f"no case named {unknown}")
            cases = [case for case in cases if case.name in args.only]
        pool = Pool(RUNS, args.workers, label=LABEL)
        try:
            outcomes = run_cases(cases, pool)
        finally:
            pool.close()
    except (BenchError, CellError, CornerError, RunError, OSError) as error:
        print(f"single_edges: {error}", file=sys.stderr)
        return 1
    print(report(outcomes))
    return 0 if all(item.holds for item in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
