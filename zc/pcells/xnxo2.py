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


class XnXo2(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "nMOS width (um)", default=0.50)
        self.param("wp", self.TypeDouble, "pMOS width (um)", default=0.90)

    def display_text_impl(self):
        return f"zc_xnxo2 wn={self.wn} wp={self.wp}"

    def produce_impl(self):
        draw(self.layout, self.cell, self.wn, self.wp)


def draw(layout, cell, wn, wp):
    n_top = N_BOTTOM + wn
    p_bottom = P_TOP - wp
    if p_bottom - n_top < CHANNEL - 1e-9:
        raise ValueError(f"wn + wp = {wn + wp:.2f} um leaves less than {CHANNEL} um of channel")
    if p_bottom < tp.VALUES["nwell_bottom"] + 0.31 - 1e-9:
        raise ValueError("pMOS row too close to the NWell edge")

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
    canvas.box(tp.ACTIV, X_VSS - half_cont, N_BOTTOM, X_C2 + half_cont, n_top)
    canvas.box(tp.ACTIV, X_C2B - half_cont, N_BOTTOM, X_C4 + half_cont, n_top)
    canvas.box(tp.ACTIV, X_C0 - half_cont, p_bottom, X_C2 + half_cont, P_TOP)
    canvas.box(tp.ACTIV, X_C2B - half_cont, p_bottom, X_VDD + half_cont, P_TOP)

    # -- Diffusion contacts ------------------------------------------------------
    n_span = {}
    for x in (X_VSS, X_C0, X_C1, X_C2, X_C2B, X_C3, X_C4):
        n_span[x] = dv.diffusion_contacts(canvas, x, N_BOTTOM, n_top)
    p_span = {}
    for x in (X_C0, X_C1, X_C2, X_C2B, X_C3, X_C4, X_VDD):
        p_span[x] = dv.diffusion_contacts(canvas, x, p_bottom, P_TOP)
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
    dv.gate(canvas, X_INV_N, N_BOTTOM - endcap, TRACK_HIGH)
    dv.poly_contact(canvas, X_INV_N, TRACK_HIGH)
    for x in (X_G01, X_G34):
        dv.gate(canvas, x, N_BOTTOM - endcap, P_TOP + endcap)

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
    dv.gate(canvas, X_INV_P, TRACK_LOW, P_TOP + endcap)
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
