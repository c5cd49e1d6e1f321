import csv
import dataclasses
import math
from pathlib import Path

import pytest

from edrom import config, sim
from edrom import characterise as char
from edrom.arcs import Arc

CASES = Path(__file__).parent / "cases"
BUF = "sky130_fd_sc_hd__buf_8"

# every cell's four corners differ
INDEX_1 = [0.1, 0.5, 1.0]
INDEX_2 = [0.01, 0.05, 0.1]
VALUES = [[1, 2, 4], [3, 5, 9], [6, 7, 20]]


@pytest.mark.parametrize("x, y, expected", [
    (0.3, 0.03, 2.75),          # first interval of both axes, 0.25 * (1 + 2 + 3 + 5)
    (0.2, 0.02, 1.8125),        # 0.5625 * 1 + 0.1875 * 3 + 0.1875 * 2 + 0.0625 * 5
    (0.75, 0.075, 10.25),       # last interval of both axes, 0.25 * (5 + 9 + 7 + 20)
    (0.75, 0.03, 5.25),         # last slew interval, first load interval
    (0.5, 0.05, 5.0),           # on the grid
    (1.5, 0.2, 75.0),           # past the last index, dx = 2 and dy = 3, as OpenSTA 3.1 reports it
    (0.05, 0.005, 0.640625),    # before the first index, dx = dy = -0.125, as OpenSTA 3.1 reports it
])
def test_bilinear(x, y, expected):
    assert char.interpolate(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


def test_axis_interval():
    assert [char.axis_interval(INDEX_1, x) for x in (0.0, 0.1, 0.3, 0.5, 0.99, 1.0, 7.0)] == [0, 0, 0, 1, 1, 1, 1]
    with pytest.raises(char.CharError):
        char.axis_interval([1.0], 1.0)


def linear(point):
    x, y = point
    return 10e-12 + 0.1e-12 * x + 0.05e-12 * y


def plan_with(index_1, index_2, errors=None):
    """A plan whose tables are linear except for the errors {point: seconds} on cell_rise.
    Values stay below 40 ps, so the bound is 2 ps everywhere."""
    plan = char.Plan(Arc("X", "A", "positive_unate"), index_1, index_2, [{}], kept=[{}])
    for point in plan.first_points():
        plan.values[point] = {quantity: linear(point) for quantity in char.QUANTITIES}
    for point, error in (errors or {}).items():
        plan.values[point]["cell_rise"] += error
    return plan


def slew_row(plan, interval):
    return plan.slew_checks()[interval][0]


@pytest.mark.parametrize("error, added", [(1.01e-12, True), (0.99e-12, False), (-1.01e-12, True)])
def test_half_bound_on_the_slew_axis(error, added):
    probe = plan_with([1, 2, 4, 8], [1, 2])
    point = slew_row(probe, 1)
    plan = plan_with([1, 2, 4, 8], [1, 2], {point: error})
    assert char.refine(plan) == []
    assert plan.added_1 == ([point[0]] if added else [])
    assert plan.added_2 == []
    assert char.final_misses(plan) == []


@pytest.mark.parametrize("error, added", [(1.01e-12, True), (0.99e-12, False)])
def test_half_bound_on_the_load_axis(error, added):
    probe = plan_with([1, 2], [1, 3, 9])
    point = probe.load_checks()[0][1]
    plan = plan_with([1, 2], [1, 3, 9], {point: error})
    char.refine(plan)
    assert plan.added_2 == ([point[1]] if added else [])
    assert plan.added_1 == []


def test_three_points_per_axis():
    index_1 = [1, 2, 4, 8, 16, 32, 64]
    probe = plan_with(index_1, [1, 2])
    ratios = [0.6, 0.7, 0.8, 0.9, 1.0, 1.1]
    errors = {slew_row(probe, interval): ratio * 2e-12 for interval, ratio in enumerate(ratios)}
    plan = plan_with(index_1, [1, 2], errors)
    char.refine(plan)
    assert plan.added_1 == sorted(slew_row(probe, interval)[0] for interval in (3, 4, 5))
    misses = char.final_misses(plan)
    assert [miss["interval"] for miss in misses] == [[1, 2], [2, 4], [4, 8]]
    assert [round(miss["ratio"], 6) for miss in misses] == [0.6, 0.7, 0.8]
    assert all(miss["table"] == "cell_rise" for miss in misses)


def test_fourth_interval_over_the_bound_writes_no_table():
    # four slew intervals miss by more than the bound, three are refined and the
    # fourth stays at 1.05 of it
    index_1 = [1, 2, 4, 8, 16]
    probe = plan_with(index_1, [1, 2])
    ratios = [1.05, 1.2, 1.3, 1.4]
    errors = {slew_row(probe, interval): ratio * 2e-12 for interval, ratio in enumerate(ratios)}
    plan = plan_with(index_1, [1, 2], errors)
    char.refine(plan)
    misses = char.final_misses(plan)
    assert [(miss["interval"], round(miss["ratio"], 6)) for miss in misses
            if miss["check"] == "log midpoint of index_1"] == [([1, 2], 1.05)]
    assert max(miss["ratio"] for miss in misses if miss["check"] != "log midpoint of index_1") < 1
    assert char.over_bound("cell_x", misses) == ("cell_x: the tables miss by more than the bound: "
                                                 "A_X_positive cell_rise at 1.41421, 1 (log midpoint of "
                                                 "index_1): -2.10 ps, 1.05 of the bound")


def miss(ratio):
    return {"arc": "X", "table": "cell_fall", "point": [1.5, 1.0], "check": "log midpoint of index_1",
            "error": -ratio * 2e-12, "ratio": ratio}


@pytest.mark.parametrize("ratio", [0.99, 1.0])
def test_miss_within_the_bound_is_written(ratio):
    assert char.over_bound("cell_x", [miss(ratio), miss(0.6)]) is None


@pytest.mark.parametrize("ratios", [[1.2, 1.01], [1.01, 1.2]])
def test_misses_over_the_bound_are_named_worst_first(ratios):
    text = char.over_bound("cell_x", [miss(ratio) for ratio in ratios] + [miss(0.9)])
    assert text.endswith("-2.40 ps, 1.20 of the bound; X cell_fall at 1.5, 1 (log midpoint of index_1): "
                         "-2.02 ps, 1.01 of the bound")


def test_worst_rows_are_added_whatever_their_order():
    index_1 = [1, 2, 4, 8, 16, 32, 64]
    probe = plan_with(index_1, [1, 2])
    ratios = [1.1, 1.0, 0.9, 0.8, 0.7, 0.6]
    errors = {slew_row(probe, interval): ratio * 2e-12 for interval, ratio in enumerate(ratios)}
    plan = plan_with(index_1, [1, 2], errors)
    char.refine(plan)
    assert plan.added_1 == sorted(slew_row(probe, interval)[0] for interval in (0, 1, 2))


def test_rows_and_columns_meet():
    probe = plan_with([1, 2, 4], [1, 3, 9])
    row, column = slew_row(probe, 0), probe.load_checks()[1][0]
    plan = plan_with([1, 2, 4], [1, 3, 9], {row: 2e-12, column: 2e-12})
    corners = char.refine(plan)
    assert corners == [(row[0], column[1])]
    with pytest.raises(char.CharError, match="no simulated value"):
        char.table_of(plan, "cell_rise")


def test_table_keeps_the_slowest_state_in_both_orders():
    for order in ((1e-10, 2e-10), (2e-10, 1e-10)):
        plan = char.Plan(Arc("X", "A", "positive_unate"), [1, 2], [1, 2], [{"B": 0}, {"B": 1}])
        char.merge(plan, [({"B": 0}, (1, 1), {"cell_rise": order[0]}),
                          ({"B": 1}, (1, 1), {"cell_rise": order[1]})])
        assert plan.values[(1, 1)]["cell_rise"] == 2e-10


def test_transient_bound():
    # buf_8: 49 grid, 42 + 42 check, 36 centres, 9 corners of added rows, two edges each, and A
    assert char.transient_bound([(1, 7, 7)], 1) == 2 * (49 + 42 + 42 + 36 + 9) + 2 == 358
    # two side states add the screen (four corners and the centre) for each
    assert char.transient_bound([(2, 7, 7)], 2) == 2 * 2 * (178 + 5) + 4


@pytest.fixture(scope="module")
def cfg():
    return config.load()


def with_limit(cfg, limit):
    return dataclasses.replace(cfg, transients={**cfg.transients, "characterise": limit})


def test_limit_just_over_stops_before_any_run(cfg, tmp_path, monkeypatch):
    def forbidden(*args, **kwargs):
        raise AssertionError("a deck was run")

    monkeypatch.setattr(sim, "run_all", forbidden)
    with pytest.raises(char.CharError, match="358 transients counted, over the limit of 357"):
        char.characterise(with_limit(cfg, 357), "tt", BUF, CASES / "char_buffer.spice", tmp_path)
    assert not (tmp_path / "run").exists()


def test_limit_met_goes_on(cfg, tmp_path, monkeypatch):
    class Reached(Exception):
        pass

    def reached(*args, **kwargs):
        raise Reached

    monkeypatch.setattr(sim, "run_all", reached)
    with pytest.raises(Reached):
        char.characterise(with_limit(cfg, 358), "tt", BUF, CASES / "char_buffer.spice", tmp_path)


def test_failed_measurement_fills_in_nothing(cfg, tmp_path):
    csv_path = tmp_path / "char" / "tt" / f"{BUF}.csv"
    lib_path = tmp_path / "lib" / "tt" / "cells" / f"{BUF}.lib"
    for path in (csv_path, lib_path):
        path.parent.mkdir(parents=True)
        path.write_text("from an earlier run\n")
    with pytest.raises(char.CharError, match=rf"{BUF}_A_X_positive_none_grid0: edrom stop: point 0 .* failed"):
        char.characterise(cfg, "tt", BUF, CASES / "char_stuck.spice", tmp_path)
    assert not csv_path.exists() and not lib_path.exists()


def test_netlist_without_the_cell(cfg, tmp_path):
    with pytest.raises(char.CharError, match=r"char_rc\.spice: no \.subckt sky130_fd_sc_hd__buf_8"):
        char.characterise(cfg, "tt", BUF, CASES / "char_rc.spice", tmp_path)


@pytest.fixture(scope="module")
def stand_in(cfg, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return build, char.characterise(cfg, "tt", BUF, CASES / "char_buffer.spice", build, workers=2)


def test_stand_in_tables(stand_in):
    build, result = stand_in
    (arc,) = result["arcs"]
    assert set(arc["kit_index_1"]) <= set(arc["index_1"]) and set(arc["kit_index_2"]) <= set(arc["index_2"])
    assert len(arc["added_index_1"]) <= 3 and len(arc["added_index_2"]) <= 3
    assert result["transients_run"] <= result["transients_counted"]
    assert result["max_capacitance"] == {"X": 5.0}
    # fastest slew and largest load: 1 kohm into 2 fF + 5 pF is a plain RC of 5.002 ns
    tau = 1e3 * 5.002e-12
    assert arc["tables"]["cell_rise"][0][-1] == pytest.approx(math.log(2) * tau, rel=0.005)
    assert arc["tables"]["fall_transition"][0][-1] == pytest.approx(math.log(4) * tau, rel=0.005)
    # slowest slew and smallest load: the output follows the 8.33 ns ramp
    assert arc["tables"]["rise_transition"][-1][0] == pytest.approx(5e-9, rel=0.01)
    for miss in result["misses"]:
        assert miss["ratio"] > char.MISS


def test_stand_in_csv(stand_in):
    build, result = stand_in
    with open(build / "char" / "tt" / f"{BUF}.csv") as handle:
        rows = list(csv.DictReader(handle))
    points = {(row["slew_s"], row["load_f"]) for row in rows if row["role"] != "pincap"}
    assert len(points) == (result["transients_run"] - 2) // 2
    assert {row["quantity"] for row in rows if row["role"] == "pincap"} == {
        "rise_capacitance", "fall_capacitance", "capacitance"}
    # the stand-in's slews are far from bilinear, so its tables miss and are not written
    assert result["over_bound"].startswith(f"{BUF}: the tables miss by more than the bound: ")
    assert "fall_transition at 0.0537714, 0.0303861 (linear midpoint of both axes)" in result["over_bound"]
    assert not (build / "lib" / "tt" / "cells" / f"{BUF}.lib").exists()
