#!/usr/bin/env python3
# =============================================================================
# benches/pass_levels.py  lowest highs and highest lows of pass nodes
# =============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from zc.char import logs  # noqa: E402

WINDOWS      = 13
RAIL_MARGIN  = 0.10
SETTLE_LIMIT = 1e-3


class LevelsError(Exception):
    pass


# -- Cells and figures ---------------------------------------------------------

FUNCTIONS = {
    "xor":  lambda a, b: a ^ b,
    "xnor": lambda a, b: 1 - (a ^ b),
}


@dataclass(frozen=True)
class Output:
    cell: str
    pin: str
    function: str
    figure: str


OUTPUTS = (
    Output("xnxo2", "x",  "xor",  "x"),
    Output("xnxo2", "xn", "xnor", "xn"),
    Output("xor2",  "x",  "xor",  "xor2"),
    Output("xnor2", "y",  "xnor", "xnor2"),
)
CELLS = tuple(dict.fromkeys(output.cell for output in OUTPUTS))

# Every ordered pair of distinct AB vectors
PAIRS = {(first, second) for first in range(4) for second in range(4) if first != second}


def measure_name(cell, pin, point, window):
    return f"{cell}_{pin}_{point}{window:02d}"


def expected_measures():
    names = set()
    for window in range(WINDOWS):
        for cell in CELLS:
            names.add(measure_name(cell, "a", "end", window))
            names.add(measure_name(cell, "b", "end", window))
        for output in OUTPUTS:
            names.add(measure_name(output.cell, output.pin, "end", window))
            names.add(measure_name(output.cell, output.pin, "mid", window))
    return names


def figure_names():
    names = []
    for output in OUTPUTS:
        names += [f"{output.figure}_high_min", f"{output.figure}_low_max"]
    return names + ["settle_max"]


# -- ngspice output ------------------------------------------------------------

OWN_NAME = r"(?:" + "|".join(CELLS) + r")_[a-z]+_(?:end|mid)\d+"


def parse_measures(text, source="run.log"):
    try:
        return logs.parse_log(text, expected_measures(), source, label=OWN_NAME)
    except logs.LogError as error:
        raise LevelsError(str(error)) from None


# -- Vectors and levels --------------------------------------------------------

def logic_level(value, vdd, what):
    if value <= RAIL_MARGIN * vdd:
        return 0
    if value >= (1 - RAIL_MARGIN) * vdd:
        return 1
    raise LevelsError(f"{what} is {value:.4f} V, not within {RAIL_MARGIN:.0%} of a rail")


def vectors_of(values, cell, vdd):
    vectors = []
    for window in range(WINDOWS):
        a = logic_level(values[measure_name(cell, "a", "end", window)], vdd, f"{cell} A in window {window}")
        b = logic_level(values[measure_name(cell, "b", "end", window)], vdd, f"{cell} B in window {window}")
        vectors.append((a, b))

    taken = {(2 * first[0] + first[1], 2 * second[0] + second[1])
             for first, second in zip(vectors, vectors[1:]) if first != second}
    missed = sorted(PAIRS - taken)
    if missed:
        raise LevelsError(f"{cell}: the walk never goes from vector {missed[0][0]:02b} to {missed[0][1]:02b}")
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


def largest_change(values):
    changes = []
    for output in OUTPUTS:
        for window in range(WINDOWS):
            end = values[measure_name(output.cell, output.pin, "end", window)]
            mid = values[measure_name(output.cell, output.pin, "mid", window)]
            changes.append((abs(end - mid), output, window))
    return max(changes, key=lambda change: change[0])


def figures(values, vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise LevelsError(f"supply {vdd} is not a positive voltage")

    change, output, window = largest_change(values)
    if change > SETTLE_LIMIT:
        raise LevelsError(f"{output.cell} {output.pin.upper()} moved {change * 1e3:.3f} mV over the last half of "
                          f"window {window}, past {SETTLE_LIMIT * 1e3:g} mV: not settled")

    vectors = {cell: vectors_of(values, cell, vdd) for cell in CELLS}
    result = {}
    for output in OUTPUTS:
        function = FUNCTIONS[output.function]
        readings = [(function(*vector), values[measure_name(output.cell, output.pin, "end", window)])
                    for window, vector in enumerate(vectors[output.cell])]
        result[f"{output.figure}_high_min"] = lowest_high(readings)
        result[f"{output.figure}_low_max"] = highest_low(readings)
    result["settle_max"] = change
    return result


# -- Main ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Pass-node levels from the run.log of benches/pass_levels.sp.")
    parser.add_argument("--log", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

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

        result = figures(parse_measures(text, str(log)), vdd)
    except LevelsError as error:
        print(f"pass_levels: FAILED: {error}", file=sys.stderr)
        return 1

    for name in figure_names():
        print(f"{name} = {result[name]:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
