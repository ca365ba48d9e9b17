# =============================================================================
# tests/test_pins.py  signal pins of the drawn cells against the track grid
# =============================================================================

import re
from pathlib import Path

import pytest

from zc import template as tp

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["zc_xnxo2_1", "zc_fa20c_1", "zc_cinv_2"]


def lef_pins(text):
    """Size and {pin: (use, [rects])} of the one macro in a LEF text."""
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not size:
        raise ValueError("LEF has no SIZE")
    pins = {}
    for match in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\n", text, re.S | re.M):
        name, body = match.groups()
        use = re.search(r"USE (\w+)", body)
        rects = [tuple(float(v) for v in r) for r in
                 re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", body)]
        if not use or not rects:
            raise ValueError(f"pin {name} has no USE or no RECT")
        pins[name] = (use.group(1), rects)
    if not pins:
        raise ValueError("LEF has no PIN")
    return float(size.group(1)), pins


def short_pins(text):
    width, pins = lef_pins(text)
    found = []
    for name, (use, rects) in pins.items():
        if use != "SIGNAL":
            continue
        reached = tp.tracks_reached(rects, width)
        if len(reached) < tp.PIN_TRACKS:
            found.append((name, reached))
    return found


# -- The library's cells -------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_reach_two_tracks(cell):
    text = (ROOT / "cells" / cell / f"{cell}.lef").read_text()
    assert short_pins(text) == []


@pytest.mark.parametrize("cell", CELLS)
def test_cell_width_is_whole_sites(cell):
    width, _ = lef_pins((ROOT / "cells" / cell / f"{cell}.lef").read_text())
    sites = width / tp.SITE_WIDTH
    assert abs(sites - round(sites)) < 1e-6


# -- The check itself ----------------------------------------------------------

def toy_lef(rects, width=1.92):
    lines = ["MACRO toy", f"  SIZE {width} BY 3.78 ;", "  PIN Y", "    USE SIGNAL ;",
             "    PORT", "      LAYER Metal1 ;"]
    lines += [f"        RECT {x1} {y1} {x2} {y2} ;" for x1, y1, x2, y2 in rects]
    lines += ["    END", "  END Y", "END toy", ""]
    return "\n".join(lines)


def test_pin_over_two_tracks_passes():
    assert short_pins(toy_lef([(0.335, 1.5, 1.105, 1.71)])) == []


def test_pin_just_short_fails():
    assert short_pins(toy_lef([(0.335, 1.5, 1.095, 1.71)])) == [("Y", [0.48])]


def test_pin_between_tracks_fails():
    assert short_pins(toy_lef([(0.50, 1.5, 0.94, 1.71)])) == [("Y", [])]


def test_missing_lef_fails():
    with pytest.raises(FileNotFoundError):
        (ROOT / "cells" / "nokit_cell" / "nokit_cell.lef").read_text()


def test_garbled_lef_fails():
    with pytest.raises(ValueError):
        short_pins("MACRO toy\n  PIN Y\n    PORT\n  END Y\nEND toy\n")
