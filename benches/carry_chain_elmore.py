#!/usr/bin/env python3
# =============================================================================
# benches/carry_chain_elmore.py  Elmore estimate of the chain bench's path
# =============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from zc.char import corners as limits  # noqa: E402
from zc.char import logs, runs  # noqa: E402

EXTRACTED   = ("build/extracted/zc_fa20c_1.spice", "build/extracted/zc_cinv_2.spice")
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
FOLDER      = ROOT / "build" / "carry_chain" / "elmore"

# Repeater with its inner net brought out to a port
REPEATER    = "zc_cinv_2"
INNER_NET   = "cin"
OPENED      = f"{REPEATER}_{INNER_NET}"

# Loads stated for the chain bench (benches/carry_chain.sp), in fF
NET_FF    = 1.0
S_NET_FF  = 3.0
BITS      = 4

# Bias points of the small-signal capacitances, as shares of the supply
BIASES    = (0.25, 0.5, 0.75)
FREQUENCY = 100e6
SWEEP_STEPS = 20

RATIO_LOW, RATIO_HIGH = 0.5, 2.0
LABEL = r"elm_[a-z0-9_]+"


class ElmoreError(Exception):
    pass


# -- Estimate ------------------------------------------------------------------

@dataclass(frozen=True)
class Inputs:
    """Resistances in kOhm and capacitances in fF for one edge of the chain."""

    r_first: float      # repeater's inner inverter, CIN_N to cin
    r_drive: float      # repeater's COUT_N inverter, cin to COUT_N
    r_gate: float       # carry transmission gate of one bit
    c_first: float      # inner node cin of the repeater
    c_drive: float      # COUT_N side of the repeater
    c_bit_in: float     # CIN_N side of one bit, S and its pass devices included
    c_bit_out: float    # COUT_N side of one bit
    c_next: float       # CIN_N of the next repeater
    c_net: float        # stated net on every carry node
    c_s_load: float     # stated S net and flip-flop D pin


def check_inputs(inputs):
    for item in fields(Inputs):
        value = getattr(inputs, item.name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ElmoreError(f"{item.name} is {value!r}, not a positive number")


def node_capacitances(inputs):
    """Carry nodes c0 (the repeater's COUT_N) to c4 (the last COUT_N), in fF."""
    check_inputs(inputs)
    inner = inputs.c_bit_out + inputs.c_bit_in + inputs.c_s_load + inputs.c_net
    first = inputs.c_drive + inputs.c_bit_in + inputs.c_s_load + inputs.c_net
    last = inputs.c_bit_out + inputs.c_next + inputs.c_net
    return [first] + [inner] * (BITS - 1) + [last]


def elmore_ns(inputs):
    # kOhm x fF is ps. An S node hangs off its carry node through the sum gate,
    # and a side branch shares only the resistance above that node, so its load
    # counts at the carry node itself.
    ladder = sum((inputs.r_drive + index * inputs.r_gate) * capacitance
                 for index, capacitance in enumerate(node_capacitances(inputs)))
    return math.log(2) * (inputs.r_first * inputs.c_first + ladder) / 1000


def check_ratio(bench_ns, estimate_ns, low=RATIO_LOW, high=RATIO_HIGH):
    for name, value in (("bench delay", bench_ns), ("estimate", estimate_ns)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ElmoreError(f"{name} is {value!r}, not a positive delay")
    ratio = bench_ns / estimate_ns
    if not low <= ratio <= high:
        raise ElmoreError(f"bench / Elmore is {ratio:.3f}, outside {low:g} to {high:g}")
    return ratio


# -- Opened repeater -----------------------------------------------------------

# The first stage of the path drives the inner net cin of zc_cinv_2, which the
# extracted cell keeps inside. The parts use a copy with cin added as a port,
# written into the run folder, so the net is held and measured directly.
def opened_repeater(text, source=REPEATER):
    words = [line.lower().split() for line in text.splitlines()]
    heads = [index for index, line in enumerate(words) if line[:2] == [".subckt", REPEATER]]
    if len(heads) != 1:
        raise ElmoreError(f"{source} defines {REPEATER} {len(heads)} times, not once")
    head = heads[0]

    ports = text.splitlines()[head].split()[2:]
    if [port.upper() for port in ports] != list(PORTS[REPEATER]):
        raise ElmoreError(f"{source}: {REPEATER} has ports {' '.join(ports)}, not {' '.join(PORTS[REPEATER])}")
    ends = next((index for index in range(head + 1, len(words)) if words[index][:1] == [".ends"]), None)
    if ends is None:
        raise ElmoreError(f"{source}: {REPEATER} has no .ends")

    body = text.splitlines()[head + 1:ends]
    nodes = [line for line in words[head + 1:ends] if line and not line[0].startswith("*")]
    if any(line[0].startswith("+") for line in nodes):
        raise ElmoreError(f"{source}: {REPEATER} has continued lines, which the copy does not read")
    if not any(INNER_NET in line[1:] for line in nodes):
        raise ElmoreError(f"{source}: {REPEATER} has no net {INNER_NET}")

    return "\n".join([f"* {REPEATER} from {source}, {INNER_NET} brought out",
                      f".subckt {OPENED} {' '.join(ports)} {INNER_NET}",
                      *body,
                      f".ends {OPENED}", ""])


# -- Parts deck ----------------------------------------------------------------

# Edges are those of CIN_N at the chain's input: on "fall" the repeater's inner
# net cin rises, its COUT_N falls and every carry gate passes a falling edge.
DC_PARTS = {
    # name: (cell, fixed pins, swept pin, edge)
    "gate_fall":  ("zc_fa20c_1", {"A": 1, "B": 0, "CIN_N": 0}, "COUT_N", "fall"),
    "gate_rise":  ("zc_fa20c_1", {"A": 1, "B": 0, "CIN_N": 1}, "COUT_N", "rise"),
    "drive_fall": (OPENED, {"CIN_N": 0, "CIN": 1}, "COUT_N", "fall"),
    "drive_rise": (OPENED, {"CIN_N": 1, "CIN": 0}, "COUT_N", "rise"),
    "first_fall": (OPENED, {"CIN_N": 0}, "CIN", "rise"),
    "first_rise": (OPENED, {"CIN_N": 1}, "CIN", "fall"),
}

# Every pin of a part is held: the measured one at the bias with a small
# signal on it, the others at the bias or its complement as the logic sets
# them, so that no node of the part floats.
AC_PARTS = {
    # name: (cell, {pin: level}, measured pin); level "b" is the bias, "nb" its complement
    "bit_in":  ("zc_fa20c_1", {"A": 1, "B": 0, "CIN_N": "b", "COUT_N": "b"}, "CIN_N"),
    "bit_out": ("zc_fa20c_1", {"A": 1, "B": 0, "CIN_N": "b", "COUT_N": "b"}, "COUT_N"),
    "next":    (OPENED, {"CIN_N": "b", "CIN": "nb", "COUT": "nb", "COUT_N": "b"}, "CIN_N"),
    "first":   (OPENED, {"CIN_N": "nb", "CIN": "b", "COUT": "b", "COUT_N": "nb"}, "CIN"),
    "drive":   (OPENED, {"CIN_N": "b", "CIN": "nb", "COUT": "nb", "COUT_N": "b"}, "COUT_N"),
}

PORTS = {"zc_fa20c_1": ("A", "B", "CIN_N", "S", "COUT_N", "VDD", "VSS"),
         REPEATER:     ("CIN_N", "COUT", "COUT_N", "VDD", "VSS"),
         OPENED:       ("CIN_N", "COUT", "COUT_N", "VDD", "VSS", "CIN")}


def number(value):
    return f"{value:.6g}"


def dc_labels():
    return {f"elm_{name}_{point}" for name in DC_PARTS for point in ("zero", "half", "full")}


def ac_labels():
    return {f"elm_c_{name}_{index}" for name in AC_PARTS for index in range(len(BIASES))}


def parts_deck(corner, extracted):
    vdd = corner.vdd
    lines = [f"* chain parts at {corner.name}, {number(corner.temp)} C", "",
             f".lib cornerMOSlv.lib {corner.section}",
             *(f".include {path}" for path in extracted),
             f".temp {number(corner.temp)}",
             f".param vdd={number(vdd)}", "",
             "vdd vdd 0 {vdd}",
             "vsweep sweep 0 0", ""]

    for name, (cell, fixed, swept, _) in DC_PARTS.items():
        nodes = {"VDD": "vdd", "VSS": "0", "S": f"{name}_s", "COUT": f"{name}_cout"}
        nodes.update({pin: "vdd" if level else "0" for pin, level in fixed.items()})
        nodes[swept] = f"{name}_{swept.lower()}"
        lines.append(f"vm_{name} sweep {nodes[swept]} 0")
        lines.append(f"x{name} {' '.join(nodes.get(port, f'{name}_{port.lower()}') for port in PORTS[cell])} {cell}")
    lines.append("")

    for index, share in enumerate(BIASES):
        bias = share * vdd
        for name, (cell, levels, measured) in AC_PARTS.items():
            tag = f"{name}_{index}"
            nodes = {"VDD": "vdd", "VSS": "0", "S": f"{tag}_s"}
            for pin, level in levels.items():
                if level in (0, 1):
                    nodes[pin] = "vdd" if level else "0"
                    continue
                node = f"{tag}_{pin.lower()}"
                value = bias if level == "b" else vdd - bias
                signal = " ac 1" if pin == measured else ""
                lines.append(f"v{tag}_{pin.lower()} {node} 0 dc {number(value)}{signal}")
                nodes[pin] = node
            lines.append(f"x{tag} {' '.join(nodes[port] for port in PORTS[cell])} {cell}")
    lines.append("")

    step = vdd / SWEEP_STEPS
    control = [".control", "set num_threads=1",
               f"dc vsweep 0 {number(vdd)} {number(step)}"]
    for name in DC_PARTS:
        for point, volts in (("zero", 0.0), ("half", vdd / 2), ("full", vdd)):
            control.append(f"meas dc elm_{name}_{point} find i(vm_{name}) at={number(volts)}")
    control.append(f"ac lin 1 {number(FREQUENCY)} {number(FREQUENCY)}")
    for index in range(len(BIASES)):
        for name, (_, _, measured) in AC_PARTS.items():
            tag = f"{name}_{index}"
            label = f"elm_c_{tag}"
            control.append(f"let {label} = abs(imag(v{tag}_{measured.lower()}#branch))/(2*pi*{number(FREQUENCY)})")
            control.append(f"print {label}")
    control += [".endc", "", ".end", ""]
    return "\n".join(lines + control)


# -- Reading the parts ---------------------------------------------------------

def resistance_kohm(currents, vdd, edge):
    """Mean of the resistance at the start and at the middle of the edge."""
    if edge == "fall":
        points = ((vdd, currents["full"]), (vdd / 2, currents["half"]))
    else:
        points = ((vdd, -currents["zero"]), (vdd / 2, -currents["half"]))
    values = []
    for volts, amperes in points:
        if not amperes > 0:
            raise ElmoreError(f"a {edge} resistance has current {amperes:g} A at {volts:g} V across it")
        values.append(volts / amperes / 1e3)
    return sum(values) / len(values)


def inputs_from(values, vdd, d_pin_ff):
    resistances = {}
    for name, (_, _, _, edge) in DC_PARTS.items():
        currents = {point: values[f"elm_{name}_{point}"] for point in ("zero", "half", "full")}
        resistances[name] = resistance_kohm(currents, vdd, edge)

    capacitances = {}
    for name in AC_PARTS:
        samples = [values[f"elm_c_{name}_{index}"] * 1e15 for index in range(len(BIASES))]
        capacitances[name] = sum(samples) / len(samples)

    s_load = S_NET_FF + d_pin_ff
    return {edge: Inputs(r_first=resistances[f"first_{edge}"], r_drive=resistances[f"drive_{edge}"],
                         r_gate=resistances[f"gate_{edge}"], c_first=capacitances["first"],
                         c_drive=capacitances["drive"], c_bit_in=capacitances["bit_in"],
                         c_bit_out=capacitances["bit_out"], c_next=capacitances["next"],
                         c_net=NET_FF, c_s_load=s_load)
            for edge in ("fall", "rise")}


def d_pin_ff(corner_name, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ElmoreError("PDK_ROOT is not set")
    path = Path(pdk_root, KIT_LIBERTY.format(corner=corner_name))
    try:
        text = path.read_text()
    except OSError as error:
        raise ElmoreError(f"cannot read {path}: {error}") from None
    cell = re.search(r"cell \(sg13g2_dfrbpq_1\) \{(.*?)\n  cell \(", text, re.S)
    pin = re.search(r"pin \(D\) \{.*?\bcapacitance : ([0-9.eE+-]+);", cell.group(1), re.S) if cell else None
    if not pin:
        raise ElmoreError(f"{path} gives no capacitance of sg13g2_dfrbpq_1 pin D")
    return float(pin.group(1)) * 1e3


def run_parts(corner, folder=FOLDER, extracted=None):
    bit, repeater = extracted or [ROOT / path for path in EXTRACTED]
    for path in (bit, repeater):
        if not Path(path).is_file():
            raise ElmoreError(f"{path} is missing: run signoff extract first")

    folder = Path(folder) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        spiceinit = runs.kit_spiceinit()
    except runs.RunError as error:
        raise ElmoreError(str(error)) from None
    shutil.copy(spiceinit, folder / ".spiceinit")
    opened = folder / f"{OPENED}.spice"
    opened.write_text(opened_repeater(Path(repeater).read_text(), str(repeater)))
    deck = folder / "parts.sp"
    deck.write_text(parts_deck(corner, [bit, opened]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK=limits.KIT))
    log = done.stdout + done.stderr
    (folder / "parts.log").write_text(log)
    if done.returncode != 0:
        raise ElmoreError(f"ngspice exited with {done.returncode}; see {folder / 'parts.log'}")
    return parse_parts(log, str(folder / "parts.log"))


def parse_parts(text, source="parts.log"):
    try:
        return logs.parse_log(text, dc_labels() | ac_labels(), source, label=LABEL)
    except logs.LogError as error:
        raise ElmoreError(str(error)) from None


# -- Main ----------------------------------------------------------------------

def report(corner, inputs, bench=None):
    lines = [f"Elmore estimate at {corner.name}"]
    for edge, part in inputs.items():
        lines.append(f"  {edge}:")
        for item in fields(Inputs):
            unit = "kOhm" if item.name.startswith("r_") else "fF"
            lines.append(f"    {item.name:<10} {getattr(part, item.name):9.4f} {unit}")
        nodes = " ".join(f"{value:.3f}" for value in node_capacitances(part))
        lines.append(f"    nodes c0-c4 (fF)  {nodes}")
        estimate = elmore_ns(part)
        lines.append(f"    estimate   {estimate:9.4f} ns")
        if bench is not None:
            lines.append(f"    bench      {bench[edge]:9.4f} ns, ratio {bench[edge] / estimate:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Elmore estimate of the chain bench's path from the extracted "
                                                 "parts, compared with a run.log of the bench.")
    parser.add_argument("--corner", default="typ_1p20V_25C", help="limits corner (default: typ_1p20V_25C)")
    parser.add_argument("--log", help="run.log of benches/carry_chain.sp at the same corner")
    arguments = parser.parse_args(argv)

    try:
        try:
            corner = limits.pick_corners(limits.read_corners(ROOT / limits.LIMITS), [arguments.corner])[0]
        except limits.CornerError as error:
            raise ElmoreError(str(error)) from None
        inputs = inputs_from(run_parts(corner), corner.vdd, d_pin_ff(corner.name))
        bench = None
        if arguments.log:
            import carry_chain
            try:
                values = carry_chain.parse_measures(Path(arguments.log).read_text(), arguments.log)
            except (OSError, carry_chain.ChainError) as error:
                raise ElmoreError(f"cannot read the bench's delays: {error}") from None
            bench = {edge: values[f"chain_{edge}"] for edge in ("fall", "rise")}
        print(report(corner, inputs, bench))
        if bench is not None:
            for edge, part in inputs.items():
                check_ratio(bench[edge], elmore_ns(part))
    except ElmoreError as error:
        print(f"carry_chain_elmore: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
