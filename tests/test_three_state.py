import dataclasses
import math
import re
from pathlib import Path

import pytest

from edrom import arcs, config, kitlib, liberty, mapping, sim
from edrom import characterise as char

CASES = Path(__file__).parent / "cases"
LIB = CASES / "char_three_state.lib"
NETLIST = CASES / "char_three_state.spice"


def line_of(text, path=LIB):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line)


def cell_line(cell, text):
    lines = LIB.read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if f'cell ("{cell}")' in line)
    return next(number for number, line in enumerate(lines[start:], start + 1) if text in line)


@pytest.fixture(scope="module")
def cfg():
    found = config.load()
    corner = dataclasses.replace(found.corner("tt"), liberty=LIB)
    limits = {cell: 2000 for cell in ("ts_buffer", "ts_graded", "ts_stuck")}
    return dataclasses.replace(found, corners={"tt": corner}, transients={**found.transients, "characterise": limits})


def stand_in(kit_cell):
    header = kitlib.header(LIB)
    return sim.Bench(kit_cell.name, NETLIST.resolve(), ["A", "TE_B", "VGND", "VPWR", "Z"], {"VGND": 0.0, "VPWR": 1.8},
                     1.8, 25.0, header.thresholds, header.slew_derate, None, "", kit_cell.outputs())


def bench_of(cfg, cell):
    kit_cell = kitlib.cell(LIB, cell)
    return kit_cell, stand_in(kit_cell)


def arc_of(kit_cell, kind):
    return next(arc for arc in arcs.cell_arcs(kit_cell) if arc.timing_type == kind)


# arcs

def test_arcs_of_an_output_off_while_te_b_is_high():
    found = {arc.name: arc for arc in arcs.three_state("(A)", "(TE_B)", "Z", ["A", "TE_B"])}
    assert list(found) == ["A_Z_positive", "TE_B_Z_enable", "TE_B_Z_disable"]
    assert (found["A_Z_positive"].sense, found["A_Z_positive"].states) == ("positive_unate", [{"TE_B": 0}])
    enable, disable = found["TE_B_Z_enable"], found["TE_B_Z_disable"]
    assert (enable.sense, enable.edge, disable.sense, disable.edge) == ("negative_unate", "fall",
                                                                        "positive_unate", "rise")
    assert enable.levels == disable.levels == {"A0": 0, "A1": 1}
    assert [enable.table_edge(state) for state in enable.states] == ["fall", "rise"]
    # a disable from a low output is 0 to Z, which Liberty puts in cell_rise
    assert [disable.table_edge(state) for state in disable.states] == ["rise", "fall"]
    assert disable.quantities() == ("cell_rise", "cell_fall")
    assert enable.quantities({"A": 1}) == ("cell_rise", "rise_transition")
    assert [len(group) for group in enable.groups()] == [1, 1]


def test_arcs_of_an_output_on_while_en_is_high():
    found = {arc.name: arc for arc in arcs.three_state("!(A)", "!EN", "Z", ["EN", "A"])}
    assert found["A_Z_negative"].states == [{"EN": 1}]
    assert (found["EN_Z_enable"].sense, found["EN_Z_enable"].edge) == ("positive_unate", "rise")
    assert (found["EN_Z_disable"].sense, found["EN_Z_disable"].edge) == ("negative_unate", "fall")
    assert found["EN_Z_enable"].levels == {"A0": 1, "A1": 0}


def test_garbled_three_state_names_file_and_line():
    line = cell_line("ts_garbled", "three_state")
    with pytest.raises(arcs.ArcError, match=rf"^{re.escape(str(LIB))}:{line}: ts_garbled pin Z: "
                                            r"three_state '\(TE_B &\)': unexpected '\)'$"):
        arcs.cell_arcs(kitlib.cell(LIB, "ts_garbled"))


def test_three_state_of_an_unknown_pin():
    with pytest.raises(arcs.ArcError, match="use OE, which are not inputs"):
        arcs.three_state("A", "OE", "Z", ["A", "TE_B"])


# index

def test_loads_are_the_index_of_the_power_tables():
    kit_cell = kitlib.cell(LIB, "ts_buffer")
    assert char.kit_grid(kit_cell, arc_of(kit_cell, "three_state_enable"), LIB) == ([0.1, 1.0], [0.5, 2.0])
    assert char.whole_net([0.5, 2.0], 1.000003) == [1.500003, 3.000003]


def test_power_table_of_an_unknown_template():
    line = cell_line("ts_unknown_power", 'rise_power ("power_9_9")')
    with pytest.raises(kitlib.KitError, match=rf"^{re.escape(str(LIB))}:{line}: rise_power uses no "
                                              r"power_lut_template of the library: 'power_9_9'$"):
        kitlib.cell(LIB, "ts_unknown_power")


def test_output_without_power_tables():
    kit_cell = kitlib.cell(LIB, "ts_no_power")
    line = cell_line("ts_no_power", 'pin ("Z")')
    with pytest.raises(char.CharError, match=rf"^{re.escape(str(LIB))}:{line}: ts_no_power TE_B to Z: three-state "
                                             r"output Z has no internal power table"):
        char.kit_grid(kit_cell, arc_of(kit_cell, "three_state_enable"), LIB)


def test_power_tables_with_two_load_indices():
    line = cell_line("ts_two_loads", 'index_2("0.5, 2.5")')
    first = cell_line("ts_two_loads", 'index_2("0.5, 2.0")')
    with pytest.raises(kitlib.KitError, match=rf"^{re.escape(str(LIB))}:{line}: rise_power index_2 differs "
                                              rf"from the one on line {first}$"):
        kitlib.cell(LIB, "ts_two_loads")


@pytest.mark.parametrize("index, load", [(1.0e-12, 0.0), (1.5e-12, 0.5e-12)])
def test_index_at_or_above_the_output_capacitance(index, load):
    arc = arcs.three_state("A", "TE_B", "Z", ["A", "TE_B"])[0]
    assert char.external_load("ts_buffer", arc, index, {"Z": 1.0e-12}) == pytest.approx(load, abs=1e-27)


def test_index_just_below_the_output_capacitance_stops_the_cell():
    arc = arcs.three_state("A", "TE_B", "Z", ["A", "TE_B"])[0]
    with pytest.raises(char.CharError, match=r"^ts_buffer: A_Z_positive index value 0.999999 pF is below the "
                                             r"capacitance 1 pF that the library writes for Z"):
        char.external_load("ts_buffer", arc, 0.999999e-12, {"Z": 1.0e-12})


# decks on stand-ins worked by hand

def test_output_capacitance_behind_an_off_switch(cfg, tmp_path):
    kit_cell, bench = bench_of(cfg, "ts_buffer")
    grids = [(arc, [0.1, 1.0]) for arc in arcs.cell_arcs(kit_cell)]
    decks, settings = char.output_pincap_decks(grids, kit_cell, bench, 1e-9)
    assert settings == [("Z", 1.0)]
    assert "vte_b TE_B 0 1.800000e+00" in decks[0].text
    found = sim.capacitances(bench, sim.run(decks[0], tmp_path))
    assert found["rise_capacitance"] == pytest.approx(1e-12, rel=0.01)
    assert found["fall_capacitance"] == pytest.approx(1e-12, rel=0.01)


def test_enable_deck_opens_the_pull_at_the_start_of_the_ramp(cfg):
    kit_cell, bench = bench_of(cfg, "ts_buffer")
    enable = arc_of(kit_cell, "three_state_enable")
    deck = char.arc_deck("ts", bench, enable, {"A": 1}, [(0.1e-9, 0.5e-12)])
    assert "vpreset preset 0 0.000000e+00" in deck.text
    assert f"vopen open 0 pwl(0 1 {sim.number(sim.START)} 1 {sim.number(sim.START + sim.SWITCH_TIME)} 0)" in deck.text
    assert deck.results == ["cell_rise_0", "rise_transition_0"] and deck.transients == 1
    deck = char.arc_deck("ts", bench, enable, {"A": 0}, [(0.1e-9, 0.5e-12)])
    assert "vpreset preset 0 1.800000e+00" in deck.text and deck.results == ["cell_fall_0", "fall_transition_0"]


@pytest.fixture(scope="module")
def buffer(cfg, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    originals = kitlib.area, char.make_bench
    kitlib.area = lambda path, name: 5.0
    char.make_bench = lambda config, corner, kit_cell, header, path: stand_in(kit_cell)
    try:
        return build, char.characterise(cfg, "tt", "ts_buffer", NETLIST, build, workers=2)
    finally:
        kitlib.area, char.make_bench = originals


def test_enable_through_an_rc_behind_an_ideal_switch(buffer):
    # The switch closes as TE_B falls through 0.9 V, its input threshold, and Z charges from
    # the other rail through 1 kohm into its own 1 pF and the load. The load is the index
    # value less the 1 pF that the library writes for Z, so each delay is R times the index
    # value times ln 2, and each 20 to 80% transition R times it times ln 4. The switch changes
    # state at a time step, which puts the delays within 1% of that.
    _, result = buffer
    written = result["pins"]["Z"]["capacitance"]
    assert written == pytest.approx(1e-12, rel=0.01)
    arc = next(entry for entry in result["arcs"] if entry["timing_type"] == "three_state_enable")
    assert arc["kit_index_2"] == [char.rounded(load + written / 1e-12) for load in (0.5, 2.0)]
    for row in range(len(arc["index_1"])):
        for column, index in enumerate(arc["index_2"]):
            total = index * 1e-12 - written + 1e-12
            for edge in ("rise", "fall"):
                assert arc["tables"][f"cell_{edge}"][row][column] == pytest.approx(1e3 * total * math.log(2), rel=0.01)
                assert arc["tables"][f"{edge}_transition"][row][column] == pytest.approx(
                    1e3 * total * math.log(4), rel=2e-3)


def test_stand_in_tables_and_pins(buffer):
    _, result = buffer
    kinds = [entry["timing_type"] for entry in result["arcs"]]
    assert kinds == ["combinational", "three_state_enable", "three_state_disable"]
    disable = result["arcs"][2]
    assert set(disable["tables"]) == {"cell_rise", "cell_fall"}
    assert all(len(set(row)) == 1 for table in disable["tables"].values() for row in table)
    assert result["max_capacitance"]["Z"] == result["arcs"][0]["index_2"][-1]
    assert set(result["pins"]) == {"A", "TE_B", "Z"}
    # the ideal switch turns the driver off within one time step, so its disable delays are
    # the step's noise, and the check at the centre keeps the tables from being written
    assert result["over_bound"].startswith("ts_buffer: the tables miss by more than the bound: TE_B_Z_disable ")


def test_disable_through_a_driver_that_fades_with_te_b(cfg, tmp_path):
    # The driver's conductance falls linearly as TE_B rises from 0.45 to 1.35 V, so its current
    # into the held Z is 10% of its enabled value at 1.26 V, 0.2 of the ramp after TE_B crosses
    # 0.9 V. A ramp of slew s runs its full swing in s / 0.6 at 20 to 80% thresholds.
    kit_cell, bench = bench_of(cfg, "ts_graded")
    disable = arc_of(kit_cell, "three_state_disable")
    for state, table in (({"A": 0}, "cell_rise"), ({"A": 1}, "cell_fall")):
        deck = char.arc_deck("graded", bench, disable, state, [(0.1e-9, 1e-12), (1.0e-9, 1e-12)])
        result = sim.run(deck, tmp_path)
        values = [char.arc_values(disable, state, result, number, 1.0) for number in (0, 1)]
        assert [list(value) for value in values] == [[table], [table]]
        assert values[0][table] == pytest.approx(0.2 * 0.1e-9 / 0.6, rel=1e-3)
        assert values[1][table] == pytest.approx(0.2 * 1.0e-9 / 0.6, rel=1e-3)


@pytest.mark.parametrize("cell, fails", [("ts_floor_09", False), ("ts_floor_11", True)])
def test_driver_current_just_past_and_just_short_of_a_tenth(cfg, tmp_path, cell, fails):
    kit_cell, bench = bench_of(cfg, cell)
    disable = arc_of(kit_cell, "three_state_disable")
    deck = char.arc_deck(f"{cell}_TE_B_Z_disable", bench, disable, {"A": 1}, [(0.1e-9, 1e-12)])
    if fails:
        with pytest.raises(sim.SimError, match=rf"^{cell}_TE_B_Z_disable: edrom stop: point 0 input rise: "
                                               r"cell_fall_0 failed"):
            sim.run(deck, tmp_path)
    else:
        assert sim.run(deck, tmp_path)["cell_fall_0"] == pytest.approx(0.2 * 0.1e-9 / 0.6, rel=1e-3)


def test_disable_whose_current_never_falls_names_the_arc(cfg, tmp_path):
    kit_cell, bench = bench_of(cfg, "ts_stuck")
    disable = arc_of(kit_cell, "three_state_disable")
    plan = char.Plan(disable, [0.1, 1.0], [1.5, 3.0], disable.states, kit_cell.name, NETLIST)
    runner = char.Runner(kit_cell.name, "tt", bench, kitlib.header(LIB), 1, tmp_path)
    runner.offsets = {"Z": 1e-12}
    with pytest.raises(char.CharError, match=r"ts_stuck_TE_B_Z_disable_A0_grid0: edrom stop: point 0 input rise: "
                                             r"cell_rise_0 failed"):
        runner.arcs([(plan, {"A": 0}, [(0.1, 1.5)])], "grid")


# Liberty

def written_group(buffer):
    _, result = buffer
    return liberty.cell_group(result, kitlib.cell(LIB, "ts_buffer"), kitlib.header(LIB))


def test_group_of_a_three_state_output(buffer):
    group = written_group(buffer)
    z = group[group.index('pin ("Z")'):]
    assert 'three_state : "(TE_B)";' in z
    assert re.search(r"\n {12}capacitance : 1\.00\d*;", z) or re.search(r"\n {12}capacitance : 0\.99\d*;", z)
    disable = z[z.index('timing_type : "three_state_disable"'):]
    for kind in ("rise_transition", "fall_transition"):
        assert f'{kind} ("scalar") {{\n                    values("0");' in disable
    assert liberty.templates_of("ts_buffer.lib", group)


def test_enable_without_a_transition_table_is_refused(buffer):
    _, result = buffer
    arcs_out = [dict(entry) for entry in result["arcs"]]
    arcs_out[1]["tables"] = {key: value for key, value in arcs_out[1]["tables"].items() if key != "rise_transition"}
    with pytest.raises(liberty.LibertyError, match="^ts_buffer: TE_B_Z_enable has no rise_transition table$"):
        liberty.cell_group({**result, "arcs": arcs_out}, kitlib.cell(LIB, "ts_buffer"), kitlib.header(LIB))


def test_three_state_output_without_capacitance_is_refused(buffer):
    _, result = buffer
    pins = {key: value for key, value in result["pins"].items() if key != "Z"}
    with pytest.raises(liberty.LibertyError, match="^ts_buffer: no capacitance for output Z$"):
        liberty.cell_group({**result, "pins": pins}, kitlib.cell(LIB, "ts_buffer"), kitlib.header(LIB))


# OpenSTA

# report_net prints seven decimals of the library's unit
PRINTED = 5.1e-8
STA_SCRIPT = """read_liberty {liberty}
read_verilog {netlist}
link_design top
set_load 0 [get_ports z]
report_net -digits 7 z
"""


def opensta_net(tmp_path, path, cell):
    (tmp_path / "top.v").write_text(f"module top (a, te_b, z);\n  input a, te_b;\n  output z;\n"
                                    f"  {cell} u1 (.A(a), .TE_B(te_b), .Z(z));\nendmodule\n")
    script = tmp_path / "net.tcl"
    script.write_text(STA_SCRIPT.format(liberty=Path(path).resolve(), netlist=tmp_path / "top.v"))
    text = mapping.run("sta", ["-no_init", "-no_splash", "-exit", script.name], tmp_path / "net.log")
    messages = [line for line in text.splitlines() if mapping.MESSAGE.match(line)]
    # a pin whose rise and fall capacitances differ is given as the range between them
    found = re.search(r"^\s*Pin capacitance:\s*([0-9.e+]+)(?:-([0-9.e+]+))?$", text, re.M)
    assert found, f"no pin capacitance in {tmp_path / 'net.log'}"
    return messages, sorted(float(value) for value in found.groups() if value)


def written_capacitance(path, cell, pin):
    group = Path(path).read_text()
    group = group[group.index(f'cell ("{cell}")'):]
    group = group[group.index(f'pin ("{pin}")'):]
    values = [float(re.search(rf"\n\s*{key} : (\S+);", group).group(1)) for key in ("rise_capacitance",
                                                                                     "fall_capacitance")]
    return sorted(set(values))


def test_opensta_adds_the_written_capacitance_of_z(cfg, buffer, tmp_path):
    cells = tmp_path / "lib" / "tt" / "cells"
    cells.mkdir(parents=True)
    (cells / "ts_buffer.lib").write_text(written_group(buffer))
    path = liberty.write_library(cfg, "tt", ["ts_buffer"], tmp_path, tmp_path / "three_state.lib")
    messages, capacitance = opensta_net(tmp_path, path, "ts_buffer")
    assert messages == []
    assert capacitance == pytest.approx(written_capacitance(path, "ts_buffer", "Z"), rel=0, abs=PRINTED)
    assert len(capacitance) == 2


def test_opensta_reads_an_ebufn_4_library(tmp_path):
    path = CASES / "liberty_ebufn_4.lib"
    messages, capacitance = opensta_net(tmp_path, path, "sky130_fd_sc_hd__ebufn_4")
    assert messages == []
    assert capacitance == pytest.approx(written_capacitance(path, "sky130_fd_sc_hd__ebufn_4", "Z"), rel=0,
                                        abs=PRINTED)
