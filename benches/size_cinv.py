#!/usr/bin/env python3
# =============================================================================
# benches/size_cinv.py  inner inverter sweep of zc_cinv_2
# =============================================================================

import argparse
import json
import re
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from zc.char import logs, runs  # noqa: E402
from zc.char.decks import Deck  # noqa: E402

CELL = "zc_cinv_2"
BIT = "zc_fa20c_1"
CELL_CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
BIT_CDL = ROOT / "cells" / BIT / f"{BIT}.cdl"
RUNS = ROOT / "build" / "size_cinv"
EXTRACTED_RUNS = ROOT / "build" / "size_cinv_extracted"
LABEL = r"sc_[a-z0-9_]+"


class BenchError(Exception):
    pass


# -- Corners -------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = (
    Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0),
    Corner("slow_1p08V_m40C", "mos_ss", 1.08, -40.0),
)

# The extracted cell is also run at the corner where the former cell was found
# wanting, and at both ends of the input ramps.
EXTRACTED_CORNERS = (Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0), *CORNERS)
EXTRACTED_RAMPS_NS = (0.02, 2.5)
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"

# -- Bench values --------------------------------------------------------------

BITS           = 4
S_NET_F        = 3e-15
CARRY_NODE_F   = 1e-15
COUT_LOAD_F    = 5e-15
LIGHT_F        = 1e-15       # least load of either output
HEAVY_F        = 600e-15     # max_capacitance of either output
START_NS       = 1.0
WINDOW_NS      = 16.0
RAMP_NS        = 0.1
MAX_STEP_NS    = 0.01
PROBE_NS       = 0.01

SETTLED        = 0.10        # every probed level within 10% of its rail
SLEW_LOW       = 0.2
SLEW_HIGH      = 0.8
SHIFT_SHARE    = 0.05        # the other output's load may move a figure by 5%
SHIFT_PS       = 2.0         # or by 2 ps, whichever is larger

# Diffusion of the kit's schematic cells (sg13g2_inv_1 and _2): 0.34 um at an
# outer column, 0.38 um at a column shared by two fingers
OUTER_UM  = 0.34
SHARED_UM = 0.38

# Both output inverters are the devices of sg13g2_inv_2.
OUTPUT_N_UM = 1.48
OUTPUT_P_UM = 2.24

# The tallest single finger that the cell's rows hold (zc/pcells/cinv.py)
ROW_N_UM = 0.74
ROW_P_UM = 1.12


# -- Schematics ----------------------------------------------------------------

DEVICE_LINE = re.compile(r"^(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$",
                         re.IGNORECASE)
WIDTH_FIELD = re.compile(r"\bw=([0-9.]+)(n|u)\b", re.IGNORECASE)
LENGTH_FIELD = re.compile(r"\bl=(130(\.0*)?n|0?\.13(0*)?u)(\s|$)", re.IGNORECASE)
FINGERS_FIELD = re.compile(r"\bng=(\d+)\b", re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_um: float
    fingers: int

    def spice(self, width_um=None):
        width = self.width_um if width_um is None else width_um
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={width:.3f}u l=0.13u ng={self.fingers} {diffusion(width, self.fingers)} m=1")


def diffusion(width_um, fingers):
    """AD, AS, PD and PS by the kit's schematic rule, drain inside for two fingers."""
    finger = width_um / fingers
    if fingers == 1:
        drain = source = (finger * OUTER_UM, 2 * (finger + OUTER_UM))
    elif fingers == 2:
        drain = (finger * SHARED_UM, 2 * (finger + SHARED_UM))
        source = (2 * finger * OUTER_UM, 4 * (finger + OUTER_UM))
    else:
        raise BenchError(f"{fingers} fingers: only one or two are estimated")
    return (f"ad={drain[0] * 1e-12:.4e} as={source[0] * 1e-12:.4e} "
            f"pd={drain[1] * 1e-6:.4e} ps={source[1] * 1e-6:.4e}")


def read_cdl(path, name):
    """Ports and devices of one CDL subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None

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
            width = WIDTH_FIELD.search(line)
            fingers = FINGERS_FIELD.search(line)
            if not (match and width and fingers and LENGTH_FIELD.search(line)):
                raise BenchError(f"{path}: device line not understood in {name}: {line.strip()}")
            scale = 1e-3 if width.group(2).lower() == "n" else 1.0
            device, drain, gate, source, bulk, model = match.groups()[:6]
            devices.append(Device(device.upper(), drain, gate, source, bulk, model.lower(),
                                  round(float(width.group(1)) * scale, 4), int(fingers.group(1))))

    if ports is None:
        raise BenchError(f"{path}: no subcircuit {name}")
    if not devices:
        raise BenchError(f"{path}: subcircuit {name} holds no device")
    return ports, tuple(devices)


def subckt(name, ports, devices, widths=None):
    widths = widths or {}
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [device.spice(widths.get(device.name)) for device in devices]
    lines.append(".ends")
    return "\n".join(lines)


# -- Sizings -------------------------------------------------------------------
# (nMOS, pMOS, input, output, fingers) of each inverter: MN0 and MP0 drive COUT
# from CIN_N, MN1 and MP1 the inner node CIN from CIN_N, MN2 and MP2 COUT_N
# from CIN.

INVERTERS = (("MN0", "MP0", "CIN_N", "COUT", 2),
             ("MN1", "MP1", "CIN_N", "CIN", 1),
             ("MN2", "MP2", "CIN", "COUT_N", 2))
OUTPUTS = ("MN0", "MP0", "MN2", "MP2")


@dataclass(frozen=True)
class Sizing:
    inner_n: float
    inner_p: float

    @property
    def total_um(self):
        return round(self.inner_n + self.inner_p, 4)

    @property
    def fits_row(self):
        return self.inner_n <= ROW_N_UM + 1e-9 and self.inner_p <= ROW_P_UM + 1e-9

    def widths(self):
        return {"MN1": self.inner_n, "MP1": self.inner_p}

    def label(self):
        return f"{self.inner_n:.2f}/{self.inner_p:.2f}"


SIZINGS = (
    Sizing(0.42, 0.64),
    Sizing(0.55, 0.84),
    Sizing(0.64, 1.00),
    Sizing(0.74, 1.12),
    Sizing(0.90, 1.36),
    Sizing(1.10, 1.68),
)


def sizing_of(devices):
    """The inner inverter of a zc_cinv_2 schematic, whose outputs must be the kit's drive 2."""
    found = {device.name: device for device in devices}
    expected = {name for inverter in INVERTERS for name in inverter[:2]}
    if set(found) != expected:
        raise BenchError(f"{CELL}: devices {sorted(found)} are not {sorted(expected)}")
    for n_name, p_name, input_net, output_net, fingers in INVERTERS:
        for name, model, rail in ((n_name, "sg13_lv_nmos", "VSS"), (p_name, "sg13_lv_pmos", "VDD")):
            device = found[name]
            terminals = (device.model, device.gate, device.drain, device.source, device.bulk)
            if terminals != (model, input_net, output_net, rail, rail):
                raise BenchError(f"{CELL}: {name} is not the {model} of the inverter "
                                 f"from {input_net} to {output_net}")
            if device.fingers != fingers:
                raise BenchError(f"{CELL}: {name} has {device.fingers} fingers, not {fingers}")
    for name in OUTPUTS:
        width = OUTPUT_N_UM if name.startswith("MN") else OUTPUT_P_UM
        if abs(found[name].width_um - width) > 1e-9:
            raise BenchError(f"{CELL}: {name} is {found[name].width_um} um wide, not the {width} um of drive 2")
    return Sizing(found["MN1"].width_um, found["MP1"].width_um)


# -- Copies --------------------------------------------------------------------
# A copy's CIN_N is driven either by a kit inverter of its own or by a straight
# ramp, the drive of the characteriser and of signoff's arcs check. A COUT_N
# load of None is the chain: four propagating bits and the next repeater.

@dataclass(frozen=True)
class Copy:
    name: str
    driver: str
    cout_f: float
    cout_n_f: float | None
    outputs: tuple


COPIES = (
    Copy("chain",         "kit",  LIGHT_F,     None,    ("chain", "cout_n", "cin_n")),
    Copy("chain_heavy",   "kit",  HEAVY_F,     None,    ("cout_n", "cin_n")),
    Copy("cout",          "kit",  COUT_LOAD_F, LIGHT_F, ("cout", "cin_n")),
    Copy("cout_heavy",    "kit",  COUT_LOAD_F, HEAVY_F, ("cout", "cin_n")),
    Copy("light",         "ramp", LIGHT_F,     LIGHT_F, ("cout", "cout_n")),
    Copy("cout_loaded",   "ramp", HEAVY_F,     LIGHT_F, ("cout_n",)),
    Copy("cout_n_loaded", "ramp", LIGHT_F,     HEAVY_F, ("cout",)),
)
RAMP_COPIES = tuple(copy for copy in COPIES if copy.driver == "ramp")

# (output, copy with the other output light, copy with it at max_capacitance).
# Only the ramp pairs are judged: behind a kit inverter the other output's
# load also changes the Miller charge of MN0 and MP0, and with it CIN_N's edge.
JUDGED = (
    ("cout_n", "light", "cout_loaded"),
    ("cout", "light", "cout_n_loaded"),
)
SHOWN = (
    ("cout_n", "chain", "chain_heavy"),
    ("cout", "cout", "cout_heavy"),
    ("cin_n", "chain", "chain_heavy"),
    ("cin_n", "cout", "cout_heavy"),
)

EDGES = ("rise", "fall")
KINDS = ("delay", "slew")


def measured(output, kind):
    # the chain end is timed only, and CIN_N itself has a slew only
    return not ((output == "chain" and kind == "slew") or (output == "cin_n" and kind == "delay"))


def keys(copies=COPIES):
    """Every (kind, copy, output, edge) that a run of these copies gives."""
    return tuple((kind, copy.name, output, edge) for copy in copies for output in copy.outputs
                 for kind in KINDS if measured(output, kind) for edge in EDGES)


# -- Deck ----------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def edges():
    """Times in ns at which the driver's input ramps start, CIN_N rising then falling."""
    return START_NS, START_NS + WINDOW_NS


def probes():
    # (time in ns, CIN_N high) just before each edge and at the end
    rise, fall = edges()
    return ((rise - PROBE_NS, 0), (fall - PROBE_NS, 1), (fall + WINDOW_NS - PROBE_NS, 0))


def nodes(copy):
    suffix = f"_{copy.name}"
    return {"cin_n": "ramp" if copy.driver == "ramp" else f"cin{suffix}", "cout": f"cout{suffix}",
            "cout_n": f"c0{suffix}", "chain": f"c{BITS}{suffix}"}


def copy_lines(copy, cell):
    node = nodes(copy)
    suffix = f"_{copy.name}"
    lines = []
    if copy.driver == "kit":
        lines += [f"xdrive{suffix} {node['cin_n']} in vdd 0 sg13g2_inv_1",
                  f"ccin{suffix} {node['cin_n']} 0 {CARRY_NODE_F:.3e}"]
    lines += [
        f"xcinv{suffix} {node['cin_n']} {node['cout']} {node['cout_n']} vdd 0 {cell}",
        f"ccout{suffix} {node['cout']} 0 {copy.cout_f:.3e}",
    ]
    if copy.cout_n_f is not None:
        lines.append(f"ccout_n{suffix} {node['cout_n']} 0 {copy.cout_n_f:.3e}")
        return lines

    lines.append(f"cc0{suffix} {node['cout_n']} 0 {CARRY_NODE_F:.3e}")
    for index in range(1, BITS + 1):
        carry_in, carry, total = f"c{index - 1}{suffix}", f"c{index}{suffix}", f"s{index}{suffix}"
        lines += [
            f"xbit{index}{suffix} vdd 0 {carry_in} {total} {carry} vdd 0 bit",
            f"cc{index}{suffix} {carry} 0 {CARRY_NODE_F:.3e}",
            f"cs{index}{suffix} {total} 0 {S_NET_F:.3e}",
            f"xflop{index}{suffix} q{index}{suffix} 0 {total} vdd vdd 0 sg13g2_dfrbpq_1",
        ]
    lines.append(f"xnext{suffix} {node['chain']} next{suffix} next_n{suffix} vdd 0 cinv_load")
    return lines


def input_edge(output, edge):
    # COUT falls when CIN_N rises; the chain and COUT_N follow CIN_N
    if output != "cout":
        return edge
    return "fall" if edge == "rise" else "rise"


def start(name, title, corner):
    run = Deck(name, title)
    run.lines += [
        "* =============================================================================",
        f"* {name}.sp  written by benches/size_cinv.py",
        "* =============================================================================",
        "",
        f".lib cornerMOSlv.lib {corner.section}",
        ".include sg13g2_stdcell.spice",
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)}",
        "",
    ]
    return run


def finish(run, copies, cell, ramp_ns):
    """Sources, copies, measures and levels of one run."""
    rise, fall = edges()
    run.lines.append("vsupply vdd 0 {vdd}")
    if any(copy.driver == "kit" for copy in copies):
        # the kit inverters turn the falling then rising ramp into CIN_N rising then falling
        run.lines.append(f"vin in 0 pwl(0 {{vdd}} {number(rise)}n {{vdd}} {number(rise + ramp_ns)}n 0 "
                         f"{number(fall)}n 0 {number(fall + ramp_ns)}n {{vdd}})")
    if any(copy.driver == "ramp" for copy in copies):
        run.lines.append(f"vramp ramp 0 pwl(0 0 {number(rise)}n 0 {number(rise + ramp_ns)}n {{vdd}} "
                         f"{number(fall)}n {{vdd}} {number(fall + ramp_ns)}n 0)")
    for copy in copies:
        load = "the chain" if copy.cout_n_f is None else f"{copy.cout_n_f * 1e15:g} fF"
        driver = "a kit inverter" if copy.driver == "kit" else "the ramp"
        run.lines += ["", f"* {copy.name}: CIN_N from {driver}, COUT {copy.cout_f * 1e15:g} fF, COUT_N {load}"]
        run.lines += copy_lines(copy, cell)
    end = fall + WINDOW_NS
    run.lines += ["", f".tran {number(MAX_STEP_NS)}n {number(end)}n 0 {number(MAX_STEP_NS)}n", ""]

    half = "val='vdd/2'"
    by_name = {copy.name: copy for copy in copies}
    for kind, copy_name, output, edge in keys(copies):
        node = nodes(by_name[copy_name])
        if kind == "delay":
            body = (f"trig v({node['cin_n']}) {half} {input_edge(output, edge)}=1 "
                    f"targ v({node[output]}) {half} {edge}=1")
        else:
            first, last = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
            body = (f"trig v({node[output]}) val='{first}*vdd' {edge}=1 "
                    f"targ v({node[output]}) val='{last}*vdd' {edge}=1")
        run.measure("tran", f"sc_{kind}_{copy_name}_{output}_{edge}", body, (kind, copy_name, output, edge))

    for index, (time_ns, high) in enumerate(probes()):
        for copy in copies:
            node = nodes(copy)
            for output in settled_outputs(copy):
                level = 1 - high if output == "cout" else high
                run.measure("tran", f"sc_level_{index}_{copy.name}_{output}",
                            f"find v({node[output]}) at={number(time_ns)}n",
                            ("level", copy.name, output, level))

    # The batch analysis runs after this block, so the thread count holds for it.
    run.lines += ["", ".control", "set num_threads=1", ".endc"]
    return run


def settled_outputs(copy):
    return ("cout", "cout_n") + (("chain",) if copy.cout_n_f is None else ())


def deck(corner, sizing, cell, bit):
    """One run of the sweep: every copy of one sizing at one corner."""
    cell_ports, cell_devices = cell
    bit_ports, bit_devices = bit
    if cell_ports != ("CIN_N", "COUT", "COUT_N", "VDD", "VSS"):
        raise BenchError(f"{CELL}: ports {' '.join(cell_ports)} are not CIN_N COUT COUT_N VDD VSS")
    if bit_ports != ("A", "B", "CIN_N", "S", "COUT_N", "VDD", "VSS"):
        raise BenchError(f"{BIT}: ports {' '.join(bit_ports)} are not A B CIN_N S COUT_N VDD VSS")

    name = f"cinv_{corner.name}_{sizing.label().replace('/', '_').replace('.', 'p')}"
    run = start(name, f"zc_cinv_2 inner inverter {sizing.label()}, {len(COPIES)} copies, {corner.name}", corner)
    run.lines += [
        subckt("cinv_swept", cell_ports, cell_devices, sizing.widths()),
        "",
        subckt("cinv_load", cell_ports, cell_devices),
        "",
        subckt("bit", bit_ports, bit_devices),
        "",
    ]
    return finish(run, COPIES, "cinv_swept", RAMP_NS)


def extracted_deck(corner, ramp_ns, netlist):
    """One run of the extracted cell: the ramp copies at one corner and ramp."""
    name = f"cinv_extracted_{corner.name}_{number(ramp_ns * 1000)}ps"
    run = start(name, f"zc_cinv_2 extracted, ramp of {number(ramp_ns * 1000)} ps, {corner.name}", corner)
    run.lines += [f".include {Path(netlist).resolve()}", ""]
    return finish(run, RAMP_COPIES, CELL, ramp_ns)


# -- Reading a run -------------------------------------------------------------

def level_count(copies=COPIES):
    return len(probes()) * sum(len(settled_outputs(copy)) for copy in copies)


def figures(values, vdd, where, copies=COPIES):
    """Delays and slews in ps by (kind, copy, output, edge), every level settled."""
    found, levels = {}, 0
    for label, (meaning, value) in sorted(values.items()):
        kind, copy, output, detail = meaning
        if kind == "level":
            low, high = SETTLED * vdd, (1 - SETTLED) * vdd
            if (detail and value < high) or (not detail and value > low):
                state = "high" if detail else "low"
                raise BenchError(f"{where}: {label} = {value:.4f} V is not settled {state}")
            levels += 1
        elif kind in KINDS:
            if not value > 0:
                raise BenchError(f"{where}: {label} = {value:.4g} s is not a {kind}")
            found[(kind, copy, output, detail)] = value * 1e12
    missing = [key for key in keys(copies) if key not in found]
    if missing or levels != level_count(copies):
        raise BenchError(f"{where}: figures {missing[:2]} or levels missing")
    return found


def read_log(text, run, vdd, where, copies=COPIES):
    try:
        values = logs.parse_log(text, run.labels, where, label=LABEL)
    except logs.LogError as error:
        raise BenchError(str(error)) from None
    return figures({label: (run.labels[label], value) for label, value in values.items()}, vdd, where, copies)


# -- Independence of the outputs -----------------------------------------------

def allowed(reference):
    return max(SHIFT_SHARE * reference, SHIFT_PS)


def shifts(found, pairs=JUDGED):
    """(kind, output, edge, light copy, loaded copy, light value, loaded value, passes) of one run."""
    rows = []
    for output, light, loaded in pairs:
        for kind in KINDS:
            if not measured(output, kind):
                continue
            for edge in EDGES:
                if (kind, light, output, edge) not in found or (kind, loaded, output, edge) not in found:
                    raise BenchError(f"no {kind} of {output} {edge} in the {light} or {loaded} copy")
                reference = found[(kind, light, output, edge)]
                value = found[(kind, loaded, output, edge)]
                passes = abs(value - reference) <= allowed(reference) + 1e-9
                rows.append((kind, output, edge, light, loaded, reference, value, passes))
    return rows


def failures(places):
    """Every judged shift beyond its limit; places maps a run's name to its figures."""
    return [(place, row) for place, found in places.items() for row in shifts(found) if not row[-1]]


# -- Choice --------------------------------------------------------------------
# Of the inner inverters that fit one finger of the row, the one with the least
# worst stage delay (CIN_N to COUT_N in the chain copy, both edges, both
# corners) is chosen, and a tie goes to the smaller. Every size that fits
# leaves the cell at seven sites, so a larger one costs CIN_N's load alone.

STAGE = ("delay", "chain", "cout_n")


def worst(results, sizing, kind, copy, output):
    """Largest figure over both edges and every corner, with its place."""
    found = None
    for corner, figures_of_run in results[sizing].items():
        for edge in EDGES:
            value = figures_of_run.get((kind, copy, output, edge))
            if value is not None and (found is None or value > found[0]):
                found = (value, corner, edge)
    if found is None:
        raise BenchError(f"no {kind} of {output} in the {copy} copy of {sizing.label()}")
    return found


def choose(results):
    """Of the inner inverters that fit one finger of the row, the one with the least worst stage."""
    fitting = [sizing for sizing in results if sizing.fits_row]
    if not fitting:
        raise BenchError("no swept inner inverter fits one finger of the row")
    return min(fitting, key=lambda sizing: (worst(results, sizing, *STAGE)[0], sizing.total_um))


# -- Report --------------------------------------------------------------------

COLUMNS = (("chain", "chain", "delay"), ("chain", "cout_n", "delay"), ("chain_heavy", "cout_n", "delay"),
           ("cout", "cout", "delay"), ("cout_heavy", "cout", "delay"))


def table(results, schematic, chosen):
    head = f"{'inner n/p':>11} {'CIN_N um':>8} {'fits':>4} {'corner':>16}"
    head += "".join(f" {copy + ' ' + output + ' ' + edge:>24}" for copy, output, _ in COLUMNS for edge in EDGES)
    lines = [head]
    for sizing in results:
        gate = OUTPUT_N_UM + OUTPUT_P_UM + sizing.total_um
        for corner in CORNERS:
            found = results[sizing][corner.name]
            lines.append(f"{sizing.label():>11} {gate:8.2f} {'yes' if sizing.fits_row else 'no':>4} "
                         f"{corner.name:>16}"
                         + "".join(f" {found[(kind, copy, output, edge)]:24.1f}"
                                   for copy, output, kind in COLUMNS for edge in EDGES))
        stage = worst(results, sizing, *STAGE)
        chain = worst(results, sizing, "delay", "chain", "chain")
        mark = (" schematic" if sizing == schematic else "") + (" chosen" if sizing == chosen else "")
        lines.append(f"{'':>42} worst stage {stage[0]:.1f} ps ({stage[2]}, {stage[1]}), "
                     f"worst chain {chain[0]:.1f} ps ({chain[2]}, {chain[1]}){mark}")
    return "\n".join(lines)


def shift_table(places, shown=True):
    lines = [f"{'run':>32} {'figure':>34} {'other light':>12} {'other 600 fF':>12} {'shift':>8} {'limit':>8}"]
    for place, found in places.items():
        rows = [(row, True) for row in shifts(found)]
        rows += [(row, False) for row in shifts(found, SHOWN)] if shown else []
        for (kind, output, edge, light, loaded, reference, value, passes), judged in rows:
            figure = f"{output} {kind} {edge} ({light})"
            verdict = ("" if passes else "  BEYOND") if judged else "  shown"
            lines.append(f"{place:>32} {figure:>34} {reference:12.1f} {value:12.1f} "
                         f"{value - reference:8.2f} {allowed(reference):8.2f}{verdict}")
    return "\n".join(lines)


def report_failures(places):
    for place, (kind, output, edge, light, loaded, reference, value, _) in failures(places):
        print(f"size_cinv: FAILED: {place}: {output} {kind} {edge} moves from {reference:.1f} ps ({light}) "
              f"to {value:.1f} ps ({loaded}), beyond {allowed(reference):.1f} ps", file=sys.stderr)
    return 1 if failures(places) else 0


# -- Runs ----------------------------------------------------------------------

def sweep(workers):
    cell = read_cdl(CELL_CDL, CELL)
    bit = read_cdl(BIT_CDL, BIT)
    schematic = sizing_of(cell[1])
    sizings = SIZINGS if schematic in SIZINGS else (schematic, *SIZINGS)

    pool = runs.Pool(RUNS, workers, label=LABEL)
    try:
        pending = []
        for sizing in sizings:
            for corner in CORNERS:
                run = deck(corner, sizing, cell, bit)
                pending.append((sizing, corner, run, pool.submit(run)))
        results = {sizing: {} for sizing in sizings}
        for sizing, corner, run, future in pending:
            results[sizing][corner.name] = figures(future.result(), corner.vdd, run.where)
    finally:
        pool.close()
    return schematic, results


def extracted(workers, netlist=EXTRACTED):
    if not Path(netlist).is_file():
        raise BenchError(f"no extracted netlist at {netlist}: run make extract first")
    pool = runs.Pool(EXTRACTED_RUNS, workers, label=LABEL)
    try:
        pending = []
        for corner in EXTRACTED_CORNERS:
            for ramp_ns in EXTRACTED_RAMPS_NS:
                run = extracted_deck(corner, ramp_ns, netlist)
                pending.append((f"{corner.name}, {number(ramp_ns * 1000)} ps", corner, run, pool.submit(run)))
        return {place: figures(future.result(), corner.vdd, run.where, RAMP_COPIES)
                for place, corner, run, future in pending}
    finally:
        pool.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Inner inverter sweep of zc_cinv_2 on a carry chain.")
    parser.add_argument("-j", "--workers", type=int, default=2, help="parallel ngspice runs (default 2)")
    parser.add_argument("--extracted", action="store_true",
                        help="judge the outputs' independence on build/extracted/zc_cinv_2.spice instead")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("workers must be at least 1")

    began = time.monotonic()
    try:
        if arguments.extracted:
            places = extracted(arguments.workers)
        else:
            schematic, results = sweep(arguments.workers)
            chosen = choose(results)
    except (BenchError, runs.RunError) as error:
        print(f"size_cinv: FAILED: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - began

    if arguments.extracted:
        print(shift_table(places, shown=False))
        print(f"{len(places)} runs on {arguments.workers} workers, {elapsed:.0f} s")
        return report_failures(places)

    places = {f"{sizing.label()}, {corner}": found
              for sizing, by_corner in results.items() for corner, found in by_corner.items()}
    print(table(results, schematic, chosen))
    print()
    print(shift_table(places))
    print(f"{len(places)} runs on {arguments.workers} workers, {elapsed:.0f} s")
    summary = {
        "schematic": asdict(schematic),
        "chosen": asdict(chosen),
        "runs": [{"sizing": asdict(sizing), "corner": corner,
                  "figures_ps": {"_".join(key): round(value, 2) for key, value in found.items()}}
                 for sizing, by_corner in results.items() for corner, found in by_corner.items()],
        "seconds": round(elapsed, 1),
    }
    (RUNS / "summary.json").write_text(json.dumps(summary, indent=1))

    status = report_failures(places)
    if chosen != schematic:
        print(f"size_cinv: FAILED: the schematic ({schematic.label()}) is not the chosen inner inverter "
              f"({chosen.label()})", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
