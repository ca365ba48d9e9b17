# =============================================================================
# benches/carry_path/deck.py  whole-path testbench from clock to capture
# =============================================================================

from dataclasses import dataclass

from zc.char.decks import Deck

from carry_path.paths import BITS

LABEL = r"cp_[a-z0-9_]+"
SEED = 1

# -- Corners -------------------------------------------------------------------


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


HOT = Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0)
COLD = Corner("slow_1p08V_m40C", "mos_ss", 1.08, -40.0)
CORNERS = (HOT, COLD)

# -- Loads and stimulus --------------------------------------------------------

# Nets between the adder and the flip-flops (A, B, S, cout): 2 fF of routed
# net estimated for the block, taken 50% higher as margin, with a real
# sg13g2_dfrbpq_1 D pin on every S and on cout.
FLOP_NET_F = 3.0e-15

# Times in ns
LAUNCH_NS = 0.3
CLOCK_RAMP_NS = 0.1
TAIL_NS = 0.8
PROBE_NS = 0.01
STEP_NS = 0.02
MAX_STEP_NS = 0.05

# Settled levels: every S before launch within 10% of its rail, every stored
# bit after capture within 20% of its rail
SETTLED = 0.10
STORED = 0.20


class DeckError(Exception):
    pass


MASK = (1 << BITS) - 1

# Carry cases at the launching bit k, every higher bit propagating:
#   generate, kill  carry-in 0, B = 1, A rises or falls
#   pkill, pprop    carry-in 1 from lower bits that generate, B = 0, A falls
#                   (propagate to kill) or rises (kill to propagate)
DIRECTIONS = ("generate", "kill", "pkill", "pprop")
CARRY_IN = {"generate": 0, "kill": 0, "pkill": 1, "pprop": 1}
RISING = {"generate": True, "kill": False, "pkill": False, "pprop": True}


def vectors(direction, launch):
    """din, acc before and acc after of a carry case."""
    if direction not in DIRECTIONS:
        raise DeckError(f"unknown carry direction {direction!r}")
    if not 0 <= launch < BITS:
        raise DeckError(f"launch bit {launch} is outside the adder")
    low = (1 << launch) - 1 if CARRY_IN[direction] else 0
    if CARRY_IN[direction]:
        din = ((MASK << (launch + 1)) & MASK) | low
    else:
        din = (MASK << launch) & MASK
    toggled = low | 1 << launch
    return (din, low, toggled) if RISING[direction] else (din, toggled, low)


def carry_out(acc, din, bit):
    mask = (1 << (bit + 1)) - 1
    return ((acc & mask) + (din & mask)) >> (bit + 1)


def changes_carry(direction, launch):
    din, before, after = vectors(direction, launch)
    return carry_out(before, din, launch) != carry_out(after, din, launch)


@dataclass(frozen=True)
class Case:
    """A carry case at bit launch (see DIRECTIONS), every higher bit propagating."""
    direction: str
    launch: int = 0

    def __post_init__(self):
        if not changes_carry(self.direction, self.launch):
            raise DeckError(f"{self.name} does not change the carry out of bit {self.launch}")

    @property
    def din(self):
        return vectors(self.direction, self.launch)[0]

    @property
    def acc_before(self):
        return vectors(self.direction, self.launch)[1]

    @property
    def acc_after(self):
        return vectors(self.direction, self.launch)[2]

    def sums(self):
        return self.acc_before + self.din, self.acc_after + self.din

    @property
    def name(self):
        return f"{self.direction}{self.launch}"


def cases(launches, directions=DIRECTIONS):
    """Every case at the given bits that changes the carry; bit 0 has no carry-in."""
    return [Case(direction, launch) for launch in launches for direction in directions
            if changes_carry(direction, launch)]


def outputs():
    return [f"s{i}" for i in range(BITS)] + ["co"]


def bit_of(value, index):
    return (value >> index) & 1


@dataclass(frozen=True)
class Timing:
    period_ns: float

    @property
    def launch(self):
        return LAUNCH_NS

    @property
    def capture(self):
        return LAUNCH_NS + self.period_ns

    @property
    def end(self):
        return self.capture + TAIL_NS


def number(value):
    return f"{value:.6g}"


def clock_source(timing):
    # launch and capture edges, the clock falling halfway between
    fall = timing.launch + timing.period_ns / 2
    points = [(0.0, 0), (timing.launch, 0), (timing.launch + CLOCK_RAMP_NS, 1), (fall, 1),
              (fall + CLOCK_RAMP_NS, 0), (timing.capture, 0), (timing.capture + CLOCK_RAMP_NS, 1)]
    return pwl("vclk clk 0", points)


def stored(flop, bit):
    # slave latch of sg13g2_dfrbpq_1: Q follows net5, net1 and net2 are its complements
    return f".ic v({flop}.net5)={level(bit)} v({flop}.net1)={level(1 - bit)} v({flop}.net2)={level(1 - bit)}"


def level(bit):
    return "{vdd}" if bit else "0"


def pwl(head, points):
    body = " ".join(f"{number(time)}n {level(bit)}" for time, bit in points)
    return f"{head} pwl({body})"


def whole_path(name, path, corner, case, timing, arrivals=False):
    before, after = case.sums()
    launched = case.launch
    deck = Deck(name, f"Whole carry path {path.name}, {case.name}, {corner.name}, "
                      f"period {number(timing.period_ns)} ns")
    deck.lines += [
        "* =============================================================================",
        f"* {name}.sp  written by benches/carry_path",
        "* =============================================================================",
        "",
        f".lib cornerMOSlv.lib {corner.section}",
        ".include sg13g2_stdcell.spice",
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)}",
        f".option seed={SEED}",
        # Direct Newton never converges on the latches, so the operating point
        # starts with gmin stepping, which halves its iterations.
        ".option noopiter",
        "",
        path.spice(),
        "",
        "vsupply vdd 0 {vdd}",
        clock_source(timing),
        "",
        f"xpath {' '.join(f'a{i}' for i in range(BITS))} {' '.join(f'b{i}' for i in range(BITS))} "
        f"{' '.join(outputs())} vdd 0 path",
    ]

    # launching flip-flop and the held inputs
    # Every flip-flop starts from its old value, set as an initial condition on
    # its slave latch, with reset held off: a reset released during the run
    # kicks the high-impedance S nodes through the D pins.
    start, end = bit_of(case.acc_before, launched), bit_of(case.acc_after, launched)
    deck.lines.append(f"vdlaunch dlaunch 0 {level(end)}")
    deck.lines.append(f"xlaunch a{launched} clk dlaunch vdd vdd 0 sg13g2_dfrbpq_1")
    deck.lines.append(stored("xlaunch", start))
    for i in range(BITS):
        if i != launched:
            if bit_of(case.acc_before, i) != bit_of(case.acc_after, i):
                raise DeckError(f"{case.name}: bit {i} changes but has no launching flip-flop")
            deck.lines.append(f"va{i} a{i} 0 {level(bit_of(case.acc_before, i))}")
        if i == launched:
            deck.lines.append(f"vdin{i} din{i} 0 {level(bit_of(case.din, i))}")
            deck.lines.append(f"xdin{i} b{i} din{i} vdd 0 sg13g2_buf_1")
        else:
            deck.lines.append(f"vdin{i} b{i} 0 {level(bit_of(case.din, i))}")
        deck.lines.append(f"cwa{i} a{i} 0 {FLOP_NET_F:.3e}")
        deck.lines.append(f"cwb{i} b{i} 0 {FLOP_NET_F:.3e}")

    # capturing flip-flops
    for index, node in enumerate(outputs()):
        deck.lines.append(f"xcap_{node} q_{node} clk {node} vdd vdd 0 sg13g2_dfrbpq_1")
        deck.lines.append(stored(f"xcap_{node}", bit_of(before, index)))
        deck.lines.append(f"cw_{node} {node} 0 {FLOP_NET_F:.3e}")

    deck.lines += ["", f".tran {number(STEP_NS)}n {number(timing.end)}n 0 {number(MAX_STEP_NS)}n", ""]
    for index, node in enumerate(outputs()):
        deck.measure("tran", f"cp_pre_{node}", f"find v({node}) at={number(timing.launch)}n",
                     ("before", index, bit_of(before, index)))
        deck.measure("tran", f"cp_q_{node}", f"find v(q_{node}) at={number(timing.end - PROBE_NS)}n",
                     ("stored", index, bit_of(after, index)))
    if arrivals:
        clock = "trig v(clk) val='vdd/2' rise=1"
        deck.measure("tran", "cp_clock_to_q", f"{clock} targ v(a{launched}) val='vdd/2' cross=last",
                     ("clock_to_q", launched, None))
        for index, node in enumerate(outputs()):
            if bit_of(before, index) == bit_of(after, index):
                continue
            deck.measure("tran", f"cp_arrive_{node}", f"{clock} targ v({node}) val='vdd/2' cross=last",
                         ("arrive", index, None))
            deck.measure("tran", f"cp_t20_{node}", f"when v({node})='0.2*vdd' cross=last",
                         ("t20", index, None))
            deck.measure("tran", f"cp_t80_{node}", f"when v({node})='0.8*vdd' cross=last",
                         ("t80", index, None))

    # The batch analysis runs after this block, so the thread count holds for it.
    deck.lines += ["", ".control", "set num_threads=1", ".endc"]
    return deck


def judge(values, vdd, where):
    """True when every capturing flip-flop stores the right sum; a run that did not settle is an error."""
    right = True
    seen = {"before": set(), "stored": set()}
    for label, (meaning, value) in sorted(values.items()):
        kind, index, expected = meaning
        if kind == "before":
            low, high = SETTLED * vdd, (1 - SETTLED) * vdd
            if (expected and value < high) or (not expected and value > low):
                raise DeckError(f"{where}: {label} = {value:.3f} V is not settled at {expected} before launch")
        elif kind == "stored":
            low, high = STORED * vdd, (1 - STORED) * vdd
            if (expected and value < high) or (not expected and value > low):
                right = False
        else:
            continue
        seen[kind].add(index)
    for kind, indices in seen.items():
        missing = sorted(set(range(len(outputs()))) - indices)
        if missing:
            raise DeckError(f"{where}: no {kind} level of {', '.join(outputs()[i] for i in missing)}")
    return right
