from pathlib import Path

import numpy as np
import pytest
import scipy.linalg
import scipy.sparse

from edrom import netlist, network, sarn
from edrom.netlist import Capacitor, Resistor
from edrom.network import Cholesky, Pivoted, ReductionError, Symmetric

CASES = Path(__file__).parent / "cases"


def spd(size, seed):
    generator = np.random.default_rng(seed)
    rows = generator.integers(0, size, 3 * size)
    columns = generator.integers(0, size, 3 * size)
    coupling = scipy.sparse.coo_matrix((generator.uniform(-1, 1, 3 * size), (rows, columns)), shape=(size, size))
    coupling = coupling + coupling.T
    diagonal = np.asarray(abs(coupling).sum(axis=1)).ravel() + generator.uniform(0.5, 1.5, size)
    return scipy.sparse.csc_matrix(coupling + scipy.sparse.diags(diagonal))


def test_cholesky_factor_by_dense_algebra():
    matrix = spd(60, 4)
    factor = Cholesky(matrix)
    dense = matrix.toarray()
    identity = np.eye(60)
    lower = factor.multiply(identity)
    assert np.allclose(lower @ lower.T, dense, rtol=0, atol=1e-12 * np.abs(dense).max())
    assert np.allclose(factor.multiply_transposed(identity), lower.T, rtol=0, atol=1e-13)

    # solves against numpy, for a vector and for a block
    vector = np.random.default_rng(5).standard_normal(60)
    block = np.random.default_rng(6).standard_normal((60, 3))
    assert np.allclose(factor.solve(vector), np.linalg.solve(lower, vector), rtol=1e-10, atol=1e-12)
    assert np.allclose(factor.solve_transposed(block), np.linalg.solve(lower.T, block), rtol=1e-10, atol=1e-12)
    assert np.allclose(factor.multiply(factor.solve(vector)), vector, rtol=1e-12, atol=1e-12)


def test_cholesky_refuses_an_indefinite_matrix():
    matrix = spd(30, 7) - 40 * scipy.sparse.identity(30)
    with pytest.raises(Pivoted, match="not positive"):
        Cholesky(matrix)


@pytest.mark.parametrize("shift", [-40.0, -10.0, 0.0])
def test_negative_pivots_count_negative_eigenvalues(shift):
    matrix = spd(80, 8) + shift * scipy.sparse.identity(80)
    expected = np.count_nonzero(np.linalg.eigvalsh(matrix.toarray()) < 0)
    assert Symmetric(matrix).negative() == expected
    assert (shift < 0) == (expected > 0)


def test_zero_pivot_is_refused():
    # no diagonal pivot exists, so SuperLU would exchange rows
    matrix = scipy.sparse.csc_matrix(np.array([[0.0, 1.0], [1.0, 0.0]]))
    with pytest.raises(Pivoted):
        Symmetric(matrix)


def test_garbled_matrix_fails():
    with pytest.raises(ValueError):
        Symmetric(scipy.sparse.csc_matrix(np.ones((2, 3))))


def chain(name, count, capacitive):
    """A port, count internal nodes in a chain of 10 ohm steps, and a far port."""
    nodes = [name] + [f"{name}.n{number}" for number in range(1, count + 1)] + [f"{name}.t1"]
    net = network.Net(name, boundary=[name, f"{name}.t1"], internal=nodes[1:-1])
    net.resistors = [Resistor(f"R{number}", a, b, 10.0 * (1 + 0.01 * number))
                     for number, (a, b) in enumerate(zip(nodes, nodes[1:]))]
    net.capacitors = [Capacitor(f"C{number}", node, "VNB", 1e-15) for number, node in enumerate(nodes)
                      if node in capacitive or node in net.boundary]
    return net


def test_large_group_without_capacitance_is_eliminated_exactly():
    # 100 nodes without capacitance between n1 and n102 are more than the dense limit
    count = network.DENSE + 40
    capacitive = {"W.n1", f"W.n{count}"}
    net = chain("W", count, capacitive)
    port = network.multiport(net)
    assert port.states == ["W.n1", f"W.n{count}"]
    series = sum(resistor.value for resistor in net.resistors[1:-1])
    G = port.G.toarray()
    assert G[2, 3] == pytest.approx(-1 / series, rel=1e-12)
    assert np.allclose(G.sum(axis=1), 0, atol=1e-15)


def test_large_group_that_is_not_positive_definite_fails():
    count = network.DENSE + 40
    net = chain("W", count, {"W.n1", f"W.n{count}"})
    net.resistors[30] = Resistor("R30", net.resistors[30].a, net.resistors[30].b, -5.0)
    with pytest.raises(ReductionError, match="net W: the nodes without capacitance cannot be eliminated"):
        network.multiport(net)


def pair(order):
    """Two branches from one port at 1 kohm, 1 fF and 1 kohm, 1.000001 fF, in either order."""
    values = [1e-15, 1.000001e-15][::order]
    net = network.Net("Z", boundary=["Z"], internal=["Z.n1", "Z.n2"])
    net.resistors = [Resistor("R0", "Z", "Z.n1", 1000.0), Resistor("R1", "Z", "Z.n2", 1000.0)]
    net.capacitors = [Capacitor("C0", "Z.n1", "VNB", values[0]), Capacitor("C1", "Z.n2", "VNB", values[1])]
    return network.multiport(net)


@pytest.mark.parametrize("order", [1, -1])
def test_inertia_around_two_close_rates(order):
    port = pair(order)
    slow, fast = 1 / (1000 * 1.000001e-15), 1 / (1000 * 1e-15)
    assert sarn.below(port, slow * (1 - 1e-8)) == 0
    assert sarn.below(port, slow * (1 + 1e-8)) == 1
    assert sarn.below(port, 0.5 * (slow + fast)) == 1
    assert sarn.below(port, fast * (1 - 1e-8)) == 1
    assert sarn.below(port, fast * (1 + 1e-8)) == 2


def test_inertia_just_below_and_just_above_a_rate():
    nets, _ = network.partition(netlist.read(CASES / "reduce_cluster.spice"))
    port = network.multiport(nets["K"])
    G, C = port.G.toarray()[port.ports:, port.ports:], port.C.toarray()[port.ports:, port.ports:]
    values = scipy.linalg.eigh(G, C, eigvals_only=True)
    for number in (0, 4, 11):
        assert sarn.below(port, values[number] * (1 - 1e-7)) == number
        assert sarn.below(port, values[number] * (1 + 1e-7)) == number + 1


def test_shift_on_a_rate_is_undecided():
    port = pair(1)
    G, C = port.G.toarray()[1:, 1:], port.C.toarray()[1:, 1:]
    values = scipy.linalg.eigh(G, C, eigvals_only=True)
    for value in values:
        with pytest.raises(sarn.Undecided, match="net Z: .*shift"):
            sarn.below(port, value)


def test_f_max_cut_on_a_rate_moves_up():
    nets, _ = network.partition(netlist.read(CASES / "reduce_pole.spice"))
    port = network.multiport(nets["P"])
    rate = scipy.linalg.eigh(port.G.toarray()[1:, 1:], port.C.toarray()[1:, 1:], eigvals_only=True)[0]
    with pytest.raises(sarn.Undecided):
        sarn.below(port, rate)
    assert sarn.wanted_at(port, rate) == 1
    assert sarn.wanted_at(port, rate * (1 - 1e-7)) == 0
    assert sarn.reduce(port, 5.0, f_max=rate / (2 * np.pi * 5.0)).spectrum[0] == pytest.approx(rate, rel=1e-12)


def test_exactly_singular_shift_is_moved_off():
    # 1 - 1 * 1 is exactly zero, and a few ulps off it the solve is large and finite
    one = scipy.sparse.csc_matrix(np.array([[1.0]]))
    solved = sarn.shifted_solve(one, one, 1.0, np.array([1.0]))
    assert np.isfinite(solved).all() and abs(solved[0]) > 1e12


def test_shift_that_stays_singular_fails():
    zero = scipy.sparse.csc_matrix((2, 2))
    with pytest.raises(ReductionError, match="stays singular"):
        sarn.shifted_solve(zero, zero, 1e12, np.ones(2))


def test_elmore_without_charge_outside_the_islands():
    # N.n1 holds only a capacitor to the island N.n2, so its row of Ccc sums to zero,
    # and the shift falls back to the least ratio of the diagonals, 1/100 ohm over 1 fF
    net = network.Net("N", boundary=["N"], internal=["N.n1", "N.n2"])
    net.resistors = [Resistor("R0", "N", "N.n1", 100.0)]
    net.capacitors = [Capacitor("C0", "N.n1", "N.n2", 1e-15), Capacitor("C1", "N.n2", "VNB", 2e-15)]
    port = network.multiport(net)
    assert port.islands == 1
    assert sarn.elmore(port) == pytest.approx(1e13, rel=1e-12)

    # one pole, 1/(100 ohm) over 1 fF in series with 2 fF
    model = sarn.reduce(port, 5.0, order=1)
    assert model.rates == pytest.approx([1e13 * 1.5], rel=1e-9)


def test_blocks_of_another_matrix_are_its_own():
    nets, _ = network.partition(netlist.read(CASES / "reduce_pole.spice"))
    port = network.multiport(nets["P"])
    assert port.blocks(port.G) is port.blocks(port.G)
    for scale in (2.0, 3.0):
        _, _, inner = port.blocks(port.G * scale)
        assert inner.toarray() == pytest.approx(scale * port.blocks(port.G)[2].toarray(), rel=1e-15)
