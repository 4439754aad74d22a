# ----------------------------------------------------------------------------
# test_cells.py: Boolean functions, side states and kit cells
# ----------------------------------------------------------------------------

import pathlib

import pytest

from altoloop.cells import (Arc, CellError, evaluate, kit_cell, lef_area, sensitising_states,
                            subckt_ports, when_string)

CASES = pathlib.Path(__file__).parent / "cases"
SPICE = CASES / "cells_small.spice"
LEF = CASES / "cells_small.lef"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


# ----------------------------------------------------------------------------
# Boolean functions
# ----------------------------------------------------------------------------

# Each value tells the tighter binding apart from the looser one.
PRECEDENCE = [
    ("!A&B", {"A": 0, "B": 0}, 0),          # (!A)&B, not !(A&B)
    ("!A|B", {"A": 1, "B": 1}, 1),          # (!A)|B, not !(A|B)
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),  # A|(B&C), not (A|B)&C
    ("A&B|C", {"A": 0, "B": 0, "C": 1}, 1),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 1),  # A^(B&C), not (A^B)&C
    ("A|B^C", {"A": 1, "B": 1, "C": 1}, 1),  # A|(B^C), not (A|B)^C
    ("A^B|C", {"A": 1, "B": 1, "C": 1}, 1),  # (A^B)|C, not A^(B|C)
    ("A B|C", {"A": 0, "B": 1, "C": 1}, 1),  # juxtaposition is &
    ("A B^C", {"A": 0, "B": 0, "C": 1}, 1),
    ("A&B'", {"A": 0, "B": 0}, 0),          # A&(B'), not (A&B)'
    ("A B'", {"A": 0, "B": 0}, 0),
    ("(A&B)'", {"A": 1, "B": 1}, 0),
    ("!(A|B)", {"A": 0, "B": 1}, 0),
    ("!A'", {"A": 1}, 1),
    ("A''", {"A": 0}, 0),
    ("(A+B)*C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A+B*C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A1&!(B1|C1)", {"A1": 1, "B1": 0, "C1": 0}, 1),
    ("A&1", {"A": 1}, 1),
    ("A|0", {"A": 0}, 0),
    ("!((A1&A2) | B1)", {"A1": 1, "A2": 1, "B1": 0}, 0),
]


@pytest.mark.parametrize("expression, values, expected", PRECEDENCE,
                         ids=[case[0] for case in PRECEDENCE])
def test_evaluate_precedence(expression, values, expected):
    assert evaluate(expression, values) == expected


def test_evaluate_truth_table():
    function = "(!A0&!S) | (!A1&S)"
    table = {(a0, a1, s): evaluate(function, {"A0": a0, "A1": a1, "S": s})
             for a0 in (0, 1) for a1 in (0, 1) for s in (0, 1)}
    assert table == {(0, 0, 0): 1, (0, 0, 1): 1, (0, 1, 0): 1, (0, 1, 1): 0,
                     (1, 0, 0): 0, (1, 0, 1): 1, (1, 1, 0): 0, (1, 1, 1): 0}


@pytest.mark.parametrize("expression, message", [
    ("", "ends early"),
    ("A&", "ends early"),
    ("A|(B", "unbalanced parentheses"),
    ("(A&B", "unbalanced parentheses"),
    ("A)", "text after the end"),
    ("A&&B", "unexpected '&'"),
    ("'A", "unexpected \"'\""),
    ("A#B", "cannot read"),
    ("A | ~B", "cannot read"),
])
def test_evaluate_garbled_fails(expression, message):
    with pytest.raises(CellError, match=message):
        evaluate(expression, {"A": 1, "B": 0})


def test_evaluate_pin_without_value_fails():
    with pytest.raises(CellError, match="no value for pin C"):
        evaluate("A&B|C", {"A": 0, "B": 1})


def test_when_string():
    assert when_string({"A": 1, "B": 0, "C": 1}) == "A&!B&C"


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

def test_sensitising_nand2_and_nor2():
    assert sensitising_states("!(A&B)", "A", ("A", "B")) == [({"B": 1}, "negative_unate")]
    assert sensitising_states("!(A&B)", "B", ("A", "B")) == [({"A": 1}, "negative_unate")]
    assert sensitising_states("!(A|B)", "A", ("A", "B")) == [({"B": 0}, "negative_unate")]
    assert sensitising_states("A|B", "B", ("A", "B")) == [({"A": 0}, "positive_unate")]


def test_sensitising_a21oi():
    function = "!((A1&A2) | B1)"
    inputs = ("A1", "A2", "B1")
    assert sensitising_states(function, "A1", inputs) == [({"A2": 1, "B1": 0}, "negative_unate")]
    assert sensitising_states(function, "B1", inputs) == [
        ({"A1": 0, "A2": 0}, "negative_unate"),
        ({"A1": 0, "A2": 1}, "negative_unate"),
        ({"A1": 1, "A2": 0}, "negative_unate"),
    ]


def test_sensitising_mux2i_select_both_senses():
    function = "(!A0&!S) | (!A1&S)"
    assert sensitising_states(function, "S", ("A0", "A1", "S")) == [
        ({"A0": 0, "A1": 1}, "negative_unate"),
        ({"A0": 1, "A1": 0}, "positive_unate"),
    ]
    assert sensitising_states(function, "A0", ("A0", "A1", "S")) == [
        ({"A1": 0, "S": 0}, "negative_unate"),
        ({"A1": 1, "S": 0}, "negative_unate"),
    ]


def test_sensitising_none_for_unused_pin():
    assert sensitising_states("!A", "B", ("A", "B")) == []


# ----------------------------------------------------------------------------
# Netlist ports and LEF area
# ----------------------------------------------------------------------------

def test_subckt_ports():
    assert subckt_ports(SPICE, "cells_inv") == ("A",) + SUPPLIES + ("Y",)
    assert subckt_ports(SPICE, "cells_inv_2") == ("A",) + SUPPLIES + ("Y",)


def test_subckt_ports_continuation_line():
    assert subckt_ports(SPICE, "cells_long") == ("A", "B") + SUPPLIES + ("X",)


def test_subckt_missing_fails():
    with pytest.raises(CellError, match="no subckt cells_nokit"):
        subckt_ports(SPICE, "cells_nokit")
    with pytest.raises(CellError, match="no subckt cells_in$"):
        subckt_ports(SPICE, "cells_in")


def test_lef_area():
    # Hand-computed: 1.38 x 2.72 = 3.7536 and 1.84 x 2.72 = 5.0048.
    assert lef_area(LEF, "cells_inv") == pytest.approx(3.7536, abs=1e-9)
    assert lef_area(LEF, "cells_inv_2") == pytest.approx(5.0048, abs=1e-9)


def test_lef_missing_macro_or_size_fails():
    with pytest.raises(CellError, match="no macro cells_nokit"):
        lef_area(LEF, "cells_nokit")
    with pytest.raises(CellError, match="macro cells_nosize has no SIZE"):
        lef_area(LEF, "cells_nosize")


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def test_kit_inv_1():
    cell = kit_cell("sky130_fd_sc_hd__inv_1")
    assert cell.name == "sky130_fd_sc_hd__inv_1"
    assert cell.ports == ("A",) + SUPPLIES + ("Y",)
    assert (cell.inputs, cell.outputs) == (("A",), ("Y",))
    assert list(cell.functions) == ["Y"]
    assert [cell.output_value("Y", {"A": a}) for a in (0, 1)] == [1, 0]
    assert cell.arcs == (Arc("A", "Y", "negative_unate", ({},)),)
    assert cell.arcs[0].inverting
    assert cell.area == pytest.approx(3.7536, abs=1e-9)
    assert [cell.when(state) for state in cell.states()] == ["!A", "A"]


def test_kit_nand2_1():
    cell = kit_cell("sky130_fd_sc_hd__nand2_1")
    assert cell.ports == ("A", "B") + SUPPLIES + ("Y",)
    assert (cell.inputs, cell.outputs) == (("A", "B"), ("Y",))
    assert list(cell.functions) == ["Y"]
    truth = [cell.output_value("Y", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)]
    assert truth == [1, 1, 1, 0]
    assert cell.arcs == (Arc("A", "Y", "negative_unate", ({"B": 1},)),
                         Arc("B", "Y", "negative_unate", ({"A": 1},)))
    assert cell.area == pytest.approx(3.7536, abs=1e-9)
    assert [cell.when(state) for state in cell.states()] == ["!A&!B", "!A&B", "A&!B", "A&B"]


def test_kit_nokit_cell_fails():
    with pytest.raises(CellError, match="no subckt sky130_fd_sc_hd__nokit_1"):
        kit_cell("sky130_fd_sc_hd__nokit_1")
