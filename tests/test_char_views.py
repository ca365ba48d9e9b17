# =============================================================================
# tests/test_char_views.py  Liberty text and specify block
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from zc.char import grid
from zc.char.corners import Corner
from zc.char.liberty import library_text
from zc.char.specify import SpecifyError, with_specify

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "cells" / "zc_xnxo2_1" / "zc_xnxo2_1.v"
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


def table(base):
    return [[base + 0.1 * i + 0.01 * j for j in range(len(grid.LOADS_PF))] for i in range(len(grid.SLEWS_NS))]


def arc(pin, rise, fall):
    return {
        "input": pin,
        "timing_sense": "non_unate",
        "side_states": [{"state": f"{'b' if pin == 'A' else 'a'}{value}", "sense": sense,
                         "verilog": f"{'B' if pin == 'A' else 'A'} == 1'b{value}"}
                        for value, sense in ((0, "positive_unate"), (1, "negative_unate"))],
        "slews_ns": list(grid.SLEWS_NS),
        "loads_pf": list(grid.LOADS_PF),
        "tables": {"cell_rise": table(rise), "cell_fall": table(fall),
                   "rise_transition": table(0.05), "fall_transition": table(0.04)},
        "energy_pj": {"rise_power": table(0.002), "fall_power": table(0.001)},
    }


def record():
    return {
        "name": "zc_xnxo2_1",
        "cell": "zc_xnxo2_1",
        "corner": {"name": CORNER.name},
        "netlist": "build/extracted/zc_xnxo2_1.spice",
        "area_um2": 19.9584,
        "loads_pf": list(grid.LOADS_PF),
        "cell_leakage_pw": 74.2,
        "leakage": [{"when": "!A&!B", "power_pw": 116.8}, {"when": "A&B", "power_pw": 54.3}],
        "inputs": [{"name": pin, "capacitance_pf": 0.007, "rise_capacitance_pf": 0.0071,
                    "fall_capacitance_pf": 0.0069} for pin in ("A", "B")],
        "outputs": [{"name": "X", "function": "(A^B)", "max_capacitance_pf": 0.177,
                     "arcs": [arc("A", 0.1, 0.2), arc("B", 0.3, 0.4)]},
                    {"name": "XN", "function": "!(A^B)", "max_capacitance_pf": 0.143,
                     "arcs": [arc("A", 0.5, 0.6), arc("B", 0.7, 0.8)]}],
    }


# -- Liberty -------------------------------------------------------------------

def test_library_reads_back_with_header_and_corner():
    text = library_text(CORNER, [record()])
    library = parse_liberty(text)
    assert library.args == ["zc_typ_1p20V_25C"]
    assert library["nom_voltage"] == 1.2
    assert library.get_group("operating_conditions").args == ["typ_1p20V_25C"]
    cell = library.get_group("cell", "zc_xnxo2_1")
    assert cell["area"] == 19.9584
    pin = cell.get_group("pin", "X")
    timings = pin.get_groups("timing")
    assert [timing["related_pin"].value for timing in timings] == ["A", "B"]
    assert all("when" not in timing for timing in timings)
    assert timings[0].get_group("cell_rise").get_array("values")[0][0] == pytest.approx(0.1)


def test_library_text_is_repeatable_and_has_no_date_or_path():
    first = library_text(CORNER, [record()])
    assert first == library_text(CORNER, [record()])
    head = first.split("library (")[0]
    assert "build/extracted/zc_xnxo2_1.spice" in head
    assert "/work" not in first and "date" not in first.lower()


def test_library_text_does_not_follow_the_order_of_the_cells():
    other = record()
    other.update(name="zc_aaa_1", cell="zc_aaa_1", netlist="build/extracted/zc_aaa_1.spice")
    first = library_text(CORNER, [record(), other])
    assert first == library_text(CORNER, [other, record()])
    assert first.index("cell (zc_aaa_1)") < first.index("cell (zc_xnxo2_1)")


# -- Specify -------------------------------------------------------------------

def test_specify_paths_take_the_stated_index():
    text = with_specify(MODEL.read_text(), record())
    # the second input transition and the middle of the load index, 0.0648 pF
    assert "if (B == 1'b0) (A => X) = (0.2300, 0.3300);" in text
    assert "if (A == 1'b1) (B => XN) = (0.8300, 0.9300);" in text
    assert text.count("specify") == 2
    assert text.index("endspecify") < text.index("endmodule")


def test_specify_block_is_replaced_not_added():
    once = with_specify(MODEL.read_text(), record())
    assert with_specify(once, record()) == once


def test_specify_without_the_index_point_fails():
    broken = record()
    broken["outputs"][0]["arcs"][0]["loads_pf"] = [0.001, 0.0234, 0.039, 0.108, 0.18, 0.3, 0.5]
    with pytest.raises(SpecifyError, match="no point"):
        with_specify(MODEL.read_text(), broken)


def test_record_without_a_load_index_fails():
    broken = record()
    del broken["loads_pf"]
    with pytest.raises(SpecifyError, match="load index"):
        with_specify(MODEL.read_text(), broken)


def test_model_without_endmodule_fails():
    with pytest.raises(SpecifyError, match="endmodule"):
        with_specify("module m; \n", record())


def test_icarus_compiles_the_model(tmp_path):
    path = tmp_path / "zc_xnxo2_1.v"
    path.write_text(with_specify(MODEL.read_text(), record()))
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    done = subprocess.run(["iverilog", "-o", str(tmp_path / "model.vvp"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stderr.strip() == ""


# -- Area and command line -----------------------------------------------------

def test_area_from_the_lef_size():
    from zc.char.characterise import lef_area
    assert lef_area(ROOT / "cells" / "zc_xnxo2_1" / "zc_xnxo2_1.lef") == pytest.approx(5.28 * 3.78)


def test_missing_or_doubled_lef_size_fails(tmp_path):
    from zc.char.characterise import CharError, lef_area
    with pytest.raises(CharError, match="cannot read"):
        lef_area(tmp_path / "none.lef")
    path = tmp_path / "two.lef"
    path.write_text("  SIZE 1 BY 2 ;\n  SIZE 3 BY 4 ;\n")
    with pytest.raises(CharError, match="2 SIZE"):
        lef_area(path)


@pytest.mark.parametrize("arguments, message", [
    (["zc_xnxo2_1", "--workers", "1", "--corners", "hot"], "unknown corners"),
    (["zc_nothing_1", "--workers", "1"], "no description"),
])
def test_command_refuses_unknown_names(arguments, message, capsys, monkeypatch):
    from zc.char.__main__ import main
    monkeypatch.chdir(ROOT)
    assert main(arguments) == 1
    assert message in capsys.readouterr().err
