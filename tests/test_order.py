import math
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from edrom import compare, config, netlist, network, order, sim
from edrom.netlist import Capacitor, Resistor

CASES = Path(__file__).parent / "cases"
LADDER = CASES / "reduce_ladder.spice"
BUF = "sky130_fd_sc_hd__buf_8"


def single_pole(r=1e3, c=1e-15):
    return network.Net("N", ["P"], ["x"], [Resistor("R0", "P", "x", r)], [Capacitor("C0", "x", network.REFERENCE, c)])


# rises

def test_error_rising_by_one_part_in_a_thousand_fails():
    series = [("0", 0.5), ("1", 0.0614), ("2", 0.0614 * 1.001)]
    assert order.rises(series, 2 * order.ROUNDING) == [("1", "2", 0.0614, 0.0614 * 1.001)]


def test_error_flat_within_the_rounding_floor_passes():
    # two errors at the rounding floor may differ by one floor each
    floor = order.ROUNDING
    assert order.rises([("4", 1e-14), ("6", 1e-14 + 2 * floor)], 2 * floor) == []
    assert order.rises([("4", 1e-14), ("6", 1e-14 + 2.01 * floor)], 2 * floor) != []


def test_falling_error_in_either_order_of_two_nets():
    assert order.rises([("0", 0.3), ("1", 0.2), ("2", 0.1)], 0.0) == []
    assert order.rises([("0", 0.1), ("1", 0.2), ("2", 0.3)], 0.0) == [("0", "1", 0.1, 0.2), ("1", "2", 0.2, 0.3)]


# second computations

def test_break_frequency_of_a_single_pole_net_by_hand():
    # Y = sC / (1 + sRC) against order 0's sC: the error is w R C, which reaches 5% at
    # w = 0.05 / RC; the fastest mode is 1 / RC
    net = single_pole()
    rate = order.fastest_rate(network.multiport(net))
    assert rate == pytest.approx(1e12, rel=1e-9)
    frequencies = order.sweep(rate)
    assert frequencies[0] == pytest.approx(1e6) and frequencies[-1] == pytest.approx(1e12 / (2 * math.pi))
    G, C = network.net_matrices(net, sparse=True)
    full_y = network.admittance(G, C, 1, frequencies)
    reduced = network.Net("N", ["P"], [], [], [Capacitor("C0", "P", network.REFERENCE, 1e-15)])
    found = order.net_study(net, reduced, "0", 0, rate, frequencies, full_y, 1e9)
    hand = 0.05 / (2 * math.pi * 1e-12)
    step = 10 ** (1 / order.PER_DECADE)
    assert hand <= found.break_frequency < hand * step
    assert found.worst == pytest.approx(1.0, rel=1e-6)
    # up to f_max the error is w R C at the last swept frequency below 1 GHz
    last = frequencies[frequencies <= 1e9].max()
    assert 1e9 / step < last <= 1e9
    assert found.up_to_fmax == pytest.approx(2 * math.pi * last * 1e-12, rel=1e-6)


def test_fastest_rate_against_a_dense_generalised_eigh():
    found = netlist.read(LADDER, negative=False)
    nets, _ = network.partition(found)
    port = network.multiport(nets["A"])
    _, _, Gcc = port.blocks(port.G)
    _, _, Ccc = port.blocks(port.C)
    dense = scipy.linalg.eigh(Gcc.toarray(), Ccc.toarray(), eigvals_only=True)
    assert len(port.states) >= 3
    assert order.fastest_rate(port) == pytest.approx(dense.max(), rel=1e-6)


def test_numpy_error_against_an_ngspice_ac_run_of_the_written_reduced_net(tmp_path):
    paths, reports = order.reduce_orders("reduce_ladder", LADDER, tmp_path / "reduced", 5.0, 1e9)
    full_nets, _ = network.partition(netlist.read(LADDER, negative=False))
    reduced = netlist.read_reduced(paths["1"], paths["1"].with_suffix(".json"), "reduce_ladder")
    net = network.partition(reduced)[0]["A"]
    ports = net.boundary
    deck = compare.ac_run("ladder_A_1", net, ports, 1e11)
    frequencies, spice_y = compare.admittance_of(deck, sim.run(deck, tmp_path / "ac"), ports)
    assert frequencies.size == 5 * compare.PER_DECADE + 1
    G, C = network.net_matrices(full_nets["A"], sparse=True)
    full_y = network.admittance(G, C, len(ports), frequencies)
    G, C = network.net_matrices(net, sparse=True)
    numpy_y = network.admittance(G, C, len(ports), frequencies)
    by_numpy = order.entry_error(full_y, numpy_y)
    by_spice = order.entry_error(full_y, spice_y)
    # ngspice's own solve sits near 2e-9 of the entry, so the two agree to that below it
    assert by_numpy.max() > 1e-4
    seen = by_numpy > 1e-5
    assert seen.sum() >= 15
    assert by_spice[seen] == pytest.approx(by_numpy[seen], rel=1e-3)
    assert np.abs(by_spice - by_numpy).max() < 1e-8


# the study of one case cell

def test_ladder_falls_with_order_and_reports_the_nets_without_internal_nodes(tmp_path):
    paths, reports = order.reduce_orders("reduce_ladder", LADDER, tmp_path / "reduced", 5.0, 1e9)
    assert list(paths) == ["0", "1", "2", "3", "4", "6", "8", "fmax"]
    found = order.ac_study(order.Cell("reduce_ladder", 1e9), LADDER, paths, reports)
    assert found.rises == []
    assert sorted(found.unchanged) == ["VGND", "Y"]
    ladder = {entry.order: entry for entry in found.nets if entry.net == "A"}
    assert ladder["0"].worst > ladder["2"].worst > ladder["4"].worst
    # every state of the ladder is kept from order 8 on, so the error is rounding
    states = len(network.multiport(network.partition(netlist.read(LADDER, negative=False))[0]["A"]).states)
    assert ladder["8"].kept == states == 7 and ladder["6"].kept == 6
    assert ladder["8"].worst < 2 * order.ROUNDING and ladder["6"].worst > 1e-6
    text = order.report([found], "a test")
    assert "the nets VGND, Y have no internal node" in text or "the nets Y, VGND have no internal node" in text
    assert "The port AC error of no net rises with order." in text


def test_two_modes_of_nearly_equal_rate_fall_by_the_diagonal_scale(tmp_path):
    case = CASES / "order_equal_modes.spice"
    paths, reports = order.reduce_orders("order_equal_modes", case, tmp_path, 5.0, 1e9)
    found = order.ac_study(order.Cell("order_equal_modes", 1e9), case, paths, reports)
    assert found.rises == []
    worst = {entry.order: entry.worst for entry in found.nets}
    assert worst["0"] > worst["1"] > 0.1 and worst["2"] < 2 * order.ROUNDING

    # the transfer entry's error relative to itself rises from 3.7 to 71 times the entry
    full = network.partition(netlist.read(case, negative=False))[0]["N"]
    frequencies = order.sweep(order.fastest_rate(network.multiport(full)))
    G, C = network.net_matrices(full, sparse=True)
    full_y = network.admittance(G, C, 2, frequencies)
    relative = []
    for label in ("0", "1"):
        net = network.partition(netlist.read_reduced(paths[label], paths[label].with_suffix(".json"),
                                                     "order_equal_modes"))[0]["N"]
        G, C = network.net_matrices(net, sparse=True)
        reduced_y = network.admittance(G, C, 2, frequencies)
        relative.append(float((np.abs(reduced_y[:, 0, 1] - full_y[:, 0, 1]) / np.abs(full_y[:, 0, 1])).max()))
    assert relative == pytest.approx([3.69, 71.4], rel=2e-3)


def test_boundary_other_than_the_full_net_fails():
    net = single_pole()
    other = network.Net("N", ["Q"], [], [], [Capacitor("C0", "Q", network.REFERENCE, 1e-15)])
    with pytest.raises(order.StudyError, match="other boundary nodes in the reduced netlist at order 0"):
        order.net_study(net, other, "0", 0, 1e12, order.sweep(1e12), np.zeros((1, 1, 1)), 1e9)
    with pytest.raises(order.StudyError, match="other boundary nodes"):
        order.net_study(net, None, "0", 0, 1e12, order.sweep(1e12), np.zeros((1, 1, 1)), 1e9)


def test_sweep_below_its_start_fails():
    with pytest.raises(order.StudyError, match="is not above 1e\\+06 Hz"):
        order.sweep(2 * math.pi * 1e6)


# cpu time

@pytest.mark.parametrize("text, says", [
    (None, "no such log"),
    ("Transient analysis time = 0.25\nTransient analysis time = 0.25\n", "2 'Transient analysis time' lines"),
    ("nothing here\n", "0 'Transient analysis time' lines"),
    ("Transient analysis time = fast\n", "cannot read"),
    ("Transient analysis time = 0\n", "is 0.0"),
])
def test_cpu_time_missing_repeated_or_garbled_fails(tmp_path, text, says):
    log = tmp_path / "deck.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(order.StudyError, match=says):
        order.cpu_seconds(log)


def test_cpu_time_is_read():
    log_text = "Total analysis time = 1\n  Transient analysis time = 0.125 \n"
    path = Path(__file__).parent / "cases" / "order_cpu.log"
    assert path.read_text() == log_text
    assert order.cpu_seconds(path) == 0.125


# arcs

def test_arc_rise_above_its_own_floor_is_a_miss():
    labels = ["0", "1", "2", "fmax"]
    arcs = {"0": {"a": {"worst": 0.10}, "b": {"worst": 0.30}},
            "1": {"a": {"worst": 0.20}, "b": {"worst": 0.20}},
            "2": {"a": {"worst": 0.205}, "b": {"worst": 0.10}},
            "fmax": {"a": {"worst": 0.9}, "b": {"worst": 0.9}}}
    floor = {"a": {"worst": 0.01}, "b": {"worst": 0.01}}
    assert order.arc_rises(arcs, floor, labels) == [("a", "0", "1", 0.10, 0.20)]
    floor["a"]["worst"] = 0.0049
    assert order.arc_rises(arcs, floor, labels) == [("a", "0", "1", 0.10, 0.20), ("a", "1", "2", 0.20, 0.205)]


def test_cpu_time_of_one_deck_on_two_netlists(tmp_path):
    settings = config.load(config.DEFAULT)
    buffer = CASES / "char_buffer.spice"
    seconds = order.cpu_times(settings, settings.corner("tt"), BUF, {"full": buffer, "again": buffer}, tmp_path)
    assert list(seconds) == ["full", "again"] and all(value > 0 for value in seconds.values())
    deck = (tmp_path / f"{BUF}_cpu_full.sp").read_text().splitlines()
    assert deck[deck.index(".endc") - 1] == "rusage trantime"


def test_worst_over_the_nets_in_both_orders():
    nets = [order.NetOrder("A", "0", 2, 0, 0.3, 1e9, None, 1e12, 0.01),
            order.NetOrder("B", "0", 2, 0, 0.5, 1e9, None, 1e12, 0.02),
            order.NetOrder("A", "1", 2, 1, 0.2, 1e9, None, 1e12, 0.01),
            order.NetOrder("B", "1", 2, 1, 0.1, 1e9, None, 1e12, 0.02)]
    for listed in (nets, nets[::-1]):
        assert order.worst_by_order(order.Cell("x", 1e9, listed)) == {"0": 0.5, "1": 0.2}


def test_study_over_its_limit_with_the_arcs_stops_before_any_run(tmp_path, monkeypatch):
    def forbidden(*args, **kwargs):
        raise AssertionError("the study went past its limit")

    monkeypatch.setattr(order, "reduce_orders", forbidden)
    monkeypatch.setattr(sim, "run_all", forbidden)
    settings = config.load()
    settings.transients = {**settings.transients, "study": {BUF: 1}}
    (tmp_path / "extracted").mkdir()
    for name in (f"{BUF}.spice", f"{BUF}.plain.spice"):
        (tmp_path / "extracted" / name).write_text((CASES / "char_buffer.spice").read_text())

    # ten CPU decks, and both edges of A to X at the four grid corners on ten netlists
    with pytest.raises(order.StudyError, match=f"^{BUF} at tt: 90 transients counted, over the limit of 1$"):
        order.study_cell(settings, "tt", BUF, tmp_path, 5.0, 1e9, True, 1)
