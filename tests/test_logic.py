# ------------------------------------------------------------------------------------------
# test_logic.py  Liberty functions, sensitising states and sense
# ------------------------------------------------------------------------------------------
import itertools

import pytest

from stray_pulse.logic import FunctionError, expected_sense, parse_function, sensitising_states

A21OI = "(!A1&!B1) | (!A2&!B1)"


def test_parse_a21oi_truth_table():
    """a21oi's function evaluates as !((A1&A2)|B1) on all eight inputs."""
    f = parse_function(A21OI)
    for a1, a2, b1 in itertools.product((0, 1), repeat=3):
        assert f({"A1": a1, "A2": a2, "B1": b1}) == 1 - ((a1 & a2) | b1)


@pytest.mark.parametrize("text", ["(!A)", "A'"])
def test_parse_inverter(text):
    """Prefix ! and postfix ' both invert."""
    f = parse_function(text)
    assert (f({"A": 0}), f({"A": 1})) == (1, 0)


def test_sensitising_states_a21oi():
    """A1 is sensitised only by A2=1,B1=0; B1 by the three states where A1&A2 is 0."""
    ins = ["A1", "A2", "B1"]
    assert sensitising_states(A21OI, ins, "A1") == [{"A2": 1, "B1": 0}]
    b1 = sensitising_states(A21OI, ins, "B1")
    assert sorted(tuple(sorted(s.items())) for s in b1) == [
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    for pin in ("A1", "B1"):
        for st in sensitising_states(A21OI, ins, pin):
            assert expected_sense(A21OI, st, pin) == "negative_unate"


def test_sensitising_states_inverter():
    """inv_8: A has one state with no side inputs, of negative sense."""
    assert sensitising_states("!A", ["A"], "A") == [{}]
    assert expected_sense("!A", {}, "A") == "negative_unate"


def test_positive_function():
    """A&B is positive unate in A under B=1."""
    assert sensitising_states("A&B", ["A", "B"], "A") == [{"B": 1}]
    assert expected_sense("A&B", {"B": 1}, "A") == "positive_unate"


def test_garbled_function_raises():
    """'(A&' raises FunctionError."""
    with pytest.raises(FunctionError):
        parse_function("(A&")


@pytest.mark.parametrize("text, value", [("1", 1), ("0", 0)])
def test_constant_functions(text, value):
    """Liberty constants parse (sky130_fd_sc_hd conb_1 ships HI "1" and LO "0")."""
    assert parse_function(text)({}) == value
