#!/usr/bin/env python3
# =============================================================================
# benches/size_xnxo2.py  width sweep and verification of zc_xnxo2_1
# =============================================================================

import argparse
import itertools
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from zc.char import logs, runs  # noqa: E402

CELL = "zc_xnxo2_1"
CELL_CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
WALK_DECK = ROOT / "benches" / "xnxo2_sizing.sp"
CHECK_DECK = ROOT / "benches" / "xnxo2_check.sp"
RUNS = ROOT / "build" / "sizing"
KIT = "ihp-sg13g2"


# -- Corners, stimulus and limits ----------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = (
    Corner("typ_1p20V_25C",   "mos_tt", 1.20,  25),
    Corner("slow_1p08V_125C", "mos_ss", 1.08, 125),
    Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40),
)
SLOW = "slow_1p08V_125C"

T0           = 1e-9
PERIOD       = 1e-9
RAMP         = 100e-12
STEP         = 10e-12
LEVEL_PROBE  = 20e-12
WIRE_LOAD    = 2e-15

LEVEL_MARGIN = 0.10
DELAY_AGREE  = 0.02
DELAY_FLOOR  = 1e-12
LEVEL_AGREE  = 5e-3

# AB walk from 00 taking every single-input edge once in each direction
START = (0, 0)
WALK = (
    ("B", (0, 1)), ("A", (1, 1)), ("B", (1, 0)), ("A", (0, 0)),
    ("A", (1, 0)), ("B", (1, 1)), ("A", (0, 1)), ("B", (0, 0)),
)
POSITION = {"A": 0, "B": 1}

XNXO2_OUTPUTS = (("X", "xor"), ("XN", "xnor"))

FUNCTIONS = {
    "xor":  lambda vector: vector[0] ^ vector[1],
    "xnor": lambda vector: 1 - (vector[0] ^ vector[1]),
}

# Width grid in nm
# The grid stops near the kit's widest single-finger devices (0.74 to 0.88 um
# nMOS, 1.12 um pMOS), so every point can be drawn in one row strip. None
# gives the inverter the pass devices' widths.
PASS_N    = tuple(range(300, 801, 100))
PASS_P    = tuple(range(420, 1121, 100))
INVERTERS = ((420, 640), (550, 840), (740, 1120), None)
BATCH     = 16

OWN_NAME = r"k\d+_\w+"


class BenchError(Exception):
    pass


# -- Netlists ------------------------------------------------------------------

DEVICE_LINE = re.compile(r"^(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.IGNORECASE)
WIDTH_FIELD = re.compile(r"\bw=([0-9.]+)([nu])", re.IGNORECASE)
LENGTH_FIELD = re.compile(r"\bl=(130(\.0*)?n|0?\.13(0*)?u)(\s|$)", re.IGNORECASE)
MINIMUM_WIDTH = {"sg13_lv_nmos": 300, "sg13_lv_pmos": 300}


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str

    @property
    def width_nm(self):
        match = WIDTH_FIELD.search(self.parameters)
        if not match:
            raise BenchError(f"device {self.name} has no width")
        scale = 1.0 if match.group(2).lower() == "n" else 1000.0
        return round(float(match.group(1)) * scale)


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple

    def spice(self, name=None, widths=None):
        lines = [f".subckt {name or self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            parameters = device.parameters
            if widths is not None:
                parameters = WIDTH_FIELD.sub(f"w={widths[device.name]}n", parameters)
            lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                         f"{device.model} {parameters}")
        lines.append(".ends")
        return "\n".join(lines)

    @property
    def total_width_nm(self):
        return sum(device.width_nm for device in self.devices)


def read_subckt(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error

    ports, devices, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == name:
            ports, inside = tuple(words[2:]), True
        elif inside and words[0].upper() == ".ENDS":
            break
        elif inside:
            match = DEVICE_LINE.match(line.strip())
            if not match:
                raise BenchError(f"{path}: unparsed line in {name}: {line.strip()}")
            devices.append(Device(*match.groups()))

    if ports is None:
        raise BenchError(f"{path}: no subcircuit {name}")
    return Subckt(name, ports, tuple(devices))


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root, KIT, *parts)
    if not path.exists():
        raise BenchError(f"kit file missing: {path}")
    return path


def kit_cdl():
    return kit_file("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")


# -- Sizing family -------------------------------------------------------------

@dataclass(frozen=True, order=True)
class Sizing:
    pass_n: int
    pass_p: int
    inverter_n: int
    inverter_p: int

    @property
    def total_nm(self):
        return 4 * self.pass_n + 4 * self.pass_p + self.inverter_n + self.inverter_p

    def widths(self):
        widths = {"MN0": self.inverter_n, "MP0": self.inverter_p}
        for index in range(1, 5):
            widths[f"MN{index}"] = self.pass_n
            widths[f"MP{index}"] = self.pass_p
        return widths

    def label(self):
        return (f"pass {self.pass_n / 1000:.2f}/{self.pass_p / 1000:.2f} "
                f"inv {self.inverter_n / 1000:.2f}/{self.inverter_p / 1000:.2f}")


def sizing_of(subckt):
    for device in subckt.devices:
        model = "sg13_lv_nmos" if device.name.upper().startswith("MN") else "sg13_lv_pmos"
        if device.model != model:
            raise BenchError(f"{subckt.name}: {device.name} is {device.model}, not {model}")
        if not LENGTH_FIELD.search(device.parameters):
            raise BenchError(f"{subckt.name}: {device.name} is not drawn at l=130n")
        if device.width_nm % 10 or device.width_nm < MINIMUM_WIDTH[model]:
            raise BenchError(f"{subckt.name}: {device.name} width {device.width_nm} nm is off grid or too narrow")

    widths = {device.name.upper(): device.width_nm for device in subckt.devices}
    expected = set(Sizing(0, 0, 0, 0).widths())
    if set(widths) != expected:
        raise BenchError(f"{subckt.name}: devices {sorted(widths)} are not {sorted(expected)}")
    pass_n = {widths[f"MN{index}"] for index in range(1, 5)}
    pass_p = {widths[f"MP{index}"] for index in range(1, 5)}
    if len(pass_n) != 1 or len(pass_p) != 1:
        raise BenchError(f"{subckt.name}: pass devices differ in width, outside the swept family")
    return Sizing(pass_n.pop(), pass_p.pop(), widths["MN0"], widths["MP0"])


def sweep_grid(budget_nm):
    grid = []
    for pass_n, pass_p, inverter in itertools.product(PASS_N, PASS_P, INVERTERS):
        inverter_n, inverter_p = inverter or (pass_n, pass_p)
        sizing = Sizing(pass_n, pass_p, inverter_n, inverter_p)
        if sizing.total_nm <= budget_nm and sizing not in grid:
            grid.append(sizing)
    return grid


# -- Walk and measures ---------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    number: int
    pin: str
    rising: bool
    before: tuple
    after: tuple
    start: float
    end: float


def walk_edges():
    edges, vector = [], START
    for number, (pin, after) in enumerate(WALK, 1):
        changed = [name for name, position in POSITION.items() if vector[position] != after[position]]
        if changed != [pin]:
            raise BenchError(f"walk step {number} changes {changed}, not {pin}")
        start = T0 + (number - 1) * PERIOD
        edges.append(Edge(number, pin, after[POSITION[pin]] == 1, vector, after, start, start + PERIOD))
        vector = after
    return edges


def level_windows(edges):
    windows = [(0, START, T0 - LEVEL_PROBE)]
    for edge in edges:
        windows.append((edge.number, edge.after, edge.end - LEVEL_PROBE))
    return windows


@dataclass(frozen=True)
class Copy:
    index: int
    subckt: str
    ports: tuple
    outputs: tuple
    label: str

    def node(self, port):
        return f"{port.lower()}_{self.index}"

    def key(self, *parts):
        return "_".join([f"k{self.index}", *(str(part).lower() for part in parts)])


def copy_instances(copy, driver_a="ina", driver_b="inb"):
    nodes = {port: copy.node(port) for port in copy.ports}
    nodes.update(VDD="vdd", VSS="0")
    cell = " ".join(nodes[port] for port in copy.ports)
    lines = [
        f"xda_{copy.index} {copy.node('A')} {driver_a} vdd 0 sg13g2_inv_1",
        f"xdb_{copy.index} {copy.node('B')} {driver_b} vdd 0 sg13g2_inv_1",
        f"xcell_{copy.index} {cell} {copy.subckt}",
    ]
    for pin, _ in copy.outputs:
        lines.append(f"xload_{copy.index}_{pin.lower()} load_{copy.index}_{pin.lower()} "
                     f"{copy.node(pin)} vdd 0 sg13g2_inv_1")
        lines.append(f"cwire_{copy.index}_{pin.lower()} {copy.node(pin)} 0 {WIRE_LOAD:g}")
    return lines


def sense(rising):
    return "rise" if rising else "fall"


def walk_measures(copy, edges):
    lines = []

    # levels
    for window, _, probe in level_windows(edges):
        for pin, _ in copy.outputs:
            lines.append(f".meas tran {copy.key('v', window, pin)} find v({copy.node(pin)}) at={probe:.6e}")

    # edges
    for edge in edges:
        span = f"from={edge.start:.6e} to={edge.end:.6e}"
        lines.append(f".meas tran {copy.key('e', edge.number, 'in')} when v({copy.node(edge.pin)})='vdd/2' "
                     f"{sense(edge.rising)}=1 {span}")
        for pin, function in copy.outputs:
            node = copy.node(pin)
            out = sense(FUNCTIONS[function](edge.after) == 1)
            lines.append(f".meas tran {copy.key('e', edge.number, pin, 'first')} when v({node})='vdd/2' "
                         f"cross=1 {span}")
            lines.append(f".meas tran {copy.key('e', edge.number, pin, 'last')} when v({node})='vdd/2' "
                         f"{out}=last {span}")
            lines.append(f".meas tran {copy.key('e', edge.number, pin, 't20')} when v({node})='0.2*vdd' "
                         f"{out}=last {span}")
            lines.append(f".meas tran {copy.key('e', edge.number, pin, 't80')} when v({node})='0.8*vdd' "
                         f"{out}=last {span}")
    return lines


def measure_names(lines):
    return [line.split()[2].lower() for line in lines if line.startswith(".meas")]


def fill(template_path, fields):
    try:
        text = template_path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {template_path}: {error}") from error
    for name, value in fields.items():
        token = f"@{name}@"
        if token not in text:
            raise BenchError(f"{template_path.name}: field {token} missing")
        text = text.replace(token, value)
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{template_path.name}: fields left unfilled: {left}")
    return text


def corner_fields(corner):
    return {
        "PROCESS": corner.section,
        "TEMP": f"{corner.temp:g}",
        "VDD": f"{corner.vdd:g}",
        "T0": f"{T0:g}",
        "PERIOD": f"{PERIOD:g}",
        "RAMP": f"{RAMP:g}",
        "STEP": f"{STEP:g}",
    }


def walk_deck(corner, subckts, copies, edges):
    instances, measures = [], []
    for copy in copies:
        instances += copy_instances(copy)
        measures += walk_measures(copy, edges)
    fields = corner_fields(corner)
    fields.update(SUBCKTS="\n\n".join(subckts), INSTANCES="\n".join(instances),
                  MEASURES="\n".join(measures))
    return fill(WALK_DECK, fields), measure_names(measures)


def check_deck(corner, cell, edges):
    sources, instances, measures = [], [], []
    for edge in edges:
        copy = Copy(edge.number, cell.name, cell.ports, XNXO2_OUTPUTS, cell.name)
        driver_a, driver_b = f"ina_{copy.index}", f"inb_{copy.index}"
        for pin, driver in (("A", driver_a), ("B", driver_b)):
            position = POSITION[pin]
            before = "0" if edge.before[position] else "{vdd}"
            after = "0" if edge.after[position] else "{vdd}"
            sources.append(f"v{driver} {driver} 0 pwl(0 {before} {{t0}} {before} {{t0+ramp}} {after})")
        instances += copy_instances(copy, driver_a, driver_b)
        for pin, function in copy.outputs:
            node = copy.node(pin)
            out = sense(FUNCTIONS[function](edge.after) == 1)
            measures.append(f".meas tran {copy.key('dc', pin)} find v({node}) at=0")
            measures.append(f".meas tran {copy.key('tpd', pin)} trig v({copy.node(edge.pin)}) val='vdd/2' "
                            f"{sense(edge.rising)}=1 targ v({node}) val='vdd/2' {out}=1")
    fields = corner_fields(corner)
    fields.update(SUBCKTS=cell.spice(), SOURCES="\n".join(sources), INSTANCES="\n".join(instances),
                  MEASURES="\n".join(measures))
    return fill(CHECK_DECK, fields), measure_names(measures)


# -- ngspice output ------------------------------------------------------------

def parse_measures(text, expected, source="ngspice"):
    try:
        return logs.parse_log(text, expected, source, label=OWN_NAME)
    except logs.LogError as error:
        raise BenchError(str(error)) from None


# -- Figures and picks ---------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    edge: int
    input: str
    rising: bool
    pin: str
    output_rising: bool
    delay: float
    stage: float
    slew: float
    glitch: bool

    def label(self):
        arrow = lambda rising: "r" if rising else "f"
        return f"{self.input}{arrow(self.rising)}->{self.pin}{arrow(self.output_rising)}"


@dataclass
class Figures:
    label: str
    vdd: float
    levels: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)

    def lowest_high(self, pin):
        return lowest_high(self.levels[pin])

    def highest_low(self, pin):
        return highest_low(self.levels[pin])

    def levels_pass(self):
        return all(within_rail(value, expected, self.vdd)
                   for readings in self.levels.values() for expected, value in readings)

    def worst(self, pin=None):
        return worst_arc(arc for arc in self.arcs if pin in (None, arc.pin))

    def worst_stage(self, pin=None):
        return max((arc for arc in self.arcs if pin in (None, arc.pin)), key=lambda arc: arc.stage)

    def worst_slew(self, pin=None):
        return max((arc for arc in self.arcs if pin in (None, arc.pin)), key=lambda arc: arc.slew)

    def glitches(self, pin=None):
        return sum(arc.glitch for arc in self.arcs if pin in (None, arc.pin))


def lowest_high(readings):
    highs = [value for expected, value in readings if expected == 1]
    if not highs:
        raise BenchError("no high level to judge")
    return min(highs)


def highest_low(readings):
    lows = [value for expected, value in readings if expected == 0]
    if not lows:
        raise BenchError("no low level to judge")
    return max(lows)


def worst_arc(arcs):
    arcs = list(arcs)
    if not arcs:
        raise BenchError("no arc to judge")
    return max(arcs, key=lambda arc: arc.delay)


def within_rail(value, expected, vdd):
    if expected == 1:
        return value >= (1 - LEVEL_MARGIN) * vdd
    return value <= LEVEL_MARGIN * vdd


def pick_sizing(candidates):
    # candidates: (sizing, passes every corner, worst slow delay)
    eligible = [(delay, sizing.total_nm, sizing) for sizing, passes, delay in candidates if passes]
    if not eligible:
        raise BenchError("no sizing keeps X and XN within 10% of a rail at every corner")
    return min(eligible)[2]


def figures_of(copy, values, vdd, edges):
    figures = Figures(copy.label, vdd)
    for pin, function in copy.outputs:
        figures.levels[pin] = [(FUNCTIONS[function](vector), values[copy.key("v", window, pin)])
                               for window, vector, _ in level_windows(edges)]
    for edge in edges:
        start = values[copy.key("e", edge.number, "in")]
        for pin, function in copy.outputs:
            rising = FUNCTIONS[function](edge.after) == 1
            first = values[copy.key("e", edge.number, pin, "first")]
            last = values[copy.key("e", edge.number, pin, "last")]
            t20 = values[copy.key("e", edge.number, pin, "t20")]
            t80 = values[copy.key("e", edge.number, pin, "t80")]
            slew = (t80 - t20) if rising else (t20 - t80)
            if slew <= 0:
                raise BenchError(f"{copy.label} edge {edge.number} {pin}: 20-80% slew {slew:.3e} not positive")
            # stage delay counts from the driver's own input, which crosses mid-ramp
            figures.arcs.append(Arc(edge.number, edge.pin, edge.rising, pin, rising, last - start,
                                    last - (edge.start + RAMP / 2), slew, last - first > 0.1e-12))
    return figures


# -- Runs ----------------------------------------------------------------------

@dataclass
class PlainDeck:
    name: str
    body: str
    labels: dict
    where: str = ""

    def text(self):
        return self.body


class RunPool(runs.Pool):
    """The characteriser's pool, taking plain deck text and measure names."""

    def __init__(self, workers):
        super().__init__(RUNS, workers, label=OWN_NAME)

    def submit(self, name, deck, expected):
        plain = PlainDeck(name, deck, {label.lower(): label.lower() for label in expected})
        return self.executor.submit(self._values, plain)

    def _values(self, deck):
        return {label: value for label, (_, value) in self._run(deck).items()}


def kit_copy(index, name, function):
    subckt = read_subckt(kit_cdl(), name)
    outputs = [port for port in subckt.ports if port not in ("A", "B", "VDD", "VSS")]
    if len(outputs) != 1:
        raise BenchError(f"{name}: expected one output, found {outputs}")
    return Copy(index, name, subckt.ports, ((outputs[0], function),), name)


def run_sweep(pool, cell, grid, edges):
    jobs = []
    for corner in CORNERS:
        for first in range(0, len(grid), BATCH):
            batch = grid[first:first + BATCH]
            copies = [Copy(first + offset, f"{CELL}_k{first + offset}", cell.ports, XNXO2_OUTPUTS, sizing.label())
                      for offset, sizing in enumerate(batch)]
            subckts = [cell.spice(copy.subckt, sizing.widths()) for copy, sizing in zip(copies, batch)]
            deck, expected = walk_deck(corner, subckts, copies, edges)
            name = f"sweep_{corner.name}_{first // BATCH:03d}"
            jobs.append((corner, copies, batch, pool.submit(name, deck, expected)))

    figures = {}
    for corner, copies, batch, job in jobs:
        values = job.result()
        for copy, sizing in zip(copies, batch):
            figures[(sizing, corner.name)] = figures_of(copy, values, corner.vdd, edges)
    return figures


def run_verification(pool, cell, edges):
    copies = [Copy(0, CELL, cell.ports, XNXO2_OUTPUTS, CELL),
              kit_copy(1, "sg13g2_xor2_1", "xor"), kit_copy(2, "sg13g2_xnor2_1", "xnor")]
    walk_jobs, check_jobs = {}, {}
    for corner in CORNERS:
        deck, expected = walk_deck(corner, [cell.spice()], copies, edges)
        walk_jobs[corner.name] = pool.submit(f"cell_{corner.name}", deck, expected)
        deck, expected = check_deck(corner, cell, edges)
        check_jobs[corner.name] = pool.submit(f"check_{corner.name}", deck, expected)

    results, agreement = {}, {}
    for corner in CORNERS:
        values = walk_jobs[corner.name].result()
        results[corner.name] = {copy.label: figures_of(copy, values, corner.vdd, edges) for copy in copies}
        agreement[corner.name] = compare_check(corner, results[corner.name][CELL],
                                               check_jobs[corner.name].result(), edges)
    return results, agreement


def compare_check(corner, figures, values, edges):
    # single-edge delays against the walk
    worst = figures.worst()
    agreement = {"arc": worst.label(), "walk": worst.delay,
                 "single": values[f"k{worst.edge}_tpd_{worst.pin.lower()}"], "delay_gap": 0.0, "level_gap": 0.0}
    for arc in figures.arcs:
        second = values[f"k{arc.edge}_tpd_{arc.pin.lower()}"]
        gap = abs(arc.delay - second)
        if gap > max(DELAY_AGREE * abs(second), DELAY_FLOOR):
            raise BenchError(f"{corner.name} edge {arc.edge} {arc.pin}: walk delay {arc.delay * 1e12:.2f} ps "
                             f"against single-edge {second * 1e12:.2f} ps")
        agreement["delay_gap"] = max(agreement["delay_gap"], gap)

    # DC operating points against the settled levels
    windows = level_windows(edges)
    for edge in edges:
        for pin, _ in XNXO2_OUTPUTS:
            static = values[f"k{edge.number}_dc_{pin.lower()}"]
            for window, vector, _ in windows:
                if vector != edge.before:
                    continue
                value = figures.levels[pin][window][1]
                if abs(value - static) > LEVEL_AGREE:
                    raise BenchError(f"{corner.name} vector {edge.before} {pin}: settled {value:.4f} V "
                                     f"against DC {static:.4f} V")
                agreement["level_gap"] = max(agreement["level_gap"], abs(value - static))
    return agreement


# -- Report --------------------------------------------------------------------

def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines += [rule, ""]
    return "\n".join(lines)


def ps(value):
    return f"{value * 1e12:.1f}"


def volts(value):
    return f"{value:.4f}"


def report(selected, cdl_sizing, budget_nm, grid, sweep, results, agreement, elapsed, workers):
    passing = sum(all(sweep[(sizing, corner.name)].levels_pass() for corner in CORNERS) for sizing in grid)
    ranked = sorted(grid, key=lambda sizing: (sweep[(sizing, SLOW)].worst().delay, sizing.total_nm))
    lines = [f"Sweep: {len(grid)} sizings within {budget_nm / 1000:.2f} um of total width, "
             f"{passing} keep every level within {LEVEL_MARGIN:.0%} of a rail at every corner.",
             f"Selected: {selected.label()} (total {selected.total_nm / 1000:.2f} um). "
             f"Schematic: {cdl_sizing.label()}.", ""]

    rows = []
    for sizing in ranked[:8]:
        slow = sweep[(sizing, SLOW)]
        passes = all(sweep[(sizing, corner.name)].levels_pass() for corner in CORNERS)
        rows.append([f"{sizing.pass_n / 1000:.2f}", f"{sizing.pass_p / 1000:.2f}",
                     f"{sizing.inverter_n / 1000:.2f}", f"{sizing.inverter_p / 1000:.2f}",
                     f"{sizing.total_nm / 1000:.2f}", ps(slow.worst().delay), ps(slow.worst_stage().stage),
                     "yes" if passes else "no"])
    lines.append(table("Fastest sizings at slow_1p08V_125C",
                       ["pass n um", "pass p um", "inv n um", "inv p um", "total um", "worst ps", "stage ps",
                        "levels"], rows))

    by_stage = min(grid, key=lambda sizing: (sweep[(sizing, SLOW)].worst_stage().stage, sizing.total_nm))
    lines.append(f"Least worst stage delay at slow_1p08V_125C: {by_stage.label()} "
                 f"({ps(sweep[(by_stage, SLOW)].worst_stage().stage)} ps).")
    lines.append("")

    rows = []
    for corner in CORNERS:
        for label, figures in results[corner.name].items():
            for pin in figures.levels:
                rows.append([corner.name, label, pin, volts(figures.lowest_high(pin)),
                             volts(figures.highest_low(pin)), volts((1 - LEVEL_MARGIN) * corner.vdd),
                             volts(LEVEL_MARGIN * corner.vdd), "pass" if figures.levels_pass() else "FAIL"])
    lines.append(table("Settled levels (V)",
                       ["corner", "cell", "pin", "lowest high", "highest low", "high limit", "low limit",
                        "result"], rows))

    rows = []
    for corner in CORNERS:
        for label, figures in results[corner.name].items():
            for pin in figures.levels:
                worst, stage, slew = figures.worst(pin), figures.worst_stage(pin), figures.worst_slew(pin)
                rows.append([corner.name, label, pin, ps(worst.delay), worst.label(), ps(stage.stage),
                             stage.label(), ps(slew.slew), slew.label(), str(figures.glitches(pin))])
    lines.append(table("Worst pin delays, stage delays and 20-80% slews (ps)",
                       ["corner", "cell", "pin", "delay", "arc", "stage", "arc", "slew", "arc", "glitches"],
                       rows))

    rows = []
    for corner in CORNERS:
        figures = results[corner.name][CELL]
        for arc in figures.arcs:
            rows.append([corner.name, str(arc.edge), arc.label(), ps(arc.delay), ps(arc.stage), ps(arc.slew),
                         "yes" if arc.glitch else "no"])
    lines.append(table(f"Every arc of {CELL} (ps)", ["corner", "edge", "arc", "delay", "stage", "slew", "glitch"],
                       rows))

    rows = [[corner.name, agreement[corner.name]["arc"], ps(agreement[corner.name]["walk"]),
             ps(agreement[corner.name]["single"]), f"{agreement[corner.name]['delay_gap'] * 1e12:.2f}",
             f"{agreement[corner.name]['level_gap'] * 1e3:.3f}"] for corner in CORNERS]
    lines.append(table(f"Second simulation of {CELL} (single-edge deck and DC operating points)",
                       ["corner", "worst arc", "walk ps", "single ps", "largest gap ps", "largest gap mV"], rows))

    lines.append(f"Run time {elapsed:.1f} s with {workers} workers.")
    return "\n".join(lines)


def summary(selected, cdl_sizing, budget_nm, grid, sweep, results, agreement, elapsed, workers):
    def figures_json(figures):
        return {
            "levels_pass": figures.levels_pass(),
            "lowest_high": {pin: figures.lowest_high(pin) for pin in figures.levels},
            "highest_low": {pin: figures.highest_low(pin) for pin in figures.levels},
            "arcs": [dict(edge=arc.edge, arc=arc.label(), delay=arc.delay, stage=arc.stage, slew=arc.slew,
                          glitch=arc.glitch)
                     for arc in figures.arcs],
        }

    return {
        "budget_um": budget_nm / 1000,
        "selected": vars(selected) | {"total_nm": selected.total_nm},
        "schematic": vars(cdl_sizing) | {"total_nm": cdl_sizing.total_nm},
        "sweep": [vars(sizing) | {corner.name: figures_json(sweep[(sizing, corner.name)]) for corner in CORNERS}
                  for sizing in grid],
        "verification": {corner: {label: figures_json(figures) for label, figures in cells.items()}
                         for corner, cells in results.items()},
        "second_simulation": agreement,
        "elapsed_s": elapsed,
        "workers": workers,
    }


# -- Main ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Width sweep of zc_xnxo2_1 over three corners.")
    parser.add_argument("-j", "--workers", type=int, default=os.cpu_count() or 1,
                        help="parallel ngspice runs, one run folder each (default: the number of cores)")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("workers must be at least 1")

    began = time.monotonic()
    try:
        cell = read_subckt(CELL_CDL, CELL)
        cdl_sizing = sizing_of(cell)
        budget_nm = read_subckt(kit_cdl(), "sg13g2_xor2_1").total_width_nm
        edges = walk_edges()
        grid = sweep_grid(budget_nm)

        pool = RunPool(arguments.workers)
        try:
            sweep = run_sweep(pool, cell, grid, edges)
            results, agreement = run_verification(pool, cell, edges)
        finally:
            pool.close()

        selected = pick_sizing([(sizing, all(sweep[(sizing, corner.name)].levels_pass() for corner in CORNERS),
                                 sweep[(sizing, SLOW)].worst().delay) for sizing in grid])
    except (BenchError, runs.RunError) as error:
        print(f"size_xnxo2: FAILED: {error}", file=sys.stderr)
        return 1

    elapsed = time.monotonic() - began
    print(report(selected, cdl_sizing, budget_nm, grid, sweep, results, agreement, elapsed, arguments.workers))
    (RUNS / "summary.json").write_text(json.dumps(
        summary(selected, cdl_sizing, budget_nm, grid, sweep, results, agreement, elapsed, arguments.workers), indent=1))

    failures = []
    if selected != cdl_sizing:
        failures.append(f"the schematic ({cdl_sizing.label()}) is not the selected sizing ({selected.label()})")
    for corner in CORNERS:
        if not results[corner.name][CELL].levels_pass():
            failures.append(f"{CELL} misses the {LEVEL_MARGIN:.0%} level limit at {corner.name}")
    for failure in failures:
        print(f"size_xnxo2: FAILED: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
