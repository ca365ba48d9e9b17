# =============================================================================
# tests/test_carry_path.py  period search, picks and runs of the path study
# =============================================================================

import math
import sys
from concurrent.futures import Future
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from carry_path import circuits, deck, paths, search  # noqa: E402
from carry_path.study import Bench, StudyError, candidate_worst, latest, parse_case, table  # noqa: E402
from zc.char.runs import Pool, RunError  # noqa: E402

STEP = search.STEP_PS / 1000


# -- Stand-ins -----------------------------------------------------------------

def toy_path():
    # every S is the inverse of A0 and cout follows it, which is the right sum
    # for a carry launched at bit 0 in either direction
    path = paths.Path("toy")
    for i in range(paths.BITS):
        path.lines.append(f"xinv{i} s{i} a0 vdd vss sg13g2_inv_1")
    path.lines.append("xbuf co a0 vdd vss sg13g2_buf_1")
    return path


class StubPool:
    """Answers every deck as ngspice would for a path whose sum arrives in time from limit_ns on."""

    def __init__(self, limit_ns, vdd=1.08):
        self.limit_ns = limit_ns
        self.vdd = vdd
        self.periods = []

    def submit(self, built):
        period = float(built.name.split(".")[3].split("_")[0]) / 1000 if "." in built.name else None
        self.periods.append(period)
        values = {}
        for label, meaning in built.labels.items():
            kind, _, expected = meaning
            if kind == "before":
                value = self.vdd * expected
            elif kind == "stored":
                right = period >= self.limit_ns - 1e-9
                value = self.vdd * (expected if right else 1 - expected)
            else:
                value = 1e-9
            values[label] = (meaning, value)
        built.where = f"stub, deck {built.name}"
        future = Future()
        future.set_result(values)
        return future


def stand_in(folder, log, status=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n/bin/cat {log}\nexit {status}\n")
    script.chmod(0o755)


def toy_deck(period_ns=2.0):
    return deck.whole_path("toy.slow_1p08V_125C.generate0.2000", toy_path(), deck.HOT,
                           deck.Case("generate"), deck.Timing(period_ns))


# -- Period search -------------------------------------------------------------

def test_found_period_passes_and_one_step_shorter_fails():
    limit = 1.2345
    calls = []

    def passes(period):
        calls.append(period)
        return period >= limit

    finder = search.Search(passes)
    found = finder.shortest(0.5, 3.0)
    assert math.isclose(found, 1.235)
    assert finder.trials[round(found / STEP)] is True
    assert finder.trials[round(found / STEP) - 1] is False
    assert not passes(found - STEP)


def test_limit_on_a_step_is_found_exactly():
    finder = search.Search(lambda period: period >= 2.0 - 1e-12)
    assert math.isclose(finder.shortest(0.5, 8.0), 2.0)
    assert finder.trials[round(2.0 / STEP) - 1] is False


def test_bracket_widens_both_ways():
    finder = search.Search(lambda period: period >= 0.8)
    assert math.isclose(finder.shortest(1.0, 1.2), 0.8)
    finder = search.Search(lambda period: period >= 4.0)
    assert math.isclose(finder.shortest(1.0, 1.2), 4.0)


def test_known_long_pass_bounds_the_widening():
    calls = []

    def passes(period):
        calls.append(period)
        return period >= 6.0

    finder = search.Search(passes)
    finder.trials[round(10.0 / STEP)] = True
    assert math.isclose(finder.shortest(5.0, 5.5), 6.0)
    assert max(calls) < 10.0


def test_non_monotonic_capture_fails():
    # passes only in a window, so a longer period fails above the answer
    finder = search.Search(lambda period: 1.0 <= period <= 1.5)
    finder.trials[round(2.0 / STEP)] = False
    with pytest.raises(search.SearchError):
        finder.shortest(0.5, 1.2)


def test_run_count_is_bounded():
    finder = search.Search(lambda period: False, max_runs=6)
    with pytest.raises(search.SearchError, match="within 6 runs"):
        finder.shortest(0.5, 1.0)


def test_capture_at_the_first_step_fails():
    finder = search.Search(lambda period: True)
    with pytest.raises(search.SearchError, match="not timing"):
        finder.shortest(0.5, 1.0)


def test_a_run_that_is_not_a_verdict_fails():
    finder = search.Search(lambda period: None)
    with pytest.raises(search.SearchError, match="not a pass"):
        finder.shortest(0.5, 1.0)


# -- Worst of directions and corners -------------------------------------------

def test_worst_takes_the_larger_in_both_orders():
    assert search.worst([("generate", 1.90), ("kill", 2.10)]) == ("kill", 2.10)
    assert search.worst([("kill", 2.10), ("generate", 1.90)]) == ("kill", 2.10)
    assert search.worst([("kill", 1.90), ("generate", 2.10)]) == ("generate", 2.10)


@pytest.mark.parametrize("figures", [[], [("kill", float("nan"))], [("kill", None), ("generate", 1.0)]])
def test_worst_of_nothing_or_garbage_fails(figures):
    with pytest.raises(search.SearchError):
        search.worst(figures)


def entry(hot, cold, launch=0, searched=()):
    return {"launch": launch, "transistors": 1, "sites": 1, "searched": list(searched), "corners": {
        "slow_1p08V_125C": {"generate": {"period_ns": hot[0]}, "kill": {"period_ns": hot[1]}},
        "slow_1p08V_m40C": {"generate": {"period_ns": cold[0]}, "kill": {"period_ns": cold[1]}},
    }}


def test_worst_of_corners_and_directions_in_both_orders():
    corners, corner, period = candidate_worst({"zc": entry((1.8, 1.9), (2.0, 1.7))}, "zc")
    assert (corner, period) == ("slow_1p08V_m40C", 2.0)
    assert corners["slow_1p08V_125C"] == ("kill0", 1.9)
    corners, corner, period = candidate_worst({"zc": entry((2.0, 1.7), (1.8, 1.9))}, "zc")
    assert (corner, period) == ("slow_1p08V_125C", 2.0)
    assert corners["slow_1p08V_m40C"] == ("kill0", 1.9)


def test_worst_takes_a_later_launching_bit_in_both_orders():
    results = {"zc": entry((1.8, 1.9), (2.0, 1.7), searched=["kill4"]),
               "zc@4": {"launch": 4, "corners": {"slow_1p08V_125C": {"kill": {"period_ns": 2.4}},
                                                 "slow_1p08V_m40C": {"kill": {"period_ns": 2.5}}}}}
    corners, corner, period = candidate_worst(results, "zc")
    assert (corner, period) == ("slow_1p08V_m40C", 2.5)
    assert corners["slow_1p08V_125C"] == ("kill4", 2.4)
    results["zc@4"]["corners"]["slow_1p08V_m40C"]["kill"]["period_ns"] = 1.0
    results["zc@4"]["corners"]["slow_1p08V_125C"]["kill"]["period_ns"] = 1.2
    corners, corner, period = candidate_worst(results, "zc")
    assert (corner, period) == ("slow_1p08V_m40C", 2.0)
    assert corners["slow_1p08V_125C"] == ("kill0", 1.9)


def test_a_screened_case_without_its_period_fails():
    results = {"zc": entry((1.8, 1.9), (2.0, 1.7), searched=["kill4"]),
               "zc@4": {"launch": 4, "corners": {"slow_1p08V_125C": {"kill": {"period_ns": 2.4}}}}}
    with pytest.raises(StudyError, match="kill4 has no period at slow_1p08V_m40C"):
        candidate_worst(results, "zc")


def test_worst_of_a_missing_direction_fails():
    figures = entry((1.8, 1.9), (2.0, 1.7))
    del figures["corners"]["slow_1p08V_m40C"]["kill"]
    with pytest.raises(StudyError, match="bit 0"):
        candidate_worst({"zc": figures}, "zc")


def test_table_divides_by_the_worse_kit_figure():
    results = {"kit": entry((2.0, 2.1), (2.2, 2.0)), "zc": entry((1.1, 1.0), (1.0, 1.1))}
    assert table(results, ["zc"])[0][3] == "0.50"
    results = {"kit": entry((2.2, 2.0), (2.0, 2.1)), "zc": entry((1.0, 1.1), (1.1, 1.0))}
    assert table(results, ["zc"])[0][3] == "0.50"


def screened_entry(searched, **periods):
    # base entry of a screened candidate: no bit-0 search, cases searched at each corner
    results = {"zc": {"launch": 0, "transistors": 1, "sites": 1, "corners": {}, "searched": searched}}
    for label, (hot, cold) in periods.items():
        direction, launch = parse_case(label)
        key = "zc" if launch == 0 else f"zc@{launch}"
        entry = results.setdefault(key, {"launch": launch, "corners": {}})
        for corner, value in (("slow_1p08V_125C", hot), ("slow_1p08V_m40C", cold)):
            if value is not None:
                entry["corners"].setdefault(corner, {})[direction] = {"period_ns": value}
    return results


def test_carry_in_cases_enter_the_worst_in_both_orders():
    both = {"slow_1p08V_125C": ["pkill3", "pprop6"], "slow_1p08V_m40C": ["pkill3", "pprop6"]}
    corners, corner, period = candidate_worst(screened_entry(both, pkill3=(2.25, 2.40), pprop6=(2.20, 2.30)), "zc")
    assert (corner, period) == ("slow_1p08V_m40C", 2.40)
    assert corners["slow_1p08V_125C"] == ("pkill3", 2.25)
    corners, corner, period = candidate_worst(screened_entry(both, pkill3=(2.20, 2.30), pprop6=(2.25, 2.40)), "zc")
    assert (corner, period) == ("slow_1p08V_m40C", 2.40)
    assert corners["slow_1p08V_125C"] == ("pprop6", 2.25)


def test_carry_in_case_beside_a_carry_in_zero_case_in_both_orders():
    both = {"slow_1p08V_125C": ["kill4", "pkill3"], "slow_1p08V_m40C": ["kill4", "pkill3"]}
    corners, _, _ = candidate_worst(screened_entry(both, kill4=(2.1, 2.2), pkill3=(2.2, 2.4)), "zc")
    assert corners["slow_1p08V_m40C"] == ("pkill3", 2.4)
    corners, _, _ = candidate_worst(screened_entry(both, kill4=(2.2, 2.4), pkill3=(2.1, 2.2)), "zc")
    assert corners["slow_1p08V_m40C"] == ("kill4", 2.4)


def test_each_corner_takes_its_own_searched_cases():
    searched = {"slow_1p08V_125C": ["kill4"], "slow_1p08V_m40C": ["pprop6"]}
    corners, corner, period = candidate_worst(screened_entry(searched, kill4=(2.3, None), pprop6=(None, 2.5)), "zc")
    assert corners == {"slow_1p08V_125C": ("kill4", 2.3), "slow_1p08V_m40C": ("pprop6", 2.5)}
    assert (corner, period) == ("slow_1p08V_m40C", 2.5)


def test_a_screen_searched_at_one_corner_only_fails():
    with pytest.raises(StudyError, match="every corner"):
        candidate_worst(screened_entry({"slow_1p08V_m40C": ["pkill3"]}, pkill3=(None, 2.4)), "zc")
    searched = {"slow_1p08V_125C": ["pkill3"], "slow_1p08V_m40C": ["pkill3"]}
    with pytest.raises(StudyError, match="pkill3 has no period at slow_1p08V_125C"):
        candidate_worst(screened_entry(searched, pkill3=(None, 2.4)), "zc")


def screened(**arrivals):
    return {label: {"arrive_ns": value, "last": "co", "slew_ns": 0.1} for label, value in arrivals.items()}


def test_latest_cases_in_both_orders():
    assert latest(screened(kill4=2.6, generate3=2.5, generate0=1.4), 2) == ["kill4", "generate3"]
    assert latest(screened(generate0=1.4, generate3=2.5, kill4=2.6), 2) == ["kill4", "generate3"]
    assert latest(screened(generate0=2.7, generate3=2.5, kill4=2.6), 1) == ["generate0"]


def test_latest_takes_carry_in_cases_in_both_orders():
    assert latest(screened(pkill3=2.21, pprop6=2.16, kill4=2.04), 2) == ["pkill3", "pprop6"]
    assert latest(screened(kill4=2.04, pprop6=2.16, pkill3=2.21), 2) == ["pkill3", "pprop6"]
    assert latest(screened(pkill3=2.16, pprop6=2.21, kill4=2.04), 1) == ["pprop6"]


@pytest.mark.parametrize("cases, count", [
    ({}, 1),
    (screened(kill4=2.6), 2),
    (screened(kill4=float("nan"), generate3=2.5), 1),
    (screened(sideways4=2.6), 1),
    (screened(pkill0=2.6), 1),
    (screened(pprop16=2.6), 1),
])
def test_latest_of_a_short_or_garbled_screen_fails(cases, count):
    with pytest.raises((StudyError, search.SearchError)):
        latest(cases, count)


# -- Testbench and verdict -----------------------------------------------------

def test_cases_give_the_sums_of_the_brief():
    generate, kill = deck.Case("generate"), deck.Case("kill")
    assert generate.din == kill.din == 0xFFFF
    assert generate.sums() == (0x0FFFF, 0x10000)
    assert kill.sums() == (0x10000, 0x0FFFF)
    assert deck.Case("kill", 4).sums() == (0x10000, 0x0FFF0)
    with pytest.raises(deck.DeckError):
        deck.Case("nokit")


def test_carry_in_cases_give_the_vectors_of_the_review():
    pkill, pprop = deck.Case("pkill", 3), deck.Case("pprop", 6)
    assert (pkill.din, pkill.acc_before, pkill.acc_after) == (0xFFF7, 0x000F, 0x0007)
    assert pkill.sums() == (0x10006, 0x0FFFE)
    assert (pprop.din, pprop.acc_before, pprop.acc_after) == (0xFFBF, 0x003F, 0x007F)
    assert pprop.sums() == (0x0FFFE, 0x1003E)


@pytest.mark.parametrize("direction", ["generate", "kill", "pkill", "pprop"])
def test_every_case_moves_the_carry_out_of_the_adder(direction):
    for launch in range(1, paths.BITS):
        before, after = deck.Case(direction, launch).sums()
        assert before >> paths.BITS != after >> paths.BITS


@pytest.mark.parametrize("direction", ["pkill", "pprop"])
def test_a_case_that_does_not_change_the_carry_is_refused(direction):
    # bit 0 has no carry-in, so toggling A with B low leaves its carry at 0
    with pytest.raises(deck.DeckError, match="does not change the carry"):
        deck.Case(direction, 0)
    with pytest.raises(StudyError, match="does not change the carry"):
        parse_case(f"{direction}0")


def test_case_generator_covers_every_bit_and_skips_bit_0_carry_in():
    names = [case.name for case in deck.cases(range(paths.BITS))]
    assert len(names) == 62 and len(set(names)) == 62
    assert "pkill0" not in names and "pprop0" not in names
    assert {"generate0", "kill0", "pkill1", "pprop15"} <= set(names)
    with pytest.raises(deck.DeckError, match="outside"):
        deck.Case("pkill", 16)


def test_carry_in_deck_launches_one_flip_flop_and_holds_the_rest():
    case = deck.Case("pkill", 3)
    text = deck.whole_path("toy.slow_1p08V_m40C.pkill3.2000", toy_path(), deck.COLD, case,
                           deck.Timing(2.0)).text()
    assert "xlaunch a3 clk dlaunch" in text and "vdlaunch dlaunch 0 0" in text
    assert ".ic v(xlaunch.net5)={vdd}" in text
    for bit in range(3):
        assert f"va{bit} a{bit} 0 {{vdd}}" in text and f"vdin{bit} b{bit} 0 {{vdd}}" in text
    assert "vdin3 din3 0 0" in text and "xdin3 b3 din3" in text
    assert "va4 a4 0 0" in text and "vdin4 b4 0 {vdd}" in text


def test_bench_search_through_the_deck_labels():
    stub = StubPool(limit_ns=1.7321)
    bench = Bench(stub)
    timing = {"arrive": {"co": 1.2e-9}, "last": "co"}
    period, trials = bench.shortest(toy_path(), deck.HOT, deck.Case("kill"), timing)
    assert math.isclose(period, 1.735)
    assert trials[1735] is True and trials[1730] is False


class ArrivalPool(StubPool):
    """Answers arrival decks with S15 arriving last, 1 ns after the clock."""

    def submit(self, built):
        future = super().submit(built)
        values = future.result()
        for label, (meaning, _) in values.items():
            kind, index, _ = meaning
            if kind == "arrive":
                values[label] = (meaning, 1e-9 if index == 15 else 0.5e-9 + index * 1e-12)
            elif kind in ("t20", "t80"):
                values[label] = (meaning, 1.0e-9 if kind == "t80" else 1.1e-9)
        return future


def test_arrivals_name_the_last_bit_and_its_slew():
    timing = Bench(ArrivalPool(limit_ns=1.0)).arrivals(toy_path(), deck.COLD, deck.Case("generate"))
    assert timing["last"] == "s15"
    assert math.isclose(timing["slew"]["s15"], 0.1e-9)
    assert set(timing["arrive"]) == set(deck.outputs())


def test_arrivals_of_a_sum_never_stored_fail():
    with pytest.raises(StudyError, match="not stored right"):
        Bench(ArrivalPool(limit_ns=20.0)).arrivals(toy_path(), deck.COLD, deck.Case("generate"))


def values_of(built, stored_right=True, settled=True, vdd=1.08):
    values = {}
    for label, meaning in built.labels.items():
        kind, _, expected = meaning
        value = vdd * expected
        if kind == "stored" and not stored_right:
            value = vdd * (1 - expected)
        if kind == "before" and not settled:
            value = vdd / 2
        values[label] = (meaning, value)
    return values


def test_judge_reads_right_and_wrong_sums():
    built = toy_deck()
    assert deck.judge(values_of(built), 1.08, "case") is True
    assert deck.judge(values_of(built, stored_right=False), 1.08, "case") is False


def test_judge_counts_a_bit_just_inside_the_stored_limit():
    built = toy_deck()
    values = values_of(built)
    meaning, _ = values["cp_q_co"]
    assert meaning[2] == 1
    values["cp_q_co"] = (meaning, 1.08 * (1 - deck.STORED) + 1e-6)
    assert deck.judge(values, 1.08, "case") is True
    values["cp_q_co"] = (meaning, 1.08 * (1 - deck.STORED) - 1e-6)
    assert deck.judge(values, 1.08, "case") is False


def test_judge_refuses_an_unsettled_start():
    with pytest.raises(deck.DeckError, match="not settled"):
        deck.judge(values_of(toy_deck(), settled=False), 1.08, "case")


def test_judge_refuses_a_run_without_stored_levels():
    built = toy_deck()
    values = {label: value for label, value in values_of(built).items() if label != "cp_q_s9"}
    with pytest.raises(deck.DeckError, match="no stored level of s9"):
        deck.judge(values, 1.08, "case")


# -- Simulator output ----------------------------------------------------------

@pytest.fixture
def pool_with(monkeypatch, tmp_path):
    pools = []

    def make(log):
        tools = tmp_path / "tools"
        tools.mkdir(exist_ok=True)
        stand_in(tools, log)
        monkeypatch.setenv("PATH", str(tools))
        pool = Pool(tmp_path / "runs", 1, label=deck.LABEL)
        pools.append(pool)
        return pool

    yield make
    for pool in pools:
        pool.close()


def test_stored_output_is_read(pool_with):
    pool = pool_with(CASES / "carry_path_toy.out")
    assert Bench(pool).passes(toy_path(), deck.HOT, deck.Case("generate"), 2.0) is True


@pytest.mark.parametrize("log, message", [
    ("carry_path_toy_missing.out", "missing"),
    ("carry_path_toy_garbled.out", "no number"),
    ("carry_path_toy_failed.out", "Error"),
])
def test_missing_garbled_or_failed_output_fails(pool_with, log, message):
    pool = pool_with(CASES / log)
    with pytest.raises(RunError, match=message):
        Bench(pool).passes(toy_path(), deck.HOT, deck.Case("generate"), 2.0)


def test_no_output_at_all_fails(pool_with, tmp_path):
    empty = tmp_path / "empty.out"
    empty.write_text("")
    pool = pool_with(empty)
    with pytest.raises(RunError, match="wrote nothing"):
        Bench(pool).passes(toy_path(), deck.HOT, deck.Case("generate"), 2.0)


def test_toy_deck_in_ngspice(tmp_path):
    # one real run of about 6 s: the toy path's sum is stored at 2 ns
    pool = Pool(tmp_path / "runs", 1, label=deck.LABEL)
    try:
        assert Bench(pool).passes(toy_path(), deck.HOT, deck.Case("kill"), 2.0) is True
    finally:
        pool.close()


# -- Circuits ------------------------------------------------------------------

def test_paper_bit_is_rebuilt_from_the_schematic():
    bit = circuits.bit_from_cdl()
    cell = circuits.bit_cell("zc_fa20c_1", bit)
    assert cell.transistors() == 20


def test_swapped_schematic_is_refused(tmp_path):
    text = circuits.FULL_ADDER_CDL.read_text().replace("MN9 COUT_N X CIN_N", "MN9 COUT_N X B")
    swapped = tmp_path / "swapped.cdl"
    swapped.write_text(text)
    with pytest.raises(circuits.CircuitError, match="differs"):
        circuits.bit_from_cdl(swapped)


def test_garbled_or_missing_schematic_is_refused(tmp_path):
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(".SUBCKT zc_fa20c_1 A B CIN_N S COUT_N VDD VSS\nMN0 BN B VSS\n.ENDS\n")
    with pytest.raises(circuits.CircuitError, match="unparsed"):
        circuits.bit_from_cdl(garbled)
    with pytest.raises(circuits.CircuitError, match="cannot read"):
        circuits.bit_from_cdl(tmp_path / "missing.cdl")


def wires_of(cell):
    return {line.split()[1]: float(line.split()[3]) for line in cell.spice().splitlines() if line.startswith("Cw")}


def test_group_nets_between_slices_carry_a_carry_node_wire():
    bit = circuits.Bit()
    bypass = circuits.Bypass()
    wires = wires_of(circuits.quad_cell("quad", (bit,) * 4, bypass, bypass))
    for net in ("mid_n", "y0en", "y1en"):
        assert wires[net] == circuits.CARRY_WIRE_F
    for net in ("c1_n", "c3_n", "y0en_n", "qen", "b0x"):
        assert wires[net] == circuits.INTERNAL_WIRE_F
    assert wires_of(circuits.slice_cell("slice", bit, bit, bypass))["mid_n"] == circuits.INTERNAL_WIRE_F


def test_direct_enables_are_one_gate_deep_and_wired_between_slices():
    bit = circuits.Bit()
    direct = circuits.Bypass(direct=True)
    cell = circuits.quad_cell("quad", (bit,) * 4, direct, direct)
    plain = circuits.quad_cell("quad", (bit,) * 4, circuits.Bypass(), circuits.Bypass())
    assert cell.transistors() == plain.transistors() + 6
    gates = {device.name: device.gate for device in cell.devices}
    assert {gates["MNy0fa"], gates["MNy0fb"]} == {"b0xn", "b1xn"}
    assert {gates["MNqfa"], gates["MNqfb"]} == {"y0en_n", "y1en_n"}
    wires = wires_of(cell)
    for net in ("y0en", "y0en_n", "y1en", "y1en_n"):
        assert wires[net] == circuits.CARRY_WIRE_F


def test_a_wired_net_outside_the_cell_fails():
    cell = circuits.bit_cell("bit", circuits.Bit())
    cell.nets.add("nowhere")
    with pytest.raises(circuits.CircuitError, match="not inside"):
        cell.spice()


def test_chain_of_the_wrong_length_is_refused():
    bit = circuits.bit_from_cdl()
    chain = paths.Chain("short", tuple(paths.Single(bit) for _ in range(14)))
    with pytest.raises(circuits.CircuitError, match="15 bits"):
        paths.chain_path(chain)


# -- Series pairs drawn as two stacks ------------------------------------------

def test_two_stacks_read_as_one_pair_of_twice_the_width():
    devices = {"MN7": ("CN1", "A", "VSS", "sg13_lv_nmos", 0.74), "MN10": ("CN2", "A", "VSS", "sg13_lv_nmos", 0.74)}
    assert circuits.merged_stacks(devices) == {"MN7": ("cn", "A", "VSS", "sg13_lv_nmos", 1.48)}


@pytest.mark.parametrize("second", [("CN2", "A", "VSS", "sg13_lv_nmos", 0.50), ("CN2", "B", "VSS", "sg13_lv_nmos", 0.74)])
def test_stacks_that_differ_fail(second):
    devices = {"MN7": ("CN1", "A", "VSS", "sg13_lv_nmos", 0.74), "MN10": second}
    with pytest.raises(circuits.CircuitError, match="differ"):
        circuits.merged_stacks(devices)


def test_second_stack_without_the_first_fails():
    with pytest.raises(circuits.CircuitError, match="no first stack"):
        circuits.merged_stacks({"MN10": ("CN2", "A", "VSS", "sg13_lv_nmos", 0.74)})
