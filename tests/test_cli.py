import dataclasses
from pathlib import Path

import pytest

from edrom import cli, config

CASES = Path(__file__).parent / "cases"


def test_left_out_cell_is_not_characterised(tmp_path, capsys):
    status = cli.main(["--config", str(CASES / "config_left_out.toml"), "--build", str(tmp_path),
                       "characterise", "--corner", "tt"])
    assert status == 0
    assert "sky130_fd_sc_hd__buf_8: left out at tt" in capsys.readouterr().out
    assert not any(tmp_path.iterdir())


def test_unknown_cell_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "reduce", "--cells", "inv_7"]) == 1
    assert "cells not in the configuration: sky130_fd_sc_hd__inv_7" in capsys.readouterr().err


def test_missing_reduced_netlist_fails(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "characterise", "--cells", "buf_8"]) == 1
    assert "no reduced netlist" in capsys.readouterr().err


def test_pending_row_under_arcs_fails(capsys):
    assert cli.main(["pending", str(CASES / "pending_arcs.txt")]) == 1
    assert "accuracy check arcs" in capsys.readouterr().err


def test_cell_over_the_bound_fails_the_stage(tmp_path, capsys, monkeypatch):
    from edrom import characterise

    def result(config, corner, cell, netlist, build, workers):
        return {"transients": 10, "seconds": 1.0, "misses": [], "over_bound": f"{cell}: the tables miss"}

    monkeypatch.setattr(characterise, "characterise", result)
    netlist = tmp_path / "reduced" / "fmax" / "sky130_fd_sc_hd__buf_8.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("")
    assert cli.main(["--build", str(tmp_path), "characterise", "--cells", "buf_8"]) == 1
    assert "sky130_fd_sc_hd__buf_8: the tables miss" in capsys.readouterr().err


@pytest.mark.parametrize("extra, runs", [(-1, False), (0, True)])
def test_sum_over_the_sample_is_checked_before_any_run(tmp_path, capsys, monkeypatch, extra, runs):
    from edrom import characterise, config

    ran = []
    loaded = config.load()
    kept = [cell for cell in loaded.sample if cell not in loaded.left_out("tt")]
    total = 358 * len(kept)
    monkeypatch.setattr(characterise, "count", lambda *args: 358)
    monkeypatch.setattr(characterise, "characterise", lambda config, corner, cell, *rest, **options: ran.append(cell)
                        or {"transients": 1, "seconds": 0.0, "misses": [], "over_bound": None})
    monkeypatch.setattr(config, "load", lambda path: dataclasses.replace(
        loaded, transients={**loaded.transients, "sample": {"characterise": total + extra}}))
    for cell in kept:
        netlist = tmp_path / "reduced" / "fmax" / f"{cell}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text("")
    status = cli.main(["--build", str(tmp_path), "characterise"])
    assert (status == 0) == runs and bool(ran) == runs
    if not runs:
        assert (f"the sample counts {total} transients for characterise, over its limit of {total - 1}"
                in capsys.readouterr().err)


def mapping_args(tmp_path, design, top, rows):
    listed = tmp_path / "pending"
    listed.write_text(rows)
    return ["--build", str(tmp_path), "map", "--liberty", str(CASES / "map_small.lib"), "--design",
            str(CASES / design), "--top", top, "--pending", str(listed)]


# a failure under its row is a listed miss, and a pass under a row fails because the row must go
@pytest.mark.parametrize("design, top, listed, unlisted", [
    ("map_outside_cell.v", "outside", (0, "out", "a listed miss"), (1, "err", "cells outside the library: outside_xor2")),
    ("map_adder_select.v", "adder_select", (1, "err", "must leave"), (0, "out", "proved equal")),
])
def test_mapping_check_under_a_pending_row(tmp_path, capsys, design, top, listed, unlisted):
    for rows, (status, stream, says) in ((f"brief:mapping:{top}  the design does not map yet\n", listed),
                                         ("", unlisted)):
        assert cli.main(mapping_args(tmp_path, design, top, rows)) == status
        assert says in getattr(capsys.readouterr(), stream)


def test_paths_refuse_the_netlist_of_a_failed_map(tmp_path, capsys):
    liberty = str(CASES / "map_small.lib")
    assert cli.main(["--build", str(tmp_path), "map", "--liberty", liberty, "--design", str(CASES / "map_register.v"),
                     "--top", "register"]) == 1
    assert "cells outside the library: $_DFFE_PP_" in capsys.readouterr().err
    assert cli.main(["--build", str(tmp_path), "paths", "--liberty", liberty, "--top", "register",
                     "--workers", "1"]) == 1
    folder = (tmp_path / "map" / "tt" / "register").resolve()
    assert capsys.readouterr().err == (f"edrom paths: timed paths: edrom map of register has not succeeded in "
                                       f"{folder}, so there is no mapped netlist to time (no map_done.json)\n")


def test_paths_refuse_a_netlist_without_the_mark_of_its_map(tmp_path, capsys):
    folder = tmp_path / "map" / "tt" / "chain"
    folder.mkdir(parents=True)
    (folder / "mapped.v").write_text((CASES / "paths_chain.v").read_text())
    assert cli.main(["--build", str(tmp_path), "paths", "--liberty", str(CASES / "map_small.lib"), "--top", "chain",
                     "--workers", "1"]) == 1
    assert "edrom map of chain has not succeeded" in capsys.readouterr().err


# buf_8 is the one cell left out by this configuration
@pytest.mark.parametrize("asked, says", [(["mux4_1"], False), (["mux4_1", "buf_8"], True), (["buf_8", "mux4_1"], True)])
def test_write_speaks_only_of_the_cells_asked_for(tmp_path, capsys, monkeypatch, asked, says):
    from edrom import liberty

    taken = []
    monkeypatch.setattr(liberty, "write_library", lambda config, corner, cells, build, out: taken.append(cells))
    assert cli.main(["--config", str(CASES / "config_left_out.toml"), "--build", str(tmp_path), "write",
                     "--cells", *asked]) == 0
    left = [line for line in capsys.readouterr().out.splitlines() if ": left out (" in line]
    assert taken == [["sky130_fd_sc_hd__mux4_1"]]
    assert left == (["sky130_fd_sc_hd__buf_8: left out (kit median 12.5% against the 10% limit, every arcs item "
                     "within bound, signoff run signoff/edrom.toml after make at commit 83ed555, 2026-12-22)"]
                    if says else [])


def test_cell_written_at_tt_and_left_out_at_ss(tmp_path, monkeypatch):
    from edrom import liberty

    taken = {}
    monkeypatch.setattr(liberty, "write_library",
                        lambda config, corner, cells, build, out: taken.setdefault(corner, (cells, out)))
    for corner in ("tt", "ss"):
        assert cli.main(["--config", str(CASES / "config_left_out_at_ss.toml"), "--build", str(tmp_path), "write",
                         "--cells", "buf_8", "mux4_1", "--corner", corner]) == 0
    assert taken["tt"] == (["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__mux4_1"], tmp_path / "lib" / "tt" / "edrom_tt.lib")
    assert taken["ss"] == (["sky130_fd_sc_hd__mux4_1"], tmp_path / "lib" / "ss" / "edrom_ss.lib")


def test_written_cells_are_those_with_a_written_decision_at_the_corner():
    loaded = config.load(CASES / "config_left_out_at_ss.toml")
    assert cli.cell_list(loaded, ["written"], "tt") == ["sky130_fd_sc_hd__buf_8"]
    assert cli.cell_list(loaded, ["written"], "ss") == []
    assert cli.cell_list(loaded, ["sample"]) == cli.cell_list(loaded, []) == list(loaded.sample)
