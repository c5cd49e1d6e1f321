import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from edrom import config, kitlib, mapping, paths, sim

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "map_small.lib"
WRITTEN = Path(__file__).parent.parent / "liberty" / "edrom_tt.lib"
INV = "sky130_fd_sc_hd__inv_1"
R, C = 1e3, 20e-15
COUNT = config.load(config.DEFAULT).paths_per_kind()


def build_folder(tmp_path, netlist_text):
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / "small_buf.spice").write_text(netlist_text)
    return tmp_path / "build"


def stand_in():
    return f"* rc stand-in for small_buf\n.subckt small_buf A Y VGND VPWR\nR1 A Y {R:g}\nC1 Y VGND {C:g}\n.ends\n"


def mapped(tmp_path, case, top, liberty=LIBRARY):
    folder = tmp_path / "map"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "mapped.v")
    mapping.mark(folder, top, CASES / case, liberty)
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
    results = paths.time_paths(LIBRARY, folder, "chain", build, settings.corner("tt"), None, COUNT)
    assert [(result.path.kind, result.path.edge) for result in results] == list(paths.KINDS)
    # map_small: rise slews between 10 and 90%, fall between 20 and 80%, derated by 0.5
    for result in results:
        fraction = 0.8 if result.path.edge == "rise" else 0.6
        hand = ladder_delay(mapping.SLEW * 1e-9, 0.5, fraction, mapping.LOAD * 1e-12)
        assert result.spice == pytest.approx(hand, rel=0.02)
        assert [cell for _, cell, _, _ in result.path.arcs()] == ["small_buf", "small_buf"]
    assert "y 5.000 fF (output port, the load of set_load)" in paths.report(results, "a test", COUNT)


def test_path_that_no_vector_sensitises_is_false_and_fails(tmp_path):
    build = tmp_path / "build"
    folder = mapped(tmp_path, "paths_contrary.v", "contrary")
    settings = config.load(config.DEFAULT)
    results = paths.time_paths(LIBRARY, folder, "contrary", build, settings.corner("tt"), None, COUNT)
    assert all(result.false for result in results)
    assert "false, no vector sensitises it" in paths.report(results, "a test", COUNT)
    # the design has two paths of each kind, fewer than the count
    with pytest.raises(paths.PathError, match=rf"every max rise path tried is false \(2 tried, up to {COUNT} per "
                                              r"kind\), so no max rise path is compared"):
        paths.check(results, COUNT)


def test_false_worst_path_gives_way_to_the_next_true_one(tmp_path):
    build = build_folder(tmp_path, stand_in())
    folder = mapped(tmp_path, "paths_false_worst.v", "false_worst")
    settings = config.load(config.DEFAULT)
    results = paths.time_paths(LIBRARY, folder, "false_worst", build, settings.corner("tt"), None, COUNT)

    # the long path to y is the worst max path and the short one the worst min path
    worst = {"max": "a, u1, u2, u3, u5, y", "min": "a, u4, u5, y"}
    expected = []
    for kind, edge in paths.KINDS:
        expected += [(kind, edge, 1, worst[kind], True), (kind, edge, 2, "c, v1, v2, v3, z", False)]
    assert [(result.path.kind, result.path.edge, result.path.rank, result.path.label, result.false)
            for result in results] == expected
    assert all(result.spice > 0 for result in results if not result.false)

    text = paths.report(results, "a test", COUNT)
    assert "| max rise | 1 | a, u1, u2, u3, u5, y | small_buf small_buf small_buf small_nand2 |" in text
    assert "| max rise | 2 | c, v1, v2, v3, z | small_buf small_buf small_buf |" in text
    assert "Path 2 of its kind: c, v1, v2, v3, z." in text
    assert "false, no vector sensitises it" in text

    # the stand-ins do not follow the made-up tables, so only the choice of paths is judged
    for result in results:
        if not result.false:
            result.error = 0.0
    paths.check(results, COUNT)


def test_paths_all_false_within_the_count_fail_naming_it(tmp_path):
    folder = mapped(tmp_path, "paths_all_false.v", "all_false")
    settings = config.load(config.DEFAULT)
    results = paths.time_paths(LIBRARY, folder, "all_false", tmp_path / "build", settings.corner("tt"), None,
                               COUNT)

    # 32 paths of each kind, so exactly the count of each is tried
    assert [(result.path.kind, result.path.edge, result.path.rank) for result in results] == [
        (*kind, rank) for kind in paths.KINDS for rank in range(1, COUNT + 1)]
    assert all(result.false for result in results)
    text = paths.report(results, "a test", COUNT)
    assert text.count("false, no vector sensitises it") == 4 * COUNT
    assert "| max rise | 1 | a, b0, g0, b1, g1, b2, g2, b3, g3, b4, g4, y |" in text
    with pytest.raises(paths.PathError) as raised:
        paths.check(results, COUNT)
    for kind, edge in paths.KINDS:
        assert (f"every {kind} {edge} path tried is false ({COUNT} tried, up to {COUNT} per kind), so no {kind} "
                f"{edge} path is compared") in str(raised.value)


def test_deck_whose_ngspice_run_fails_fails_the_check(tmp_path):
    # a transistor whose model the deck does not load
    build = build_folder(tmp_path, stand_in().replace(".ends", "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends"))
    folder = mapped(tmp_path, "paths_chain.v", "chain")
    settings = config.load(config.DEFAULT)
    with pytest.raises(paths.PathError, match="timed paths: chain_max_rise"):
        paths.time_paths(LIBRARY, folder, "chain", build, settings.corner("tt"), None, COUNT)


@pytest.mark.parametrize("error, fails", [(0.0999, False), (0.1001, True), (-0.1001, True)])
def test_path_error_just_past_the_bound(error, fails):
    stages = [paths.Stage("a", "in", "rise", None, 0.1, 0, 0), paths.Stage("y", "out", "rise", None, 0.1, 0, 1.0)]
    results = [paths.Result(paths.TimedPath(kind, edge, "a", "y", stages), {}, 1e-9, 0.0)
               for kind, edge in paths.KINDS]
    results[0] = paths.Result(results[0].path, {}, 1e-9 / (1 + error), error)
    if fails:
        with pytest.raises(paths.PathError, match=r"max rise path a, y"):
            paths.check(results, COUNT)
    else:
        paths.check(results, COUNT)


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


def report_text(kinds=paths.KINDS, starts=("a",)):
    """A report whose every kind holds a path from each start, in that order."""
    text = ""
    for kind, edge in kinds:
        mark = "^" if edge == "rise" else "v"
        for number, start in enumerate(starts):
            path = REPORT.format(kind=kind, edge=edge, mark=mark)
            if number:
                path = path[path.index("\n") + 1:]
            text += path.replace("Startpoint: a ", f"Startpoint: {start} ").replace(f"{mark} a (in)",
                                                                                   f"{mark} {start} (in)")
    return text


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


def test_report_holds_the_paths_of_each_kind_in_order():
    found = paths.parse_report(report_text(starts=("a", "b", "c")), "test")
    assert [(path.kind, path.edge, path.rank, path.startpoint) for path in found] == [
        (*kind, rank, start) for kind in paths.KINDS for rank, start in enumerate(("a", "b", "c"), 1)]
    assert found[1].label == "b, u1, y"


# the true path is the last within the count, or one past it
@pytest.mark.parametrize("count, passes", [(3, True), (2, False)])
def test_true_path_just_within_or_just_past_the_count(monkeypatch, count, passes):
    found = paths.parse_report(report_text(starts=("a", "b", "c", "d")), "test")
    asked = []

    def stub(design, functions, path):
        asked.append((path.kind, path.edge, path.startpoint))
        return ({}, {}) if path.startpoint == "c" else None

    monkeypatch.setattr(paths, "sensitise", stub)
    results = paths.choose(None, None, found, count)
    starts = ("a", "b", "c")[:count]
    assert asked == [(*kind, start) for kind in paths.KINDS for start in starts]
    assert [result.false for result in results] == [start != "c" for kind in paths.KINDS for start in starts]
    for result in results:
        if not result.false:
            result.spice, result.error = 40e-12, 0.0
    if passes:
        paths.check(results, count)
    else:
        with pytest.raises(paths.PathError) as raised:
            paths.check(results, count)
        assert str(raised.value).count(f"tried is false ({count} tried, up to {count} per kind)") == 4


def write_stand_in(build, cell, ports):
    folder = build / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(f".subckt {cell} {' '.join(ports)}\nR1 A Y 1k\n.ends\n")


def test_side_load_takes_the_capacitance_of_its_net_edge_as_opensta(tmp_path):
    folder = mapped(tmp_path, "paths_fanout.v", "fanout", WRITTEN)
    build = tmp_path / "build"
    write_stand_in(build, INV, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    design = paths.read_verilog(folder / "mapped.v", "fanout")
    functions = paths.functions_of(WRITTEN, [INV])
    corner = config.load(config.DEFAULT).corner("tt")

    # each max path's deck, a rising a giving a falling n and the other way round
    found = {path.edge: path for path in paths.report_paths(WRITTEN.resolve(), folder / "mapped.v", "fanout", folder, 1)
             if path.kind == "max"}
    decks, totals = {}, {}
    for edge, path in found.items():
        assert path.stages[2].pin == "u1/Y"
        _, levels = paths.sensitise(design, functions, path)
        text = paths.path_deck(f"fanout_{edge}", path, design, functions, WRITTEN, build, corner, None, levels).text
        loads = re.findall(r"^cload\d+ n_n 0 (\S+)$", text, re.M)
        assert len(loads) == 1
        net_edge = path.stages[2].edge
        decks[net_edge] = float(loads[0]) * 1e12
        # n drives two inv_1 inputs, so OpenSTA's cap on u1/Y is twice the side pin's
        totals[net_edge] = path.stages[2].cap / 2
    assert decks["rise"] == pytest.approx(0.002257094) and decks["fall"] == pytest.approx(0.002084422)

    # report_net has no edge option and gives each load pin's lowest to highest figure
    script = folder / "net.tcl"
    script.write_text(f"read_liberty {WRITTEN.resolve()}\nread_verilog mapped.v\nlink_design fanout\n"
                      "report_net -digits 6 n\n")
    text = mapping.run("sta", ["-no_init", "-no_splash", "-exit", script.name], folder / "net.log")
    figures = re.findall(r"^\s*u[23]/A input \(sky130_fd_sc_hd__inv_1\) (\d\.\d+)-(\d\.\d+)$", text, re.M)
    assert len(figures) == 2 and figures[0] == figures[1]
    low, high = (float(value) for value in figures[0])
    assert sorted(decks.values()) == pytest.approx([low, high], abs=5e-7)
    assert decks == pytest.approx(totals, abs=5e-7)


def edited(tmp_path, old, new):
    text = WRITTEN.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "edited.lib"
    copy.write_text(text.replace(old, new))
    return copy


def test_pin_without_edge_values_falls_back_to_its_capacitance(tmp_path):
    assert paths.pin_capacitance(WRITTEN, INV, "A", "rise") == (0.002257094, "rise_capacitance")
    assert paths.pin_capacitance(WRITTEN, INV, "A", "fall") == (0.002084422, "fall_capacitance")
    plain = edited(tmp_path, "rise_capacitance : 0.002257094;\n            fall_capacitance : 0.002084422;\n", "")
    for edge in ("rise", "fall"):
        assert paths.pin_capacitance(plain, INV, "A", edge) == (0.002170758, "capacitance")


@pytest.mark.parametrize("old, new, error, says", [
    ("rise_capacitance : 0.002257094;", "rise_capacitance : 0.0022x57;", kitlib.KitError,
     "rise_capacitance is not a number: 0.0022x57"),
    ("rise_capacitance : 0.002257094;", "", paths.PathError, "pin A of sky130_fd_sc_hd__inv_1 has fall_capacitance "
                                                             "without the other edge's"),
    ("fall_capacitance : 0.002084422;", "fall_capacitance : -0.002084422;", paths.PathError,
     "fall_capacitance of sky130_fd_sc_hd__inv_1 pin A is negative"),
    ("capacitance : 0.002170758;\n            rise_capacitance : 0.002257094;\n"
     "            fall_capacitance : 0.002084422;\n", "", paths.PathError,
     "pin A of sky130_fd_sc_hd__inv_1 has no capacitance"),
])
def test_garbled_edge_capacitance_fails_on_either_edge(tmp_path, old, new, error, says):
    library = edited(tmp_path, old, new)
    for edge in ("rise", "fall"):
        with pytest.raises(error, match=re.escape(says)):
            paths.pin_capacitance(library, INV, "A", edge)
