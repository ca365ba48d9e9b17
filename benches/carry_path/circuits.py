# =============================================================================
# benches/carry_path/circuits.py  transistor schematics of the carry candidates
# =============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FULL_ADDER_CDL = ROOT / "cells" / "zc_fa20c_1" / "zc_fa20c_1.cdl"
XNXO2_CDL = ROOT / "cells" / "zc_xnxo2_1" / "zc_xnxo2_1.cdl"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
LENGTH_UM = 0.13

# Estimated parasitics
# Every device gets the kit's own schematic diffusion (0.34 um beyond the
# gate on each side, as sg13g2_stdcell.spice gives its single fingers), with
# no sharing, so abutted source and drain count twice.
DIFFUSION_UM = 0.34
INTERNAL_WIRE_F = 0.5e-15
CARRY_WIRE_F = 1.0e-15

# Widest single fingers, from the kit's inverters
FINGER_N_UM = 0.74
FINGER_P_UM = 1.12
SITES_PER_FINGER = 1.1


class CircuitError(Exception):
    pass


# -- Devices -------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    width_um: float

    @property
    def bulk(self):
        return "vss" if self.model == NMOS else "vdd"

    @property
    def fingers(self):
        finger = FINGER_N_UM if self.model == NMOS else FINGER_P_UM
        return max(1, math.ceil(self.width_um / finger - 1e-9))

    def spice(self):
        # multi-finger devices follow the kit: diffusion of one finger width a side
        fingers = self.fingers
        width = self.width_um / fingers
        area = width * DIFFUSION_UM * 1e-12 * fingers
        perimeter = 2 * (width + DIFFUSION_UM) * 1e-6 * fingers
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.width_um:.3f}u l={LENGTH_UM:.2f}u ng={fingers} ad={area:.4e} as={area:.4e} "
                f"pd={perimeter:.4e} ps={perimeter:.4e} m=1")


@dataclass
class Cell:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    series: set = field(default_factory=set)
    nets: set = field(default_factory=set)

    def add(self, name, drain, gate, source, model, width_um):
        if any(device.name == name for device in self.devices):
            raise CircuitError(f"{self.name}: device {name} added twice")
        if width_um < 0.15:
            raise CircuitError(f"{self.name}: {name} is {width_um} um wide, below the kit's minimum")
        self.devices.append(Device(name, drain, gate, source, model, width_um))

    def nmos(self, name, drain, gate, source, width_um):
        self.add(name, drain, gate, source, NMOS, width_um)

    def pmos(self, name, drain, gate, source, width_um):
        self.add(name, drain, gate, source, PMOS, width_um)

    def inverter(self, name, out, inp, n_um, p_um):
        self.nmos(f"MN{name}", out, inp, "vss", n_um)
        self.pmos(f"MP{name}", out, inp, "vdd", p_um)

    def nand2(self, name, out, a, b, n_um, p_um):
        self.series.add(f"{name}_n")
        self.nmos(f"MN{name}a", out, a, f"{name}_n", n_um)
        self.nmos(f"MN{name}b", f"{name}_n", b, "vss", n_um)
        self.pmos(f"MP{name}a", out, a, "vdd", p_um)
        self.pmos(f"MP{name}b", out, b, "vdd", p_um)

    def nor2(self, name, out, a, b, n_um, p_um):
        self.series.add(f"{name}_p")
        self.pmos(f"MP{name}a", f"{name}_p", a, "vdd", p_um)
        self.pmos(f"MP{name}b", out, b, f"{name}_p", p_um)
        self.nmos(f"MN{name}a", out, a, "vss", n_um)
        self.nmos(f"MN{name}b", out, b, "vss", n_um)

    def gate(self, name, a, b, on_n, on_p, n_um, p_um):
        # transmission gate between a and b, nMOS held by on_n and pMOS by on_p
        self.nmos(f"MN{name}", b, on_n, a, n_um)
        self.pmos(f"MP{name}", b, on_p, a, p_um)

    @property
    def nodes(self):
        nodes = set()
        for device in self.devices:
            nodes.update((device.drain, device.gate, device.source))
        return nodes

    @property
    def internal(self):
        # series nodes between two devices are diffusion only
        return sorted(self.nodes - set(self.ports) - {"vdd", "vss"} - self.series)

    def transistors(self):
        return len(self.devices)

    def fingers(self):
        return sum(device.fingers for device in self.devices)

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)} vdd vss"]
        lines += [device.spice() for device in self.devices]
        unknown = self.nets - set(self.internal)
        if unknown:
            raise CircuitError(f"{self.name}: nets {sorted(unknown)} are not inside the cell")
        for index, node in enumerate(self.internal):
            farad = CARRY_WIRE_F if node in self.nets else INTERNAL_WIRE_F
            lines.append(f"Cw{index} {node} vss {farad:.3e}")
        lines.append(".ends")
        return "\n".join(lines)


def sites(fingers):
    return math.ceil(SITES_PER_FINGER * fingers)


# -- Sizes ---------------------------------------------------------------------

@dataclass(frozen=True)
class Module:
    inverter_n: float = 0.74
    inverter_p: float = 1.12
    pass_n: float = 0.40
    pass_p: float = 0.62


@dataclass(frozen=True)
class Bit:
    """Widths in um of one full-adder bit, in the device names of zc_fa20c_1."""
    module: Module = Module()
    sum_n: float = 0.40
    sum_p: float = 0.62
    carry_n: float = 0.74
    carry_p: float = 1.12
    pair_n: float = 0.74
    pair_p: float = 1.12
    isolated: bool = False
    local_n: float = 0.30
    local_p: float = 0.42


@dataclass(frozen=True)
class Repeater:
    """Repeater of two inverters in series, the first stage CIN_N to COUT and the second COUT to COUT_N."""
    first_n: float = 1.48
    first_p: float = 2.24
    second_n: float = 1.48
    second_p: float = 2.24


@dataclass(frozen=True)
class Bypass:
    """Transmission gate from a group's CIN_N to its COUT_N, on when every bit propagates.

    The enable is a nand2 and an inverter, or with direct set a nor2 of the
    complements beside a nand2 of the true signals, one gate deep.
    """
    gate_n: float = 0.74
    gate_p: float = 1.12
    logic_n: float = 0.30
    logic_p: float = 0.42
    direct: bool = False
    nor_p: float = 2.24


KIT_DRIVE = {1: (0.74, 1.12), 2: (1.48, 2.24), 4: (2.96, 4.48), 8: (5.92, 8.96)}


def repeater_of_drive(first, second):
    return Repeater(*KIT_DRIVE[first], *KIT_DRIVE[second])


# -- Building blocks -----------------------------------------------------------

def xnxo2(cell, prefix, a, b, x, xn, module):
    bn = f"{prefix}bn"
    cell.inverter(f"{prefix}0", bn, b, module.inverter_n, module.inverter_p)
    cell.nmos(f"MN{prefix}1", x, a, bn, module.pass_n)
    cell.pmos(f"MP{prefix}1", x, a, b, module.pass_p)
    cell.nmos(f"MN{prefix}2", x, bn, a, module.pass_n)
    cell.pmos(f"MP{prefix}2", x, b, a, module.pass_p)
    cell.nmos(f"MN{prefix}3", xn, a, b, module.pass_n)
    cell.pmos(f"MP{prefix}3", xn, a, bn, module.pass_p)
    cell.nmos(f"MN{prefix}4", xn, b, a, module.pass_n)
    cell.pmos(f"MP{prefix}4", xn, bn, a, module.pass_p)


def full_adder(cell, prefix, a, b, cin_n, s, cout_n, bit):
    x, xn = f"{prefix}x", f"{prefix}xn"
    xnxo2(cell, prefix, a, b, x, xn, bit.module)

    # sum
    if bit.isolated:
        cin = f"{prefix}cin"
        cell.inverter(f"{prefix}10", cin, cin_n, bit.local_n, bit.local_p)
        cell.gate(f"{prefix}5", xn, s, cin, cin_n, bit.sum_n, bit.sum_p)
        cell.gate(f"{prefix}6", x, s, cin_n, cin, bit.sum_n, bit.sum_p)
    else:
        cell.pmos(f"MP{prefix}5", s, cin_n, xn, bit.sum_p)
        cell.nmos(f"MN{prefix}5", s, cin_n, x, bit.sum_n)
        cell.nmos(f"MN{prefix}6", s, x, cin_n, bit.sum_n)
        cell.pmos(f"MP{prefix}6", s, xn, cin_n, bit.sum_p)

    # carry
    cp, cn = f"{prefix}cp", f"{prefix}cn"
    cell.series.update((cp, cn))
    cell.pmos(f"MP{prefix}7", cp, a, "vdd", bit.pair_p)
    cell.pmos(f"MP{prefix}8", cout_n, b, cp, bit.pair_p)
    cell.nmos(f"MN{prefix}7", cn, a, "vss", bit.pair_n)
    cell.nmos(f"MN{prefix}8", cout_n, b, cn, bit.pair_n)
    cell.nmos(f"MN{prefix}9", cout_n, x, cin_n, bit.carry_n)
    cell.pmos(f"MP{prefix}9", cout_n, xn, cin_n, bit.carry_p)
    return x, xn


def bypass_gate(cell, prefix, cin_n, cout_n, first, second, bypass):
    """Gate held by two propagate signals, each given as (true, complement)."""
    enable_n, enable = f"{prefix}en_n", f"{prefix}en"
    cell.nand2(f"{prefix}e", enable_n, first[0], second[0], bypass.logic_n, bypass.logic_p)
    if bypass.direct:
        cell.nor2(f"{prefix}f", enable, first[1], second[1], bypass.logic_n, bypass.nor_p)
    else:
        cell.inverter(f"{prefix}f", enable, enable_n, bypass.logic_n, bypass.logic_p)
    cell.gate(f"{prefix}g", cin_n, cout_n, enable, enable_n, bypass.gate_n, bypass.gate_p)
    return enable, enable_n


# -- Cells of the chain --------------------------------------------------------

def half_adder_cell(module=Module()):
    # bit 0 of the map: X of zc_xnxo2_1 for S0 and sg13g2_nand2_2 for the first CIN_N
    cell = Cell("ha_bit0", ("a", "b", "s"))
    xnxo2(cell, "", "a", "b", "s", "xn", module)
    return cell


def bit_cell(name, bit):
    cell = Cell(name, ("a", "b", "cin_n", "s", "cout_n"))
    full_adder(cell, "", "a", "b", "cin_n", "s", "cout_n", bit)
    return cell


def slice_cell(name, low, high, bypass):
    cell = Cell(name, ("a0", "b0", "a1", "b1", "cin_n", "s0", "s1", "cout_n"))
    x0 = full_adder(cell, "l", "a0", "b0", "cin_n", "s0", "mid_n", low)
    x1 = full_adder(cell, "h", "a1", "b1", "mid_n", "s1", "cout_n", high)
    if bypass is not None:
        bypass_gate(cell, "y", "cin_n", "cout_n", x0, x1, bypass)
    return cell


def quad_cell(name, bits, pair_bypass, quad_bypass):
    # two slices and a gate over all four bits, held by both slices' enables
    # The carry between the slices and the enables that the group gate reads
    # run between cells, so they carry the 1 fF of a carry node.
    cell = Cell(name, ("a0", "b0", "a1", "b1", "a2", "b2", "a3", "b3", "cin_n", "s0", "s1", "s2", "s3",
                       "cout_n"))
    carries = ["cin_n", "c1_n", "mid_n", "c3_n", "cout_n"]
    xs = []
    for index in range(4):
        xs.append(full_adder(cell, f"b{index}", f"a{index}", f"b{index}", carries[index], f"s{index}",
                             carries[index + 1], bits[index]))
    enables = []
    for half in range(2):
        low, high = 2 * half, 2 * half + 1
        enables.append(bypass_gate(cell, f"y{half}", carries[low], carries[high + 1], xs[low], xs[high],
                                   pair_bypass))
    bypass_gate(cell, "q", "cin_n", "cout_n", enables[0], enables[1], quad_bypass)
    cell.nets.add("mid_n")
    for enable, enable_n in enables:
        cell.nets.add(enable)
        if quad_bypass.direct:
            cell.nets.add(enable_n)
    return cell


def repeater_cell(name, repeater):
    cell = Cell(name, ("cin_n", "cout", "cout_n"))
    cell.inverter("1", "cout", "cin_n", repeater.first_n, repeater.first_p)
    cell.inverter("2", "cout_n", "cout", repeater.second_n, repeater.second_p)
    return cell


# -- The schematic this study starts from --------------------------------------

CDL_DEVICE = re.compile(r"^(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
CDL_WIDTH = re.compile(r"\bw=([0-9.]+)(n|u)\b", re.IGNORECASE)


def read_cdl_devices(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CircuitError(f"cannot read {path}: {error}") from error
    devices, inside, found = {}, False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == name
            found = found or inside
        elif words[0].upper() == ".ENDS":
            inside = False
        elif inside:
            match = CDL_DEVICE.match(line.strip())
            width = CDL_WIDTH.search(line)
            if not match or not width:
                raise CircuitError(f"{path}: unparsed line in {name}: {line.strip()}")
            scale = 1e-3 if width.group(2).lower() == "n" else 1.0
            devices[match.group(1).upper()] = (match.group(2), match.group(3), match.group(4),
                                               match.group(6).lower(), round(float(width.group(1)) * scale, 4))
    if not found:
        raise CircuitError(f"{path}: no subcircuit {name}")
    if not devices:
        raise CircuitError(f"{path}: {name} holds no devices")
    return devices


# The schematic draws each wide series pair as two parallel stacks, which the
# study simulates as one pair of two fingers on a shared node.
STACKS = {"MN10": ("MN7", "cn1", "cn2"), "MN11": ("MN8", "cn1", "cn2"),
          "MP10": ("MP7", "cp1", "cp2"), "MP11": ("MP8", "cp1", "cp2")}


def merged_stacks(devices):
    merged = dict(devices)
    for second, (first, node_one, node_two) in STACKS.items():
        if second not in merged:
            continue
        if first not in merged:
            raise CircuitError(f"{second} has no first stack {first}")
        one, two = merged.pop(second), merged[first]
        rename = {node_one: node_one[:2], node_two: node_one[:2]}
        one = tuple(rename.get(value.lower(), value) if isinstance(value, str) else value for value in one)
        two = tuple(rename.get(value.lower(), value) if isinstance(value, str) else value for value in two)
        if one[:4] != two[:4] or one[4] != two[4]:
            raise CircuitError(f"stacks {first} and {second} differ: {two} and {one}")
        merged[first] = (*two[:4], round(two[4] + one[4], 4))
    return merged


def bit_from_cdl(path=FULL_ADDER_CDL, name="zc_fa20c_1"):
    devices = merged_stacks(read_cdl_devices(path, name))
    width = {device: values[4] for device, values in devices.items()}

    def same(*names):
        values = {width.get(device) for device in names}
        if len(values) != 1 or None in values:
            raise CircuitError(f"{name}: {', '.join(names)} differ or are missing ({values})")
        return values.pop()

    bit = Bit(module=Module(width["MN0"], width["MP0"], same("MN1", "MN2", "MN3", "MN4"),
                            same("MP1", "MP2", "MP3", "MP4")),
              sum_n=same("MN5", "MN6"), sum_p=same("MP5", "MP6"), carry_n=width["MN9"], carry_p=width["MP9"],
              pair_n=same("MN7", "MN8"), pair_p=same("MP7", "MP8"))

    # the generator must rebuild the schematic device for device
    built = bit_cell(name, bit)
    rebuilt = {device.name: (device.drain, device.gate, device.source, device.model, device.width_um)
               for device in built.devices}
    canonical = {device: tuple(value.lower() if isinstance(value, str) else value for value in values)
                 for device, values in devices.items()}
    if rebuilt != canonical:
        differing = sorted(set(rebuilt.items()) ^ set(canonical.items()))
        raise CircuitError(f"{path}: the study's bit differs from the schematic: {differing[:4]}")
    return bit

