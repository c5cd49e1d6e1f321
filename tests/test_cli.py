import dataclasses
from pathlib import Path

import pytest

from edrom import cli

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


@pytest.mark.parametrize("limit, runs", [(357, False), (358, True)])
def test_sum_over_the_sample_is_checked_before_any_run(tmp_path, capsys, monkeypatch, limit, runs):
    from edrom import characterise, config

    ran = []
    monkeypatch.setattr(characterise, "count", lambda *args: 358)
    monkeypatch.setattr(characterise, "characterise", lambda config, corner, cell, *rest, **options: ran.append(cell)
                        or {"transients": 1, "seconds": 0.0, "misses": [], "over_bound": None})
    loaded = config.load()
    monkeypatch.setattr(config, "load", lambda path: dataclasses.replace(
        loaded, transients={**loaded.transients, "sample": {"characterise": limit}}))
    netlist = tmp_path / "reduced" / "fmax" / "sky130_fd_sc_hd__buf_8.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("")
    status = cli.main(["--build", str(tmp_path), "characterise"])
    assert (status == 0) == runs and bool(ran) == runs
    if not runs:
        assert "the sample counts 358 transients for characterise, over its limit of 357" in capsys.readouterr().err
