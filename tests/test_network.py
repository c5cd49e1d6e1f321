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
    G = port.G.toarray()
    assert G[nodes.index("A.n8"), nodes.index("A.t1")] == pytest.approx(-1 / (9.8 + 57.1), rel=1e-12)
    assert np.allclose(G.sum(axis=1), 0, atol=1e-15)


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
    assert port.G.toarray()[0, 0] == pytest.approx(1 / 300, rel=1e-12)


def test_islands_by_resistor_search():
    nets, _ = network.partition(load("cutset"))
    assert network.islands(nets["B"]) == [["B.n3", "B.n4"], ["B.n5"]]
    assert network.islands(nets["D"]) == [["D.n1", "D.n2"]]

    port = network.multiport(nets["B"])
    assert port.states == ["B.n1", "B.n2", "B.n3", "B.n4", "B.n5"]
    assert port.islands == 2
    assert port.zeros.tolist() == [[0, 0], [0, 0], [1, 0], [1, 0], [0, 1]]
    assert network.islands(nets["Y"]) == []


def test_negative_capacitance_is_not_positive_definite():
    nets, _ = network.partition(load("indefinite"))
    with pytest.raises(ReductionError, match=r"net E: .*not positive definite .* on E\.n1\)"):
        network.multiport(nets["E"])


def test_common_mode_without_charge_is_eliminated():
    # M.n2 with M.n3 and M.n4 with M.n5 are groups tied by capacitors to nothing else,
    # and each common mode is taken on the node outside the island
    nets, _ = network.partition(load("common"))
    port = network.multiport(nets["M"])
    assert port.states == ["M.n1", "M.n3", "M.n4"]
    assert port.zeros.tolist() == [[0], [1], [1]]
    assert np.allclose(port.C.toarray()[2:, 2:], np.diag([1e-15, 0.5e-15, 0.7e-15]), rtol=1e-12, atol=0)

    # the island vector stays a null vector of G after the elimination
    G = port.G.toarray()
    assert np.abs(G @ np.concatenate([[0, 0], port.zeros[:, 0]])).max() <= 1e-15 * np.abs(G).max()


def test_common_mode_on_islands_moves_the_island_vectors():
    # the group Q.n2 and Q.n4 lies on the islands (Q.n2, Q.n3) and (Q.n4), so Q.n2
    # becomes the common mode and the first island reads -1 on Q.n4
    nets, _ = network.partition(load("common"))
    port = network.multiport(nets["Q"])
    assert port.states == ["Q.n1", "Q.n3", "Q.n4"]
    assert port.zeros.tolist() == [[0, 0], [1, 0], [-1, 1]]
    full = np.vstack([np.zeros((2, 2)), port.zeros])
    G = port.G.toarray()
    assert np.abs(G @ full).max() <= 1e-15 * np.abs(G).max()


def test_pair_tied_by_a_capacitor_is_valid():
    nets, _ = network.partition(load("indefinite"))
    port = network.multiport(nets["F"])
    assert port.states == ["F.n2"]
    assert port.islands == 0
    assert port.C.toarray()[1, 1] == pytest.approx(1e-15, rel=1e-12, abs=0)


def test_cancelled_capacitance_is_named():
    nets, _ = network.partition(load("indefinite"))
    with pytest.raises(ReductionError, match=r"net J: .*not positive definite .* on J\.n1\)"):
        network.multiport(nets["J"])


def test_group_that_floats_as_a_whole_fails():
    nets, _ = network.partition(load("indefinite"))
    with pytest.raises(ReductionError, match="net L: nodes L.n2, L.n3 float with no resistor"):
        network.multiport(nets["L"])


def test_floating_piece_without_capacitance_fails():
    nets, _ = network.partition(load("indefinite"))
    with pytest.raises(ReductionError, match="net H: nodes H.n2, H.n3 float"):
        network.multiport(nets["H"])


def test_partition_of_an_extraction_refuses_a_resistor_between_nets():
    with pytest.raises(netlist.NetlistError, match=r"netlist_short\.spice: resistors join the nets A, Y"):
        network.partition(netlist.read(CASES / "netlist_short.spice"))


def test_missing_reference_port_fails():
    with pytest.raises(ReductionError, match="reduce_no_vnb.spice: subckt reduce_no_vnb has no port VNB"):
        network.partition(load("no_vnb"))


@pytest.mark.parametrize("opposite", [-100.0, -50.0])
def test_capacitance_free_node_that_cannot_be_eliminated(opposite):
    from edrom.netlist import Capacitor, Resistor

    net = network.Net("N", boundary=["N", "N.t1"], internal=["N.n1", "N.n2"])
    net.resistors = [Resistor("R0", "N", "N.n1", 100.0), Resistor("R1", "N.n1", "N.t1", opposite),
                     Resistor("R2", "N.t1", "N.n2", 10.0)]
    net.capacitors = [Capacitor("C0", "N.n2", "VNB", 1e-15)]
    with pytest.raises(ReductionError, match="net N: the nodes without capacitance cannot be eliminated"):
        network.multiport(net)


def test_net_with_no_boundary_node_fails():
    net = network.Net("Z", boundary=[], internal=["Z.n1"])
    with pytest.raises(ReductionError, match="net Z: no boundary node"):
        network.multiport(net)
