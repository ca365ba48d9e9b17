# =============================================================================
# zc/pcells/cinv.py  zc_cinv carry inverter and repeater PCell
# =============================================================================

import klayout.db as db

from zc import template as tp
from zc.pcells import devices as dv

# -- Floorplan -----------------------------------------------------------------
# One diffusion strip a row. Columns and gates read VSS CIN_N COUT CIN_N VSS
# COUT COUT_N COUT VSS in the nMOS row and the same with VDD in the pMOS row,
# so the two inverters of two fingers share the middle supply column.
#
# CIN_N crosses the COUT drain column on a Metal1 lane in the channel to reach
# two tracks, so COUT leaves its drains on one lane below and one above it and
# joins them on the second inverter's gate contact, right of the middle column.
# The middle column's contacts keep away from the channel for those two lanes.

SITES = 6
FINGERS = 2

GATE_TO_CONT = dv.CONT_TO_GATE + (dv.CONT_SIZE + dv.GATE_LENGTH) / 2

C0 = 0.42                  # VSS and VDD
G1 = C0 + GATE_TO_CONT     # CIN_N
C1 = G1 + GATE_TO_CONT     # COUT
G2 = C1 + GATE_TO_CONT     # CIN_N
C2 = G2 + GATE_TO_CONT     # VSS and VDD, shared
G3 = C2 + GATE_TO_CONT     # COUT
C3 = G3 + GATE_TO_CONT     # COUT_N
G4 = C3 + GATE_TO_CONT     # COUT
C4 = G4 + GATE_TO_CONT     # VSS and VDD
X_JOIN = G2 + dv.GATE_LENGTH / 2 + dv.POLY_SPACE + dv.POLY_PAD / 2   # COUT gate contact

# -- Heights -------------------------------------------------------------------

N_TOP = 1.22
P_BOTTOM = 2.18
N_FLOOR = 0.48             # nMOS clear of the tap's pSD (pSD.j)
P_CEILING = 3.30           # pMOS inside pSD (pSD.i)
LANE_LOW = (1.33, 1.54)    # COUT, and the COUT_N stub
LANE_MID = (1.72, 1.93)    # CIN_N
LANE_HIGH = (2.11, 2.27)   # COUT
Y_JOIN = 1.80              # COUT gate contact

# -- Pin reach, um -------------------------------------------------------------
# Each pin holds a Via1 footprint on two site-edge tracks.

CIN_N_SPAN = (0.335, 1.105)    # tracks 0.48 and 0.96
COUT_LEFT = 0.815              # tracks 0.96 and 1.44 on the low lane
COUT_N_RIGHT = 2.545           # track 2.40 on the stub
COUT_N_LEFT = 1.815            # track 1.92 on the widened nMOS drain

HALF_M1 = dv.METAL1_WIDTH / 2
HALF_GATE = dv.GATE_LENGTH / 2
HALF_CONT = dv.CONT_SIZE / 2
ISLAND = HALF_CONT + dv.ACTIV_ENCLOSE_CONT
STEP = HALF_GATE + dv.POLY_TO_ACTIV
CAP = dv.METAL1_ENDCAP

# a shared contact needs this much Activ beyond a COUT lane's edge
SHARED_ROOM = dv.METAL1_SPACE + CAP + dv.CONT_SIZE + dv.ACTIV_ENCLOSE_CONT


class Cinv(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("wn1", self.TypeDouble, "first inverter nMOS width (um)", default=1.48)
        self.param("wp1", self.TypeDouble, "first inverter pMOS width (um)", default=2.24)
        self.param("wn2", self.TypeDouble, "second inverter nMOS width (um)", default=1.48)
        self.param("wp2", self.TypeDouble, "second inverter pMOS width (um)", default=2.24)

    def display_text_impl(self):
        return f"zc_cinv wn1={self.wn1} wp1={self.wp1} wn2={self.wn2} wp2={self.wp2}"

    def produce_impl(self):
        draw(self.layout, self.cell, self.wn1, self.wp1, self.wn2, self.wp2)


def contacts(canvas, x, bottom, top):
    """Contacts of one column kept between bottom and top, and the Metal1 span over them."""
    enclose = dv.ACTIV_ENCLOSE_CONT
    return dv.diffusion_contacts(canvas, x, bottom - enclose, top + enclose)


def draw(layout, cell, wn1, wp1, wn2, wp2):
    n_finger1, p_finger1, n_finger2, p_finger2 = (round(w / FINGERS, 4)
                                                  for w in (wn1, wp1, wn2, wp2))
    if max(n_finger1, n_finger2) > N_TOP - N_FLOOR + 1e-9:
        raise ValueError(f"nMOS fingers wider than {N_TOP - N_FLOOR:.2f} um reach the tap's pSD")
    if max(p_finger1, p_finger2) > P_CEILING - P_BOTTOM + 1e-9:
        raise ValueError(f"pMOS fingers wider than {P_CEILING - P_BOTTOM:.2f} um leave pSD")
    if min(n_finger1, n_finger2) < N_TOP - LANE_LOW[0] + SHARED_ROOM - 1e-9:
        raise ValueError("nMOS fingers too narrow for a shared VSS contact clear of the COUT lane")
    if min(p_finger1, p_finger2) < LANE_HIGH[1] - P_BOTTOM + SHARED_ROOM - 1e-9:
        raise ValueError("pMOS fingers too narrow for a shared VDD contact clear of the COUT lane")

    canvas = dv.Canvas(layout, cell)
    width = SITES * tp.SITE_WIDTH
    dv.frame(canvas, width)
    dv.rail_pins(canvas, width)

    # -- Islands -----------------------------------------------------------------
    # Where one inverter is wider its Activ steps back from the other's gate.
    n_bottom1, n_bottom2 = N_TOP - n_finger1, N_TOP - n_finger2
    p_top1, p_top2 = P_BOTTOM + p_finger1, P_BOTTOM + p_finger2
    n_right1 = G3 - STEP if n_finger1 > n_finger2 else C2 + ISLAND
    n_left2 = G2 + STEP if n_finger2 > n_finger1 else C2 - ISLAND
    p_right1 = G3 - STEP if p_finger1 > p_finger2 else C2 + ISLAND
    p_left2 = G2 + STEP if p_finger2 > p_finger1 else C2 - ISLAND
    canvas.box(tp.ACTIV, C0 - ISLAND, n_bottom1, n_right1, N_TOP)
    canvas.box(tp.ACTIV, n_left2, n_bottom2, C4 + ISLAND, N_TOP)
    canvas.box(tp.ACTIV, C0 - ISLAND, P_BOTTOM, p_right1, p_top1)
    canvas.box(tp.ACTIV, p_left2, P_BOTTOM, C4 + ISLAND, p_top2)

    # -- Diffusion contacts ------------------------------------------------------
    n_span = {x: dv.diffusion_contacts(canvas, x, n_bottom1, N_TOP) for x in (C0, C1)}
    n_span[C3] = dv.diffusion_contacts(canvas, C3, n_bottom2, N_TOP)
    p_span = {x: dv.diffusion_contacts(canvas, x, P_BOTTOM, p_top1) for x in (C0, C1)}
    p_span.update({x: dv.diffusion_contacts(canvas, x, P_BOTTOM, p_top2) for x in (C3, C4)})

    # Supply contacts under the low lane and over the high lane stay a Metal1
    # space from them: the shared column under and over COUT, the last one
    # under the COUT_N stub.
    enclose = dv.ACTIV_ENCLOSE_CONT
    clear_low = min(N_TOP - enclose, LANE_LOW[0] - dv.METAL1_SPACE - CAP)
    clear_high = max(P_BOTTOM + enclose, LANE_HIGH[1] + dv.METAL1_SPACE + CAP)
    n_span[C2] = contacts(canvas, C2, max(n_bottom1, n_bottom2) + enclose, clear_low)
    n_span[C4] = contacts(canvas, C4, n_bottom2 + enclose, clear_low)
    p_span[C2] = contacts(canvas, C2, clear_high, min(p_top1, p_top2) - enclose)

    # supply columns
    for x in (C0, C2, C4):
        dv.metal1(canvas, x - HALF_M1, 0, x + HALF_M1, n_span[x][1] + CAP)
        dv.metal1(canvas, x - HALF_M1, p_span[x][0] - CAP, x + HALF_M1, tp.ROW_HEIGHT)

    # -- Gates ---------------------------------------------------------------------
    for x in (G1, G2):
        dv.gate(canvas, x, n_bottom1 - dv.GATE_ENDCAP, p_top1 + dv.GATE_ENDCAP)
    for x in (G3, G4):
        dv.gate(canvas, x, n_bottom2 - dv.GATE_ENDCAP, p_top2 + dv.GATE_ENDCAP)

    # CIN_N: one wide poly bar over the COUT column, contacted under the pin
    y_mid = sum(LANE_MID) / 2
    pad = dv.POLY_PAD / 2
    canvas.box(tp.GATPOLY, G1 - HALF_GATE, y_mid - pad, G2 + HALF_GATE, y_mid + pad)
    dv.contact(canvas, C1, y_mid)

    # COUT: gate contact beside G3, poly on to G4 over the COUT_N column
    dv.poly_contact(canvas, X_JOIN, Y_JOIN)
    dv.poly_wire(canvas, X_JOIN, Y_JOIN, G4, Y_JOIN)

    # -- COUT ----------------------------------------------------------------------
    dv.metal1(canvas, C1 - HALF_M1, n_span[C1][0] - CAP, C1 + HALF_M1, LANE_LOW[1])
    dv.metal1(canvas, C1 - HALF_M1, LANE_HIGH[0], C1 + HALF_M1, p_span[C1][1] + CAP)
    dv.metal1(canvas, X_JOIN - HALF_M1, LANE_LOW[0], X_JOIN + HALF_M1, LANE_HIGH[1])
    dv.metal1(canvas, C1 - HALF_M1, LANE_HIGH[0], X_JOIN + HALF_M1, LANE_HIGH[1])

    # -- COUT_N --------------------------------------------------------------------
    # A drain of one contact is shorter than a Via1, so the widened part runs below it.
    n_drain = n_span[C3][0] - CAP, n_span[C3][1] + CAP
    widened = min(n_drain[0], n_drain[1] - tp.VALUES["via1_m1_long"])
    dv.metal1(canvas, C3 - HALF_M1, widened, C3 + HALF_M1, p_span[C3][1] + CAP)
    dv.metal1(canvas, COUT_N_LEFT, widened, C3 + HALF_M1, n_drain[1])

    # -- Pins ----------------------------------------------------------------------
    dv.pin(canvas, "CIN_N", CIN_N_SPAN[0], LANE_MID[0], CIN_N_SPAN[1], LANE_MID[1])
    dv.pin(canvas, "COUT", COUT_LEFT, LANE_LOW[0], X_JOIN + HALF_M1, LANE_LOW[1])
    dv.pin(canvas, "COUT_N", C3 - HALF_M1, LANE_LOW[0], COUT_N_RIGHT, LANE_LOW[1])

    canvas.merge()
