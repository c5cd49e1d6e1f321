import json
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from edrom import netlist, synth
from edrom.config import ConfigError
from edrom.netlist import Capacitor, Resistor
from edrom.network import Net, ReductionError

CASES = Path(__file__).parent / "cases"
REFERENCE = "VNB"

# boundary nodes as the partition rules give them, worked from the case files
BOUNDARY = {
    ("ladder", "A"): ["A", "A.t1", "A.n5"],
    ("ladder", "VNB"): ["VNB.t0"],
    ("cutset", "B"): ["B", "B.t1"],
    ("cutset", "D"): ["D", "D.t1"],
    ("symmetric", "S"): ["S", "S.t1", "S.t2"],
    ("cluster", "K"): ["K", "K.t1", "K.t2", "K.t3", "K.t4", "K.t5", "K.t6", "K.t7", "K.t8"],
}
FULL = 100


def load(case):
    return netlist.read(CASES / f"reduce_{case}.spice")


def elements(source, nodes):
    inside = set(nodes) | {REFERENCE}
    return [element for element in source
            if {element.a, element.b} <= inside and {element.a, element.b} & set(nodes)]


def stamp(nodes, resistors, capacitors):
    index = {node: number for number, node in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    C = np.zeros((len(nodes), len(nodes)))
    for matrix, items, admittance in ((G, resistors, lambda value: 1 / value),
                                      (C, capacitors, lambda value: value)):
        for item in items:
            value = admittance(item.value)
            ends = [index.get(item.a), index.get(item.b)]
            for end in ends:
                if end is not None:
                    matrix[end, end] += value
            if None not in ends:
                matrix[ends[0], ends[1]] -= value
                matrix[ends[1], ends[0]] -= value
    return G, C


def full_network(case, name):
    source = load(case)
    owner = netlist.net_of(source)
    boundary = BOUNDARY[(case, name)]
    internal = [node for node in source.nodes()
                if owner[node] == name and node not in boundary and node != REFERENCE]
    nodes = boundary + internal
    return stamp(nodes, elements(source.resistors, nodes), elements(source.capacitors, nodes)), len(boundary)


def reduced_network(case, name, order, directory):
    # the net is written reduced whatever the size rule would pick
    source = load(case)
    _, _, reductions = synth.reduce_nets(source, order=order)
    written = directory / f"{case}_{name}_{order}.spice"
    netlist.write(synth.assemble(source, reductions, [name]), written, "forced reduction")
    back = netlist.read(written)
    boundary = BOUNDARY[(case, name)]
    stars = [node for node in back.nodes() if node.startswith(f"{name}__s")]
    nodes = boundary + stars
    matrices = stamp(nodes, elements(back.resistors, nodes), elements(back.capacitors, nodes))
    return matrices, back, reductions[name]


def admittance(G, C, ports, frequencies):
    result = []
    for frequency in frequencies:
        matrix = G + 2j * np.pi * frequency * C
        inner = matrix[ports:, ports:]
        value = matrix[:ports, :ports]
        if inner.size:
            value = value - matrix[:ports, ports:] @ np.linalg.solve(inner, matrix[ports:, :ports])
        result.append(value)
    return np.array(result)


def modal(G, C, ports):
    # eliminate the nodes without capacitance, then expand in the modes of eigh
    n = G.shape[0]
    free = [node for node in range(ports, n) if not np.any(C[node])]
    keep = [node for node in range(n) if node not in free]
    if free:
        inverse = np.linalg.solve(G[np.ix_(free, free)], G[np.ix_(free, keep)])
        G = G[np.ix_(keep, keep)] - G[np.ix_(keep, free)] @ inverse
        C = C[np.ix_(keep, keep)]
    p = ports
    values, vectors = scipy.linalg.eigh(G[p:, p:], C[p:, p:])
    a = G[:p, p:] @ vectors
    b = C[:p, p:] @ vectors
    zero = values <= 1e-9 * values.max() if values.size else values.astype(bool)
    conductance = G[:p, :p].copy()
    capacitance = C[:p, :p].copy()
    for number, rate in enumerate(values):
        x, y = a[:, number], b[:, number]
        if zero[number]:
            capacitance -= np.outer(y, y)
            continue
        conductance -= np.outer(x, x) / rate
        capacitance += np.outer(x, x) / rate ** 2 - (np.outer(x, y) + np.outer(y, x)) / rate
    residues = a - b * values
    return conductance, capacitance, values, zero, residues


def truncated(G, C, ports, order, frequencies):
    conductance, capacitance, values, zero, residues = modal(G, C, ports)
    result = []
    for frequency in frequencies:
        s = 2j * np.pi * frequency
        value = conductance + s * capacitance
        for number in range(min(order, len(values))):
            if not zero[number]:
                rate = values[number]
                residue = residues[:, number]
                value = value - s * s / (rate * rate * (s + rate)) * np.outer(residue, residue)
        result.append(value)
    return np.array(result)


def sweep(G, C, ports):
    _, _, values, _, _ = modal(G, C, ports)
    top = values.max() if values.size else 1e12
    return np.logspace(6, np.log10(10 * top / (2 * np.pi)), 30)


def first_moment(G, C, ports):
    p = ports
    if G.shape[0] == p:
        return C
    transfer = np.vstack([np.eye(p), -np.linalg.solve(G[p:, p:], G[p:, :p])])
    return transfer.T @ C @ transfer


@pytest.mark.parametrize("case, name", list(BOUNDARY))
@pytest.mark.parametrize("order", [0, 1, 2, FULL])
def test_written_network_matches_numpy(case, name, order, tmp_path):
    (G, C), ports = full_network(case, name)
    (Gr, Cr), _, _ = reduced_network(case, name, order, tmp_path)
    frequencies = sweep(G, C, ports)

    expected = truncated(G, C, ports, order, frequencies)
    found = admittance(Gr, Cr, ports, frequencies)
    scale = np.abs(expected).max(axis=(1, 2))
    assert np.all(np.abs(found - expected).max(axis=(1, 2)) <= 1e-7 * scale)

    if order == FULL:
        extracted = admittance(G, C, ports, frequencies)
        assert np.all(np.abs(found - extracted).max(axis=(1, 2)) <= 1e-7 * scale)


@pytest.mark.parametrize("case, name", list(BOUNDARY))
@pytest.mark.parametrize("order", [0, 2, FULL])
def test_total_capacitance_is_kept(case, name, order, tmp_path):
    (G, C), ports = full_network(case, name)
    _, capacitance, _, _, _ = modal(G, C, ports)
    total = capacitance.sum()

    source = load(case)
    _, _, reductions = synth.reduce_nets(source, order=order)
    reduction = reductions[name]
    boundary = BOUNDARY[(case, name)]
    nodes = boundary + [f"{name}__s{number}" for number in range(1, reduction.stars + 1)]
    Gr, Cr = stamp(nodes, reduction.resistors, reduction.capacitors)
    assert first_moment(Gr, Cr, ports).sum() == pytest.approx(total, rel=1e-9, abs=0)


READ_BACK = [(case, name, order) for case, name in BOUNDARY for order in (0, 2, FULL)]


@pytest.mark.parametrize("case, name, order", READ_BACK)
def test_total_capacitance_read_back(case, name, order, tmp_path):
    (G, C), ports = full_network(case, name)
    _, capacitance, _, _, _ = modal(G, C, ports)
    (Gr, Cr), _, _ = reduced_network(case, name, order, tmp_path)
    assert first_moment(Gr, Cr, ports).sum() == pytest.approx(capacitance.sum(), rel=1e-9, abs=0)


def test_odd_mode_star_gets_a_resistor_to_vnb():
    _, _, reductions = synth.reduce_nets(load("symmetric"), order=2)
    reduction = reductions["S"]
    assert reduction.stars == 2
    residues = reduction.model.residues
    assert abs(residues[:, 1].sum()) < 1e-12 * np.abs(residues[:, 1]).max()

    def ends(node):
        return sorted(other for item in reduction.resistors for other in (item.a, item.b)
                      if node in (item.a, item.b) and other != node)

    # the centre node S has no share in the odd mode
    assert ends("S__s1") == ["S", "S.t1", "S.t2"]
    assert ends("S__s2") == ["S.t1", "S.t2", "VNB"]
    assert [(item.a, item.b) for item in reduction.capacitors[:2]] == [("S__s1", "VNB"), ("S__s2", "VNB")]


def star_admittance(conductances, ground, value, s):
    total = conductances.sum() + ground + s * value
    return np.diag(conductances) - np.outer(conductances, conductances) / total


@pytest.mark.parametrize("total, ground", [(0.1001, False), (0.0999, True), (-0.5, False), (0.0, True)])
def test_star_realises_the_mode(total, ground):
    # residue whose largest entry is 1 and whose sum is set by the case
    residue = np.array([1.0, -0.6, total - 0.4])
    rate = 3e13
    conductances, to_ground, value = synth.star(rate, residue)
    assert (to_ground > 0) == ground
    assert value > 0
    assert (conductances.sum() + to_ground) / value == pytest.approx(rate, rel=1e-14)

    # the star must add exactly the mode term above its own DC and first moment
    K = np.outer(residue, residue) / rate
    for s in 2j * np.pi * np.array([1e9, 1e12, 1e14]):
        dc = star_admittance(conductances, to_ground, value, 0)
        found = star_admittance(conductances, to_ground, value, s) - dc
        expected = s * K / rate - s * s * K / (rate * (s + rate))
        assert np.abs(found - expected).max() <= 1e-12 * np.abs(expected).max()


def test_entries_at_rounding_level_are_skipped():
    noise = synth.ULPS * np.finfo(float).eps
    matrix = np.array([[2.0, -noise * 2.0, 0.0],
                       [-noise * 2.0, 1.0, -noise * 2.0 * 1.01],
                       [0.0, -noise * 2.0 * 1.01, 0.5]])
    branches = list(synth.branches(matrix, ["a", "b", "c"]))
    pairs = {(a, b) for a, b, _ in branches}
    assert ("a", "b") not in pairs
    assert ("b", "c") in pairs
    assert ("a", "c") not in pairs
    assert {("a", REFERENCE), ("b", REFERENCE), ("c", REFERENCE)} <= pairs


def net_with(nodes, resistors, capacitors):
    net = Net("N", boundary=["N"], internal=[f"N.n{number}" for number in range(nodes - 1)])
    net.resistors = [Resistor(f"R{number}", "N", "VNB", 1.0) for number in range(resistors)]
    net.capacitors = [Capacitor(f"C{number}", "N", "VNB", 1.0) for number in range(capacitors)]
    return net


@pytest.mark.parametrize("reduced, replaced", [
    ((4, 3, 2), False),
    ((4, 2, 2), True),
    ((5, 1, 1), False),
    ((4, 1, 1), True),
])
def test_reduced_net_must_be_smaller(reduced, replaced):
    # the extracted net has 4 nodes and 3 + 2 elements
    reduction = synth.Reduction(net_with(4, 3, 2))
    reduction.model = object()
    reduction.stars = reduced[0] - 1
    reduction.resistors = [None] * reduced[1]
    reduction.capacitors = [None] * reduced[2]
    assert reduction.smaller() == replaced


def test_replacement_rule_on_the_ladder():
    source = load("ladder")
    small, report = synth.reduce_netlist(source, order=0)
    assert report["nets"]["A"]["unreduced"] is False
    assert report["nets"]["A"]["after"] == report["nets"]["A"]["reduced"]
    assert report["nets"]["A"]["after"]["nodes"] == 3
    assert report["nets"]["VNB"]["after"] == {"nodes": 2, "resistors": 1, "capacitors": 1}
    assert report["unreduced"] == []
    assert not any(item.name == "R0" for item in small.resistors)

    large, report = synth.reduce_netlist(source, order=FULL)
    assert report["nets"]["A"]["unreduced"] is True
    assert report["nets"]["A"]["after"] == report["nets"]["A"]["before"]
    assert "A" in report["unreduced"]
    extracted = [item.name for item in large.resistors if "__" not in item.name]
    assert extracted[:10] == [f"R{number}" for number in range(10)]


def test_netlist_keeps_name_ports_devices_and_coupling():
    source = load("ladder")
    reduced, report = synth.reduce_netlist(source, order=1)
    assert reduced.name == source.name
    assert reduced.ports == source.ports
    assert reduced.devices == source.devices
    coupling = [item for item in reduced.capacitors if item.name == "C10"]
    assert coupling == [item for item in source.capacitors if item.name == "C10"]
    assert report["coupling_capacitors"] == 1
    assert report["cell_order"] == 1
    assert report["totals"]["before"] == {"nodes": 16, "resistors": 12, "capacitors": 14}


def test_cell_order_is_the_largest_kept_count():
    _, report = synth.reduce_netlist(load("cluster"), f_max=1.15e13 / (2 * np.pi * 5))
    assert report["nets"]["K"]["kept"] == 8
    assert report["cell_order"] == 8
    assert report["mode"] == "fmax"


def test_reduce_file_writes_netlist_and_spectrum(tmp_path):
    source = CASES / "reduce_cutset.spice"
    spice = tmp_path / "reduced" / "cutset.spice"
    summary = tmp_path / "reduced" / "cutset.json"
    report = synth.reduce_file(source, spice, summary, order=2)

    assert spice.read_text().splitlines()[0] == f"* edrom reduction of {source} at order 2"
    assert netlist.read(spice).ports == ["B", "D", "Y", "VGND", "VNB"]
    written = json.loads(summary.read_text())
    assert written == json.loads(json.dumps(report))
    assert written["mode"] == "order"
    assert written["order"] == 2
    assert written["a"] == 5.0
    assert written["f_max"] is None
    assert written["zero_caps"] == 0
    net = written["nets"]["D"]
    assert net["spectrum"][0] == 0.0
    assert net["spectrum"][1] == pytest.approx((1 / 500) * (1 / 2e-15 + 1 / 3e-15), rel=1e-9)
    assert net["kept"] == 2
    assert net["islands"] == 1
    assert set(net["before"]) == {"nodes", "resistors", "capacitors"}
    assert set(written["totals"]) == {"before", "after"}

    fmax = synth.reduce_file(source, spice, summary, f_max=37.5e9)
    assert spice.read_text().splitlines()[0] == (f"* edrom reduction of {source} at the f_max order "
                                                 f"{fmax['cell_order']} (f_max 3.75e+10 Hz, a 5)")


@pytest.mark.parametrize("a", [4.99, 10.01])
def test_a_outside_five_to_ten_is_rejected(a):
    with pytest.raises(ConfigError, match="a must be a number from 5 to 10"):
        synth.reduce_netlist(load("pole"), a=a, order=0)


@pytest.mark.parametrize("a", [5, 10])
def test_a_at_the_ends_is_accepted(a):
    _, report = synth.reduce_netlist(load("pole"), a=a, f_max=1e12 / (2 * np.pi * a) * (1 + 1e-9))
    assert report["a"] == a
    assert report["nets"]["P"]["kept"] == 1


@pytest.mark.parametrize("arguments, message", [
    ({}, "exactly one of f_max and order"),
    ({"f_max": 1e9, "order": 2}, "exactly one of f_max and order"),
    ({"order": -1}, "order must be a count"),
    ({"order": 1.5}, "order must be a count"),
    ({"f_max": 0.0}, "f_max must be a positive frequency"),
    ({"f_max": float("nan")}, "f_max must be a positive frequency"),
])
def test_bad_mode_is_rejected(arguments, message):
    with pytest.raises(ReductionError, match=message):
        synth.reduce_netlist(load("pole"), **arguments)


def test_garbled_net_stops_the_reduction():
    with pytest.raises(ReductionError, match="net E: .*not positive definite"):
        synth.reduce_netlist(load("indefinite"), order=0)
