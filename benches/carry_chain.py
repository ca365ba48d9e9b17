#!/usr/bin/env python3
# =============================================================================
# benches/carry_chain.py  chain delays beside OpenSTA's figure for one path
# =============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from zc.char import logs  # noqa: E402

DECK         = ROOT / "benches" / "carry_chain.sp"
NETLIST      = ROOT / "benches" / "carry_chain.v"
STA_SCRIPT   = ROOT / "benches" / "carry_chain.tcl"
LIMITS       = ROOT / "signoff" / "zc.limits.toml"
OWN_LIBERTY  = "lib/zc_{corner}.lib"
KIT_LIBERTY  = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_SPICE    = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SETTLE_SHARE = 0.02

LABEL    = r"chain_[a-z0-9_]+"
MEASURES = ("chain_fall_s", "chain_rise_s", "chain_fall", "chain_rise",
            "chain_start_c4", "chain_low_c4", "chain_high_c4",
            "chain_start_s3", "chain_low_s3", "chain_high_s3")
LEVELS   = {"start": 1, "low": 0, "high": 1}
STA_LINE = re.compile(r"^(sta_rise|sta_fall) = (\S+)$")


class ChainError(Exception):
    pass


# -- Bench output --------------------------------------------------------------

def parse_measures(text, source="run.log"):
    try:
        return logs.parse_log(text, MEASURES, source, label=LABEL)
    except logs.LogError as error:
        raise ChainError(str(error)) from None


def check_levels(values, vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise ChainError(f"supply {vdd} is not a positive voltage")
    for name, value in values.items():
        point, _, node = name.removeprefix("chain_").partition("_")
        if point not in LEVELS:
            continue
        rail = LEVELS[point] * vdd
        if abs(value - rail) > SETTLE_SHARE * vdd:
            raise ChainError(f"{node.upper()} is {value:.4f} V at the {point} mark, "
                             f"not within {SETTLE_SHARE:.0%} of {rail:g} V")


def check_delays(values):
    for edge in ("rise", "fall"):
        seconds, nanoseconds = values[f"chain_{edge}_s"], values[f"chain_{edge}"]
        if not seconds > 0:
            raise ChainError(f"the {edge} delay is {seconds:g} s, not a positive time")
        if not math.isclose(seconds * 1e9, nanoseconds, rel_tol=1e-4):
            raise ChainError(f"the {edge} delay is {seconds:g} s but {nanoseconds:g} ns")


def worse(rise, fall):
    return max((rise, "rise"), (fall, "fall"))


# -- Corners and Liberty -------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float


def read_corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ChainError(f"cannot read {path}: {error}") from None
    try:
        return {entry["name"]: Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]))
                for entry in table["corner"]}
    except (KeyError, TypeError, ValueError) as error:
        raise ChainError(f"{path}: a [[corner]] is incomplete: {error}") from None


def liberty_for(corners, name, vdd, temp, root=ROOT, pdk_root=None):
    # A row's own temperature (at = {temp = ...}) keeps the corner's name, so
    # Liberty serves only where supply and temperature are the corner's own.
    corner = corners.get(name)
    if corner is None:
        raise ChainError(f"corner {name} is not in the limits ({', '.join(sorted(corners))})")
    if not (math.isclose(vdd, corner.vdd) and math.isclose(temp, corner.temp)):
        return None

    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ChainError("PDK_ROOT is not set")
    files = (Path(root, OWN_LIBERTY.format(corner=name)), Path(pdk_root, KIT_LIBERTY.format(corner=name)))
    for path in files:
        if not path.is_file():
            raise ChainError(f"no Liberty at {path}")
    return files


# -- OpenSTA -------------------------------------------------------------------

def parse_sta(text):
    # A warning of the reader or the linker can leave a pin or an arc out, so
    # it fails the figure as an error does.
    for line in text.splitlines():
        if re.match(r"(Error|Warning)\b|.*FAILED", line):
            raise ChainError(f"OpenSTA: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = STA_LINE.match(line.strip())
        if not match:
            continue
        name, raw = match.groups()
        if name in found:
            raise ChainError(f"OpenSTA printed {name} twice")
        try:
            value = float(raw)
        except ValueError:
            raise ChainError(f"OpenSTA: {name} has no number: {raw}") from None
        if not (math.isfinite(value) and value > 0):
            raise ChainError(f"OpenSTA: {name} is {raw}, not a positive delay")
        found[name] = value
    missing = sorted({"sta_rise", "sta_fall"} - set(found))
    if missing:
        raise ChainError(f"OpenSTA printed no {', '.join(missing)}")
    return found


def run_sta(own_liberty, kit_liberty, netlist=NETLIST, script=STA_SCRIPT):
    environment = dict(os.environ, CHAIN_ZC_LIBERTY=str(own_liberty), CHAIN_KIT_LIBERTY=str(kit_liberty),
                       CHAIN_NETLIST=str(netlist))
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(script)], env=environment,
                              capture_output=True, text=True)
    except OSError as error:
        raise ChainError(f"cannot run sta: {error}") from None
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise ChainError(f"sta exited with {done.returncode}: {text.strip()[-300:]}")
    return parse_sta(text)


def figures(values, sta=None):
    result = {"chain_worst": worse(values["chain_rise"], values["chain_fall"])[0]}
    if sta is not None:
        result["sta_rise"] = sta["sta_rise"]
        result["sta_fall"] = sta["sta_fall"]
        result["sta_worst"] = worse(sta["sta_rise"], sta["sta_fall"])[0]
        result["sta_ratio"] = result["chain_worst"] / result["sta_worst"]
    return result


# -- Netlists ------------------------------------------------------------------

# The deck and the Verilog must hold one chain: the same instances of the same
# cells in the same order, on the same nets. Ties are vdd and 0 in the deck and
# 1'b1 and 1'b0 in Verilog, and supply pins appear in the deck alone.
TIES     = {"vdd": "1'b1", "0": "1'b0"}
SUPPLIES = {"VDD", "VSS"}


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple


def subckt_ports(cell, root=ROOT, pdk_root=None):
    if cell.startswith("zc_"):
        path = Path(root, "cells", cell, f"{cell}.cdl")
    else:
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise ChainError("PDK_ROOT is not set")
        path = Path(pdk_root, KIT_SPICE)
    try:
        text = path.read_text()
    except OSError as error:
        raise ChainError(f"cannot read {path}: {error}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ChainError(f"{path} defines no subcircuit {cell}")
    return match.group(1).split()


def deck_instances(text, ports=subckt_ports):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        if len(words) < 3:
            raise ChainError(f"deck line {number} is not an instance: {line.strip()}")
        name, nodes, cell = words[0][1:], words[1:-1], words[-1]
        pins = ports(cell)
        if len(pins) != len(nodes):
            raise ChainError(f"deck line {number}: {cell} has {len(pins)} ports, {name} gives {len(nodes)} nodes")
        nets = tuple(sorted((pin.upper(), TIES.get(node, node)) for pin, node in zip(pins, nodes)
                            if pin.upper() not in SUPPLIES))
        found.append(Instance(name, cell, nets))
    return found


VERILOG_INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*;\s*$")
VERILOG_PIN      = re.compile(r"^\.(\w+)\(\s*([\w']*)\s*\)$")
VERILOG_KEYWORDS = {"module", "input", "output", "wire", "endmodule", "inout", "assign"}


def verilog_instances(text):
    found = []
    body = re.sub(r"//.*", "", text)
    for number, line in enumerate(body.splitlines(), 1):
        first = line.split()[0] if line.split() else ""
        if not first or first in VERILOG_KEYWORDS:
            continue
        match = VERILOG_INSTANCE.match(line)
        if not match:
            raise ChainError(f"Verilog line {number} is not an instance: {line.strip()}")
        cell, name, connections = match.groups()
        nets = []
        for part in connections.split(","):
            pin = VERILOG_PIN.match(part.strip())
            if not pin:
                raise ChainError(f"Verilog line {number}: {part.strip()} is not .PIN(net)")
            nets.append((pin.group(1).upper(), pin.group(2).strip()))
        found.append(Instance(name, cell, tuple(sorted(nets))))
    return found


def compare_netlists(deck, verilog):
    for index in range(max(len(deck), len(verilog))):
        if index >= len(deck):
            raise ChainError(f"instance {index} ({verilog[index].name}, {verilog[index].cell}) is in Verilog only")
        if index >= len(verilog):
            raise ChainError(f"instance {index} ({deck[index].name}, {deck[index].cell}) is in the deck only")
        spice, model = deck[index], verilog[index]
        if (spice.name, spice.cell) != (model.name, model.cell):
            raise ChainError(f"instance {index} is {spice.name} ({spice.cell}) in the deck "
                             f"and {model.name} ({model.cell}) in Verilog")
        if spice.nets != model.nets:
            raise ChainError(f"{spice.name} connects {dict(spice.nets)} in the deck and {dict(model.nets)} in Verilog")
    return len(deck)


# -- Main ----------------------------------------------------------------------

def environment_number(name):
    raw = os.environ.get(name)
    if not raw:
        raise ChainError(f"{name} is not set")
    try:
        return float(raw)
    except ValueError:
        raise ChainError(f"{name} is not a number: {raw}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Chain delays from the run.log of benches/carry_chain.sp, "
                                                 "and OpenSTA's delay of the same path where Liberty exists.")
    parser.add_argument("--log", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--temp", type=float, help="temperature in C (default: $SIGNOFF_TEMP)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.log:
            log = Path(arguments.log)
        elif os.environ.get("SIGNOFF_DIR"):
            log = Path(os.environ["SIGNOFF_DIR"], "run.log")
        else:
            raise ChainError("no --log given and SIGNOFF_DIR is not set")
        corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise ChainError("no --corner given and SIGNOFF_CORNER is not set")
        vdd = arguments.vdd if arguments.vdd is not None else environment_number("SIGNOFF_VDD")
        temp = arguments.temp if arguments.temp is not None else environment_number("SIGNOFF_TEMP")

        try:
            text = log.read_text()
        except OSError as error:
            raise ChainError(f"cannot read {log}: {error}") from None
        values = parse_measures(text, str(log))
        check_levels(values, vdd)
        check_delays(values)

        liberty = liberty_for(read_corners(), corner, vdd, temp)
        if liberty is None:
            print(f"carry_chain: no Liberty at {corner} with {vdd:g} V and {temp:g} C, so OpenSTA is not run",
                  file=sys.stderr)
            result = figures(values)
        else:
            result = figures(values, run_sta(*liberty))
    except ChainError as error:
        print(f"carry_chain: FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
