# =============================================================================
# zc/char/cells.py  cell descriptions, functions and side states
# =============================================================================

import itertools
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import sympy
from liberty.boolean_functions import parse_boolean_function

DESCRIPTIONS = Path(__file__).with_name("cells.toml")

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"


class CellError(Exception):
    pass


# -- Descriptions --------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    functions: tuple
    pass_outputs: tuple
    power: str
    ground: str
    nodes: tuple = ()
    load_top_pf: float = 0.3
    pass_load_pf: float = 0.0234
    max_capacitance_pf: tuple = ()

    def function(self, output):
        return dict(zip(self.outputs, self.functions))[output]

    def node_function(self, node):
        return dict(self.nodes)[node]

    def stated_limit(self, output):
        return dict(self.max_capacitance_pf).get(output)

    @property
    def pins(self):
        return self.inputs + self.outputs

    @property
    def supplies(self):
        return (self.power, self.ground)


REQUIRED = {"inputs", "outputs", "pass_outputs", "power", "ground", "load_top_pf", "pass_load_pf"}
OPTIONAL = {"nodes", "max_capacitance_pf"}


def positive_number(name, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise CellError(f"{name}: {key} = {value!r} is not a positive number")
    return float(value)


def cell_from_entry(name, entry):
    if not isinstance(entry, dict):
        raise CellError(f"{name}: description is not a table")
    unknown = sorted(set(entry) - REQUIRED - OPTIONAL)
    if unknown:
        raise CellError(f"{name}: unknown keys {unknown}")
    missing = sorted(REQUIRED - set(entry))
    if missing:
        raise CellError(f"{name}: missing keys {missing}")

    inputs = tuple(entry["inputs"])
    outputs = tuple(entry["outputs"])
    functions = tuple(entry["outputs"][output] for output in outputs)
    pass_outputs = tuple(entry["pass_outputs"])
    nodes = tuple(entry.get("nodes", {}).items())
    if not inputs or not outputs:
        raise CellError(f"{name}: a cell needs inputs and outputs")
    pins = inputs + outputs + (entry["power"], entry["ground"]) + tuple(node for node, _ in nodes)
    if len({pin.upper() for pin in pins}) != len(pins):
        raise CellError(f"{name}: a pin or node is named twice in {pins}")
    for pin in pins:
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", pin):
            raise CellError(f"{name}: pin {pin!r} is not an upper-case identifier")
    for output, function in list(zip(outputs, functions)) + list(nodes):
        used = function_inputs(function)
        if not used <= set(inputs):
            raise CellError(f"{name}: {output} = {function} reads {sorted(used - set(inputs))}, not inputs")
    stray = sorted(set(pass_outputs) - set(outputs))
    if stray:
        raise CellError(f"{name}: pass outputs {stray} are not outputs")

    load_top = positive_number(name, "load_top_pf", entry["load_top_pf"])
    pass_load = positive_number(name, "pass_load_pf", entry["pass_load_pf"])
    limits = {}
    for output, value in entry.get("max_capacitance_pf", {}).items():
        if output not in outputs:
            raise CellError(f"{name}: max_capacitance_pf names {output}, not an output")
        limits[output] = positive_number(name, f"max_capacitance_pf.{output}", value)
        if limits[output] > load_top:
            raise CellError(f"{name}: {output} may carry {limits[output]} pF, beyond the index's {load_top} pF")
    return Cell(name, inputs, outputs, functions, pass_outputs, entry["power"], entry["ground"], nodes, load_top,
                pass_load, tuple(limits.items()))


def load_cells(path=DESCRIPTIONS):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"cannot read {path}: {error}") from error
    return {name: cell_from_entry(name, entry) for name, entry in table.items()}


def find_cell(name, path=DESCRIPTIONS):
    cells = load_cells(path)
    if name not in cells:
        raise CellError(f"{name} has no description in {Path(path).name}")
    return cells[name]


# -- Functions -----------------------------------------------------------------

@lru_cache(maxsize=None)
def parsed(function):
    try:
        return parse_boolean_function(function)
    except Exception as error:
        raise CellError(f"cannot parse function {function!r}: {error}") from error


def function_inputs(function):
    return {str(symbol) for symbol in parsed(function).free_symbols}


def evaluate(function, values):
    expression = parsed(function)
    missing = function_inputs(function) - set(values)
    if missing:
        raise CellError(f"{function}: no value for {sorted(missing)}")
    result = expression.subs({sympy.Symbol(name): bool(value) for name, value in values.items()})
    if result not in (sympy.true, sympy.false):
        raise CellError(f"{function}: does not reduce to a constant under {values}")
    return 1 if result == sympy.true else 0


def vectors(inputs):
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


# -- Side states ---------------------------------------------------------------

@dataclass(frozen=True)
class SideState:
    values: tuple

    @property
    def label(self):
        return "".join(f"{pin.lower()}{value}" for pin, value in self.values) or "none"

    def assignment(self):
        return dict(self.values)

    def verilog(self):
        return " && ".join(f"{pin} == 1'b{value}" for pin, value in self.values)


@dataclass(frozen=True)
class Stimulus:
    input: str
    state: SideState
    senses: tuple

    @property
    def label(self):
        return f"{self.input.lower()}_{self.state.label}"

    @property
    def outputs(self):
        return tuple(output for output, _ in self.senses)

    def sense(self, output):
        return dict(self.senses)[output]

    def output_level(self, output, input_level):
        rising = self.sense(output) == POSITIVE
        return input_level if rising else 1 - input_level


def side_states(cell, pin, output):
    others = [name for name in cell.inputs if name != pin]
    function = cell.function(output)
    found = []
    for values in vectors(others):
        low = evaluate(function, {**values, pin: 0})
        high = evaluate(function, {**values, pin: 1})
        if low != high:
            sense = POSITIVE if high == 1 else NEGATIVE
            found.append((SideState(tuple(values.items())), sense))
    return found


def timing_sense(senses):
    senses = set(senses)
    if not senses:
        raise CellError("an arc with no side state has no sense")
    if senses == {POSITIVE}:
        return POSITIVE
    if senses == {NEGATIVE}:
        return NEGATIVE
    return NON_UNATE


def path_groups(cell, pin, output, states):
    # Side states that differ only in inputs the output does not read give
    # the same arc, so one member of each group stands for it.
    support = function_inputs(cell.function(output)) - {pin}
    groups = {}
    for state, sense in states:
        key = tuple((name, value) for name, value in state.values if name in support)
        groups.setdefault(key, []).append((state, sense))
    return list(groups.values())


def arcs(cell):
    found = []
    for pin in cell.inputs:
        for output in cell.outputs:
            states = side_states(cell, pin, output)
            if states:
                found.append((pin, output, tuple(states)))
    return found


def stimuli(cell):
    grouped = {}
    for pin, output, states in arcs(cell):
        for state, sense in states:
            grouped.setdefault((pin, state), []).append((output, sense))
    return [Stimulus(pin, state, tuple(senses)) for (pin, state), senses in grouped.items()]


# -- Netlist -------------------------------------------------------------------

def read_subckt(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CellError(f"cannot read {path}: {error}") from error

    lines, inside, ports = [], False, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:]
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = tuple(words[2:]), True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if ports is None:
        raise CellError(f"{path}: no subcircuit {name}")
    if inside:
        raise CellError(f"{path}: subcircuit {name} has no .ends")

    nodes = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        kind = words[0][0].upper()
        if kind in "CRLDV":
            nodes.update(words[1:3])
        elif kind == "M":
            nodes.update(words[1:5])
        elif kind == "X":
            nodes.update(words[1:-1])
        else:
            raise CellError(f"{path}: element {words[0]} of {name} is not understood")
    internal = tuple(sorted(node for node in nodes if node not in ports and node != "0"))
    return ports, internal


def check_ports(cell, ports):
    expected = set(cell.pins) | set(cell.supplies)
    if set(ports) != expected or len(ports) != len(expected):
        raise CellError(f"{cell.name}: netlist ports {list(ports)} are not {sorted(expected)}")
