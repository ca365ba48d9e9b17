# =============================================================================
# tests/test_datasheet.py  inputs and lookups of the datasheet generator
# =============================================================================

import pytest

from zc import datasheet as ds


def write_csv(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},V,layout\n" for r in rows))
    return path


def test_levels_read(tmp_path):
    path = write_csv(tmp_path / "values.csv", ["x_high_min,typ_1p20V_25C,1.2",
                                               "x_low_max,typ_1p20V_25C,3.3e-07"])
    assert ds.load_levels(path) == {("typ_1p20V_25C", "x_high_min"): 1.2,
                                    ("typ_1p20V_25C", "x_low_max"): 3.3e-07}


def test_levels_missing_file_fails(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.load_levels(tmp_path / "values.csv")


def test_levels_garbled_value_fails(tmp_path):
    path = write_csv(tmp_path / "values.csv", ["x_high_min,typ_1p20V_25C,one point two"])
    with pytest.raises(ds.DatasheetError):
        ds.load_levels(path)


def test_levels_repeated_row_fails(tmp_path):
    path = write_csv(tmp_path / "values.csv", ["x_high_min,typ_1p20V_25C,1.2",
                                               "x_high_min,typ_1p20V_25C,1.1"])
    with pytest.raises(ds.DatasheetError):
        ds.load_levels(path)


def test_char_missing_fails(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.load_char("zc_xnxo2_1", "typ_1p20V_25C", tmp_path)


def test_char_garbled_fails(tmp_path):
    (tmp_path / "zc_xnxo2_1.typ_1p20V_25C.json").write_text("{ not json")
    with pytest.raises(ds.DatasheetError):
        ds.load_char("zc_xnxo2_1", "typ_1p20V_25C", tmp_path)


ARC = {"slews_ns": [0.0186, 0.0966], "loads_pf": [0.001, 0.0234],
       "tables": {"cell_rise": [[1.0, 2.0], [3.0, 4.0]]}}


def test_point_picks_slew_row_and_load_column():
    assert ds.at_point(ARC, "cell_rise", slew=0.0966, load=0.001) == 3.0
    assert ds.at_point(ARC, "cell_rise", slew=0.0186, load=0.0234) == 2.0


def test_point_off_the_grid_fails():
    with pytest.raises(ds.DatasheetError):
        ds.at_point(ARC, "cell_rise", slew=0.05, load=0.001)


def test_function_table_of_xor():
    data = {"inputs": [{"name": "A"}, {"name": "B"}],
            "outputs": [{"name": "X", "function": "(A^B)"}, {"name": "XN", "function": "!(A^B)"}]}
    header, rows = ds.function_rows(data)
    assert header == ["A", "B", "X", "XN"]
    assert rows == [[0, 0, 0, 1], [0, 1, 1, 0], [1, 0, 1, 0], [1, 1, 0, 1]]


def test_transistor_count_of_an_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.cdl"
    path.write_text(".SUBCKT empty A VDD VSS\n.ENDS\n")
    with pytest.raises(ds.DatasheetError):
        ds.transistor_count(path)


# -- Pass inputs ---------------------------------------------------------------

def pin(name, capacitance, loaded, passes):
    return {"name": name, "capacitance_pf": capacitance,
            "loaded": {"load_pf": 0.0234, "capacitance_pf": loaded, "state": "b0 r", "growth_pf": 0.0,
                       "passes": passes}}


def chars(passes_b):
    inputs = [pin("A", 0.0073, 0.028, True), pin("B", 0.0092, 0.0095, passes_b)]
    return {corner: {"inputs": inputs} for corner in ds.CORNERS}


def test_pass_row_present_for_a_and_absent_for_a_pin_that_does_not_pass():
    text = "\n".join(ds.pass_inputs(chars(False)))
    assert "| A | 23.4 | 7.30 | 28.00 | 28.00 | b0 r |" in text
    assert "| B |" not in text
    assert "23.4 fF on every output" in text


def test_no_pass_input_gives_no_sentence():
    data = chars(False)
    for corner in ds.CORNERS:
        data[corner]["inputs"] = [data[corner]["inputs"][1]]
    assert ds.pass_inputs(data) == []


def test_pin_without_loaded_charge_fails():
    data = chars(False)
    del data[ds.CORNERS[0]]["inputs"][0]["loaded"]
    with pytest.raises(ds.DatasheetError):
        ds.pass_inputs(data)


def test_function_table_of_the_adder_follows_the_paper():
    # Table 1 of the paper: A B CIN' -> SUM COUT'
    data = {"inputs": [{"name": "A"}, {"name": "B"}, {"name": "CIN_N"}],
            "outputs": [{"name": "S", "function": "!(A^B^CIN_N)"},
                        {"name": "COUT_N", "function": "!((A&B)|((A^B)&!CIN_N))"}]}
    _, rows = ds.function_rows(data)
    assert [row[3:] for row in rows] == [[1, 1], [0, 1], [0, 0], [1, 1], [0, 0], [1, 1], [1, 0], [0, 0]]


def test_garbled_function_fails():
    data = {"inputs": [{"name": "A"}], "outputs": [{"name": "Y", "function": "!(A^^)"}]}
    with pytest.raises(ds.DatasheetError):
        ds.function_rows(data)


# -- Worst side state ----------------------------------------------------------

@pytest.mark.parametrize("states", [{"a0 r": 0.0072, "a1 f": 0.0225}, {"a1 f": 0.0225, "a0 r": 0.0072}])
def test_worst_state_capacitance_is_the_largest_in_either_order(states):
    assert ds.worst_state({"name": "B", "states": states}) == 0.0225


def test_pin_without_capacitance_by_state_fails():
    with pytest.raises(ds.DatasheetError, match="by side state"):
        ds.worst_state({"name": "B", "states": {}})
