# =============================================================================
# benches/carry_path/paths.py  16-bit adders between the flip-flops
# =============================================================================

import re
from dataclasses import dataclass, field

from carry_path import circuits, kit
from carry_path.circuits import CARRY_WIRE_F, CircuitError

BITS = 16
PORTS = tuple([f"a{i}" for i in range(BITS)] + [f"b{i}" for i in range(BITS)] +
              [f"s{i}" for i in range(BITS)] + ["co"])


@dataclass
class Path:
    name: str
    subckts: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    transistors: int = 0
    sites: int = 0
    wired: set = field(default_factory=set)

    def wire(self, node, farad=CARRY_WIRE_F):
        if node in self.wired:
            raise CircuitError(f"{self.name}: node {node} wired twice")
        self.wired.add(node)
        self.lines.append(f"Cw_{node} {node} vss {farad:.3e}")

    def spice(self):
        return "\n\n".join([*self.subckts,
                            "\n".join([f".subckt path {' '.join(PORTS)} vdd vss", *self.lines, ".ends"])])


# -- Stages of a zc chain ------------------------------------------------------

@dataclass(frozen=True)
class Single:
    bit: circuits.Bit
    width = 1


@dataclass(frozen=True)
class Slice:
    low: circuits.Bit
    high: circuits.Bit
    bypass: circuits.Bypass = None
    width = 2


@dataclass(frozen=True)
class Quad:
    bits: tuple
    pair_bypass: circuits.Bypass
    quad_bypass: circuits.Bypass
    width = 4


@dataclass(frozen=True)
class Restore:
    repeater: circuits.Repeater
    width = 0


@dataclass(frozen=True)
class Chain:
    name: str
    stages: tuple
    end: circuits.Repeater = circuits.repeater_of_drive(2, 2)

    def bits(self):
        return 1 + sum(stage.width for stage in self.stages)


def chain_path(chain):
    if chain.bits() != BITS:
        raise CircuitError(f"{chain.name}: the stages hold {chain.bits()} bits, not {BITS}")

    path = Path(chain.name)
    cells = {}

    def cell_for(key, build):
        if key not in cells:
            cells[key] = build(f"zc{len(cells)}")
            path.subckts.append(cells[key].spice())
        cell = cells[key]
        path.transistors += cell.transistors()
        path.sites += circuits.sites(cell.fingers())
        return cell

    # bit 0: X of zc_xnxo2_1 for S0, sg13g2_nand2_2 for the first CIN_N
    half = cell_for(("half",), lambda name: _named(circuits.half_adder_cell(), name))
    path.lines.append(f"xbit0 a0 b0 s0 vdd vss {half.name}")
    path.lines.append("xnand0 c1 a0 b0 vdd vss sg13g2_nand2_2")
    path.transistors += kit.transistors_of("sg13g2_nand2_2")
    path.sites += kit.sites_of("sg13g2_nand2_2")
    path.wire("c1")

    carry, bit, count = "c1", 1, 1
    for stage in chain.stages:
        if isinstance(stage, Restore):
            cell = cell_for(("repeater", stage.repeater),
                            lambda name: circuits.repeater_cell(name, stage.repeater))
            restored = f"r{count}"
            path.lines.append(f"xrep{count} {carry} {restored}_t {restored} vdd vss {cell.name}")
            path.wire(f"{restored}_t", circuits.INTERNAL_WIRE_F)
            carry = restored
        elif isinstance(stage, Single):
            cell = cell_for(("bit", stage.bit), lambda name: circuits.bit_cell(name, stage.bit))
            out = f"c{bit + 1}"
            path.lines.append(f"xbit{bit} a{bit} b{bit} {carry} s{bit} {out} vdd vss {cell.name}")
            carry = out
        elif isinstance(stage, Slice):
            cell = cell_for(("slice", stage),
                            lambda name: circuits.slice_cell(name, stage.low, stage.high, stage.bypass))
            out = f"c{bit + 2}"
            path.lines.append(f"xbit{bit} a{bit} b{bit} a{bit + 1} b{bit + 1} {carry} s{bit} s{bit + 1} {out} "
                              f"vdd vss {cell.name}")
            carry = out
        elif isinstance(stage, Quad):
            cell = cell_for(("quad", stage),
                            lambda name: circuits.quad_cell(name, stage.bits, stage.pair_bypass,
                                                            stage.quad_bypass))
            out = f"c{bit + 4}"
            pins = " ".join(f"a{bit + i} b{bit + i}" for i in range(4))
            sums = " ".join(f"s{bit + i}" for i in range(4))
            path.lines.append(f"xbit{bit} {pins} {carry} {sums} {out} vdd vss {cell.name}")
            carry = out
        else:
            raise CircuitError(f"{chain.name}: unknown stage {stage!r}")
        count += 1
        bit += stage.width
        path.wire(carry)

    # chain end: COUT of zc_cinv gives the true carry
    end = cell_for(("repeater", chain.end), lambda name: circuits.repeater_cell(name, chain.end))
    path.lines.append(f"xend {carry} co end_n vdd vss {end.name}")
    path.wire("end_n", circuits.INTERNAL_WIRE_F)
    return path


def _named(cell, name):
    cell.name = name
    return cell


# -- Kit-only mapping ----------------------------------------------------------

BUS_BIT = re.compile(r"^(acc|din)\[(\d+)\]$")


def mapped_path(design, name="kit"):
    """The combinational part of the mapped accumulator, with its flip-flops taken out."""
    try:
        module = design["modules"]["acc16"]
    except KeyError:
        raise kit.KitError("the netlist holds no module acc16") from None

    names = {}
    for net, entry in module["netnames"].items():
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, []).append(net if len(entry["bits"]) == 1 else f"{net}[{index}]")

    node = {}
    for bit, aliases in names.items():
        for alias in aliases:
            match = BUS_BIT.match(alias)
            if match:
                node[bit] = ("a" if match.group(1) == "acc" else "b") + match.group(2)

    path = Path(name)
    flops = 0
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        connections = cell["connections"]
        if kind == kit.FLIP_FLOP:
            flops += 1
            match = re.match(r"^\\?(acc)\[(\d+)\]|^\\?(cout)\b", cell_name)
            data = connections["D"][0]
            if not match:
                raise kit.KitError(f"flip-flop {cell_name} belongs to no accumulator bit")
            target = "co" if match.group(3) else f"s{match.group(2)}"
            if data in node and node[data] != target:
                raise kit.KitError(f"net of {cell_name}/D is both {node[data]} and {target}")
            node[data] = target

    if flops != BITS + 1:
        raise kit.KitError(f"the netlist holds {flops} {kit.FLIP_FLOP}, not {BITS + 1}")

    def net(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if not isinstance(bit, int):
            raise kit.KitError(f"undriven constant {bit!r} in the netlist")
        return node.get(bit, f"n{bit}")

    used = set()
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind == kit.FLIP_FLOP:
            continue
        ports = kit.ports_of(kind)
        nodes = []
        for port in ports:
            if port in ("VDD", "VSS"):
                nodes.append(port.lower())
                continue
            bits = cell["connections"].get(port)
            if not bits or len(bits) != 1:
                raise kit.KitError(f"{cell_name} ({kind}) pin {port} is not connected to one net")
            nodes.append(net(bits[0]))
        used.update(nodes)
        label = re.sub(r"\W", "_", cell_name.lstrip("\\"))
        path.lines.append(f"x{label} {' '.join(nodes)} {kind}")
        path.transistors += kit.transistors_of(kind)
        path.sites += kit.sites_of(kind)

    for target in [f"s{i}" for i in range(BITS)] + ["co"]:
        if target not in used:
            raise kit.KitError(f"no gate of the mapping drives {target}")

    # every internal net carries the same estimate as a zc carry node
    for node_name in sorted(used - {"vdd", "vss"} - set(node.values())):
        path.wire(node_name, CARRY_WIRE_F)
    return path

