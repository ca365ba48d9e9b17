# =============================================================================
# zc/pcells/xnxo2.py  zc_xnxo2 dual-output XOR/XNOR PCell
# =============================================================================

import klayout.db as db

from zc import template as tp
from zc.pcells import devices as dv

# -- Floorplan -----------------------------------------------------------------
# The nMOS row holds two islands (inverter, MN1 and MN2 | MN4 and MN3) and the
# pMOS row the mirror (MP1 and MP2 | MP4, MP3 and the inverter). The X half
# wants BN under the nMOS row and B over the pMOS row, and the XN half the
# reverse, so B and BN change tracks in the gap between the islands: BN rises
# on a poly line, B falls on another, and B crosses the top of BN's line on
# poly at the upper track level.

SITES = 11

GATE_TO_CONT = dv.CONT_TO_GATE + (dv.CONT_SIZE + dv.GATE_LENGTH) / 2
PAD_TO_POLY = dv.POLY_PAD / 2 + dv.POLY_SPACE + dv.GATE_LENGTH / 2

X_VSS = 0.27
X_INV_N = X_VSS + GATE_TO_CONT
X_C0 = 0.81
X_G01 = X_C0 + GATE_TO_CONT
X_C1 = X_G01 + GATE_TO_CONT
X_G12 = X_C1 + GATE_TO_CONT
X_C2 = X_G12 + PAD_TO_POLY
X_BN = X_C2 + PAD_TO_POLY
X_B = X_BN + dv.POLY_PAD + dv.POLY_SPACE
X_C2B = X_B + PAD_TO_POLY
X_G23 = X_C2B + PAD_TO_POLY
X_C3 = X_G23 + GATE_TO_CONT
X_G34 = X_C3 + GATE_TO_CONT
X_C4 = X_G34 + GATE_TO_CONT
X_INV_P = X_C4 + 0.285
X_VDD = X_INV_P + GATE_TO_CONT

# -- Heights -------------------------------------------------------------------

TRACK_LOW = 0.52          # B and BN under the nMOS row
TRACK_HIGH = 3.26         # B and BN over the pMOS row
N_BOTTOM = 0.76
P_TOP = 3.02
CHANNEL = 0.86
PIN_HEIGHT = 0.21
PIN_LOW = 0.11            # lower pin row, above the nMOS row
PIN_HIGH = 0.54           # upper pin row, above the nMOS row
BN_RISE = 2.86            # where BN leaves its poly line, under the B crossing
N_INV_BOTTOM = 0.48       # inverter nMOS may reach below the lower track level (pSD.j)
P_INV_TOP = 3.30          # inverter pMOS may reach above the upper track level (pSD.i)
NWELL_ENCLOSE = 0.31      # NW.c and NW.d
STEP = dv.GATE_LENGTH / 2 + dv.POLY_TO_ACTIV


class XnXo2(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "nMOS width (um)", default=0.40)
        self.param("wp", self.TypeDouble, "pMOS width (um)", default=0.62)
        self.param("wn_inv", self.TypeDouble, "inverter nMOS width (um)", default=0.74)
        self.param("wp_inv", self.TypeDouble, "inverter pMOS width (um)", default=1.12)

    def display_text_impl(self):
        return f"zc_xnxo2 wn={self.wn} wp={self.wp} wn_inv={self.wn_inv} wp_inv={self.wp_inv}"

    def produce_impl(self):
        draw(self.layout, self.cell, self.wn, self.wp, self.wn_inv, self.wp_inv)


def draw(layout, cell, wn, wp, wn_inv, wp_inv):
    n_top = max(N_BOTTOM + wn, N_INV_BOTTOM + wn_inv)
    n_bottom = n_top - wn
    n_inv_bottom = n_top - wn_inv
    p_bottom = min(P_TOP - wp, P_INV_TOP - wp_inv)
    p_top = p_bottom + wp
    p_inv_bottom = p_bottom
    p_inv_top = p_bottom + wp_inv
    if p_bottom - n_top < CHANNEL - 1e-9:
        raise ValueError(f"wn + wp = {wn + wp:.2f} um leaves less than {CHANNEL} um of channel")
    if min(p_bottom, p_inv_bottom) < tp.VALUES["nwell_bottom"] + NWELL_ENCLOSE - 1e-9:
        raise ValueError("pMOS Activ too close to the NWell edge")
    if n_top > tp.VALUES["nwell_bottom"] - NWELL_ENCLOSE + 1e-9:
        raise ValueError("nMOS Activ too close to the NWell edge")
    if p_inv_bottom < n_top + PIN_HIGH + dv.CONT_SIZE + dv.POLY_CONT_TO_ACTIV - 1e-9:
        raise ValueError("inverter pMOS reaches the B pin contact")

    canvas = dv.Canvas(layout, cell)
    width = SITES * tp.SITE_WIDTH
    dv.frame(canvas, width)
    dv.rail_pins(canvas, width)

    half_cont = dv.CONT_SIZE / 2 + dv.ACTIV_ENCLOSE_CONT
    endcap = dv.GATE_ENDCAP
    half_m1 = dv.METAL1_WIDTH / 2
    half_gate = dv.GATE_LENGTH / 2
    middle = (n_top + p_bottom) / 2

    # -- Islands -----------------------------------------------------------------
    # The inverters keep their own widths. Where one is the wider device its
    # Activ steps back from the next gate by the poly-to-Activ space.
    n_inv_right = X_G01 - STEP if wn_inv > wn else X_C0 + half_cont
    p_inv_left = X_G34 + STEP if wp_inv > wp else X_C4 - half_cont
    canvas.box(tp.ACTIV, X_VSS - half_cont, n_inv_bottom, n_inv_right, n_top)
    canvas.box(tp.ACTIV, X_C0 - half_cont, n_bottom, X_C2 + half_cont, n_top)
    canvas.box(tp.ACTIV, X_C2B - half_cont, n_bottom, X_C4 + half_cont, n_top)
    canvas.box(tp.ACTIV, X_C0 - half_cont, p_bottom, X_C2 + half_cont, p_top)
    canvas.box(tp.ACTIV, X_C2B - half_cont, p_bottom, X_C4 + half_cont, p_top)
    canvas.box(tp.ACTIV, p_inv_left, p_inv_bottom, X_VDD + half_cont, p_inv_top)

    # -- Diffusion contacts ------------------------------------------------------
    n_span = {X_VSS: dv.diffusion_contacts(canvas, X_VSS, n_inv_bottom, n_top)}
    n_span[X_C0] = dv.diffusion_contacts(canvas, X_C0, max(n_bottom, n_inv_bottom), n_top)
    for x in (X_C1, X_C2, X_C2B, X_C3, X_C4):
        n_span[x] = dv.diffusion_contacts(canvas, x, n_bottom, n_top)
    p_span = {X_VDD: dv.diffusion_contacts(canvas, X_VDD, p_inv_bottom, p_inv_top)}
    p_span[X_C4] = dv.diffusion_contacts(canvas, X_C4, p_bottom, min(p_top, p_inv_top))
    for x in (X_C0, X_C1, X_C2, X_C2B, X_C3):
        p_span[x] = dv.diffusion_contacts(canvas, x, p_bottom, p_top)
    cap = dv.METAL1_ENDCAP

    # rails
    dv.metal1(canvas, X_VSS - half_m1, 0, X_VSS + half_m1, n_span[X_VSS][1] + cap)
    dv.metal1(canvas, X_VDD - half_m1, p_span[X_VDD][0] - cap, X_VDD + half_m1, tp.ROW_HEIGHT)

    # straight columns: X, A, A, XN
    for x in (X_C1, X_C2, X_C2B, X_C3):
        dv.metal1(canvas, x - half_m1, n_span[x][0] - cap, x + half_m1, p_span[x][1] + cap)

    # column ends that drop to the lower track or climb to the upper one
    for x in (X_C0, X_C4):
        dv.metal1(canvas, x - half_m1, TRACK_LOW, x + half_m1, n_span[x][1] + cap)
        dv.metal1(canvas, x - half_m1, p_span[x][0] - cap, x + half_m1, TRACK_HIGH)

    # -- Gates ---------------------------------------------------------------------
    pad = dv.POLY_PAD / 2
    dv.gate(canvas, X_INV_N, n_inv_bottom - endcap, TRACK_HIGH)
    dv.poly_contact(canvas, X_INV_N, TRACK_HIGH)
    for x in (X_G01, X_G34):
        dv.gate(canvas, x, n_bottom - endcap, p_top + endcap)

    # g12: BN on the nMOS side, B on the pMOS side, B continuing as the crossing
    dv.gate(canvas, X_G12, TRACK_LOW, n_top + endcap)
    dv.poly_contact(canvas, X_G12, TRACK_LOW)
    dv.gate(canvas, X_G12, p_bottom - endcap, TRACK_HIGH)
    dv.poly_contact(canvas, X_G12, TRACK_HIGH)
    dv.poly_wire(canvas, X_G12, TRACK_HIGH, X_B, TRACK_HIGH)
    dv.poly_wire(canvas, X_B, TRACK_HIGH, X_B, TRACK_LOW)
    dv.poly_contact(canvas, X_B, TRACK_LOW)

    # BN up the gap on poly
    dv.poly_wire(canvas, X_BN, TRACK_LOW, X_BN, BN_RISE)
    dv.poly_contact(canvas, X_BN, TRACK_LOW)
    dv.poly_contact(canvas, X_BN, BN_RISE)

    # g23: B on the nMOS side, BN on the pMOS side
    dv.gate(canvas, X_G23, TRACK_LOW, n_top + endcap)
    dv.poly_contact(canvas, X_G23, TRACK_LOW)
    dv.gate(canvas, X_G23, p_bottom - endcap, TRACK_HIGH)
    dv.poly_contact(canvas, X_G23, TRACK_HIGH)

    # pMOS inverter gate, down to the lower track and to the B pin
    b_pin_y = n_top + PIN_HIGH + dv.CONT_SIZE / 2
    dv.gate(canvas, X_INV_P, TRACK_LOW, max(p_top, p_inv_top) + endcap)
    dv.poly_contact(canvas, X_INV_P, TRACK_LOW)
    dv.poly_contact(canvas, X_INV_P, b_pin_y)

    # A gates to the A columns
    dv.poly_wire(canvas, X_G01, middle, X_C2, middle)
    dv.poly_contact(canvas, X_C2, middle)
    dv.poly_wire(canvas, X_C2B, middle, X_G34, middle)
    dv.poly_contact(canvas, X_C2B, middle)

    # -- Tracks --------------------------------------------------------------------
    track = dv.METAL1_WIDTH / 2
    link = pad - dv.POLY_ENCLOSE_CONT + cap

    # lower: BN on the left, B on the right
    dv.metal1(canvas, X_C0 - half_m1, TRACK_LOW - track, X_BN + link, TRACK_LOW + track)
    dv.metal1(canvas, X_B - link, TRACK_LOW - track, X_INV_P + link, TRACK_LOW + track)

    # upper: B on the left, BN on the right
    dv.metal1(canvas, X_INV_N - link, TRACK_HIGH - track, X_G12 + link, TRACK_HIGH + track)
    dv.metal1(canvas, X_BN - half_m1, TRACK_HIGH - track, X_C4 + half_m1, TRACK_HIGH + track)
    dv.metal1(canvas, X_BN - half_m1, BN_RISE - dv.CONT_SIZE / 2 - cap, X_BN + half_m1, TRACK_HIGH)

    # -- Pins ----------------------------------------------------------------------
    low = n_top + PIN_LOW
    high = n_top + PIN_HIGH
    dv.pin(canvas, "X", 0.335, low, X_C1 + half_m1, low + PIN_HEIGHT)
    dv.pin(canvas, "A", X_C1 + half_m1 + dv.METAL1_SPACE, low, X_C2B + half_m1, low + PIN_HEIGHT)
    dv.pin(canvas, "XN", X_C3 - half_m1, low, 4.945, low + PIN_HEIGHT)
    dv.pin(canvas, "B", X_C3 + half_m1 + dv.METAL1_SPACE, high, 4.945, high + PIN_HEIGHT)

    canvas.merge()
