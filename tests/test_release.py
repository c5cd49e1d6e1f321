import json
from pathlib import Path

import pytest

from edrom import config, release

CASES = Path(__file__).parent / "cases"
BUF = "sky130_fd_sc_hd__buf_8"


@pytest.fixture
def settings():
    return config.load(CASES / "config_release.toml")


def build(root, cell=BUF, parts=("ac", "arcs", "constraints"), misses=0, centre=False):
    """A build folder whose records match its netlists."""
    (root / "extracted").mkdir(parents=True, exist_ok=True)
    (root / "reduced" / "fmax").mkdir(parents=True, exist_ok=True)
    full = root / "extracted" / f"{cell}.spice"
    reduced = root / "reduced" / "fmax" / f"{cell}.spice"
    full.write_text("* full\n")
    reduced.write_text("* reduced\n")
    release.write_record(root / "lib" / "tt" / "cells" / f"{cell}.json", {"netlist": release.digest(reduced)})
    release.write_record(root / "compare" / "tt" / f"{cell}.json", {
        "full": release.digest(full), "reduced": release.digest(reduced), "parts": list(parts), "centre": centre,
        "misses": misses})
    return root


def test_cell_compared_and_characterised_on_the_built_netlists_passes(settings, tmp_path):
    assert release.check_cell(settings, "tt", BUF, build(tmp_path)) is None
    release.check(settings, "tt", [BUF], tmp_path)


def test_cell_without_a_decision_or_left_out_is_refused(settings, tmp_path):
    assert "no leave-out decision" in release.check_cell(settings, "tt", "sky130_fd_sc_hd__inv_1",
                                                         build(tmp_path, "sky130_fd_sc_hd__inv_1"))
    assert "left out (kit median 20.0%" in release.check_cell(settings, "tt", "sky130_fd_sc_hd__mux4_1",
                                                              build(tmp_path, "sky130_fd_sc_hd__mux4_1"))


def test_netlist_rebuilt_after_the_comparison_is_refused(settings, tmp_path):
    build(tmp_path)
    (tmp_path / "reduced" / "fmax" / f"{BUF}.spice").write_text("* reduced again\n")
    assert "characterised from another netlist" in release.check_cell(settings, "tt", BUF, tmp_path)
    release.write_record(tmp_path / "lib" / "tt" / "cells" / f"{BUF}.json",
                         {"netlist": release.digest(tmp_path / "reduced" / "fmax" / f"{BUF}.spice")})
    assert "compared on other netlists" in release.check_cell(settings, "tt", BUF, tmp_path)


def test_full_netlist_extracted_again_is_refused(settings, tmp_path):
    build(tmp_path)
    (tmp_path / "extracted" / f"{BUF}.spice").write_text("* extracted again\n")
    assert "compared on other netlists" in release.check_cell(settings, "tt", BUF, tmp_path)


@pytest.mark.parametrize("parts, misses, says", [
    (("arcs", "constraints"), 0, "left out ac"),
    (("ac", "constraints"), 0, "left out arcs"),
    (("ac", "arcs"), 0, "left out constraints"),
    (("ac", "arcs", "constraints"), 1, "1 items of the comparison are out of bound"),
    (("ac", "arcs", "constraints"), "none", "no count of items"),
    (("ac", "arcs", "constraints"), -1, "no count of items"),
])
def test_partial_or_failed_comparison_is_refused(settings, tmp_path, parts, misses, says):
    assert says in release.check_cell(settings, "tt", BUF, build(tmp_path, parts=parts, misses=misses))


@pytest.mark.parametrize("centre", [True, None, "no"])
def test_constraints_compared_at_the_centre_alone_or_unsaid_are_refused(settings, tmp_path, centre):
    assert "index centre alone" in release.check_cell(settings, "tt", BUF, build(tmp_path, centre=centre))


def test_missing_records_and_netlists_are_refused(settings, tmp_path):
    build(tmp_path)
    (tmp_path / "compare" / "tt" / f"{BUF}.json").unlink()
    assert "not compared" in release.check_cell(settings, "tt", BUF, tmp_path)
    (tmp_path / "lib" / "tt" / "cells" / f"{BUF}.json").unlink()
    assert "not characterised" in release.check_cell(settings, "tt", BUF, tmp_path)
    (tmp_path / "reduced" / "fmax" / f"{BUF}.spice").unlink()
    assert "no netlist" in release.check_cell(settings, "tt", BUF, tmp_path)


def test_garbled_record_fails(settings, tmp_path):
    build(tmp_path)
    (tmp_path / "compare" / "tt" / f"{BUF}.json").write_text("{\"full\": ")
    with pytest.raises(release.ReleaseError, match="unreadable record"):
        release.check_cell(settings, "tt", BUF, tmp_path)


def test_release_names_every_refused_cell(settings, tmp_path):
    build(tmp_path)
    build(tmp_path, "sky130_fd_sc_hd__inv_1", misses=2)
    with pytest.raises(release.ReleaseError, match=r"inv_1: no leave-out decision.*mux4_1: left out"):
        release.check(settings, "tt", [BUF, "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__mux4_1"], tmp_path)


def test_covered_cells_are_every_cell_whose_kit_arcs_are_built(settings):
    taken, reasons = release.covered(settings, "tt")
    assert taken == ["sky130_fd_sc_hd__a2111oi_2", "sky130_fd_sc_hd__mux4_1", "sky130_fd_sc_hd__fa_1",
                     "sky130_fd_sc_hd__ebufn_4", "sky130_fd_sc_hd__sdfxtp_1", BUF, "sky130_fd_sc_hd__inv_1"]
    assert reasons == {}
