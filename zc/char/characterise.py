# =============================================================================
# zc/char/characterise.py  simulation plan and results of one cell
# =============================================================================

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import decks, grid
from .cells import SideState, arcs, check_ports, path_groups, read_subckt, stimuli, timing_sense, vectors
from .corners import SLOW
from .states import keep_apart
from .tables import (Catalogue, TableError, arc_table, as_rows, check_positive, input_edge, internal_energy,
                     load_limit, merge_states, next_load, output_rises, supply_charges)

# One round of added points: a bend left after it is recorded, not chased.
REFINE_ROUNDS = 1
LIMIT_ROUNDS = 8
LOAD_RESOLUTION_PF = 0.001
REST_TOLERANCE = decks.SETTLE_SHARE
WINDOW_MARGIN = 1.5
WINDOW_FLOOR_NS = 0.15
TIE_RELATIVE = 0.02
TIE_ABSOLUTE_NS = 0.002
CAPACITANCE_FACTOR = 1.35
PASS_SHARE = 0.5
NETLIST = "build/extracted/{cell}.spice"
LEF = "build/lef/{cell}.lef"


class CharError(Exception):
    pass


# -- Per-corner record ---------------------------------------------------------

@dataclass
class Arc:
    input: str
    output: str
    states: tuple
    sense: str
    kept: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    screen: dict = field(default_factory=dict)
    slews: tuple = grid.SLEWS_NS
    loads: tuple = grid.LOADS_PF
    tables: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    bends: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.input}->{self.output}"


@dataclass
class CornerResult:
    corner: object
    arcs: list
    points: list = field(default_factory=list)
    screen_points: list = field(default_factory=list)
    settles: list = field(default_factory=list)
    window: object = None
    table_points: int = 0
    table_seconds: float = 0.0
    run_seconds: float = 0.0
    energy_points: dict = field(default_factory=dict)
    simulated: set = field(default_factory=set)
    pin_charges: dict = field(default_factory=dict)
    pass_charges: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    runs: int = 0


# -- Reading results -----------------------------------------------------------

def rest_faults(rests, vdd, tolerance=REST_TOLERANCE):
    # rests: (tag, window, node, level, value); every output and listed node
    # must sit within the share of the rail its function gives
    faults = []
    for tag, window, node, level, value in rests:
        if abs(value - level * vdd) > tolerance * vdd:
            faults.append(f"{tag} window {window}: {node} at {value:.4f} V, not within {tolerance:.0%} of "
                          f"{level * vdd:.4f} V")
    return faults


def fit_window(settles, floor=WINDOW_FLOOR_NS, margin=WINDOW_MARGIN):
    # settles: (load pF, ns after the ramp's end); the window is a line in the
    # load that covers every screened settle time with the margin
    if not settles:
        raise CharError("no settle time was measured to set the window from")
    for load, value in settles:
        if not (math.isfinite(load) and math.isfinite(value)):
            raise CharError(f"settle time {value!r} at {load!r} pF is not finite")
    by_load = {}
    for load, value in settles:
        by_load[load] = max(by_load.get(load, value), value)
    lightest = min(by_load)
    base = max(by_load[lightest], 0.0)
    slope = max([(value - base) / (load - lightest) for load, value in by_load.items() if load > lightest] + [0.0])
    return decks.Window(round(max(floor, margin * base), 4), round(margin * slope, 2))


def load_index(top, count=7, first=grid.LOADS_PF[0]):
    # geometric from the kit's smallest load to the cell's own top
    if not top > first:
        raise CharError(f"the load index cannot end at {top} pF, below its first point {first} pF")
    ratio = (top / first) ** (1 / (count - 1))
    return tuple(float(f"{first * ratio ** k:.3g}") for k in range(count - 1)) + (float(f"{top:.4g}"),)


def tied(first, second, relative=TIE_RELATIVE, absolute=TIE_ABSOLUTE_NS * 1e-9):
    return abs(first - second) <= max(relative * min(abs(first), abs(second)), absolute)


class Characteriser:
    def __init__(self, cell, corners, pool):
        self.cell = cell
        self.corners = corners
        self.pool = pool
        self.netlist = Path(NETLIST.format(cell=cell.name))
        if not self.netlist.is_file():
            raise CharError(f"{cell.name}: {self.netlist} is missing; run `make extract` first")
        self.ports, self.internal = read_subckt(self.netlist, cell.name)
        check_ports(cell, self.ports)
        found = {node.upper() for node in self.internal}
        absent = [node for node, _ in cell.nodes if node not in found]
        if absent:
            raise CharError(f"{cell.name}: listed nodes {absent} are not in {self.netlist}")
        self.include = Path("..", "..", "extracted", self.netlist.name).as_posix()
        self.index = load_index(cell.load_top_pf)
        self.slews = Catalogue(grid.SLEWS_NS)
        self.loads = Catalogue(self.index + (decks.CHARGE_LOAD_PF, cell.pass_load_pf))
        self.stimuli = stimuli(cell)
        self.limits = {output: cell.stated_limit(output) for output in cell.outputs
                       if cell.stated_limit(output) is not None}
        self.results = {corner.name: CornerResult(corner, self.new_arcs()) for corner in corners}
        self.deck_count = 0

    def new_arcs(self):
        return [Arc(pin, output, states, timing_sense(sense for _, sense in states),
                    groups=path_groups(self.cell, pin, output, states), loads=self.index)
                for pin, output, states in arcs(self.cell)]

    # -- Output loads ----------------------------------------------------------
    # An arc's table holds for any load on the other outputs within their
    # allowed range, so each point is taken with every other output at both
    # ends of that range and the worse kept. A load assignment is a tuple in
    # the order of the cell's outputs.

    def high_end(self, output):
        # the output's max_capacitance, or the index's top while it is unknown
        return self.limits.get(output, self.index[-1])

    def other_ends(self, output):
        # each other output at the smallest load or at its high end
        others = [other for other in self.cell.outputs if other != output]
        found = {}
        for ends in itertools.product(*[(self.index[0], self.high_end(other)) for other in others]):
            values = dict(zip(others, ends))
            found.setdefault(tuple(values.items()), values)
        return list(found.values())

    def assignment(self, output, load, others):
        return tuple(load if name == output else others[name] for name in self.cell.outputs)

    def assignments(self, output, load):
        return list(dict.fromkeys(self.assignment(output, load, others) for others in self.other_ends(output)))


    # -- Submitting ------------------------------------------------------------

    def deck_name(self, corner, *parts):
        self.deck_count += 1
        return ".".join([self.cell.name, corner.name, *parts, f"{self.deck_count:04d}"])

    def load_keys(self, loads):
        return tuple(self.loads.key(load) for load in loads)

    def walk(self, result, stimulus, loads, slews):
        slews = sorted(slews)
        keys = self.load_keys(loads)
        name = self.deck_name(result.corner, "walk", stimulus.label, f"l{decks.load_label(keys)}")
        deck = decks.walk_deck(name, self.cell, self.ports, result.corner, self.include, stimulus,
                               dict(zip(self.cell.outputs, loads)), slews,
                               [self.slews.key(slew) for slew in slews], keys, result.window)
        for slew in slews:
            key = (stimulus.label, slew, loads)
            if key in result.simulated:
                raise CharError(f"{name}: point {key} is simulated twice")
            result.simulated.add(key)
        return (result, deck, self.pool.submit(deck))

    def collect(self, jobs):
        for result, deck, future in jobs:
            values = future.result()
            result.runs += 1
            result.run_seconds += deck.seconds
            if deck.kind == "walk":
                result.table_points += deck.points
                result.table_seconds += deck.seconds
            self.absorb(result, deck, values)

    def absorb(self, result, deck, values):
        vdd = result.corner.vdd
        rests = []
        for label, (meaning, value) in values.items():
            kind = meaning[0]
            if kind in ("delay", "transition"):
                pin, state, output, mark, slew_key, load_keys = meaning[1:]
                point = ((pin, state, output, mark, self.slews.value(slew_key), self.load_values(load_keys), kind),
                         value)
                (result.screen_points if deck.kind == "screen" else result.points).append(point)
            elif kind == "settle":
                node, slew_key, load_keys, ramp_end = meaning[1:]
                result.settles.append((max(self.load_values(load_keys)), value * 1e9 - ramp_end))
            elif kind == "supply_charge":
                pin, state, mark, slew_key, load_keys, window = meaning[1:]
                key = (pin, state, mark, self.slews.value(slew_key), self.load_values(load_keys))
                result.energy_points.setdefault(key, {})["charge"] = value
                result.energy_points[key]["window"] = window * 1e-9
            elif kind == "supply_rest":
                pin, state, mark, slew_key, load_keys = meaning[1:]
                key = (pin, state, mark, self.slews.value(slew_key), self.load_values(load_keys))
                result.energy_points.setdefault(key, {})["rest"] = value
            elif kind == "rest":
                rests.append((*meaning[1:], value))
            elif kind == "pin_charge":
                result.pin_charges.setdefault(meaning[1:], {})["charge"] = value
            elif kind == "pin_rest":
                result.pin_charges.setdefault(meaning[1:4], {})["rest"] = value
                result.pin_charges[meaning[1:4]]["window"] = meaning[4] * 1e-9
            elif kind == "pass_charge":
                result.pass_charges.setdefault(meaning[1:], {})["charge"] = value
            elif kind == "pass_rest":
                result.pass_charges.setdefault(meaning[1:4], {})["rest"] = value
                result.pass_charges[meaning[1:4]]["window"] = meaning[4] * 1e-9
            elif kind == "leakage":
                vector, source, level = meaning[1:]
                currents = result.leakage.setdefault(vector, {})
                if source in currents:
                    raise CharError(f"{deck.where}: leakage of {source} under {vector} is given twice")
                currents[source] = (level, value)
            else:
                raise CharError(f"{deck.where}: label {label} has an unknown meaning {meaning}")
        faults = rest_faults(rests, vdd)
        if faults:
            raise CharError(f"{deck.where}: a node did not settle before the next edge: {faults[0]}")

    def load_values(self, keys):
        return tuple(self.loads.value(key) for key in keys)

    # -- Plan ------------------------------------------------------------------

    def screened(self):
        # one member of each group of every arc, and for a group of several
        # the next member, whose tie is confirmed at one point
        members, ties = [], []
        # The slow corner's limit screen runs with only its own result in
        # place, so the arcs come from whichever result is there.
        for arc in next(iter(self.results.values())).arcs:
            for group in arc.groups:
                members.append(self.stimulus(arc.input, group[0][0]))
                if len(group) > 1:
                    ties.append(self.stimulus(arc.input, group[1][0]))
        members = list(dict.fromkeys(members))
        return members, [stimulus for stimulus in dict.fromkeys(ties) if stimulus not in members]

    def screen_assignments(self):
        # every screening point with each output in turn at the point's load
        found = []
        for slew, load in grid.screen_points(grid.SLEWS_NS, self.index):
            for output in self.cell.outputs:
                found += [(slew, loads) for loads in self.assignments(output, load)]
        return list(dict.fromkeys(found))

    def screen(self):
        members, ties = self.screened()
        points = self.screen_assignments()
        tie_point = self.tie_point()
        jobs = []
        for result in self.results.values():
            for slew, loads in points:
                chosen = members + (ties if (slew, loads) == tie_point else [])
                keys = self.load_keys(loads)
                name = self.deck_name(result.corner, "screen", f"s{self.slews.key(slew)}",
                                      f"l{decks.load_label(keys)}")
                deck = decks.screen_deck(name, self.cell, self.ports, result.corner, self.include, chosen, slew,
                                         dict(zip(self.cell.outputs, loads)), self.slews.key(slew), keys)
                jobs.append((result, deck, self.pool.submit(deck)))
        return jobs

    def tie_point(self):
        # the last screening point, every output at its load
        slew, load = grid.screen_points(grid.SLEWS_NS, self.index)[-1]
        return slew, (load,) * len(self.cell.outputs)

    def statics(self):
        jobs = []
        for result in self.results.values():
            corner = result.corner
            name = self.deck_name(corner, "leakage")
            every = list(vectors(self.cell.inputs))
            deck = decks.leakage_deck(name, self.cell, self.ports, corner, self.include, every)
            jobs.append((result, deck, self.pool.submit(deck)))
            for pin in self.cell.inputs:
                others = [other for other in self.cell.inputs if other != pin]
                for values in vectors(others):
                    state = SideState(tuple(values.items()))
                    for load in (decks.CHARGE_LOAD_PF, self.cell.pass_load_pf):
                        name = self.deck_name(corner, "charge", f"{pin.lower()}_{state.label}",
                                              f"l{self.loads.key(load)}")
                        deck = decks.charge_deck(name, self.cell, self.ports, corner, self.include, pin, state, load)
                        jobs.append((result, deck, self.pool.submit(deck)))
        return jobs

    def screen_value(self, result, wanted):
        matches = [value for key, value in result.screen_points if key == wanted]
        if len(matches) != 1:
            raise CharError(f"{self.where(result)}: screen point {wanted} appears {len(matches)} times")
        return matches[0]

    def choose_states(self):
        screen = grid.screen_points(grid.SLEWS_NS, self.index)
        for result in self.results.values():
            for arc in result.arcs:
                figures = {"delay": {}, "transition": {}}
                for group in arc.groups:
                    state, sense = group[0]
                    for quantity, by_state in figures.items():
                        values = {}
                        for rising in (True, False):
                            mark = input_edge(sense, rising)
                            for slew, load in screen:
                                for loads in self.assignments(arc.output, load):
                                    wanted = (arc.input, state.label, arc.output, mark, slew, loads, quantity)
                                    values[(rising, slew, loads)] = self.screen_value(result, wanted)
                        by_state[state.label] = values
                    if len(group) > 1:
                        self.confirm_tie(result, arc, group, self.tie_point())
                arc.screen = figures
                kept = keep_apart(figures["delay"], figures["transition"])
                arc.kept = [group[0][0] for group in arc.groups if group[0][0].label in kept]
                arc.kept.sort(key=lambda state: kept.index(state.label))

    def confirm_tie(self, result, arc, group, point):
        slew, loads = point
        (first, sense), (second, _) = group[0], group[1]
        for quantity in ("delay", "transition"):
            for rising in (True, False):
                mark = input_edge(sense, rising)
                one = self.screen_value(result, (arc.input, first.label, arc.output, mark, slew, loads, quantity))
                other = self.screen_value(result, (arc.input, second.label, arc.output, mark, slew, loads, quantity))
                if not tied(one, other):
                    raise CharError(f"{self.where(result)}: {arc.name} {quantity} under {first.label} and "
                                    f"{second.label} differ ({one:.4g} and {other:.4g} s), though the output does "
                                    "not read the inputs between them")

    def windows(self):
        for result in self.results.values():
            try:
                result.window = fit_window(result.settles)
            except CharError as error:
                raise CharError(f"{self.where(result)}: {error}") from None

    def stimulus(self, pin, state):
        for stimulus in self.stimuli:
            if stimulus.input == pin and stimulus.state == state:
                return stimulus
        raise CharError(f"{self.cell.name}: no stimulus for {pin} under {state.label}")

    def where(self, result):
        return f"{self.cell.name} at {result.corner.name}"

    def fill(self):
        # every kept stimulus over the union of its arcs' indices, each point
        # with the other outputs at both ends of their range
        jobs = []
        for result in self.results.values():
            wanted = {}
            for arc in result.arcs:
                for state in arc.kept:
                    stimulus = self.stimulus(arc.input, state)
                    for slew in arc.slews:
                        for load in arc.loads:
                            for others in self.other_ends(arc.output):
                                loads = self.assignment(arc.output, load, others)
                                wanted.setdefault(stimulus, set()).add((slew, loads))
            for stimulus, points in wanted.items():
                by_loads = {}
                for slew, loads in sorted(points):
                    if (stimulus.label, slew, loads) not in result.simulated:
                        by_loads.setdefault(loads, []).append(slew)
                for loads, slews in sorted(by_loads.items()):
                    jobs.append(self.walk(result, stimulus, loads, slews))
        return jobs

    def build_tables(self):
        for result in self.results.values():
            for arc in result.arcs:
                arc.tables, arc.sources = {}, {}
                for rising in (True, False):
                    for quantity in ("delay", "transition"):
                        per_state = {}
                        for state in arc.kept:
                            stimulus = self.stimulus(arc.input, state)
                            for others in self.other_ends(arc.output):
                                loads = {load: self.assignment(arc.output, load, others) for load in arc.loads}
                                label = " ".join([state.label, *(f"{name}={load:g}" for name, load in others.items())])
                                per_state[label] = arc_table(result.points, stimulus, arc.output, rising, quantity,
                                                             arc.slews, loads, self.where(result))
                        table, sources = merge_states(per_state)
                        if quantity == "transition":
                            check_positive(table, f"{self.where(result)} {arc.name}")
                        key = f"cell_{'rise' if rising else 'fall'}" if quantity == "delay" else \
                            f"{'rise' if rising else 'fall'}_transition"
                        arc.tables[key] = table
                        arc.sources[key] = sources

    def bends(self):
        found = False
        for result in self.results.values():
            for arc in result.arcs:
                rows, columns = set(), set()
                for table in arc.tables.values():
                    rows_ns = [[value * 1e9 for value in row] for row in as_rows(table, arc.slews, arc.loads)]
                    bend_rows, bend_columns = grid.table_bends(arc.slews, arc.loads, rows_ns)
                    rows.update(bend_rows)
                    columns.update(bend_columns)
                arc.bends = [("slew", arc.slews[k]) for k in sorted(rows)] + \
                            [("load", arc.loads[k]) for k in sorted(columns)]
                found = found or bool(arc.bends)
        return found

    def add_points(self):
        for result in self.results.values():
            for arc in result.arcs:
                rows = [arc.slews.index(value) for axis, value in arc.bends if axis == "slew"]
                columns = [arc.loads.index(value) for axis, value in arc.bends if axis == "load"]
                arc.slews = grid.merged(arc.slews, grid.midpoints(arc.slews, rows))
                arc.loads = grid.merged(arc.loads, grid.midpoints(arc.loads, columns))

    def tables(self):
        self.collect(self.fill())
        self.build_tables()
        for _ in range(REFINE_ROUNDS):
            if not self.bends():
                return
            self.add_points()
            self.collect(self.fill())
            self.build_tables()
        self.bends()

    def energies(self):
        # Energy is taken with the other outputs at the smallest load.
        for result in self.results.values():
            vdd = result.corner.vdd
            supplied = self.supplied_outputs(result)
            for arc in result.arcs:
                arc.energy = {}
                lightest = {other: self.index[0] for other in self.cell.outputs if other != arc.output}
                for rising in (True, False):
                    table = {}
                    for slew in arc.slews:
                        for load in arc.loads:
                            loads = self.assignment(arc.output, load, lightest)
                            values = []
                            for state in arc.kept:
                                stimulus = self.stimulus(arc.input, state)
                                mark = input_edge(stimulus.sense(arc.output), rising)
                                point = result.energy_points.get((arc.input, state.label, mark, slew, loads))
                                if point is None or set(point) != {"charge", "rest", "window"}:
                                    raise CharError(f"{self.where(result)}: no supply charge for {arc.name} "
                                                    f"{state.label} {mark} at {slew} ns, {loads} pF")
                                charged = [output_load * 1e-12 for output, output_load in zip(self.cell.outputs, loads)
                                           if output in stimulus.outputs
                                           and output_rises(stimulus.sense(output), mark)
                                           and (stimulus.label, output) in supplied]
                                energy = internal_energy(vdd, point["charge"], point["rest"], point["window"],
                                                         charged)
                                values.append(energy / len(stimulus.outputs))
                            table[(slew, load)] = sum(values) / len(values)
                    arc.energy["rise_power" if rising else "fall_power"] = table

    def supplied_outputs(self, result):
        # decided where the output carries its largest load and the others the
        # smallest, so that its charge dwarfs the cell's own
        vdd = result.corner.vdd
        position = {output: k for k, output in enumerate(self.cell.outputs)}
        found = set()
        for stimulus in self.stimuli:
            for output in stimulus.outputs:
                for mark in ("r", "f"):
                    if not output_rises(stimulus.sense(output), mark):
                        continue
                    points = [(slew, loads, point) for (pin, state, edge, slew, loads), point
                              in result.energy_points.items()
                              if (pin, state, edge) == (stimulus.input, stimulus.state.label, mark)]
                    if not points:
                        continue
                    def lopsided(entry):
                        slew, loads, _ = entry
                        own = loads[position[output]]
                        return own - (sum(loads) - own), -slew

                    slew, loads, point = max(points, key=lopsided)
                    load = loads[position[output]]
                    rising_outputs = [other for other in stimulus.outputs if output_rises(stimulus.sense(other), mark)]
                    if len(rising_outputs) == 1 and supply_charges(point["charge"], point["rest"], point["window"],
                                                                   load * 1e-12, vdd):
                        found.add((stimulus.label, output))
        return found

    # -- Pins and leakage ------------------------------------------------------

    def pin_capacitances(self, result, charges=None):
        vdd = result.corner.vdd
        charges = result.pin_charges if charges is None else charges
        found = {}
        for (pin, state, mark), point in sorted(charges.items()):
            if set(point) != {"charge", "rest", "window"}:
                raise CharError(f"{self.where(result)}: charge of {pin} under {state} {mark} is incomplete")
            charge = point["charge"] - point["rest"] * point["window"]
            capacitance = (-charge if mark == "r" else charge) / vdd
            if not capacitance > 0:
                raise CharError(f"{self.where(result)}: {pin} under {state} {mark} draws {capacitance:.3e} F")
            found.setdefault(pin, {})[(state, mark)] = capacitance * 1e12
        missing = [pin for pin in self.cell.inputs if pin not in found]
        if missing:
            raise CharError(f"{self.where(result)}: no charge for {missing}")
        return found

    def leakages(self, result):
        # power that every source delivers, the inputs' drivers included
        found = {}
        sources = {self.cell.power, *self.cell.inputs}
        for vector in vectors(self.cell.inputs):
            key = tuple(vector.items())
            currents = result.leakage.get(key, {})
            if set(currents) != sources:
                raise CharError(f"{self.where(result)}: leakage under {vector} lacks {sorted(sources - set(currents))}")
            power = sum(-level * result.corner.vdd * current for level, current in currents.values())
            found[key] = power * 1e12
        return found

    # -- Load limit ------------------------------------------------------------

    def limit_search(self, result, limit=grid.SLEWS_NS[-1], resolution=LOAD_RESOLUTION_PF):
        stated = dict(self.limits)
        searched = [output for output in self.cell.pass_outputs if output not in stated]
        if not stated and not searched:
            return {}, []

        def driven(output):
            return [stimulus for stimulus in self.stimuli if output in stimulus.outputs]

        def ensure(output, loads):
            jobs = []
            for load in loads:
                for assigned in self.assignments(output, load):
                    for stimulus in driven(output):
                        slews = [slew for slew in grid.SLEWS_NS
                                 if (stimulus.label, slew, assigned) not in result.simulated]
                        if slews:
                            jobs.append(self.walk(result, stimulus, assigned, slews))
            self.collect(jobs)

        def worst(output, load, slews):
            # over every side state, both edges and both ends of the other outputs
            assigned = set(self.assignments(output, load))
            values = [value for (pin, state, out, mark, slew, loads, kind), value in result.points
                      if kind == "transition" and out == output and slew in slews and loads in assigned]
            expected = 2 * len(slews) * len(driven(output)) * len(assigned)
            if len(values) != expected:
                raise CharError(f"{self.where(result)}: {len(values)} transitions of {output} at {load} pF, "
                                f"expected {expected}")
            return max(values) * 1e9

        def known(output, load):
            return all((stimulus.label, slew, assigned) in result.simulated for stimulus in driven(output)
                       for slew in grid.SLEWS_NS for assigned in self.assignments(output, load))

        # A pass output follows its input, so the largest input transition
        # leaves it at the limit by a few ps at any load. The limit is taken
        # over the smaller input transitions, so it does not hinge on those ps.
        below = [slew for slew in grid.SLEWS_NS if slew < limit]
        excluded = sorted(slew for slew in grid.SLEWS_NS if slew not in below)
        smallest, largest = self.index[0], self.index[-1]

        # A stated load is the specification's; the transition rule only bounds it.
        for output, value in stated.items():
            column = min(load for load in self.index if load >= value)
            ensure(output, [column])
            if worst(output, column, below) > limit:
                raise CharError(f"{self.where(result)}: {output} exceeds {limit} ns at {column} pF, so its "
                                f"stated max_capacitance of {value} pF breaks the transition rule")
        if not searched:
            return dict(stated), excluded

        # While a limit is searched, the other outputs take the index's top as
        # their high end, which lies beyond any limit that can be found.
        for output in searched:
            ensure(output, [smallest, largest])
            if worst(output, smallest, below) > limit:
                raise CharError(f"{self.where(result)}: {output} exceeds {limit} ns at {smallest} pF for an "
                                f"input transition below it")

        readings = {output: {load: worst(output, load, below) for load in self.index if known(output, load)}
                    for output in searched}
        found = {}
        for _ in range(LIMIT_ROUNDS):
            wanted = {}
            for output in searched:
                if output in found:
                    continue
                best = load_limit(readings[output], limit, resolution)
                if best is not None:
                    found[output] = best
                    continue
                guess = next_load(readings[output], limit, resolution, 10 * largest)
                wanted[output] = sorted({guess, round(guess + resolution, 9)})
            if len(found) == len(searched):
                beyond = {output: value for output, value in found.items() if value > largest}
                if beyond:
                    raise CharError(f"{self.where(result)}: max_capacitance {beyond} lies beyond the load index, "
                                    f"which ends at {largest} pF")
                return {**stated, **found}, excluded
            for output, loads in wanted.items():
                ensure(output, loads)
                for load in loads:
                    readings[output][load] = worst(output, load, below)
        raise CharError(f"{self.where(result)}: the load limit did not close within {LIMIT_ROUNDS} rounds")

    # -- Whole cell ------------------------------------------------------------

    def run(self, slow_corner):
        self.collect(self.screen() + self.statics())
        self.choose_states()
        self.windows()

        # The limits come first, because every table holds over the other
        # outputs' range up to their max_capacitance.
        limit_result = self.results.get(slow_corner.name)
        if limit_result is None:
            limit_result = CornerResult(slow_corner, self.new_arcs())
            self.results[slow_corner.name] = limit_result
            self.limit_only = slow_corner.name
            self.collect(self.screen_one(limit_result))
            limit_result.window = fit_window(limit_result.settles)
        else:
            self.limit_only = None
        self.limits, self.excluded = self.limit_search(limit_result)
        if self.limit_only:
            del self.results[self.limit_only]

        self.tables()
        self.energies()

    def screen_one(self, result):
        saved, self.results = self.results, {result.corner.name: result}
        try:
            return self.screen()
        finally:
            self.results = saved

    def records(self, area):
        records = {}
        for name, result in self.results.items():
            if name == self.limit_only:
                continue
            records[name] = self.record(result, area)
        return records

    def record(self, result, area):
        corner = result.corner

        def shown(loads):
            return "/".join(f"{load:g}" for load in loads)

        capacitances = self.pin_capacitances(result)
        loaded = self.pin_capacitances(result, result.pass_charges)
        leakage = self.leakages(result)
        inputs = []
        for pin in self.cell.inputs:
            values = capacitances[pin]
            rise = [value for (state, mark), value in values.items() if mark == "r"]
            fall = [value for (state, mark), value in values.items() if mark == "f"]
            every = rise + fall
            inputs.append({
                "name": pin,
                "capacitance_pf": middle(every),
                "rise_capacitance_pf": middle(rise),
                "fall_capacitance_pf": middle(fall),
                "spread": max(every) / min(every),
                "one_value_fits": fits_every_state(every),
                "states": {f"{state} {mark}": value for (state, mark), value in sorted(values.items())},
                "loaded": pass_load(values, loaded[pin], decks.CHARGE_LOAD_PF, self.cell.pass_load_pf),
            })

        outputs = []
        for output in self.cell.outputs:
            entries = []
            for arc in result.arcs:
                if arc.output != output:
                    continue
                entries.append({
                    "input": arc.input,
                    "timing_sense": arc.sense,
                    "side_states": [{"state": state.label, "sense": sense, "verilog": state.verilog()}
                                    for state, sense in arc.states],
                    "kept": [state.label for state in arc.kept],
                    "screen_ns": {quantity: {state: {f"{'rise' if rising else 'fall'} {slew} {shown(loads)}": value * 1e9
                                                     for (rising, slew, loads), value in sorted(figures.items())}
                                             for state, figures in by_state.items()}
                                  for quantity, by_state in arc.screen.items()},
                    "slews_ns": list(arc.slews),
                    "loads_pf": list(arc.loads),
                    "other_loads_pf": {other: sorted({ends[other] for ends in self.other_ends(output)})
                                       for other in self.cell.outputs if other != output},
                    "tables": {kind: [[value * 1e9 for value in row] for row in as_rows(table, arc.slews, arc.loads)]
                               for kind, table in arc.tables.items()},
                    "sources": {kind: as_rows(table, arc.slews, arc.loads) for kind, table in arc.sources.items()},
                    "energy_pj": {kind: [[value * 1e12 for value in row]
                                         for row in as_rows(table, arc.slews, arc.loads)]
                                  for kind, table in arc.energy.items()},
                    "bends_left": [[axis, value] for axis, value in arc.bends],
                })
            outputs.append({
                "name": output,
                "function": self.cell.function(output),
                "pass": output in self.cell.pass_outputs,
                "max_capacitance_pf": self.limits.get(output),
                "arcs": entries,
            })

        states = []
        for key, power in leakage.items():
            when = "&".join(pin if value else f"!{pin}" for pin, value in key)
            states.append({"when": when, "power_pw": power})
        return {
            "cell": self.cell.name,
            "name": self.cell.name,
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "netlist": str(self.netlist),
            "area_um2": area,
            "leakage": states,
            "cell_leakage_pw": sum(leakage.values()) / len(leakage),
            "inputs": inputs,
            "outputs": outputs,
            "max_capacitance": {"corner": SLOW, "limit_ns": grid.SLEWS_NS[-1],
                                "excluded_input_transitions_ns": self.excluded,
                                "stated": dict(self.cell.max_capacitance_pf)},
            "loads_pf": list(self.index),
            "window": {"base_ns": result.window.base_ns, "per_pf": result.window.per_pf},
            "table_points": result.table_points,
            "table_seconds": round(result.table_seconds, 2),
            "seconds_per_point": round(result.table_seconds / result.table_points, 4) if result.table_points else None,
            "run_seconds": round(result.run_seconds, 1),
            "runs": result.runs,
        }


def pass_load(light, heavy, light_load, heavy_load, share=PASS_SHARE):
    # light and heavy: {(state, mark): charge over swing, pF} at two output
    # loads. The pin passes to an output when, on some edge, its driver
    # carries at least the share of the added load.
    if set(light) != set(heavy):
        raise CharError(f"charges at {light_load} and {heavy_load} pF cover other states")
    growth = {key: heavy[key] - light[key] for key in light}
    worst = max(heavy, key=lambda key: (heavy[key], key))
    state, mark = worst
    return {"load_pf": heavy_load, "capacitance_pf": heavy[worst], "state": f"{state} {mark}",
            "growth_pf": max(growth.values()), "passes": max(growth.values()) >= share * (heavy_load - light_load)}


def middle(values):
    # geometric mean of the extremes, within the same factor of both
    return math.sqrt(min(values) * max(values))


def fits_every_state(values, factor=CAPACITANCE_FACTOR):
    # one value lies within the factor of every state's only while the
    # extremes are less than its square apart
    return max(values) / min(values) <= factor * factor


def lef_area(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"cannot read {path}: {error}") from error
    sizes = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if len(sizes) != 1:
        raise CharError(f"{path}: {len(sizes)} SIZE lines, expected one")
    width, height = (float(value) for value in sizes[0])
    return round(width * height, 6)
