from pathlib import Path

import pytest

from edrom import config
from edrom.config import ConfigError

CASES = Path(__file__).parent / "cases"


def test_project_configuration_loads():
    loaded = config.load()
    assert "sky130_fd_sc_hd__buf_8" in loaded.sample
    assert loaded.corner("tt").vdd == 1.8
    assert loaded.a == 5


@pytest.mark.parametrize("case, message", [
    ("config_nokit.toml", "kit 'nokit' is not installed"),
    ("config_unknown_cell.toml", "cells not in sky130_fd_sc_hd: sky130_fd_sc_hd__fa_7"),
    ("config_a_low.toml", "a must be a number from 5 to 10"),
    ("config_a_high.toml", "a must be a number from 5 to 10"),
    ("config_sample_outside.toml", "sample cells not in cells"),
    ("config_garbled.toml", "config_garbled.toml"),
    ("config_zero_limit.toml", "transients.characterise.sky130_fd_sc_hd__buf_8 must be a positive count"),
    ("config_decision_twice.toml", "a second decision on sky130_fd_sc_hd__buf_8 at tt"),
    ("config_decision_no_written.toml", "decision 1: missing key 'written'"),
    ("config_corner_without_liberty.toml", "corner nokit: no kit Liberty sky130_fd_sc_hd__nokit_n40C_1v60.lib"),
])
def test_bad_configuration_fails(case, message):
    with pytest.raises(ConfigError, match=message):
        config.load(CASES / case)


def test_slow_and_fast_corners_read_their_own_kit_liberty():
    loaded = config.load()
    assert [(name, corner.process, corner.vdd, corner.temp, corner.liberty.name)
            for name, corner in loaded.corners.items()] == [
        ("tt", "tt", 1.8, 25.0, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
        ("ss", "ss", 1.6, -40.0, "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
        ("ff", "ff", 1.95, -40.0, "sky130_fd_sc_hd__ff_n40C_1v95.lib")]


def test_a_limits_are_inclusive():
    assert config.load(CASES / "config_a_ten.toml").a == 10
    assert config.check_a(5) == 5
    for value in (4.99, 10.01, "5", True):
        with pytest.raises(ConfigError):
            config.check_a(value)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ConfigError, match="no such configuration"):
        config.load(tmp_path / "cells.toml")


def test_unknown_corner_fails():
    with pytest.raises(ConfigError, match="no corner 'nokit' \\(has tt, ss, ff\\)"):
        config.load().corner("nokit")


def test_left_out_cell():
    assert "sky130_fd_sc_hd__mux4_1" in config.load().left_out("tt")
    left = config.load(CASES / "config_left_out.toml").left_out("tt")
    assert list(left) == ["sky130_fd_sc_hd__buf_8"] and "12.5%" in left["sky130_fd_sc_hd__buf_8"].error


def test_limits_per_cell_and_over_the_sample():
    loaded = config.load()
    assert loaded.limit("characterise", "sky130_fd_sc_hd__buf_8") == 400
    with pytest.raises(ConfigError, match="no transient limit for characterise of sky130_fd_sc_hd__nocell"):
        loaded.limit("characterise", "sky130_fd_sc_hd__nocell")
    with pytest.raises(ConfigError, match="no transient limit for nostage of sky130_fd_sc_hd__buf_8"):
        loaded.limit("nostage", "sky130_fd_sc_hd__buf_8")
    assert loaded.sample_limit("characterise") == 1600
    with pytest.raises(ConfigError, match="no transient limit for nostage over the sample"):
        loaded.sample_limit("nostage")


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__buf_8 = 400", "sky130_fd_sc_hd__inv_7 = 400",
     "transients.characterise.sky130_fd_sc_hd__inv_7 names no cell"),
    ("[transients.sample]\ncharacterise = 400", "[transients.sample]\ncompare = 400",
     "transients.sample.compare names no stage"),
    ("[transients.characterise]\nsky130_fd_sc_hd__buf_8 = 400", "[transients]\ncharacterise = 400",
     "transients.characterise must be a table of limits"),
    ("sky130_fd_sc_hd__buf_8 = 400", "sky130_fd_sc_hd__buf_8 = 400.0",
     "transients.characterise.sky130_fd_sc_hd__buf_8 must be a positive count"),
])
def test_garbled_limits_fail(tmp_path, old, new, message):
    text = (CASES / "config_left_out.toml").read_text()
    assert text.count(old) == 1
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(ConfigError, match=message):
        config.load(path)


@pytest.mark.parametrize("table, message", [
    ("[paths]\nper_kind = 0\n", "paths.per_kind must be a positive count"),
    ("[paths]\nper_kind = true\n", "paths.per_kind must be a positive count"),
    ("[paths]\nper_kind = 4\ncount = 4\n", "unknown keys paths.count"),
    ("", "no paths.per_kind"),
])
def test_paths_count_missing_or_garbled_fails(tmp_path, table, message):
    path = tmp_path / "cells.toml"
    path.write_text((CASES / "config_left_out.toml").read_text() + "\n" + table)
    with pytest.raises(ConfigError, match=message):
        config.load(path).paths_per_kind()
