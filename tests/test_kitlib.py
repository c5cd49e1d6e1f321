from pathlib import Path

import pytest

from edrom import config, kitlib

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "char_small.lib"
BUF = "sky130_fd_sc_hd__buf_8"


@pytest.fixture(scope="module")
def kit():
    cfg = config.load()
    return cfg.corner("tt").liberty, cfg.kit.lef


def test_kit_header(kit):
    header = kitlib.header(kit[0])
    assert header.units["time"].scale == pytest.approx(1e-9)
    assert header.units["capacitance"].scale == pytest.approx(1e-12)
    assert header.units["voltage"].scale == 1.0
    assert header.units["current"].scale == pytest.approx(1e-3)
    assert header.units["power"].scale == pytest.approx(1e-9)
    assert header.units["resistance"].scale == pytest.approx(1e3)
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
    assert kitlib.fmax(kit[0], BUF) == pytest.approx(37.5e9, rel=1e-12)
    assert kitlib.area(kit[1], BUF) == pytest.approx(5.52 * 2.72)


def test_small_library():
    header = kitlib.header(SMALL)
    assert header.slew_derate == 0.5
    assert header.slew_fraction("rise") == pytest.approx(0.8)
    assert header.slew_fraction("fall") == pytest.approx(0.6)
    cell = kitlib.cell(SMALL, "small_inv")
    tables = cell.pins["Y"].timing[0].tables
    assert tables["cell_fall"].index_1 == [0.05, 0.5]
    assert tables["cell_fall"].index_2 == [0.001, 0.01, 0.1]
    assert tables["cell_rise"].index_1 == [0.02, 0.2]
    tie = kitlib.cell(SMALL, "small_tie")
    assert tie.pins["Y"].timing[0].tables["rise_transition"].index_1 == []


def test_kit_fmax_skips_scalar_tables(kit):
    # ebufn_4's disable transitions are scalar tables with no index
    assert kitlib.fmax(kit[0], "sky130_fd_sc_hd__ebufn_4") == pytest.approx(37.5e9, rel=1e-12)


def test_small_fmax_takes_the_faster_edge():
    # smallest slew 0.02 ns, derate 0.5: rise 10-90 gives 0.02 * 0.5 * 0.8 / 0.8 = 0.01 ns,
    # fall 20-80 gives 0.0133 ns
    assert kitlib.fastest_edge(SMALL, "small_inv") == pytest.approx(1e-11)
    assert kitlib.fmax(SMALL, "small_inv") == pytest.approx(50e9)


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
    assert kitlib.area(lef, "small_inv") == pytest.approx(1.38 * 2.72)
    with pytest.raises(kitlib.KitError, match=r"char_small\.lef:8: macro small_nosize has no SIZE"):
        kitlib.area(lef, "small_nosize")
    with pytest.raises(kitlib.KitError, match=r"char_small\.lef:11: cannot read SIZE"):
        kitlib.area(lef, "small_bad")
    with pytest.raises(kitlib.KitError, match=r"char_small\.lef:13: no macro nokit_inv"):
        kitlib.area(lef, "nokit_inv")
    with pytest.raises(kitlib.KitError, match="nothere.lef"):
        kitlib.area(CASES / "nothere.lef", "small_inv")
