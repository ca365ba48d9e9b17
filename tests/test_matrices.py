# =============================================================================
# tests/test_matrices.py  vector-pair delay matrices and their checks
# =============================================================================

import json
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from zc import kpex
from zc.char import matrices
from zc.char.corners import pick_corners, read_corners
from zc.char.grid import full_ramp
from zc.char.runs import Pool

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELL = matrices.CELLS["zc_fa20c_1"]
PORTS = ("A", "B", "CIN_N", "S", "COUT_N", "VDD", "VSS")
TYP = "typ_1p20V_25C"
NETLIST = ROOT / "build" / "kpex" / "zc_fa20c_1.spice"
RESULT = ROOT / "build" / "matrices" / f"zc_fa20c_1.{TYP}.json"


def corner(name=TYP):
    return pick_corners(read_corners(ROOT / "signoff" / "zc.limits.toml"), [name])[0]


def plan():
    levels = matrices.output_levels(CELL)
    return matrices.Walk(CELL, corner(), Path("zc_fa20c_1.spice"), PORTS, levels,
                         matrices.euler_walk(8), matrices.SLEW_NS, matrices.LOAD_FF)


def settled(walk, deck, delay_ns=0.05):
    # every rest on its rail and every delay the same
    values = {}
    for label, meaning in deck.labels.items():
        if meaning[0] == "rest":
            _, output, vector, _ = meaning
            values[label] = walk.corner.vdd * walk.levels[output][vector]
        else:
            values[label] = delay_ns * 1e-9
    return values


# -- Worst entry ---------------------------------------------------------------

SMALL = {(2, 0): 0.120, (0, 1): 0.030}
LARGE = {(2, 0): 0.080, (7, 5): 0.150}


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_worst_picks_the_greatest_entry_in_either_order(order):
    given = {"small": SMALL, "large": LARGE}
    assert matrices.worst({name: given[name] for name in order}) == ("large", (7, 5), 0.150)


@pytest.mark.parametrize("first, second", [(SMALL, LARGE), (LARGE, SMALL)])
def test_worst_over_chosen_pairs_ignores_the_others(first, second):
    picked = matrices.worst({"first": first, "second": second}, {(2, 0), (0, 1)})
    assert picked[1:] == ((2, 0), 0.120)


def test_worst_of_nothing_fails():
    with pytest.raises(matrices.MatrixError, match="no matrix entry"):
        matrices.worst({"s": {(2, 0): 0.1}}, {(1, 0)})


# -- Tables and netlist --------------------------------------------------------

def test_levels_follow_the_paper_tables():
    levels = matrices.output_levels(CELL)
    assert [levels["S"][vector] for vector in range(8)] == [1, 0, 0, 1, 0, 1, 1, 0]
    assert [levels["COUT_N"][vector] for vector in range(8)] == [1, 1, 0, 1, 0, 1, 0, 0]


def test_missing_table_fails(tmp_path):
    source = ROOT / "tests" / "fixtures" / "truth_table_7.csv"
    (tmp_path / source.name).write_text(source.read_text())
    with pytest.raises(matrices.MatrixError, match="truth_table_8.csv is missing"):
        matrices.output_levels(CELL, tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(matrices.MatrixError, match="missing"):
        matrices.netlist_ports(tmp_path / "zc_fa20c_1.spice", "zc_fa20c_1")


# -- Walk ----------------------------------------------------------------------

def test_walk_enters_every_vector_from_every_other_once():
    walk = matrices.euler_walk(8)
    pairs = list(zip(walk, walk[1:]))
    assert len(pairs) == 56
    assert set(pairs) == {(a, b) for a in range(8) for b in range(8) if a != b}
    assert walk[0] == walk[-1] == 0


def test_walk_with_a_repeated_pair_fails():
    walk = matrices.euler_walk(8)
    with pytest.raises(matrices.MatrixError, match="does not cover"):
        matrices.check_walk(walk[:-2] + [walk[-3], walk[-2]], 8)
    with pytest.raises(matrices.MatrixError, match="does not cover"):
        matrices.check_walk(walk[:-1], 8)


def test_deck_measures_exactly_the_pairs_that_the_tables_switch():
    walk = plan()
    deck = matrices.walk_deck(walk)
    delays = {(meaning[1], meaning[2], meaning[3]) for meaning in deck.labels.values() if meaning[0] == "delay"}
    assert len(delays) == 2 * 32
    assert ("S", 2, 0) in delays and ("S", 2, 4) not in delays
    assert ("COUT_N", 7, 5) in delays and ("COUT_N", 7, 6) not in delays


def test_side_state_of_a_single_input_pair():
    assert matrices.side_state(CELL, 2, 0) == ("B", "a0cin_n0")
    assert matrices.side_state(CELL, 7, 5) == ("B", "a1cin_n1")
    with pytest.raises(matrices.MatrixError, match="3 inputs"):
        matrices.side_state(CELL, 7, 0)


# -- Logs ----------------------------------------------------------------------

# matrices_fa20c_typ.out is ngspice's log of the deck of plan() on
# build/kpex/zc_fa20c_1.spice; the garbled and missing cases edit its line of
# zcmd_s_2_0.

def case(name):
    return (CASES / name).read_text()


def test_committed_walk_log_reads_into_both_matrices():
    walk = plan()
    deck = matrices.walk_deck(walk)
    read = matrices.read_log(walk, deck, case("matrices_fa20c_typ.out"), "matrices_fa20c_typ")
    assert {output: len(entries) for output, entries in read.items()} == {"S": 32, "COUT_N": 32}
    assert all(0 < value < 1 for entries in read.values() for value in entries.values())


def test_committed_deck_is_what_the_module_writes():
    deck = matrices.walk_deck(plan())
    written = [line for line in deck.text().splitlines() if not line.startswith(".include")]
    committed = [line for line in case("matrices_fa20c_typ.sp").splitlines() if not line.startswith(".include")]
    assert written == committed


@pytest.mark.parametrize("text", ["", "   \n"])
def test_missing_log_fails(text):
    walk = plan()
    with pytest.raises(matrices.MatrixError, match="wrote nothing"):
        matrices.read_log(walk, matrices.walk_deck(walk), text, "missing")


def test_garbled_log_fails():
    walk = plan()
    with pytest.raises(matrices.MatrixError, match="no number"):
        matrices.read_log(walk, matrices.walk_deck(walk), case("matrices_fa20c_typ_garbled.out"), "garbled")


def test_log_lacking_a_pair_fails():
    walk = plan()
    with pytest.raises(matrices.MatrixError, match="missing"):
        matrices.read_log(walk, matrices.walk_deck(walk), case("matrices_fa20c_typ_missing.out"), "missing")


def test_pair_without_crossing_fails_naming_it():
    # the committed run is the same deck on the klayout-pex netlist with the
    # carry transmission gate (xm8 and xm20) removed, so COUT_N never follows
    # CIN_N
    walk = plan()
    with pytest.raises(matrices.MatrixError, match="COUT_N should switch from vector 0 to 2"):
        matrices.read_log(walk, matrices.walk_deck(walk), case("matrices_fa20c_typ_nocross.out"), "nocross")


def test_pair_that_the_tables_switch_but_the_values_lack_fails():
    walk = plan()
    deck = matrices.walk_deck(walk)
    values = settled(walk, deck)
    del values["zcmd_s_2_0"]
    with pytest.raises(matrices.MatrixError, match="zcmd_s_2_0 is missing"):
        matrices.assemble(walk, deck, values, "lacking")


# -- Rest and window limits ----------------------------------------------------

@pytest.mark.parametrize("share, fails", [(0.019, False), (0.021, True)])
def test_output_off_its_rail_at_a_window_end_fails(share, fails):
    walk = plan()
    deck = matrices.walk_deck(walk)
    values = settled(walk, deck)
    label = next(label for label, meaning in deck.labels.items()
                 if meaning[0] == "rest" and meaning[1] == "S" and meaning[3] == 5 and label.endswith("_e"))
    vector = deck.labels[label][2]
    values[label] += share * walk.corner.vdd * (-1 if walk.levels["S"][vector] else 1)
    if fails:
        with pytest.raises(matrices.MatrixError, match="S is at"):
            matrices.assemble(walk, deck, values, "rest")
    else:
        matrices.assemble(walk, deck, values, "rest")


@pytest.mark.parametrize("extra_ns, fails", [(-0.001, False), (0.001, True)])
def test_delay_past_its_window_fails(extra_ns, fails):
    walk = plan()
    deck = matrices.walk_deck(walk)
    values = settled(walk, deck)
    values["zcmd_cout_n_7_5"] = (walk.window_ns - walk.ramp_ns / 2 + extra_ns) * 1e-9
    if fails:
        with pytest.raises(matrices.MatrixError, match="outside its window"):
            matrices.assemble(walk, deck, values, "window")
    else:
        matrices.assemble(walk, deck, values, "window")


# -- Multi-input misses --------------------------------------------------------

@pytest.mark.parametrize("delay, missed", [(0.1201, True), (0.1199, False)])
def test_multi_input_pair_slower_than_every_single_input_pair_is_a_miss(delay, missed):
    matrix = {(2, 0): 0.120, (0, 1): 0.030, (7, 0): delay, (0, 7): 0.200 if missed else 0.110}
    misses = matrices.multi_input_misses(CELL, matrix)
    if missed:
        assert [pair for pair, _ in misses] == [(0, 7), (7, 0)]
    else:
        assert misses == []


# -- Kept states ---------------------------------------------------------------

def char_file(folder, kept):
    data = {"outputs": [{"name": "S", "arcs": [{"input": "B", "kept": kept},
                                               {"input": "A", "kept": ["b0cin_n0"]}]}]}
    path = folder / f"zc_fa20c_1.{TYP}.json"
    path.write_text(json.dumps(data))
    return path


def test_kept_state_passes(tmp_path):
    char_file(tmp_path, ["a1cin_n1", "a0cin_n0"])
    assert matrices.kept_check(CELL, TYP, "S", (2, 0), tmp_path)["passed"]


def test_state_not_kept_fails(tmp_path):
    char_file(tmp_path, ["a1cin_n1", "a0cin_n1"])
    result = matrices.kept_check(CELL, TYP, "S", (2, 0), tmp_path)
    assert not result["passed"] and "not among" in result["reason"]


def test_missing_characterisation_fails(tmp_path):
    result = matrices.kept_check(CELL, TYP, "S", (2, 0), tmp_path)
    assert not result["passed"] and "missing" in result["reason"]


def test_garbled_characterisation_fails(tmp_path):
    (tmp_path / f"zc_fa20c_1.{TYP}.json").write_text('{"outputs": [{"name": "S", "arcs": [')
    result = matrices.kept_check(CELL, TYP, "S", (2, 0), tmp_path)
    assert not result["passed"] and "cannot be read" in result["reason"]


def test_characterisation_without_the_arc_fails(tmp_path):
    char_file(tmp_path, ["a0cin_n0"])
    result = matrices.kept_check(CELL, TYP, "S", (1, 0), tmp_path)
    assert not result["passed"] and "0 arcs from CIN_N" in result["reason"]


# -- Second way: one pair in a deck of its own ---------------------------------

@dataclass
class PairDeck:
    name: str
    body: str
    labels: dict = field(default_factory=dict)
    where: str = ""

    def text(self):
        return self.body


def pair_deck(where, before, after, output, start_ns=1.0, stop_ns=3.0):
    # The inputs start at the earlier vector's operating point and ramp
    # together. The input's 50% time is computed here, not measured, and the
    # step is held at 1 ps throughout.
    typ = corner()
    ramp = full_ramp(matrices.SLEW_NS)
    old, new = matrices.vector_bits(CELL, before), matrices.vector_bits(CELL, after)
    lines = [f"* zc_fa20c_1 single pair {before}-{after} to {output} at {typ.name}",
             f".lib cornerMOSlv.lib {typ.section}",
             f".include {where}",
             f".temp {typ.temp}",
             f".param vdd={typ.vdd}",
             "vsupply supply 0 {vdd}"]
    for pin, a, b in zip(CELL.inputs, old, new):
        lines.append(f"v{pin} {pin} 0 pwl(0 {a * typ.vdd} {start_ns}n {a * typ.vdd} "
                     f"{start_ns + ramp}n {b * typ.vdd})")
    lines += ["xdut A B CIN_N S COUT_N supply 0 zc_fa20c_1",
              f"cs S 0 {matrices.LOAD_FF}f",
              f"cc COUT_N 0 {matrices.LOAD_FF}f",
              f".tran 1p {stop_ns}n 0 1p",
              f".meas tran zct_cross when v({output})='0.5*vdd' td={start_ns}n cross=1",
              ".control", "set num_threads=1", ".endc", ".end", ""]
    deck = PairDeck(f"pair_{before}_{after}", "\n".join(lines), {"zct_cross": "cross"})
    return deck, start_ns + ramp / 2


def test_one_entry_agrees_with_a_deck_of_its_own(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make kpex"
    assert RESULT.is_file(), f"{RESULT} is missing, run python3 -m zc.char.matrices"
    result = json.loads(RESULT.read_text())
    assert result["netlist_sha256"] == matrices.digest(NETLIST), f"{RESULT} is older than {NETLIST}"
    assert result["slew_ns"] == matrices.SLEW_NS and result["load_ff"] == matrices.LOAD_FF

    before, after = result["outputs"]["S"]["worst"]["pair"]
    walked_ps = result["outputs"]["S"]["delay_ps"][before][after]
    deck, input_half_ns = pair_deck(NETLIST, before, after, "S")
    pool = Pool(tmp_path, 1, label=r"zct_[a-z]+")
    try:
        crossing = pool.submit(deck).result()["zct_cross"][1]
    finally:
        pool.close()
    alone_ps = (crossing - input_half_ns * 1e-9) * 1e12
    assert abs(walked_ps - alone_ps) <= 0.03 * alone_ps, (walked_ps, alone_ps)


# -- klayout-pex netlist checks ------------------------------------------------

SCHEMATIC = """\
.SUBCKT zc_inv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
"""

EXTRACTED = """\
.SUBCKT zc_inv Y A VDD VSS
X$1 Y A VSS VSS sg13_lv_nmos w={wn} l=1.3e-07 as=1.9e-13 ad=1.9e-13
+ ps=2e-06 pd=2e-06
X$2 Y A VDD VDD sg13_lv_pmos w=1.12e-06 l=1.3e-07 as=2.9e-13 ad=2.9e-13
+ ps=2.7e-06 pd=2.7e-06
{caps}.ENDS zc_inv
"""


def circuits(tmp_path, wn="7.4e-07", caps="Cext_1 \\$3 A 0.1f\nCext_2 Y VSS 0.2f\n"):
    (tmp_path / "s.cdl").write_text(SCHEMATIC)
    (tmp_path / "x.spice").write_text(EXTRACTED.format(wn=wn, caps=caps))
    return (kpex.read_subcircuit(tmp_path / "x.spice", "zc_inv"),
            kpex.read_subcircuit(tmp_path / "s.cdl", "zc_inv"))


@pytest.mark.parametrize("text, value", [("740.00n", 7.4e-7), ("1.12u", 1.12e-6), ("4e-07", 4e-7),
                                         ("0.1f", 1e-16), ("2meg", 2e6)])
def test_spice_numbers(text, value):
    assert kpex.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["w", "1.2.3n", ""])
def test_garbled_spice_number_fails(text):
    with pytest.raises(kpex.KpexError):
        kpex.spice_number(text)


def test_extracted_netlist_that_matches_passes_and_is_written_in_schematic_order(tmp_path):
    extracted, schematic = circuits(tmp_path)
    kpex.check_netlist(extracted, schematic)
    text = kpex.netlist_text(extracted, schematic.ports, "0.6.12", "kpex extract")
    assert ".subckt zc_inv A Y VDD VSS" in text
    assert "cp1 kpex_n3 A 1e-16" in text and "$" not in text


@pytest.mark.parametrize("wn", ["7.35e-07", "7.45e-07"])
def test_device_of_another_width_fails(tmp_path, wn):
    extracted, schematic = circuits(tmp_path, wn=wn)
    with pytest.raises(kpex.KpexError, match="sizes differ"):
        kpex.check_netlist(extracted, schematic)


def test_netlist_without_parasitics_fails(tmp_path):
    extracted, schematic = circuits(tmp_path, caps="")
    with pytest.raises(kpex.KpexError, match="no parasitic"):
        kpex.check_netlist(extracted, schematic)


def test_missing_device_fails(tmp_path):
    extracted, schematic = circuits(tmp_path)
    extracted.devices.pop()
    with pytest.raises(kpex.KpexError, match="1 extracted devices against 2"):
        kpex.check_netlist(extracted, schematic)


def test_renamed_net_meeting_an_existing_one_fails(tmp_path):
    extracted, _ = circuits(tmp_path, caps="Cext_1 \\$3 kpex_n3 0.1f\n")
    with pytest.raises(kpex.KpexError, match="meets an existing net"):
        kpex.netlist_text(extracted, extracted.ports, "0.6.12", "kpex extract")


@pytest.mark.parametrize("text, passes", [
    ("INFO : Congratulations! Netlists match.\n", True),
    ("ERROR : Netlists don't match\n", False),
    ("LVS Total Run time 4.5 seconds\n", False),
])
def test_lvs_log_must_report_a_match(tmp_path, text, passes):
    log = tmp_path / "lvs.log"
    log.write_text(text)
    if passes:
        kpex.check_lvs(log)
    else:
        with pytest.raises(kpex.KpexError, match="did not match"):
            kpex.check_lvs(log)


def test_missing_lvs_log_fails(tmp_path):
    with pytest.raises(kpex.KpexError, match="no LVS log"):
        kpex.check_lvs(tmp_path / "lvs.log")


def test_failed_extraction_leaves_no_stale_netlist(tmp_path):
    stale = tmp_path / "zc_xnxo2_1.spice"
    stale.write_text("* stale\n")
    assert kpex.main(["zc_xnxo2_1", "--gds-dir", str(tmp_path), "--out-dir", str(tmp_path)]) == 1
    assert not stale.exists()


# -- Fingers for the LVS of klayout-pex -----------------------------------------

FINGERED = """.SUBCKT inv2 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
"""


def test_two_fingers_become_two_devices_of_half_the_width(tmp_path):
    path = tmp_path / "inv2.cdl"
    path.write_text(kpex.split_fingers(FINGERED))
    circuit = kpex.read_subcircuit(path, "inv2")
    widths = sorted((item.model, round(item.width * 1e6, 6)) for item in circuit.devices)
    assert widths == [("sg13_lv_nmos", 0.74), ("sg13_lv_nmos", 0.74), ("sg13_lv_pmos", 1.12)]
    assert {item.nodes for item in circuit.devices if item.model == "sg13_lv_nmos"} == {("Y", "A", "VSS", "VSS")}


@pytest.mark.parametrize("line", ["MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130n ng=1.5",
                                  "MN0 Y A VSS VSS sg13_lv_nmos l=130n ng=2",
                                  "MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130n ng=2 stray"])
def test_a_device_whose_fingers_cannot_be_split_fails(line):
    with pytest.raises(kpex.KpexError):
        kpex.split_fingers(f".SUBCKT bad A Y VSS\n{line}\n.ENDS\n")
