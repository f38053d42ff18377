# ==============================================================================
# test_logic.py : cell functions and their arcs
# ==============================================================================

import pytest

from ucslice import logic
from ucslice.logic import Behaviour, Expression, LogicError, Side


# ------------------------------------------------------------------------------
# expressions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, levels, value", [
    ("!A", {"A": 0}, 1),
    ("A&B|C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A&(B|C)", {"A": 0, "B": 1, "C": 1}, 0),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("!A&B", {"A": 1, "B": 1}, 0),
    ("!(A&B)", {"A": 1, "B": 0}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A&B^C", {"A": 0, "B": 0, "C": 1}, 0),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 0),
    ("1", {}, 1),
    ("0", {}, 0),
])
def test_values(text, levels, value):
    assert Expression(text).value(levels) == value


@pytest.mark.parametrize("text", ["", "A&", "(A|B", "A|B)", "A+B", "A B", "&A"])
def test_garbled_expressions_fail(text):
    with pytest.raises(LogicError):
        Expression(text)


def test_unknown_name_fails():
    with pytest.raises(LogicError):
        Behaviour(["A"], {"Y": "!B"})


# ------------------------------------------------------------------------------
# arcs
# ------------------------------------------------------------------------------

def test_inverter():
    cell = Behaviour(["A"], {"Y": "!A"})
    assert cell.sense("Y", "A") == "negative_unate"
    assert cell.sides("Y", "A", 1) == [Side((1,), (0,))]
    assert cell.sides("Y", "A", 0) == [Side((0,), (1,))]


def test_buffer_and_ties():
    assert Behaviour(["A"], {"X": "A"}).sense("X", "A") == "positive_unate"
    tie = Behaviour([], {"Y": "1"})
    assert tie.states() == [Side((), (1,))]


def test_and_gate_has_one_side_each_edge():
    cell = Behaviour(["A", "B"], {"Y": "A&B"})
    assert cell.sides("Y", "A", 1) == [Side((0, 1), (0,))]


def test_xor_is_non_unate():
    cell = Behaviour(["A", "B"], {"Y": "A^B"})
    assert cell.sense("Y", "A") == "non_unate"
    assert len(cell.sides("Y", "A", 1)) == 2


def test_c_element_holds_and_needs_a_path_back():
    cell = Behaviour(["A", "B"], {"Z": "A&B | Z&(A|B)"})
    assert cell.stateful
    assert cell.settle((1, 0), {"Z": 1}) == (1,)
    assert cell.settle((1, 0), {"Z": 0}) == (0,)
    rise = cell.sides("Z", "A", 1)
    assert rise == [Side((0, 1), (0,))]
    after = cell.flip(rise[0], "A")
    assert after == Side((1, 1), (1,))
    assert cell.path(after, cell.sides("Z", "A", 0), "A") == ["B"]
    assert cell.when(rise[0], True) == "!A&B&!Z"


def test_oscillation_fails():
    cell = Behaviour([], {"Y": "!Y"})
    with pytest.raises(LogicError):
        cell.settle((), {"Y": 0})


# ------------------------------------------------------------------------------
# stored outputs
# ------------------------------------------------------------------------------

def test_next_levels_of_a_c_element_by_hand():
    rows = logic.next_levels(logic.Expression("A&B | Z&(A|B)"), "Z", ["A", "B"])
    assert rows == [((0, 0), 0), ((0, 1), None), ((1, 0), None), ((1, 1), 1)]


def test_next_levels_refuse_a_toggle():
    with pytest.raises(logic.Toggle, match="toggles Z for A=1"):
        logic.next_levels(logic.Expression("A ^ Z"), "Z", ["A"])


# ------------------------------------------------------------------------------
# rest states
# ------------------------------------------------------------------------------

def test_c_element_rests_at_both_rails():
    behaviour = Behaviour(["A", "B"], {"Z": "A&B | Z&(A|B)", "ZN": "!Z"})
    assert behaviour.rests() == [Side((0, 0), (0, 1)), Side((1, 1), (1, 0))]


def test_wide_threshold_gate_rests_at_both_rails():
    inputs = [f"I{at}" for at in range(1, 17)]
    behaviour = Behaviour(inputs, {"Z": f"{'&'.join(inputs)} | Z&({'|'.join(inputs)})"})
    assert behaviour.rests() == [Side((0,) * 16, (0,)), Side((1,) * 16, (1,))]


@pytest.mark.parametrize("inputs, functions", [
    (["A", "B"], {"Y": "A&B"}),                         # no stored output
    (["A", "B"], {"Q": "A | Q&!B"}),                    # a latch sets and resets on mixed inputs
    (["A", "B", "C"], {"Z": "A&B | Z&(A|B|C)"}),        # C does not take part in the set
    (["A", "B"], {"Z": "A&B | Z&A"}),                   # B alone resets
    (["A"], {"Z": "A | Z&A"}),                          # one input holds nothing
    (["A", "B"], {"Z": "A&B | Z&(A|B)", "P": "A | P&!B"}),  # two stored outputs
])
def test_other_cells_have_no_rest_states(inputs, functions):
    assert Behaviour(inputs, functions).rests() == []
