# =============================================================================
# zc/char/decks.py  ngspice decks of the characteriser
# =============================================================================

from dataclasses import dataclass, field

from .grid import DELAY_SHARE, LOADS_PF, SLEW_HIGH, SLEW_LOW, SLEWS_NS, full_ramp

# -- Time base -----------------------------------------------------------------

# Times in the decks are in ns and loads in pF, written with their units.
# A window holds one input edge and lets every node settle before the next,
# so its length grows with the load.
START_NS = 1.0
SETTLE_BASE_NS = 2.0
SETTLE_NS_PER_PF = 60.0
STEP_NS = 0.01
MAX_STEP_NS = 0.05
MAX_STEP_NS_PER_PF = 2.5
MAX_STEP_CEILING_NS = 0.2
FIRST_MARK_NS = 0.001
MARK_RATIO = 1.05
MARK_SHARE_OF_RAMP = 0.02
CHARGE_SLEW_NS = SLEWS_NS[0]
CHARGE_LOAD_PF = LOADS_PF[0]
PASS_LOAD_PF = LOADS_PF[1]
TAIL_NS = 0.1
SEED = 1


def settle(load):
    return SETTLE_BASE_NS + SETTLE_NS_PER_PF * load


def max_step(load):
    # A heavy load slows every output edge, so the step may grow with it.
    return min(MAX_STEP_CEILING_NS, MAX_STEP_NS + MAX_STEP_NS_PER_PF * load)


def number(value):
    return f"{value:.6g}"


# -- Deck parts ----------------------------------------------------------------

@dataclass
class Deck:
    name: str
    title: str
    lines: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)
    where: str = ""

    def measure(self, analysis, label, body, meaning):
        label = label.lower()
        if label in self.labels:
            raise ValueError(f"{self.name}: label {label} written twice")
        self.labels[label] = meaning
        self.lines.append(f".meas {analysis} {label} {body}")

    def text(self):
        return "\n".join([f"* {self.title}", *self.lines, ".end", ""])


def header(deck, corner, netlist):
    deck.lines += [
        "* =============================================================================",
        f"* {deck.name}.sp  written by zc/char",
        "* =============================================================================",
        "",
        f".lib cornerMOSlv.lib {corner.section}",
        f".include {netlist}",
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)}",
        f".option seed={SEED}",
        "",
    ]


def supply(deck, cell):
    deck.lines.append(f"v{cell.power.lower()} supply 0 {{vdd}}")


def instance(cell, ports, suffix="", supply="supply"):
    nodes = {cell.power: supply, cell.ground: "0"}
    nodes.update({pin: pin.lower() + suffix for pin in cell.pins})
    return f"xcell{suffix} {' '.join(nodes[port] for port in ports)} {cell.name}"


def level(value):
    return "{vdd}" if value else "0"


def controls(deck):
    # The batch analysis runs after this block, so the thread count holds for it.
    deck.lines += ["", ".control", "set num_threads=1", ".endc"]


# -- Edge walks ----------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    slew: float
    rising: bool
    start: float
    end: float

    @property
    def mark(self):
        return "r" if self.rising else "f"


def walk_edges(slews, load):
    edges, time = [], START_NS + settle(load)
    for slew in slews:
        for rising in (True, False):
            end = time + full_ramp(slew) + settle(load)
            edges.append(Edge(slew, rising, time, end))
            time = end
    return edges


def marks(edges):
    # A source held at 0 V with points spaced geometrically after each edge
    # start: its breakpoints make the solver step finely where the output
    # moves and coarsely once it has settled. The solver's own error control
    # does not tighten the step around the kit's OSDI devices, and a uniform
    # step fine enough for the sharpest edges costs several times more.
    times = []
    for edge in edges:
        offset = max(FIRST_MARK_NS, MARK_SHARE_OF_RAMP * full_ramp(edge.slew))
        while edge.start + offset < edge.end:
            times.append(edge.start + offset)
            offset *= MARK_RATIO
    body = "\n".join(f"+ {number(time)}n 0" for time in times)
    return f"vmark mark 0 pwl(\n+ 0 0\n{body})"


def ramp_source(pin, edges):
    points = ["0 0"]
    for edge in edges:
        before, after = ("0", "{vdd}") if edge.rising else ("{vdd}", "0")
        points.append(f"{number(edge.start)}n {before}")
        points.append(f"{number(edge.start + full_ramp(edge.slew))}n {after}")
    body = "\n".join(f"+ {point}" for point in points)
    return f"v{pin.lower()} {pin.lower()} 0 pwl(\n{body})"


def rest_measures(deck, nodes, edges, stimulus, tag):
    # every node at the end of every window, and before the first edge
    windows = [(0, 0, edges[0].start)]
    for window, edge in enumerate(edges, 1):
        windows.append((window, 1 if edge.rising else 0, edge.end))
    for window, input_level, time in windows:
        for node, probe, kind in nodes:
            if kind == "output":
                meaning = ("rest", tag, window, node, stimulus.output_level(node, input_level), kind)
            else:
                meaning = ("rest", tag, window, node, input_level, kind)
            deck.measure("tran", f"zcv_{tag}_w{window}_{node.lower()}", f"find v({probe}) at={number(time)}n", meaning)


def walk_deck(name, cell, ports, internal, corner, netlist, stimulus, load, slews, slew_keys, load_key):
    edges = walk_edges(slews, load)
    keys = dict(zip(slews, slew_keys))
    deck = Deck(name, f"{cell.name} edge walk of {stimulus.input} under {stimulus.state.label} at {corner.name}")
    header(deck, corner, netlist)
    supply(deck, cell)
    deck.lines.append(ramp_source(stimulus.input, edges))
    deck.lines.append(marks(edges))
    for pin, value in stimulus.state.values:
        deck.lines.append(f"v{pin.lower()} {pin.lower()} 0 {level(value)}")
    deck.lines.append(instance(cell, ports))
    for output in cell.outputs:
        deck.lines.append(f"cload_{output.lower()} {output.lower()} 0 {number(load)}p")
    deck.lines.append(f".tran {STEP_NS}n {number(edges[-1].end + TAIL_NS)}n 0 {number(max_step(load))}n")
    deck.lines.append("")

    tag = stimulus.label
    for edge in edges:
        index = f"s{keys[edge.slew]}_l{load_key}"
        direction = "rise" if edge.rising else "fall"
        span = f"td={number(edge.start)}n"
        for output in stimulus.outputs:
            out_rising = stimulus.output_level(output, 1 if edge.rising else 0) == 1
            out_direction = "rise" if out_rising else "fall"
            low, high = (SLEW_LOW, SLEW_HIGH) if out_rising else (SLEW_HIGH, SLEW_LOW)
            point = (stimulus.input, stimulus.state.label, output, edge.mark, keys[edge.slew], load_key)
            deck.measure("tran", f"zcd_{tag}_{output}_{edge.mark}_{index}",
                         f"trig v({stimulus.input.lower()}) val='{DELAY_SHARE}*vdd' {span} {direction}=1 "
                         f"targ v({output.lower()}) val='{DELAY_SHARE}*vdd' {span} {out_direction}=1",
                         ("delay", *point))
            deck.measure("tran", f"zct_{tag}_{output}_{edge.mark}_{index}",
                         f"trig v({output.lower()}) val='{low}*vdd' {span} {out_direction}=1 "
                         f"targ v({output.lower()}) val='{high}*vdd' {span} {out_direction}=1",
                         ("transition", *point))
        point = (stimulus.input, stimulus.state.label, edge.mark, keys[edge.slew], load_key)
        window = f"from={number(edge.start)}n to={number(edge.end)}n"
        deck.measure("tran", f"zcq_{tag}_{edge.mark}_{index}", f"integ i(v{cell.power.lower()}) {window}",
                     ("supply_charge", *point, edge.end - edge.start))
        deck.measure("tran", f"zci_{tag}_{edge.mark}_{index}", f"find i(v{cell.power.lower()}) at={number(edge.end)}n",
                     ("supply_rest", *point))

    nodes = [(output, output.lower(), "output") for output in cell.outputs]
    nodes += [(node, f"xcell.{node.lower()}", "internal") for node in internal]
    rest_measures(deck, nodes, edges, stimulus, tag)
    controls(deck)
    return deck


# -- Pin charge ----------------------------------------------------------------

def charge_deck(name, cell, ports, internal, corner, netlist, pin, state, stimulus, load=CHARGE_LOAD_PF):
    # Every output carries the same load, and a pass output that follows the
    # pin adds that load to the pin's charge. Liberty's capacitance is taken
    # at the index's smallest load, and the charge at a larger one shows what
    # a pass input's driver carries.
    loaded = load != CHARGE_LOAD_PF
    charge_kind, rest_kind = ("pass_charge", "pass_rest") if loaded else ("pin_charge", "pin_rest")
    charge_label, rest_label, tag = ("zcu", "zcw", f"u_{pin}_{state.label}") if loaded else \
        ("zcp", "zcr", f"{pin}_{state.label}")
    edges = walk_edges((CHARGE_SLEW_NS,), load)
    deck = Deck(name, f"{cell.name} charge of {pin} under {state.label} at {number(load)} pF, {corner.name}")
    header(deck, corner, netlist)
    supply(deck, cell)
    deck.lines.append(ramp_source(pin, edges))
    deck.lines.append(marks(edges))
    for other, value in state.values:
        deck.lines.append(f"v{other.lower()} {other.lower()} 0 {level(value)}")
    for output in cell.outputs:
        deck.lines.append(f"cload_{output.lower()} {output.lower()} 0 {number(load)}p")
    deck.lines.append(instance(cell, ports))
    deck.lines.append(f".tran {STEP_NS}n {number(edges[-1].end + TAIL_NS)}n 0 {number(max_step(load))}n")
    deck.lines.append("")

    for edge in edges:
        window = f"from={number(edge.start)}n to={number(edge.end)}n"
        deck.measure("tran", f"{charge_label}_{pin}_{state.label}_{edge.mark}", f"integ i(v{pin.lower()}) {window}",
                     (charge_kind, pin, state.label, edge.mark))
        deck.measure("tran", f"{rest_label}_{pin}_{state.label}_{edge.mark}",
                     f"find i(v{pin.lower()}) at={number(edge.end)}n",
                     (rest_kind, pin, state.label, edge.mark, edge.end - edge.start))

    if stimulus is not None:
        nodes = [(output, output.lower(), "output") for output in stimulus.outputs]
        nodes += [(node, f"xcell.{node.lower()}", "internal") for node in internal]
        rest_measures(deck, nodes, edges, stimulus, tag.lower())
    controls(deck)
    return deck


# -- Leakage -------------------------------------------------------------------

def leakage_deck(name, cell, ports, corner, netlist, vectors):
    # One copy a state, each on its own supply, solved in one operating point.
    deck = Deck(name, f"{cell.name} leakage of every input state at {corner.name}")
    header(deck, corner, netlist)
    deck.lines.append("vsweep sweep 0 0")
    for copy, vector in enumerate(vectors):
        suffix = f"_{copy}"
        deck.lines.append(f"v{cell.power.lower()}{suffix} supply{suffix} 0 {{vdd}}")
        for pin in cell.inputs:
            deck.lines.append(f"v{pin.lower()}{suffix} {pin.lower()}{suffix} 0 {level(vector[pin])}")
        deck.lines.append(instance(cell, ports, suffix, f"supply{suffix}"))
    deck.lines.append(".dc vsweep 0 1 1")
    deck.lines.append("")
    for copy, vector in enumerate(vectors):
        state = "".join(f"{pin.lower()}{vector[pin]}" for pin in cell.inputs)
        deck.measure("dc", f"zcl_{state}_{cell.power.lower()}", f"find i(v{cell.power.lower()}_{copy}) at=0",
                     ("leakage", tuple(vector.items()), cell.power, 1))
        for pin in cell.inputs:
            deck.measure("dc", f"zcl_{state}_{pin.lower()}", f"find i(v{pin.lower()}_{copy}) at=0",
                         ("leakage", tuple(vector.items()), pin, vector[pin]))
    controls(deck)
    return deck
