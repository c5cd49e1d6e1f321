import json
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from edrom import netlist, network, sarn, synth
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
    ("islands", "I"): ["I", "I.t1", "I.t2"],
    ("common", "M"): ["M", "M.t1"],
    ("common", "Q"): ["Q", "Q.t1"],
    ("pole", "P"): ["P"],
    ("missed", "K"): ["K", "K.t1", "K.t2"],
    ("missed", "D"): ["D", "D.t1", "D.t2", "D.t3", "D.t4"],
    ("grid", "P"): ["P", "P.t1", "P.t2", "P.t3", "P.t4", "P.t5", "P.t6"],
    ("grid", "Q"): ["Q", "Q.t1", "Q.t2", "Q.t3", "Q.t4"],
    ("star_gate", "A"): ["A", "A.t2", "A.t0", "A.t1", "A.t3"],
    ("star_gate", "Y"): ["Y", "Y.t0", "Y.t1"],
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
    source = load(case)
    _, _, reductions = synth.reduce_nets(source, order=order)
    written = directory / f"{case}_{name}_{order}.spice"
    netlist.write(synth.assemble(source, reductions), written, "reduction")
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
    # directions of the internal nodes that hold no charge are eliminated first,
    # found from the null space by SVD, then the rest is expanded in the modes of eigh
    p = ports
    free = scipy.linalg.null_space(C[:, p:]) if C.shape[0] > p else np.zeros((0, 0))
    if free.size:
        rest = scipy.linalg.null_space(free.T)
        transform = scipy.linalg.block_diag(np.eye(p), np.hstack([rest, free]))
        G = transform.T @ G @ transform
        C = transform.T @ C @ transform
        keep = p + rest.shape[1]
        G = G[:keep, :keep] - G[:keep, keep:] @ np.linalg.solve(G[keep:, keep:], G[keep:, :keep])
        C = C[:keep, :keep]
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
    # order counts poles, and the zero modes are already in the capacitance
    conductance, capacitance, values, zero, residues = modal(G, C, ports)
    poles = np.flatnonzero(~zero)[:order]
    result = []
    for frequency in frequencies:
        s = 2j * np.pi * frequency
        value = conductance + s * capacitance
        for number in poles:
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
@pytest.mark.parametrize("order", [0, 1, 2, 10, FULL])
def test_written_network_matches_numpy(case, name, order, tmp_path):
    (G, C), ports = full_network(case, name)
    (Gr, Cr), _, _ = reduced_network(case, name, order, tmp_path)
    frequencies = sweep(G, C, ports)

    expected = truncated(G, C, ports, order, frequencies)
    found = admittance(Gr, Cr, ports, frequencies)
    scale = np.abs(expected).max(axis=(1, 2))
    assert np.all(np.abs(found - expected).max(axis=(1, 2)) <= 1e-9 * scale)

    # FULL keeps every pole of the small cases, not of the grid
    _, _, values, zero, _ = modal(G, C, ports)
    if order >= np.count_nonzero(~zero):
        extracted = admittance(G, C, ports, frequencies)
        assert np.all(np.abs(found - extracted).max(axis=(1, 2)) <= 1e-7 * scale)


@pytest.mark.parametrize("case, name", list(BOUNDARY))
@pytest.mark.parametrize("order", [0, 2, 10])
def test_sparse_path_matches_numpy(case, name, order):
    (G, C), ports = full_network(case, name)
    conductance, capacitance, values, zero, _ = modal(G, C, ports)
    poles = values[~zero][:order]

    # the written network is held to the same numpy model by test_written_network_matches_numpy
    nets, _ = network.partition(load(case))
    model = sarn.reduce(network.multiport(nets[name]), 5.0, order=order)
    assert np.allclose(model.rates, poles, rtol=1e-9, atol=0)
    assert np.abs(model.conductance - conductance).max() <= 1e-9 * np.abs(conductance).max()
    assert np.abs(model.capacitance - capacitance).max() <= 1e-9 * np.abs(capacitance).max()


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


def test_net_that_grows_is_still_replaced(tmp_path):
    # at full order A becomes 3 boundary nodes and 7 stars with more elements than before
    reduced, report = synth.reduce_netlist(load("ladder"), order=FULL)
    net = report["nets"]["A"]
    assert net["reduced"] and net["grew"]
    assert net["before"] == {"nodes": 11, "resistors": 10, "capacitors": 11}
    assert net["after"]["nodes"] == 10
    assert net["after"]["resistors"] + net["after"]["capacitors"] > 21
    assert "A" in report["grew"]
    assert not any(node.startswith("A.n") and node != "A.n5" for node in reduced.nodes())
    assert not any(item.name in {f"R{number}" for number in range(10)} for item in reduced.resistors)

    small, report = synth.reduce_netlist(load("ladder"), order=0)
    assert report["nets"]["A"]["reduced"] and not report["nets"]["A"]["grew"]
    assert report["nets"]["A"]["after"]["nodes"] == 3


def test_report_gives_the_shift_and_the_steps_of_each_net():
    # the Elmore rate of 1 kohm and 1 fF in order mode, the cut 2 pi a f_max in f_max mode
    _, report = synth.reduce_netlist(load("pole"), order=1)
    assert report["nets"]["P"]["shift"] == pytest.approx(1e12, rel=1e-12)
    assert report["nets"]["P"]["steps"] == 1
    _, report = synth.reduce_netlist(load("pole"), f_max=1e10)
    assert report["nets"]["P"]["shift"] == pytest.approx(2 * np.pi * 5.0 * 1e10, rel=1e-15)


def test_negative_elements_are_counted():
    reduced, report = synth.reduce_netlist(load("ladder"), order=FULL)
    resistors = sum(1 for item in reduced.resistors if item.value < 0)
    capacitors = sum(1 for item in reduced.capacitors if item.value < 0)
    assert report["totals"]["negative"] == {"resistors": resistors, "capacitors": capacitors}
    assert sum(net["negative"]["resistors"] for net in report["nets"].values()) == resistors
    assert sum(net["negative"]["capacitors"] for net in report["nets"].values()) == capacitors
    assert report["nets"]["Y"]["negative"] == {"resistors": 0, "capacitors": 0}


def test_grew_compares_nodes_and_elements():
    net = Net("N", boundary=["N"], internal=["N.n1", "N.n2"])
    net.resistors = [Resistor(f"R{number}", "N", "VNB", 1.0) for number in range(3)]
    net.capacitors = [Capacitor(f"C{number}", "N", "VNB", 1.0) for number in range(2)]
    for stars, resistors, capacitors, grew in [(2, 3, 2, False), (2, 4, 2, True), (2, 2, 4, True),
                                               (3, 1, 1, True), (0, 0, 0, False)]:
        reduction = synth.Reduction(net, model=object(), resistors=[None] * resistors,
                                    capacitors=[None] * capacitors, stars=stars)
        assert reduction.grew() == grew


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
    # two states, one of them the island's zero mode, leave one pole for order 2
    assert net["kept"] == 1
    assert net["islands"] == 1
    assert set(net["before"]) == {"nodes", "resistors", "capacitors"}
    assert set(written["totals"]) == {"before", "after", "negative"}
    assert set(net["negative"]) == {"resistors", "capacitors"}
    assert net["reduced"] is True and isinstance(net["grew"], bool)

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
    ({}, "give exactly one of f_max and order"),
    ({"f_max": 1e9, "order": 2}, "give exactly one of f_max and order"),
    ({"order": -1}, "order must be a count"),
    ({"order": 1.5}, "order must be a count"),
    ({"f_max": 0.0}, "f_max must be a positive frequency"),
    ({"f_max": float("nan")}, "f_max must be a positive frequency"),
])
def test_bad_mode_is_rejected(arguments, message):
    with pytest.raises(ReductionError, match=f"reduce_pole.spice: cell reduce_pole: {message}"):
        synth.reduce_netlist(load("pole"), **arguments)


def test_garbled_net_stops_the_reduction():
    with pytest.raises(ReductionError, match="reduce_indefinite.spice: cell reduce_indefinite: net E: "
                                             ".*not positive definite"):
        synth.reduce_netlist(load("indefinite"), order=0)


def synthesised(case, name, order=0):
    nets, _ = network.partition(load(case))
    return synth.synthesise(sarn.reduce(network.multiport(nets[name]), 5.0, order=order))


@pytest.mark.parametrize("name", ["CI", "GI"])
def test_remainder_just_inside_the_passivity_limit(name):
    resistors, capacitors, stars = synthesised("passive", name)
    assert stars == 0
    assert resistors and capacitors


@pytest.mark.parametrize("name, kind", [("CP", "capacitance"), ("GP", "conductance")])
def test_remainder_just_past_the_passivity_limit(name, kind):
    with pytest.raises(ReductionError, match=rf"net {name}: the {kind} outside the poles has the "
                                             r"eigenvalue -\S+, -1.01e-09 of its largest"):
        synthesised("passive", name)


def test_rounding_remainder_is_not_a_passivity_failure():
    # a remainder that the poles take up whole is zero to rounding of the model's C0
    scale = 1e-15
    noise = synth.ULPS * np.finfo(float).eps * scale
    synth.passive("N", "capacitance", np.array([[-0.99 * noise]]), scale)
    with pytest.raises(ReductionError, match="net N: the capacitance outside the poles"):
        synth.passive("N", "capacitance", np.array([[-1.01 * noise]]), scale)

    # the larger of the two limits holds, whichever it is
    synth.passive("N", "capacitance", np.diag([1e-22, -0.99 * noise]), scale)
    with pytest.raises(ReductionError, match="-1.01e-09 of its largest"):
        synth.passive("N", "capacitance", np.diag([1e-15, -1.01e-24]), scale)


def test_passivity_error_names_the_file_and_cell():
    with pytest.raises(ReductionError, match=r"reduce_passive.spice: cell reduce_passive: net CP: "
                                             r"the capacitance outside the poles has the eigenvalue -1.01e-24"):
        synth.reduce_netlist(load("passive"), order=0)


def test_indefinite_branches_between_ports_are_not_a_passivity_failure():
    # The slowest star of A takes its own DC admittance out of Go, and what is left
    # for the resistors between ports is indefinite, although the written net is
    # the exact order-1 model (test_written_network_matches_numpy). Go itself and
    # the remainder C are what the check reads.
    _, _, reductions = synth.reduce_nets(load("ladder"), order=1)
    model = reductions["A"].model
    branches = model.conductance.copy()
    for rate, residue in zip(model.rates, model.residues.T):
        conductances, ground, _ = synth.star(rate, residue)
        total = conductances.sum() + ground
        branches -= np.diag(conductances) - np.outer(conductances, conductances) / total
    values = np.linalg.eigvalsh(branches)
    assert values[0] < -0.1 * values[-1]
    assert np.linalg.eigvalsh(model.conductance)[0] >= -1e-12 * np.abs(model.conductance).max()
    assert reductions["A"].stars == 1


# read back by the reduction's own net map

def star_gate(directory):
    spice, report = directory / "star_gate.spice", directory / "star_gate.json"
    synth.reduce_file(CASES / "reduce_star_gate.spice", spice, report, order=2)
    return spice, report


@pytest.mark.parametrize("flipped", [False, True])
def test_star_to_vnb_reads_back_by_the_net_map(flipped, tmp_path):
    spice, report = star_gate(tmp_path)
    if flipped:
        spice.write_text(spice.read_text().replace("RA__11 A__s2 VNB", "RA__11 VNB A__s2"))
    back = netlist.read_reduced(spice, report)
    nets, coupling = network.partition(back)
    net = nets["A"]
    assert net.boundary == BOUNDARY[("star_gate", "A")]
    assert net.internal == ["A__s1", "A__s2"]
    assert [sorted((item.a, item.b)) for item in net.resistors if item.name == "RA__11"] == [["A__s2", "VNB"]]
    assert nets["Y"].internal == ["Y__s1"]
    assert nets["VGND"].boundary == ["VGND"] and not nets["VGND"].resistors
    assert [item.name for item in coupling] == ["C0", "C1"]

    (G, C), ports = full_network("star_gate", "A")
    frequencies = sweep(G, C, ports)
    expected = truncated(G, C, ports, 2, frequencies)
    found = admittance(*network.net_matrices(net), ports, frequencies)
    scale = np.abs(expected).max(axis=(1, 2))
    assert np.all(np.abs(found - expected).max(axis=(1, 2)) <= 1e-9 * scale)


def test_reduced_netlist_read_as_an_extraction_is_refused(tmp_path):
    spice, _ = star_gate(tmp_path)
    with pytest.raises(netlist.NetlistError, match=r"star_gate\.spice: resistors join the nets A, VNB"):
        network.partition(netlist.read(spice))


@pytest.mark.parametrize("old, new, message", [
    ("RA__2 ", "RZ__2 ", r"RZ__2 names the net Z, which \S+star_gate\.json does not list"),
    ("RA__2 ", "RVGND__2 ", r"RVGND__2 names the net VGND, which \S+star_gate\.json gives as not reduced"),
    ("A__s2", "A__s3", r"RA__6 ends on the star node A__s3, but \S+star_gate\.json gives net A 2 stars"),
    ("Y__s1", "VGND__s1", r"RY__1 ends on the star node VGND__s1, but \S+star_gate\.json gives net VGND 0 stars"),
    ("RA__2 A__s1 A.t2", "RA__2 A__s1 Y.t0", "RA__2 of net A ends on Y.t0 of net Y"),
    ("RA__11 A__s2 VNB", "RA__11 A__s2 Y__s1", "RA__11 of net A ends on Y__s1 of net Y"),
    ("C0 A Y", "C0 A__s1 Y", "C0 ends on the star node A__s1 but is not an element of net A"),
    ("C0 A Y", "R0 A Y", "resistors join the nets A, Y"),
])
def test_element_that_the_net_map_cannot_place_fails(old, new, message, tmp_path):
    spice, report = star_gate(tmp_path)
    text = spice.read_text()
    assert old in text
    spice.write_text(text.replace(old, new))
    with pytest.raises(netlist.NetlistError, match=r"star_gate\.spice: " + message):
        netlist.read_reduced(spice, report)


@pytest.mark.parametrize("net, key, value, message", [
    (None, "cell", "reduce_star_other", "a reduction of 'reduce_star_other', not of reduce_star_gate"),
    (None, "nets", {}, "no nets"),
    (None, "nets", [], "no nets"),
    ("A", "stars", "2", "net A: no valid reduced and stars entries"),
    ("A", "reduced", "true", "net A: no valid reduced and stars entries"),
    ("A", "reduced", False, "net A: no valid reduced and stars entries"),
    ("Y", "stars", -1, "net Y: no valid reduced and stars entries"),
])
def test_garbled_reduction_report_fails(net, key, value, message, tmp_path):
    spice, report = star_gate(tmp_path)
    content = json.loads(report.read_text())
    (content if net is None else content["nets"][net])[key] = value
    report.write_text(json.dumps(content))
    with pytest.raises(netlist.NetlistError, match=r"star_gate\.json: " + message):
        netlist.read_reduced(spice, report)


def test_net_missing_from_the_report_fails(tmp_path):
    spice, report = star_gate(tmp_path)
    content = json.loads(report.read_text())
    del content["nets"]["VPB"]
    report.write_text(json.dumps(content))
    with pytest.raises(netlist.NetlistError, match=r"star_gate\.spice: node VPB is on the net VPB, "
                                                  r"which \S+star_gate\.json does not list"):
        netlist.read_reduced(spice, report)


def test_truncated_reduction_report_fails(tmp_path):
    spice, report = star_gate(tmp_path)
    text = report.read_text()
    cut = text[:text.index('"nets"')]
    report.write_text(cut)
    line = cut.count("\n") + 1
    with pytest.raises(netlist.NetlistError, match=rf"star_gate\.json:{line}: not JSON"):
        netlist.read_reduced(spice, report)


def test_missing_reduction_report_fails(tmp_path):
    spice, report = star_gate(tmp_path)
    report.unlink()
    with pytest.raises(netlist.NetlistError, match=r"star_gate\.json: no such reduction report"):
        netlist.read_reduced(spice, report)


# buf_8 from the kit layout

BUF_8 = "sky130_fd_sc_hd__buf_8"


@pytest.fixture(scope="module")
def buf_8(tmp_path_factory):
    from edrom import config, extract, kitlib

    folder = tmp_path_factory.mktemp("buf_8")
    settings = config.load()
    extract.extract_cell(settings, BUF_8, folder)
    source = folder / "extracted" / f"{BUF_8}.spice"
    f_max = kitlib.fmax(settings.corner("tt").liberty, BUF_8)
    report = synth.reduce_file(source, folder / "reduced.spice", folder / "reduced.json",
                               a=settings.a, f_max=f_max)
    return netlist.read(source), netlist.read(folder / "reduced.spice"), report


def test_reduced_buf_8_holds_no_extracted_internal_node(buf_8):
    extracted, reduced, report = buf_8
    nets, _ = network.partition(extracted)
    internal = {node for net in nets.values() for node in net.internal}
    assert internal
    assert not internal.intersection(reduced.nodes())
    assert {net for net, entry in report["nets"].items() if entry["internal"]} == \
        {net for net, entry in report["nets"].items() if entry["reduced"]}
    assert reduced.devices == extracted.devices and reduced.ports == extracted.ports
    assert {(item.a, item.b, item.value) for item in reduced.resistors} != \
        {(item.a, item.b, item.value) for item in extracted.resistors}
    assert report["totals"]["after"] == {"nodes": len(reduced.nodes()), "resistors": len(reduced.resistors),
                                         "capacitors": len(reduced.capacitors)}


def test_reduced_buf_8_nets_match_numpy(buf_8):
    extracted, reduced, report = buf_8
    nets, _ = network.partition(extracted)
    checked = 0
    for name, net in nets.items():
        if not net.internal:
            continue
        ports = len(net.boundary)
        G, C = network.net_matrices(net)
        kept = report["nets"][name]["kept"]
        stars = [node for node in reduced.nodes() if node.startswith(f"{name}__s")]
        nodes = net.boundary + stars
        Gr, Cr = stamp(nodes, elements(reduced.resistors, nodes), elements(reduced.capacitors, nodes))
        frequencies = sweep(G, C, ports)
        expected = truncated(G, C, ports, kept, frequencies)
        found = admittance(Gr, Cr, ports, frequencies)
        scale = np.abs(expected).max(axis=(1, 2))
        assert np.all(np.abs(found - expected).max(axis=(1, 2)) <= 1e-7 * scale), name
        checked += 1
    assert checked == 5


def test_net_without_boundary_node_stops_the_reduction():
    with pytest.raises(ReductionError, match="reduce_floating.spice: cell reduce_floating: net Z: no boundary node"):
        synth.reduce_netlist(load("floating"), order=0)


def test_reduced_name_that_clashes_with_an_extracted_one_fails():
    with pytest.raises(ReductionError, match="reduce_clash.spice: cell reduce_clash: the element names CA__1 "
                                             "appear twice after the reduction"):
        synth.reduce_netlist(load("clash"), order=0)


def test_reduce_file_refuses_a_negative_resistor(tmp_path):
    with pytest.raises(netlist.NetlistError, match=r"netlist_negative_r\.spice:4: negative resistance"):
        synth.reduce_file(CASES / "netlist_negative_r.spice", tmp_path / "out.spice", tmp_path / "out.json",
                          order=0)
    assert not (tmp_path / "out.spice").exists()
