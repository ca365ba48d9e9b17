# =============================================================================
# tests/test_truth_tables.py  cell models against the paper's truth tables
# =============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

from zc.truth import (FA20C, FIXTURES, TABLES, XNXO2, TruthError, all_vectors, check_cell, compare,
                      expectations, read_results, read_table, read_tables, simulate)

ROOT = Path(__file__).resolve().parents[1]
TITLE = "Design of Low Power and Process Control Hybrid Adder with Complemented Carry Structure"
COLUMNS = {
    1: ("A", "B", "CIN'", "SUM", "COUT'"),
    2: ("A", "B", "CIN'", "SUM"),
    3: ("A", "B", "CIN'", "SUM"),
    4: ("A", "B", "CIN'", "SUM"),
    5: ("A", "B", "CIN'", "COUT'"),
    6: ("A", "B", "CIN'", "COUT'"),
    7: ("A", "B", "CIN'", "Decimal", "SUM"),
    8: ("A", "B", "CIN'", "Decimal", "COUT'"),
}


def model(cell):
    return ROOT / "cells" / cell.name / f"{cell.name}.v"


def wrong_copy(cell, tmp_path, old, new):
    text = model(cell).read_text()
    assert old in text
    path = tmp_path / f"{cell.name}.v"
    path.write_text(text.replace(old, new))
    return path


def fixture_copy(tmp_path):
    directory = tmp_path / "fixtures"
    directory.mkdir()
    for number in TABLES:
        name = f"truth_table_{number}.csv"
        shutil.copy(FIXTURES / name, directory / name)
    return directory


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.fixture(scope="module")
def tables():
    return read_tables()


@pytest.fixture(scope="module")
def adder_results(tmp_path_factory):
    return simulate(FA20C, model(FA20C), tmp_path_factory.mktemp("fa20c"))


# -- Committed fixtures --------------------------------------------------------

@pytest.mark.parametrize("number", TABLES)
def test_fixture_is_copied_from_its_table(number):
    path = FIXTURES / f"truth_table_{number}.csv"
    table = read_table(path)
    first = path.read_text().splitlines()[0]
    assert table.columns == COLUMNS[number]
    assert first.startswith("# Copied by tests/fixtures/copy_truth_tables.py")
    assert f'"{TITLE}", Table {number} (' in first


def test_table_1_holds_every_vector(tables):
    assert sorted(row.vector for row in tables[0].rows) == all_vectors(FA20C)


def test_table_7_comment_names_the_rows_held():
    first = (FIXTURES / "truth_table_7.csv").read_text().splitlines()[0]
    assert "holds all 8 rows, in the order A B CIN' = 001, 010, 100, 111, 000, 011, 101, 110" in first


# -- Cell models ---------------------------------------------------------------

@pytest.mark.parametrize("number", TABLES)
def test_adder_holds_table(number, tables, adder_results):
    table = tables[number - 1]
    expected = [item for item in expectations(FA20C, tables) if item.table == number]
    outputs = sum(column in ("SUM", "COUT'") for column in table.columns)
    assert len(expected) == len(table.rows) * outputs
    assert compare(FA20C, expected, adder_results) == []


def test_adder_simulation_covers_every_vector(adder_results):
    assert sorted(adder_results) == all_vectors(FA20C)


def test_xnxo2_holds_xor_of_table_3_and_xnor_of_table_2(tables, tmp_path):
    expected = expectations(XNXO2, tables)
    assert {(item.port, item.table) for item in expected} == {("X", 3), ("XN", 2)}
    assert sorted(item.vector for item in expected if item.port == "X") == all_vectors(XNXO2)
    assert sorted(item.vector for item in expected if item.port == "XN") == all_vectors(XNXO2)
    assert check_cell(XNXO2, tables, model(XNXO2), tmp_path) == []


# -- Wrong models --------------------------------------------------------------

def test_adder_wrong_in_one_sum_vector_is_reported(tables, tmp_path):
    wrong = wrong_copy(FA20C, tmp_path, "assign S = ~(A ^ B ^ CIN_N);",
                       "assign S = ~(A ^ B ^ CIN_N) ^ (A & ~B & CIN_N);")
    mismatches = check_cell(FA20C, tables, wrong, tmp_path / "run")
    assert [line.split(" row")[0] for line in mismatches] == ["Table 1", "Table 3", "Table 4", "Table 7"]
    assert all("(A=1 B=0 CIN_N=1): SUM is 1, zc_fa20c_1 gives S 0" in line for line in mismatches)


def test_adder_wrong_in_one_carry_vector_is_reported(tables, tmp_path):
    wrong = wrong_copy(FA20C, tmp_path, "assign COUT_N = ~((A & B) | ((A ^ B) & ~CIN_N));",
                       "assign COUT_N = ~((A & B) | ((A ^ B) & ~CIN_N)) ^ (~A & ~B & ~CIN_N);")
    mismatches = check_cell(FA20C, tables, wrong, tmp_path / "run")
    assert [line.split(" row")[0] for line in mismatches] == ["Table 1", "Table 5", "Table 8"]
    assert all("(A=0 B=0 CIN_N=0): COUT' is 1, zc_fa20c_1 gives COUT_N 0" in line for line in mismatches)


def test_xnxo2_wrong_in_one_vector_is_reported(tables, tmp_path):
    wrong = wrong_copy(XNXO2, tmp_path, "xnor (XN, A, B);", "assign XN = ~(A ^ B) ^ (A & ~B);")
    assert check_cell(XNXO2, tables, wrong, tmp_path / "run") == [
        "Table 2 row 3 (A=1 B=0): SUM is 0, zc_xnxo2_1 gives XN 1"]


def test_undriven_output_is_reported(tables):
    results = {(0, 0): {"X": "0", "XN": "1"}, (0, 1): {"X": "z", "XN": "0"},
               (1, 0): {"X": "1", "XN": "0"}, (1, 1): {"X": "0", "XN": "1"}}
    assert compare(XNXO2, expectations(XNXO2, tables), results) == [
        "Table 3 row 2 (A=0 B=1): SUM is 1, zc_xnxo2_1 gives X z"]


def test_model_that_does_not_compile_fails(tables, tmp_path):
    wrong = wrong_copy(FA20C, tmp_path, "endmodule", "")
    with pytest.raises(TruthError, match="iverilog exited"):
        check_cell(FA20C, tables, wrong, tmp_path / "run")


def test_missing_model_fails(tables, tmp_path):
    with pytest.raises(TruthError, match="missing"):
        check_cell(FA20C, tables, tmp_path / "zc_fa20c_1.v", tmp_path / "run")


# -- Icarus --------------------------------------------------------------------

def test_icarus_missing_from_path_fails(tables, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TruthError, match="iverilog is not on PATH"):
        check_cell(FA20C, tables, model(FA20C), tmp_path / "run")


def test_missing_runner_fails(tables, tmp_path):
    with pytest.raises(TruthError, match="nokit-vvp is not on PATH"):
        check_cell(XNXO2, tables, model(XNXO2), tmp_path, runner="nokit-vvp")


GOOD_RUN = "VECTOR 00 RESULT 01\nVECTOR 01 RESULT 10\nVECTOR 10 RESULT 10\nVECTOR 11 RESULT 01\nDONE 4\n"


@pytest.mark.parametrize("old, new, message", [
    ("DONE 4\n", "", "did not run to its end"),
    ("DONE 4", "DONE 3", "did not run to its end"),
    ("VECTOR 10 RESULT 10\n", "", "lacks A=1 B=0"),
    ("VECTOR 10", "VECTOR 01", "twice"),
    ("RESULT 10\nVECTOR 11", "RESULT 1\nVECTOR 11", "garbled"),
    ("VECTOR 11", "VECTOR 1x", "garbled"),
])
def test_garbled_simulation_output_fails(old, new, message):
    assert set(read_results(XNXO2, GOOD_RUN)) == set(all_vectors(XNXO2))
    with pytest.raises(TruthError, match=message):
        read_results(XNXO2, GOOD_RUN.replace(old, new, 1))


# -- Missing and garbled fixtures ----------------------------------------------

def test_missing_fixture_fails(tmp_path):
    directory = fixture_copy(tmp_path)
    (directory / "truth_table_5.csv").unlink()
    with pytest.raises(TruthError, match="truth_table_5.csv is missing"):
        read_tables(directory)


@pytest.mark.parametrize("row", ["0,0,1,0,1,1", "0,0,1,0"])
def test_row_with_wrong_column_count_fails(tmp_path, row):
    directory = fixture_copy(tmp_path)
    rewrite(directory / "truth_table_1.csv", "0,0,1,0,1\n", row + "\n")
    with pytest.raises(TruthError, match="line 4 has"):
        read_tables(directory)


@pytest.mark.parametrize("value", ["2", "x", ""])
def test_value_that_is_not_0_or_1_fails(tmp_path, value):
    directory = fixture_copy(tmp_path)
    rewrite(directory / "truth_table_3.csv", "0,1,1,1\n", f"0,1,1,{value}\n")
    with pytest.raises(TruthError, match="not 0 or 1"):
        read_tables(directory)


@pytest.mark.parametrize("old, new", [("1,1,1,7,0", "1,1,1,8,0"), ("0,0,1,1,0", "0,0,1,0,0")])
def test_decimal_that_disagrees_with_its_vector_fails(tmp_path, old, new):
    directory = fixture_copy(tmp_path)
    rewrite(directory / "truth_table_7.csv", old, new)
    with pytest.raises(TruthError, match="gives Decimal"):
        read_tables(directory)


@pytest.mark.parametrize("row, kind", [("0,0,0,0,1", "contradicts"), ("0,0,0,1,1", "repeats")])
def test_repeated_vector_fails(tmp_path, row, kind):
    directory = fixture_copy(tmp_path)
    with open(directory / "truth_table_1.csv", "a") as stream:
        stream.write(row + "\n")
    with pytest.raises(TruthError, match=f"line 11 {kind} line 3"):
        read_tables(directory)


def test_fixture_without_comment_line_fails(tmp_path):
    directory = fixture_copy(tmp_path)
    path = directory / "truth_table_4.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(TruthError, match="comment line"):
        read_tables(directory)


def test_fixture_without_rows_fails(tmp_path):
    directory = fixture_copy(tmp_path)
    path = directory / "truth_table_6.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(TruthError, match="no rows"):
        read_tables(directory)


def test_fixture_of_another_table_fails(tmp_path):
    directory = fixture_copy(tmp_path)
    shutil.copy(directory / "truth_table_3.csv", directory / "truth_table_2.csv")
    with pytest.raises(TruthError, match="from Table 3, not Table 2"):
        read_tables(directory)


def test_unknown_column_fails(tmp_path):
    directory = fixture_copy(tmp_path)
    rewrite(directory / "truth_table_5.csv", "COUT'", "COUT")
    with pytest.raises(TruthError, match="unknown column COUT"):
        read_tables(directory)


def test_tables_that_disagree_fail(tmp_path):
    directory = fixture_copy(tmp_path)
    rewrite(directory / "truth_table_7.csv", "0,0,1,1,0", "0,0,1,1,1")
    with pytest.raises(TruthError, match="Table 1 row 2 and Table 7 row 1 disagree on S at A=0 B=0 CIN_N=1"):
        expectations(FA20C, read_tables(directory))


def test_table_2_missing_a_row_leaves_xnor_unchecked(tmp_path):
    directory = fixture_copy(tmp_path)
    rewrite(directory / "truth_table_2.csv", "1,1,0,1\n", "")
    with pytest.raises(TruthError, match="no table row gives XN of zc_xnxo2_1 at A=1 B=1"):
        expectations(XNXO2, read_tables(directory))


def test_table_1_missing_a_row_leaves_adder_unchecked(tmp_path):
    directory = fixture_copy(tmp_path)
    rewrite(directory / "truth_table_1.csv", "1,0,0,0,0\n", "")
    with pytest.raises(TruthError, match="no table row gives S of zc_fa20c_1 at A=1 B=0 CIN_N=0"):
        expectations(FA20C, read_tables(directory, numbers=(1,)))


def test_table_2_row_with_carry_in_1_fails(tmp_path):
    directory = fixture_copy(tmp_path)
    rewrite(directory / "truth_table_2.csv", "0,1,0,0", "0,1,1,0")
    with pytest.raises(TruthError, match="holds only CIN' 0"):
        expectations(XNXO2, read_tables(directory))


# -- Copy script ---------------------------------------------------------------

def copy_script():
    spec = importlib.util.spec_from_file_location("copy_truth_tables", FIXTURES / "copy_truth_tables.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PAGE = """# **Paper** title

Table 7: Rearranged truth table of sum for delay analysis

A\t\u0412\tCIN'\tDecimal\tSUM
0\t0\t1\t1\t0
0\t1\t0\t2\t0

Research Article | Volume 10, Issue 4 | Pages 1239-1246 | e-ISSN: 2347-470X

1\t0\t0\t4\t0
1\t1\t1\t7\t0

Truth table for sum output is shown in the above *table 7*.
"""


def test_copy_script_reads_rows_past_a_page_header():
    script = copy_script()
    lines = PAGE.splitlines()
    caption, columns, rows, lookalikes = script.copy_table(lines, 7)
    assert columns == ["A", "B", "CIN'", "Decimal", "SUM"]
    assert [row[3] for row in rows] == ["1", "2", "4", "7"]
    comment = script.comment_line(script.paper_title(lines), 7, caption, columns, rows, lookalikes)
    assert 'the paper "Paper title", Table 7 ("Rearranged truth table of sum for delay analysis")' in comment
    assert "holds 4 of its 8 rows, A B CIN' = 001, 010, 100, 111 (Decimal 1, 2, 4, 7)" in comment
    assert "lacks A B CIN' = 000, 011, 101, 110" in comment


@pytest.mark.parametrize("old, new, message", [
    ("Table 7:", "Table 9:", "0 captions of Table 7"),
    ("\u0412", "\u0392", "not plain ASCII"),
    ("\tSUM", "\tCOUT'", "not A, B, CIN', Decimal, SUM"),
    ("0\t1\t0\t2\t0", "0\t1\t0\t2", "has 4 fields"),
])
def test_copy_script_refuses_a_garbled_table(old, new, message):
    script = copy_script()
    with pytest.raises(script.CopyError, match=message):
        script.copy_table(PAGE.replace(old, new).splitlines(), 7)
