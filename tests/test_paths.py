import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from edrom import config, mapping, paths, sim

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "map_small.lib"
R, C = 1e3, 20e-15


def build_folder(tmp_path, netlist_text):
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / "small_buf.spice").write_text(netlist_text)
    return tmp_path / "build"


def stand_in():
    return f"* rc stand-in for small_buf\n.subckt small_buf A Y VGND VPWR\nR1 A Y {R:g}\nC1 Y VGND {C:g}\n.ends\n"


def mapped(tmp_path, case, top):
    folder = tmp_path / "map"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "mapped.v")
    return folder


def ladder_delay(slew, derate, fraction, load):
    """50% delay of the two-section RC ladder driven by a ramp, from the ramp's middle:
    the ramp response is the mean of the step response over the ramp."""
    c1, c2 = C, C + load
    # v1' = ((u - v1) / R - (v1 - v2) / R) / c1, v2' = ((v1 - v2) / R) / c2
    a = np.array([[-2 / (R * c1), 1 / (R * c1)], [1 / (R * c2), -1 / (R * c2)]])
    poles, vectors = np.linalg.eig(a)
    # from rest, the step response is x = x_dc - V diag(e^(p t)) V^-1 x_dc, with x_dc = (1, 1)
    weights = np.linalg.solve(vectors, -np.linalg.solve(a, np.array([1 / (R * c1), 0.0])))
    width = slew * derate / fraction

    def integral(t):
        # integral of the output's step response from 0 to t
        if t <= 0:
            return 0.0
        return t - float(np.real(sum(weight * vectors[1, number] * (math.exp(pole * t) - 1) / pole
                                     for number, (pole, weight) in enumerate(zip(poles, weights)))))

    def response(t):
        return (integral(t) - integral(t - width)) / width

    low, high = 0.0, width + 50 * R * c2
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle) < 0.5 else (low, middle)
    return low - width / 2


def test_two_cell_chain_against_a_hand_worked_ladder(tmp_path):
    build = build_folder(tmp_path, stand_in())
    folder = mapped(tmp_path, "paths_chain.v", "chain")
    settings = config.load(config.DEFAULT)
    results = paths.time_paths(LIBRARY, folder, "chain", build, settings.corner("tt"), None)
    assert [(result.path.kind, result.path.edge) for result in results] == list(paths.KINDS)
    # map_small: rise slews between 10 and 90%, fall between 20 and 80%, derated by 0.5
    for result in results:
        fraction = 0.8 if result.path.edge == "rise" else 0.6
        hand = ladder_delay(mapping.SLEW * 1e-9, 0.5, fraction, mapping.LOAD * 1e-12)
        assert result.spice == pytest.approx(hand, rel=0.02)
        assert [cell for _, cell, _, _ in result.path.arcs()] == ["small_buf", "small_buf"]
    assert "y 5.000 fF (output port, the load of set_load)" in paths.report(results, "a test")


def test_path_that_no_vector_sensitises_is_false_and_fails(tmp_path):
    build = tmp_path / "build"
    folder = mapped(tmp_path, "paths_contrary.v", "contrary")
    settings = config.load(config.DEFAULT)
    results = paths.time_paths(LIBRARY, folder, "contrary", build, settings.corner("tt"), None)
    assert all(result.false for result in results)
    assert "false, no vector sensitises it" in paths.report(results, "a test")
    with pytest.raises(paths.PathError, match="every max path is false, so no max path is compared"):
        paths.check(results)


def test_deck_whose_ngspice_run_fails_fails_the_check(tmp_path):
    # a transistor whose model the deck does not load
    build = build_folder(tmp_path, stand_in().replace(".ends", "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends"))
    folder = mapped(tmp_path, "paths_chain.v", "chain")
    settings = config.load(config.DEFAULT)
    with pytest.raises(paths.PathError, match="timed paths: chain_max_rise"):
        paths.time_paths(LIBRARY, folder, "chain", build, settings.corner("tt"), None)


@pytest.mark.parametrize("error, fails", [(0.0999, False), (0.1001, True), (-0.1001, True)])
def test_path_error_just_past_the_bound(error, fails):
    found = paths.TimedPath("max", "rise", "a", "y", [paths.Stage("a", "in", "rise", None, 0.1, 0, 0),
                                                      paths.Stage("y", "out", "rise", None, 0.1, 0, 1.0)])
    results = [paths.Result(found, {}, 1e-9 / (1 + error), error),
               paths.Result(paths.TimedPath("min", "rise", "a", "y", found.stages), {}, 1e-9, 0.0)]
    if fails:
        with pytest.raises(paths.PathError, match=r"max rise path a to y"):
            paths.check(results)
    else:
        paths.check(results)


REPORT = """edrom path {kind} {edge}
Startpoint: a (input port clocked by virtual)
Endpoint: y (output port clocked by virtual)
Path Group: virtual
Path Type: {kind}

   0.002000    0.100000    0.000000    0.000000 {mark} a (in)
               0.100000    0.000000    0.000000 {mark} u1/A (small_buf)
   0.005000    0.050000    0.040000    0.040000 {mark} u1/Y (small_buf)
               0.050000    0.000000    0.040000 {mark} y (out)
                                       0.040000   data arrival time
"""


def report_text(kinds=paths.KINDS):
    return "".join(REPORT.format(kind=kind, edge=edge, mark="^" if edge == "rise" else "v") for kind, edge in kinds)


def test_report_is_read_into_four_paths():
    found = paths.parse_report(report_text(), "test")
    assert [(path.kind, path.edge, path.arrival) for path in found] == [(*kind, 0.04) for kind in paths.KINDS]
    assert found[0].arcs() == [("u1", "small_buf", "A", "Y")]
    assert found[0].stages[2].cap == 0.005 and found[0].stages[1].cap is None


def test_report_missing_a_path_or_with_a_wrong_edge_fails():
    with pytest.raises(paths.PathError, match="not \\[\\('max', 'rise'\\)"):
        paths.parse_report(report_text(paths.KINDS[:3]), "test")
    with pytest.raises(paths.PathError, match="starts with a fall"):
        paths.parse_report(report_text().replace("0.000000 ^ a (in)", "0.000000 v a (in)", 1), "test")
    with pytest.raises(paths.PathError, match="incomplete"):
        paths.parse_report(report_text().replace("Endpoint: y (output port clocked by virtual)", "", 1), "test")


def test_mapped_netlist_with_an_assign_or_a_garbled_connection_fails(tmp_path):
    text = (CASES / "paths_chain.v").read_text()
    for bad, says in ((text.replace("wire n;", "wire n;\n  assign y = n;"), "cannot read 'assign y = n'"),
                      (text.replace(".A(n)", ".A(n + 1)"), "connects A to 'n \\+ 1'")):
        path = tmp_path / "mapped.v"
        path.write_text(bad)
        with pytest.raises(paths.PathError, match=says):
            paths.read_verilog(path, "chain")
    with pytest.raises(paths.PathError, match="no mapped netlist"):
        paths.read_verilog(tmp_path / "none.v", "chain")
