# =============================================================================
# zc/template.py  cell template read from the SG13G2 kit
# =============================================================================

import os
import re
from pathlib import Path

import klayout.db as db

# -- Kit files -----------------------------------------------------------------

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = "ihp-sg13g2"
STDCELL = PDK_ROOT / KIT / "libs.ref" / "sg13g2_stdcell"
KIT_LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
KIT_TECH_LEF = STDCELL / "lef" / "sg13g2_tech.lef"
KIT_GDS = STDCELL / "gds" / "sg13g2_stdcell.gds"
REFERENCE_CELLS = ("sg13g2_inv_1", "sg13g2_xor2_1")

# -- Layers (GDS layer, datatype) ---------------------------------------------

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

# -- Template values, um ------------------------------------------------------
# Each value was read from the kit by measure() below and is checked against it
# again by tests/test_template.py.

VALUES = {
    "site_width":          0.48,
    "row_height":          3.78,
    "rail_width":          0.44,
    "nwell_bottom":        1.75,
    "nwell_top":           4.17,
    "nwell_overhang":      0.24,
    "psd_pmos_bottom":     1.76,
    "psd_pmos_top":        3.60,
    "psd_overhang":        0.07,
    "psd_tap_half":        0.18,
    "tap_activ_half":      0.15,
    "tap_cont_size":       0.16,
    "tap_cont_pitch":      0.48,
    "tap_cont_first":      0.24,
    "metal2_pitch":        0.48,
    "metal2_offset":       0.00,
    "via1_m1_long":        0.29,
    "via1_m1_short":       0.21,
}

TOLERANCE = 0.0005

SITE_WIDTH = VALUES["site_width"]
ROW_HEIGHT = VALUES["row_height"]
DOUBLE_HEIGHT = 2 * ROW_HEIGHT

# -- Pin rule ------------------------------------------------------------------
# A pin must hold the Metal1 footprint of a Via1, in either orientation, centred
# on at least this many Metal2 tracks.

PIN_TRACKS = 2


def track_positions(width):
    """Metal2 track x positions strictly inside a cell of this width."""
    pitch = VALUES["metal2_pitch"]
    offset = VALUES["metal2_offset"]
    k = 0
    tracks = []
    while True:
        x = round(offset + k * pitch, 6)
        if x >= width - 1e-9:
            break
        if x > 1e-9:
            tracks.append(x)
        k += 1
    return tracks


def tracks_reached(rects, width):
    """Tracks on which one Via1 fits wholly inside the union of rects.

    rects are (x1, y1, x2, y2) in um, all of one pin.
    """
    region = db.Region()
    for x1, y1, x2, y2 in rects:
        region.insert(db.DBox(x1, y1, x2, y2).to_itype(0.001))
    region.merge()
    long = VALUES["via1_m1_long"]
    short = VALUES["via1_m1_short"]
    reached = []
    for track in track_positions(width):
        for wx, wy in ((long, short), (short, long)):
            if _footprint_fits(region, track, wx, wy):
                reached.append(track)
                break
    return reached


def _footprint_fits(region, track, wx, wy):
    # slide the footprint along y in 5 nm steps over the pin's extent
    box = region.bbox()
    if box.empty():
        return False
    dbu = 0.001
    x1 = round((track - wx / 2) / dbu)
    x2 = round((track + wx / 2) / dbu)
    h = round(wy / dbu)
    y = box.bottom
    while y + h <= box.top:
        probe = db.Region(db.Box(x1, y, x2, y + h))
        if (probe - region).is_empty():
            return True
        y += 5
    return False


# -- Reading the kit -----------------------------------------------------------

class KitError(RuntimeError):
    pass


def _need(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def _lef_macro(text, name):
    match = re.search(rf"^MACRO {name}\n(.*?)^END {name}\n", text, re.S | re.M)
    if not match:
        raise KitError(f"macro {name} not in the kit LEF")
    return match.group(1)


def _pin_rects(macro, pin):
    match = re.search(rf"^\s*PIN {pin}\n(.*?)^\s*END {pin}\n", macro, re.S | re.M)
    if not match:
        raise KitError(f"pin {pin} not in macro")
    rects = re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", match.group(1))
    return [tuple(float(v) for v in r) for r in rects]


def _rail(rects, width):
    for x1, y1, x2, y2 in rects:
        if abs(x1) < 1e-9 and abs(x2 - width) < 1e-9:
            return y1, y2
    raise KitError("no full-width rail rectangle")


def _layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        raise KitError(f"layer {layer} not in the kit GDS")
    return db.Region(cell.begin_shapes_rec(index)).merged()


def measure(lef=KIT_LEF, tech_lef=KIT_TECH_LEF, gds=KIT_GDS, cells=REFERENCE_CELLS):
    """Read every template value from the kit; one dict per reference cell."""
    lef_text = _need(lef).read_text()
    tech_text = _need(tech_lef).read_text()
    layout = db.Layout()
    try:
        layout.read(str(_need(gds)))
    except RuntimeError as error:
        raise KitError(f"kit GDS unreadable: {error}") from None
    dbu = layout.dbu

    site = re.search(r"^SITE\s+CoreSite\n(.*?)^END\s+CoreSite", lef_text, re.S | re.M)
    if not site:
        raise KitError("SITE CoreSite not in the kit LEF")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", site.group(1))
    if not size:
        raise KitError("CoreSite has no SIZE")

    metal2 = re.search(r"^LAYER Metal2\n(.*?)^END Metal2", tech_text, re.S | re.M)
    if not metal2:
        raise KitError("LAYER Metal2 not in the technology LEF")
    pitch = re.search(r"PITCH\s+([\d.]+)", metal2.group(1))
    offset = re.search(r"OFFSET\s+([\d.]+)", metal2.group(1))
    via = re.search(r"^Via\s+Via1_XX\s+DEFAULT\n(.*?)END Via1_XX", tech_text, re.S | re.M)
    if not (pitch and offset and via):
        raise KitError("Metal2 pitch, offset or Via1_XX missing from the technology LEF")
    m1 = re.search(r"LAYER Metal1 ;\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", via.group(1))
    if not m1:
        raise KitError("Via1_XX has no Metal1 rectangle")
    vx1, vy1, vx2, vy2 = (float(v) for v in m1.groups())

    results = {}
    for name in cells:
        macro = _lef_macro(lef_text, name)
        macro_size = re.search(r"SIZE\s+([\d.]+)\s+BY", macro)
        if not macro_size:
            raise KitError(f"macro {name} has no SIZE")
        width = float(macro_size.group(1))
        vss = _rail(_pin_rects(macro, "VSS"), width)
        vdd = _rail(_pin_rects(macro, "VDD"), width)

        cell = layout.cell(name)
        if cell is None:
            raise KitError(f"cell {name} not in the kit GDS")
        w = round(width / dbu)
        nwell = _layer_region(layout, cell, NWELL).bbox()
        psd = [p.bbox() for p in _layer_region(layout, cell, PSD).each()]
        psd_tap = [b for b in psd if b.bottom < 0 < b.top]
        psd_pmos = [b for b in psd if b.bottom > 0]
        activ = [p.bbox() for p in _layer_region(layout, cell, ACTIV).each()]
        tap = [b for b in activ if b.bottom < 0 < b.top and b.width() == w]
        conts = [p.bbox() for p in _layer_region(layout, cell, CONT).each()]
        rail_conts = sorted(b for b in conts if b.bottom < 0 < b.top)
        if not (psd_tap and psd_pmos and tap and len(rail_conts) >= 2):
            raise KitError(f"{name}: pSD, tap Activ or rail contacts not found")

        results[name] = {
            "site_width":      float(size.group(1)),
            "row_height":      float(size.group(2)),
            "rail_width":      round(vss[1] - vss[0], 6),
            "vdd_rail_centre": round((vdd[0] + vdd[1]) / 2, 6),
            "vss_rail_centre": round((vss[0] + vss[1]) / 2, 6),
            "nwell_bottom":    nwell.bottom * dbu,
            "nwell_top":       nwell.top * dbu,
            "nwell_overhang":  -nwell.left * dbu,
            "psd_pmos_bottom": psd_pmos[0].bottom * dbu,
            "psd_pmos_top":    psd_pmos[0].top * dbu,
            "psd_overhang":    -psd_pmos[0].left * dbu,
            "psd_tap_half":    psd_tap[0].top * dbu,
            "tap_activ_half":  tap[0].top * dbu,
            "tap_cont_size":   rail_conts[0].width() * dbu,
            "tap_cont_pitch":  (rail_conts[1].center().x - rail_conts[0].center().x) * dbu,
            "tap_cont_first":  rail_conts[0].center().x * dbu,
            "metal2_pitch":    float(pitch.group(1)),
            "metal2_offset":   float(offset.group(1)),
            "via1_m1_long":    round(vx2 - vx1, 6),
            "via1_m1_short":   round(vy2 - vy1, 6),
        }
    return results


def differences(values=None, measured=None, tolerance=TOLERANCE):
    """Every (cell, key, template, kit) where the template and the kit disagree."""
    values = VALUES if values is None else values
    measured = measure() if measured is None else measured
    found = []
    for cell, kit in measured.items():
        if abs(kit["vss_rail_centre"]) > tolerance:
            found.append((cell, "vss_rail_centre", 0.0, kit["vss_rail_centre"]))
        if abs(kit["vdd_rail_centre"] - values["row_height"]) > tolerance:
            found.append((cell, "vdd_rail_centre", values["row_height"], kit["vdd_rail_centre"]))
        for key, value in values.items():
            if key not in kit:
                found.append((cell, key, value, None))
            elif abs(kit[key] - value) > tolerance:
                found.append((cell, key, value, kit[key]))
    return found
