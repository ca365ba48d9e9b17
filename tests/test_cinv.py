# =============================================================================
# tests/test_cinv.py  zc_cinv_2 layout: pins, antenna areas, width limits
# =============================================================================

import importlib.util
import re
import sys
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
PARAMETERS = ("wn", "wp", "wn_inner", "wp_inner")

spec = importlib.util.spec_from_file_location("size_cinv", ROOT / "benches" / "size_cinv.py")
size_cinv = importlib.util.module_from_spec(spec)
sys.modules["size_cinv"] = size_cinv
spec.loader.exec_module(size_cinv)

# Inner inverters of the sizing sweep that fit one finger ("zc_cinv_2 sizing", section 3)
SWEPT = [(1.48, 2.24, sizing.inner_n, sizing.inner_p) for sizing in size_cinv.SIZINGS if sizing.fits_row]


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
    variant = layout.create_cell("zc_cinv", pcells.library().name(), dict(zip(PARAMETERS, widths)))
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
# Every gate is 0.13 um long. An output drain column between two gates is
# 0.38 um of Activ (two 0.11 um contact-to-gate spaces and a contact), and the
# inner drain is no pin.

def test_cin_n_gate_area_is_all_three_inverters(cell_lef):
    _, params = pcells.VARIANTS[CELL]
    hand = (params["wn"] + params["wp"] + params["wn_inner"] + params["wp_inner"]) * dv.GATE_LENGTH
    assert hand == pytest.approx((1.48 + 2.24 + 0.74 + 1.12) * 0.13)
    assert antenna(pin_block(cell_lef, "CIN_N")) == pytest.approx({"GATE": hand}, abs=1e-4)


@pytest.mark.parametrize("pin", ["COUT", "COUT_N"])
def test_outputs_are_drains_only(cell_lef, pin):
    _, params = pcells.VARIANTS[CELL]
    assert 2 * dv.CONT_TO_GATE + dv.CONT_SIZE == pytest.approx(0.38)
    assert antenna(pin_block(cell_lef, pin)) == pytest.approx(
        {"DIFF": 0.38 * (params["wn"] + params["wp"]) / 2}, abs=1e-4)


def test_variant_widths_follow_the_schematic():
    text = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()
    widths = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("M"):
            value, unit = re.search(r"w=([\d.]+)(n|u)", line).groups()
            widths[fields[0]] = round(float(value) * (1e-3 if unit == "n" else 1.0), 4)
    _, params = pcells.VARIANTS[CELL]
    assert (params["wn"], params["wp"]) == (widths["MN0"], widths["MP0"]) == (widths["MN2"], widths["MP2"])
    assert (params["wn_inner"], params["wp_inner"]) == (widths["MN1"], widths["MP1"])


def test_bench_row_is_the_drawn_finger():
    _, params = pcells.VARIANTS[CELL]
    assert (size_cinv.ROW_N_UM, size_cinv.ROW_P_UM) == (params["wn"] / 2, params["wp"] / 2)
    assert (size_cinv.OUTPUT_N_UM, size_cinv.OUTPUT_P_UM) == (params["wn"], params["wp"])


# -- Pins at every swept width -------------------------------------------------

@pytest.mark.parametrize("widths", SWEPT)
def test_pins_reach_two_tracks_at_swept_widths(tmp_path, widths):
    text = drawn_lef(tmp_path, widths)
    assert "  SIZE 3.36 BY 3.78 ;\n" in text
    for name in SIGNALS:
        reached = tp.tracks_reached(rects(pin_block(text, name)), cinv.SITES * tp.SITE_WIDTH)
        assert len(reached) >= tp.PIN_TRACKS, (name, reached)
    gate = antenna(pin_block(text, "CIN_N"))["GATE"]
    assert gate == pytest.approx(sum(widths) * 0.13, abs=1e-4)


def test_seven_sites_against_kit_cells():
    kit = tp.KIT_LEF.read_text()
    sizes = {name: float(re.search(rf"^MACRO {name}\n.*?SIZE ([\d.]+) BY", kit, re.S | re.M).group(1))
             for name in ("sg13g2_inv_2", "sg13g2_buf_2")}
    assert {name: round(width / tp.SITE_WIDTH) for name, width in sizes.items()} == \
        {"sg13g2_inv_2": 4, "sg13g2_buf_2": 5}
    assert cinv.SITES == 7


# -- Width limits --------------------------------------------------------------

@pytest.mark.parametrize("widths, message", [
    ((1.41, 2.24, 0.70, 1.12), "nMOS fingers narrower than 0.715"),
    ((1.92, 2.24, 0.74, 1.12), "nMOS fingers wider than 0.955"),
    ((1.48, 2.04, 0.74, 1.00), "pMOS fingers narrower than 1.030"),
    ((1.48, 2.50, 0.74, 1.12), "pMOS fingers wider than 1.240"),
    ((1.48, 2.24, 0.28, 1.12), "inner nMOS narrower than 0.30"),
    ((1.48, 2.24, 0.74, 0.28), "inner pMOS narrower than 0.30"),
    ((1.48, 2.24, 0.76, 1.12), "inner nMOS of 0.760 um is wider"),
    ((1.48, 2.24, 0.74, 1.14), "inner pMOS of 1.140 um is wider"),
])
def test_widths_just_past_a_limit_fail(widths, message):
    layout = db.Layout()
    with pytest.raises(ValueError, match=message):
        cinv.draw(layout, layout.create_cell("toy"), *widths)


@pytest.mark.parametrize("widths", [(1.43, 2.06, 0.30, 0.30), (1.91, 2.48, 0.95, 1.24), (1.48, 2.24, 0.74, 1.12)])
def test_widths_at_a_limit_draw(widths):
    layout = db.Layout()
    cinv.draw(layout, layout.create_cell("toy"), *widths)
