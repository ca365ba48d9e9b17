# =============================================================================
# zc/pcells/fa20c.py  zc_fa20c complemented-carry full adder PCell
# =============================================================================

import klayout.db as db

from zc import template as tp
from zc.pcells import devices as dv

# -- Floorplan -----------------------------------------------------------------
# Two diffusion islands. The first holds the XOR-XNOR module with the B
# inverter at the cell edge (VSS BN X A XN B in the nMOS row). The second holds
# the sum and carry pass gates and both carry stacks, which share the rail
# column (X S CIN_N COUT_N CN1 VSS CN2 COUT_N). Tracks below the nMOS row (L1,
# L2) and above the pMOS row (H1, H2) carry B, X, XN and A from the first
# island to the second: B on L1, X on L2, XN on H1 and A on H2.
#
# COUT_N crosses the shared rail column low in the nMOS row, so that column
# takes its nMOS contact low, and the carry A gates are joined by poly in the
# channel above it.
#
# X and XN change sides at the XN|X column of the XOR, which Metal1 and poly
# cannot resolve inside the row, so two short Metal2 jumpers carry them there.
# A third takes B on L1 over the VSS strap of the shared rail column, below
# the COUT_N pin, which keeps two tracks clear of it.

SITES = 18

C0 = 0.27                  # VSS, inverter source
G0 = C0 + 0.255            # B, inverter
C1 = G0 + 0.255            # BN
G1 = C1 + 0.255            # A
C2 = G1 + 0.255            # X | XN
G2 = C2 + 0.255            # BN
C3 = G2 + 0.39             # A, clear of the BN gate contact
G3 = C3 + 0.255            # B
C4 = G3 + 0.255            # XN | X
G4 = C4 + 0.48             # A, one Metal2 pitch from C4
C5 = G4 + 0.41             # B
XB = C5 + 0.37             # B poly line through the break
XU = C5 + 0.855            # X contact on the pass-gate poly, in the break
D0 = XU + 0.37             # X | XN
T0 = D0 + 0.255            # CIN_N
D1 = T0 + 0.255            # S
XP = D1 + 0.39             # CIN_N contact on the poly under S
T1 = XP + 0.395            # X | XN
D2 = T1 + 0.255            # CIN_N
T2 = D2 + 0.295            # X | XN, carry side (Act.c at the width step)
D3 = T2 + 0.255            # COUT_N
K0 = D3 + 0.255            # B, first stack
D4 = K0 + 0.155            # CN1, A crosses the pMOS row here
K1 = D4 + 0.155            # A, first stack
D5 = K1 + 0.255            # VSS
K2 = D5 + 0.255            # A, second stack
D6 = K2 + 0.155            # CN2
K3 = D6 + 0.155            # B, second stack
D7 = K3 + 0.255            # COUT_N

# -- Heights -------------------------------------------------------------------

N_TOP = 1.44
P_BOTTOM = 2.06
L1 = (0.44, 0.60)          # 0.22 from the rail, which is wide (M1.e)
L2 = (0.78, 0.94)
H1 = (2.82, 2.98)
H2 = (3.16, 3.32)
CPAD = 1.75                # gate contacts in the channel
C_LOW = (1.56, 1.77)       # S pin
COUT = (1.28, 1.49)        # COUT_N pin, under the carry A contact
C_MID = (1.645, 1.855)     # CIN_N pin
C_HIGH = (1.95, 2.11)      # B to its poly line
L1_GATE = 0.48             # gate contacts on L1
PIN = 0.21
N_CONT = 1.25              # high, to keep L2 clear
N_CONT_LOW = 0.91
P_CONT = 2.34
P_CONT_HIGH = 2.68
U_LOW = (0.22, 0.35)       # poly under the nMOS row
U_HIGH = (3.43, 3.56)      # poly over the pMOS row
ENDCAP = dv.GATE_ENDCAP
HALF = dv.CONT_SIZE / 2
HALF_M1 = dv.METAL1_WIDTH / 2
HALF_GATE = dv.GATE_LENGTH / 2
PAD = dv.POLY_PAD / 2
CAP = dv.METAL1_ENDCAP
VIA1 = (19, 0)
METAL2 = (10, 0)

# Widths the floorplan holds (um): narrow devices keep L2 and H1 clear, wide
# nMOS keep room for a gate contact on L1, wide pMOS stay inside pSD, and every
# device holds the fixed contact heights. The carry nMOS must reach down to
# the low rail contact and stay clear of the carry B contacts on L1.
LIMITS = {"wn":       (0.34, 0.40), "wp":       (0.43, 0.62),
          "wn_inv":   (0.34, 0.74), "wp_inv":   (0.43, 1.24),
          "wn_sum":   (0.34, 0.40), "wp_sum":   (0.43, 0.62),
          "wn_carry": (0.68, 0.74), "wp_carry": (0.43, 1.24)}


class Fa20c(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "XOR nMOS width (um)", default=0.40)
        self.param("wp", self.TypeDouble, "XOR pMOS width (um)", default=0.62)
        self.param("wn_inv", self.TypeDouble, "inverter nMOS width (um)", default=0.74)
        self.param("wp_inv", self.TypeDouble, "inverter pMOS width (um)", default=1.12)
        self.param("wn_sum", self.TypeDouble, "sum nMOS width (um)", default=0.40)
        self.param("wp_sum", self.TypeDouble, "sum pMOS width (um)", default=0.62)
        self.param("wn_carry", self.TypeDouble, "carry nMOS width (um)", default=0.74)
        self.param("wp_carry", self.TypeDouble, "carry pMOS width (um)", default=1.12)

    def display_text_impl(self):
        return (f"zc_fa20c wn={self.wn} wp={self.wp} inv={self.wn_inv}/{self.wp_inv} "
                f"sum={self.wn_sum}/{self.wp_sum} carry={self.wn_carry}/{self.wp_carry}")

    def produce_impl(self):
        draw(self.layout, self.cell, wn=self.wn, wp=self.wp, wn_inv=self.wn_inv,
             wp_inv=self.wp_inv, wn_sum=self.wn_sum, wp_sum=self.wp_sum,
             wn_carry=self.wn_carry, wp_carry=self.wp_carry)


# -- Drawing helpers -----------------------------------------------------------

def _vline(canvas, x, y1, y2):
    dv.metal1(canvas, x - HALF_M1, min(y1, y2), x + HALF_M1, max(y1, y2))


def _hline(canvas, x1, x2, track):
    dv.metal1(canvas, min(x1, x2), track[0], max(x1, x2), track[1])


def _column(canvas, x, centres):
    """Diffusion contacts at x; returns the Metal1 span over them."""
    for y in centres:
        dv.contact(canvas, x, y)
    return min(centres) - HALF - CAP, max(centres) + HALF + CAP


def _gate_contact(canvas, x, y):
    """Poly pad with contact and its Metal1 landing."""
    dv.poly_contact(canvas, x, y)
    dv.metal1(canvas, x - HALF - CAP, y - HALF, x + HALF + CAP, y + HALF)


def _via1(canvas, x, y, horizontal):
    """Via1 with Metal1 and Metal2 enclosures; horizontal gives the long M1 side."""
    half = 0.095
    canvas.box(VIA1, x - half, y - half, x + half, y + half)
    if horizontal:
        dv.metal1(canvas, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    else:
        dv.metal1(canvas, x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def _metal2(canvas, x, y1, y2):
    canvas.box(METAL2, x - 0.10, min(y1, y2) - 0.145, x + 0.10, max(y1, y2) + 0.145)


# -- Cell ----------------------------------------------------------------------

def _track_pair(x1, x2):
    """Span of the first two Metal2 tracks whose Via1 footprints fit in x1..x2."""
    pitch = tp.VALUES["metal2_pitch"]
    half = tp.VALUES["via1_m1_long"] / 2
    k = int((x1 + half) / pitch + 0.999999)
    left = k * pitch
    if left + pitch + half > x2 + 1e-9:
        raise ValueError(f"no two tracks between {x1:.3f} and {x2:.3f} um")
    return round(left - half, 3), round(left + pitch + half, 3)


def _pins():
    a = _track_pair(D0, K1)
    b = _track_pair(D0 + HALF_M1 + 0.13, K0 - 0.3)
    cin = _track_pair(XP - HALF - CAP, D3 - HALF_M1 - 0.18)
    s = _track_pair(XB + HALF + CAP + 0.18, XP - HALF - CAP - 0.18)
    cout = _track_pair(D3 - HALF_M1, D7 + HALF_M1)
    return [("A", a[0], a[1], H2[0], H2[0] + PIN),
            ("B", b[0], b[1], L1[0], L1[0] + PIN),
            ("CIN_N", min(cin[0], XP - HALF - CAP), max(cin[1], D2 + HALF_M1), *C_MID),
            ("S", min(s[0], D1 - HALF_M1), max(s[1], D1 + HALF_M1), *C_LOW),
            ("COUT_N", min(cout[0], D3 - HALF_M1), max(cout[1], D7 + HALF_M1), *COUT)]


def draw(layout, cell, wn, wp, wn_inv, wp_inv, wn_sum, wp_sum, wn_carry, wp_carry):
    widths = {"wn": wn, "wp": wp, "wn_inv": wn_inv, "wp_inv": wp_inv,
              "wn_sum": wn_sum, "wp_sum": wp_sum, "wn_carry": wn_carry, "wp_carry": wp_carry}
    for name, value in widths.items():
        low, high = LIMITS[name]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise ValueError(f"{name} = {value:.3f} um is outside {low:.2f} to {high:.2f} um, "
                             "which this floorplan holds")

    canvas = dv.Canvas(layout, cell)
    width = SITES * tp.SITE_WIDTH
    dv.frame(canvas, width)
    dv.rail_pins(canvas, width)

    # -- Devices -------------------------------------------------------------------
    # (gate x, left column, right column, n width, p width)
    xor_devices = [(G0, C0, C1, wn_inv, wp_inv), (G1, C1, C2, wn, wp), (G2, C2, C3, wn, wp),
                   (G3, C3, C4, wn, wp), (G4, C4, C5, wn, wp)]
    tg_devices = [(T0, D0, D1, wn_sum, wp_sum), (T1, D1, D2, wn_sum, wp_sum)]
    tg_devices += [(g, left, right, wn_carry, wp_carry)
                   for g, left, right in ((T2, D2, D3), (K0, D3, D4), (K1, D4, D5),
                                          (K2, D5, D6), (K3, D6, D7))]
    ext = dv.ACTIV_ENCLOSE_CONT + HALF
    for devices in (xor_devices, tg_devices):
        for k, (g, left, right, wn_dev, wp_dev) in enumerate(devices):
            x1 = left - ext if k == 0 else left
            x2 = right + ext if k == len(devices) - 1 else right
            # the wide inverter stops short of the next gate (Act.c, Gat.d)
            end = G1 - HALF_GATE - dv.POLY_TO_ACTIV if g == G0 else x2
            canvas.box(tp.ACTIV, x1, N_TOP - wn_dev, end, N_TOP)
            canvas.box(tp.ACTIV, x1, P_BOTTOM, end, P_BOTTOM + wp_dev)
        # contact landings of shared columns
        for (_, _, right, wn_a, wp_a), (_, _, _, wn_b, wp_b) in zip(devices, devices[1:]):
            canvas.box(tp.ACTIV, right - ext, N_TOP - min(wn_a, wn_b), right + ext, N_TOP)
            canvas.box(tp.ACTIV, right - ext, P_BOTTOM, right + ext, P_BOTTOM + min(wp_a, wp_b))

    # -- Gates ---------------------------------------------------------------------
    # (x, bottom, top) of each poly line over both rows or one
    n_bottom = {g: N_TOP - w_n for g, _, _, w_n, _ in xor_devices + tg_devices}
    p_top = {g: P_BOTTOM + w_p for g, _, _, _, w_p in xor_devices + tg_devices}
    for g in (G0, G1, G2, G3, G4, T0, K0, K1, K2, K3):
        dv.gate(canvas, g, n_bottom[g] - ENDCAP, p_top[g] + ENDCAP)
    for g in (T1, T2):
        dv.gate(canvas, g, n_bottom[g] - ENDCAP, N_TOP + ENDCAP)
        dv.gate(canvas, g, P_BOTTOM - ENDCAP, p_top[g] + ENDCAP)

    # -- Diffusion contacts --------------------------------------------------------
    # second contacts where the wide devices leave room for them
    enclose = dv.ACTIV_ENCLOSE_CONT + HALF
    n_low = {C0: wn_inv}
    p_high = {C0: wp_inv, D3: wp_carry, D5: wp_carry, D7: wp_carry}
    spans = {}
    for x in (C0, C1, C2, C3, C4, C5, D0, D1, D2, D3, D5, D7):
        n_centres = [N_CONT]
        if x in n_low and N_TOP - n_low[x] <= N_CONT_LOW - enclose + 1e-9:
            n_centres.insert(0, N_CONT_LOW)
        if x == D5:
            n_centres = [N_CONT_LOW]
        p_centres = [P_CONT]
        if x in p_high and P_BOTTOM + p_high[x] >= P_CONT_HIGH + enclose - 1e-9:
            p_centres.append(P_CONT_HIGH)
        spans[x, "n"] = _column(canvas, x, n_centres)
        spans[x, "p"] = _column(canvas, x, p_centres)

    # rails
    for x in (C0, D5):
        _vline(canvas, x, 0.0, spans[x, "n"][1])
        _vline(canvas, x, spans[x, "p"][0], tp.ROW_HEIGHT)

    # straight columns: BN, A, B, S, CIN_N, COUT_N
    for x in (C1, C3, C5, D1, D2, D3, D7):
        _vline(canvas, x, spans[x, "n"][0], spans[x, "p"][1])

    # -- B -------------------------------------------------------------------------
    # L1 gate contacts sit 0.04 um low, which M1.e allows over so short a run,
    # so that they clear wide nMOS. The inverter gate takes its contact under
    # C1, away from the VSS strap.
    # The carry B contacts sit beside their gates, away from the A gates.
    b_left = K0 + HALF_GATE - PAD
    b_right = K3 - HALF_GATE + PAD
    for g, x in ((G0, C1), (G3, G3), (K0, b_left), (K3, b_right)):
        dv.poly_wire(canvas, g, L1_GATE, g, n_bottom[g] - ENDCAP)
        canvas.box(tp.GATPOLY, min(g - HALF_GATE, x), L1_GATE - PAD, max(g + HALF_GATE, x),
                   L1_GATE + PAD)
        dv.poly_contact(canvas, x, L1_GATE)
        dv.metal1(canvas, x - HALF - CAP, L1_GATE - HALF, x + HALF + CAP, L1[1])

    # over the VSS strap of the shared rail column on Metal2
    jump_left = D5 - HALF_M1 - 0.18 - 0.145
    jump_right = D5 + HALF_M1 + 0.18 + 0.145
    _hline(canvas, C1 - HALF - CAP, jump_left, L1)
    _hline(canvas, jump_right, b_right, L1)
    for x in (jump_left, jump_right):
        _via1(canvas, x, sum(L1) / 2, horizontal=True)
    canvas.box(METAL2, jump_left - 0.145, sum(L1) / 2 - 0.10, jump_right + 0.145,
               sum(L1) / 2 + 0.10)

    # C5 reaches L1 on a poly line through the break
    _hline(canvas, C5 - HALF_M1, XB + HALF + CAP, C_HIGH)
    _gate_contact(canvas, XB, sum(C_HIGH) / 2)
    dv.poly_wire(canvas, XB, sum(C_HIGH) / 2, XB, L1_GATE)
    dv.poly_contact(canvas, XB, L1_GATE)
    dv.metal1(canvas, XB - HALF - CAP, L1_GATE - HALF, XB + HALF + CAP, L1[1])

    # -- BN ------------------------------------------------------------------------
    _gate_contact(canvas, G2, CPAD)
    _hline(canvas, C1 - HALF_M1, G2 + HALF + CAP, (CPAD - HALF, CPAD + HALF))

    # -- A -------------------------------------------------------------------------
    _gate_contact(canvas, G4, CPAD)
    _hline(canvas, C3 - HALF_M1, G4 + HALF + CAP, (CPAD - HALF, CPAD + HALF))
    # G1 takes its contact over C2, clear of the wide inverter pMOS
    for g, x in ((G1, C2), (G4, G4)):
        dv.poly_wire(canvas, g, p_top[g] + ENDCAP, g, sum(H2) / 2)
        canvas.box(tp.GATPOLY, g - HALF_GATE, sum(H2) / 2 - PAD, x, sum(H2) / 2 + PAD)
        dv.poly_contact(canvas, x, sum(H2) / 2)
    _hline(canvas, C2 - HALF - CAP, D4 + HALF_M1, H2)
    # down at the uncontacted CN1 node to the carry A gates, joined in the channel
    _vline(canvas, D4, CPAD - HALF, H2[1])
    # the contact sits right of the gate, clear of the B gate
    a_carry = K1 - HALF_GATE + PAD
    _hline(canvas, D4 - HALF_M1, a_carry, (CPAD - HALF, CPAD + HALF))
    canvas.box(tp.GATPOLY, K1 - HALF_GATE, CPAD - PAD, a_carry, CPAD + PAD)
    _gate_contact(canvas, a_carry, CPAD)
    canvas.box(tp.GATPOLY, K1 - HALF_GATE, CPAD - HALF_GATE, K2 + HALF_GATE, CPAD + HALF_GATE)

    # -- COUT_N --------------------------------------------------------------------
    _hline(canvas, D3 - HALF_M1, D7 + HALF_M1, COUT)

    # -- X and XN ------------------------------------------------------------------
    _vline(canvas, C2, L2[0], spans[C2, "n"][1])
    _vline(canvas, C2, spans[C2, "p"][0], H1[1])
    _vline(canvas, D0, L2[0], spans[D0, "n"][1])
    _vline(canvas, D0, spans[D0, "p"][0], H1[1])
    _hline(canvas, C2 - HALF_M1, D0 + HALF_M1, L2)
    _hline(canvas, C2 - HALF_M1, T1 + HALF + CAP, H1)
    dv.poly_wire(canvas, T1, p_top[T1] + ENDCAP, T1, sum(H1) / 2)
    _gate_contact(canvas, T1, sum(H1) / 2)

    # pass gates share one gate pair through poly below and above the rows
    for g in (T1, T2):
        dv.poly_wire(canvas, g, n_bottom[g] - ENDCAP, g, U_LOW[0] + HALF_GATE)
        dv.poly_wire(canvas, g, p_top[g] + ENDCAP, g, U_HIGH[1] - HALF_GATE)
    canvas.box(tp.GATPOLY, XU - HALF_GATE, U_LOW[0], T2 + HALF_GATE, U_LOW[1])
    canvas.box(tp.GATPOLY, T1 - HALF_GATE, U_HIGH[0], T2 + HALF_GATE, U_HIGH[1])
    dv.poly_wire(canvas, XU, U_LOW[0] + HALF_GATE, XU, sum(L2) / 2)
    _gate_contact(canvas, XU, sum(L2) / 2)

    # XN|X column: XN climbs to H1 and X drops to L2 on Metal2
    dv.metal1(canvas, C4 - 0.16, spans[C4, "n"][0], C4 + 0.16, spans[C4, "n"][0] + 0.29)
    _via1(canvas, C4, L2[1] + 0.18 + 0.145, horizontal=False)
    _via1(canvas, C4, H1[1] - 0.145, horizontal=False)
    _metal2(canvas, C4, L2[1] + 0.18 + 0.145, H1[1] - 0.145)
    _vline(canvas, C4, *spans[C4, "p"])
    dv.metal1(canvas, C4 - HALF_M1, P_CONT - 0.105, G4 + 0.145, P_CONT + 0.105)
    _via1(canvas, G4, P_CONT, horizontal=True)
    _via1(canvas, G4, L2[0] + 0.105, horizontal=True)
    _metal2(canvas, G4, L2[0] + 0.105, P_CONT)

    # -- CIN_N ---------------------------------------------------------------------
    # The CIN_N gate reaches its diffusion on poly under the S column.
    dv.poly_wire(canvas, T0, CPAD, XP, CPAD)
    dv.poly_contact(canvas, XP, CPAD)

    # -- Pins ----------------------------------------------------------------------
    for name, x1, x2, y1, y2 in _pins():
        dv.pin(canvas, name, x1, y1, x2, y2)

    canvas.merge()
