import dataclasses
import shutil
import subprocess
from pathlib import Path

import pytest

from edrom import characterise, config, kitlib, liberty

CASES = Path(__file__).parent / "cases"
BUF = "sky130_fd_sc_hd__buf_8"
BUF4 = "sky130_fd_sc_hd__buf_4"
TEMPLATE = liberty.template_name([0.01, 0.1, 1.0], [0.001, 0.01])
OTHER = liberty.template_name([0.01, 0.1, 1.0], [0.001, 0.02])


@pytest.fixture(scope="module")
def cfg():
    return config.load()


def sta_read(library, folder):
    program = shutil.which("sta")
    assert program, "OpenSTA (sta) is not installed"
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      f"puts \"cells [llength [get_lib_cells */*]]\"\n"
                      f"report_lib_cell edrom_tt/{BUF}\n"
                      "exit\n")
    done = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, cwd=folder)
    return done.returncode, done.stdout + done.stderr


def synthetic(area=15.0):
    index_1 = [0.01, 0.1, 1.0]
    index_2 = [0.001, 0.01]
    table = [[(10 + 3 * i + j) * 1e-12 for j in range(2)] for i in range(3)]
    return {"cell": BUF, "area": area, "pins": {"A": {"capacitance": 2e-15, "rise_capacitance": 2.5e-15,
                                                      "fall_capacitance": 1.5e-15}},
            "max_capacitance": {"X": 0.01}, "max_transition": {"A": 1.0, "X": 0.9},
            "arcs": [{"related": "A", "output": "X", "sense": "positive_unate", "timing_type": "combinational",
                      "index_1": index_1, "index_2": index_2,
                      "tables": {quantity: table for quantity in liberty.QUANTITIES}}]}


def moved(cfg, key, offset):
    corner = cfg.corner("tt")
    corner = dataclasses.replace(corner, **{key: getattr(corner, key) + offset})
    return dataclasses.replace(cfg, corners={"tt": corner})


def kit_line(path, text):
    return next(number for number, line in enumerate(Path(path).read_text().splitlines(), 1) if text in line)


def place_group(cfg, folder, result, edit=None):
    corner = cfg.corner("tt")
    group = liberty.cell_group(result, kitlib.cell(corner.liberty, result["cell"]), kitlib.header(corner.liberty))
    if edit:
        group = edit(group)
    path = folder / "lib" / "tt" / "cells" / f"{result['cell']}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(group)
    return path, group


def line_of(group, text):
    return next(number for number, line in enumerate(group.splitlines(), 1) if text in line)


def other_grid(result, cell):
    result = dict(result, cell=cell)
    result["arcs"] = [dict(arc, index_2=[0.001, 0.02]) for arc in result["arcs"]]
    return result


def test_cell_group_units(cfg):
    corner = cfg.corner("tt")
    group = liberty.cell_group(synthetic(), kitlib.cell(corner.liberty, BUF), kitlib.header(corner.liberty))
    assert 'capacitance : 0.002;' in group and "rise_capacitance : 0.0025;" in group
    assert 'values("0.01, 0.011", \\\n                        "0.013, 0.014", \\\n' in group
    assert 'index_1("0.01, 0.1, 1");' in group and "max_capacitance : 0.01;" in group
    assert 'function : "(A)";' in group and 'pg_pin ("VPB")' in group
    assert liberty.template_name([0.01, 0.1, 1.0], [0.001, 0.01]) != liberty.template_name([0.01, 0.1], [0.001, 0.01])


def test_library_from_a_characterised_stand_in(cfg, tmp_path):
    # the stand-in's tables miss by more than the bound, so characterise writes no
    # cell group (test_stand_in_csv) and the group is written here from its result
    result = characterise.characterise(cfg, "tt", BUF, CASES / "char_buffer.spice", tmp_path, workers=2)
    assert result["over_bound"] and "liberty" not in result
    corner = cfg.corner("tt")
    group = tmp_path / "lib" / "tt" / "cells" / f"{BUF}.lib"
    group.parent.mkdir(parents=True, exist_ok=True)
    group.write_text(liberty.cell_group(result, kitlib.cell(corner.liberty, BUF), kitlib.header(corner.liberty)))
    out = liberty.write_library(cfg, "tt", [BUF], tmp_path, tmp_path / "lib" / "tt" / "edrom_tt.lib")
    text = out.read_text()
    assert text.startswith('library ("edrom_tt") {')
    for line in ('time_unit : "1ns";', 'capacitive_load_unit (1.0000000000, "pf");',
                 "slew_derate_from_library : 1;", "slew_lower_threshold_pct_rise : 20;",
                 'default_operating_conditions : "tt_025C_1v80";', 'voltage_map ("VPWR", 1.8);',
                 "area : 15.014400;"):
        assert line in text
    assert text.count("lu_table_template") == 1
    code, output = sta_read(out, tmp_path)
    assert code == 0, output
    assert "cells 1" in output and "A -> X" in output
    assert "Warning" not in output and "Error" not in output, output

    # the same check must see a table that names no template
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace('cell_rise ("edrom_', 'cell_rise ("nokit_', 1))
    code, output = sta_read(broken, tmp_path)
    assert "Warning" in output or "Error" in output or code != 0


def test_missing_cell_file(cfg, tmp_path):
    with pytest.raises(liberty.LibertyError, match=f"{BUF}.lib: no characterised cell"):
        liberty.write_library(cfg, "tt", [BUF], tmp_path, tmp_path / "out.lib")


def test_cell_file_of_another_cell(cfg, tmp_path):
    path = tmp_path / "lib" / "tt" / "cells" / f"{BUF}.lib"
    path.parent.mkdir(parents=True)
    path.write_text('    cell ("nokit_buf_1") {\n    }\n')
    with pytest.raises(liberty.LibertyError, match=rf"{BUF}\.lib:1: expected the cell group"):
        liberty.write_library(cfg, "tt", [BUF], tmp_path, tmp_path / "out.lib")


def test_corner_that_does_not_match_the_kit(cfg, tmp_path):
    corner = dataclasses.replace(cfg.corner("tt"), vdd=1.6)
    other = dataclasses.replace(cfg, corners={"tt": corner})
    with pytest.raises(liberty.LibertyError, match="voltage 1.8 V of operating conditions tt_025C_1v80 does not "
                                                   r"match corner tt \(1.6 V\)"):
        liberty.write_library(other, "tt", [BUF], tmp_path, tmp_path / "out.lib")


@pytest.mark.parametrize("key, quantity", [("vdd", "voltage"), ("temp", "temperature")])
@pytest.mark.parametrize("offset", [1.5e-9, -1.5e-9])
def test_corner_just_off_the_kit_conditions(cfg, tmp_path, key, quantity, offset):
    place_group(cfg, tmp_path, synthetic())
    kit = cfg.corner("tt").liberty
    line = kit_line(kit, 'operating_conditions ("tt_025C_1v80")')
    with pytest.raises(liberty.LibertyError, match=rf"{kit.name}:{line}: {quantity} .* does not match corner tt"):
        liberty.write_library(moved(cfg, key, offset), "tt", [BUF], tmp_path, tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


@pytest.mark.parametrize("key", ["vdd", "temp"])
@pytest.mark.parametrize("offset", [0.5e-9, -0.5e-9])
def test_corner_just_within_the_kit_conditions(cfg, tmp_path, key, offset):
    place_group(cfg, tmp_path, synthetic())
    out = liberty.write_library(moved(cfg, key, offset), "tt", [BUF], tmp_path, tmp_path / "out.lib")
    assert 'default_operating_conditions : "tt_025C_1v80";' in out.read_text()


def test_template_with_two_grids_in_one_cell(cfg, tmp_path):
    def edit(group):
        first = group.index('cell_fall ("')
        return group[:first] + group[first:].replace('index_2("0.001, 0.01");', 'index_2("0.001, 0.02");', 1)

    _, group = place_group(cfg, tmp_path, synthetic(), edit)
    line = line_of(group, "cell_fall (")
    first = line_of(group, "cell_rise (")
    with pytest.raises(liberty.LibertyError,
                       match=rf"{BUF}\.lib:{line}: template {TEMPLATE} has another grid than at line {first}$"):
        liberty.write_library(cfg, "tt", [BUF], tmp_path, tmp_path / "out.lib")


@pytest.mark.parametrize("order", [(BUF, BUF4), (BUF4, BUF)])
def test_template_with_two_grids_in_two_cells(cfg, tmp_path, order):
    place_group(cfg, tmp_path, synthetic())
    place_group(cfg, tmp_path, other_grid(synthetic(), BUF4), lambda group: group.replace(OTHER, TEMPLATE))
    first, second = order
    line = line_of((tmp_path / "lib" / "tt" / "cells" / f"{second}.lib").read_text(), "cell_rise (")
    with pytest.raises(liberty.LibertyError,
                       match=rf"{second}\.lib:{line}: template {TEMPLATE} has another grid than at "
                             rf"\S*{first}\.lib:{line}$"):
        liberty.write_library(cfg, "tt", list(order), tmp_path, tmp_path / "out.lib")


def test_two_cells_on_two_grids(cfg, tmp_path):
    place_group(cfg, tmp_path, synthetic())
    place_group(cfg, tmp_path, other_grid(synthetic(), BUF4))
    out = liberty.write_library(cfg, "tt", [BUF, BUF4], tmp_path, tmp_path / "out.lib")
    text = out.read_text()
    assert text.count("lu_table_template") == 2
    assert f'lu_table_template ("{TEMPLATE}")' in text and f'lu_table_template ("{OTHER}")' in text
    assert not (tmp_path / "out.lib.part").exists()
    code, output = sta_read(out, tmp_path)
    assert code == 0 and "cells 2" in output, output
    assert "Warning" not in output and "Error" not in output, output


@pytest.mark.parametrize("dropped", ["index_1", "index_2"])
def test_table_without_its_index(cfg, tmp_path, dropped):
    def edit(group):
        first = group.index('rise_transition ("')
        start = group.index(f"{dropped}(", first)
        return group[:start] + group[group.index("\n", start) + 1:].lstrip(" ")

    _, group = place_group(cfg, tmp_path, synthetic(), edit)
    line = line_of(group, "rise_transition (")
    with pytest.raises(liberty.LibertyError,
                       match=rf"{BUF}\.lib:{line}: rise_transition table is not followed by index_1 and index_2"):
        liberty.write_library(cfg, "tt", [BUF], tmp_path, tmp_path / "out.lib")


def test_library_that_does_not_read_back(cfg, tmp_path):
    _, group = place_group(cfg, tmp_path, synthetic(), lambda group: group.replace("area : ", "area ", 1))
    out = tmp_path / "out.lib"
    out.write_text("earlier library\n")
    line = line_of(group, "area ")
    with pytest.raises(liberty.LibertyError,
                       match=rf"written library does not read back: \S*out\.lib\.part:\d+: cannot parse: "
                             rf"area 15\.000000; \(from \S*{BUF}\.lib:{line}\)"):
        liberty.write_library(cfg, "tt", [BUF], tmp_path, out)
    assert not out.exists() and (tmp_path / "out.lib.part").is_file()


@pytest.mark.parametrize("garbled", [BUF, BUF4])
def test_library_that_does_not_read_back_on_a_cell_line(cfg, tmp_path, garbled):
    def garble(group):
        return group.replace(" {\n", " { x\n", 1)

    for cell in (BUF, BUF4):
        place_group(cfg, tmp_path, dict(synthetic(), cell=cell), garble if cell == garbled else None)
    with pytest.raises(liberty.LibertyError,
                       match=rf"written library does not read back: \S*out\.lib\.part:\d+: cannot parse: "
                             rf'cell \("{garbled}"\) {{ x \(from \S*/{garbled}\.lib:1\)$'):
        liberty.write_library(cfg, "tt", [BUF, BUF4], tmp_path, tmp_path / "out.lib")


def test_cell_group_that_closes_the_library(cfg, tmp_path):
    _, group = place_group(cfg, tmp_path, synthetic(), lambda group: group + "}\n")
    line = len(group.splitlines())
    with pytest.raises(liberty.LibertyError,
                       match=rf"out\.lib\.part:\d+: text after the library group, which closed on line \d+ "
                             rf"\(from \S*{BUF}\.lib:{line}\)"):
        liberty.write_library(cfg, "tt", [BUF], tmp_path, tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_cell_group_inside_another(cfg, tmp_path):
    # the first group is left open and the second closes it, so the braces balance
    place_group(cfg, tmp_path, synthetic(), lambda group: group[:group.rindex("    }")])
    place_group(cfg, tmp_path, dict(synthetic(), cell=BUF4), lambda group: group + "    }\n")
    with pytest.raises(liberty.LibertyError,
                       match=rf"library reads back with cells {BUF}, not {BUF}, {BUF4}$"):
        liberty.write_library(cfg, "tt", [BUF, BUF4], tmp_path, tmp_path / "out.lib")
