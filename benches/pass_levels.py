#!/usr/bin/env python3
# =============================================================================
# benches/pass_levels.py  lowest highs and highest lows of pass nodes
# =============================================================================

import argparse
import csv
import itertools
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zc.char import logs  # noqa: E402

RAIL_MARGIN  = 0.10
SETTLE_LIMIT = 1e-3


class LevelsError(Exception):
    pass


# -- Benches, cells and figures ------------------------------------------------

FUNCTIONS = {
    "xor":         lambda a, b: a ^ b,
    "xnor":        lambda a, b: 1 - (a ^ b),
    "sum":         lambda a, b, cin_n: a ^ b ^ (1 - cin_n),
    "carry_n":     lambda a, b, cin_n: 1 - ((a & b) | ((a | b) & (1 - cin_n))),
    "propagate":   lambda a, b, cin_n: a ^ b,
    "propagate_n": lambda a, b, cin_n: 1 - (a ^ b),
}


@dataclass(frozen=True)
class Output:
    cell: str
    pin: str
    function: str
    figure: str


@dataclass(frozen=True)
class Bench:
    name: str
    inputs: tuple
    windows: int
    settle: str
    outputs: tuple

    @property
    def cells(self):
        return tuple(dict.fromkeys(output.cell for output in self.outputs))


PASS_LEVELS = Bench("pass_levels", ("a", "b"), 13, "settle_max", (
    Output("xnxo2", "x",  "xor",  "x"),
    Output("xnxo2", "xn", "xnor", "xn"),
    Output("xor2",  "x",  "xor",  "xor2"),
    Output("xnor2", "y",  "xnor", "xnor2"),
))

ADDER_LEVELS = Bench("adder_levels", ("a", "b", "cin_n"), 57, "fa20c_settle_max", (
    Output("fa20c", "s",      "sum",         "fa20c_s"),
    Output("fa20c", "cout_n", "carry_n",     "fa20c_cout_n"),
    Output("fa20c", "x",      "propagate",   "fa20c_x"),
    Output("fa20c", "xn",     "propagate_n", "fa20c_xn"),
))

BENCHES = {bench.name: bench for bench in (PASS_LEVELS, ADDER_LEVELS)}


def measure_name(cell, pin, point, window):
    return f"{cell}_{pin}_{point}{window:02d}"


def expected_measures(bench=PASS_LEVELS):
    names = set()
    for window in range(bench.windows):
        for cell in bench.cells:
            names.update(measure_name(cell, pin, "end", window) for pin in bench.inputs)
        for output in bench.outputs:
            names.add(measure_name(output.cell, output.pin, "end", window))
            names.add(measure_name(output.cell, output.pin, "mid", window))
    return names


def figure_names(bench=PASS_LEVELS):
    names = []
    for output in bench.outputs:
        names += [f"{output.figure}_high_min", f"{output.figure}_low_max"]
    return names + [bench.settle]


# -- ngspice output ------------------------------------------------------------

def own_name(bench):
    return r"(?:" + "|".join(bench.cells) + r")_[a-z_]+_(?:end|mid)\d+"


def parse_measures(text, source="run.log", bench=PASS_LEVELS):
    try:
        return logs.parse_log(text, expected_measures(bench), source, label=own_name(bench))
    except logs.LogError as error:
        raise LevelsError(str(error)) from None


# -- Vectors and levels --------------------------------------------------------

def logic_level(value, vdd, what):
    if value <= RAIL_MARGIN * vdd:
        return 0
    if value >= (1 - RAIL_MARGIN) * vdd:
        return 1
    raise LevelsError(f"{what} is {value:.4f} V, not within {RAIL_MARGIN:.0%} of a rail")


def bits(vector):
    return "".join(str(bit) for bit in vector)


def vectors_of(values, cell, vdd, bench=PASS_LEVELS):
    vectors = []
    for window in range(bench.windows):
        vectors.append(tuple(logic_level(values[measure_name(cell, pin, "end", window)], vdd,
                                         f"{cell} {pin.upper()} in window {window}")
                             for pin in bench.inputs))

    every = list(itertools.product((0, 1), repeat=len(bench.inputs)))
    pairs = {(first, second) for first in every for second in every if first != second}
    taken = {(first, second) for first, second in zip(vectors, vectors[1:]) if first != second}
    missed = sorted(pairs - taken)
    if missed:
        raise LevelsError(f"{cell}: the walk never goes from vector {bits(missed[0][0])} to {bits(missed[0][1])}")
    return vectors


def lowest_high(readings):
    highs = [value for expected, value in readings if expected == 1]
    if not highs:
        raise LevelsError("no high level to report")
    return min(highs)


def highest_low(readings):
    lows = [value for expected, value in readings if expected == 0]
    if not lows:
        raise LevelsError("no low level to report")
    return max(lows)


def largest_change(values, bench=PASS_LEVELS):
    changes = []
    for output in bench.outputs:
        for window in range(bench.windows):
            end = values[measure_name(output.cell, output.pin, "end", window)]
            mid = values[measure_name(output.cell, output.pin, "mid", window)]
            changes.append((abs(end - mid), output, window))
    return max(changes, key=lambda change: change[0])


def figures(values, vdd, bench=PASS_LEVELS):
    if not (math.isfinite(vdd) and vdd > 0):
        raise LevelsError(f"supply {vdd} is not a positive voltage")

    change, output, window = largest_change(values, bench)
    if change > SETTLE_LIMIT:
        raise LevelsError(f"{output.cell} {output.pin.upper()} moved {change * 1e3:.3f} mV over the last half of "
                          f"window {window}, past {SETTLE_LIMIT * 1e3:g} mV: not settled")

    vectors = {cell: vectors_of(values, cell, vdd, bench) for cell in bench.cells}
    result = {}
    for output in bench.outputs:
        function = FUNCTIONS[output.function]
        readings = [(function(*vector), values[measure_name(output.cell, output.pin, "end", window)])
                    for window, vector in enumerate(vectors[output.cell])]
        result[f"{output.figure}_high_min"] = lowest_high(readings)
        result[f"{output.figure}_low_max"] = highest_low(readings)
    result[bench.settle] = change
    return result


# -- Joined values -------------------------------------------------------------

# signoff sim writes one spec/values.csv for each bench, and the datasheet
# reads a single file, so the parts are joined under their common header.
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_part(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LevelsError(f"cannot read {path}: {error}") from None

    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        found = ",".join(rows[0]) if rows else "nothing"
        raise LevelsError(f"{path}: header is {found}, not {','.join(VALUES_HEADER)}")
    if len(rows) == 1:
        raise LevelsError(f"{path} holds no rows")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_HEADER):
            raise LevelsError(f"{path}: line {number} has {len(row)} fields, not {len(VALUES_HEADER)}")
        try:
            value = float(row[2])
        except ValueError:
            raise LevelsError(f"{path}: line {number}: {row[0]} has no number: {row[2]}") from None
        if not math.isfinite(value):
            raise LevelsError(f"{path}: line {number}: {row[0]} is not finite: {row[2]}")
    return rows[1:]


def join_values(parts, out):
    joined = []
    seen = {}
    for part in parts:
        for row in read_part(part):
            key = (row[0], row[1])
            if key in seen:
                raise LevelsError(f"{part}: {row[0]} at {row[1]} is also in {seen[key]}")
            seen[key] = part
            joined.append(row)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(VALUES_HEADER)
        writer.writerows(joined)
    return len(joined)


# -- Main ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Pass-node levels from the run.log of a levels bench, "
                                                 "or the join of the benches' values.")
    parser.add_argument("--bench", choices=sorted(BENCHES), default=PASS_LEVELS.name,
                        help="bench whose run.log is read (default: pass_levels)")
    parser.add_argument("--log", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--join", nargs="+", metavar="VALUES",
                        help="spec/values.csv of each bench, written as one file to --out")
    parser.add_argument("--out", help="joined values file")
    arguments = parser.parse_args(argv)
    bench = BENCHES[arguments.bench]

    if arguments.join or arguments.out:
        try:
            if not (arguments.join and arguments.out):
                raise LevelsError("--join and --out go together")
            join_values(arguments.join, arguments.out)
        except LevelsError as error:
            print(f"pass_levels: FAILED: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        if arguments.log:
            log = Path(arguments.log)
        elif os.environ.get("SIGNOFF_DIR"):
            log = Path(os.environ["SIGNOFF_DIR"], "run.log")
        else:
            raise LevelsError("no --log given and SIGNOFF_DIR is not set")

        vdd = arguments.vdd
        if vdd is None:
            raw = os.environ.get("SIGNOFF_VDD")
            if not raw:
                raise LevelsError("no --vdd given and SIGNOFF_VDD is not set")
            try:
                vdd = float(raw)
            except ValueError as error:
                raise LevelsError(f"SIGNOFF_VDD is not a number: {raw}") from error

        try:
            text = log.read_text()
        except OSError as error:
            raise LevelsError(f"cannot read {log}: {error}") from error

        result = figures(parse_measures(text, str(log), bench), vdd, bench)
    except LevelsError as error:
        print(f"{bench.name}: FAILED: {error}", file=sys.stderr)
        return 1

    for name in figure_names(bench):
        print(f"{name} = {result[name]:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
