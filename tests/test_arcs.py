import itertools

import pytest

from edrom import arcs
from edrom.arcs import ArcError, Function, bound, combinational, keep_states, slowest


def table(text, names):
    function = Function(text)
    return [function(dict(zip(names, levels))) for levels in itertools.product((0, 1), repeat=len(names))]


def test_function_syntax():
    assert table("(A&!B) | (!A&B)", "AB") == [0, 1, 1, 0]
    assert table("A ^ B", "AB") == [0, 1, 1, 0]
    assert table("A*B + C'", "ABC") == [1, 0, 1, 0, 1, 0, 1, 1]
    assert table("A B", "AB") == [0, 0, 0, 1]
    assert table("!(A|B)", "AB") == [1, 0, 0, 0]
    assert Function("(A0&!S) | (A1&S)").names == ["A0", "S", "A1"]


@pytest.mark.parametrize("text", ["A &", "(A | B", "A $ B", "", "A ) B"])
def test_garbled_function(text):
    with pytest.raises(ArcError, match="function"):
        Function(text)


def test_buffer_and_inverter():
    (buffer,) = combinational("(A)", "X", ["A"])
    assert (buffer.related, buffer.sense, buffer.states) == ("A", "positive_unate", [{}])
    (inverter,) = combinational("(!A)", "Y", ["A"])
    assert inverter.sense == "negative_unate"
    assert inverter.output_edge("rise") == "fall"


def test_and_gate_side_state():
    found = combinational("(A&B)", "X", ["A", "B", "C"])
    assert [(arc.related, arc.sense, arc.states) for arc in found] == [
        ("A", "positive_unate", [{"B": 1, "C": 0}]), ("B", "positive_unate", [{"A": 1, "C": 0}])]


def test_non_unate_split_by_sense():
    found = combinational("(A0&!S) | (A1&S)", "X", ["A0", "A1", "S"])
    select = [arc for arc in found if arc.related == "S"]
    assert [(arc.sense, arc.states) for arc in select] == [
        ("positive_unate", [{"A0": 0, "A1": 1}]), ("negative_unate", [{"A0": 1, "A1": 0}])]
    xor = combinational("(A&!B) | (!A&B)", "X", ["A", "B"])
    assert [(arc.related, arc.sense, arc.states) for arc in xor] == [
        ("A", "positive_unate", [{"B": 0}]), ("A", "negative_unate", [{"B": 1}]),
        ("B", "positive_unate", [{"A": 0}]), ("B", "negative_unate", [{"A": 1}])]


def test_a2111oi_states():
    found = combinational("(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)", "Y", ["A1", "A2", "B1", "C1", "D1"])
    counts = {arc.related: (arc.sense, len(arc.states)) for arc in found}
    assert counts == {"A1": ("negative_unate", 1), "A2": ("negative_unate", 1), "B1": ("negative_unate", 3),
                      "C1": ("negative_unate", 3), "D1": ("negative_unate", 3)}


def test_sequential_function_is_refused():
    with pytest.raises(ArcError, match="IQ"):
        combinational("IQ", "Q", ["CLK", "D"])


def test_bound_switches_at_40_ps():
    assert bound(10e-12) == 2e-12
    assert bound(40e-12) == pytest.approx(2e-12, rel=1e-12, abs=0)
    assert bound(100e-12) == pytest.approx(5e-12, rel=1e-12, abs=0)
    assert bound(-100e-12) == pytest.approx(5e-12, rel=1e-12, abs=0)


def test_slowest_in_both_orders():
    assert slowest({"B0": 1.0e-10, "B1": 1.2e-10}) == "B1"
    assert slowest({"B1": 1.2e-10, "B0": 1.0e-10}) == "B1"
    with pytest.raises(ArcError):
        slowest({})


def screen(pairs):
    return {state: {("p", "cell_rise"): value} for state, value in pairs}


def test_keep_within_a_quarter_bound_in_both_orders():
    # slowest 100 ps, bound 5 ps, a quarter of it 1.25 ps
    near, far = 100e-12 - 1.24e-12, 100e-12 - 1.26e-12
    assert keep_states(screen([("slow", 100e-12), ("near", near)])) == ["slow", "near"]
    assert keep_states(screen([("near", near), ("slow", 100e-12)])) == ["near", "slow"]
    assert keep_states(screen([("slow", 100e-12), ("far", far)])) == ["slow"]
    assert keep_states(screen([("far", far), ("slow", 100e-12)])) == ["slow"]


def test_keep_the_slowest_at_any_point():
    data = {"s0": {("a", "cell_rise"): 1e-10, ("b", "cell_rise"): 3e-10},
            "s1": {("a", "cell_rise"): 2e-10, ("b", "cell_rise"): 1e-10},
            "s2": {("a", "cell_rise"): 1e-10, ("b", "cell_rise"): 1e-10}}
    assert keep_states(data) == ["s0", "s1"]


def test_screen_with_other_points_is_refused():
    with pytest.raises(ArcError, match="other points"):
        keep_states({"s0": {("a", "cell_rise"): 1.0}, "s1": {("b", "cell_rise"): 1.0}})


def test_state_name():
    assert arcs.state_name({"B": 1, "A": 0}) == "A0B1"
    assert arcs.state_name({}) == "none"
