# =============================================================================
# tests/test_carry_chain.py  chain bench, its OpenSTA netlist and Elmore check
# =============================================================================

import importlib.util
import math
import os
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


chain = load("carry_chain")
elmore = load("carry_chain_elmore")
ChainError = chain.ChainError
ElmoreError = elmore.ElmoreError


# -- Fixtures ------------------------------------------------------------------

# carry_chain_typ.out is ngspice's run.log of benches/carry_chain.sp on the
# extracted cells, written by signoff sim signoff/zc.toml carry_chain --corner
# typ_1p20V_25C --samples 0. The garbled copy has the letter O in place of a
# digit of chain_rise. carry_chain_parts_typ.out is the parts.log that
# build/venv/bin/python benches/carry_chain_elmore.py --corner typ_1p20V_25C
# --log RUN_LOG wrote into build/carry_chain/elmore/typ_1p20V_25C, with RUN_LOG
# the run.log of that signoff run.

def case(name):
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def values():
    return chain.parse_measures(case("carry_chain_typ.out"))


def with_values(values, **changes):
    changed = dict(values)
    for name, value in changes.items():
        assert name in changed, name
        changed[name] = value
    return changed


def lines_swapped(text, first, second):
    lines = text.splitlines()
    one = next(index for index, line in enumerate(lines) if line.lstrip().startswith(first))
    two = next(index for index, line in enumerate(lines) if line.lstrip().startswith(second))
    lines[one], lines[two] = lines[two], lines[one]
    return "\n".join(lines)


def line_dropped(text, start):
    lines = text.splitlines()
    kept = [line for line in lines if not line.lstrip().startswith(start)]
    assert len(kept) == len(lines) - 1, start
    return "\n".join(kept)


# -- Netlists ------------------------------------------------------------------

DECK = chain.DECK.read_text()
VERILOG = chain.NETLIST.read_text()
ORDER = ["sg13g2_inv_1", "zc_cinv_2",
         "zc_fa20c_1", "sg13g2_dfrbpq_1", "zc_fa20c_1", "sg13g2_dfrbpq_1",
         "zc_fa20c_1", "sg13g2_dfrbpq_1", "zc_fa20c_1", "sg13g2_dfrbpq_1", "zc_cinv_2"]


def test_deck_and_verilog_hold_one_chain():
    deck, verilog = chain.deck_instances(DECK), chain.verilog_instances(VERILOG)
    assert chain.compare_netlists(deck, verilog) == len(ORDER)
    assert [instance.cell for instance in deck] == ORDER
    assert [instance.cell for instance in verilog] == ORDER


def test_every_bit_propagates_in_both():
    for instances in (chain.deck_instances(DECK), chain.verilog_instances(VERILOG)):
        bits = [dict(instance.nets) for instance in instances if instance.cell == "zc_fa20c_1"]
        assert len(bits) == 4
        assert all(bit["A"] == "1'b1" and bit["B"] == "1'b0" for bit in bits)


@pytest.mark.parametrize("instance", ["sg13g2_dfrbpq_1 flop2", "zc_fa20c_1 bit3", "zc_cinv_2 repeater1"])
def test_cell_missing_from_verilog_fails(instance):
    text = line_dropped(VERILOG, instance)
    with pytest.raises(ChainError, match="instance|deck only"):
        chain.compare_netlists(chain.deck_instances(DECK), chain.verilog_instances(text))


@pytest.mark.parametrize("instance", ["xflop2 ", "xdrive "])
def test_cell_missing_from_deck_fails(instance):
    text = line_dropped(DECK, instance)
    with pytest.raises(ChainError, match="instance"):
        chain.compare_netlists(chain.deck_instances(text), chain.verilog_instances(VERILOG))


def test_reordered_cells_fail():
    text = lines_swapped(VERILOG, "zc_fa20c_1 bit1", "sg13g2_dfrbpq_1 flop1")
    with pytest.raises(ChainError, match="instance 4 is bit1 .zc_fa20c_1. in the deck and flop1"):
        chain.compare_netlists(chain.deck_instances(DECK), chain.verilog_instances(text))

    text = lines_swapped(DECK, "xbit2 ", "xbit3 ")
    with pytest.raises(ChainError, match="instance 6 is bit3"):
        chain.compare_netlists(chain.deck_instances(text), chain.verilog_instances(VERILOG))


def test_other_cell_fails():
    text = VERILOG.replace("zc_cinv_2 repeater1", "sg13g2_inv_2 repeater1")
    with pytest.raises(ChainError, match="repeater1 .zc_cinv_2. in the deck and repeater1 .sg13g2_inv_2."):
        chain.compare_netlists(chain.deck_instances(DECK), chain.verilog_instances(text))


def test_moved_net_fails():
    text = VERILOG.replace(".CIN_N(c2)", ".CIN_N(c1)")
    with pytest.raises(ChainError, match="bit2 connects"):
        chain.compare_netlists(chain.deck_instances(DECK), chain.verilog_instances(text))

    text = DECK.replace("xbit1 vdd 0 c1", "xbit1 0 vdd c1")
    with pytest.raises(ChainError, match="bit1 connects"):
        chain.compare_netlists(chain.deck_instances(text), chain.verilog_instances(VERILOG))


def test_garbled_verilog_fails():
    with pytest.raises(ChainError, match="is not .PIN.net."):
        chain.verilog_instances(VERILOG.replace(".A(1'b1), .B(1'b0), .CIN_N(c0)", ".A(1'b1) .B(1'b0), .CIN_N(c0)"))
    with pytest.raises(ChainError, match="is not an instance"):
        chain.verilog_instances(VERILOG.replace(".COUT_N(c5));", ".COUT_N(c5)"))


def test_garbled_deck_fails():
    with pytest.raises(ChainError, match="has 5 ports, repeater0 gives 4 nodes"):
        chain.deck_instances(DECK.replace("xrepeater0 cin_n cout0 c0", "xrepeater0 cin_n c0"))
    with pytest.raises(ChainError, match="defines no subcircuit sg13g2_nokit_1"):
        chain.deck_instances(DECK.replace("c4 vdd 0 zc_fa20c_1", "c4 vdd 0 sg13g2_nokit_1"))


# -- Bench output --------------------------------------------------------------

def test_real_output_gives_every_figure(values):
    chain.check_levels(values, VDD)
    chain.check_delays(values)
    result = chain.figures(values)
    assert result == {"chain_worst": values["chain_rise"]}
    assert 0.3 < values["chain_fall"] < values["chain_rise"] < 1.0


@pytest.mark.parametrize("rise, fall", [(0.52, 0.45), (0.45, 0.52)])
def test_worse_edge_both_orders(rise, fall):
    assert chain.worse(rise, fall)[0] == 0.52
    assert chain.worse(rise, fall)[1] == ("rise" if rise > fall else "fall")


@pytest.mark.parametrize("rise, fall", [(0.30, 0.25), (0.25, 0.30)])
def test_ratio_takes_the_worse_of_each_side(values, rise, fall):
    changed = with_values(values, chain_rise=0.60, chain_fall=0.40)
    result = chain.figures(changed, {"sta_rise": rise, "sta_fall": fall})
    assert result["sta_worst"] == 0.30
    assert result["sta_ratio"] == pytest.approx(2.0)
    changed = with_values(values, chain_rise=0.40, chain_fall=0.60)
    assert chain.figures(changed, {"sta_rise": rise, "sta_fall": fall})["chain_worst"] == 0.60


@pytest.mark.parametrize("name, value", [("chain_low_c4", 0.019 * VDD), ("chain_high_s3", 0.981 * VDD),
                                         ("chain_start_c4", 0.981 * VDD)])
def test_level_just_within_margin_passes(values, name, value):
    chain.check_levels(with_values(values, **{name: value}), VDD)


@pytest.mark.parametrize("name, value, node", [("chain_low_c4", 0.021 * VDD, "C4"),
                                               ("chain_high_s3", 0.979 * VDD, "S3"),
                                               ("chain_start_s3", 0.979 * VDD, "S3")])
def test_level_just_past_margin_fails(values, name, value, node):
    with pytest.raises(ChainError, match=f"{node} is .* not within 2%"):
        chain.check_levels(with_values(values, **{name: value}), VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_supply_fails(values, vdd):
    with pytest.raises(ChainError, match="not a positive"):
        chain.check_levels(values, vdd)


def test_delay_in_two_units_must_agree(values):
    with pytest.raises(ChainError, match="rise delay is .* s but"):
        chain.check_delays(with_values(values, chain_rise=values["chain_rise"] * 1.01))
    with pytest.raises(ChainError, match="not a positive time"):
        chain.check_delays(with_values(values, chain_fall_s=-values["chain_fall_s"]))


def test_missing_measure_fails():
    text = line_dropped(case("carry_chain_typ.out"), "chain_low_c4")
    with pytest.raises(ChainError, match=r"1 labelled values missing \(chain_low_c4\)"):
        chain.parse_measures(text)


def test_garbled_value_fails(capsys):
    with pytest.raises(ChainError, match="chain_rise has no number"):
        chain.parse_measures(case("carry_chain_typ_garbled.out"))
    arguments = ["--log", str(CASES / "carry_chain_typ_garbled.out"), "--corner", "typ_1p20V_25C",
                 "--vdd", "1.2", "--temp", "25"]
    assert chain.main(arguments) == 1
    assert "carry_chain: FAILED" in capsys.readouterr().err


def test_failed_measure_fails():
    text = line_dropped(case("carry_chain_typ.out"), "chain_rise_s")
    text += "\n.meas tran chain_rise_s trig v(cin_n) val=0.6 rise=1 targ v(c4) val=0.6 rise=1 failed!\n"
    with pytest.raises(ChainError, match=r"line \d+: "):
        chain.parse_measures(text)


def test_empty_output_fails():
    with pytest.raises(ChainError, match="ngspice wrote nothing"):
        chain.parse_measures("")


def test_missing_log_fails(tmp_path, capsys):
    arguments = ["--log", str(tmp_path / "run.log"), "--corner", "typ_1p20V_25C", "--vdd", "1.2", "--temp", "25"]
    assert chain.main(arguments) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert chain.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert chain.main(["--log", str(CASES / "carry_chain_typ.out"), "--corner", "typ_1p20V_25C"]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# -- Corners and Liberty -------------------------------------------------------

CORNERS = chain.read_corners()


def test_cold_point_has_no_liberty():
    assert chain.liberty_for(CORNERS, "slow_1p08V_125C", 1.08, -40) is None
    assert chain.liberty_for(CORNERS, "typ_1p20V_25C", 1.2, -40.0) is None


def test_corner_point_takes_committed_liberty():
    own, kit = chain.liberty_for(CORNERS, "slow_1p08V_125C", 1.08, 125)
    assert own == ROOT / "lib" / "zc_slow_1p08V_125C.lib"
    assert kit.name == "sg13g2_stdcell_slow_1p08V_125C.lib"


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ChainError, match="no Liberty at .*zc_typ_1p20V_25C.lib"):
        chain.liberty_for(CORNERS, "typ_1p20V_25C", 1.2, 25, root=tmp_path)
    with pytest.raises(ChainError, match="no Liberty at .*sg13g2_stdcell_typ_1p20V_25C.lib"):
        chain.liberty_for(CORNERS, "typ_1p20V_25C", 1.2, 25, pdk_root=tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(ChainError, match="corner nokit_1p20V_25C is not in the limits"):
        chain.liberty_for(CORNERS, "nokit_1p20V_25C", 1.2, 25)


def test_garbled_limits_fail(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "typ_1p20V_25C"\nvdd = "high"\ntemp = 25\n')
    with pytest.raises(ChainError, match="incomplete"):
        chain.read_corners(tmp_path / "limits.toml")
    with pytest.raises(ChainError, match="cannot read"):
        chain.read_corners(tmp_path / "none.toml")


def test_main_at_cold_point_prints_the_bench_alone(capsys):
    arguments = ["--log", str(CASES / "carry_chain_typ.out"), "--corner", "typ_1p20V_25C",
                 "--vdd", "1.2", "--temp", "-40"]
    assert chain.main(arguments) == 0
    captured = capsys.readouterr()
    assert captured.out.splitlines() == [f"chain_worst = {0.579880:.6f}"]
    assert "OpenSTA is not run" in captured.err


# -- OpenSTA -------------------------------------------------------------------

STA_OUTPUT = "OpenSTA 3.1.0\nsta_rise = 0.265657\nsta_fall = 0.251320\n"


def test_sta_output_is_read():
    assert chain.parse_sta(STA_OUTPUT) == {"sta_rise": 0.265657, "sta_fall": 0.25132}


@pytest.mark.parametrize("text, message", [
    ("sta_rise = 0.265657\n", "printed no sta_fall"),
    (STA_OUTPUT.replace("0.251320", "0.2S1320"), "sta_fall has no number"),
    (STA_OUTPUT + "sta_rise = 0.3\n", "sta_rise twice"),
    (STA_OUTPUT.replace("0.265657", "-0.265657"), "not a positive delay"),
    (STA_OUTPUT + "Error: carry_chain.v line 12, module zc_cinv_2 not found.\n", "OpenSTA: Error"),
    (STA_OUTPUT + "Warning: carry_chain.v line 20, instance flop0 port D not found.\n", "OpenSTA: Warning"),
    ("carry_chain.tcl: FAILED: 0 rise paths through repeater0/CIN_N and bit3/COUT_N\n", "0 rise paths"),
])
def test_bad_sta_output_fails(text, message):
    with pytest.raises(ChainError, match=message):
        chain.parse_sta(text)


def test_sta_times_the_chain_on_committed_liberty():
    own, kit = chain.liberty_for(CORNERS, "typ_1p20V_25C", 1.2, 25)
    delays = chain.run_sta(own, kit)
    assert 0.1 < delays["sta_fall"] < 1.0
    assert 0.1 < delays["sta_rise"] < 1.0


def test_sta_on_a_missing_netlist_fails(tmp_path):
    own, kit = chain.liberty_for(CORNERS, "typ_1p20V_25C", 1.2, 25)
    with pytest.raises(ChainError, match="sta exited|OpenSTA"):
        chain.run_sta(own, kit, netlist=tmp_path / "none.v")


def test_main_prints_the_ratio(capsys):
    arguments = ["--log", str(CASES / "carry_chain_typ.out"), "--corner", "typ_1p20V_25C",
                 "--vdd", "1.2", "--temp", "25"]
    assert chain.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["chain_worst", "sta_rise", "sta_fall", "sta_worst", "sta_ratio"]
    ratio = float(printed["chain_worst"]) / float(printed["sta_worst"])
    assert float(printed["sta_ratio"]) == pytest.approx(ratio, rel=1e-5)


# -- Rows ----------------------------------------------------------------------

def test_rows_cover_the_corners():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "zc.chain.toml").read_text())["spec"]}
    ratio = rows["chain_sta_ratio"]
    assert ratio["figure"] == "carry_chain.sta_ratio" and ratio["max"] == 1.10
    assert ratio["corners"] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    cold = rows["chain_delay_cold"]
    assert cold["corners"] == ["slow_1p08V_125C"] and cold["at"] == {"temp": -40}


# -- Elmore estimate -----------------------------------------------------------

# The inputs of the estimate at typ_1p20V_25C, as benches/carry_chain_elmore.py
# printed them from carry_chain_parts_typ.out. Resistances in kOhm are the mean
# of V/I at the start and the middle of the edge from a DC sweep, capacitances
# in fF the mean of the small-signal capacitance at 25, 50 and 75% of the
# supply. The first stage is the repeater's inner inverter of drive 1 into
# cin, so r_first is twice the drive-2 r_drive of the opposite edge. c_s_load
# is the 3 fF of S net and the D pin of sg13g2_dfrbpq_1 in the kit's typical
# Liberty (1.420 fF).
CAPACITANCES = dict(c_first=6.5655, c_drive=2.7981, c_bit_in=4.6532, c_bit_out=6.2744,
                    c_next=6.4102, c_net=1.0, c_s_load=4.4195)
INPUTS = {
    "fall": elmore.Inputs(r_first=4.0847, r_drive=1.6268, r_gate=2.2965, **CAPACITANCES),
    "rise": elmore.Inputs(r_first=3.2537, r_drive=2.0423, r_gate=2.6423, **CAPACITANCES),
}


def test_written_inputs_are_those_of_the_run():
    parsed = elmore.inputs_from(elmore.parse_parts(case("carry_chain_parts_typ.out")), VDD,
                                elmore.d_pin_ff("typ_1p20V_25C"))
    for edge, inputs in INPUTS.items():
        for name, value in vars(inputs).items():
            assert getattr(parsed[edge], name) == pytest.approx(value, rel=1e-4), (edge, name)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_bench_lies_within_a_factor_of_two_of_elmore(values, edge):
    estimate = elmore.elmore_ns(INPUTS[edge])
    ratio = elmore.check_ratio(values[f"chain_{edge}"], estimate)
    assert 0.5 <= ratio <= 2.0


def test_elmore_by_hand():
    # Every resistance 1 kOhm and every capacitance 1 fF: the first stage adds
    # 1 ps, and nodes c0 to c4 hold 4, 4, 4, 4 and 3 fF behind 1 to 5 kOhm.
    unit = elmore.Inputs(**{name: 1.0 for name in vars(INPUTS["fall"])})
    assert elmore.node_capacitances(unit) == [4.0, 4.0, 4.0, 4.0, 3.0]
    assert elmore.elmore_ns(unit) == pytest.approx(math.log(2) * (1 + 4 * (1 + 2 + 3 + 4) + 3 * 5) / 1000)


@pytest.mark.parametrize("bench", [0.5, 2.0])
def test_ratio_at_its_limits_passes(bench):
    assert elmore.check_ratio(bench, 1.0) == bench


@pytest.mark.parametrize("bench", [0.499, 2.001])
def test_ratio_just_past_its_limits_fails(bench):
    with pytest.raises(ElmoreError, match="outside 0.5 to 2"):
        elmore.check_ratio(bench, 1.0)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), None])
def test_missing_or_bad_input_fails(value):
    inputs = elmore.Inputs(**{**vars(INPUTS["fall"]), "r_gate": value})
    with pytest.raises(ElmoreError, match="r_gate is .*not a positive number"):
        elmore.elmore_ns(inputs)


def test_garbled_parts_log_fails():
    text = case("carry_chain_parts_typ.out")
    with pytest.raises(ElmoreError, match="elm_c_bit_in_1 has no number"):
        elmore.parse_parts(text.replace("elm_c_bit_in_1 = 4.", "elm_c_bit_in_1 = 4.x"))
    with pytest.raises(ElmoreError, match="1 labelled values missing"):
        elmore.parse_parts(line_dropped(text, "elm_gate_rise_half"))


def test_resistance_needs_current_in_the_edge_direction():
    currents = {"zero": -5e-4, "half": -2e-4, "full": 0.0}
    assert elmore.resistance_kohm(currents, VDD, "rise") == pytest.approx((1.2 / 5e-4 + 0.6 / 2e-4) / 2 / 1e3)
    with pytest.raises(ElmoreError, match="fall resistance has current"):
        elmore.resistance_kohm(currents, VDD, "fall")


# -- Opened repeater -----------------------------------------------------------

REPEATER = """* zc_cinv_2, extracted by Magic
.subckt zc_cinv_2 CIN_N COUT COUT_N VDD VSS
X2 VDD CIN_N cin VDD sg13_lv_pmos w=1.12u l=0.13u
X5 COUT_N cin VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw12 VDD cin 4.1259e-16
.ends zc_cinv_2
"""


def test_opened_repeater_brings_out_cin():
    lines = elmore.opened_repeater(REPEATER).splitlines()
    assert lines[1] == ".subckt zc_cinv_2_cin CIN_N COUT COUT_N VDD VSS cin"
    assert lines[2:5] == REPEATER.splitlines()[2:5]
    assert lines[5] == ".ends zc_cinv_2_cin"


def test_opened_repeater_of_the_extraction():
    path = ROOT / elmore.EXTRACTED[1]
    if not path.is_file():
        pytest.fail(f"{path} is missing: run signoff extract first")
    lines = elmore.opened_repeater(path.read_text()).splitlines()
    assert lines[1].split()[1:] == ["zc_cinv_2_cin", "CIN_N", "COUT", "COUT_N", "VDD", "VSS", "cin"]


@pytest.mark.parametrize("change, message", [
    (("zc_cinv_2 CIN_N", "zc_cinv_1 CIN_N"), "defines zc_cinv_2 0 times"),
    (("VDD VSS\n", "VDD\n"), "has ports CIN_N COUT COUT_N VDD, not"),
    ((".ends zc_cinv_2", ""), "has no .ends"),
    (("sg13_lv_pmos w=1.12u l=0.13u\nCw12", "sg13_lv_pmos\n+ w=1.12u l=0.13u\nCw12"), "continued lines"),
    ((" cin ", " cin_n_net "), "has no net cin"),
])
def test_garbled_repeater_fails(change, message):
    with pytest.raises(ElmoreError, match=message):
        elmore.opened_repeater(REPEATER.replace(*change))


def test_repeater_defined_twice_fails():
    with pytest.raises(ElmoreError, match="defines zc_cinv_2 2 times"):
        elmore.opened_repeater(REPEATER + REPEATER)


def test_missing_extraction_fails(tmp_path):
    corner = elmore.limits.pick_corners(elmore.limits.read_corners(ROOT / elmore.limits.LIMITS),
                                        ["typ_1p20V_25C"])[0]
    with pytest.raises(ElmoreError, match="zc_cinv_2.spice is missing"):
        elmore.run_parts(corner, tmp_path, [ROOT / elmore.EXTRACTED[0], tmp_path / "zc_cinv_2.spice"])


def test_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(ElmoreError, match="cannot read"):
        elmore.d_pin_ff("typ_1p20V_25C", pdk_root=tmp_path)
    assert elmore.d_pin_ff("typ_1p20V_25C") == pytest.approx(1.41954)
