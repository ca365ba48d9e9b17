# =============================================================================
# tests/test_char_cells.py  cell descriptions, functions and side states
# =============================================================================

import pytest

from zc.char.cells import (NEGATIVE, NON_UNATE, POSITIVE, CellError, SideState, cell_from_entry, check_ports,
                           evaluate, find_cell, load_cells, path_groups, read_subckt, side_states, stimuli,
                           timing_sense)

ADDER = {
    "inputs": ["A", "B", "CIN_N"],
    "outputs": {"S": "!(A^B^CIN_N)", "COUT_N": "!((A&B)|(CIN_N'&(A^B)))"},
    "pass_outputs": ["S", "COUT_N"],
    "nodes": {"X": "(A^B)", "XN": "!(A^B)"},
    "load_top_pf": 0.01,
    "pass_load_pf": 0.005,
    "max_capacitance_pf": {"S": 0.008},
    "power": "VDD",
    "ground": "VSS",
}
SLICE = {
    "inputs": ["A0", "B0", "A1", "B1", "CIN_N"],
    "outputs": {"S0": "!(A0^B0^CIN_N)", "S1": "(A1^B1)"},
    "pass_outputs": ["S0"],
    "load_top_pf": 0.01,
    "pass_load_pf": 0.005,
    "power": "VDD",
    "ground": "VSS",
}


def test_xnxo2_description():
    cell = find_cell("zc_xnxo2_1")
    assert cell.inputs == ("A", "B")
    assert cell.outputs == ("X", "XN")
    assert cell.pass_outputs == ("X", "XN")


@pytest.mark.parametrize("function, values, result", [
    ("(A^B)", {"A": 1, "B": 0}, 1),
    ("!(A^B)", {"A": 1, "B": 0}, 0),
    ("A B'", {"A": 1, "B": 0}, 1),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
])
def test_liberty_functions(function, values, result):
    assert evaluate(function, values) == result


def test_xor_arcs_are_non_unate_with_two_states():
    cell = find_cell("zc_xnxo2_1")
    states = side_states(cell, "A", "X")
    assert states == [(SideState((("B", 0),)), POSITIVE), (SideState((("B", 1),)), NEGATIVE)]
    assert timing_sense(sense for _, sense in states) == NON_UNATE


def test_adder_carry_follows_a_only_when_b_and_carry_differ():
    cell = cell_from_entry("adder", ADDER)
    states = side_states(cell, "A", "COUT_N")
    assert [state.label for state, _ in states] == ["b0cin_n0", "b1cin_n1"]
    assert {sense for _, sense in states} == {NEGATIVE}
    assert timing_sense(sense for _, sense in states) == NEGATIVE


def test_adder_stimuli_group_outputs_by_state():
    cell = cell_from_entry("adder", ADDER)
    found = {stimulus.label: stimulus.outputs for stimulus in stimuli(cell)}
    assert found["a_b0cin_n0"] == ("S", "COUT_N")
    assert found["a_b0cin_n1"] == ("S",)


def test_inverter_is_negative_unate():
    cell = cell_from_entry("inv", {"inputs": ["A"], "outputs": {"Y": "!A"}, "pass_outputs": [],
                                   "load_top_pf": 0.1, "pass_load_pf": 0.01, "power": "VDD", "ground": "VSS"})
    states = side_states(cell, "A", "Y")
    assert states == [(SideState(()), NEGATIVE)]
    assert states[0][0].verilog() == ""


def test_stated_limits_and_nodes_are_read():
    cell = cell_from_entry("adder", ADDER)
    assert cell.stated_limit("S") == 0.008 and cell.stated_limit("COUT_N") is None
    assert cell.node_function("X") == "(A^B)"


# -- Groups outside an arc's path ----------------------------------------------

def test_states_outside_the_path_form_one_group():
    cell = cell_from_entry("slice", SLICE)
    groups = path_groups(cell, "A0", "S0", side_states(cell, "A0", "S0"))
    assert len(groups) == 4
    assert all(len(group) == 4 for group in groups)
    for group in groups:
        assert len({(state.assignment()["B0"], state.assignment()["CIN_N"]) for state, _ in group}) == 1


def test_states_inside_the_path_stay_apart():
    cell = cell_from_entry("adder", ADDER)
    groups = path_groups(cell, "A", "S", side_states(cell, "A", "S"))
    assert [len(group) for group in groups] == [1, 1, 1, 1]


def test_verilog_condition():
    assert SideState((("B", 0), ("CIN_N", 1))).verilog() == "B == 1'b0 && CIN_N == 1'b1"


# -- Faulty descriptions -------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"outputs": {"S": "A^Q"}}, "reads"),
    ({"pass_outputs": ["Z"]}, "not outputs"),
    ({"inputs": ["A", "A"]}, "twice"),
    ({"colour": "red"}, "unknown"),
    ({"outputs": {"S": "A^^"}}, "cannot parse"),
    ({"nodes": {"X": "A^Q"}}, "reads"),
    ({"nodes": {"S": "A"}}, "twice"),
    ({"load_top_pf": 0}, "positive"),
    ({"pass_load_pf": "5f"}, "positive"),
    ({"max_capacitance_pf": {"Z": 0.005}}, "not an output"),
    ({"max_capacitance_pf": {"S": 0.011}}, "beyond"),
])
def test_faulty_description_fails(change, message):
    with pytest.raises(CellError, match=message):
        cell_from_entry("adder", {**ADDER, **change})


def test_missing_key_fails():
    entry = dict(ADDER)
    del entry["ground"]
    with pytest.raises(CellError, match="missing"):
        cell_from_entry("adder", entry)


def test_unknown_cell_fails():
    with pytest.raises(CellError, match="no description"):
        find_cell("zc_nothing_1")


def test_garbled_description_file_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("[zc_xnxo2_1\ninputs = [")
    with pytest.raises(CellError, match="cannot read"):
        load_cells(path)


def test_missing_description_file_fails(tmp_path):
    with pytest.raises(CellError, match="cannot read"):
        load_cells(tmp_path / "none.toml")


# -- Netlists ------------------------------------------------------------------

NETLIST = """* extracted
.subckt zc_xnxo2_1 A B X XN VDD VSS
X0 XN bn A VDD sg13_lv_pmos w=0.62u l=0.13u
X9 bn B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 A bn 2e-16
.ends zc_xnxo2_1
"""


def test_netlist_ports_and_inner_nodes(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    ports, internal = read_subckt(path, "zc_xnxo2_1")
    assert ports == ("A", "B", "X", "XN", "VDD", "VSS")
    assert internal == ("bn",)
    check_ports(find_cell("zc_xnxo2_1"), ports)


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace("A B X XN", "A B X Y"))
    ports, _ = read_subckt(path, "zc_xnxo2_1")
    with pytest.raises(CellError, match="ports"):
        check_ports(find_cell("zc_xnxo2_1"), ports)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CellError, match="cannot read"):
        read_subckt(tmp_path / "none.spice", "zc_xnxo2_1")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace("Cw0", "Qw0"))
    with pytest.raises(CellError, match="not understood"):
        read_subckt(path, "zc_xnxo2_1")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace("zc_xnxo2_1", "other"))
    with pytest.raises(CellError, match="no subcircuit"):
        read_subckt(path, "zc_xnxo2_1")
