# =============================================================================
# zc/char/matrices.py  vector-pair delay matrices on klayout-pex netlists
# =============================================================================

import argparse
import hashlib
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from zc import truth
from zc.char.corners import CornerError, pick_corners, read_corners
from zc.char.decks import Deck, pwl, volts
from zc.char.grid import DELAY_SHARE, SLEWS_NS, full_ramp
from zc.char.logs import LogError, parse_log
from zc.char.runs import Pool, RunError

NETLIST_DIR = Path("build/kpex")
CHAR_DIR    = Path("build/char")
OUT_DIR     = Path("build/matrices")
LABEL       = r"zcm[a-z]_[a-z0-9_]+"
DELAY_LABEL = re.compile(r"\b(zcmd_[a-z0-9_]+?)_(\d+)_(\d+)\b", re.IGNORECASE)

# -- Stimulus ------------------------------------------------------------------

# The S load of the whole carry path study (section 2.1): 3 fF of net and the
# D pin of sg13g2_dfrbpq_1 (1.35 fF in the kit's slow Liberty). COUT_N carries
# the same load.
SLEW_NS       = SLEWS_NS[1]
LOAD_FF       = 4.35
START_NS      = 1.0
STEP_NS       = 0.001
MAX_STEP_NS   = 0.02
TAIL_NS       = 0.01
MARKS_ON_RAMP = 40
MARK_RATIO    = 1.15
REST_SHARE    = 0.02

# Every edge gets the same window, long enough for the slow corner to settle
# at the stated load. The rest check at each window's end fails a run whose
# outputs have not reached their rails.
WINDOW_NS = 2.0


class MatrixError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    tables: tuple
    truth: truth.Cell
    power: str = "VDD"
    ground: str = "VSS"


CELLS = {
    "zc_fa20c_1": Cell("zc_fa20c_1", ("A", "B", "CIN_N"), ("S", "COUT_N"), (7, 8), truth.FA20C),
    "zc_xnxo2_1": Cell("zc_xnxo2_1", ("A", "B"), ("X", "XN"), (2, 3), truth.XNXO2),
}


def find_cell(name):
    if name not in CELLS:
        raise MatrixError(f"no delay matrices are defined for {name}")
    return CELLS[name]


# -- Vectors and the paper's tables --------------------------------------------

def vector_bits(cell, index):
    width = len(cell.inputs)
    return tuple((index >> (width - 1 - position)) & 1 for position in range(width))


def vector_index(bits):
    index = 0
    for bit in bits:
        index = 2 * index + bit
    return index


def output_levels(cell, fixtures=truth.FIXTURES):
    # Only the paper's tables decide which pairs switch an output.
    try:
        tables = truth.read_tables(fixtures, cell.tables)
        expected = truth.expectations(cell.truth, tables)
    except truth.TruthError as error:
        raise MatrixError(str(error)) from None
    levels = {output: {} for output in cell.outputs}
    for item in expected:
        levels[item.port][vector_index(item.vector)] = item.value
    return levels


def switching_inputs(cell, before, after):
    old, new = vector_bits(cell, before), vector_bits(cell, after)
    return tuple(pin for pin, a, b in zip(cell.inputs, old, new) if a != b)


def side_state(cell, before, after):
    # the other inputs of a pair where exactly one input switches, in the
    # characteriser's side-state label (b0cin_n1)
    moving = switching_inputs(cell, before, after)
    if len(moving) != 1:
        raise MatrixError(f"pair {before}-{after} switches {len(moving)} inputs, not one")
    bits = vector_bits(cell, before)
    return moving[0], "".join(f"{pin.lower()}{bit}" for pin, bit in zip(cell.inputs, bits)
                              if pin != moving[0])


# -- Walk ----------------------------------------------------------------------

def euler_walk(count, start=0):
    # Hierholzer's circuit of the complete directed graph without loops, so
    # every vector is entered once from every other one.
    if count < 2:
        raise MatrixError(f"a walk needs at least two vectors, not {count}")
    unused = {vertex: [other for other in reversed(range(count)) if other != vertex]
              for vertex in range(count)}
    stack, circuit = [start], []
    while stack:
        vertex = stack[-1]
        if unused[vertex]:
            stack.append(unused[vertex].pop())
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    check_walk(circuit, count)
    return circuit


def check_walk(walk, count):
    pairs = list(zip(walk, walk[1:]))
    wanted = {(a, b) for a in range(count) for b in range(count) if a != b}
    if len(pairs) != len(wanted) or set(pairs) != wanted:
        raise MatrixError(f"walk of {len(pairs)} steps does not cover the {len(wanted)} ordered pairs once")
    return pairs


# -- Deck ----------------------------------------------------------------------

@dataclass
class Walk:
    cell: Cell
    corner: object
    netlist: Path
    ports: tuple
    levels: dict
    walk: list
    slew_ns: float
    load_ff: float
    window_ns: float = WINDOW_NS

    @property
    def ramp_ns(self):
        return full_ramp(self.slew_ns)

    @property
    def pairs(self):
        return list(zip(self.walk, self.walk[1:]))

    @property
    def edge_start(self):
        # every pair is an analysis of its own, from the earlier vector's
        # operating point
        return START_NS

    @property
    def end(self):
        return START_NS + self.window_ns


def number(value):
    return f"{value:.6g}"


def netlist_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise MatrixError(f"{path} is missing, run make kpex")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(words[2:])
    raise MatrixError(f"{path} holds no subcircuit {name}")


def wave(cell, plan, pin, before, after):
    position = cell.inputs.index(pin)
    old = volts(vector_bits(cell, before)[position], plan.corner.vdd)
    new = volts(vector_bits(cell, after)[position], plan.corner.vdd)
    if old == new:
        return [("0", old)]
    return [("0", old), (number(plan.edge_start), old), (number(plan.edge_start + plan.ramp_ns), new)]


def mark_times(plan):
    # Breakpoints that force fine steps across the ramp and geometrically
    # widening ones after it. The kit's OSDI devices do not tighten ngspice's
    # own step control around an edge.
    start = plan.edge_start
    piece = plan.ramp_ns / MARKS_ON_RAMP
    times = [start + k * piece for k in range(1, MARKS_ON_RAMP + 1)]
    offset = piece
    while plan.ramp_ns + offset < plan.window_ns:
        times.append(start + plan.ramp_ns + offset)
        offset *= MARK_RATIO
    return list(dict.fromkeys(number(time) for time in times))


def walk_deck(plan):
    # One analysis a pair, started from the operating point of the earlier
    # vector; the pairs follow the walk's order.
    cell, corner = plan.cell, plan.corner
    deck = Deck(f"{cell.name}_matrices_{corner.name}",
                f"{cell.name} delay matrices, {len(plan.pairs)} vector pairs at {corner.name}", control=[],
                vdd=corner.vdd)
    nodes = {cell.power: "supply", cell.ground: "0"}
    nodes.update({pin: pin.lower() for pin in cell.inputs + cell.outputs})
    unknown = [port for port in plan.ports if port not in nodes]
    if unknown or len(set(plan.ports)) != len(nodes):
        raise MatrixError(f"{plan.netlist}: ports {' '.join(plan.ports)} do not match "
                          f"{' '.join(nodes)}")

    deck.lines += [
        "* =============================================================================",
        f"* {deck.name}.sp  written by zc/char/matrices.py",
        "* =============================================================================",
        "",
        f".lib cornerMOSlv.lib {corner.section}",
        f".include {Path(plan.netlist).resolve()}",
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)}",
        ".option noinit",
        "",
        "vsupply supply 0 {vdd}",
        *(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1n 0)" for pin in cell.inputs),
        "vmark mark 0 pwl(0 0 1n 0)",
        f"xcell {' '.join(nodes[port] for port in plan.ports)} {cell.name}",
        *(f"cload_{output.lower()} {output.lower()} 0 {number(plan.load_ff)}f" for output in cell.outputs),
        "",
    ]

    # every pair has the same ramp, so the same breakpoints
    start = number(plan.edge_start)
    marks = pwl("vmark", [("0", "0")] + [(time, "0") for time in mark_times(plan)])
    for step, (before, after) in enumerate(plan.pairs):
        for pin in cell.inputs:
            deck.control.append(pwl(f"v{pin.lower()}", wave(cell, plan, pin, before, after)))
        deck.control.append(marks)
        deck.control.append(f"tran {number(STEP_NS)}n {number(plan.end + TAIL_NS)}n 0 {number(MAX_STEP_NS)}n")

        # delay of every output that the pair switches
        moving = switching_inputs(cell, before, after)
        trigger = moving[0].lower()
        trigger_edge = "rise" if vector_bits(cell, after)[cell.inputs.index(moving[0])] else "fall"
        for output in cell.outputs:
            old, new = plan.levels[output][before], plan.levels[output][after]
            if old == new:
                continue
            edge = "rise" if new else "fall"
            deck.measure("tran", f"zcmd_{output.lower()}_{before}_{after}",
                         f"trig v({trigger}) val={deck.level(DELAY_SHARE)} td={start}n {trigger_edge}=1 "
                         f"targ v({output.lower()}) val={deck.level(DELAY_SHARE)} td={start}n {edge}=1",
                         ("delay", output, before, after, step))

        # every output at rest at the operating point and at the window's end
        for output in cell.outputs:
            for mark, vector, time in (("b", before, plan.edge_start), ("e", after, plan.end)):
                deck.measure("tran", f"zcmv_{output.lower()}_{before}_{after}_{mark}",
                             f"find v({output.lower()}) at={number(time)}n", ("rest", output, vector, step))
        deck.control.append("destroy all")
    return deck


# -- Reading -------------------------------------------------------------------

def assemble(plan, deck, values, where):
    vdd = plan.corner.vdd
    matrices = {output: {} for output in plan.cell.outputs}
    for label, meaning in deck.labels.items():
        if label not in values:
            raise MatrixError(f"{where}: {label} is missing")
        value = values[label]
        if not math.isfinite(value):
            raise MatrixError(f"{where}: {label} is not finite")
        if meaning[0] == "rest":
            _, output, vector, step = meaning
            rail = vdd * plan.levels[output][vector]
            if abs(value - rail) > REST_SHARE * vdd:
                before, after = plan.pairs[step]
                raise MatrixError(f"{where}: {output} is at {value:.4g} V in the analysis of pair {before}-{after} "
                                  f"(vector {vector}), more than {REST_SHARE:.0%} of the supply from {rail:g} V")
        else:
            _, output, before, after, step = meaning
            seconds_left = (plan.window_ns - plan.ramp_ns / 2) * 1e-9
            if not 0 < value < seconds_left:
                raise MatrixError(f"{where}: {output} {before}-{after} has delay {value:.4g} s, "
                                  f"outside its window")
            matrices[output][(before, after)] = value * 1e9
    expected = {(output, pair) for output in plan.cell.outputs for pair in plan.pairs
                if plan.levels[output][pair[0]] != plan.levels[output][pair[1]]}
    found = {(output, pair) for output in matrices for pair in matrices[output]}
    if expected != found:
        output, pair = sorted(expected ^ found)[0]
        raise MatrixError(f"{where}: {output} {pair[0]}-{pair[1]} is not measured as the tables require")
    return matrices


def no_crossing(plan, message):
    # ngspice reports a failed measure, which names the pair that did not switch
    found = DELAY_LABEL.search(message)
    if not found:
        return message
    output = found.group(1)[len("zcmd_"):].upper()
    before, after = found.group(2), found.group(3)
    return (f"{output} should switch from vector {before} to {after} by the paper's tables, "
            f"but ngspice found no crossing ({message})")


def read_log(plan, deck, text, where):
    try:
        values = parse_log(text, deck.labels, where, label=LABEL)
    except LogError as error:
        raise MatrixError(no_crossing(plan, str(error))) from None
    return assemble(plan, deck, values, where)


# -- Picking -------------------------------------------------------------------

def worst(matrices, pairs=None):
    # matrices: name -> {(before, after): delay}; returns (name, pair, delay)
    # of the greatest entry, the first one met on a tie
    found = None
    for name, matrix in matrices.items():
        for pair, value in matrix.items():
            if pairs is not None and pair not in pairs:
                continue
            if found is None or value > found[2]:
                found = (name, pair, value)
    if found is None:
        raise MatrixError("no matrix entry to pick from")
    return found


def single_pairs(cell, matrix):
    return {pair for pair in matrix if len(switching_inputs(cell, *pair)) == 1}


def multi_input_misses(cell, matrix):
    # A pair that moves several inputs and is slower than every single-input
    # pair has no arc in Liberty, so STA cannot see it.
    _, _, slowest = worst({"single": matrix}, single_pairs(cell, matrix))
    return sorted(((pair, value) for pair, value in matrix.items()
                   if len(switching_inputs(cell, *pair)) > 1 and value > slowest),
                  key=lambda item: -item[1])


def kept_check(cell, corner_name, output, pair, char_dir=CHAR_DIR):
    pin, state = side_state(cell, *pair)
    result = {"output": output, "pair": list(pair), "input": pin, "state": state, "kept": None,
              "passed": False}
    path = Path(char_dir) / f"{cell.name}.{corner_name}.json"
    if not path.is_file():
        result["reason"] = f"{path} is missing"
        return result
    try:
        data = json.loads(path.read_text())
        arcs = [arc for item in data["outputs"] if item["name"] == output for arc in item["arcs"]
                if arc["input"] == pin]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        result["reason"] = f"{path} cannot be read: {error!r}"
        return result
    if len(arcs) != 1:
        result["reason"] = f"{path} holds {len(arcs)} arcs from {pin} to {output}"
        return result
    kept = arcs[0].get("kept")
    if not isinstance(kept, list) or not kept:
        result["reason"] = f"{path} keeps no side state for {pin} to {output}"
        return result
    result["kept"] = kept
    result["passed"] = state in kept
    result["reason"] = f"{state} is {'among' if state in kept else 'not among'} the kept states {kept}"
    return result


# -- Results -------------------------------------------------------------------

def table_ps(cell, matrix):
    count = 2 ** len(cell.inputs)
    return [[round(matrix[(before, after)] * 1e3, 2) if (before, after) in matrix else None
             for after in range(count)] for before in range(count)]


def judge(plan, matrices, char_dir=CHAR_DIR):
    cell = plan.cell
    outputs = {}
    for output, matrix in matrices.items():
        _, pair, value = worst({output: matrix})
        _, single, single_value = worst({output: matrix}, single_pairs(cell, matrix))
        outputs[output] = {
            "delay_ps": table_ps(cell, matrix),
            "worst": {"pair": list(pair), "inputs": list(switching_inputs(cell, *pair)),
                      "delay_ps": round(value * 1e3, 2)},
            "worst_single": {"pair": list(single), "delay_ps": round(single_value * 1e3, 2)},
            "kept_check": kept_check(cell, plan.corner.name, output, single, char_dir),
            "misses": [{"pair": list(miss), "inputs": list(switching_inputs(cell, *miss)),
                        "delay_ps": round(delay * 1e3, 2)} for miss, delay in multi_input_misses(cell, matrix)],
        }
    return outputs


def summary(plan, outputs):
    cell = plan.cell
    count = 2 ** len(cell.inputs)
    lines = [f"{cell.name} at {plan.corner.name}: slew {plan.slew_ns} ns, load {number(plan.load_ff)} fF on "
             f"{' and '.join(cell.outputs)}, {len(plan.pairs)}-step walk, delays in ps"]
    for output, result in outputs.items():
        lines.append("")
        lines.append(f"{output}  " + " ".join(f"{after:>7d}" for after in range(count)))
        for before, row in enumerate(result["delay_ps"]):
            cells = " ".join(f"{'N' if value is None else f'{value:.1f}':>7s}" for value in row)
            lines.append(f"{before:>{len(output)}d}  {cells}")
        worst_entry, single = result["worst"], result["worst_single"]
        lines.append(f"worst {worst_entry['pair'][0]}-{worst_entry['pair'][1]} "
                     f"({', '.join(worst_entry['inputs'])}) {worst_entry['delay_ps']:.1f} ps, "
                     f"worst single input {single['pair'][0]}-{single['pair'][1]} {single['delay_ps']:.1f} ps")
        check = result["kept_check"]
        lines.append(f"kept check {'passed' if check['passed'] else 'FAILED'}: {check['input']} to {output} "
                     f"under {check['state']}: {check['reason']}")
        for miss in result["misses"]:
            lines.append(f"miss: {miss['pair'][0]}-{miss['pair'][1]} ({', '.join(miss['inputs'])}) "
                         f"{miss['delay_ps']:.1f} ps is slower than every single-input pair")
    return "\n".join(lines)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# -- Command -------------------------------------------------------------------

def plan_for(cell, corner, netlist, slew_ns=SLEW_NS, load_ff=LOAD_FF, fixtures=truth.FIXTURES):
    levels = output_levels(cell, fixtures)
    walk = euler_walk(2 ** len(cell.inputs))
    return Walk(cell, corner, Path(netlist), netlist_ports(netlist, cell.name), levels, walk, slew_ns, load_ff)


def run(cell, corners, netlist_dir=NETLIST_DIR, out_dir=OUT_DIR, char_dir=CHAR_DIR,
        slew_ns=SLEW_NS, load_ff=LOAD_FF, command=""):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        for suffix in ("json", "txt"):
            (out_dir / f"{cell.name}.{corner.name}.{suffix}").unlink(missing_ok=True)

    netlist = Path(netlist_dir) / f"{cell.name}.spice"
    plans = [plan_for(cell, corner, netlist, slew_ns, load_ff) for corner in corners]
    decks = [walk_deck(plan) for plan in plans]
    pool = Pool(out_dir / "runs", len(decks), label=LABEL)
    try:
        futures = [pool.submit(deck) for deck in decks]
        results = []
        for plan, deck, future in zip(plans, decks, futures):
            try:
                values = {label: value for label, (_, value) in future.result().items()}
            except RunError as error:
                raise MatrixError(no_crossing(plan, str(error))) from None
            results.append(assemble(plan, deck, values, deck.where))
    finally:
        pool.close()

    passed = True
    texts = []
    for plan, deck, matrices in zip(plans, decks, results):
        outputs = judge(plan, matrices, char_dir)
        passed &= all(result["kept_check"]["passed"] for result in outputs.values())
        data = {
            "cell": cell.name,
            "corner": plan.corner.name,
            "command": command,
            "netlist": str(netlist),
            "netlist_sha256": digest(netlist),
            "slew_ns": plan.slew_ns,
            "load_ff": plan.load_ff,
            "window_ns": plan.window_ns,
            "walk": plan.walk,
            "deck": f"{deck.name}.sp",
            "outputs": outputs,
            "passed": all(result["kept_check"]["passed"] for result in outputs.values()),
        }
        text = summary(plan, outputs)
        (out_dir / f"{cell.name}.{plan.corner.name}.json").write_text(json.dumps(data, indent=1) + "\n")
        (out_dir / f"{cell.name}.{plan.corner.name}.txt").write_text(text + "\n")
        texts.append(text)
    return passed, texts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zc.char.matrices")
    parser.add_argument("cell")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--slew-ns", type=float, default=SLEW_NS)
    parser.add_argument("--load-ff", type=float, default=LOAD_FF)
    parser.add_argument("--netlist-dir", type=Path, default=NETLIST_DIR)
    parser.add_argument("--out-dir", type=Path, default=OUT_DIR)
    parser.add_argument("--char-dir", type=Path, default=CHAR_DIR)
    options = parser.parse_args(argv)
    command = " ".join(["python3 -m zc.char.matrices", *(argv if argv is not None else sys.argv[1:])])

    try:
        cell = find_cell(options.cell)
        corners = pick_corners(read_corners(), options.corners)
        passed, texts = run(cell, corners, options.netlist_dir, options.out_dir, options.char_dir,
                            options.slew_ns, options.load_ff, command)
    except (MatrixError, CornerError, RunError) as error:
        print(f"{options.cell}: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(texts))
    if not passed:
        print(f"{options.cell}: the kept-state check failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
