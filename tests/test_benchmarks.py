import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from edrom import netlist, network, sarn

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def script(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benchmarks" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


reduction = script("reduction")
cells = script("cells")


def net_of(case, name="P"):
    nets, _ = network.partition(netlist.read(CASES / f"reduce_{case}.spice"))
    return nets[name]


# exact admittance

def test_one_pole_by_hand():
    net = net_of("pole")
    G, C = reduction.stamp(net, net.boundary)
    frequency = 1e11
    s = 2j * np.pi * frequency
    expected = s * 0.1e-15 + s * 1e-15 * 1e-3 / (1e-3 + s * 1e-15)
    found = reduction.exact_admittance(G, C, 1, [frequency])
    assert found.shape == (1, 1, 1)
    assert found[0, 0, 0] == pytest.approx(expected, rel=1e-12)


def test_singular_inner_matrix():
    pole = net_of("pole")
    net = network.Net("P", boundary=["P"], internal=["P.n1", "P.n2"], resistors=pole.resistors,
                      capacitors=pole.capacitors)
    G, C = reduction.stamp(net, net.boundary)
    with pytest.raises(reduction.BenchError, match="singular"):
        reduction.exact_admittance(G, C, 1, [1e9])


# bounds on one result

def result(order=10, **changes):
    row = {"net": "P", "go_error": 0.0, "c0_error": 0.0, "ac_error": 0.0, "kept": 10, "states": 40,
           "islands": 3, **changes}
    return {"order": order, "nets": [row]}


@pytest.mark.parametrize("key, bound", [("go_error", reduction.DC_BOUND), ("c0_error", reduction.DC_BOUND),
                                        ("ac_error", reduction.AC_BOUND)])
def test_error_bound(key, bound):
    assert reduction.failures(result(**{key: 0.99 * bound})) == []
    assert len(reduction.failures(result(**{key: 1.01 * bound}))) == 1
    assert len(reduction.failures(result(**{key: math.nan}))) == 1


def test_kept_count():
    assert reduction.failures(result(kept=10)) == []
    assert reduction.failures(result(kept=9)) == ["net P: 9 poles kept"]
    assert reduction.failures(result(kept=11)) == ["net P: 11 poles kept"]
    assert reduction.failures(result(kept=5, states=8)) == []
    assert len(reduction.failures(result(kept=10, states=8))) == 1


def test_result_without_an_error():
    broken = result()
    del broken["nets"][0]["ac_error"]
    with pytest.raises(KeyError):
        reduction.failures(broken)


def test_worst_in_both_orders():
    expected = np.eye(2)[None]
    assert reduction.worst(expected + np.diag([1e-3, 0.1])[None], expected) == pytest.approx(0.1, rel=1e-9)
    assert reduction.worst(expected + np.diag([0.1, 1e-3])[None], expected) == pytest.approx(0.1, rel=1e-9)


# time against size

def timing(nodes, order, power):
    seconds = 2e-6 * nodes ** power
    return {"nodes": nodes, "order": order, "nets": [{"seconds": 0.25 * seconds}, {"seconds": 0.75 * seconds}]}


def test_exponents():
    results = [timing(nodes, order, power) for nodes in (10000, 1000, 5000) for order, power in ((0, 1.5), (10, 2.0))]
    results.append(timing(1000, 20, 1.0))
    fitted = reduction.exponents(results, (0, 10, 20))
    assert fitted[0][0] == pytest.approx(1.5, abs=1e-9)
    assert fitted[0][1] == [1000, 5000, 10000]
    assert fitted[10][0] == pytest.approx(2.0, abs=1e-9)
    assert fitted[20] is None


# model against its net

def test_check_on_grid():
    net = net_of("grid")
    model = sarn.reduce(network.multiport(net), 5.0, order=0)
    found = reduction.check(net, model, 0)
    assert found["go_error"] < 1e-9 and found["c0_error"] < 1e-9
    assert found["ac_error"] < 0.05


def test_check_needs_a_rate_left_out():
    net = net_of("pole")
    model = sarn.reduce(network.multiport(net), 5.0, order=1)
    with pytest.raises(reduction.BenchError, match="1 poles"):
        reduction.check(net, model, 1)


# runs

def test_child_on_missing_netlist(tmp_path):
    with pytest.raises(reduction.BenchError, match="no such netlist"):
        reduction.run(tmp_path / "absent.spice", 0)


def test_sizes_too_small():
    with pytest.raises(SystemExit):
        reduction.main(["--sizes", "99"])


# limit on the cell comparison

def test_misses():
    worst = {"a 0": 1.01e-9, "b 0": 0.99e-9, "c 0": math.nan, "d 0": cells.LIMIT}
    assert cells.misses(worst) == ["a 0", "c 0"]


def test_piece(tmp_path):
    path = tmp_path / "reduced.spice"
    path.write_text(".subckt cell A B VNB\n"
                    "RA__1 A A__s1 100\nRA__2 A__s1 A__s2 200\nCA__1 A__s2 VNB 1f\n"
                    "R0 A A.n1 50\nRAB__1 B AB__s1 10\nRB__1 B B__s1 10\nCB__1 B__s1 VNB 1f\nC0 A B 1f\n"
                    "RA___1 A_ A___s1 10\nCA___1 A___s1 VNB 1f\n.ends\n")
    found = cells.piece(netlist.read(path), "A", ["A"])
    assert [item.name for item in found.resistors] == ["RA__1", "RA__2"]
    assert [item.name for item in found.capacitors] == ["CA__1"]
    assert found.boundary == ["A"] and found.internal == ["A__s1", "A__s2"]


# cell comparison on files

NAME = "sky130_fd_sc_hd__x"
REDUCED = ".subckt sky130_fd_sc_hd__x A VNB\nCA__1 A VNB {}\n.ends\n"


@pytest.fixture
def folders(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "path", list(sys.path))
    monkeypatch.setattr(cells, "ROOT", tmp_path)
    monkeypatch.setattr(cells, "CELLS", ["x"])
    monkeypatch.setattr(cells, "MODES", [0])
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / f"{NAME}.spice").write_text(".subckt sky130_fd_sc_hd__x A VNB\nR0 A A.n1 1k\nC0 A.n1 VNB 1f\n"
                                             ".ends\n")
    for side, value in (("before", "1f"), ("after", "1.5f")):
        (tmp_path / side / "0").mkdir(parents=True)
        (tmp_path / side / "0" / f"{NAME}.spice").write_text(REDUCED.format(value))
    for side in ("before", "after"):
        (tmp_path / side / "0" / f"{NAME}.json").write_text('{"nets": {"A": {"reduced": true, "spectrum": [1e12]}}}')
    return tmp_path


def compared(root):
    return cells.difference(root / "before", root / "after")


def test_difference_by_hand(folders):
    assert compared(folders) == {"x 0": pytest.approx(0.5, rel=1e-12)}
    (folders / "after" / "0" / f"{NAME}.spice").write_text(REDUCED.format("1f"))
    assert compared(folders) == {"x 0": 0.0}


@pytest.mark.parametrize("missing", ["before/0/sky130_fd_sc_hd__x.json", "before/0/sky130_fd_sc_hd__x.spice",
                                     "after/0/sky130_fd_sc_hd__x.json", "after/0/sky130_fd_sc_hd__x.spice",
                                     "build/extracted/sky130_fd_sc_hd__x.spice"])
def test_difference_missing_file(folders, missing):
    (folders / missing).unlink()
    with pytest.raises(cells.BenchError, match=missing):
        compared(folders)


def test_difference_without_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "path", list(sys.path))
    with pytest.raises(cells.BenchError, match=f"before/fmax/sky130_fd_sc_hd__{cells.CELLS[0]}.json"):
        compared(tmp_path)


def test_difference_garbled_report(folders):
    (folders / "before" / "0" / f"{NAME}.json").write_text('{"nets": {"A": ')
    with pytest.raises(cells.BenchError, match=f"{NAME}.json"):
        compared(folders)


def test_difference_with_nothing_named_for_the_net(folders):
    for side in ("before", "after"):
        (folders / side / "0" / f"{NAME}.spice").write_text(REDUCED.replace("CA__1", "C1").format("1f"))
    worst = compared(folders)
    assert math.isnan(worst["x 0"])
    assert cells.misses(worst) == ["x 0"]


def test_difference_with_no_reduced_net(folders):
    for side in ("before", "after"):
        (folders / side / "0" / f"{NAME}.json").write_text('{"nets": {"A": {"reduced": false, "spectrum": []}}}')
    with pytest.raises(cells.BenchError, match="no reduced net"):
        compared(folders)


@pytest.mark.parametrize("side", ["before", "after"])
def test_difference_with_a_net_reduced_on_one_side_only(folders, side):
    (folders / side / "0" / f"{NAME}.json").write_text(
        '{"nets": {"A": {"reduced": true, "spectrum": [1e12]}, "B": {"reduced": true, "spectrum": [1e12]}}}')
    with pytest.raises(cells.BenchError, match="other nets reduced"):
        compared(folders)
