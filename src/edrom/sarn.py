import warnings
from dataclasses import dataclass

import numpy as np
import scipy.linalg
import scipy.sparse
import scipy.sparse.linalg

from .network import ReductionError

SHIFT = 0.01
SEED = 1
TOLERANCE = 1e-10
ITERATIONS = 20
BREAKDOWN = 1e-12
ZERO = 1e-9
SAME = 1e-8
DUPLICATE = 0.5


@dataclass
class Model:
    name: str
    boundary: list
    conductance: np.ndarray
    capacitance: np.ndarray
    island: np.ndarray
    rates: np.ndarray
    residues: np.ndarray
    spectrum: np.ndarray
    steps: int
    grounded: bool

    @property
    def kept(self):
        return len(self.rates)


def dc(port):
    p = port.ports
    n = len(port.states)
    Gpp, Gpc, Gcc = port.blocks(port.G)
    C = port.C

    island = np.zeros(n, dtype=bool)
    for group in port.islands:
        island[group] = True
    connected = np.flatnonzero(~island)

    # resistive part, islands left out
    transfer = np.zeros((p + n, p))
    transfer[:p] = np.eye(p)
    if connected.size:
        factor = scipy.sparse.linalg.splu(scipy.sparse.csc_matrix(Gcc[np.ix_(connected, connected)]))
        transfer[p + connected] = -factor.solve(np.ascontiguousarray(Gpc[:, connected].T))
    conductance = Gpp + Gpc[:, connected] @ transfer[p + connected]

    # with no resistor to VNB the rows of Go sum to zero exactly
    if not port.grounded:
        np.fill_diagonal(conductance, 0.0)
        np.fill_diagonal(conductance, -conductance.sum(axis=1))
    conductance = 0.5 * (conductance + conductance.T)

    # each island floats at the voltage its capacitors set
    floating = p + np.flatnonzero(island)
    if port.islands:
        rest = np.setdiff1d(np.arange(p + n), floating)
        position = {node: number for number, node in enumerate(np.flatnonzero(island))}
        membership = np.zeros((floating.size, len(port.islands)))
        for column, group in enumerate(port.islands):
            membership[[position[node] for node in group], column] = 1.0
        charge = membership.T @ C[np.ix_(floating, rest)] @ transfer[rest]
        total = membership.T @ C[np.ix_(floating, floating)] @ membership
        transfer[floating] = -membership @ np.linalg.solve(total, charge)

    capacitance = transfer.T @ C @ transfer
    capacitance = 0.5 * (capacitance + capacitance.T)

    # island term, from the capacitors that touch an island
    mask = np.zeros(p + n, dtype=bool)
    mask[floating] = True
    touching = np.where(mask[:, None] | mask[None, :], C, 0.0)
    np.fill_diagonal(touching, np.where(mask, np.diag(C), -C[:, mask].sum(axis=1)))
    term = transfer.T @ touching @ transfer
    return conductance, capacitance, 0.5 * (term + term.T)


def shift(port):
    _, _, Gcc = port.blocks(port.G)
    _, _, Ccc = port.blocks(port.C)
    ratios = np.diag(Gcc) / np.diag(Ccc)
    positive = ratios[ratios > 0]
    # every internal node is its own island, so any positive shift will do
    if not positive.size:
        return 1.0
    return SHIFT * float(np.median(positive))


def orthogonalise(vector, basis):
    for _ in range(2):
        vector = vector - basis @ (basis.T @ vector)
    return vector


def lanczos(port, steps, k):
    _, _, Gcc = port.blocks(port.G)
    _, _, Ccc = port.blocks(port.C)
    lower = port.cholesky
    n = Gcc.shape[0]
    factor = scipy.sparse.linalg.splu(scipy.sparse.csc_matrix(Gcc + k * Ccc))

    generator = np.random.default_rng(SEED)
    basis = np.zeros((n, steps))
    alpha = np.zeros(steps)
    beta = np.zeros(steps)
    vector = generator.uniform(0.5, 1.5, n)
    vector /= np.linalg.norm(vector)
    for step in range(steps):
        basis[:, step] = vector
        product = lower.T @ factor.solve(lower @ vector)
        alpha[step] = vector @ product
        product = orthogonalise(product, basis[:, :step + 1])
        beta[step] = np.linalg.norm(product)
        if step + 1 == steps:
            break
        # an invariant subspace is exhausted, so go on from a fresh direction
        if beta[step] <= BREAKDOWN * np.abs(alpha[:step + 1]).max():
            beta[step] = 0.0
            product = orthogonalise(generator.standard_normal(n), basis[:, :step + 1])
        vector = product / np.linalg.norm(product)

    values, rotation = scipy.linalg.eigh_tridiagonal(alpha, beta[:steps - 1])
    order = np.argsort(values)[::-1]
    rates = 1.0 / values[order] - k
    vectors = scipy.linalg.solve_triangular(lower.T, basis @ rotation[:, order], lower=False)
    return rates, vectors


def solve_near(matrix, right):
    # a shift this close to an eigenvalue can leave an exact zero pivot, which is
    # replaced by a rounding-sized one as in inverse iteration
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", scipy.linalg.LinAlgWarning)
        factor, pivots = scipy.linalg.lu_factor(matrix, check_finite=False)
    diagonal = np.diag(factor)
    for index in np.flatnonzero(diagonal == 0):
        factor[index, index] = np.finfo(float).eps * np.abs(matrix).max()
    return scipy.linalg.lu_solve((factor, pivots), right, check_finite=False)


def refine(port, vectors, k, count=ITERATIONS):
    _, _, Gcc = port.blocks(port.G)
    _, _, Ccc = port.blocks(port.C)
    lower = port.cholesky
    rates, found = [], []
    for number, vector in enumerate(vectors.T, 1):
        vector = vector / np.sqrt(vector @ Ccc @ vector)
        for iteration in range(count + 1):
            rate = vector @ Gcc @ vector
            error = scipy.linalg.solve_triangular(lower, Gcc @ vector - rate * (Ccc @ vector), lower=True)
            residual = np.linalg.norm(error) / (rate + k)
            if residual <= TOLERANCE:
                break
            if iteration == count:
                raise ReductionError(f"net {port.name}: mode {number} did not converge in {count} "
                                     f"refinement steps (relative residual {residual:.3g})")
            vector = solve_near(Gcc - rate * Ccc, Ccc @ vector)
            vector = vector / np.sqrt(vector @ Ccc @ vector)

        # a repeated eigenvalue keeps only what is new
        for other_rate, other in zip(rates, found):
            if abs(other_rate - rate) <= SAME * (rate + k):
                vector = vector - (other @ Ccc @ vector) * other
        length = np.sqrt(vector @ Ccc @ vector)
        if length < DUPLICATE:
            raise ReductionError(f"net {port.name}: mode {number} converged onto a mode already "
                                 f"found (decay rate {rate:.6g}/s)")
        vector = vector / length
        rates.append(vector @ Gcc @ vector)
        found.append(vector)

    order = np.argsort(rates)
    vectors = np.array(found).T if found else np.zeros((Gcc.shape[0], 0))
    return np.array(rates)[order], vectors[:, order]


def below(port, sigma):
    _, _, Gcc = port.blocks(port.G)
    _, _, Ccc = port.blocks(port.C)
    _, diagonal, _ = scipy.linalg.ldl(Gcc - sigma * Ccc)
    return int(np.count_nonzero(np.linalg.eigvalsh(diagonal) < 0))


def spectrum(port, wanted, count=ITERATIONS):
    n = len(port.states)
    k = shift(port)
    steps = min(n, 2 * wanted + 4)
    while True:
        rates, vectors = lanczos(port, steps, k)
        rates, vectors = refine(port, vectors[:, :wanted], k, count)

        # a Ritz value in a tight cluster can refine onto a faster mode; the
        # inertia of the shifted pencil counts the modes below, and the run is
        # repeated with more steps when one was missed
        if steps == n or below(port, rates[-1] + SAME * (rates[-1] + k)) <= wanted:
            break
        steps = min(n, 2 * steps)

    if rates.size and rates[0] < -ZERO * k:
        raise ReductionError(f"net {port.name}: negative decay rate {rates[0]:.6g}/s")
    rates = np.where(rates <= ZERO * k, 0.0, rates)
    return rates, vectors, steps


def reduce(port, a, f_max=None, order=None, count=ITERATIONS):
    n = len(port.states)
    conductance, capacitance, island = dc(port)
    rates = np.zeros(0)
    vectors = np.zeros((n, 0))
    steps = kept = 0

    # the slowest mode is found even when none is kept, for the report
    if n and order is not None:
        rates, vectors, steps = spectrum(port, max(1, min(order, n)), count)
        kept = min(order, n)
    elif n:
        limit = 2 * np.pi * a * f_max
        rates, vectors, steps = spectrum(port, max(1, below(port, limit)), count)
        kept = int(np.count_nonzero(rates <= limit))

    _, Gpc, _ = port.blocks(port.G)
    _, Cpc, _ = port.blocks(port.C)
    residues = Gpc @ vectors[:, :kept] - (Cpc @ vectors[:, :kept]) * rates[:kept]
    residues[:, rates[:kept] == 0] = 0.0
    return Model(port.name, list(port.boundary), conductance, capacitance, island,
                 rates[:kept].copy(), residues, rates, steps, port.grounded)


def model_admittance(model, frequencies):
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    result = np.empty((frequencies.size,) + model.conductance.shape, dtype=complex)
    for number, frequency in enumerate(frequencies):
        s = 2j * np.pi * frequency
        value = model.conductance + s * model.capacitance
        for rate, residue in zip(model.rates, model.residues.T):
            if rate > 0:
                value = value - s * s / (rate * rate * (s + rate)) * np.outer(residue, residue)
        result[number] = value
    return result
