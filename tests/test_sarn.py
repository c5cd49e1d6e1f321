from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from edrom import netlist, network, sarn
from edrom.network import REFERENCE, ReductionError

CASES = Path(__file__).parent / "cases"
NETS = [("ladder", "A"), ("ladder", "VNB"), ("cutset", "B"), ("cutset", "D"),
        ("symmetric", "S"), ("cluster", "K"), ("pole", "P"), ("islands", "I"), ("common", "M"),
        ("common", "Q"), ("missed", "K"), ("missed", "D")]


def parts(case, name):
    nets, _ = network.partition(netlist.read(CASES / f"reduce_{case}.spice"))
    return nets[name], network.multiport(nets[name])


def blocks(port):
    p = port.ports
    G, C = port.G.toarray(), port.C.toarray()
    return (G[:p, p:], G[p:, p:]), (C[:p, p:], C[p:, p:])


def dense(port):
    (Gpc, Gcc), (Cpc, Ccc) = blocks(port)
    values, vectors = scipy.linalg.eigh(Gcc, Ccc)
    residues = Gpc @ vectors - (Cpc @ vectors) * values
    return values, vectors, residues


def stamp(nodes, capacitors):
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for capacitor in capacitors:
        ends = [index.get(node) for node in (capacitor.a, capacitor.b)]
        for end in ends:
            if end is not None:
                matrix[end, end] += capacitor.value
        if None not in ends:
            matrix[ends[0], ends[1]] -= capacitor.value
            matrix[ends[1], ends[0]] -= capacitor.value
    return matrix


@pytest.mark.parametrize("case, name", NETS)
def test_rates_and_residues_match_dense_eigh(case, name):
    _, port = parts(case, name)
    n = len(port.states)
    model = sarn.reduce(port, 5.0, order=n)
    values, _, residues = dense(port)

    zero = values <= 1e-9 * values.max()
    assert np.count_nonzero(zero) == port.islands
    assert model.kept == n - port.islands
    assert np.all(model.spectrum[:port.islands] == 0)
    assert np.allclose(model.rates, values[~zero], rtol=1e-9, atol=0)
    for kept, number in enumerate(np.flatnonzero(~zero)):
        expected = np.outer(residues[:, number], residues[:, number])
        found = np.outer(model.residues[:, kept], model.residues[:, kept])
        assert np.abs(found - expected).max() <= 1e-8 * np.abs(expected).max()


@pytest.mark.parametrize("case, name", [("ladder", "A"), ("symmetric", "S"), ("cutset", "D"),
                                        ("islands", "I")])
def test_shift_is_undone_with_the_right_sign(case, name):
    _, port = parts(case, name)
    k = sarn.elmore(port)

    # the whole space outside the zero modes, so the Ritz values are exact before refinement
    rates, _, steps = sarn.lanczos(port, k, 1, steps=len(port.states) - port.islands)
    values, _, _ = dense(port)
    nonzero = values > 1e-9 * values.max()
    assert steps == len(port.states) - port.islands
    assert np.allclose(np.sort(rates), values[nonzero], rtol=1e-9, atol=0)


def chain(name, resistors, capacitors):
    from edrom.netlist import Capacitor, Resistor

    names = [name] + [f"{name}.n{number}" for number in range(1, len(capacitors) + 1)]
    net = network.Net(name, boundary=[name], internal=names[1:])
    net.resistors = [Resistor(f"R{number}", names[number], names[number + 1], value)
                     for number, value in enumerate(resistors)]
    net.capacitors = [Capacitor(f"C{number}", node, REFERENCE, value)
                      for number, (node, value) in enumerate(zip(names[1:], capacitors))]
    return net


def test_shift_is_the_slowest_elmore_rate_by_hand():
    # 100 ohm, 2 fF, then 300 ohm, 1 fF: the far node sees 100 * 3 fF + 300 * 1 fF = 0.6 ps
    port = network.multiport(chain("W", [100.0, 300.0], [2e-15, 1e-15]))
    assert sarn.elmore(port) == pytest.approx(1 / 0.6e-12, rel=1e-12)

    # 1 kohm and 1 fF: the Elmore rate is the pole itself
    _, pole = parts("pole", "P")
    assert sarn.elmore(pole) == pytest.approx(1e12, rel=1e-12)


def test_shift_of_f_max_mode_is_the_cut():
    _, port = parts("cluster", "K")
    model = sarn.reduce(port, 5.0, f_max=1e10)
    assert model.shift == pytest.approx(2 * np.pi * 5.0 * 1e10, rel=1e-15)
    assert sarn.reduce(port, 5.0, order=2).shift == sarn.elmore(port)


def test_refinement_fixes_clustered_ritz_pairs(monkeypatch):
    _, port = parts("cluster", "K")
    (_, Gcc), (_, Ccc) = blocks(port)
    k = sarn.elmore(port)
    values, _, _ = dense(port)

    # 8 steps against 25 states leave the second Ritz pair far from any mode
    rates, vectors, _ = sarn.lanczos(port, k, 2, steps=8)
    vector = vectors[:, 1]
    rate = vector @ Gcc @ vector / (vector @ Ccc @ vector)
    lower = np.linalg.cholesky(Ccc)
    error = scipy.linalg.solve_triangular(lower, Gcc @ vector - rate * (Ccc @ vector), lower=True)
    assert np.linalg.norm(error) / np.sqrt(vector @ Ccc @ vector) / (rate + k) > 1e-2
    assert abs(rates[1] / values[1] - 1) > 1e-3

    refined, _ = sarn.refine(port, vectors[:, :2], k)
    assert np.allclose(refined, values[:2], rtol=1e-9, atol=0)

    # a loose Ritz bound stops Lanczos with pairs that only refinement makes exact
    monkeypatch.setattr(sarn, "RITZ", 1e-3)
    rates, vectors, steps = sarn.lanczos(port, k, 2)
    assert np.abs(rates[:2] / values[:2] - 1).max() > 1e-8
    model = sarn.reduce(port, 5.0, order=2)
    assert np.allclose(model.rates, values[:2], rtol=1e-9, atol=0)
    assert model.steps == steps
    _, found, _ = sarn.spectrum(port, 2, k)
    for rate, vector in zip(model.rates, found.T):
        error = scipy.linalg.solve_triangular(lower, Gcc @ vector - rate * (Ccc @ vector), lower=True)
        assert np.linalg.norm(error) / (rate + k) <= sarn.TOLERANCE


def ritz_residuals(port, k, vectors):
    """Residual over value of each Ritz pair of the shifted operator, by dense algebra."""
    (_, Gcc), (_, Ccc) = blocks(port)
    lower = np.linalg.cholesky(Ccc)
    operator = lower.T @ np.linalg.solve(Gcc + k * Ccc, lower)
    result = []
    for vector in vectors.T:
        vector = lower.T @ vector
        vector /= np.linalg.norm(vector)
        value = vector @ operator @ vector
        result.append(np.linalg.norm(operator @ vector - value * vector) / value)
    return np.array(result)


def test_lanczos_stops_on_the_residual_bound():
    _, port = parts("cluster", "K")
    k = sarn.elmore(port)
    values, _, _ = dense(port)
    rates, vectors, steps = sarn.lanczos(port, k, 2)
    assert steps < len(port.states)
    assert np.all(ritz_residuals(port, k, vectors[:, :2]) <= sarn.RITZ)
    assert np.allclose(rates[:2], values[:2], rtol=1e-12, atol=0)

    # one step fewer leaves a wanted pair outside the bound
    _, vectors, short = sarn.lanczos(port, k, 2, steps=steps - 1)
    assert short == steps - 1
    assert ritz_residuals(port, k, vectors[:, :2]).max() > sarn.RITZ


def test_slowest_modes_found_inside_a_cluster():
    _, port = parts("cluster", "K")
    values, _, _ = dense(port)
    for order in (3, 4, 6):
        model = sarn.reduce(port, 5.0, order=order)
        assert np.allclose(model.rates, values[:order], rtol=1e-9, atol=0)


@pytest.mark.parametrize("name, wanted, steps, first, rerun", [("K", 1, 5, 2, 8), ("D", 3, 10, 6, 12)])
def test_rerun_finds_the_mode_that_the_first_run_missed(monkeypatch, name, wanted, steps, first, rerun):
    _, port = parts("missed", name)
    values, _, _ = dense(port)
    k = sarn.elmore(port)

    # a short run misses a mode
    _, vectors, _ = sarn.lanczos(port, k, wanted, steps=steps)
    if name == "K":
        rates, _ = sarn.refine(port, vectors[:, :wanted], k)
        assert rates[0] == pytest.approx(values[1], rel=1e-9)
        assert sarn.below(port, rates[0] * (1 - 1e-6)) == 1
    else:
        rates, _ = sarn.refine(port, vectors[:, :wanted], k)
        assert rates[1] == pytest.approx(values[2], rel=1e-9)
        assert sarn.below(port, rates[-1] * (1 - 1e-6)) == wanted

    # a loose Ritz bound stops the first run early, and the reruns go on to at
    # least twice its steps until the inertia count agrees
    monkeypatch.setattr(sarn, "RITZ", 0.1)
    assert sarn.lanczos(port, k, wanted)[2] == first
    rates, _, used = sarn.spectrum(port, wanted, k)
    assert used == rerun
    assert np.allclose(rates, values[:wanted], rtol=1e-9, atol=0)


def test_rerun_finds_the_slower_of_a_close_pair():
    nets, _ = network.partition(netlist.read(CASES / "probe_close_pair.spice"))
    port = network.multiport(nets["P"])
    values, _, _ = dense(port)
    k = sarn.elmore(port)
    assert (values[1] - values[0]) / (values[1] + k) == pytest.approx(2e-8, rel=1e-3)

    # one step meets the Ritz bound and refines onto the faster mode
    _, vectors, steps = sarn.lanczos(port, k, 1)
    rates, _ = sarn.refine(port, vectors[:, :1], k)
    assert steps == 1
    assert rates[0] == pytest.approx(values[1], rel=1e-9)
    assert sarn.below(port, 0.5 * (values[0] + values[1])) == 1

    rates, _, used = sarn.spectrum(port, 1, k)
    assert rates[0] == pytest.approx(values[0], rel=1e-9)
    assert used == 2


def test_refinement_that_cannot_converge_fails():
    _, port = parts("cluster", "K")
    k = sarn.elmore(port)
    _, vectors, _ = sarn.lanczos(port, k, 2, steps=8)
    with pytest.raises(ReductionError, match="net K: mode 2 did not converge in 1 refinement steps"):
        sarn.refine(port, vectors[:, :2], k, count=1)
    assert len(sarn.refine(port, vectors[:, :2], k)[0]) == 2


def test_mode_found_twice_fails():
    _, port = parts("cluster", "K")
    n = len(port.states)
    k = sarn.elmore(port)
    _, vectors, _ = sarn.lanczos(port, k, 1, steps=n)
    nearby = vectors[:, 0] + 1e-6 * np.random.default_rng(3).standard_normal(n) * np.abs(vectors[:, 0]).max()
    with pytest.raises(ReductionError, match="net K: mode 2 converged onto a mode already found"):
        sarn.refine(port, np.column_stack([vectors[:, 0], nearby]), k)


def test_repeated_zero_modes_stay_orthonormal():
    _, port = parts("cutset", "B")
    (_, Gcc), (_, Ccc) = blocks(port)
    rates, vectors, steps = sarn.spectrum(port, len(port.states), sarn.elmore(port))

    # two islands among five states leave three poles, and only they take steps
    assert steps == 3
    assert list(rates[:2]) == [0.0, 0.0]
    assert np.all(rates[2:] > 0)
    assert np.allclose(vectors.T @ Ccc @ vectors, np.eye(5), atol=1e-12)
    assert np.abs(Gcc @ vectors[:, :2]).max() <= 1e-9 * np.abs(Gcc).max() * np.abs(vectors).max()


@pytest.mark.parametrize("order, poles", [(0, 0), (1, 1), (2, 2), (4, 4), (5, 4)])
def test_islands_take_no_slot_of_the_order(order, poles):
    _, port = parts("islands", "I")
    assert (len(port.states), port.islands) == (7, 3)
    model = sarn.reduce(port, 5.0, order=order)
    values, _, _ = dense(port)
    assert model.kept == poles
    assert np.allclose(model.rates, values[3:3 + poles], rtol=1e-9, atol=0)
    assert np.all(model.rates > 0)


def test_island_term_by_hand():
    _, port = parts("cutset", "D")
    conductance, capacitance, island = sarn.dc(port)
    assert port.boundary == ["D", "D.t1"]

    # D.n1 and D.n2 are one node at DC, held between 2 fF to D and 3 fF to VNB,
    # so D sees 2 * 3 / (2 + 3) = 1.2 fF; D.t1 touches no island capacitor
    assert np.allclose(island, [[1.2e-15, 0], [0, 0]], rtol=1e-12, atol=1e-30)

    # with D's own 0.1 fF and D.t1's 0.05 fF, and 100 ohm between them
    assert np.allclose(capacitance, [[1.3e-15, 0], [0, 0.05e-15]], rtol=1e-12, atol=1e-30)
    assert np.allclose(conductance, [[0.01, -0.01], [-0.01, 0.01]], rtol=1e-12)


@pytest.mark.parametrize("case, name", [("cutset", "B"), ("cutset", "D"), ("islands", "I")])
def test_island_term_from_the_zero_modes(case, name):
    net, port = parts(case, name)
    p, n = port.ports, len(port.states)
    rates, vectors, _ = sarn.spectrum(port, n, sarn.elmore(port))
    zero = vectors[:, rates == 0]
    assert zero.shape[1] == port.islands

    # resistive solve over the connected nodes, then the zero modes remove the
    # charge that the islands cannot hold at DC
    floating = set(np.flatnonzero(np.any(port.zeros != 0, axis=1)))
    connected = [node for node in range(n) if node not in floating]
    transfer = np.zeros((p + n, p))
    transfer[:p] = np.eye(p)
    rows = [p + node for node in connected]
    G, C = port.G.toarray(), port.C.toarray()
    transfer[rows] = -np.linalg.solve(G[np.ix_(rows, rows)], G[rows, :p])
    transfer[p:] -= zero @ (zero.T @ (C[p:] @ transfer))

    nodes = port.boundary + port.states
    island_nodes = {port.states[node] for node in floating}
    touching = [capacitor for capacitor in net.capacitors
                if island_nodes.intersection((capacitor.a, capacitor.b))]
    expected = transfer.T @ stamp(nodes, touching) @ transfer

    _, capacitance, island = sarn.dc(port)
    assert np.abs(island - expected).max() <= 1e-12 * np.abs(expected).max()
    assert np.allclose(capacitance, transfer.T @ C @ transfer, rtol=1e-12, atol=1e-30)


@pytest.mark.parametrize("a", [5.0, 10.0])
def test_f_max_keeps_a_mode_just_under_the_limit(a):
    _, port = parts("pole", "P")

    # 1 / (1 kohm * 1 fF)
    rate = 1e12
    edge = rate / (2 * np.pi * a)
    kept = sarn.reduce(port, a, f_max=edge * (1 + 1e-9))
    dropped = sarn.reduce(port, a, f_max=edge * (1 - 1e-9))
    assert kept.kept == 1
    assert kept.rates[0] == pytest.approx(rate, rel=1e-12)
    assert dropped.kept == 0
    assert dropped.spectrum[0] == pytest.approx(rate, rel=1e-12)


def test_f_max_counts_every_mode_below_the_limit():
    _, port = parts("cluster", "K")
    values, _, _ = dense(port)

    # limit between the 5th and 6th modes of the cluster
    limit = 0.5 * (values[4] + values[5])
    model = sarn.reduce(port, 5.0, f_max=limit / (2 * np.pi * 5.0))
    assert model.kept == 5
    assert np.allclose(model.rates, values[:5], rtol=1e-9, atol=0)


def test_order_is_capped_at_the_pole_count():
    _, port = parts("pole", "P")
    assert sarn.reduce(port, 5.0, order=3).kept == 1
    nothing = sarn.reduce(port, 5.0, order=0)
    assert nothing.kept == 0
    assert len(nothing.spectrum) == 1
    assert sarn.reduce(port, 5.0, f_max=1.0, order=1).kept == 1


@pytest.mark.parametrize("case, name", NETS)
def test_model_at_full_order_is_the_extracted_net(case, name):
    net, port = parts(case, name)
    model = sarn.reduce(port, 5.0, order=len(port.states))
    G, C = network.net_matrices(net)
    top = max(model.rates.max(), 1.0)
    frequencies = np.logspace(6, np.log10(10 * top / (2 * np.pi)), 25)
    expected = network.admittance(G, C, len(net.boundary), frequencies)
    found = sarn.model_admittance(model, frequencies)
    scale = np.abs(expected).max(axis=(1, 2))
    assert np.all(np.abs(found - expected).max(axis=(1, 2)) <= 1e-9 * scale)
    assert REFERENCE not in model.boundary


def test_mode_still_missing_at_full_steps_fails(monkeypatch):
    _, port = parts("missed", "K")
    counted = sarn.below
    monkeypatch.setattr(sarn, "below", lambda port, sigma: counted(port, sigma) + (sigma > 0))
    with pytest.raises(ReductionError, match=r"net K: the inertia count gives 1 modes under \S+ where 0 were found, "
                                             "with 12 Lanczos steps on 12 modes"):
        sarn.spectrum(port, 1, sarn.elmore(port))


def garbled(resistors, capacitors):
    # nets built here rather than read, because an extraction with a negative
    # resistor is refused by the netlist reader
    from edrom.netlist import Capacitor, Resistor

    net = network.Net("N", boundary=["N", "N.t1"], internal=["N.n1", "N.n2"])
    net.resistors = [Resistor(f"R{number}", a, b, value) for number, (a, b, value) in enumerate(resistors)]
    net.capacitors = [Capacitor(f"C{number}", a, "VNB", value) for number, (a, value) in enumerate(capacitors)]
    return net


@pytest.mark.parametrize("order", [1, 2])
def test_negative_decay_rate_fails(order):
    # N.n1 and N.n2 joined by -50 ohm give Gcc one negative eigenvalue
    net = garbled([("N", "N.n1", 100.0), ("N.n1", "N.n2", -50.0), ("N.n2", "N.t1", 1e6)],
                  [("N.n1", 1e-15), ("N.n2", 1e-15)])
    port = network.multiport(net)
    with pytest.raises(ReductionError, match="net N: 1 of 2 modes have a negative decay rate"):
        sarn.reduce(port, 5.0, order=order)


def test_conductance_singular_outside_the_islands_fails():
    # 100 and -100 ohm leave N.n1 with no conductance, though it is no island
    net = garbled([("N", "N.n1", 100.0), ("N.n1", "N.t1", -100.0), ("N.n2", "N.t1", 50.0)],
                  [("N.n1", 1e-15), ("N.n2", 1e-15)])
    port = network.multiport(net)
    assert port.islands == 0
    with pytest.raises(ReductionError, match="net N: the conductance matrix of the internal nodes is "
                                             "singular outside the islands"):
        sarn.reduce(port, 5.0, order=1)


@pytest.mark.parametrize("name", ["P", "Q"])
def test_island_modes_stay_out_of_a_long_lanczos_run(name):
    # rounding left in the island directions grows under the shifted operator, and at
    # order 60 it once turned into spurious Ritz pairs on this grid
    _, port = parts("grid", name)
    values, _, _ = dense(port)
    nonzero = values[values > 1e-9 * values.max()]
    model = sarn.reduce(port, 5.0, order=60)
    assert model.steps < len(nonzero)
    assert np.allclose(model.rates, nonzero[:60], rtol=1e-9, atol=0)

    (_, _), (_, Ccc) = blocks(port)
    rates, vectors, _ = sarn.lanczos(port, sarn.elmore(port), 60)
    zero = sarn.zero_modes(port)
    assert np.abs(zero.T @ Ccc @ vectors[:, :60]).max() <= 1e-9


def test_lanczos_basis_grows_with_the_steps_not_the_states(tmp_path):
    import importlib.util
    import tracemalloc

    spec = importlib.util.spec_from_file_location("make_rc_grid", CASES / "make_rc_grid.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    path = tmp_path / "grid.spice"
    path.write_text(generator.grid(2000))
    nets, _ = network.partition(netlist.read(path))
    port = network.multiport(nets["P"])
    k = sarn.elmore(port)
    n = len(port.states)

    tracemalloc.start()
    _, _, steps = sarn.lanczos(port, k, 1)
    _, peak = tracemalloc.get_traced_memory()
    tracemalloc.stop()
    assert steps < n // 20
    assert peak < 8 * n * n // 4
