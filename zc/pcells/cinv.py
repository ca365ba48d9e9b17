# =============================================================================
# zc/pcells/cinv.py  zc_cinv carry inverter and repeater PCell
# =============================================================================

import klayout.db as db

from zc import template as tp
from zc.pcells import devices as dv

# -- Floorplan -----------------------------------------------------------------
# One diffusion strip a row. Columns and gates read CIN CIN_N VSS CIN_N COUT
# CIN_N VSS CIN COUT_N CIN VSS in the nMOS row and the same with VDD in the
# pMOS row: the inner inverter (one finger) drives CIN at the left edge, and
# the COUT and COUT_N inverters (two fingers each) share the middle supply
# column. The three CIN_N gates are joined by poly in the channel and
# contacted over the first supply column.
#
# CIN must reach its gates at the far end, past both outputs, so it runs over
# the middle of the pMOS row: every drain there has one contact at the
# channel and every supply column one contact at the rail. COUT leaves the
# channel to the CIN_N pin by moving one column right, on short lanes at the
# top of the nMOS row and at the foot of the pMOS row.

SITES = 7
FINGERS = 2

GATE_TO_CONT = dv.CONT_TO_GATE + (dv.CONT_SIZE + dv.GATE_LENGTH) / 2

C0 = 0.42                  # CIN, inner drain
G1 = C0 + GATE_TO_CONT     # CIN_N, inner
C1 = G1 + GATE_TO_CONT     # VSS and VDD
G2 = C1 + GATE_TO_CONT     # CIN_N
C2 = G2 + GATE_TO_CONT     # COUT
G3 = C2 + GATE_TO_CONT     # CIN_N
C3 = G3 + GATE_TO_CONT     # VSS and VDD, shared
G4 = C3 + GATE_TO_CONT     # CIN
C4 = G4 + GATE_TO_CONT     # COUT_N
G5 = C4 + GATE_TO_CONT     # CIN
C5 = G5 + GATE_TO_CONT     # VSS and VDD
X_CIN = G5 + dv.GATE_LENGTH / 2 + dv.POLY_PAD / 2   # CIN gate contact, right of G5

# -- Heights -------------------------------------------------------------------

N_FLOOR = 0.48             # nMOS clear of the tap's pSD (pSD.j)
P_CEILING = 3.30           # pMOS inside pSD (pSD.i)
NWELL_ENCLOSE = 0.31       # NW.c and NW.d
Y_PAD = 1.70               # gate contacts in the channel

# -- Pin reach, um -------------------------------------------------------------
# Each pin holds a Via1 footprint on two site-edge tracks.

CIN_N_SPAN = (0.68, 1.69)      # tracks 0.96 and 1.44, between the CIN and COUT columns
COUT_SPAN = (0.815, 2.065)     # tracks 0.96, 1.44 and 1.92
COUT_N_SPAN = (2.245, 3.025)   # tracks 2.40 and 2.88

HALF_M1 = dv.METAL1_WIDTH / 2
HALF_GATE = dv.GATE_LENGTH / 2
HALF_CONT = dv.CONT_SIZE / 2
ISLAND = HALF_CONT + dv.ACTIV_ENCLOSE_CONT
STEP = HALF_GATE + dv.POLY_TO_ACTIV
CAP = dv.METAL1_ENDCAP
ENCLOSE = dv.ACTIV_ENCLOSE_CONT
PIN_HEIGHT = tp.VALUES["via1_m1_short"]

# Least finger heights: a supply contact, a Metal1 space and the pin lane
# centred on the top drain contact in an nMOS finger; a drain contact, the CIN
# lane and a supply contact in a pMOS finger, a Metal1 space apart.
N_LEAST = ENCLOSE + dv.CONT_SIZE + CAP + dv.METAL1_SPACE + PIN_HEIGHT / 2 + HALF_CONT + ENCLOSE
P_LEAST = 2 * (ENCLOSE + dv.CONT_SIZE) + CAP + 2 * dv.METAL1_SPACE + dv.METAL1_WIDTH
P_MOST = P_CEILING - tp.VALUES["nwell_bottom"] - NWELL_ENCLOSE

# The nMOS pin lanes stay a Metal1 space below the CIN gate contact, which is
# closer than the NWell edge.
N_MOST = min(tp.VALUES["nwell_bottom"] - NWELL_ENCLOSE,
             Y_PAD - CAP - dv.METAL1_SPACE + ENCLOSE - PIN_HEIGHT / 2) - N_FLOOR
INNER_LEAST = 2 * ENCLOSE + dv.CONT_SIZE


class Cinv(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "output inverter nMOS width (um)", default=1.48)
        self.param("wp", self.TypeDouble, "output inverter pMOS width (um)", default=2.24)
        self.param("wn_inner", self.TypeDouble, "inner inverter nMOS width (um)", default=0.74)
        self.param("wp_inner", self.TypeDouble, "inner inverter pMOS width (um)", default=1.12)

    def display_text_impl(self):
        return f"zc_cinv wn={self.wn} wp={self.wp} wn_inner={self.wn_inner} wp_inner={self.wp_inner}"

    def produce_impl(self):
        draw(self.layout, self.cell, self.wn, self.wp, self.wn_inner, self.wp_inner)


def check(n_finger, p_finger, wn_inner, wp_inner):
    for name, finger, least, most in (("nMOS", n_finger, N_LEAST, N_MOST), ("pMOS", p_finger, P_LEAST, P_MOST)):
        if finger < least - 1e-9:
            raise ValueError(f"{name} fingers narrower than {least:.3f} um leave no room for the lanes")
        if finger > most + 1e-9:
            raise ValueError(f"{name} fingers wider than {most:.3f} um leave too little channel")
    for name, width, finger in (("nMOS", wn_inner, n_finger), ("pMOS", wp_inner, p_finger)):
        if width < INNER_LEAST - 1e-9:
            raise ValueError(f"inner {name} narrower than {INNER_LEAST:.2f} um holds no contact")
        if width > finger + 1e-9:
            raise ValueError(f"inner {name} of {width:.3f} um is wider than an output finger")


def one_contact(canvas, x, y):
    """One contact whose lowest edge is at y; returns its span."""
    dv.contact(canvas, x, y + HALF_CONT)
    return y, y + dv.CONT_SIZE


def draw(layout, cell, wn, wp, wn_inner, wp_inner):
    n_finger, p_finger = round(wn / FINGERS, 4), round(wp / FINGERS, 4)
    check(n_finger, p_finger, wn_inner, wp_inner)

    canvas = dv.Canvas(layout, cell)
    width = SITES * tp.SITE_WIDTH
    dv.frame(canvas, width)
    dv.rail_pins(canvas, width)

    # -- Islands -----------------------------------------------------------------
    # Every finger keeps its rail-side edge. Where the inner finger is the
    # shorter, the output Activ beyond it steps back from G1.
    n_top = N_FLOOR + n_finger
    p_bottom = P_CEILING - p_finger
    n_inner_top = N_FLOOR + wn_inner
    p_inner_bottom = P_CEILING - wp_inner
    n_left = C1 - ISLAND if n_finger <= wn_inner + 1e-9 else G1 + STEP
    p_left = C1 - ISLAND if p_finger <= wp_inner + 1e-9 else G1 + STEP
    canvas.box(tp.ACTIV, C0 - ISLAND, N_FLOOR, C1 + ISLAND, n_inner_top)
    canvas.box(tp.ACTIV, n_left, N_FLOOR, C5 + ISLAND, n_top)
    canvas.box(tp.ACTIV, C0 - ISLAND, p_inner_bottom, C1 + ISLAND, P_CEILING)
    canvas.box(tp.ACTIV, p_left, p_bottom, C5 + ISLAND, P_CEILING)

    # -- Gates ---------------------------------------------------------------------
    for x in (G1, G2, G3, G4, G5):
        dv.gate(canvas, x, N_FLOOR - dv.GATE_ENDCAP, P_CEILING + dv.GATE_ENDCAP)

    # Each bar is as tall as a contact pad, so no poly notch opens beside the pad.
    pad = dv.POLY_PAD / 2
    canvas.box(tp.GATPOLY, G1 - HALF_GATE, Y_PAD - pad, G3 + HALF_GATE, Y_PAD + pad)
    dv.contact(canvas, C1, Y_PAD)
    canvas.box(tp.GATPOLY, G4 - HALF_GATE, Y_PAD - pad, X_CIN + pad, Y_PAD + pad)
    dv.contact(canvas, X_CIN, Y_PAD)

    # -- Supply columns ------------------------------------------------------------
    # One contact at the rail end of each, clear of the lanes
    for x in (C1, C3, C5):
        low = one_contact(canvas, x, N_FLOOR + ENCLOSE)
        dv.metal1(canvas, x - HALF_M1, 0, x + HALF_M1, low[1] + CAP)
        high = one_contact(canvas, x, P_CEILING - ENCLOSE - dv.CONT_SIZE)
        dv.metal1(canvas, x - HALF_M1, high[0] - CAP, x + HALF_M1, tp.ROW_HEIGHT)

    # -- Output drains -------------------------------------------------------------
    # nMOS contacts hang from the top of the finger, the top one under the pin
    # lane; the pMOS drain has a single contact at the channel.
    lane_low = n_top - ENCLOSE - HALF_CONT - PIN_HEIGHT / 2
    lane = (lane_low, lane_low + PIN_HEIGHT)
    p_contact = p_bottom + ENCLOSE
    for x in (C2, C4):
        y = n_top - ENCLOSE - dv.CONT_SIZE
        lowest = y
        while y >= N_FLOOR + ENCLOSE - 1e-9:
            lowest = one_contact(canvas, x, y)[0]
            y -= dv.CONTACT_PITCH
        one_contact(canvas, x, p_contact)
        dv.metal1(canvas, x - HALF_M1, lowest - CAP, x + HALF_M1, lane[1])
        dv.metal1(canvas, x - HALF_M1 - CAP, p_contact, x + HALF_M1 + CAP, p_contact + dv.CONT_SIZE)

    # COUT: pin lane over the nMOS drain, up the C3 line, back under the pMOS drain
    dv.metal1(canvas, C3 - HALF_M1, lane[0], C3 + HALF_M1, p_contact + dv.CONT_SIZE)
    dv.metal1(canvas, C2 - HALF_M1 - CAP, p_contact, C3 + HALF_M1, p_contact + dv.CONT_SIZE)

    # COUT_N: straight up the channel
    dv.metal1(canvas, C4 - HALF_M1, lane[0], C4 + HALF_M1, p_contact + dv.CONT_SIZE)

    # -- CIN -----------------------------------------------------------------------
    n_span = dv.diffusion_contacts(canvas, C0, N_FLOOR, n_inner_top)
    p_span = dv.diffusion_contacts(canvas, C0, p_inner_bottom, P_CEILING)
    dv.metal1(canvas, C0 - HALF_M1, n_span[0] - CAP, C0 + HALF_M1, p_span[1] + CAP)

    cin_lane = p_contact + dv.CONT_SIZE + dv.METAL1_SPACE
    cin_top = cin_lane + dv.METAL1_WIDTH
    dv.metal1(canvas, C0 - HALF_M1, cin_lane, X_CIN + HALF_M1, cin_top)
    dv.metal1(canvas, X_CIN - HALF_M1, Y_PAD - HALF_CONT - CAP, X_CIN + HALF_M1, cin_top)

    # -- Pins ----------------------------------------------------------------------
    dv.pin(canvas, "CIN_N", CIN_N_SPAN[0], Y_PAD - PIN_HEIGHT / 2, CIN_N_SPAN[1], Y_PAD + PIN_HEIGHT / 2)
    dv.pin(canvas, "COUT", COUT_SPAN[0], lane[0], COUT_SPAN[1], lane[1])
    dv.pin(canvas, "COUT_N", COUT_N_SPAN[0], lane[0], COUT_N_SPAN[1], lane[1])

    canvas.merge()
