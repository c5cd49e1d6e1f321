import re
from pathlib import Path

import pytest

from edrom import config, kitlib

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "char_small.lib"
HEADER = CASES / "kitlib_header.lib"
EDGE = CASES / "kitlib_edge.lib"
BUF = "sky130_fd_sc_hd__buf_8"


@pytest.fixture(scope="module")
def kit():
    cfg = config.load()
    return cfg.corner("tt").liberty, cfg.kit.lef


def test_kit_header(kit):
    header = kitlib.header(kit[0])
    assert header.units["time"].scale == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert header.units["capacitance"].scale == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.units["voltage"].scale == 1.0
    assert header.units["current"].scale == pytest.approx(1e-3, rel=1e-9, abs=0)
    assert header.units["power"].scale == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert header.units["resistance"].scale == pytest.approx(1e3, rel=1e-9, abs=0)
    assert header.thresholds == {"input_rise": 0.5, "output_rise": 0.5, "slew_lower_rise": 0.2,
                                 "slew_upper_rise": 0.8, "input_fall": 0.5, "output_fall": 0.5,
                                 "slew_lower_fall": 0.2, "slew_upper_fall": 0.8}
    assert header.slew_derate == 1.0
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.8, 25.0, 1.0)
    assert header.default_operating_conditions == "tt_025C_1v80"
    assert header.operating_conditions["tt_025C_1v80"]["voltage"] == 1.8
    assert header.voltage_map["VPWR"] == 1.8 and header.voltage_map["VGND"] == 0.0


def test_kit_buf_8(kit):
    cell = kitlib.cell(kit[0], BUF)
    assert cell.inputs() == ["A"] and cell.outputs() == ["X"]
    assert cell.pins["X"].function == "(A)"
    timing = cell.pins["X"].timing[0]
    assert (timing.related_pin, timing.timing_sense, timing.timing_type) == ("A", "positive_unate", "combinational")
    table = timing.tables["cell_rise"]
    assert table.index_1 == [0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5.0]
    assert table.index_2 == [0.0005, 0.00232079, 0.0107722, 0.05, 0.232079, 1.07722, 5.0]
    assert not hasattr(table, "values")
    assert [pg.name for pg in cell.pg_pins] == ["VGND", "VNB", "VPB", "VPWR"]


def test_no_table_value_is_kept(kit):
    def walk(group):
        assert "values" not in group.lists, f"{group.kind} line {group.line}"
        for child in group.groups:
            walk(child)

    walk(kitlib.library(kit[0], (BUF,)))
    assert kitlib.header(kit[0]).driver_waveform == "ramp"


def test_kit_fmax_and_area(kit):
    # 0.5 / (0.01 ns * 1.0 * 0.8 / 0.6)
    assert kitlib.fmax(kit[0], BUF) == pytest.approx(37.5e9, rel=1e-12, abs=0)
    assert kitlib.area(kit[1], BUF) == pytest.approx(5.52 * 2.72, rel=1e-9, abs=0)


def test_small_library():
    header = kitlib.header(SMALL)
    assert header.slew_derate == 0.5
    assert header.slew_fraction("rise") == pytest.approx(0.8, rel=1e-9, abs=0)
    assert header.slew_fraction("fall") == pytest.approx(0.6, rel=1e-9, abs=0)
    cell = kitlib.cell(SMALL, "small_inv")
    tables = cell.pins["Y"].timing[0].tables
    assert tables["cell_fall"].index_1 == [0.05, 0.5]
    assert tables["cell_fall"].index_2 == [0.001, 0.01, 0.1]
    assert tables["cell_rise"].index_1 == [0.02, 0.2]
    assert header.driver_waveform == "ramp"


def test_small_tie_has_no_timing_sense():
    lines = SMALL.read_text().splitlines()
    timing = lines.index("            timing () {", lines.index('    cell ("small_tie") {')) + 1
    with pytest.raises(kitlib.KitError, match=re.escape(f"{SMALL}:{timing}: combinational timing of pin Y from Y "
                                                        "has no timing_sense")):
        kitlib.cell(SMALL, "small_tie")


def test_kit_fmax_skips_scalar_tables(kit):
    # ebufn_4's disable transitions are scalar tables with no index
    assert kitlib.fmax(kit[0], "sky130_fd_sc_hd__ebufn_4") == pytest.approx(37.5e9, rel=1e-12, abs=0)


@pytest.mark.parametrize("name", ["a2111oi_2", "mux4_1", "fa_1", "ebufn_4", "sdfxtp_1", "buf_8"])
def test_kit_sample_cells_read(kit, name):
    cell = kitlib.cell(kit[0], f"sky130_fd_sc_hd__{name}")
    arcs = [timing for pin in cell.pins.values() for timing in pin.timing]
    assert arcs
    for timing in arcs:
        if timing.timing_type in ("setup_rising", "hold_rising", "min_pulse_width"):
            assert timing.timing_sense == ""
        else:
            assert timing.timing_sense in kitlib.SENSES


def test_small_fmax_takes_the_faster_edge():
    # smallest slew 0.02 ns, derate 0.5: rise 10-90 gives 0.02 * 0.5 * 0.8 / 0.8 = 0.01 ns,
    # fall 20-80 gives 0.0133 ns
    assert kitlib.fastest_edge(SMALL, "small_inv") == pytest.approx(1e-11, rel=1e-9, abs=0)
    assert kitlib.fmax(SMALL, "small_inv") == pytest.approx(50e9, rel=1e-9, abs=0)


def test_missing_file():
    with pytest.raises(kitlib.KitError, match="nothere.lib"):
        kitlib.header(CASES / "nothere.lib")


@pytest.fixture
def garbled(tmp_path):
    lines = SMALL.read_text().splitlines()
    number = lines.index('                    index_1("0.02, 0.2");')
    lines[number] = '                    index_1 "0.02, 0.2";'
    path = tmp_path / "garbled.lib"
    path.write_text("\n".join(lines) + "\n")
    return path, number + 1


def test_garbled_line(garbled):
    path, line = garbled
    with pytest.raises(kitlib.KitError, match=rf"garbled\.lib:{line}: cannot parse"):
        kitlib.cell(path, "small_inv")


def test_garbled_line_in_a_skipped_cell(garbled):
    path, line = garbled
    with pytest.raises(kitlib.KitError, match=rf"garbled\.lib:{line}:"):
        kitlib.header(path)


def test_unclosed_library(tmp_path):
    lines = SMALL.read_text().splitlines()
    path = tmp_path / "unclosed.lib"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(kitlib.KitError, match=rf"unclosed\.lib:{len(lines) - 1}: file ends inside a group"):
        kitlib.header(path)


def test_cell_not_in_kit(kit):
    with pytest.raises(kitlib.KitError, match=r"sky130_fd_sc_hd__tt_025C_1v80\.lib:\d+: .*no cell nokit_buf_1"):
        kitlib.cell(kit[0], "nokit_buf_1")


def test_missing_header_field(tmp_path):
    text = SMALL.read_text().replace('    slew_derate_from_library : 0.5000000000;\n', "")
    path = tmp_path / "noderate.lib"
    path.write_text(text)
    with pytest.raises(kitlib.KitError, match=r"noderate\.lib:1: library has no slew_derate_from_library"):
        kitlib.header(path)


def test_lef_errors():
    lef = CASES / "char_small.lef"
    assert kitlib.area(lef, "small_inv") == pytest.approx(1.38 * 2.72, rel=1e-9, abs=0)
    with pytest.raises(kitlib.KitError, match=r"char_small\.lef:8: macro small_nosize has no SIZE"):
        kitlib.area(lef, "small_nosize")
    with pytest.raises(kitlib.KitError, match=r"char_small\.lef:11: cannot read SIZE"):
        kitlib.area(lef, "small_bad")
    with pytest.raises(kitlib.KitError, match=r"char_small\.lef:13: no macro nokit_inv"):
        kitlib.area(lef, "nokit_inv")
    with pytest.raises(kitlib.KitError, match="nothere.lef"):
        kitlib.area(CASES / "nothere.lef", "small_inv")


# variants of the small cases

def variant(tmp_path, base, edits):
    """Copy of base in which every line that starts with a key of edits is replaced by its
    value (several lines when it holds newlines, none when it is None). Gives the path and
    the number of the first new line of each edit."""
    lines = base.read_text().splitlines()
    out = []
    landed = {}
    for line in lines:
        keys = [key for key in edits if line.strip().startswith(key)]
        assert len(keys) <= 1 and not set(keys) & set(landed), f"{line!r} matches {keys}"
        if not keys:
            out.append(line)
            continue
        landed[keys[0]] = len(out) + 1
        new = edits[keys[0]]
        if new is not None:
            indent = line[: len(line) - len(line.lstrip())]
            out += [indent + part for part in new.split("\n")]
    assert set(landed) == set(edits), f"not in {base.name}: {set(edits) - set(landed)}"
    path = tmp_path / base.name
    path.write_text("\n".join(out) + "\n")
    return path, [landed[key] for key in edits]


def number(base, start):
    found = [line for line, text in enumerate(base.read_text().splitlines(), 1) if text.strip().startswith(start)]
    assert len(found) == 1, f"{start!r} is on {len(found)} lines of {base.name}"
    return found[0]


def fails(path, line, text, read=kitlib.header, *args):
    with pytest.raises(kitlib.KitError, match=re.escape(f"{path}:{line}: ") + text):
        read(path, *args)


THRESHOLDS = [f"{kind}_{edge}" for kind in ("input_threshold_pct", "output_threshold_pct",
                                            "slew_lower_threshold_pct", "slew_upper_threshold_pct")
              for edge in ("rise", "fall")]


def test_header_limits_are_inside():
    header = kitlib.header(HEADER)
    assert header.thresholds == {"input_rise": 0.0, "input_fall": 1.0, "output_rise": 1.0, "output_fall": 0.0,
                                 "slew_lower_rise": 0.0, "slew_upper_rise": 1.0,
                                 "slew_lower_fall": 0.499, "slew_upper_fall": 0.5}
    assert header.slew_fraction("fall") == pytest.approx(0.001, rel=1e-9, abs=0)
    assert header.slew_derate == 1.0
    assert header.driver_waveform == "ramp"
    assert {key: unit.scale for key, unit in header.units.items()} == pytest.approx(
        {"time": 1e-12, "voltage": 1e-3, "current": 1e-6, "power": 1e-12, "resistance": 1.0,
         "capacitance": 1e-15}, rel=1e-9, abs=0)
    cell = kitlib.cell(HEADER, "header_latch")
    setup, = cell.pins["D"].timing
    assert (setup.timing_type, setup.timing_sense) == ("setup_falling", "")
    data, gate = cell.pins["Q"].timing
    assert (data.timing_type, data.timing_sense) == ("combinational", "positive_unate")
    assert (gate.timing_type, gate.timing_sense) == ("falling_edge", "non_unate")
    assert data.tables["cell_rise"].index_1 == [20, 20.001]
    assert data.tables["cell_fall"].index_1 == [10, 10.001]


@pytest.mark.parametrize("value", ["100.5", "-0.5"])
@pytest.mark.parametrize("name", THRESHOLDS)
def test_threshold_outside_percent(tmp_path, name, value):
    path, (line,) = variant(tmp_path, HEADER, {f"{name} :": f"{name} : {value};"})
    fails(path, line, f"{name} is not a percentage: {value}")


@pytest.mark.parametrize("edits, edge", [
    ({"slew_lower_threshold_pct_fall": "slew_lower_threshold_pct_fall : 50;"}, "fall"),
    ({"slew_lower_threshold_pct_fall": "slew_lower_threshold_pct_fall : 50.1;"}, "fall"),
    ({"slew_upper_threshold_pct_rise": "slew_upper_threshold_pct_rise : 0;"}, "rise"),
])
def test_slew_thresholds_out_of_order(tmp_path, edits, edge):
    path, _ = variant(tmp_path, HEADER, edits)
    line = number(HEADER, f"slew_lower_threshold_pct_{edge}")
    fails(path, line, f"slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")


@pytest.mark.parametrize("value, error", [("0", "outside"), ("-0.5", "outside"), ("1.001", "outside"),
                                          ("nan", "not a number"), ("inf", "not a number")])
def test_slew_derate_outside(tmp_path, value, error):
    path, (line,) = variant(tmp_path, HEADER, {"slew_derate": f"slew_derate_from_library : {value};"})
    fails(path, line, f"slew_derate_from_library is {error}")


def test_small_slew_derate_is_read(tmp_path):
    path, _ = variant(tmp_path, HEADER, {"slew_derate": "slew_derate_from_library : 0.001;"})
    assert kitlib.header(path).slew_derate == 0.001


@pytest.mark.parametrize("edit, error", [
    ('time_unit : "1xs";', "unknown prefix in unit '1xs'"),
    ('time_unit : "1mV";', "unit '1mV' is not in s"),
    ('time_unit : "ns";', "cannot read unit 'ns'"),
    ('time_unit : "0ns";', "unit '0ns' is not a positive number"),
    ('time_unit : "1..0ns";', r"unit '1\.\.0ns' is not a positive number"),
    ('time_unit : "ens";', "unit 'ens' is not a positive number"),
    ('voltage_unit : "1kA";', "unit '1kA' is not in v"),
    ('pulling_resistance_unit : "1kohms";', "unit '1kohms' is not in ohm"),
    ('capacitive_load_unit(1, "pa");', "unit '1pa' is not in f"),
    ('capacitive_load_unit(0, "ff");', "capacitive_load_unit is not a positive number: 0"),
    ('capacitive_load_unit(1);', "capacitive_load_unit needs a value and a unit"),
])
def test_unknown_unit(tmp_path, edit, error):
    key = edit.split(" ")[0].split("(")[0]
    path, (line,) = variant(tmp_path, HEADER, {key: edit})
    fails(path, line, error)


def test_missing_capacitive_load_unit(tmp_path):
    path, _ = variant(tmp_path, HEADER, {"capacitive_load_unit": None})
    fails(path, number(HEADER, "library"), "library has no capacitive_load_unit")


@pytest.mark.parametrize("key, again, error", [
    ("capacitive_load_unit", 'capacitive_load_unit(1, "pf");', "capacitive_load_unit given again, first on line"),
    ("time_unit", 'time_unit : "1ps";', "time_unit given again, first on line"),
    ("temperature : 25.0", 'temperature : 25.0;', "temperature given again, first on line"),
    ("voltage_map(\"VGND\"", 'voltage_map("VPWR", 1.8);', "voltage_map for VPWR given again"),
])
def test_repeated_header_field(tmp_path, key, again, error):
    original = next(line.strip() for line in HEADER.read_text().splitlines() if line.strip().startswith(key))
    path, (line,) = variant(tmp_path, HEADER, {key: f"{original}\n{again}"})
    if "first on line" in error:
        error += f" {number(HEADER, key)}"
    fails(path, line + 1, error)


def test_repeated_operating_conditions(tmp_path):
    group = '\n'.join(['operating_conditions ("typical") {', "    voltage : 1.8;", "    process : 1.0;",
                        "    temperature : 25.0;", "}", 'voltage_map("VPWR", 1.8);'])
    path, (line,) = variant(tmp_path, HEADER, {'voltage_map("VPWR"': group})
    fails(path, line, "operating_conditions typical given again")


@pytest.mark.parametrize("text, error", [
    ('voltage_map("VGND", nan);', "voltage_map for VGND is not a number"),
    ('voltage_map("VGND", zero);', r"cannot read voltage_map\("),
    ('voltage_map("VGND");', r"cannot read voltage_map\("),
])
def test_voltage_map_garbled(tmp_path, text, error):
    path, (line,) = variant(tmp_path, HEADER, {'voltage_map("VGND"': text})
    fails(path, line, error)


def test_operating_conditions_without_name(tmp_path):
    path, (line,) = variant(tmp_path, HEADER, {'operating_conditions ("typical")': "operating_conditions () {"})
    fails(path, line, "operating_conditions needs one name")


@pytest.mark.parametrize("key, text, error", [
    ('lu_table_template ("check")', 'lu_table_template ("check", "other") {', "lu_table_template needs one name"),
    ('lu_table_template ("waveform")', 'lu_table_template ("delay") {', "lu_table_template delay given again"),
])
def test_template_names(tmp_path, key, text, error):
    path, (line,) = variant(tmp_path, HEADER, {key: text})
    fails(path, line, error, kitlib.cell, "header_latch")


def driver_waveform(name):
    named = [f'    driver_waveform_name : "{name}";'] if name else []
    return "\n".join(['normalized_driver_waveform ("waveform") {', *named, '    values("0, 12.5", "0, 25");',
                      "}", 'cell ("header_latch") {'])


@pytest.mark.parametrize("name, error", [
    ("ramp", "driver waveform ramp given again, first on line"),
    ("ramp_slow", "a second driver waveform ramp_slow, after ramp"),
    ("", "normalized_driver_waveform has no driver_waveform_name"),
])
def test_second_driver_waveform(tmp_path, name, error):
    path, (line,) = variant(tmp_path, HEADER, {'cell ("header_latch")': driver_waveform(name)})
    if "first on line" in error:
        error += f" {number(HEADER, 'normalized_driver_waveform')}"
    fails(path, line, error)


def test_unnamed_driver_waveform(tmp_path):
    path, (line,) = variant(tmp_path, HEADER, {"driver_waveform_name": None})
    # the group opens on the line above its name
    fails(path, line - 1, "normalized_driver_waveform has no driver_waveform_name")


@pytest.mark.parametrize("key, text", [
    ('index_1("10, 10.001")', 'index_1("10, 10");'),
    ('index_1("10, 10.001")', 'index_1("10, 9.999");'),
    ('index_2("1, 2, 4")', 'index_2("1, 2, 2");'),
    ('index_2("1, 2, 4")', 'index_2("1, 2, 1");'),
    ('index_1("20, 20.001")', 'index_1("20, 20");'),
    ('index_1("20, 20.001")', 'index_1("20, 19.999");'),
])
def test_index_not_increasing(tmp_path, key, text):
    path, (line,) = variant(tmp_path, HEADER, {key: text})
    fails(path, line, "(lu_table_template|cell_rise) index_[12] is not increasing", kitlib.cell, "header_latch")


@pytest.mark.parametrize("text", ['index_1("");', 'index_1("20, nan");', 'index_1("20, inf");',
                                  'index_1("20, 2o");'])
def test_index_not_numbers(tmp_path, text):
    path, (line,) = variant(tmp_path, HEADER, {'index_1("20, 20.001")': text})
    fails(path, line, "not a list of numbers", kitlib.cell, "header_latch")


def test_index_given_twice(tmp_path):
    twice = 'index_1("20, 20.001");\nindex_1("30, 40");'
    path, (line,) = variant(tmp_path, HEADER, {'index_1("20, 20.001")': twice})
    fails(path, line + 1, f"index_1 given again, first on line {line}", kitlib.cell, "header_latch")


def test_template_variables_swapped(tmp_path):
    template = "\n".join(['lu_table_template ("load") {', '    variable_1 : "total_output_net_capacitance";',
                          '    variable_2 : "input_net_transition";', '    index_1("1, 2");', "}",
                          'cell ("header_latch") {'])
    path, (line, table) = variant(tmp_path, HEADER, {'cell ("header_latch")': template,
                                                     'cell_fall ("delay")': 'cell_fall ("load") {'})
    fails(path, line, f"cell_fall on line {table} needs input_net_transition and total_output_net_capacitance "
          "as variables, template load has total_output_net_capacitance, input_net_transition",
          kitlib.cell, "header_latch")


def test_template_unknown(tmp_path):
    path, (line,) = variant(tmp_path, HEADER, {'cell_fall ("delay")': 'cell_fall ("del_1_7_7") {'})
    fails(path, line, "cell_fall uses no lu_table_template of the library: 'del_1_7_7'", kitlib.cell,
          "header_latch")


def test_template_without_variable(tmp_path):
    path, _ = variant(tmp_path, HEADER, {'variable_1 : "related_pin_transition"': None})
    fails(path, number(HEADER, 'lu_table_template ("check")'), "lu_table_template has no variable_1", kitlib.cell,
          "header_latch")


def test_table_given_twice(tmp_path):
    path, (line,) = variant(tmp_path, HEADER, {'cell_fall ("delay")': 'cell_rise ("delay") {'})
    fails(path, line, "cell_rise given again in one timing group", kitlib.cell, "header_latch")


@pytest.mark.parametrize("kind", ["combinational", "three_state_enable", "rising_edge", "falling_edge", None])
def test_timing_without_sense(tmp_path, kind):
    edits = {'timing_sense : "non_unate"': None}
    if kind is None:
        edits['timing_type : "falling_edge"'] = None
    else:
        edits['timing_type : "falling_edge"'] = f'timing_type : "{kind}";'
    path, _ = variant(tmp_path, HEADER, edits)
    # the timing group opens two lines above its sense
    timing = number(HEADER, 'timing_sense : "non_unate"') - 2
    fails(path, timing, f"{kind or 'combinational'} timing of pin Q from G has no timing_sense", kitlib.cell,
          "header_latch")


@pytest.mark.parametrize("kind", ["setup_rising", "hold_falling", "recovery_rising", "removal_falling",
                                  "min_pulse_width", "minimum_period"])
def test_constraint_without_sense(tmp_path, kind):
    path, _ = variant(tmp_path, HEADER, {'timing_type : "setup_falling"': f'timing_type : "{kind}";'})
    setup, = kitlib.cell(path, "header_latch").pins["D"].timing
    assert (setup.timing_type, setup.timing_sense) == (kind, "")


@pytest.mark.parametrize("key, text, error", [
    ('timing_sense : "non_unate"', 'timing_sense : "positive";', "unknown timing_sense positive"),
    ('timing_type : "falling_edge"', 'timing_type : "falling";', "unknown timing_type falling"),
    ('timing_type : "falling_edge"', 'timing_type : "falling_edge";\ntiming_type : "rising_edge";',
     "timing_type given again"),
])
def test_timing_garbled(tmp_path, key, text, error):
    path, (line,) = variant(tmp_path, HEADER, {key: text})
    fails(path, line + text.count("\n"), error, kitlib.cell, "header_latch")


def test_cell_without_pins(tmp_path):
    # a pg_pin is no pin
    empty = "\n".join(['cell ("header_empty") {', "    area : 1.0;", '    pg_pin ("VGND") {',
                       '        pg_type : "primary_ground";', "    }", "}", 'cell ("header_latch") {'])
    path, (line,) = variant(tmp_path, HEADER, {'cell ("header_latch")': empty})
    fails(path, line, "cell header_empty has no pins$", kitlib.cell, "header_empty")
    assert kitlib.cell(path, "header_latch").pins


# least edge and least slew

def test_edge_hand_figure():
    # least slew 40 ps on the template, derate 0.6, rise 10-90 (0.8), fall 30-70 (0.4):
    # rise 40 * 0.6 * 0.8 / 0.8 = 24 ps, fall 48 ps, so f_max = 0.5 / 24 ps
    assert kitlib.fastest_edge(EDGE, "edge_nand2") == pytest.approx(24e-12, rel=1e-12, abs=0)
    assert kitlib.fmax(EDGE, "edge_nand2") == pytest.approx(20.833333e9, rel=1e-7, abs=0)


SLEWS = {"first": 'index_1("41, 400")', "template": 'index_1("40, 400")', "last": 'index_1("42, 400")'}


@pytest.mark.parametrize("place", SLEWS)
def test_least_slew_anywhere(tmp_path, place):
    path, _ = variant(tmp_path, EDGE, {SLEWS[place]: 'index_1("25, 400");'})
    # 25 * 0.6 * 0.8 / 0.8 = 15 ps on the rise edge
    assert kitlib.fastest_edge(path, "edge_nand2") == pytest.approx(15e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("rise, fall", [((10, 90), (30, 70)), ((30, 70), (10, 90))])
def test_least_edge_either_way(tmp_path, rise, fall):
    edits = {f"slew_{level}_threshold_pct_{edge}": f"slew_{level}_threshold_pct_{edge} : {value};"
             for edge, pair in (("rise", rise), ("fall", fall)) for level, value in zip(("lower", "upper"), pair)}
    path, _ = variant(tmp_path, EDGE, edits)
    head = kitlib.header(path)
    assert head.slew_fraction("rise") != head.slew_fraction("fall")
    assert kitlib.fastest_edge(path, "edge_nand2") == pytest.approx(24e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("place", SLEWS)
def test_zero_slew(tmp_path, place):
    path, (line,) = variant(tmp_path, EDGE, {SLEWS[place]: 'index_1("0, 400");'})
    fails(path, line, "the least input slew of cell edge_nand2 is 0, not positive", kitlib.fastest_edge,
          "edge_nand2")


def test_small_slew_is_read(tmp_path):
    path, _ = variant(tmp_path, EDGE, {SLEWS["last"]: 'index_1("0.001, 400");'})
    assert kitlib.fastest_edge(path, "edge_nand2") == pytest.approx(0.6e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("tail, fails", [("\n/* comment */\n\n", False), ("\nlibrary (other) {\n}\n", True),
                                         ("}\n", True)])
def test_text_after_the_library_group(tmp_path, tail, fails):
    path = tmp_path / "tail.lib"
    text = HEADER.read_text()
    path.write_text(text + tail)
    closing = len(text.splitlines())
    if not fails:
        assert kitlib.parse(path, set()).end == closing
        return
    with pytest.raises(kitlib.KitError, match=re.escape(f"{path}:") + r"\d+: text after the library group, "
                                       f"which closed on line {closing}"):
        kitlib.parse(path, set())
