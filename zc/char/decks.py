# =============================================================================
# zc/char/decks.py  ngspice decks of the characteriser
# =============================================================================

from dataclasses import dataclass, field

from .cells import evaluate
from .grid import DELAY_SHARE, LOADS_PF, SLEW_HIGH, SLEW_LOW, SLEWS_NS, full_ramp

# -- Time base -----------------------------------------------------------------

# Times in the decks are in ns and loads in pF, written with their units.
# A window holds one input edge and lets every node settle before the next.
START_NS = 1.0
STEP_NS = 0.01
MAX_STEP_NS = 0.05
MAX_STEP_NS_PER_PF = 2.5
MAX_STEP_CEILING_NS = 0.2
FIRST_MARK_NS = 0.001
MARK_RATIO = 1.15
MARKS_PER_RAMP = 40
QUIET_SHARE = 0.3
RELTOL = 1e-2
SETTLE_SHARE = 0.02
CHARGE_SLEW_NS = SLEWS_NS[0]
CHARGE_LOAD_PF = LOADS_PF[0]
TAIL_NS = 0.1
SEED = 1


@dataclass(frozen=True)
class Window:
    base_ns: float
    per_pf: float

    def settle(self, load):
        return self.base_ns + self.per_pf * load


# Screening and pin charge run before any window is known, so they take a
# generous one; the tables take the window fitted to the screening runs.
GENEROUS = Window(2.0, 60.0)


def max_step(load):
    # A heavy load slows every output edge, so the step may grow with it.
    return min(MAX_STEP_CEILING_NS, MAX_STEP_NS + MAX_STEP_NS_PER_PF * load)


def number(value):
    return f"{value:.6g}"


def instant(value):
    # Times are written to the femtosecond, because six significant digits
    # would round an edge past 100 ns to the picosecond.
    return f"{value:.6f}"


# -- Deck parts ----------------------------------------------------------------

@dataclass
class Deck:
    # Transient decks run their analyses from a control block, one for each
    # edge, so their measures follow each analysis there; other decks keep
    # theirs in the netlist.
    name: str
    title: str
    lines: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)
    where: str = ""
    kind: str = ""
    points: int = 0
    seconds: float = 0.0
    control: list = None
    vdd: float = None

    def level(self, share):
        # a threshold in volts, because a control-block measure reads no parameter
        return number(share * self.vdd)

    def measure(self, analysis, label, body, meaning):
        label = label.lower()
        if label in self.labels:
            raise ValueError(f"{self.name}: label {label} written twice")
        self.labels[label] = meaning
        if self.control is None:
            self.lines.append(f".meas {analysis} {label} {body}")
        else:
            self.control.append(f"meas {analysis} {label} {body}")

    def text(self):
        block = [] if self.control is None else ["", ".control", "set num_threads=1", *self.control, ".endc"]
        return "\n".join([f"* {self.title}", *self.lines, *block, ".end", ""])


def header(deck, corner, netlist):
    deck.vdd = corner.vdd
    deck.lines += [
        "* =============================================================================",
        f"* {deck.name}.sp  written by zc/char",
        "* =============================================================================",
        "",
        f".lib cornerMOSlv.lib {corner.section}",
        f".include {netlist}",
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)}",
        f".option seed={SEED} reltol={RELTOL:g} noinit",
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


def volts(value, vdd):
    return number(vdd) if value else "0"


def output_loads(cell, loads):
    # one load for every output, or a load of its own for each
    if isinstance(loads, dict):
        if set(loads) != set(cell.outputs):
            raise ValueError(f"{cell.name}: loads {sorted(loads)} are not for {list(cell.outputs)}")
        return {output: loads[output] for output in cell.outputs}
    return {output: loads for output in cell.outputs}


def load_label(keys):
    return "_".join(str(key) for key in keys)


def controls(deck):
    # The batch analysis runs after this block, so the thread count holds for it.
    deck.lines += ["", ".control", "set num_threads=1", ".endc"]


# -- Input sequences -----------------------------------------------------------

@dataclass(frozen=True)
class Step:
    # One input edge, an analysis of its own: every input level before and
    # after it, and the stimulus that it measures. The circuit starts at the
    # operating point of the levels before.
    slew: float
    start: float
    end: float
    before: tuple
    after: tuple
    stimulus: object = None
    rising: bool = False

    @property
    def mark(self):
        return "r" if self.rising else "f"

    @property
    def ramp_end(self):
        return self.start + full_ramp(self.slew)

    def vector(self):
        return dict(self.after)


def edge(before, after, slew, load, window, stimulus=None, rising=False):
    # before and after: every input's level; the window ends once the nodes settle
    return Step(slew, START_NS, START_NS + full_ramp(slew) + window.settle(load), tuple(sorted(before.items())),
                tuple(sorted(after.items())), stimulus, rising)


def walk_steps(stimulus, load, slews, window):
    state = stimulus.state.assignment()
    steps = []
    for slew in slews:
        for rising in (True, False):
            before = {**state, stimulus.input: int(not rising)}
            after = {**state, stimulus.input: int(rising)}
            steps.append(edge(before, after, slew, load, window, stimulus, rising))
    return steps


def screen_steps(stimuli, slew, load, window):
    return [step for stimulus in stimuli for step in walk_steps(stimulus, load, [slew], window)]


def mark_times(step):
    # Breakpoints that make the solver step finely where the nodes move:
    # evenly across the input ramp, and geometrically from the step's start to
    # its end. The solver's own error control does not tighten the step
    # around the kit's OSDI devices, and a uniform step fine enough for the
    # sharpest edges costs several times more.
    times = set()
    ramp = full_ramp(step.slew)
    for k in range(1, MARKS_PER_RAMP + 1):
        times.add(round(step.start + ramp * k / MARKS_PER_RAMP, 6))

    # Early in a slow ramp the nodes move no faster than the input, so the
    # geometric marks there are left out and the even ones set the step.
    # The first is kept, because the edge's supply charge needs its short
    # steps. A ramp whose even marks lie closer than the first geometric one
    # is fast enough to keep all of them.
    quiet = QUIET_SHARE * ramp if ramp / MARKS_PER_RAMP > FIRST_MARK_NS else 0.0
    offset = FIRST_MARK_NS
    while step.start + offset < step.end:
        if offset == FIRST_MARK_NS or offset >= quiet:
            times.add(round(step.start + offset, 6))
        offset *= MARK_RATIO

    # Marks that print alike are written once, because ngspice warns of a
    # PWL time that does not increase.
    return list(dict.fromkeys(instant(time) for time in sorted(times)))


def pwl(source, points):
    # points: (time in ns as written, value); the times must strictly increase,
    # because ngspice only warns of one that does not and then runs a wrong wave
    times = [float(time) for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{source}: PWL times {times} do not strictly increase")
    return f"alter @{source}[pwl] = [ " + " ".join(f"{time}n {value}" for time, value in points) + " ]"


def input_points(pin, step, vdd):
    before, after = dict(step.before)[pin], dict(step.after)[pin]
    if before == after:
        return [("0", volts(before, vdd))]
    return [("0", volts(before, vdd)), (instant(step.start), volts(before, vdd)),
            (instant(step.ramp_end), volts(after, vdd))]


def analysis(deck, cell, step, load, vdd):
    # every input and the marks set for this edge, then one transient from
    # the operating point of the levels before it
    for pin in cell.inputs:
        deck.control.append(pwl(f"v{pin.lower()}", input_points(pin, step, vdd)))
    deck.control.append(pwl("vmark", [("0", "0")] + [(time, "0") for time in mark_times(step)]))
    deck.control.append(f"tran {STEP_NS}n {number(step.end + TAIL_NS)}n 0 {number(max_step(load))}n")


def release(deck):
    # each analysis leaves a plot, which is no longer needed once measured
    deck.control.append("destroy all")


def probe(cell, node):
    return node.lower() if node in cell.outputs else f"xcell.{node.lower()}"


def watched(cell):
    return [(output, cell.function(output)) for output in cell.outputs] + list(cell.nodes)


def rest_measures(deck, cell, step, tag, number_):
    # every output and listed node at the operating point the edge starts
    # from and at the end of its window
    windows = [(f"{number_}b", step.start, dict(step.before)), (f"{number_}e", step.end, step.vector())]
    for window, time, vector in windows:
        for node, function in watched(cell):
            expected = evaluate(function, vector)
            deck.measure("tran", f"zcv_{tag}_w{window}_{node.lower()}", f"find v({probe(cell, node)}) at={instant(time)}n",
                         ("rest", tag, window, node, expected))


def edge_measures(deck, step, index, power=None):
    # index: the slew's key and a tuple of load keys, one for each output
    stimulus = step.stimulus
    tag = stimulus.label
    direction = "rise" if step.rising else "fall"
    span = f"td={instant(step.start)}n"
    loads = load_label(index[1])
    for output in stimulus.outputs:
        out_rising = stimulus.output_level(output, int(step.rising)) == 1
        out_direction = "rise" if out_rising else "fall"
        low, high = (SLEW_LOW, SLEW_HIGH) if out_rising else (SLEW_HIGH, SLEW_LOW)
        point = (stimulus.input, stimulus.state.label, output, step.mark, *index)
        deck.measure("tran", f"zcd_{tag}_{output}_{step.mark}_s{index[0]}_l{loads}",
                     f"trig v({stimulus.input.lower()}) val={deck.level(DELAY_SHARE)} {span} {direction}=1 "
                     f"targ v({output.lower()}) val={deck.level(DELAY_SHARE)} {span} {out_direction}=1",
                     ("delay", *point))
        deck.measure("tran", f"zct_{tag}_{output}_{step.mark}_s{index[0]}_l{loads}",
                     f"trig v({output.lower()}) val={deck.level(low)} {span} {out_direction}=1 "
                     f"targ v({output.lower()}) val={deck.level(high)} {span} {out_direction}=1",
                     ("transition", *point))
    if power is not None:
        point = (stimulus.input, stimulus.state.label, step.mark, *index)
        window = f"from={instant(step.start)}n to={instant(step.end)}n"
        source = f"i(v{power.lower()})"
        deck.measure("tran", f"zcq_{tag}_{step.mark}_s{index[0]}_l{loads}", f"integ {source} {window}",
                     ("supply_charge", *point, step.end - step.start))
        deck.measure("tran", f"zci_{tag}_{step.mark}_s{index[0]}_l{loads}",
                     f"find {source} at={instant(step.end)}n", ("supply_rest", *point))


def settle_measures(deck, cell, step, index):
    # the last time each node that moves crosses the band of its new rail
    tag = step.stimulus.label
    before, after = dict(step.before), step.vector()
    for node, function in watched(cell):
        old, new = evaluate(function, before), evaluate(function, after)
        if old == new:
            continue
        share = 1 - SETTLE_SHARE if new else SETTLE_SHARE
        direction = "rise" if new else "fall"
        deck.measure("tran", f"zcs_{tag}_{step.mark}_s{index[0]}_l{load_label(index[1])}_{node.lower()}",
                     f"when v({probe(cell, node)})={deck.level(share)} {direction}=last "
                     f"from={instant(step.start)}n to={instant(step.end)}n",
                     ("settle", node, *index, step.ramp_end))


def transient(deck, cell, ports, loads):
    # the netlist; each analysis sets the sources' waves in the control block
    deck.control = []
    supply(deck, cell)
    for pin in cell.inputs:
        deck.lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1n 0)")
    deck.lines.append("vmark mark 0 pwl(0 0 1n 0)")
    deck.lines.append(instance(cell, ports))
    for output, load in loads.items():
        deck.lines.append(f"cload_{output.lower()} {output.lower()} 0 {number(load)}p")
    deck.lines.append("")


# -- Edge walks ----------------------------------------------------------------

def walk_deck(name, cell, ports, corner, netlist, stimulus, loads, slews, slew_keys, load_keys, window):
    # loads and load_keys: one for every output, or a dict and a tuple in the
    # order of the cell's outputs
    loads = output_loads(cell, loads)
    load_keys = load_keys if isinstance(load_keys, tuple) else (load_keys,) * len(cell.outputs)
    heaviest = max(loads.values())
    steps = walk_steps(stimulus, heaviest, slews, window)
    keys = dict(zip(slews, slew_keys))
    deck = Deck(name, f"{cell.name} edges of {stimulus.input} under {stimulus.state.label} at {corner.name}",
                kind="walk")
    header(deck, corner, netlist)
    transient(deck, cell, ports, loads)
    deck.points = len(slews)
    for number_, step in enumerate(steps, 1):
        analysis(deck, cell, step, heaviest, corner.vdd)
        edge_measures(deck, step, (keys[step.slew], load_keys), cell.power)
        rest_measures(deck, cell, step, stimulus.label, number_)
        release(deck)
    return deck


def screen_deck(name, cell, ports, corner, netlist, stimuli, slew, loads, slew_key, load_keys, window=GENEROUS):
    loads = output_loads(cell, loads)
    load_keys = load_keys if isinstance(load_keys, tuple) else (load_keys,) * len(cell.outputs)
    heaviest = max(loads.values())
    steps = screen_steps(stimuli, slew, heaviest, window)
    shown = ", ".join(f"{output} {number(load)} pF" for output, load in loads.items())
    deck = Deck(name, f"{cell.name} screening edges of every stimulus at {number(slew)} ns, {shown}, "
                      f"{corner.name}", kind="screen")
    header(deck, corner, netlist)
    transient(deck, cell, ports, loads)
    for number_, step in enumerate(steps, 1):
        analysis(deck, cell, step, heaviest, corner.vdd)
        edge_measures(deck, step, (slew_key, load_keys))
        settle_measures(deck, cell, step, (slew_key, load_keys))
        rest_measures(deck, cell, step, "screen", number_)
        release(deck)
    return deck


# -- Pin charge ----------------------------------------------------------------

def charge_deck(name, cell, ports, corner, netlist, pin, state, load=CHARGE_LOAD_PF, window=GENEROUS):
    # Every output carries the same load, and a pass output that follows the
    # pin adds that load to the pin's charge. Liberty's capacitance is taken
    # at the index's smallest load, and the charge at a larger one shows what
    # a pass input's driver carries.
    loaded = load != CHARGE_LOAD_PF
    charge_kind, rest_kind = ("pass_charge", "pass_rest") if loaded else ("pin_charge", "pin_rest")
    charge_label, rest_label, tag = ("zcu", "zcw", f"u_{pin}_{state.label}") if loaded else \
        ("zcp", "zcr", f"{pin}_{state.label}")
    assigned = state.assignment()
    steps = [edge({**assigned, pin: int(not rising)}, {**assigned, pin: int(rising)}, CHARGE_SLEW_NS, load, window,
                  rising=rising) for rising in (True, False)]
    deck = Deck(name, f"{cell.name} charge of {pin} under {state.label} at {number(load)} pF, {corner.name}",
                kind="charge")
    header(deck, corner, netlist)
    transient(deck, cell, ports, output_loads(cell, load))
    for number_, step in enumerate(steps, 1):
        analysis(deck, cell, step, load, corner.vdd)
        span = f"from={instant(step.start)}n to={instant(step.end)}n"
        deck.measure("tran", f"{charge_label}_{pin}_{state.label}_{step.mark}", f"integ i(v{pin.lower()}) {span}",
                     (charge_kind, pin, state.label, step.mark))
        deck.measure("tran", f"{rest_label}_{pin}_{state.label}_{step.mark}",
                     f"find i(v{pin.lower()}) at={instant(step.end)}n",
                     (rest_kind, pin, state.label, step.mark, step.end - step.start))
        rest_measures(deck, cell, step, tag.lower(), number_)
        release(deck)
    return deck


# -- Leakage -------------------------------------------------------------------
def leakage_deck(name, cell, ports, corner, netlist, vectors):
    # One copy a state, each on its own supply, solved in one operating point.
    deck = Deck(name, f"{cell.name} leakage of every input state at {corner.name}", kind="leakage")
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
