#!/usr/bin/env python3
# =============================================================================
# benches/size_cinv.py  sizing sweep of zc_cinv_2 on a carry chain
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

# -- Bench values --------------------------------------------------------------

BITS           = 4
S_NET_F        = 3e-15
CARRY_NODE_F   = 1e-15
COUT_LOAD_F    = 5e-15
START_NS       = 1.0
WINDOW_NS      = 4.0
RAMP_NS        = 0.1
MAX_STEP_NS    = 0.01
PROBE_NS       = 0.01

SETTLED        = 0.10       # every probed level within 10% of its rail
GAIN           = 0.05       # a sizing replaces the schematic only 5% faster

# Diffusion of the kit's schematic cells (sg13g2_inv_1 and _2): 0.34 um at an
# outer column, 0.38 um at a column shared by two fingers
OUTER_UM  = 0.34
SHARED_UM = 0.38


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
# MN0 and MP0 drive COUT from CIN_N, MN1 and MP1 drive COUT_N from COUT.

INVERTERS = (("MN0", "MP0", "CIN_N", "COUT"), ("MN1", "MP1", "COUT", "COUT_N"))


@dataclass(frozen=True)
class Sizing:
    first_n: float
    first_p: float
    second_n: float
    second_p: float

    @property
    def total_um(self):
        return round(self.first_n + self.first_p + self.second_n + self.second_p, 4)

    def widths(self):
        return {"MN0": self.first_n, "MP0": self.first_p, "MN1": self.second_n, "MP1": self.second_p}

    def label(self):
        return (f"{self.first_n:.2f}/{self.first_p:.2f} "
                f"{self.second_n:.2f}/{self.second_p:.2f}")


SIZINGS = (
    Sizing(1.48, 2.24, 1.48, 2.24),
    Sizing(0.74, 1.12, 1.48, 2.24),
    Sizing(1.10, 1.68, 1.48, 2.24),
    Sizing(1.10, 2.24, 1.48, 2.24),
    Sizing(1.48, 1.68, 1.48, 2.24),
    Sizing(1.48, 2.24, 1.10, 2.24),
    Sizing(1.48, 2.24, 1.48, 1.68),
)


def sizing_of(devices):
    """The sizing a zc_cinv_2 schematic holds, which must be two inverters of two fingers."""
    found = {device.name: device for device in devices}
    expected = {name for pair in INVERTERS for name in pair[:2]}
    if set(found) != expected:
        raise BenchError(f"{CELL}: devices {sorted(found)} are not {sorted(expected)}")
    for n_name, p_name, input_net, output_net in INVERTERS:
        for name, model, rail in ((n_name, "sg13_lv_nmos", "VSS"), (p_name, "sg13_lv_pmos", "VDD")):
            device = found[name]
            terminals = (device.model, device.gate, device.drain, device.source, device.bulk)
            if terminals != (model, input_net, output_net, rail, rail):
                raise BenchError(f"{CELL}: {name} is not the {model} of the inverter "
                                 f"from {input_net} to {output_net}")
            if device.fingers != 2:
                raise BenchError(f"{CELL}: {name} has {device.fingers} fingers, not 2")
    widths = {name: device.width_um for name, device in found.items()}
    return Sizing(widths["MN0"], widths["MP0"], widths["MN1"], widths["MP1"])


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


def deck(corner, sizing, cell, bit):
    """One run: the chain copy and the COUT copy of one sizing at one corner."""
    cell_ports, cell_devices = cell
    bit_ports, bit_devices = bit
    if cell_ports != ("CIN_N", "COUT", "COUT_N", "VDD", "VSS"):
        raise BenchError(f"{CELL}: ports {' '.join(cell_ports)} are not CIN_N COUT COUT_N VDD VSS")
    if bit_ports != ("A", "B", "CIN_N", "S", "COUT_N", "VDD", "VSS"):
        raise BenchError(f"{BIT}: ports {' '.join(bit_ports)} are not A B CIN_N S COUT_N VDD VSS")

    name = f"cinv_{corner.name}_{sizing.label().replace('/', '_').replace(' ', '_').replace('.', 'p')}"
    rise, fall = edges()
    end = fall + WINDOW_NS
    run = Deck(name, f"zc_cinv_2 sizing {sizing.label()} on {BITS} propagating bits, {corner.name}")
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
        subckt("cinv_swept", cell_ports, cell_devices, sizing.widths()),
        "",
        subckt("cinv_load", cell_ports, cell_devices),
        "",
        subckt("bit", bit_ports, bit_devices),
        "",
        "vsupply vdd 0 {vdd}",
        # the kit inverters turn the falling then rising ramp into CIN_N rising then falling
        f"vin in 0 pwl(0 {{vdd}} {number(rise)}n {{vdd}} {number(rise + RAMP_NS)}n 0 "
        f"{number(fall)}n 0 {number(fall + RAMP_NS)}n {{vdd}})",
        "",
        "* chain copy: COUT open, COUT_N into four bits and the next repeater",
        "xdrive cin in vdd 0 sg13g2_inv_1",
        "xcinv cin cout c0 vdd 0 cinv_swept",
        f"ccin cin 0 {CARRY_NODE_F:.3e}",
        f"cc0 c0 0 {CARRY_NODE_F:.3e}",
    ]
    for index in range(1, BITS + 1):
        run.lines += [
            f"xbit{index} vdd 0 c{index - 1} s{index} c{index} vdd 0 bit",
            f"cc{index} c{index} 0 {CARRY_NODE_F:.3e}",
            f"cs{index} s{index} 0 {S_NET_F:.3e}",
            f"xflop{index} q{index} 0 s{index} vdd vdd 0 sg13g2_dfrbpq_1",
        ]
    run.lines += [
        f"xnext c{BITS} next next_n vdd 0 cinv_load",
        "",
        "* COUT copy: COUT into 5 fF, COUT_N open",
        "xdrive_out cin_out in vdd 0 sg13g2_inv_1",
        "xcinv_out cin_out cout_out cout_n_out vdd 0 cinv_swept",
        f"ccin_out cin_out 0 {CARRY_NODE_F:.3e}",
        f"cout_load cout_out 0 {COUT_LOAD_F:.3e}",
        "",
        f".tran {number(MAX_STEP_NS)}n {number(end)}n 0 {number(MAX_STEP_NS)}n",
        "",
    ]

    last = f"c{BITS}"
    half = "val='vdd/2'"
    run.measure("tran", "sc_chain_rise", f"trig v(cin) {half} rise=1 targ v({last}) {half} rise=1",
                ("delay", "chain", "rise"))
    run.measure("tran", "sc_chain_fall", f"trig v(cin) {half} fall=1 targ v({last}) {half} fall=1",
                ("delay", "chain", "fall"))
    run.measure("tran", "sc_stage_rise", f"trig v(cin) {half} rise=1 targ v(c0) {half} rise=1",
                ("delay", "stage", "rise"))
    run.measure("tran", "sc_stage_fall", f"trig v(cin) {half} fall=1 targ v(c0) {half} fall=1",
                ("delay", "stage", "fall"))
    run.measure("tran", "sc_cout_fall", f"trig v(cin_out) {half} rise=1 targ v(cout_out) {half} fall=1",
                ("delay", "cout", "fall"))
    run.measure("tran", "sc_cout_rise", f"trig v(cin_out) {half} fall=1 targ v(cout_out) {half} rise=1",
                ("delay", "cout", "rise"))
    for index, (time_ns, high) in enumerate(probes()):
        run.measure("tran", f"sc_level_{index}_chain", f"find v({last}) at={number(time_ns)}n",
                    ("level", "chain", high))
        run.measure("tran", f"sc_level_{index}_cout", f"find v(cout_out) at={number(time_ns)}n",
                    ("level", "cout", 1 - high))

    # The batch analysis runs after this block, so the thread count holds for it.
    run.lines += ["", ".control", "set num_threads=1", ".endc"]
    return run


# -- Reading a run -------------------------------------------------------------

DELAYS = (("chain", "rise"), ("chain", "fall"), ("stage", "rise"), ("stage", "fall"),
          ("cout", "rise"), ("cout", "fall"))


def figures(values, vdd, where):
    """Delays in ps by (copy, edge) from a run's labelled values, every level settled."""
    delays, levels = {}, 0
    for label, (meaning, value) in sorted(values.items()):
        kind, copy, detail = meaning
        if kind == "level":
            low, high = SETTLED * vdd, (1 - SETTLED) * vdd
            if (detail and value < high) or (not detail and value > low):
                state = "high" if detail else "low"
                raise BenchError(f"{where}: {label} = {value:.4f} V is not settled {state}")
            levels += 1
        elif kind == "delay":
            if not value > 0:
                raise BenchError(f"{where}: {label} = {value:.4g} s is not a delay")
            delays[(copy, detail)] = value * 1e12
    missing = [key for key in DELAYS if key not in delays]
    if missing or levels != 2 * len(probes()):
        raise BenchError(f"{where}: delays {missing} or levels missing")
    return delays


def read_log(text, run, vdd, where):
    try:
        values = logs.parse_log(text, run.labels, where, label=LABEL)
    except logs.LogError as error:
        raise BenchError(str(error)) from None
    return figures({label: (run.labels[label], value) for label, value in values.items()}, vdd, where)


# -- Choice --------------------------------------------------------------------

def worst(results, sizing, copy):
    """Largest delay of one copy over both edges and every corner, with its place."""
    found = None
    for corner, delays in results[sizing].items():
        for (kind, edge), value in delays.items():
            if kind == copy and (found is None or value > found[0]):
                found = (value, corner, edge)
    if found is None:
        raise BenchError(f"no {copy} delay of {sizing.label()}")
    return found


def choose(results, schematic):
    """The schematic, unless a sizing of no more width is GAIN faster on the chain and no slower on COUT."""
    base_chain = worst(results, schematic, "chain")[0]
    base_cout = worst(results, schematic, "cout")[0]
    best = None
    for sizing in results:
        if sizing == schematic or sizing.total_um > schematic.total_um + 1e-9:
            continue
        chain = worst(results, sizing, "chain")[0]
        if chain > (1 - GAIN) * base_chain or worst(results, sizing, "cout")[0] > base_cout:
            continue
        if best is None or (chain, sizing.total_um) < (best[0], best[1].total_um):
            best = (chain, sizing)
    return schematic if best is None else best[1]


# -- Report --------------------------------------------------------------------

def table(results, schematic, chosen):
    head = f"{'first n/p':>11} {'second n/p':>11} {'total':>6} {'corner':>16}"
    head += "".join(f" {copy + ' ' + edge:>11}" for copy, edge in DELAYS)
    lines = [head]
    for sizing in results:
        for corner in CORNERS:
            delays = results[sizing][corner.name]
            lines.append(f"{sizing.first_n:5.2f}/{sizing.first_p:<5.2f} {sizing.second_n:5.2f}/{sizing.second_p:<5.2f} "
                         f"{sizing.total_um:6.2f} {corner.name:>16}"
                         + "".join(f" {delays[key]:11.1f}" for key in DELAYS))
        chain, cout = worst(results, sizing, "chain"), worst(results, sizing, "cout")
        mark = (" schematic" if sizing == schematic else "") + (" chosen" if sizing == chosen else "")
        lines.append(f"{'':>41} worst chain {chain[0]:.1f} ps ({chain[2]}, {chain[1]}), "
                     f"worst cout {cout[0]:.1f} ps ({cout[2]}, {cout[1]}){mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing sweep of zc_cinv_2 driving four propagating bits.")
    parser.add_argument("-j", "--workers", type=int, default=2, help="parallel ngspice runs (default 2)")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("workers must be at least 1")

    began = time.monotonic()
    try:
        cell = read_cdl(CELL_CDL, CELL)
        bit = read_cdl(BIT_CDL, BIT)
        schematic = sizing_of(cell[1])
        sizings = SIZINGS if schematic in SIZINGS else (schematic, *SIZINGS)

        pool = runs.Pool(RUNS, arguments.workers, label=LABEL)
        try:
            pending = []
            for sizing in sizings:
                for corner in CORNERS:
                    run = deck(corner, sizing, cell, bit)
                    pending.append((sizing, corner, run, pool.submit(run)))
            results = {sizing: {} for sizing in sizings}
            for sizing, corner, run, future in pending:
                values = future.result()
                results[sizing][corner.name] = figures(values, corner.vdd, run.where)
        finally:
            pool.close()
        chosen = choose(results, schematic)
    except (BenchError, runs.RunError) as error:
        print(f"size_cinv: FAILED: {error}", file=sys.stderr)
        return 1

    elapsed = time.monotonic() - began
    print(table(results, schematic, chosen))
    print(f"{len(sizings) * len(CORNERS)} runs on {arguments.workers} workers, {elapsed:.0f} s")
    summary = {
        "schematic": asdict(schematic),
        "chosen": asdict(chosen),
        "runs": [{"sizing": asdict(sizing), "total_um": sizing.total_um, "corner": corner,
                  "delays_ps": {f"{copy}_{edge}": round(value, 2) for (copy, edge), value in delays.items()}}
                 for sizing, by_corner in results.items() for corner, delays in by_corner.items()],
        "seconds": round(elapsed, 1),
    }
    (RUNS / "summary.json").write_text(json.dumps(summary, indent=1))

    if chosen != schematic:
        print(f"size_cinv: FAILED: the schematic ({schematic.label()}) is not the chosen sizing "
              f"({chosen.label()})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
