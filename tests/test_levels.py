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
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "benches" / "pass_levels.sp"
EXTRACTED = ROOT / "build" / "extracted" / "zc_xnxo2_1.spice"
KIT = "ihp-sg13g2"

spec = importlib.util.spec_from_file_location("pass_levels", ROOT / "benches" / "pass_levels.py")
pass_levels = importlib.util.module_from_spec(spec)
sys.modules["pass_levels"] = pass_levels
spec.loader.exec_module(pass_levels)

LevelsError = pass_levels.LevelsError
VDD = 1.2


# -- Fixtures ------------------------------------------------------------------

# pass_levels_typ.out is ngspice's run.log of benches/pass_levels.sp at
# typ_1p20V_25C as signoff ran it on the extracted cells. The garbled copy has
# the letter O in place of both zeros of xnxo2_x_end05.

def case(name):
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def values():
    return pass_levels.parse_measures(case("pass_levels_typ.out"))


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

def test_real_output_gives_every_figure(values):
    result = pass_levels.figures(values, VDD)
    assert list(result) == pass_levels.figure_names()
    for output in pass_levels.OUTPUTS:
        assert result[f"{output.figure}_high_min"] > 0.99 * VDD
        assert result[f"{output.figure}_low_max"] < 0.01 * VDD
    assert 0 <= result["settle_max"] < pass_levels.SETTLE_LIMIT


def test_main_prints_named_figures(capsys):
    assert pass_levels.main(["--log", str(CASES / "pass_levels_typ.out"), "--vdd", "1.2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == pass_levels.figure_names()
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_main_reads_signoff_environment(monkeypatch, tmp_path, capsys):
    shutil.copy(CASES / "pass_levels_typ.out", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pass_levels.main([]) == 0
    assert "x_low_max = " in capsys.readouterr().out


def test_deck_measures_are_the_expected_ones():
    names = {line.split()[2].lower() for line in DECK.read_text().splitlines() if line.startswith(".meas")}
    assert names == pass_levels.expected_measures()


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


# -- Second simulation ---------------------------------------------------------

# X and XN of zc_xnxo2_1 at typ_1p20V_25C are taken again from a DC operating
# point of each vector, in a plain deck with the kit's own inverter netlist.
# A swapped high and low would differ by about a supply.
LEVEL_AGREE = 0.5e-3

OPERATING_DECK = """zc_xnxo2_1 levels from DC operating points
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

VECTORS = ((0, 0), (0, 1), (1, 0), (1, 1))
TRUTH = {"x": lambda a, b: a ^ b, "xn": lambda a, b: 1 - (a ^ b)}


def operating_levels(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} missing: make extract writes it")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")

    copies = [COPY.format(k=k, ina=0 if a else VDD, inb=0 if b else VDD) for k, (a, b) in enumerate(VECTORS)]
    probes = " ".join(f"v(x{k}) v(xn{k})" for k in range(len(VECTORS)))
    deck = OPERATING_DECK.format(netlist=EXTRACTED, vdd=VDD, copies="\n".join(copies), probes=probes)
    (folder / "levels_op.sp").write_text(deck)
    shutil.copy(Path(pdk_root, KIT, "libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "levels_op.sp"], cwd=folder, env=dict(os.environ, PDK=KIT),
                          capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text

    levels = {}
    for match in re.finditer(r"^v\((xn?)(\d)\)\s*=\s*(\S+)", text, re.MULTILINE):
        levels[(match.group(1), VECTORS[int(match.group(2))])] = float(match.group(3))
    assert len(levels) == 2 * len(VECTORS), text
    return levels


@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    return operating_levels(tmp_path_factory.mktemp("levels_op"))


def static_figures(levels):
    result = {}
    for pin, function in TRUTH.items():
        readings = [(function(*vector), levels[(pin, vector)]) for vector in VECTORS]
        result[f"{pin}_high_min"] = pass_levels.lowest_high(readings)
        result[f"{pin}_low_max"] = pass_levels.highest_low(readings)
    return result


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
