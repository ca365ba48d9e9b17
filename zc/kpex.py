# =============================================================================
# zc/kpex.py  klayout-pex netlists for the delay matrices
# =============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

KIT             = "ihp-sg13g2"
KPEX            = Path("build/kpex-venv/bin/kpex")
GDS_DIR         = Path("build/gds")
CELLS_DIR       = Path("cells")
OUT_DIR         = Path("build/kpex")
MODELS          = ("sg13_lv_nmos", "sg13_lv_pmos")
LVS_MATCH       = "Congratulations! Netlists match"
LVS_MISMATCH    = "Netlists don't match"
INTERNAL_PREFIX = "kpex_n"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)

# Widths and lengths are compared in nm, the layout grid being 5 nm.
SIZE_DIGITS = 9


class KpexError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    width: float
    length: float
    parameters: tuple


@dataclass(frozen=True)
class Capacitor:
    name: str
    nodes: tuple
    farad: float


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: list
    capacitors: list
    others: list


# -- SPICE reading -------------------------------------------------------------

def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise KpexError(f"{text!r} is not a SPICE number")
    value = float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise KpexError(f"{text!r} is not finite")
    return value


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KpexError(f"continuation line with nothing to continue: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuit(path, name):
    path = Path(path)
    if not path.is_file():
        raise KpexError(f"{path} is missing")
    found, inside = None, False
    for line in joined_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1] == name:
                if found is not None:
                    raise KpexError(f"{path}: subcircuit {name} is defined twice")
                found, inside = Subcircuit(name, tuple(words[2:]), [], [], []), True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        kind = keyword[0]
        if kind in "mx" and len(words) >= 6 and words[5] in MODELS:
            found.devices.append(device(path, words))
        elif kind == "c":
            found.capacitors.append(capacitor(path, words))
        else:
            found.others.append(line)
    if found is None:
        raise KpexError(f"{path}: no subcircuit {name}")
    if inside:
        raise KpexError(f"{path}: subcircuit {name} has no .ends")
    return found


def device_parameters(path, words):
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise KpexError(f"{path}: device {words[0]} has a stray word {word!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    return parameters


def device(path, words):
    parameters = device_parameters(path, words)
    for key in ("w", "l"):
        if key not in parameters:
            raise KpexError(f"{path}: device {words[0]} gives no {key}")
    for key in ("m", "ng"):
        if key in parameters and spice_number(parameters[key]) != 1:
            raise KpexError(f"{path}: device {words[0]} has {key}={parameters[key]}, only 1 is compared")
    return Device(words[0], words[5], tuple(words[1:5]), spice_number(parameters["w"]),
                  spice_number(parameters["l"]), tuple(words[6:]))


def capacitor(path, words):
    if len(words) < 4:
        raise KpexError(f"{path}: capacitor {' '.join(words)} is incomplete")
    value = spice_number(words[3])
    if value <= 0:
        raise KpexError(f"{path}: capacitor {words[0]} has value {words[3]}")
    return Capacitor(words[0], (words[1], words[2]), value)


# -- Fingers -------------------------------------------------------------------

def split_fingers(text):
    """The schematic with every device of ng fingers written as ng devices of one finger."""
    lines = []
    for line in joined_lines(text):
        words = line.split()
        if words[0][0].lower() not in "mx" or len(words) < 6 or words[5] not in MODELS:
            lines.append(line)
            continue
        values = device_parameters("the schematic", words)
        fingers = spice_number(values.get("ng", "1"))
        if fingers != int(fingers) or fingers < 1:
            raise KpexError(f"device {words[0]} has ng={values['ng']}")
        if fingers == 1:
            lines.append(line)
            continue
        if "w" not in values:
            raise KpexError(f"device {words[0]} gives no w")
        width = spice_number(values["w"]) / fingers
        rest = [word for word in words[6:] if word.split("=", 1)[0].lower() not in ("w", "ng")]
        for finger in range(int(fingers)):
            lines.append(" ".join([f"{words[0]}_f{finger}", *words[1:6], *rest, f"w={width * 1e6:.6g}u", "ng=1"]))
    return "\n".join(lines) + "\n"


# -- Checks --------------------------------------------------------------------

def sizes(devices):
    return Counter((item.model, round(item.width, SIZE_DIGITS), round(item.length, SIZE_DIGITS))
                   for item in devices)


def check_netlist(extracted, schematic):
    if set(extracted.ports) != set(schematic.ports):
        raise KpexError(f"extracted ports {' '.join(extracted.ports)} differ from the schematic's "
                        f"{' '.join(schematic.ports)}")
    if extracted.others:
        raise KpexError(f"extracted netlist holds elements that are not compared: {extracted.others[0]}")
    if len(extracted.devices) != len(schematic.devices):
        raise KpexError(f"{len(extracted.devices)} extracted devices against {len(schematic.devices)} "
                        f"in the schematic")
    drawn, wanted = sizes(extracted.devices), sizes(schematic.devices)
    if drawn != wanted:
        extra = sorted((drawn - wanted).elements())
        lacking = sorted((wanted - drawn).elements())
        raise KpexError(f"device sizes differ: extracted only {extra}, schematic only {lacking}")
    if not extracted.capacitors:
        raise KpexError("extracted netlist holds no parasitic capacitor")
    signals = set(extracted.ports) - {"VDD", "VSS"}
    if not any(set(item.nodes) & signals for item in extracted.capacitors):
        raise KpexError("no parasitic capacitor touches a signal port")


def check_lvs(log):
    if not log.is_file():
        raise KpexError(f"klayout-pex wrote no LVS log ({log})")
    text = log.read_text(errors="replace")
    if LVS_MISMATCH in text or LVS_MATCH not in text:
        raise KpexError(f"LVS of klayout-pex did not match, see {log}")


def net_capacitance(circuit):
    total = Counter()
    for item in circuit.capacitors:
        for node in set(item.nodes):
            total[node] += item.farad
    return total


# -- Writing -------------------------------------------------------------------

def renamed(circuit):
    # KLayout names unlabelled nets \$N, escaped because ngspice takes a bare
    # $ for a comment. They get plain names, so probes need no escape.
    used = set(circuit.ports)
    for item in circuit.devices + circuit.capacitors:
        used.update(item.nodes)
    names = {}
    for node in sorted(used):
        if node.startswith("\\$") or node.startswith("$"):
            name = INTERNAL_PREFIX + node.lstrip("\\$")
            if name in used or name in names.values():
                raise KpexError(f"renaming {node} to {name} meets an existing net")
            names[node] = name
    return lambda node: names.get(node, node)


def netlist_text(circuit, ports, version, command):
    name = renamed(circuit)
    lines = [
        f"* {circuit.name} extracted by klayout-pex {version}, 2.5D engine, capacitances only",
        f"* {command}",
        f".subckt {circuit.name} {' '.join(ports)}",
    ]
    for index, item in enumerate(circuit.devices, 1):
        lines.append(f"xm{index} {' '.join(name(node) for node in item.nodes)} {item.model} "
                     f"{' '.join(item.parameters)}")
    for index, item in enumerate(circuit.capacitors, 1):
        lines.append(f"cp{index} {name(item.nodes[0])} {name(item.nodes[1])} {item.farad:.6g}")
    lines += [f".ends {circuit.name}", ""]
    return "\n".join(lines)


# -- Extraction ----------------------------------------------------------------

def kpex_version(kpex):
    done = subprocess.run([str(kpex), "--version"], capture_output=True, text=True)
    words = (done.stdout + done.stderr).split()
    if done.returncode != 0 or not words:
        raise KpexError(f"{kpex} --version failed")
    return words[-1]


def extract(cell, gds_dir=GDS_DIR, cells_dir=CELLS_DIR, out_dir=OUT_DIR, kpex=KPEX):
    out_dir = Path(out_dir)
    target = out_dir / f"{cell}.spice"
    target.unlink(missing_ok=True)

    gds = Path(gds_dir) / f"{cell}.gds"
    schematic_path = Path(cells_dir) / cell / f"{cell}.cdl"
    for path in (gds, schematic_path):
        if not path.is_file():
            raise KpexError(f"{path} is missing")
    kpex = Path(kpex)
    if not kpex.is_file():
        raise KpexError(f"{kpex} is missing, run make setup")
    if not os.environ.get("PDK_ROOT"):
        raise KpexError("PDK_ROOT is not set")

    # The run folder is made afresh, because klayout-pex reuses a cached LVS
    # database that could belong to an earlier layout.
    run = out_dir / f"{cell}.run"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    version = kpex_version(kpex)

    # klayout-pex runs the kit's LVS with device combining off, so a device
    # of two fingers in the schematic would not match the two drawn ones.
    split = run / f"{cell}.fingers.cdl"
    split.write_text(split_fingers(schematic_path.read_text()))
    arguments = ["extract", "--pdk", KIT, "--2.5D", "--threads", "1", "--gds", str(gds),
                 "--schematic", str(split), "--cell", cell, "--out-dir", str(run)]
    command = " ".join(["kpex", *arguments])
    done = subprocess.run([str(kpex), *arguments], capture_output=True, text=True,
                          env=dict(os.environ, PDK=KIT))
    (run / "kpex.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise KpexError(f"klayout-pex exited with {done.returncode}, see {run / 'kpex.out'}")

    results = run / f"{cell}__{cell}"
    check_lvs(results / f"{cell}_lvs.log")
    extracted = read_subcircuit(results / f"{cell}_k25d_pex_netlist.spice", cell)
    schematic = read_subcircuit(split, cell)
    check_netlist(extracted, schematic)

    partial = target.with_suffix(".spice.part")
    partial.write_text(netlist_text(extracted, schematic.ports, version, command))
    partial.replace(target)
    return target, extracted, schematic, version, command


def summary(cell, extracted, schematic, version, command):
    lines = [f"{cell}: klayout-pex {version}", f"  {command}",
             f"  devices {len(extracted.devices)} (schematic {len(schematic.devices)}), sizes agree",
             f"  parasitic capacitors {len(extracted.capacitors)}"]
    for node, farad in sorted(net_capacitance(extracted).items()):
        if node in extracted.ports:
            lines.append(f"    {node:8s} {farad * 1e15:8.3f} fF")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zc.kpex")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds-dir", type=Path, default=GDS_DIR)
    parser.add_argument("--out-dir", type=Path, default=OUT_DIR)
    parser.add_argument("--kpex", type=Path, default=KPEX)
    options = parser.parse_args(argv)

    for cell in options.cells:
        try:
            target, extracted, schematic, version, command = extract(
                cell, options.gds_dir, CELLS_DIR, options.out_dir, options.kpex)
        except KpexError as error:
            print(f"{cell}: {error}", file=sys.stderr)
            return 1
        print(summary(cell, extracted, schematic, version, command))
        print(f"  wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
