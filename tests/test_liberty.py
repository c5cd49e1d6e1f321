import dataclasses
import shutil
import subprocess
from pathlib import Path

import pytest

from edrom import characterise, config, kitlib, liberty

CASES = Path(__file__).parent / "cases"
BUF = "sky130_fd_sc_hd__buf_8"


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
            "max_capacitance": {"X": 0.01},
            "arcs": [{"related": "A", "output": "X", "sense": "positive_unate", "timing_type": "combinational",
                      "index_1": index_1, "index_2": index_2,
                      "tables": {quantity: table for quantity in liberty.QUANTITIES}}]}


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
    with pytest.raises(liberty.LibertyError, match="do not match corner tt"):
        liberty.write_library(other, "tt", [BUF], tmp_path, tmp_path / "out.lib")
