import csv
import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from edrom import cli, config, extract, kitlib, netlist, sim, study

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "study_small.lib"
BUF = "sky130_fd_sc_hd__buf_8"
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]


@pytest.fixture(scope="module")
def cfg():
    return config.load()


def with_small_kit(cfg):
    return dataclasses.replace(cfg, corners={"tt": dataclasses.replace(cfg.corner("tt"), liberty=SMALL)})


def forbid_runs(monkeypatch):
    def forbidden(*args, **kwargs):
        raise AssertionError("a deck was run")

    monkeypatch.setattr(sim, "run_all", forbidden)


def line_of(path, text, after=""):
    lines = path.read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if after in line)
    return next(number for number in range(start, len(lines)) if text in lines[number]) + 1


# kit table values

def test_kit_values_are_read_only_when_asked():
    tables = kitlib.cell(SMALL, "study_rc", values=True).pins["X"].timing[0].tables
    assert tables["cell_fall"].values == [[0.71, 0.73, 0.79], [0.92, 0.95, 1.01]]
    assert tables["rise_transition"].values == [[4.41, 4.45, 4.83], [4.47, 4.52, 4.90]]
    plain = kitlib.cell(SMALL, "study_rc").pins["X"].timing[0].tables["cell_fall"]
    assert not hasattr(plain, "values")
    assert (plain.index_1, plain.index_2) == (tables["cell_fall"].index_1, tables["cell_fall"].index_2)


def test_kit_values_of_another_shape_fail():
    line = line_of(SMALL, "values(", 'cell ("study_rc_short_row")')
    with pytest.raises(kitlib.KitError, match=re.escape(f"{SMALL}:{line}: cell_fall has 2 rows of 2, 3 values, "
                                                        "its index needs 2 rows of 3")):
        kitlib.cell(SMALL, "study_rc_short_row", values=True)
    assert kitlib.cell(SMALL, "study_rc_short_row").name == "study_rc_short_row"


def test_kit_buf_8_value_at_a_grid_point(cfg):
    tables = kitlib.cell(cfg.corner("tt").liberty, BUF, values=True).pins["X"].timing[0].tables
    assert tables["cell_rise"].values[0][:3] == [0.0612234, 0.0643212, 0.0764559]
    assert all(len(row) == 7 for row in tables["fall_transition"].values)


def test_zero_kit_value_fails_before_any_run(cfg, monkeypatch):
    forbid_runs(monkeypatch)
    netlists = {kind: CASES / "study_rc_plain.spice" for kind in study.NETLISTS}
    line = line_of(SMALL, "cell_fall", 'cell ("study_rc_zero")')
    with pytest.raises(study.StudyError, match=re.escape(
            f"study_rc_zero A_X_positive: cell_fall of the kit is 0 at slew 0.5, load 0.01 "
            f"({SMALL}:{line})")):
        study.setup(with_small_kit(cfg), "tt", "study_rc_zero", netlists)


# points

def test_points_are_the_corners_and_the_centre_on_the_grid():
    assert study.grid_points([1, 2, 4], [10, 20, 40]) == [(1, 10), (1, 40), (4, 10), (4, 40), (2, 20)]
    assert study.grid_points([1, 2], [10, 20]) == [(1, 10), (1, 20), (2, 10), (2, 20)]


@pytest.mark.parametrize("values, expected", [({"B0": 1.0, "B1": 3.0}, ("B1", 3.0)),
                                              ({"B1": 3.0, "B0": 1.0}, ("B1", 3.0)),
                                              ({"B0": 2.0, "B1": 2.0}, ("B0", 2.0))])
def test_slowest_state_in_both_orders(values, expected):
    assert study.slowest_state(values) == expected


# medians

def offsets(base, *steps):
    found = list(base)
    for step in steps:
        found = [a + b for a, b in zip(found, step)]
    return found


def test_negative_kit_value_keeps_the_sense_of_a_step():
    key = ("A_X_positive", (1.5, 0.0005), "cell_fall")
    kit = {key: -0.02}
    values = {"kit": {key: -0.01}, "plain": {key: -0.012}, "c_only": {key: -0.012}, "supplies_shorted": {key: -0.012},
              "full": {key: -0.008}}
    found = study.changes(kit, values)
    assert found["kit netlist against the kit's table"][key] == pytest.approx(50, abs=1e-9)
    assert found["plain layout netlist against the kit netlist"][key] == pytest.approx(-10, abs=1e-9)
    assert found["resistance of the supply nets"][key] == pytest.approx(20, abs=1e-9)


def test_medians_per_group_by_hand():
    # one arc at two points, each value given as the kit's value moved by a percentage
    points = ((0.1, 0.01), (0.5, 0.1))
    keys = [("A_X_positive", point, quantity) for point in points for quantity in study.QUANTITIES]
    kit = dict(zip(keys, [2.0, 4.0, 5.0, 10.0, 1.0, 2.0, 8.0, 4.0]))
    kit_netlist = [-10, -30, 5, 20, -20, 0, 15, 40]
    plain = offsets(kit_netlist, [1, 2, 3, 4, 5, 6, 7, 8])
    c_only = offsets(plain, [2] * 8)
    supplies_shorted = offsets(c_only, [-1] * 8)
    full = offsets(supplies_shorted, [0, 0, 0, 0, 0, 0, 2, 10])
    values = {kind: {key: kit[key] * (1 + percent / 100) for key, percent in zip(keys, found)}
              for kind, found in (("kit", kit_netlist), ("plain", plain), ("c_only", c_only),
                                  ("supplies_shorted", supplies_shorted), ("full", full))}

    found = study.medians(kit, values)
    expected = {
        "kit netlist against the kit's table": {"all": 2.5, "delay": -15, "slew": 17.5, "rise": -2.5, "fall": 10},
        "plain layout netlist against the kit netlist": {"all": 4.5, "delay": 3.5, "slew": 5.5, "rise": 4,
                                                         "fall": 5},
        "extracted capacitance": dict.fromkeys(study.GROUPS, 2),
        "resistance of signal nets": dict.fromkeys(study.GROUPS, -1),
        "resistance of the supply nets": {"all": 0, "delay": 0, "slew": 1, "rise": 0, "fall": 0},
        "full RC against the kit's table": {"all": 8, "delay": -11, "slew": 25, "rise": 0.5, "fall": 16},
    }
    assert list(found) == list(expected)
    for step, groups in expected.items():
        assert list(found[step]) == list(study.GROUPS)
        for group, value in groups.items():
            assert found[step][group] == pytest.approx(value, rel=1e-9, abs=1e-9), (step, group)


# shorting

def nodes_of(found):
    return ({device.name: device.nodes for device in found.devices},
            {item.name: (item.a, item.b) for item in found.resistors},
            {item.name: (item.a, item.b) for item in found.capacitors})


def test_every_resistor_shorted():
    found = netlist.read(CASES / "study_short.spice", "study_short")
    shorted = study.short(found, found.resistors)
    devices, resistors, capacitors = nodes_of(shorted)
    assert shorted.ports == found.ports
    assert devices == {"X0": ["Y", "A", "VGND", "VNB"], "X1": ["Y", "A", "VPWR", "VPB"],
                       "X2": ["Y", "a_5.t0", "VGND", "VNB"]}
    assert [(device.model, device.params) for device in shorted.devices] == \
        [(device.model, device.params) for device in found.devices]
    assert resistors == {}
    # C0, C2 and C4 lie within one net and are dropped
    assert capacitors == {"C1": ("Y", "VGND"), "C3": ("Y", "VNB"), "C5": ("a_5.t0", "VNB")}


def test_supply_resistors_shorted(tmp_path):
    found = netlist.read(CASES / "study_short.spice", "study_short")
    chosen = study.supply_resistors(found, SUPPLIES)
    assert [item.name for item in chosen] == ["R5", "R6", "R7"]
    shorted = study.short(found, chosen)
    devices, resistors, capacitors = nodes_of(shorted)
    assert devices == {"X0": ["Y.t0", "A.t0", "VGND", "VNB"], "X1": ["Y.t1", "A.t1", "VPWR", "VPB"],
                       "X2": ["Y.t1", "a_5.t0", "VGND", "VNB"]}
    assert resistors == {"R0": ("A", "A.n1"), "R1": ("A.n1", "A.t0"), "R2": ("A.n1", "A.t1"),
                         "R3": ("Y.t0", "Y.t1"), "R4": ("Y.t1", "Y"), "R8": ("a_5.t0", "a_5.t1")}
    assert capacitors == {"C0": ("A.n1", "A.t0"), "C1": ("Y.t0", "VGND"), "C3": ("Y", "VNB"),
                          "C4": ("Y.t0", "Y.t1"), "C5": ("a_5.t1", "VNB")}
    netlist.write(shorted, tmp_path / "shorted.spice", "shorted")
    assert nodes_of(netlist.read(tmp_path / "shorted.spice", "study_short")) == (devices, resistors, capacitors)


def test_shorting_two_ports_together_fails():
    found = netlist.read(CASES / "study_joined.spice", "study_joined")
    with pytest.raises(study.StudyError, match="study_joined.spice: shorting its resistors joins the ports A, X$"):
        study.short(found, found.resistors)
    assert study.short(found, []).resistors == found.resistors


def test_resistor_from_a_supply_to_a_signal_fails():
    found = netlist.Netlist("cell", ["A", "VPWR"], resistors=[netlist.Resistor("R9", "VPWR.n1", "A.t0", 5.0)],
                            source="cell.spice")
    with pytest.raises(study.StudyError, match="cell.spice: resistor R9 joins VPWR.n1 and A.t0"):
        study.supply_resistors(found, SUPPLIES)


def test_derived_netlists(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "study_short.spice", extracted / "study_short.spice")
    shutil.copy(CASES / "study_short.spice", extracted / "study_short.plain.spice")
    (tmp_path / "run" / "extract" / "study_short" / "ext").mkdir(parents=True)
    shutil.copy(CASES / "study_short.ext", tmp_path / "run" / "extract" / "study_short" / "ext" / "study_short.ext")
    paths, shorted = study.derive("study_short", CASES / "study_kit.spice", SUPPLIES, tmp_path)
    assert shorted == {"c_only": 9, "supplies_shorted": 3}
    assert paths["plain"] == extracted / "study_short.plain.spice" and paths["full"] == extracted / "study_short.spice"

    kit_lines = paths["kit"].read_text().splitlines()
    assert kit_lines[1:] == [".subckt study_short A VGND VNB VPB VPWR Y",
                             "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8", "+ w=650000u l=150000u",
                             "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u", ".ends"]
    kit = netlist.read(paths["kit"], "study_short")
    assert [device.nodes for device in kit.devices] == [["Y", "A", "VGND", "VNB"], ["Y", "A", "VPWR", "VPB"]]

    c_only = netlist.read(paths["c_only"], "study_short")
    assert (len(c_only.resistors), len(c_only.capacitors)) == (0, 3)
    assert c_only.devices[0].params == "ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15"
    supplies_shorted = netlist.read(paths["supplies_shorted"], "study_short")
    assert (len(supplies_shorted.resistors), len(supplies_shorted.capacitors)) == (6, 5)
    once = {item.name: item.value for item in netlist.read(paths["coupling_once"], "study_short").capacitors}
    assert once == pytest.approx({"C0": 1e-15, "C1": 2e-15, "C2": 3e-15, "C3": 2e-15, "C4": 5e-15, "C5": 6e-15},
                                 abs=1e-24)
    assert all(device.params.endswith("nrd=0 nrs=0")
               for device in netlist.read(paths["nrd_zero"], "study_short").devices)


# missing netlists

@pytest.mark.parametrize("present, missing", [(("full",), "plain"), (("plain",), "full"), (("plain", "full"), "kit")])
def test_missing_netlist_fails_naming_it(cfg, tmp_path, monkeypatch, present, missing):
    forbid_runs(monkeypatch)
    paths = {"plain": tmp_path / "extracted" / f"{BUF}.plain.spice", "full": tmp_path / "extracted" / f"{BUF}.spice",
             "kit": tmp_path / "nokit.spice" if missing == "kit" else cfg.kit.spice}
    for kind in present:
        paths[kind].parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "char_buffer.spice", paths[kind])
    with pytest.raises(study.StudyError, match=f"^{re.escape(str(paths[missing]))}: no such netlist$"):
        study.prepare(cfg, "tt", BUF, tmp_path, kit_spice=paths["kit"])
    assert not (tmp_path / "study").exists()


def test_missing_netlist_given_to_the_setup_fails_naming_it(cfg, tmp_path, monkeypatch):
    forbid_runs(monkeypatch)
    netlists = {kind: CASES / "study_rc_plain.spice" for kind in study.NETLISTS}
    netlists["c_only"] = tmp_path / "study_rc.c_only.spice"
    with pytest.raises(study.StudyError, match=f"{re.escape(str(netlists['c_only']))}: no such netlist"):
        study.setup(with_small_kit(cfg), "tt", "study_rc", netlists)


def test_missing_netlist_stops_the_command(tmp_path, capsys, monkeypatch):
    forbid_runs(monkeypatch)
    assert cli.main(["--build", str(tmp_path), "study", "kit-offset", "--cells", "buf_8", "--workers", "1"]) == 1
    assert f"{tmp_path / 'extracted' / (BUF + '.plain.spice')}: no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_ports_in_another_order_fail(cfg, tmp_path):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text((CASES / "study_rc_plain.spice").read_text().replace("A VGND VNB VPB VPWR X",
                                                                            "X VGND VNB VPB VPWR A"))
    netlists = {kind: CASES / "study_rc_plain.spice" for kind in study.NETLISTS}
    netlists["full"] = swapped
    with pytest.raises(study.StudyError, match="swapped.spice: ports X VGND VNB VPB VPWR A differ from "
                                               "A VGND VNB VPB VPWR X of"):
        study.setup(with_small_kit(cfg), "tt", "study_rc", netlists)


# the step script on an rc stand-in

@pytest.fixture(scope="module")
def stand_in(cfg, tmp_path_factory):
    """study_rc with the kit and plain netlists alike, 0.5 pF of extracted capacitance, 200 ohm more on
    the signal path, and a supply branch that the output cannot see. Every resistor of the stand-in
    cannot be shorted, since the input reaches the output through resistors alone, so c_only is
    written by hand; supplies_shorted is made from the full netlist as the study makes it."""
    folder = tmp_path_factory.mktemp("study")
    full = netlist.read(CASES / "study_rc_full.spice", "study_rc")
    netlist.write(study.short(full, study.supply_resistors(full, SUPPLIES)), folder / "supplies_shorted.spice",
                  "study_rc with its supplies shorted")
    netlists = {"kit": CASES / "study_rc_plain.spice", "plain": CASES / "study_rc_plain.spice",
                "c_only": CASES / "study_rc_c_only.spice", "supplies_shorted": folder / "supplies_shorted.spice",
                "full": CASES / "study_rc_full.spice"}
    small = with_small_kit(cfg)
    found = study.setup(small, "tt", "study_rc", netlists)
    result = study.run(found, 2, folder / "run", folder / "cache")

    # floor: the full netlist with its elements in another order, and at a tenfold tighter reltol
    reordered = study.setup(small, "tt", "study_rc", {**netlists, "full": CASES / "study_rc_full_reordered.spice"})
    values, _, _, _ = study.measure(reordered, 2, folder / "reordered", folder / "cache")
    options = sim.OPTIONS
    sim.OPTIONS = options.replace("reltol=1e-5", "reltol=1e-6")
    try:
        assert sim.OPTIONS != options
        tight, _, _, _ = study.measure(found, 2, folder / "tight", folder / "tight_cache")
    finally:
        sim.OPTIONS = options
    floor = max(abs(other["full"][key] - result.values["full"][key]) / found.kit[key] * 100
                for other in (values, tight) for key in found.kit)
    return folder, found, result, floor


def test_stand_in_counts_and_kit_values(stand_in):
    _, found, result, _ = stand_in
    assert found.per_netlist == 10 and found.transients == 50 == result.transients
    # kit and plain are one file, so the second runs from the cache
    assert (result.ran, result.cached) == (40, 1)
    assert found.kit[("A_X_positive", (0.5, 0.01), "cell_fall")] == pytest.approx(0.95e-9, rel=1e-12, abs=0)
    assert found.kit[("A_X_positive", (0.05, 0.1), "rise_transition")] == pytest.approx(4.83e-9, rel=1e-12, abs=0)
    assert len(found.kit) == 20 and result.entries == 20


def test_stand_in_supply_step_is_zero_within_the_floor(stand_in):
    _, found, result, floor = stand_in
    # measured: the reordered netlist gives the same values, the tighter reltol moves an entry by up
    # to 0.012% of the kit value, and the supply step by up to 0.0031%
    changes = study.changes(found.kit, result.values)
    supply = changes["resistance of the supply nets"]
    assert max(abs(change) for change in supply.values()) <= floor
    assert all(abs(value) <= floor for value in result.medians["resistance of the supply nets"].values())
    assert all(change == 0 for change in changes["plain layout netlist against the kit netlist"].values())
    assert all(change > 1 for change in changes["extracted capacitance"].values())
    assert all(change > 1 for change in changes["resistance of signal nets"].values())


def test_stand_in_outputs(stand_in):
    folder, found, result, _ = stand_in
    study.write_csv([result], folder / "kit_offset.csv")
    with open(folder / "kit_offset.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 5 * 20
    assert {row["netlist"] for row in rows} == set(study.NETLISTS)
    assert {row["slowest_state"] for row in rows} == {"none"}
    text = study.report([result], "tt", "`edrom study kit-offset` at a test")
    assert "## study_rc" in text and "| step | all | delay | slew | rise | fall |" in text
    assert not any(step.startswith("alternative") for step in result.medians)
    for step in result.medians:
        assert len(re.findall(rf"^\| {re.escape(step)}( \| [+-]\d+\.\d\d){{5}} \|$", text, re.MULTILINE)) == 1


def capacitors(*items):
    found = netlist.Netlist("cell", ["A", "Y", "VGND", "VNB"], source="hand")
    found.capacitors = [netlist.Capacitor(f"C{number}", a, b, value) for number, (a, b, value) in enumerate(items)]
    return found


def test_model_resistance_switched_off_on_every_device():
    found = capacitors()
    found.devices = [netlist.Device("X0", ["Y", "A", "VGND", "VNB"], "sky130_fd_pr__nfet_01v8", "w=0.65 l=0.15"),
                     netlist.Device("X1", ["Y", "A", "VPWR", "VPB"], "sky130_fd_pr__pfet_01v8_hvt", "")]
    changed = study.with_devices(found, extract.model_resistance_off)
    assert [device.params for device in changed.devices] == ["w=0.65 l=0.15 nrd=0 nrs=0", "nrd=0 nrs=0"]
    assert [device.params for device in found.devices] == ["w=0.65 l=0.15", ""]
    again = study.with_devices(changed, extract.model_resistance_off)
    assert [device.params for device in again.devices] == ["w=0.65 l=0.15 nrd=0 nrs=0", "nrd=0 nrs=0"]


def test_variant_is_measured_against_the_full_netlist():
    key = ("A_X_positive", (0.1, 0.01), "cell_rise")
    kit = {key: 2.0}
    values = {"kit": {key: 2.0}, "plain": {key: 2.0}, "c_only": {key: 2.0}, "supplies_shorted": {key: 2.0},
              "full": {key: 2.2}, "variant_hrhc": {key: 2.3}, "variant_lrlc": {key: 2.1}}
    found = study.changes(kit, values)
    assert found["alternative: extraction hrhc"][key] == pytest.approx(5, abs=1e-9)
    assert found["alternative: extraction lrlc"][key] == pytest.approx(-5, abs=1e-9)


def test_model_resistance_comes_back_when_every_resistor_is_shorted():
    assert extract.model_resistance_on("ad=0.1 w=0.65 l=0.15 nrd=0 nrs=0") == "ad=0.1 w=0.65 l=0.15"
    assert extract.model_resistance_on("w=0.65 l=0.15") == "w=0.65 l=0.15"
