import csv
import dataclasses
import math
from collections import Counter
from pathlib import Path

import pytest

from edrom import arcs, config, kitlib, sim
from edrom import characterise as char
from edrom.arcs import Arc

CASES = Path(__file__).parent / "cases"
BUF = "sky130_fd_sc_hd__buf_8"
GRIDS = CASES / "char_grids.lib"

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


def plan_with(index_1, index_2, errors=None, table="cell_rise"):
    """A plan whose tables are linear except for the errors {point: seconds} on one table.
    Values stay below 40 ps, so the bound is 2 ps everywhere."""
    plan = char.Plan(Arc("X", "A", "positive_unate"), index_1, index_2, [{}], "cell_x", Path("cell_x.spice"),
                     kept=[{}])
    for point in plan.first_points():
        plan.values[point] = {quantity: linear(point) for quantity in char.QUANTITIES}
    for point, error in (errors or {}).items():
        plan.values[point][table] += error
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


@pytest.mark.parametrize("table", char.QUANTITIES[1:])
def test_worst_error_in_a_later_table(table):
    probe = plan_with([1, 2, 4], [1, 2])
    point = slew_row(probe, 0)
    plan = plan_with([1, 2, 4], [1, 2], {point: 1.2e-12}, table)
    plan.values[point]["cell_rise"] += 0.4e-12
    ratio, quantity, error = char.error_ratio(plan, point)
    assert (quantity, ratio, error) == (table, pytest.approx(0.6), pytest.approx(-1.2e-12, rel=1e-9, abs=0))


@pytest.mark.parametrize("first, second", [(1.4e-12, 1.0e-12), (1.0e-12, 1.4e-12)])
@pytest.mark.parametrize("tables", [("cell_fall", "fall_transition"), ("cell_rise", "rise_transition")])
def test_worst_of_two_tables_in_both_orders(tables, first, second):
    probe = plan_with([1, 2, 4], [1, 2])
    point = slew_row(probe, 0)
    plan = plan_with([1, 2, 4], [1, 2], {point: first}, tables[0])
    plan.values[point][tables[1]] += second
    worst = tables[0] if first > second else tables[1]
    ratio, quantity, error = char.error_ratio(plan, point)
    assert (quantity, ratio, error) == (worst, pytest.approx(0.7), pytest.approx(-1.4e-12, rel=1e-9, abs=0))


def test_refined_row_follows_a_later_table():
    probe = plan_with([1, 2, 4], [1, 2])
    point = slew_row(probe, 1)
    plan = plan_with([1, 2, 4], [1, 2], {point: 1.2e-12}, "fall_transition")
    char.refine(plan)
    assert plan.added_1 == [point[0]]


@pytest.mark.parametrize("error, listed", [(1.01e-12, True), (0.99e-12, False), (-1.01e-12, True)])
def test_half_bound_at_the_centre(error, listed):
    probe = plan_with([1, 2, 4], [1, 3, 9])
    point = probe.centres()[(1, 0)]
    assert point == (3.0, 2.0)
    plan = plan_with([1, 2, 4], [1, 3, 9], {point: error}, "rise_transition")
    assert char.refine(plan) == []
    expected = [{"arc": "A_X_positive", "check": "linear midpoint of both axes", "interval": [[2, 4], [1, 3]],
                 "point": [3.0, 2.0], "table": "rise_transition", "error": pytest.approx(-error, rel=1e-9, abs=0),
                 "ratio": pytest.approx(abs(error) / 2e-12)}]
    assert char.final_misses(plan) == (expected if listed else [])


@pytest.mark.parametrize("ratio, listed", [(0.505, True), (0.495, False)])
@pytest.mark.parametrize("axis", ["index_1", "index_2"])
def test_half_bound_after_three_points(axis, ratio, listed):
    # three worse intervals take the three added points, so the first one stays a check
    index = [1, 2, 4, 8, 16]
    axes = (index, [1, 2]) if axis == "index_1" else ([1, 2], index)
    probe = plan_with(*axes)
    lines = probe.slew_checks() if axis == "index_1" else probe.load_checks()
    ratios = [ratio, 1.2, 1.3, 1.4]
    plan = plan_with(*axes, {lines[interval][0]: value * 2e-12 for interval, value in enumerate(ratios)})
    char.refine(plan)
    misses = [(miss["check"], miss["interval"], round(miss["ratio"], 6)) for miss in char.final_misses(plan)
              if miss["check"].startswith("log midpoint")]
    assert misses == ([(f"log midpoint of {axis}", index[:2], ratio)] if listed else [])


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
    with pytest.raises(char.CharError, match=r"^cell_x\.spice: cell_x A_X_positive has no simulated cell_rise "
                                             r"at 1\.41421, 5\.19615$"):
        char.table_of(plan, "cell_rise")
    with pytest.raises(char.CharError, match=r"^cell_x\.spice: cell_x A_X_positive has no simulated"):
        char.error_ratio(plan, (1.5, 2))


def test_table_keeps_the_slowest_state_in_both_orders():
    for order in ((1e-10, 2e-10), (2e-10, 1e-10)):
        plan = char.Plan(Arc("X", "A", "positive_unate"), [1, 2], [1, 2], [{"B": 0}, {"B": 1}], "cell_x",
                         Path("cell_x.spice"))
        char.merge(plan, [({"B": 0}, (1, 1), {"cell_rise": order[0]}),
                          ({"B": 1}, (1, 1), {"cell_rise": order[1]})])
        assert plan.values[(1, 1)]["cell_rise"] == 2e-10


def test_transient_bound():
    # buf_8: 49 grid, 42 + 42 check, 36 centres, 9 corners of added rows, two edges each, and A
    assert char.transient_bound([(1, 7, 7)], 1) == 2 * (49 + 42 + 42 + 36 + 9) + 2 == 358
    # two side states add the screen (four corners and the centre) for each
    assert char.transient_bound([(2, 7, 7)], 2) == 2 * 2 * (178 + 5) + 4


def line_of(path, cell, text, occurrence=0):
    """Number of a line at or after the cell's opening line that contains text."""
    lines = Path(path).read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.strip().startswith(f'cell ("{cell}")'))
    return [number for number, line in enumerate(lines[start:], start + 1) if text in line][occurrence]


def grid_of(cell):
    kit_cell = kitlib.cell(GRIDS, cell)
    return [char.kit_grid(kit_cell, arc, GRIDS) for arc in arcs.cell_arcs(kit_cell)]


def test_kit_grid_of_two_by_two():
    assert grid_of("grid_buffer") == [([0.1, 1.0], [0.1, 1.0])]


@pytest.mark.parametrize("cell, table", [("grid_other_cell_fall", "cell_fall"),
                                         ("grid_other_rise_transition", "rise_transition"),
                                         ("grid_other_fall_transition", "fall_transition")])
def test_kit_grid_other_than_cell_rise(cell, table):
    line, first = line_of(GRIDS, cell, f"{table} ("), line_of(GRIDS, cell, "cell_rise (")
    with pytest.raises(char.CharError, match=rf"^{GRIDS}:{line}: {cell} A to Y: {table} has another grid "
                                             rf"than cell_rise on line {first}$"):
        grid_of(cell)


def test_kit_grid_without_a_table():
    line = line_of(GRIDS, "grid_no_fall_transition", "timing ()")
    with pytest.raises(char.CharError, match=rf"^{GRIDS}:{line}: grid_no_fall_transition A to Y has no "
                                             r"fall_transition$"):
        grid_of("grid_no_fall_transition")


def test_kit_grid_without_a_timing_group():
    # A has its group, and the group of B has another timing type
    kit_cell = kitlib.cell(GRIDS, "grid_untimed")
    first, second = arcs.cell_arcs(kit_cell)
    assert char.kit_grid(kit_cell, first, GRIDS) == ([0.1, 1.0], [0.1, 1.0])
    line = line_of(GRIDS, "grid_untimed", 'pin ("Y")')
    with pytest.raises(char.CharError, match=rf"^{GRIDS}:{line}: grid_untimed B to Y has no combinational "
                                             r"timing group$"):
        char.kit_grid(kit_cell, second, GRIDS)


@pytest.mark.parametrize("cell, size", [("grid_one_slew", "1 by 2"), ("grid_one_load", "2 by 1"),
                                        ("grid_slews_only", "2 by 0")])
def test_kit_grid_not_two_dimensional(cell, size):
    line = line_of(GRIDS, cell, "cell_rise (")
    with pytest.raises(char.CharError, match=rf"^{GRIDS}:{line}: {cell} A to Y: the grid is not "
                                             rf"two-dimensional \({size} index values\)$"):
        grid_of(cell)


def test_kit_grid_of_the_other_sense():
    line = line_of(GRIDS, "grid_wrong_sense", "timing ()")
    with pytest.raises(char.CharError, match=rf"^{GRIDS}:{line}: grid_wrong_sense A to Y is positive_unate in "
                                             r"the kit, but the function '\(!A\)' makes it negative_unate$"):
        grid_of("grid_wrong_sense")


def test_kit_grid_given_twice():
    first, second = line_of(GRIDS, "grid_twice", "timing ()"), line_of(GRIDS, "grid_twice", "timing ()", 1)
    with pytest.raises(char.CharError, match=rf"^{GRIDS}:{second}: grid_twice A to Y has a second positive_unate "
                                             rf"timing group, the first is on line {first}$"):
        grid_of("grid_twice")


@pytest.fixture(scope="module")
def cfg():
    return config.load()


def with_limit(cfg, limit):
    return dataclasses.replace(cfg, transients={**cfg.transients, "characterise": {BUF: limit}})


def grid_corner(cfg):
    return dataclasses.replace(cfg.corner("tt"), liberty=GRIDS)


def test_bench_with_an_unknown_supply(cfg):
    kit_cell = kitlib.cell(GRIDS, "grid_bad_supply")
    line = line_of(GRIDS, "grid_bad_supply", 'pg_pin ("VPWR")')
    with pytest.raises(char.CharError, match=rf"^{GRIDS}:{line}: pg_pin VPWR of grid_bad_supply has pg_type "
                                             r"'backup_power'$"):
        char.make_bench(cfg, grid_corner(cfg), kit_cell, kitlib.header(GRIDS), CASES / "char_grids.spice")


def test_bench_with_a_port_that_is_no_pin(cfg):
    netlist_path = CASES / "char_extra_port.spice"
    with pytest.raises(char.CharError, match=rf"^{netlist_path}:3: ports VNB are not pins of grid_buffer "
                                             rf"in {GRIDS}$"):
        char.make_bench(cfg, grid_corner(cfg), kitlib.cell(GRIDS, "grid_buffer"), kitlib.header(GRIDS),
                        netlist_path)


def reach(tau, ramp, level):
    """Time from the start of a ramp until a first-order RC output reaches level (a fraction of
    the swing), once the ramp has ended."""
    return tau * math.log(tau / ramp * math.expm1(ramp / tau) / (1 - level))


def test_output_slews_are_divided_by_the_derate(cfg, tmp_path):
    # char_grids.lib has a derate of 0.5, 10-90% rise and 20-80% fall thresholds. The input
    # ramps end long before the output reaches its lower slew threshold, so each slew is that
    # of a plain exponential, 1 kohm into the stand-in's 1 pF and the 1 pF load.
    header = kitlib.header(GRIDS)
    kit_cell = kitlib.cell(GRIDS, "grid_buffer")
    (arc,) = arcs.cell_arcs(kit_cell)
    index_1, index_2 = char.kit_grid(kit_cell, arc, GRIDS)
    netlist_path = CASES / "char_grids.spice"
    bench = char.make_bench(cfg, grid_corner(cfg), kit_cell, header, netlist_path)
    assert (bench.derate, header.slew_derate) == (0.5, 0.5)
    plan = char.Plan(arc, index_1, index_2, arc.states, kit_cell.name, netlist_path)
    runner = char.Runner(kit_cell.name, "tt", bench, header, 1, tmp_path)
    point = (index_1[0], index_2[-1])
    gathered, _ = runner.arcs([(plan, {}, [point])], "grid")
    ((state, simulated_point, values),) = gathered[id(plan)]
    assert (state, simulated_point) == ({}, (0.1, 1.0))

    tau = 1e3 * 2e-12
    rise, fall = 0.1e-9 * 0.5 / 0.8, 0.1e-9 * 0.5 / 0.6
    assert values["rise_transition"] == pytest.approx(tau * math.log(9) / 0.5, rel=1e-4, abs=0)
    assert values["fall_transition"] == pytest.approx(tau * math.log(4) / 0.5, rel=1e-4, abs=0)
    assert values["cell_rise"] == pytest.approx(reach(tau, rise, 0.5) - rise / 2, rel=1e-4, abs=0)
    assert values["cell_fall"] == pytest.approx(reach(tau, fall, 0.5) - fall / 2, rel=1e-4, abs=0)


def test_pin_capacitance_deck_loads_the_centre_of_index_2(cfg):
    header = kitlib.header(GRIDS)
    kit_cell = kitlib.cell(GRIDS, "grid_buffer")
    (arc,) = arcs.cell_arcs(kit_cell)
    netlist_path = CASES / "char_grids.spice"
    bench = char.make_bench(cfg, grid_corner(cfg), kit_cell, header, netlist_path)
    index_1 = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64]
    index_2 = [0.001, 0.003, 0.007, 0.015, 0.031, 0.063, 0.127]
    plan = char.Plan(arc, index_1, index_2, arc.states, kit_cell.name, netlist_path, kept=list(arc.states))
    time_scale = header.units["time"].scale
    cap_scale = header.units["capacitance"].scale

    (deck,), settings = char.pincap_decks([plan], kit_cell, bench, time_scale, cap_scale, {})
    assert settings == [("A", 0.08)]
    loads = [line for line in deck.text.splitlines() if line.startswith("cload")]
    assert loads == [f"cload0 Y 0 {sim.number(0.015 * cap_scale)}"]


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
    assert arc["tables"]["cell_rise"][0][-1] == pytest.approx(math.log(2) * tau, rel=0.005, abs=0)
    assert arc["tables"]["fall_transition"][0][-1] == pytest.approx(math.log(4) * tau, rel=0.005, abs=0)
    # slowest slew and smallest load: the output follows the 8.33 ns ramp
    assert arc["tables"]["rise_transition"][-1][0] == pytest.approx(5e-9, rel=0.01, abs=0)
    for miss in result["misses"]:
        assert miss["ratio"] > char.MISS
    # the stand-in's misses by arc, table and check
    listed = Counter((miss["arc"], miss["table"], miss["check"]) for miss in result["misses"])
    assert listed == {("A_X_positive", "fall_transition", "log midpoint of index_1"): 2,
                      ("A_X_positive", "rise_transition", "log midpoint of index_2"): 1,
                      ("A_X_positive", "cell_rise", "linear midpoint of both axes"): 1,
                      ("A_X_positive", "rise_transition", "linear midpoint of both axes"): 2,
                      ("A_X_positive", "fall_transition", "linear midpoint of both axes"): 3}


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


def test_bench_at_the_slow_corner_takes_its_own_supply_models_and_header(cfg):
    corner = cfg.corner("ss")
    header = kitlib.header(corner.liberty)
    kit_cell = kitlib.cell(corner.liberty, "sky130_fd_sc_hd__buf_8")
    bench = char.make_bench(cfg, corner, kit_cell, header, CASES / "char_buffer.spice")
    assert (bench.vdd, bench.temp, bench.section) == (1.6, -40.0, "ss")
    assert bench.supplies == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.6, "VPWR": 1.6}
    assert header.path == corner.liberty and header.nom_voltage == 1.6 and header.nom_temperature == -40
    assert bench.thresholds is header.thresholds
