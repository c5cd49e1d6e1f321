import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from edrom import characterise as char
from edrom import config, kitlib, liberty
from edrom.arcs import Arc

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "sta_limits_header.lib"
BUF = "sky130_fd_sc_hd__buf_8"
NAND = "sky130_fd_sc_hd__nand2_1"
PINCAP = {"capacitance": 2e-15, "rise_capacitance": 2.5e-15, "fall_capacitance": 1.5e-15}

# two arcs into one output, in ns: the largest transition sits off the grid corners, in the
# fall table of the first arc, and every delay is larger still
FIRST = {"index_1": [0.01, 0.2, 0.9], "index_2": [0.001, 0.05],
         "cell_rise": [[1.1, 1.2], [1.3, 1.4], [1.5, 1.6]],
         "cell_fall": [[1.7, 1.8], [1.9, 2.0], [2.1, 2.2]],
         "rise_transition": [[0.05, 0.21], [0.1, 0.61], [0.3, 0.4]],
         "fall_transition": [[0.04, 0.18], [0.09, 0.83], [0.2, 0.35]]}
# the largest slew of its index, 1.4 ns, is past that of the first arc, and an added
# point lies between 0.3 and 1.4
SECOND = {"index_1": [0.01, 0.3, 0.648074, 1.4], "index_2": [0.001, 0.05],
          "cell_rise": [[1.1, 1.2], [1.3, 1.4], [1.5, 1.6], [1.7, 1.8]],
          "cell_fall": [[1.9, 2.0], [2.1, 2.2], [2.3, 2.4], [2.5, 2.6]],
          "rise_transition": [[0.05, 0.2], [0.1, 0.3], [0.2, 0.77], [0.3, 0.5]],
          "fall_transition": [[0.04, 0.19], [0.08, 0.28], [0.18, 0.52], [0.26, 0.45]]}


@pytest.fixture(scope="module")
def cfg():
    return config.load()


@pytest.fixture(scope="module")
def kit(cfg):
    return cfg.corner("tt").liberty


def swapped(tables):
    return dict(tables, rise_transition=tables["fall_transition"], fall_transition=tables["rise_transition"])


def plan_of(cell, related, output, sense, tables, added=()):
    index_1 = [value for value in tables["index_1"] if value not in added]
    plan = char.Plan(Arc(output, related, sense), index_1, tables["index_2"], [{}], cell, Path(f"{cell}.spice"),
                     kept=[{}])
    plan.added_1 = list(added)
    for row, x in enumerate(tables["index_1"]):
        for column, y in enumerate(tables["index_2"]):
            plan.values[(x, y)] = {quantity: tables[quantity][row][column] * 1e-9 for quantity in char.QUANTITIES}
    return plan


def result_of(kit, cell, plans, inputs):
    return char.summary(cell, "tt", plans, {pin: PINCAP for pin in inputs}, kitlib.header(kit), 15.0, 0, 0, 0.0)


def pin_block(group, name):
    start = group.index(f'pin ("{name}")')
    end = group.find('\n        pin ("', start)
    return group[start:end if end >= 0 else len(group)]


def limit_in(block):
    found = re.findall(r"max_transition : ([0-9.eE+-]+);", block)
    assert len(found) == 1, block
    return float(found[0])


def written_values(block, kind):
    values = []
    for table in re.findall(rf'{kind} \("[^"]*"\) \{{(.*?)\n\s*\}}', block, re.S):
        values += [float(number) for number in re.findall(r"[0-9.]+(?:e-?\d+)?",
                                                          table[table.index("values("):])]
    return values


def written_index(block):
    return [float(number) for index in re.findall(r'index_1\("([^"]*)"\)', block) for number in index.split(",")]


# limits of one cell

@pytest.mark.parametrize("swap", [False, True], ids=["fall", "rise"])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["first", "second"])
def test_limits_are_the_largest_of_the_written_tables(kit, order, swap):
    tables = [swapped(FIRST) if swap else FIRST, swapped(SECOND) if swap else SECOND]
    arcs = [("positive_unate", tables[0], ()), ("negative_unate", tables[1], (0.648074,))]
    plans = [plan_of(BUF, "A", "X", *arcs[number]) for number in order]
    result = result_of(kit, BUF, plans, ["A"])
    assert result["max_transition"] == pytest.approx({"A": 1.4, "X": 0.83}, rel=1e-12, abs=0)

    group = liberty.cell_group(result, kitlib.cell(kit, BUF), kitlib.header(kit))
    block_a, block_x = pin_block(group, "A"), pin_block(group, "X")
    assert limit_in(block_a) == 1.4 and limit_in(block_x) == 0.83
    assert limit_in(block_x) == max(written_values(block_x, "rise_transition")
                                    + written_values(block_x, "fall_transition"))
    assert limit_in(block_a) == max(written_index(block_x))
    assert max(written_values(block_x, "cell_fall")) > limit_in(block_x)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_each_input_has_the_index_of_its_own_arcs(kit, order):
    grids = {"A": dict(FIRST, index_1=[0.01, 0.2, 0.9]), "B": dict(FIRST, index_1=[0.01, 0.2, 1.1])}
    plans = [plan_of(NAND, pin, "Y", "negative_unate", grids[pin]) for pin in order]
    result = result_of(kit, NAND, plans, ["A", "B"])
    group = liberty.cell_group(result, kitlib.cell(kit, NAND), kitlib.header(kit))
    assert (limit_in(pin_block(group, "A")), limit_in(pin_block(group, "B"))) == (0.9, 1.1)


def test_input_without_an_arc_takes_the_library_default(kit):
    # OpenSTA 3.1 holds an input without its own max_transition to no limit at all
    result = result_of(kit, NAND, [plan_of(NAND, "A", "Y", "negative_unate", FIRST)], ["A", "B"])
    assert result["max_transition"]["B"] == 1.5
    group = liberty.cell_group(result, kitlib.cell(kit, NAND), kitlib.header(kit))
    assert limit_in(pin_block(group, "B")) == 1.5 and limit_in(pin_block(group, "A")) == 0.9


# the library default from the kit's header

def test_kit_default_max_transition(kit):
    assert kitlib.header(kit).default_max_transition == 1.5


def header_variant(tmp_path, line):
    lines = HEADER.read_text().splitlines()
    number = next(count for count, text in enumerate(lines) if "default_max_transition" in text)
    if line is None:
        del lines[number]
    else:
        lines[number] = f"    {line}"
    path = tmp_path / HEADER.name
    path.write_text("\n".join(lines) + "\n")
    return path, number + 1


def on_header(cfg, path):
    return dataclasses.replace(cfg, corners={"tt": dataclasses.replace(cfg.corner("tt"), liberty=path)})


def place(cfg, build, result):
    corner = cfg.corner("tt")
    path = build / "lib" / "tt" / "cells" / f"{result['cell']}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.cell_group(result, kitlib.cell(corner.liberty, result["cell"]),
                                       kitlib.header(corner.liberty)))


@pytest.mark.parametrize("value", ["1.25ns", "nan", "inf", "0", "-1.25", '""'])
def test_garbled_default_max_transition(cfg, kit, tmp_path, value):
    path, line = header_variant(tmp_path, f"default_max_transition : {value};")
    shown = value.strip('"')
    with pytest.raises(kitlib.KitError, match=re.escape(f"{path}:{line}: default_max_transition is not a "
                                                        f"positive number: {shown}") + "$"):
        kitlib.header(path)
    place(cfg, tmp_path, result_of(kit, BUF, [plan_of(BUF, "A", "X", "positive_unate", FIRST)], ["A"]))
    with pytest.raises(liberty.LibertyError, match=re.escape(f"{path}:{line}: default_max_transition")):
        liberty.write_library(on_header(cfg, path), "tt", [BUF], tmp_path, tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_missing_default_max_transition(cfg, kit, tmp_path):
    path, _ = header_variant(tmp_path, None)
    assert kitlib.header(path).default_max_transition is None
    place(cfg, tmp_path, result_of(kit, BUF, [plan_of(BUF, "A", "X", "positive_unate", FIRST)], ["A"]))
    with pytest.raises(liberty.LibertyError, match=re.escape(f"{path}:2: library has no default_max_transition")
                       + "$"):
        liberty.write_library(on_header(cfg, path), "tt", [BUF], tmp_path, tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists() and not (tmp_path / "out.lib.part").exists()


@pytest.mark.parametrize("value, read", [("1e-9", 1e-9), ("2.5", 2.5)])
def test_default_max_transition_is_written_from_the_header(cfg, kit, tmp_path, value, read):
    path, _ = header_variant(tmp_path, f"default_max_transition : {value};")
    place(cfg, tmp_path, result_of(kit, BUF, [plan_of(BUF, "A", "X", "positive_unate", FIRST)], ["A"]))
    out = liberty.write_library(on_header(cfg, path), "tt", [BUF], tmp_path, tmp_path / "out.lib")
    assert f"    default_max_transition : {liberty.text(read)};\n" in out.read_text()


# OpenSTA on a written library

# every transition grows with the load, so past the largest load the output slew is
# extrapolated past the output's max_transition (0.9 ns at 1.2 ns and 0.05 pF)
STA_TABLES = {"index_1": [0.01, 0.2, 1.2], "index_2": [0.001, 0.05],
              "cell_rise": [[0.125, 0.3], [0.15, 0.35], [0.35, 0.55]],
              "cell_fall": [[0.12, 0.28], [0.145, 0.325], [0.325, 0.505]],
              "rise_transition": [[0.05, 0.4], [0.1, 0.5], [0.5, 0.9]],
              "fall_transition": [[0.045, 0.36], [0.09, 0.45], [0.45, 0.81]]}


def sta(script, folder):
    program = shutil.which("sta")
    assert program, "OpenSTA (sta) is not installed"
    path = folder / "limits.tcl"
    path.write_text(script + 'puts "edrom done"\nexit\n')
    done = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(path)], capture_output=True, text=True,
                          cwd=folder, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "edrom done" in output, output
    assert "Warning" not in output and "Error" not in output, output
    return output


@pytest.fixture(scope="module")
def written(cfg, kit, tmp_path_factory):
    build = tmp_path_factory.mktemp("sta_limits")
    place(cfg, build, result_of(kit, BUF, [plan_of(BUF, "A", "X", "positive_unate", STA_TABLES)], ["A"]))
    return build, liberty.write_library(cfg, "tt", [BUF], build, build / "edrom_tt.lib")


def test_opensta_reads_the_limits_with_no_message(written):
    build, library = written
    text = library.read_text()
    assert "default_max_transition : 1.5;" in text
    assert "max_transition : 1.2;" in text and "max_transition : 0.9;" in text
    output = sta(f"read_liberty {library}\nreport_lib_cell edrom_tt/{BUF}\n", build)
    assert "A -> X" in output


@pytest.mark.parametrize("slew, load, violated", [
    (1.201, 0.01, {("driver/A", 1.2, 1.201)}),
    (1.199, 0.01, set()),
    (1.2, 0.0501, {("driver/X", 0.9, 0.9008)}),    # 0.9 + 0.4 ns * 0.0001 / 0.049
    (1.2, 0.0499, set()),
])
def test_slew_past_max_transition_is_a_violation(written, slew, load, violated):
    build, library = written
    output = sta(f"read_liberty {library}\n"
                 f"read_verilog {CASES / 'sta_limits_buffer.v'}\n"
                 "link_design sta_limits_buffer\n"
                 f"set_input_transition {slew} [all_inputs]\n"
                 f"set_load {load} [all_outputs]\n"
                 "report_check_types -max_slew -violators -digits 4\n", build)
    rows = re.findall(r"^(\S+)\s+([0-9.]+)\s+([0-9.]+)\s+(-[0-9.]+) \(VIOLATED\)$", output, re.M)
    assert {(pin, float(limit), float(found)) for pin, limit, found, _ in rows} == violated, output
