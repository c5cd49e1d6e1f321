from pathlib import Path

import numpy as np
import pytest

from edrom import netlist, network
from edrom.network import ReductionError

CASES = Path(__file__).parent / "cases"


def load(name):
    return netlist.read(CASES / f"reduce_{name}.spice")


def test_partition_by_net():
    nets, coupling = network.partition(load("ladder"))

    gate = nets["A"]
    assert gate.boundary == ["A", "A.t1", "A.n5"]
    assert gate.internal == ["A.n1", "A.n2", "A.n3", "A.n4", "A.n6", "A.n7", "A.n8", "A.n9"]
    assert [element.name for element in gate.capacitors] == [f"C{number}" for number in (*range(10), 11)]
    assert len(gate.resistors) == 10
    assert not gate.reference

    assert [element.name for element in coupling] == ["C10"]
    assert [element.name for element in nets["Y"].capacitors] == ["C13"]

    substrate = nets["VNB"]
    assert substrate.reference
    assert substrate.boundary == ["VNB.t0"]
    assert substrate.internal == ["VNB.n1"]
    assert substrate.size() == {"nodes": 3, "resistors": 2, "capacitors": 1}


def test_capacitance_free_node_is_eliminated():
    nets, _ = network.partition(load("ladder"))
    port = network.multiport(nets["A"])
    assert port.states == ["A.n1", "A.n2", "A.n3", "A.n4", "A.n6", "A.n7", "A.n8"]
    assert not port.grounded

    # A.n9 carried 9.8 and 57.1 ohm in series between A.n8 and A.t1
    nodes = port.boundary + port.states
    assert port.G[nodes.index("A.n8"), nodes.index("A.t1")] == pytest.approx(-1 / (9.8 + 57.1), rel=1e-12)
    assert np.allclose(port.G.sum(axis=1), 0, atol=1e-15)


def test_matrices_and_admittance_of_one_pole():
    nets, _ = network.partition(load("pole"))
    net = nets["P"]
    G, C = network.net_matrices(net)
    assert np.allclose(G, [[1e-3, -1e-3], [-1e-3, 1e-3]], rtol=1e-12)
    assert np.allclose(C, [[0.1e-15, 0], [0, 1e-15]], rtol=1e-12)

    # port P sees its own 0.1 fF and 1 kohm in series with 1 fF
    frequencies = np.array([1e6, 1e9, 159.15e9, 1e12])
    s = 2j * np.pi * frequencies
    expected = s * 0.1e-15 + 1e-3 * s * 1e-15 / (1e-3 + s * 1e-15)
    result = network.admittance(G, C, 1, frequencies)
    assert np.all(np.abs(result[:, 0, 0] - expected) <= 1e-10 * np.abs(expected))


def test_substrate_net_is_grounded():
    nets, _ = network.partition(load("ladder"))
    port = network.multiport(nets["VNB"])
    assert port.grounded
    assert port.G[0, 0] == pytest.approx(1 / 300, rel=1e-12)


def test_islands_by_resistor_search():
    nets, _ = network.partition(load("cutset"))
    assert network.islands(nets["B"]) == [["B.n3", "B.n4"], ["B.n5"]]
    assert network.islands(nets["D"]) == [["D.n1", "D.n2"]]

    port = network.multiport(nets["B"])
    assert port.states == ["B.n1", "B.n2", "B.n3", "B.n4", "B.n5"]
    assert [list(group) for group in port.islands] == [[2, 3], [4]]
    assert network.islands(nets["Y"]) == []


def test_negative_capacitance_is_not_positive_definite():
    nets, _ = network.partition(load("indefinite"))
    with pytest.raises(ReductionError, match="net E: .*not positive definite"):
        network.multiport(nets["E"])


def test_capacitor_only_between_internal_nodes_is_singular():
    nets, _ = network.partition(load("indefinite"))
    with pytest.raises(ReductionError, match="net F: .*not positive definite"):
        network.multiport(nets["F"])


def test_floating_piece_without_capacitance_fails():
    nets, _ = network.partition(load("indefinite"))
    with pytest.raises(ReductionError, match="net H: nodes H.n2, H.n3 float"):
        network.multiport(nets["H"])


def test_missing_reference_port_fails():
    with pytest.raises(ReductionError, match="reduce_no_vnb.spice: subckt reduce_no_vnb has no port VNB"):
        network.partition(load("no_vnb"))
