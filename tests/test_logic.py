import itertools

import pytest

from parload.logic import Function, LogicError, input_edge, sensitizing_states


def table(text, pins):
    function = Function(text)
    return [function(dict(zip(pins, values))) for values in itertools.product((0, 1), repeat=len(pins))]


# kit functions of the cell set

def test_kit_functions():
    assert table("(A&!B) | (!A&B)", "AB") == [0, 1, 1, 0]
    assert table("(!A) | (!B)", "AB") == [1, 1, 1, 0]
    assert table("(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"]) == [1, 0, 1, 0, 1, 0, 0, 0]
    assert table("(A0&!S) | (A1&S)", ["A0", "A1", "S"]) == [0, 0, 0, 1, 1, 0, 1, 1]
    assert Function("(A0&!S) | (A1&S)").pins == ["A0", "A1", "S"]


def test_other_liberty_forms():
    nand = table("!(A&B)", "AB")
    assert table("(A B)'", "AB") == nand
    assert table("A' + B'", "AB") == nand
    assert table("(A*B)'", "AB") == nand
    assert table("A ^ B", "AB") == table("(A&!B) | (!A&B)", "AB")
    assert table("A B + C", "ABC") == table("(A&B) | C", "ABC")
    assert table("A + B C", "ABC") == table("A | (B&C)", "ABC")
    assert table("A''", "A") == [0, 1]


def test_xor_binds_above_and():
    assert table("A & B ^ C", "ABC") == table("A & (B ^ C)", "ABC")
    assert table("A B ^ C", "ABC") == table("A & (B ^ C)", "ABC")


@pytest.mark.parametrize("text", ["(A&B", "A&B)", "A & # B", "A &", "A & | B", ""])
def test_garbled_functions_fail(text):
    with pytest.raises(LogicError):
        Function(text)


# sensitizing states

def levels(states):
    return [(dict(state.levels), state.sense) for state in states]


def test_xor2_1_a():
    states = sensitizing_states("(A&!B) | (!A&B)", "A", ["A", "B"])
    assert levels(states) == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]
    assert [state.label() for state in states] == ["!B", "B"]


def test_a21oi_4_b1_has_three_states():
    states = sensitizing_states("(!A1&!B1) | (!A2&!B1)", "B1", ["A1", "A2", "B1"])
    assert levels(states) == [({"A1": 0, "A2": 0}, "negative_unate"), ({"A1": 0, "A2": 1}, "negative_unate"),
                              ({"A1": 1, "A2": 0}, "negative_unate")]


def test_mux2_8_s_has_opposite_senses():
    states = sensitizing_states("(A0&!S) | (A1&S)", "S", ["A0", "A1", "S"])
    assert levels(states) == [({"A0": 0, "A1": 1}, "positive_unate"), ({"A0": 1, "A1": 0}, "negative_unate")]


def test_when_narrows_the_states():
    function = "(!A1&!B1) | (!A2&!B1)"
    states = sensitizing_states(function, "B1", ["A1", "A2", "B1"], when="(!A1&A2)")
    assert levels(states) == [({"A1": 0, "A2": 1}, "negative_unate")]
    assert sensitizing_states("(A0&!S) | (A1&S)", "S", ["A0", "A1", "S"], when="A0 A1") == []


def test_pins_that_are_not_inputs_fail():
    with pytest.raises(LogicError, match="reads C"):
        sensitizing_states("A&C", "A", ["A", "B"])
    with pytest.raises(LogicError, match="related pin C"):
        sensitizing_states("A&B", "C", ["A", "B"])
    with pytest.raises(LogicError, match="when 'D'"):
        sensitizing_states("A&B", "A", ["A", "B"], when="D")


def test_input_edge():
    assert input_edge("positive_unate", "rise") == "rise"
    assert input_edge("negative_unate", "rise") == "fall"
    assert input_edge("negative_unate", "fall") == "rise"
    with pytest.raises(LogicError):
        input_edge("non_unate", "rise")
    with pytest.raises(LogicError):
        input_edge("positive_unate", "high")
