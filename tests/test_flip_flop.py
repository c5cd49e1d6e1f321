import dataclasses
import math
import re
from pathlib import Path

import pytest

from edrom import arcs, config, kitlib, liberty, mapping, sim
from edrom import characterise as char

CASES = Path(__file__).parent / "cases"
LIB = CASES / "char_flip_flop.lib"
NETLIST = CASES / "char_flip_flop.spice"
KIT = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def cell_line(cell, text):
    lines = LIB.read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if f'cell ("{cell}")' in line)
    return next(number for number, line in enumerate(lines[start:], start + 1) if text in line)


def stand_in(kit_cell):
    header = kitlib.header(LIB)
    return sim.Bench(kit_cell.name, NETLIST.resolve(), ["CLK", "D", "Q", "SCD", "SCE", "VGND", "VPWR"],
                     {"VGND": 0.0, "VPWR": 1.8}, 1.8, 25.0, header.thresholds, header.slew_derate, None, "",
                     kit_cell.outputs())


def clock_arc(cell):
    kit_cell = kitlib.cell(LIB, cell)
    (arc,) = arcs.cell_arcs(kit_cell)
    return kit_cell, arc


@pytest.fixture(scope="module")
def cfg():
    found = config.load()
    corner = dataclasses.replace(found.corner("tt"), liberty=LIB)
    return dataclasses.replace(found, corners={"tt": corner},
                               transients={**found.transients, "characterise": {"ff_switch": 3000}})


# arcs

def test_side_states_and_write_cycles_of_a_scan_flip_flop():
    _, arc = clock_arc("ff_switch")
    assert (arc.name, arc.sense, arc.timing_type, arc.edge) == ("CLK_Q_rising", "non_unate", "rising_edge", "rise")
    assert len(arc.states) == 8
    names = [arcs.state_name(state) for state in arc.states]
    rising = [name for name in names if arc.levels[name]]
    assert rising == ["D0SCD1SCE1", "D1SCD0SCE0", "D1SCD1SCE0", "D1SCD1SCE1"]
    # the write cycle flips the data pin that the state selects, D before SCD
    writes = {name: arcs.state_name(arc.writes[name]) for name in names}
    assert writes["D1SCD0SCE0"] == "D0SCD0SCE0"
    assert writes["D0SCD1SCE1"] == "D0SCD0SCE1"
    assert writes["D1SCD0SCE1"] == "D1SCD1SCE1"
    assert [len(group) for group in arc.groups()] == [4, 4]


@pytest.mark.parametrize("order", [1, -1])
def test_screen_of_two_clock_states_in_both_orders(order):
    # D1SCD0SCE0 is slower by 5 ps at a 100 ps point, more than a quarter of its 5 ps bound
    screen = {"D1SCD0SCE0": {((0.1, 0.5), "cell_rise"): 105e-12},
              "D0SCD1SCE1": {((0.1, 0.5), "cell_rise"): 100e-12}}
    screen = dict(list(screen.items())[::order])
    assert arcs.keep_states(screen) == ["D1SCD0SCE0"]


def test_next_state_that_cannot_be_parsed_names_file_and_line():
    line = cell_line("ff_garbled", "next_state")
    with pytest.raises(arcs.ArcError, match=rf"^{re.escape(str(LIB))}:{line}: ff_garbled pin Q: next_state "
                                            r"'\(D&!SCE\) \| \(SCD&' ends early$"):
        clock_arc("ff_garbled")


@pytest.mark.parametrize("cell, text, says", [
    ("ff_latch", 'function : "IQ"', "ff_latch pin Q: latch is not supported"),
    ("ff_falling", 'clocked_on : "!CLK"', "ff_falling pin Q: ff clocked_on '!CLK' is not a rising edge"),
])
def test_state_that_is_not_built_names_cell_and_pin(cell, text, says):
    line = cell_line(cell, text)
    with pytest.raises(arcs.ArcError, match=rf"^{re.escape(str(LIB))}:{line}: {re.escape(says)}"):
        clock_arc(cell)


def test_kit_latch_names_cell_pin_and_what_is_not_supported():
    with pytest.raises(arcs.ArcError, match=r"sky130_fd_sc_hd__dlxtp_1 pin Q: latch is not supported, only one "
                                            r"ff group clocked on a rising edge$"):
        arcs.cell_arcs(kitlib.cell(KIT, "sky130_fd_sc_hd__dlxtp_1"))


# decks on stand-ins worked by hand

def run_states(arc, bench, states, points, tmp_path):
    found = {}
    for state in states:
        deck = char.arc_deck("ff", bench, arc, state, points)
        found[arcs.state_name(state)] = sim.run(deck, tmp_path)
    return found


def test_clock_to_q_through_a_switch_flip_flop(tmp_path):
    # Q charges through 1 kohm into its 1 pF and the load from the moment CLK crosses 0.9 V,
    # its input threshold, so the delay is R (1 pF + load) ln 2 and the 20 to 80% transition
    # R (1 pF + load) ln 4. The switch changes state at a time step, within 1% of that.
    kit_cell, arc = clock_arc("ff_switch")
    bench = stand_in(kit_cell)
    points = [(0.1e-9, 0.5e-12), (1.0e-9, 2.0e-12)]
    for name, result in run_states(arc, bench, arc.states, points, tmp_path).items():
        edge = "rise" if arc.levels[name] else "fall"
        for number, (_, load) in enumerate(points):
            total = 1e3 * (1e-12 + load)
            assert result[f"cell_{edge}_{number}"] == pytest.approx(total * math.log(2), rel=0.01)
            assert result[f"{edge}_transition_{number}"] == pytest.approx(total * math.log(4), rel=0.01)


def test_q_that_starts_at_the_wrong_level_names_the_arc(tmp_path):
    kit_cell, arc = clock_arc("ff_inverted")
    deck = char.arc_deck("ff_inverted_CLK_Q_rising_D1SCD0SCE0", stand_in(kit_cell), arc,
                         {"D": 1, "SCD": 0, "SCE": 0}, [(0.1e-9, 0.5e-12)])
    with pytest.raises(sim.SimError, match=r"^ff_inverted_CLK_Q_rising_D1SCD0SCE0: edrom stop: point 0 clock "
                                           r"rise: Q starts the measured edge at 1\.8\d* V, not beyond its lower "
                                           r"slew threshold of 3\.600000e-01 V"):
        sim.run(deck, tmp_path)


@pytest.mark.parametrize("cell, fails", [("ff_offset_19", False), ("ff_offset_21", True)])
def test_q_just_inside_and_just_past_its_slew_threshold_at_the_start(tmp_path, cell, fails):
    kit_cell, arc = clock_arc(cell)
    deck = char.arc_deck(f"{cell}_CLK_Q_rising", stand_in(kit_cell), arc, {"D": 1, "SCD": 0, "SCE": 0},
                         [(0.1e-9, 0.5e-12)])
    if fails:
        with pytest.raises(sim.SimError, match=r"Q starts the measured edge at 0\.378\d* V"):
            sim.run(deck, tmp_path)
    else:
        assert sim.run(deck, tmp_path)["cell_rise_0"] > 0


def test_clock_edge_that_q_never_follows_fails(tmp_path):
    kit_cell, arc = clock_arc("ff_stuck")
    deck = char.arc_deck("ff_stuck_CLK_Q_rising_D1SCD0SCE0", stand_in(kit_cell), arc,
                         {"D": 1, "SCD": 0, "SCE": 0}, [(0.1e-9, 0.5e-12)])
    with pytest.raises(sim.SimError, match=r"^ff_stuck_CLK_Q_rising_D1SCD0SCE0: edrom stop: point 0 clock rise: "
                                           r"cell_rise_0 failed"):
        sim.run(deck, tmp_path)


def test_clocked_deck_writes_the_other_level_first(tmp_path):
    kit_cell, arc = clock_arc("ff_switch")
    deck = char.arc_deck("ff", stand_in(kit_cell), arc, {"D": 1, "SCD": 0, "SCE": 0}, [(0.1e-9, 0.5e-12)])
    assert "vd D 0 pwl(0 0.000000e+00 1e-9 0.000000e+00)" in deck.text
    assert "vscd SCD 0 0.000000e+00" in deck.text and ".ic" not in deck.text
    waves = [line for line in deck.text.splitlines() if line.startswith("alter @vrel[pwl]")]
    assert len(waves) == 1 and len(waves[0].split("[")[2].split()) == 15


# the whole stage

@pytest.fixture(scope="module")
def flip_flop(cfg, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    originals = kitlib.area, char.make_bench
    kitlib.area = lambda path, name: 5.0
    char.make_bench = lambda config, corner, kit_cell, header, path: stand_in(kit_cell)
    try:
        return build, char.characterise(cfg, "tt", "ff_switch", NETLIST, build, workers=2)
    finally:
        kitlib.area, char.make_bench = originals


def test_stand_in_flip_flop_tables(flip_flop):
    _, result = flip_flop
    (arc,) = result["arcs"]
    assert arc["timing_type"] == "rising_edge" and arc["sense"] == "non_unate"
    # every state of the stand-in is as fast as the others, so the screen keeps them all
    assert len(arc["kept"]) == 8
    assert set(result["pins"]) == {"CLK", "D", "SCD", "SCE"}
    for row in range(len(arc["index_1"])):
        for column, load in enumerate(arc["index_2"]):
            assert arc["tables"]["cell_rise"][row][column] == pytest.approx(
                1e3 * (1e-12 + load * 1e-12) * math.log(2), rel=0.01)


def test_flip_flop_group_reads_back_and_opensta_reads_it(cfg, flip_flop, tmp_path):
    build, result = flip_flop
    group = liberty.cell_group(result, kitlib.cell(LIB, "ff_switch"), kitlib.header(LIB))
    assert 'ff ("IQ", "IQ_N") {\n            clocked_on : "CLK";\n            next_state : "(D&!SCE) | (SCD&SCE)";' \
        in group
    assert 'pin ("CLK") {\n            direction : "input";\n            clock : "true";' in group
    assert 'nextstate_type : "scan_enable";' in group
    assert 'test_cell () {' in group and 'signal_type : "test_scan_out";' in group
    cells = tmp_path / "lib" / "tt" / "cells"
    cells.mkdir(parents=True)
    (cells / "ff_switch.lib").write_text(group)
    path = liberty.write_library(cfg, "tt", ["ff_switch"], tmp_path, tmp_path / "flip_flop.lib")
    read = kitlib.cell(path, "ff_switch")
    assert read.state[0].attrs["next_state"][0] == "(D&!SCE) | (SCD&SCE)"
    assert read.test_cell.pins["SCE"] == {"direction": "input", "signal_type": "test_scan_enable"}

    (tmp_path / "top.v").write_text("module top (clk, d, scd, sce, q);\n  input clk, d, scd, sce;\n  output q;\n"
                                    "  ff_switch u1 (.CLK(clk), .D(d), .SCD(scd), .SCE(sce), .Q(q));\nendmodule\n")
    (tmp_path / "read.tcl").write_text(f"read_liberty {path}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                                       "create_clock -period 10 [get_ports clk]\n"
                                       "set_output_delay 0 -clock clk [get_ports q]\nreport_checks -digits 4\n")
    text = mapping.run("sta", ["-no_init", "-no_splash", "-exit", "read.tcl"], tmp_path / "read.log")
    assert [line for line in text.splitlines() if mapping.MESSAGE.match(line)] == []
    assert "u1/Q (ff_switch)" in text
