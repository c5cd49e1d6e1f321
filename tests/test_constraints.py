import dataclasses
import math
import re
from pathlib import Path

import pytest

from edrom import arcs, compare, config, kitlib, liberty, mapping, sim
from edrom import constraints as cons

CASES = Path(__file__).parent / "cases"
LIB = CASES / "char_flip_flop.lib"
NETLIST = CASES / "char_flip_flop.spice"
KIT = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
LOAD = 0.5e-12


def stand_in(cell):
    kit_cell = kitlib.cell(LIB, cell)
    header = kitlib.header(LIB)
    return kit_cell, sim.Bench(cell, NETLIST.resolve(), ["CLK", "D", "Q", "SCD", "SCE", "VGND", "VPWR"],
                               {"VGND": 0.0, "VPWR": 1.8}, 1.8, 25.0, header.thresholds, header.slew_derate, None,
                               "", kit_cell.outputs())


def constraint_of(kit_cell, name):
    return next(constraint for constraint in cons.every_constraint(kit_cell) if constraint.name == name)


def case_of(constraint, edge, name):
    return next(case for case in constraint.cases if case.edge == edge and case.name == name)


def found(tmp_path, cell, name, edge, state, point):
    kit_cell, bench = stand_in(cell)
    constraint = constraint_of(kit_cell, name)
    case = case_of(constraint, edge, state)
    built = cons.deck("ff", bench, constraint, case, [point], LOAD)
    result = sim.run(built, tmp_path)
    return cons.value_of(case, built.schedules[0], bench, result["value_0"]), result["limited_0"]


def sampled_setup(data_slew):
    # The master samples the data as CLK crosses 0.9 V, and Q charges towards the sample v
    # through 1 kohm into 1.5 pF. Q crosses 0.9 V 10% later than for a full sample when
    # ln(v / (v - 0.9)) = 1.1 ln 2. The data ramp of 20 to 80% slew s spans s / 0.6 and
    # crosses 0.9 V at its middle, so data 50% to CLK 50% is (v / 1.8 - 0.5) s / 0.6.
    v = 0.9 * 2 ** 1.1 / (2 ** 1.1 - 1)
    return (v / 1.8 - 0.5) * data_slew / 0.6


# side states

def test_cases_of_the_scan_flip_flop():
    kit_cell = kitlib.cell(KIT, "sky130_fd_sc_hd__sdfxtp_1")
    found_constraints = {constraint.name: constraint for constraint in cons.cell_constraints(kit_cell)}
    assert sorted(found_constraints) == ["CLK_min_pulse_width", "D_hold_rising", "D_setup_rising",
                                         "SCD_hold_rising", "SCD_setup_rising", "SCE_hold_rising",
                                         "SCE_setup_rising"]
    setup = found_constraints["D_setup_rising"]
    assert [(case.edge, case.name, case.level) for case in setup.cases] == [
        ("rise", "SCD0SCE0", 1), ("rise", "SCD1SCE0", 1), ("fall", "SCD0SCE0", 0), ("fall", "SCD1SCE0", 0)]
    # setup stores the other level with the old data, hold with the new one
    assert setup.cases[0].write == {"D": 0, "SCD": 0, "SCE": 0}
    hold = found_constraints["D_hold_rising"].cases[0]
    assert (hold.write, hold.before, hold.after, hold.level) == ({"D": 1, "SCD": 0, "SCE": 0},
                                                                 {"D": 0, "SCD": 0, "SCE": 0},
                                                                 {"D": 1, "SCD": 0, "SCE": 0}, 0)
    # SCE decides Q only where D and SCD differ
    assert [case.name for case in found_constraints["SCE_setup_rising"].cases] == ["D0SCD1", "D1SCD0"] * 2
    assert len(found_constraints["CLK_min_pulse_width"].cases) == 4
    assert cons.built(kit_cell) >= {("D", "CLK", "setup_rising"), ("CLK", "CLK", "min_pulse_width")}


def test_a_cell_whose_kit_has_no_constraint_gets_none():
    assert cons.cell_constraints(kitlib.cell(LIB, "ff_switch")) == []


@pytest.mark.parametrize("order", [1, -1])
def test_largest_constraint_in_both_orders(order):
    values = dict(list({"SCD0SCE0": -12e-12, "SCD1SCE0": -9e-12}.items())[::order])
    assert cons.slowest(values) == ("SCD1SCE0", -9e-12)


def test_no_values_to_pick_from():
    with pytest.raises(arcs.ArcError, match="no values to pick the slowest from"):
        cons.slowest({})


@pytest.mark.parametrize("value, moved", [(-1.9e-12, 10e-12), (33.2e-12, 10e-12), (33.4e-12, 10.02e-12),
                                          (-0.4e-9, 0.12e-9)])
def test_second_computation_moves_by_the_larger_of_30_percent_and_10_ps(value, moved):
    assert cons.short_by(value) == pytest.approx(moved, rel=1e-12)


# bisection on a stand-in worked by hand

@pytest.mark.parametrize("name, edge, state", [("D_setup_rising", "rise", "SCD0SCE0"),
                                               ("D_setup_rising", "fall", "SCD1SCE0"),
                                               ("D_hold_rising", "rise", "SCD0SCE0"),
                                               ("SCD_setup_rising", "rise", "D0SCE1")])
def test_setup_and_hold_of_a_sampling_switch(tmp_path, name, edge, state):
    # the hold mirrors the setup: the old data must stay until the sample is taken
    value, limited = found(tmp_path, "ff_switch", name, edge, state, (0.01e-9, 0.5e-9))
    assert limited == 0
    assert value == pytest.approx(sampled_setup(0.5e-9), rel=0.01)


def test_high_pulse_of_a_sampling_switch(tmp_path):
    # the slave passes only while CLK is high, so Q must cross 0.9 V inside the pulse
    value, limited = found(tmp_path, "ff_switch", "CLK_min_pulse_width", "rise", "D1SCD0SCE0", (0.01e-9, None))
    assert limited == 0
    assert value == pytest.approx(1e3 * 1.5e-12 * math.log(2), rel=0.01)


def test_low_pulse_of_an_ideal_master_is_ramp_limited(tmp_path):
    value, limited = found(tmp_path, "ff_switch", "CLK_min_pulse_width", "fall", "D1SCD0SCE0", (0.01e-9, None))
    assert limited == 1
    assert value == pytest.approx(0.01e-9 / 0.6, rel=1e-3)


def run_window(tmp_path, cell, change=None):
    kit_cell, bench = stand_in(cell)
    constraint = constraint_of(kit_cell, "D_setup_rising")
    case = case_of(constraint, "rise", "SCD0SCE0")
    built = cons.deck("ff", bench, constraint, change(case) if change else case, [(0.01e-9, 0.5e-9)], LOAD)
    return sim.run(built, tmp_path)


def test_window_whose_failing_end_passes_names_pin_edge_and_point(tmp_path):
    # the data never moves, so Q takes the value at both ends
    with pytest.raises(sim.SimError, match=r"edrom stop: D_setup_rising rise_constraint SCD0SCE0 point 0: the "
                                           r"failing end of the window passes"):
        run_window(tmp_path, "ff_switch", lambda case: dataclasses.replace(case, before=case.after))


def test_window_whose_passing_end_fails_stops(tmp_path):
    with pytest.raises(sim.SimError, match=r"edrom stop: D_setup_rising rise_constraint SCD0SCE0 point 0: "
                                           r"reference_0 failed"):
        run_window(tmp_path, "ff_stuck")


def test_second_computation_at_the_found_time_and_toward_violation(tmp_path):
    kit_cell, bench = stand_in("ff_switch")
    constraint = constraint_of(kit_cell, "D_setup_rising")
    case = case_of(constraint, "rise", "SCD0SCE0")

    def run(decks):
        return [sim.run(built, tmp_path) for built in decks]

    value = sampled_setup(0.5e-9) * 1.01
    check = cons.second(run, "ff_switch", bench, constraint, case, (0.01, 0.5), value, 1e-9, LOAD)
    assert check["moved"] == pytest.approx(cons.short_by(value), rel=1e-9)
    with pytest.raises(arcs.ArcError, match=r"Q does not take its value at the found 255\.\d\d ps"):
        cons.second(run, "ff_switch", bench, constraint, case, (0.01, 0.5), 0.7 * sampled_setup(0.5e-9), 1e-9,
                    LOAD)


# tables

def test_rows_of_one_and_two_axes():
    # every value differs, so a swapped axis or a row per point shows
    two = {(0.1, 0.5): 1, (0.1, 2.0): 2, (1.0, 0.5): 3, (1.0, 2.0): 4}
    assert cons.rows_of([0.1, 1.0], [0.5, 2.0], two) == [[1, 2], [3, 4]]
    assert cons.rows_of([0.01, 0.5, 1.5], [], {(0.01, None): 5, (0.5, None): 6, (1.5, None): 7}) == [[5, 6, 7]]


def test_points_of_a_pulse_width_table():
    assert compare.constraint_points([0.01, 0.5, 1.5], []) == [(0.01, None), (0.5, None), (1.5, None),
                                                              (0.07071068, None), (0.8660254, None)]


def test_centre_slice_bisects_the_first_side_state_of_each_table_at_the_index_centre():
    kit_cell = kitlib.cell(KIT, "sky130_fd_sc_hd__sdfxtp_1")
    every = compare.constraint_jobs(kit_cell, KIT)
    jobs = compare.constraint_jobs(kit_cell, KIT, centre=True)
    assert len(every) == 188 and len(jobs) == 14
    index = cons.grids(kit_cell, cons.cell_constraints(kit_cell), KIT)
    for constraint, case, point in jobs:
        index_1, index_2 = index[constraint.name]
        assert point == (index_1[1], index_2[1] if index_2 else None)
        assert case is next(found for found in constraint.cases if found.edge == case.edge)
    setup = [(case.edge, case.name) for constraint, case, _ in jobs if constraint.name == "D_setup_rising"]
    assert setup == [("rise", "SCD0SCE0"), ("fall", "SCD0SCE0")]
    assert compare.count(config.load(config.DEFAULT), "tt", "sky130_fd_sc_hd__sdfxtp_1", ("constraints",),
                         centre=True) == 2 * 14 * (2 + cons.STEPS)


def test_delay_table_with_index_1_alone_is_refused():
    group = ('    cell ("x") {\n                cell_rise ("edrom_2x2_0") {\n'
             '                    index_1("0.1, 1");\n                    values("1, 2");\n')
    with pytest.raises(liberty.LibertyError, match=r"^x\.lib:2: cell_rise table is not followed by index_1 and index_2$"):
        liberty.templates_of("x.lib", group)


def test_constraint_tables_are_written_and_read(tmp_path):
    kit_cell, _ = stand_in("ff_switch")
    header = kitlib.header(LIB)
    timing = {"rise_constraint": [[0.1e-9, 0.2e-9], [0.3e-9, -0.4e-9]],
              "fall_constraint": [[0.5e-9, 0.6e-9], [0.7e-9, 0.8e-9]]}
    pulse = {"rise_constraint": [[0.2e-9, 0.9e-9]], "fall_constraint": [[0.3e-9, 0.9e-9]]}
    clock = {"name": "CLK_Q_rising", "related": "CLK", "output": "Q", "sense": "non_unate",
             "timing_type": "rising_edge", "index_1": [0.1, 1.0], "index_2": [0.5, 2.0],
             "tables": {quantity: [[1e-10, 2e-10], [3e-10, 4e-10]] for quantity in
                        ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}
    result = {"cell": "ff_switch", "area": 5.0, "max_capacitance": {}, "max_transition": {},
              "pins": {pin: {"capacitance": 1e-15, "rise_capacitance": 1e-15, "fall_capacitance": 1e-15}
                       for pin in ("CLK", "D", "SCD", "SCE")},
              "arcs": [clock,
                       {"name": "D_setup_rising", "related": "CLK", "output": "D", "sense": "",
                        "timing_type": "setup_rising", "index_1": [0.1, 1.0], "index_2": [0.1, 1.0], "tables": timing},
                       {"name": "CLK_min_pulse_width", "related": "CLK", "output": "CLK", "sense": "",
                        "timing_type": "min_pulse_width", "index_1": [0.1, 1.0], "index_2": [], "tables": pulse}]}
    group = liberty.cell_group(result, kit_cell, header)
    assert 'rise_constraint ("edrom_constraint_2x0_' in group and 'values("0.2, 0.9");' in group
    column = {**pulse, "rise_constraint": [[0.2e-9], [0.9e-9]]}
    with pytest.raises(liberty.LibertyError, match=r"^ff_switch: CLK_min_pulse_width rise_constraint has 2 rows of "
                                                   r"1, 1 values, its index needs 1 rows of 2$"):
        liberty.cell_group({**result, "arcs": result["arcs"][:2] + [{**result["arcs"][2], "tables": column}]},
                           kit_cell, header)
    cells = tmp_path / "lib" / "tt" / "cells"
    cells.mkdir(parents=True)
    (cells / "ff_switch.lib").write_text(group)
    loaded = config.load()
    loaded = dataclasses.replace(loaded, corners={"tt": dataclasses.replace(loaded.corner("tt"), liberty=LIB)})
    path = liberty.write_library(loaded, "tt", ["ff_switch"], tmp_path, tmp_path / "checked.lib")
    text = path.read_text()
    assert re.search(r'lu_table_template \("edrom_constraint_2x2_\w+"\) \{\n\s+variable_1 : "related_pin_transition";'
                     r'\n\s+variable_2 : "constrained_pin_transition";', text)
    assert re.search(r'lu_table_template \("edrom_constraint_2x0_\w+"\) \{\n\s+variable_1 : "related_pin_transition";'
                     r'\n\s+index_1', text)
    read = kitlib.cell(path, "ff_switch", values=True)
    (setup,) = read.pins["D"].timing
    assert setup.tables["rise_constraint"].values == [[0.1, 0.2], [0.3, -0.4]]

    (tmp_path / "top.v").write_text("module top (clk, d, scd, sce, q);\n  input clk, d, scd, sce;\n  output q;\n"
                                    "  ff_switch u1 (.CLK(clk), .D(d), .SCD(scd), .SCE(sce), .Q(q));\nendmodule\n")
    (tmp_path / "read.tcl").write_text(f"read_liberty {path}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                                       "create_clock -period 10 [get_ports clk]\n"
                                       "set_input_delay 1 -clock clk [get_ports d]\n"
                                       "set_input_transition 0.1 [all_inputs]\nreport_checks -to u1/D -digits 4\n")
    report = mapping.run("sta", ["-no_init", "-no_splash", "-exit", "read.tcl"], tmp_path / "read.log")
    assert [line for line in report.splitlines() if mapping.MESSAGE.match(line)] == []
    assert "library setup time" in report
