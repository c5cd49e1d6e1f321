import json
import os
import shutil
from pathlib import Path

import pytest

from edrom import mapping

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "map_small.lib"
DESIGN = CASES / "map_adder_select.v"

PATHS = """Startpoint: a (input port clocked by virtual)
Endpoint: y (output port clocked by virtual)
Path Group: virtual
Path Type: {first}

   0.0500    0.0500 ^ y (out)
             0.0500   data arrival time

Startpoint: b (input port clocked by virtual)
Endpoint: y (output port clocked by virtual)
Path Group: virtual
Path Type: {second}

   0.0200    0.0200 v y (out)
             0.0200   data arrival time
"""


def test_adder_select_maps_onto_the_library_alone(tmp_path):
    counts = mapping.map_design(SMALL, DESIGN, "adder_select", tmp_path / "map")
    assert set(counts) <= {"small_buf", "small_inv", "small_nand2", "small_nor2"}
    assert sum(counts.values()) > 10
    assert "SAT proof finished - no model found: SUCCESS!" in (tmp_path / "map" / "equiv.log").read_text()
    mark = json.loads((tmp_path / "map" / mapping.DONE).read_text())
    assert mark["top"] == "adder_select" and mark["mapped"] == mapping.digest(tmp_path / "map" / "mapped.v")


def test_failed_map_leaves_its_logs_and_no_netlist(tmp_path):
    folder = tmp_path / "map"
    with pytest.raises(mapping.MapError, match=r"cells outside the library: \$_DFFE_PP_"):
        mapping.map_design(SMALL, CASES / "map_register.v", "register", folder)
    assert (folder / "map.log").is_file()
    assert not any((folder / name).exists() for name in mapping.OUTPUTS)
    with pytest.raises(mapping.MapError, match=f"edrom map of register has not succeeded in {folder}, so there is "
                                               r"no mapped netlist to time \(no map_done.json\)"):
        mapping.succeeded(folder, "register")


def test_only_the_netlist_of_a_passed_map_is_taken(tmp_path):
    folder = tmp_path / "map"
    mapping.map_design(SMALL, DESIGN, "adder_select", folder)
    mapping.succeeded(folder, "adder_select")
    with pytest.raises(mapping.MapError, match=r"\(map_done.json is of adder_select\)"):
        mapping.succeeded(folder, "other")

    # a netlist changed after the map
    netlist = folder / "mapped.v"
    text = netlist.read_text()
    netlist.write_text(text + "\n")
    with pytest.raises(mapping.MapError, match=r"mapped.v is not the netlist that the map wrote"):
        mapping.succeeded(folder, "adder_select")
    netlist.write_text(text)
    (folder / mapping.DONE).write_text("{")
    with pytest.raises(mapping.MapError, match=r"map_done.json is unreadable"):
        mapping.succeeded(folder, "adder_select")

    # a later map that stops before Yosys takes the outputs of the passed one with it
    with pytest.raises(mapping.MapError, match="nolib.lib: no such file"):
        mapping.map_design(tmp_path / "nolib.lib", DESIGN, "adder_select", folder)
    assert not any((folder / name).exists() for name in mapping.OUTPUTS)
    with pytest.raises(mapping.MapError, match=r"no map_done.json"):
        mapping.succeeded(folder, "adder_select")


def test_cell_outside_the_library_fails(tmp_path):
    with pytest.raises(mapping.MapError, match="cells outside the library: outside_xor2"):
        mapping.map_design(SMALL, CASES / "map_outside_cell.v", "outside", tmp_path / "map")


def test_library_that_yosys_cannot_read_fails(tmp_path):
    with pytest.raises(mapping.MapError, match="yosys failed"):
        mapping.map_design(CASES / "map_garbled.lib", DESIGN, "adder_select", tmp_path / "map")


def test_missing_library_fails_naming_it(tmp_path):
    with pytest.raises(mapping.MapError, match="nolib.lib: no such file"):
        mapping.map_design(tmp_path / "nolib.lib", DESIGN, "adder_select", tmp_path / "map")


def test_netlist_unequal_to_the_rtl_is_not_proved(tmp_path):
    mapping.prove(SMALL, DESIGN, DESIGN, "adder_select", tmp_path)
    with pytest.raises(mapping.MapError, match="yosys failed"):
        mapping.prove(SMALL, DESIGN, CASES / "map_inverted.v", "adder_select", tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(mapping.MapError, match="yosys is not on the PATH"):
        mapping.map_design(SMALL, DESIGN, "adder_select", tmp_path / "map")


def test_path_report_of_both_types_passes():
    mapping.check_paths(PATHS.format(first="max", second="min"), "paths.log")


@pytest.mark.parametrize("text, says", [
    (PATHS.format(first="max", second="max"), "no min path"),
    (PATHS.format(first="min", second="min"), "no max path"),
    ("Warning: mapped.v line 4, module sky130_fd_sc_hd__inv_1 not found.\n" + PATHS.format(first="max", second="min"),
     "OpenSTA says: Warning"),
    ("Error: paths.tcl, 3 cannot open 'mapped.v'.\n" + PATHS.format(first="max", second="min"), "OpenSTA says: Error"),
    (PATHS.format(first="max", second="min").replace("data arrival time", "data arrival"), "incomplete"),
    ("", "no max path"),
])
def test_path_report_with_a_message_or_a_missing_path_fails(text, says):
    with pytest.raises(mapping.MapError, match=says):
        mapping.check_paths(text, "paths.log")


def test_cell_counts_of_the_top_module(tmp_path):
    path = tmp_path / "mapped.json"
    path.write_text(json.dumps({"modules": {"top": {"cells": {
        "u1": {"type": "small_inv"}, "u2": {"type": "small_nand2"}, "u3": {"type": "small_inv"}}}}}))
    assert mapping.used_cells(path, "top") == {"small_inv": 2, "small_nand2": 1}
    mapping.check_cells({"small_inv": 2}, ["small_inv", "small_nand2"])
    with pytest.raises(mapping.MapError, match=r"outside the library: \$_AND_"):
        mapping.check_cells({"small_inv": 2, "$_AND_": 1}, ["small_inv", "small_nand2"])


@pytest.mark.parametrize("text", ["{", json.dumps({"modules": {}}), json.dumps({"modules": {"top": {"cells": {}}}}),
                                  json.dumps({"modules": {"top": {"cells": {"u1": {}}}}})])
def test_garbled_or_empty_netlist_fails(tmp_path, text):
    path = tmp_path / "mapped.json"
    path.write_text(text)
    with pytest.raises(mapping.MapError, match="mapped.json"):
        mapping.used_cells(path, "top")


def test_library_rewritten_at_the_same_path_is_read_again(tmp_path):
    library = tmp_path / "rewritten.lib"
    text = SMALL.read_text()
    library.write_text(text)
    assert "small_nor2" in mapping.map_design(library, DESIGN, "adder_select", tmp_path / "first")
    stamp = library.stat()

    # the same time stamp as a rewrite within one tick of the file system clock
    start = text.index('    cell ("small_nor2")')
    library.write_text(text[:start] + "}\n")
    os.utime(library, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    assert set(mapping.map_design(library, DESIGN, "adder_select", tmp_path / "second")) == {"small_inv",
                                                                                             "small_nand2"}
