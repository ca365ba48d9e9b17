# =============================================================================
# tests/test_levels.py  parsing, picks and cross-check of pass-node levels
# =============================================================================

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DECKS = {"pass_levels": ROOT / "benches" / "pass_levels.sp",
         "adder_levels": ROOT / "benches" / "adder_levels.sp"}
EXTRACTED = ROOT / "build" / "extracted" / "zc_xnxo2_1.spice"
EXTRACTED_ADDER = ROOT / "build" / "extracted" / "zc_fa20c_1.spice"
KIT = "ihp-sg13g2"

spec = importlib.util.spec_from_file_location("pass_levels", ROOT / "benches" / "pass_levels.py")
pass_levels = importlib.util.module_from_spec(spec)
sys.modules["pass_levels"] = pass_levels
spec.loader.exec_module(pass_levels)

LevelsError = pass_levels.LevelsError
PASS = pass_levels.PASS_LEVELS
ADDER_BENCH = pass_levels.ADDER_LEVELS
VDD = 1.2


# -- Fixtures ------------------------------------------------------------------

# pass_levels_typ.out and adder_levels_typ.out are ngspice's run.log of
# benches/pass_levels.sp and benches/adder_levels.sp at typ_1p20V_25C as signoff
# ran them on the extracted cells. The garbled copies have the letter O in place
# of the zeros of xnxo2_x_end05 and of the exponent of fa20c_cout_n_end33.

def case(name):
    return (CASES / name).read_text()


CASE = {"pass_levels": "pass_levels_typ.out", "adder_levels": "adder_levels_typ.out"}


@pytest.fixture(scope="module")
def values():
    return pass_levels.parse_measures(case("pass_levels_typ.out"))


@pytest.fixture(scope="module")
def adder_values():
    return pass_levels.parse_measures(case("adder_levels_typ.out"), bench=ADDER_BENCH)


def replace_value(text, name, value):
    pattern = re.compile(rf"^({name}\s*=\s*)\S+", re.MULTILINE)
    changed, count = pattern.subn(rf"\g<1>{value}", text)
    assert count == 1, name
    return changed


def with_values(values, **changes):
    changed = dict(values)
    for name, value in changes.items():
        assert name in changed, name
        changed[name] = value
    return changed


# -- Real output ---------------------------------------------------------------

@pytest.mark.parametrize("bench", pass_levels.BENCHES.values(), ids=lambda bench: bench.name)
def test_real_output_gives_every_figure(bench):
    result = pass_levels.figures(pass_levels.parse_measures(case(CASE[bench.name]), bench=bench), VDD, bench)
    assert list(result) == pass_levels.figure_names(bench)
    for output in bench.outputs:
        assert result[f"{output.figure}_high_min"] > 0.99 * VDD
        assert result[f"{output.figure}_low_max"] < 0.01 * VDD
    assert 0 <= result[bench.settle] < pass_levels.SETTLE_LIMIT


@pytest.mark.parametrize("bench", pass_levels.BENCHES.values(), ids=lambda bench: bench.name)
def test_main_prints_named_figures(bench, capsys):
    assert pass_levels.main(["--bench", bench.name, "--log", str(CASES / CASE[bench.name]), "--vdd", "1.2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == pass_levels.figure_names(bench)
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_main_reads_signoff_environment(monkeypatch, tmp_path, capsys):
    shutil.copy(CASES / "pass_levels_typ.out", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pass_levels.main([]) == 0
    out = capsys.readouterr().out
    assert "x_low_max = " in out
    assert "fa20c" not in out

    shutil.copy(CASES / "adder_levels_typ.out", tmp_path / "run.log")
    assert pass_levels.main(["--bench", "adder_levels"]) == 0
    assert "fa20c_cout_n_low_max = " in capsys.readouterr().out


@pytest.mark.parametrize("bench", pass_levels.BENCHES.values(), ids=lambda bench: bench.name)
def test_deck_measures_are_the_expected_ones(bench):
    deck = DECKS[bench.name].read_text()
    names = {line.split()[2].lower() for line in deck.splitlines() if line.startswith(".meas")}
    assert names == pass_levels.expected_measures(bench)


def test_log_of_the_other_bench_fails():
    with pytest.raises(LevelsError, match="missing"):
        pass_levels.parse_measures(case("pass_levels_typ.out"), bench=ADDER_BENCH)
    with pytest.raises(LevelsError, match="missing"):
        pass_levels.parse_measures(case("adder_levels_typ.out"))


# -- Missing and garbled input -------------------------------------------------

def test_missing_log_fails(tmp_path, capsys):
    assert pass_levels.main(["--log", str(tmp_path / "run.log"), "--vdd", "1.2"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pass_levels.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_supply_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pass_levels.main(["--log", str(CASES / "pass_levels_typ.out")]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_empty_output_fails():
    for text in ("", None, "\n\n"):
        with pytest.raises(LevelsError, match="ngspice wrote nothing"):
            pass_levels.parse_measures(text)


def test_truncated_output_fails():
    lines = case("pass_levels_typ.out").splitlines()
    cut = next(index for index, line in enumerate(lines) if line.startswith("xnxo2_a_end07"))
    with pytest.raises(LevelsError, match="missing"):
        pass_levels.parse_measures("\n".join(lines[:cut]))


def test_garbled_value_fails(capsys):
    with pytest.raises(LevelsError, match="no number"):
        pass_levels.parse_measures(case("pass_levels_typ_garbled.out"))
    assert pass_levels.main(["--log", str(CASES / "pass_levels_typ_garbled.out"), "--vdd", "1.2"]) == 1
    assert "xnxo2_x_end05" in capsys.readouterr().err


def test_garbled_line_fails():
    text = case("pass_levels_typ.out").replace("xnxo2_xn_end04      =", "xnxo2_xn_end04")
    with pytest.raises(LevelsError, match="is not .label = value."):
        pass_levels.parse_measures(text)


def test_failed_measure_fails():
    lines = [line for line in case("pass_levels_typ.out").splitlines() if not line.startswith("xor2_x_end09")]
    lines.append("Error: measure  xor2_x_end09  find(AT) : out of interval")
    lines.append(" .meas tran xor2_x_end09 find v(xor2_x) at={10*hold-10p} failed!")
    with pytest.raises(LevelsError, match=r"line \d+: "):
        pass_levels.parse_measures("\n".join(lines))


def test_timestep_too_small_fails():
    text = case("pass_levels_typ.out") + "\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n"
    with pytest.raises(LevelsError, match=r"line \d+: "):
        pass_levels.parse_measures(text)


def test_non_finite_value_fails():
    text = replace_value(case("pass_levels_typ.out"), "xnor2_y_end03", "nan")
    with pytest.raises(LevelsError, match="not finite"):
        pass_levels.parse_measures(text)


def test_duplicate_measure_fails():
    text = case("pass_levels_typ.out") + "\nxnxo2_x_end03       =  1.200000e+00\n"
    with pytest.raises(LevelsError, match="twice"):
        pass_levels.parse_measures(text)


def test_unknown_measure_fails():
    text = case("pass_levels_typ.out") + "\nxnxo2_x_end13       =  1.200000e+00\n"
    with pytest.raises(LevelsError, match="unexpected"):
        pass_levels.parse_measures(text)


# -- Picks ---------------------------------------------------------------------

def test_lowest_high_both_orders():
    for readings in ([(1, 1.19), (1, 1.15), (0, 0.01)], [(1, 1.15), (0, 0.01), (1, 1.19)]):
        assert pass_levels.lowest_high(readings) == 1.15


def test_highest_low_both_orders():
    for readings in ([(0, 0.02), (0, 0.07), (1, 1.2)], [(0, 0.07), (1, 1.2), (0, 0.02)]):
        assert pass_levels.highest_low(readings) == 0.07


def test_picks_ignore_the_other_side():
    readings = [(1, 1.1), (0, 0.3), (1, 0.2), (0, 1.15)]
    assert pass_levels.lowest_high(readings) == 0.2
    assert pass_levels.highest_low(readings) == 1.15


def test_picks_without_readings_fail():
    with pytest.raises(LevelsError, match="no high"):
        pass_levels.lowest_high([(0, 0.0)])
    with pytest.raises(LevelsError, match="no low"):
        pass_levels.highest_low([(1, 1.2)])


def test_figure_picks_both_orders(values):
    # window 1 is AB 01 and window 6 is 01 again, so X is high in both
    first, second = "xnxo2_x_end01", "xnxo2_x_end06"
    for low, high in ((1.1, 1.15), (1.15, 1.1)):
        result = pass_levels.figures(with_values(values, **{first: low, second: high,
                                                            first.replace("end", "mid"): low,
                                                            second.replace("end", "mid"): high}), VDD)
        assert result["x_high_min"] == 1.1


def test_largest_change_both_orders(values):
    for smaller, larger in (("xor2_x_mid02", "xnor2_y_mid11"), ("xnor2_y_mid11", "xor2_x_mid02")):
        changed = with_values(values, **{smaller: values[smaller.replace("mid", "end")] + 2e-4,
                                         larger: values[larger.replace("mid", "end")] - 5e-4})
        assert pass_levels.figures(changed, VDD)["settle_max"] == pytest.approx(5e-4, abs=1e-9)


# -- Limits --------------------------------------------------------------------

def test_settle_just_within_limit_passes(values):
    changed = with_values(values, xnxo2_xn_mid08=values["xnxo2_xn_end08"] + 0.99 * pass_levels.SETTLE_LIMIT)
    assert pass_levels.figures(changed, VDD)["settle_max"] <= pass_levels.SETTLE_LIMIT


def test_settle_just_past_limit_fails(values):
    changed = with_values(values, xnxo2_xn_mid08=values["xnxo2_xn_end08"] + 1.01 * pass_levels.SETTLE_LIMIT)
    with pytest.raises(LevelsError, match="not settled"):
        pass_levels.figures(changed, VDD)


@pytest.mark.parametrize("value, level", [(0.099 * VDD, 0), (0.901 * VDD, 1)])
def test_input_just_within_rail_margin(value, level):
    assert pass_levels.logic_level(value, VDD, "A") == level


@pytest.mark.parametrize("value", [0.101 * VDD, 0.899 * VDD])
def test_input_just_past_rail_margin_fails(value):
    with pytest.raises(LevelsError, match="not within"):
        pass_levels.logic_level(value, VDD, "A")


def test_walk_missing_a_pair_fails(values):
    # window 6 (AB 01) read as 11 drops 11 to 01 and 01 to 10 from the walk
    changed = with_values(values, xor2_a_end06=VDD)
    with pytest.raises(LevelsError, match="never goes from"):
        pass_levels.figures(changed, VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_supply_fails(values, vdd):
    with pytest.raises(LevelsError, match="not a positive"):
        pass_levels.figures(values, vdd)


# -- zc_fa20c_1 ----------------------------------------------------------------

ADDER = ADDER_BENCH.outputs


def adder_figures(values):
    return pass_levels.figures(values, VDD, ADDER_BENCH)


def windows_at(values, output, level):
    function = pass_levels.FUNCTIONS[output.function]
    vectors = pass_levels.vectors_of(values, output.cell, VDD, ADDER_BENCH)
    return [window for window, vector in enumerate(vectors) if function(*vector) == level]


def with_levels(values, output, levels):
    # end and mid alike, so the settle check still passes
    changes = {}
    for window, level in levels.items():
        for point in ("end", "mid"):
            changes[pass_levels.measure_name(output.cell, output.pin, point, window)] = level
    return with_values(values, **changes)


def test_adder_walk_covers_every_pair(adder_values):
    vectors = pass_levels.vectors_of(adder_values, "fa20c", VDD, ADDER_BENCH)
    pairs = list(zip(vectors, vectors[1:]))
    assert len(pairs) == len(set(pairs)) == 56
    assert all(first != second for first, second in pairs)


@pytest.mark.parametrize("output", ADDER, ids=lambda output: output.figure)
def test_adder_lowest_high_both_orders(adder_values, output):
    first, second = windows_at(adder_values, output, 1)[:2]
    for levels in ({first: 1.15, second: 1.17}, {first: 1.17, second: 1.15}):
        result = adder_figures(with_levels(adder_values, output, levels))
        assert result[f"{output.figure}_high_min"] == 1.15


@pytest.mark.parametrize("output", ADDER, ids=lambda output: output.figure)
def test_adder_highest_low_both_orders(adder_values, output):
    first, second = windows_at(adder_values, output, 0)[-2:]
    for levels in ({first: 0.05, second: 0.07}, {first: 0.07, second: 0.05}):
        result = adder_figures(with_levels(adder_values, output, levels))
        assert result[f"{output.figure}_low_max"] == 0.07


def test_adder_walk_missing_a_pair_fails(adder_values):
    # window 1 (A B CIN_N 001) read as 000 drops 000 to 001 and 001 to 000
    changed = with_values(adder_values, fa20c_cin_n_end01=adder_values["fa20c_cin_n_end00"])
    with pytest.raises(LevelsError, match="fa20c: the walk never goes from vector 000 to 001"):
        adder_figures(changed)


@pytest.mark.parametrize("name, value", [("fa20c_b_end00", 0.099 * VDD), ("fa20c_cin_n_end01", 0.901 * VDD)])
def test_adder_input_just_within_rail_margin(adder_values, name, value):
    adder_figures(with_values(adder_values, **{name: value}))


@pytest.mark.parametrize("name, value, pin", [("fa20c_b_end00", 0.101 * VDD, "B"),
                                              ("fa20c_cin_n_end01", 0.899 * VDD, "CIN_N")])
def test_adder_input_just_past_rail_margin_fails(adder_values, name, value, pin):
    with pytest.raises(LevelsError, match=f"fa20c {pin} in window .* not within 10% of a rail"):
        adder_figures(with_values(adder_values, **{name: value}))


def test_adder_settle_just_past_limit_fails(adder_values):
    within = with_values(adder_values,
                         fa20c_s_mid04=adder_values["fa20c_s_end04"] - 0.99 * pass_levels.SETTLE_LIMIT)
    assert adder_figures(within)["fa20c_settle_max"] <= pass_levels.SETTLE_LIMIT
    past = with_values(adder_values, fa20c_s_mid04=adder_values["fa20c_s_end04"] - 1.01 * pass_levels.SETTLE_LIMIT)
    with pytest.raises(LevelsError, match="fa20c S moved .* window 4"):
        adder_figures(past)


def test_adder_settle_both_orders_and_apart(adder_values):
    for smaller, larger in (("fa20c_x_mid12", "fa20c_cout_n_mid40"), ("fa20c_cout_n_mid40", "fa20c_x_mid12")):
        changed = with_values(adder_values, **{smaller: adder_values[smaller.replace("mid", "end")] + 3e-4,
                                               larger: adder_values[larger.replace("mid", "end")] - 6e-4})
        result = adder_figures(changed)
        assert result["fa20c_settle_max"] == pytest.approx(6e-4, abs=1e-9)
        assert "settle_max" not in result


def test_adder_garbled_value_fails(capsys):
    with pytest.raises(LevelsError, match="fa20c_cout_n_end33 has no number"):
        pass_levels.parse_measures(case("adder_levels_typ_garbled.out"), bench=ADDER_BENCH)
    garbled = str(CASES / "adder_levels_typ_garbled.out")
    assert pass_levels.main(["--bench", "adder_levels", "--log", garbled, "--vdd", "1.2"]) == 1
    assert "adder_levels: FAILED" in capsys.readouterr().err


def test_adder_missing_measure_fails():
    lines = [line for line in case("adder_levels_typ.out").splitlines() if not line.startswith("fa20c_xn_mid56")]
    with pytest.raises(LevelsError, match=r"1 labelled values missing \(fa20c_xn_mid56\)"):
        pass_levels.parse_measures("\n".join(lines), bench=ADDER_BENCH)


def test_adder_window_past_the_walk_fails():
    text = case("adder_levels_typ.out") + "\nfa20c_s_end57       =  1.200000e+00\n"
    with pytest.raises(LevelsError, match="unexpected"):
        pass_levels.parse_measures(text, bench=ADDER_BENCH)


def test_datasheet_levels_are_rows_of_the_bench():
    from zc import datasheet

    rows = {row["name"]: row["figure"] for row in
            tomllib.loads((ROOT / "signoff" / "zc.levels.toml").read_text())["spec"]}
    for cell, nodes in datasheet.LEVEL_NODES.items():
        for _, key in nodes:
            for level in ("high_min", "low_max"):
                name = f"{key}_{level}"
                benches = [bench for bench in pass_levels.BENCHES.values() if name in pass_levels.figure_names(bench)]
                assert len(benches) == 1, (cell, key)
                assert rows[name] == f"{benches[0].name}.{name}", (cell, key)


def test_adder_has_no_mismatch_rows():
    rows = tomllib.loads((ROOT / "signoff" / "zc.levels.toml").read_text())["spec"]
    adder = [row for row in rows if row["figure"].startswith("adder_levels.")]
    assert {row["name"] for row in adder} == set(pass_levels.figure_names(ADDER_BENCH))
    assert all("samples" not in row and "corners" not in row for row in adder)


# -- Joined values -------------------------------------------------------------

HEADER = "row,where,value,unit,netlist"
PASS_PART = HEADER + """
x_high_min,typ_1p20V_25C,1.2,V,layout
x_high_min,slow_1p08V_125C,1.079998,V,layout
"""
ADDER_PART = HEADER + """
fa20c_s_low_max,typ_1p20V_25C,2.25668e-05,V,layout
fa20c_s_low_max,slow_1p08V_125C,4.791306e-05,V,layout
"""


def parts(tmp_path, first=PASS_PART, second=ADDER_PART):
    paths = [tmp_path / "pass_levels.csv", tmp_path / "adder_levels.csv"]
    for path, text in zip(paths, (first, second)):
        if text is not None:
            path.write_text(text)
    return paths


def test_join_holds_both_benches(tmp_path):
    from zc import datasheet

    out = tmp_path / "levels" / "values.csv"
    assert pass_levels.main(["--join", *map(str, parts(tmp_path)), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == HEADER and lines.count(HEADER) == 1
    assert len(lines) == 5
    levels = datasheet.load_levels(out)
    assert levels[("slow_1p08V_125C", "x_high_min")] == 1.079998
    assert levels[("typ_1p20V_25C", "fa20c_s_low_max")] == 2.25668e-05


@pytest.mark.parametrize("missing", [0, 1])
def test_join_refuses_a_missing_part(tmp_path, capsys, missing):
    texts = [PASS_PART, ADDER_PART]
    texts[missing] = None
    out = tmp_path / "values.csv"
    assert pass_levels.main(["--join", *map(str, parts(tmp_path, *texts)), "--out", str(out)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("garbled, message", [
    ("", "header is nothing"),
    ("row,where,value,unit\nx_high_min,typ_1p20V_25C,1.2,V\n", "header is row,where,value,unit,"),
    (HEADER + "\n", "holds no rows"),
    (HEADER + "\nfa20c_s_low_max,typ_1p20V_25C,2.2566e-O5,V,layout\n", "line 2: fa20c_s_low_max has no number"),
    (HEADER + "\nfa20c_s_low_max,typ_1p20V_25C,,V,layout\n", "line 2: fa20c_s_low_max has no number"),
    (HEADER + "\nfa20c_s_low_max,typ_1p20V_25C,nan,V,layout\n", "not finite"),
    (HEADER + "\nfa20c_s_low_max,typ_1p20V_25C,2.2566e-05\n", "line 2 has 3 fields, not 5"),
])
def test_join_refuses_a_garbled_part(tmp_path, garbled, message):
    with pytest.raises(LevelsError, match=re.escape(message)):
        pass_levels.join_values(parts(tmp_path, second=garbled), tmp_path / "values.csv")
    assert not (tmp_path / "values.csv").exists()


def test_join_refuses_a_row_given_twice(tmp_path):
    with pytest.raises(LevelsError, match="x_high_min at typ_1p20V_25C is also in"):
        pass_levels.join_values(parts(tmp_path, second=PASS_PART), tmp_path / "values.csv")


def test_join_needs_an_output(tmp_path, capsys):
    assert pass_levels.main(["--join", *map(str, parts(tmp_path))]) == 1
    assert "--join and --out go together" in capsys.readouterr().err


# -- Second simulation ---------------------------------------------------------

# X and XN of zc_xnxo2_1, and S, COUT_N, X and XN of zc_fa20c_1, at
# typ_1p20V_25C are taken again from a DC operating point of each vector, in a
# plain deck with the kit's own inverter netlist. A swapped high and low would
# differ by about a supply.
LEVEL_AGREE = 0.5e-3

OPERATING_DECK = """{title}
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include {netlist}
.temp 25
.param vdd={vdd}
vdd vdd 0 {{vdd}}
{copies}
.control
set num_threads=1
op
print {probes}
.endc
.end
"""

COPY = """vina{k} ina{k} 0 {ina}
vinb{k} inb{k} 0 {inb}
xda{k} a{k} ina{k} vdd 0 sg13g2_inv_1
xdb{k} b{k} inb{k} vdd 0 sg13g2_inv_1
xcell{k} a{k} b{k} x{k} xn{k} vdd 0 zc_xnxo2_1
xlx{k} lx{k} x{k} vdd 0 sg13g2_inv_1
xlxn{k} lxn{k} xn{k} vdd 0 sg13g2_inv_1
cx{k} x{k} 0 2f
cxn{k} xn{k} 0 2f"""

ADDER_COPY = """vina{k} ina{k} 0 {ina}
vinb{k} inb{k} 0 {inb}
vincin{k} incin{k} 0 {incin}
xda{k} a{k} ina{k} vdd 0 sg13g2_inv_1
xdb{k} b{k} inb{k} vdd 0 sg13g2_inv_1
xdc{k} cin_n{k} incin{k} vdd 0 sg13g2_inv_1
xcell{k} a{k} b{k} cin_n{k} s{k} cout_n{k} vdd 0 zc_fa20c_1
xls{k} ls{k} s{k} vdd 0 sg13g2_inv_1
xlc{k} lc{k} cout_n{k} vdd 0 sg13g2_inv_1
cs{k} s{k} 0 3f
cc{k} cout_n{k} 0 3f"""

VECTORS = ((0, 0), (0, 1), (1, 0), (1, 1))
TRUTH = {"x": lambda a, b: a ^ b, "xn": lambda a, b: 1 - (a ^ b)}

ADDER_VECTORS = tuple((a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1))
ADDER_TRUTH = {
    "s":      lambda a, b, cin_n: (a + b + 1 - cin_n) % 2,
    "cout_n": lambda a, b, cin_n: int(a + b + 1 - cin_n < 2),
    "x":      lambda a, b, cin_n: int(a != b),
    "xn":     lambda a, b, cin_n: int(a == b),
}
ADDER_PROBES = {"s": "v(s{k})", "cout_n": "v(cout_n{k})", "x": "v(xcell{k}.x)", "xn": "v(xcell{k}.xn)"}


def operating_deck(folder, title, netlist, copies, probes):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    if not netlist.exists():
        pytest.fail(f"{netlist} missing: make extract writes it")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")

    deck = OPERATING_DECK.format(title=title, netlist=netlist, vdd=VDD, copies="\n".join(copies),
                                 probes=" ".join(probes))
    (folder / "levels_op.sp").write_text(deck)
    shutil.copy(Path(pdk_root, KIT, "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "levels_op.sp"], cwd=folder, env=dict(os.environ, PDK=KIT),
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text

    printed = {}
    for probe in probes:
        match = re.search(rf"^{re.escape(probe)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        assert match, (probe, text)
        printed[probe] = float(match.group(1))
    return printed


def operating_levels(folder):
    copies = [COPY.format(k=k, ina=0 if a else VDD, inb=0 if b else VDD) for k, (a, b) in enumerate(VECTORS)]
    probes = {(pin, vector): f"v({pin}{k})" for k, vector in enumerate(VECTORS) for pin in TRUTH}
    printed = operating_deck(folder, "zc_xnxo2_1 levels from DC operating points", EXTRACTED, copies,
                             list(probes.values()))
    return {key: printed[probe] for key, probe in probes.items()}


def adder_operating_levels(folder):
    copies = [ADDER_COPY.format(k=k, ina=0 if a else VDD, inb=0 if b else VDD, incin=0 if c else VDD)
              for k, (a, b, c) in enumerate(ADDER_VECTORS)]
    probes = {(pin, vector): probe.format(k=k)
              for k, vector in enumerate(ADDER_VECTORS) for pin, probe in ADDER_PROBES.items()}
    printed = operating_deck(folder, "zc_fa20c_1 levels from DC operating points", EXTRACTED_ADDER, copies,
                             list(probes.values()))
    return {key: printed[probe] for key, probe in probes.items()}


@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    return operating_levels(tmp_path_factory.mktemp("levels_op"))


@pytest.fixture(scope="module")
def adder_operating(tmp_path_factory):
    return adder_operating_levels(tmp_path_factory.mktemp("adder_levels_op"))


def static_figures(levels, truth=TRUTH, vectors=VECTORS, prefix=""):
    result = {}
    for pin, function in truth.items():
        readings = [(function(*vector), levels[(pin, vector)]) for vector in vectors]
        result[f"{prefix}{pin}_high_min"] = pass_levels.lowest_high(readings)
        result[f"{prefix}{pin}_low_max"] = pass_levels.highest_low(readings)
    return result


def adder_static_figures(levels):
    return static_figures(levels, ADDER_TRUTH, ADDER_VECTORS, "fa20c_")


def test_levels_agree_with_operating_points(values, operating):
    walk = pass_levels.figures(values, VDD)
    static = static_figures(operating)
    for name, value in static.items():
        assert abs(walk[name] - value) <= LEVEL_AGREE, (name, walk[name], value)


def test_swapped_high_and_low_is_caught(values, operating, monkeypatch):
    monkeypatch.setitem(pass_levels.FUNCTIONS, "xor", pass_levels.FUNCTIONS["xnor"])
    walk = pass_levels.figures(values, VDD)
    static = static_figures(operating)
    assert abs(walk["x_low_max"] - static["x_low_max"]) > LEVEL_AGREE


def test_adder_levels_agree_with_operating_points(adder_values, adder_operating):
    walk = adder_figures(adder_values)
    static = adder_static_figures(adder_operating)
    assert len(static) == 8
    for name, value in static.items():
        assert abs(walk[name] - value) <= LEVEL_AGREE, (name, walk[name], value)


def test_adder_swapped_carry_is_caught(adder_values, adder_operating, monkeypatch):
    carry_n = pass_levels.FUNCTIONS["carry_n"]
    monkeypatch.setitem(pass_levels.FUNCTIONS, "carry_n", lambda a, b, cin_n: 1 - carry_n(a, b, cin_n))
    walk = adder_figures(adder_values)
    static = adder_static_figures(adder_operating)
    assert abs(walk["fa20c_cout_n_low_max"] - static["fa20c_cout_n_low_max"]) > LEVEL_AGREE
