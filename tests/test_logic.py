import pytest

from brickslice.characterise import logic
from brickslice.characterise.logic import Function, LogicError

AOI21 = "!((A1&A2)|B1)"
MUX2 = "(S&A1)|(!S&A0)"


def truth(function):
    return [function(state) for state in logic.states(function.inputs)]


def expected(rule, names):
    return [rule(**state) for state in logic.states(sorted(names))]


@pytest.mark.parametrize("text, names, rule", [
    ("!A", ["A"], lambda A: not A),
    (AOI21, ["A1", "A2", "B1"], lambda A1, A2, B1: not ((A1 and A2) or B1)),
    (MUX2, ["A0", "A1", "S"], lambda A0, A1, S: A1 if S else A0),
    ("A^B", ["A", "B"], lambda A, B: A != B),
    ("A'", ["A"], lambda A: not A),
    ("(A&B)'", ["A", "B"], lambda A, B: not (A and B)),
    ("A B'", ["A", "B"], lambda A, B: A and not B),
    ("A*B+C", ["A", "B", "C"], lambda A, B, C: (A and B) or C),
])
def test_function_evaluates(text, names, rule):
    function = Function(text)
    assert function.inputs == sorted(names)
    assert truth(function) == expected(rule, names)


def test_xor_binds_before_and():
    assert Function("A&B^C")({"A": False, "B": True, "C": True}) is False


def test_aoi21_b1_sensitised_by_three_states():
    sides, sense = logic.sensitising(Function(AOI21), "B1")
    assert sides == [{"A1": False, "A2": False}, {"A1": False, "A2": True}, {"A1": True, "A2": False}]
    assert sense == "negative_unate"


def test_mux2_select_sensitised_by_two_states():
    sides, sense = logic.sensitising(Function(MUX2), "S")
    assert sides == [{"A0": False, "A1": True}, {"A0": True, "A1": False}]
    assert sense == "non_unate"


def test_pin_outside_function_is_never_sensitised():
    assert logic.sensitising(Function("!A"), "B") == ([], None)


@pytest.mark.parametrize("text", ["A &", "(A", "A $ B", "A)", "&A", ""])
def test_garbled_function_raises(text):
    with pytest.raises(LogicError):
        Function(text)


def test_missing_input_value_raises():
    with pytest.raises(LogicError, match="B1"):
        Function(AOI21)({"A1": True, "A2": True})


def test_when_string():
    assert logic.when({"B1": False, "A1": True}) == "A1&!B1"
