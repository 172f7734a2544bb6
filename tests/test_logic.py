# Cell functions

import numpy
import pytest

from udslice.errors import UdsliceError
from udslice.logic import Function, condition, states


# Evaluate functions over every state
@pytest.mark.parametrize("text, expected", [
    ("!(SEL & PRE)", lambda s: not (s["SEL"] and s["PRE"])),
    ("SEL & EVAL", lambda s: s["SEL"] and s["EVAL"]),
    ("A | B ^ C", lambda s: s["A"] or (s["B"] != s["C"])),
    ("A'", lambda s: not s["A"]),
    ("(A & B)' | C", lambda s: not (s["A"] and s["B"]) or s["C"]),
    ("(A | B) & C", lambda s: (s["A"] or s["B"]) and s["C"]),
    ("A | B & C", lambda s: s["A"] or (s["B"] and s["C"])),
    ("!!A", lambda s: s["A"]),
])
def test_function_value(text, expected):
    function = Function(text)
    for state in states(function.inputs):
        assert function(state) == bool(expected(state)), state


def test_function_inputs_sorted():
    assert Function("SEL & RD | !EVAL").inputs == ["EVAL", "RD", "SEL"]


# Check operator order against Liberty, where XOR binds tighter than AND
def test_xor_binds_tighter_than_and():
    assert Function("A & B ^ C")({"A": 0, "B": 1, "C": 1}) is False


# Accept the other Liberty operators
@pytest.mark.parametrize("text, expected", [("A + B", lambda a, b: a or b), ("A * B", lambda a, b: a and b),
                                            ("A B", lambda a, b: a and b)])
def test_liberty_operators(text, expected):
    function = Function(text)
    for state in states(["A", "B"]):
        assert function(state) == bool(expected(state["A"], state["B"]))


# Refuse bad text
@pytest.mark.parametrize("text, cause", [
    ("", "empty"),
    ("   ", "empty"),
    ("A % B", "unknown character"),
    ("A & B$", "unknown character"),
    ("(A & B", "ends too early"),
    ("((A)", "ends too early"),
    ("A & B)", "unexpected"),
    ("A &", "ends too early"),
    ("& A", "unexpected"),
    ("A | | B", "unexpected"),
    ("!", "ends too early"),
    ("()", "unexpected"),
])
def test_bad_function_fails(text, cause):
    with pytest.raises(UdsliceError, match=cause):
        Function(text)


@pytest.mark.parametrize("state", [{"A": 1}, {"B": 0}, {}])
def test_missing_pin_value_fails(state):
    with pytest.raises(UdsliceError, match="no value for"):
        Function("A & B")(state)


# Translate to Verilog and evaluate the text again
@pytest.mark.parametrize("text", ["!(SEL & PRE)", "SEL & EVAL", "A | B ^ C", "(A & B)' | !C", "!A ^ B & C",
                                  "!(A | !(B ^ C'))"])
def test_verilog_agrees(text):
    function = Function(text)
    verilog = function.verilog()
    for state in states(function.inputs):
        # Evaluate with numpy booleans, because Python gives ~ & ^ | the same order as Verilog
        bits = {name: numpy.bool_(value) for name, value in state.items()}
        assert bool(eval(verilog, {}, bits)) == function(state), (verilog, state)


def test_verilog_text():
    assert Function("!(SEL & PRE)").verilog() == "~((SEL & PRE))"
    assert Function("SEL & !EVAL").verilog() == "(SEL & ~EVAL)"


# Write states and conditions
def test_states_in_binary_order():
    assert list(states(["A", "B"])) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def test_states_of_no_pin():
    assert list(states([])) == [{}]


@pytest.mark.parametrize("state, text", [
    ({"PRE": 0, "SEL": 1}, "!PRE&SEL"),
    ({"SEL": 1, "EVAL": 1, "RD": 0}, "SEL&EVAL&!RD"),
    ({}, ""),
])
def test_condition_text(state, text):
    assert condition(state) == text
