# =============================================================================
# tests/test_cinv.py  zc_cinv_2 layout: pins, antenna areas, width limits
# =============================================================================

import re
from pathlib import Path

import klayout.db as db
import pytest

from zc import gds, lef, pcells
from zc import template as tp
from zc.pcells import cinv
from zc.pcells import devices as dv

ROOT = Path(__file__).resolve().parents[1]
CELL = "zc_cinv_2"
SIGNALS = ("CIN_N", "COUT", "COUT_N")

# Widths of the sizing sweep ("zc_cinv_2 sizing", section 3), first inverter then second
SWEPT = [(1.48, 2.24, 1.48, 2.24), (0.74, 1.12, 1.48, 2.24), (1.10, 1.68, 1.48, 2.24),
         (1.10, 2.24, 1.48, 2.24), (1.48, 1.68, 1.48, 2.24), (1.48, 2.24, 1.10, 2.24),
         (1.48, 2.24, 1.48, 1.68)]


def pin_block(text, name):
    match = re.search(rf"^  PIN {name}\n(.*?)^  END {name}\n", text, re.S | re.M)
    assert match, f"PIN {name} missing"
    return match.group(1)


def rects(block):
    return [tuple(float(v) for v in r) for r in
            re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block)]


def antenna(block):
    return {kind: float(value) for kind, value in
            re.findall(r"ANTENNA(GATE|DIFF)AREA ([\d.]+) LAYER Metal1 ;", block)}


def drawn_lef(folder, widths):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    variant = layout.create_cell("zc_cinv", pcells.library().name(),
                                 dict(zip(("wn1", "wp1", "wn2", "wp2"), widths)))
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    path = folder / f"{CELL}.gds"
    layout.write(str(path))
    return lef.lef_text(path, CELL)


@pytest.fixture(scope="module")
def cell_lef(tmp_path_factory):
    path = gds.build(CELL, tmp_path_factory.mktemp("cinv"))
    return lef.lef_text(path, CELL)


# -- Antenna areas by hand -----------------------------------------------------
# Two fingers a device, every gate 0.13 um long. A drain column between two
# gates is 0.38 um of Activ (two 0.11 um contact-to-gate spaces and a contact).

def test_cin_n_gate_area_is_the_first_inverter(cell_lef):
    _, params = pcells.VARIANTS[CELL]
    hand = (params["wn1"] + params["wp1"]) * dv.GATE_LENGTH
    assert hand == pytest.approx((1.48 + 2.24) * 0.13)
    assert antenna(pin_block(cell_lef, "CIN_N")) == pytest.approx({"GATE": hand}, abs=1e-4)


def test_cout_gate_and_drain_areas(cell_lef):
    _, params = pcells.VARIANTS[CELL]
    assert 2 * dv.CONT_TO_GATE + dv.CONT_SIZE == pytest.approx(0.38)
    found = antenna(pin_block(cell_lef, "COUT"))
    assert found["GATE"] == pytest.approx((params["wn2"] + params["wp2"]) * 0.13, abs=1e-4)
    assert found["DIFF"] == pytest.approx(0.38 * (params["wn1"] + params["wp1"]) / 2, abs=1e-4)


def test_cout_n_is_drain_only(cell_lef):
    _, params = pcells.VARIANTS[CELL]
    assert antenna(pin_block(cell_lef, "COUT_N")) == pytest.approx(
        {"DIFF": 0.38 * (params["wn2"] + params["wp2"]) / 2}, abs=1e-4)


def test_variant_widths_follow_the_schematic():
    text = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()
    widths = {fields[0]: float(re.search(r"w=([\d.]+)u", line).group(1))
              for line in text.splitlines() if (fields := line.split()) and fields[0].startswith("M")}
    _, params = pcells.VARIANTS[CELL]
    assert (params["wn1"], params["wp1"], params["wn2"], params["wp2"]) == \
        (widths["MN0"], widths["MP0"], widths["MN1"], widths["MP1"])


# -- Pins at every swept width -------------------------------------------------

@pytest.mark.parametrize("widths", SWEPT)
def test_pins_reach_two_tracks_at_swept_widths(tmp_path, widths):
    text = drawn_lef(tmp_path, widths)
    assert "  SIZE 2.88 BY 3.78 ;\n" in text
    for name in SIGNALS:
        reached = tp.tracks_reached(rects(pin_block(text, name)), cinv.SITES * tp.SITE_WIDTH)
        assert len(reached) >= tp.PIN_TRACKS, (name, reached)
    first = antenna(pin_block(text, "CIN_N"))["GATE"]
    assert first == pytest.approx((widths[0] + widths[1]) * 0.13, abs=1e-4)


def test_six_sites_against_kit_cells():
    kit = tp.KIT_LEF.read_text()
    sizes = {name: float(re.search(rf"^MACRO {name}\n.*?SIZE ([\d.]+) BY", kit, re.S | re.M).group(1))
             for name in ("sg13g2_inv_2", "sg13g2_buf_2")}
    assert {name: round(width / tp.SITE_WIDTH) for name, width in sizes.items()} == \
        {"sg13g2_inv_2": 4, "sg13g2_buf_2": 5}
    assert cinv.SITES == 6


# -- Width limits --------------------------------------------------------------

@pytest.mark.parametrize("widths, message", [
    ((1.48, 2.24, 1.50, 2.24), "nMOS fingers wider than 0.74"),
    ((1.48, 2.26, 1.48, 2.24), "pMOS fingers wider than 1.12"),
    ((0.68, 1.12, 1.48, 2.24), "nMOS fingers too narrow"),
    ((1.48, 2.24, 1.48, 1.08), "pMOS fingers too narrow"),
])
def test_widths_just_past_a_limit_fail(widths, message):
    layout = db.Layout()
    with pytest.raises(ValueError, match=message):
        cinv.draw(layout, layout.create_cell("toy"), *widths)


@pytest.mark.parametrize("widths", [(1.48, 2.24, 1.48, 2.24), (0.70, 1.10, 0.70, 1.10)])
def test_widths_at_a_limit_draw(widths):
    layout = db.Layout()
    cinv.draw(layout, layout.create_cell("toy"), *widths)
