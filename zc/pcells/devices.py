# =============================================================================
# zc/pcells/devices.py  drawing primitives for ZC cells on SG13G2
# =============================================================================

import klayout.db as db

from zc import template as tp

# -- Design rules, um (SG13G2 layout rules) ------------------------------------

CONT_SIZE = 0.16          # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
ACTIV_ENCLOSE_CONT = 0.07  # Cnt.c
POLY_ENCLOSE_CONT = 0.07  # Cnt.d
POLY_CONT_TO_ACTIV = 0.14  # Cnt.e
CONT_TO_GATE = 0.11       # Cnt.f
GATE_LENGTH = 0.13        # Gat.a
POLY_SPACE = 0.18         # Gat.b
GATE_ENDCAP = 0.18        # Gat.c
POLY_TO_ACTIV = 0.07      # Gat.d
METAL1_WIDTH = 0.16       # M1.a
METAL1_SPACE = 0.18       # M1.b
METAL1_ENDCAP = 0.05      # M1.c1
METAL1_WIDE_SPACE = 0.22  # M1.e
ACTIV_SPACE = 0.21        # Act.b

POLY_PAD = CONT_SIZE + 2 * POLY_ENCLOSE_CONT
CONTACT_PITCH = CONT_SIZE + CONT_SPACE


def nm(value):
    return int(round(value * 1000))


# -- Canvas --------------------------------------------------------------------

class Canvas:
    """Rectangles in um on one cell, by GDS layer."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._layers = {}

    def layer(self, spec):
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty box on {spec}: {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layer(spec)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layer(spec)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def merge(self):
        for spec, index in self._layers.items():
            if spec == tp.METAL1_TEXT:
                continue
            region = db.Region(self.cell.shapes(index)).merged()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)


# -- Contacts and gates --------------------------------------------------------

def contact(canvas, x, y):
    half = CONT_SIZE / 2
    canvas.box(tp.CONT, x - half, y - half, x + half, y + half)


def poly_contact(canvas, x, y):
    """Contact on a 0.30 um poly pad; the caller draws the Metal1."""
    half = POLY_PAD / 2
    canvas.box(tp.GATPOLY, x - half, y - half, x + half, y + half)
    contact(canvas, x, y)


def gate(canvas, x, y1, y2):
    half = GATE_LENGTH / 2
    canvas.box(tp.GATPOLY, x - half, y1, x + half, y2)


def poly_wire(canvas, x1, y1, x2, y2):
    """Poly line of gate width between two points on one axis."""
    half = GATE_LENGTH / 2
    if abs(y1 - y2) < 1e-9:
        canvas.box(tp.GATPOLY, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    elif abs(x1 - x2) < 1e-9:
        canvas.box(tp.GATPOLY, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        raise ValueError("poly wire must be horizontal or vertical")


def metal1(canvas, x1, y1, x2, y2):
    canvas.box(tp.METAL1, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def metal1_line(canvas, x1, y1, x2, y2, width=METAL1_WIDTH):
    """Metal1 centre line on one axis, with square ends of half the width."""
    half = width / 2
    metal1(canvas, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def contact_column(y1, y2):
    """Centres of as many contacts as fit in an Activ span, centred."""
    room = (y2 - y1) - 2 * ACTIV_ENCLOSE_CONT
    count = int((room + CONT_SPACE + 1e-9) // CONTACT_PITCH)
    if count < 1:
        raise ValueError(f"Activ span {y2 - y1:.3f} um holds no contact")
    span = count * CONT_SIZE + (count - 1) * CONT_SPACE
    first = (y1 + y2) / 2 - span / 2 + CONT_SIZE / 2
    return [round(first + k * CONTACT_PITCH, 4) for k in range(count)]


def diffusion_contacts(canvas, x, y1, y2):
    """Contacts of one source or drain column; returns the Metal1 span over them."""
    centres = contact_column(y1, y2)
    for y in centres:
        contact(canvas, x, y)
    half = CONT_SIZE / 2
    return centres[0] - half, centres[-1] + half


# -- Rails, taps and wells -----------------------------------------------------

def frame(canvas, width, height=tp.ROW_HEIGHT):
    """Rails, well ties, wells and implant of a single-height cell."""
    v = tp.VALUES
    rail = v["rail_width"] / 2
    tap = v["tap_activ_half"]
    for y in (0.0, height):
        canvas.box(tp.METAL1, 0, y - rail, width, y + rail)
        canvas.box(tp.ACTIV, 0, y - tap, width, y + tap)
        x = v["tap_cont_first"]
        while x < width - 1e-9:
            contact(canvas, x, y)
            x += v["tap_cont_pitch"]

    overhang = v["psd_overhang"]
    canvas.box(tp.PSD, -overhang, -v["psd_tap_half"], width + overhang, v["psd_tap_half"])
    canvas.box(tp.PSD, -overhang, v["psd_pmos_bottom"], width + overhang, v["psd_pmos_top"])

    well = v["nwell_overhang"]
    canvas.box(tp.NWELL, -well, v["nwell_bottom"], width + well, v["nwell_top"])
    canvas.box(tp.PR_BOUNDARY, 0, 0, width, height)


def pin(canvas, name, x1, y1, x2, y2):
    """Pin shape and label on Metal1 over drawn Metal1."""
    metal1(canvas, x1, y1, x2, y2)
    canvas.box(tp.METAL1_PIN, x1, y1, x2, y2)
    canvas.label(tp.METAL1_TEXT, name, (x1 + x2) / 2, (y1 + y2) / 2)


def rail_pins(canvas, width, height=tp.ROW_HEIGHT, names=("VSS", "VDD")):
    rail = tp.VALUES["rail_width"] / 2
    for name, y in zip(names, (0.0, height)):
        canvas.box(tp.METAL1_PIN, 0, y - rail, width, y + rail)
        canvas.label(tp.METAL1_TEXT, name, width / 2, y)
