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


# Spectral Approximation for Reducing Networks, section Implicit Computations: the capacitor
# cutsets that give A its zero eigenvalues
def zero_modes(port):
    """Island vectors made C-orthonormal; they span the null space of Gcc."""
    _, _, Ccc = port.blocks(port.C)
    if not port.islands:
        return np.zeros((len(port.states), 0))
    gram = scipy.linalg.cholesky(port.zeros.T @ Ccc @ port.zeros, lower=True)
    return scipy.linalg.solve_triangular(gram, port.zeros.T, lower=True).T


# Spectral Approximation for Reducing Networks, section Basic Formulation of SARN: Go and
# the first moment C0, from DC solves rather than the truncated spectrum
def dc(port):
    p = port.ports
    n = len(port.states)
    Gpp, Gpc, Gcc = port.blocks(port.G)
    _, Cpc, Ccc = port.blocks(port.C)
    zero = zero_modes(port)

    # Gcc is singular on the islands, so the solve adds a multiple of Ccc Z Z' Ccc,
    # which keeps the solution C-orthogonal to Z and changes nothing else
    transfer = np.zeros((p + n, p))
    transfer[:p] = np.eye(p)
    if n:
        anchor = Ccc @ zero
        pinned = anchor @ anchor.T
        if port.islands:
            pinned *= (np.abs(Gcc).max() or 1.0) / np.abs(pinned).max()
        try:
            factor = scipy.sparse.linalg.splu(scipy.sparse.csc_matrix(Gcc + pinned))
        except RuntimeError:
            raise ReductionError(f"net {port.name}: the conductance matrix of the internal nodes "
                                 "is singular outside the islands") from None
        transfer[p:] = -factor.solve(np.ascontiguousarray(Gpc.T))
    conductance = Gpp + Gpc @ transfer[p:]

    # with no resistor to VNB the rows of Go sum to zero exactly
    if not port.grounded:
        np.fill_diagonal(conductance, 0.0)
        np.fill_diagonal(conductance, -conductance.sum(axis=1))
    conductance = 0.5 * (conductance + conductance.T)

    # each island floats at the voltage that leaves its charge at zero
    if port.islands:
        transfer[p:] -= zero @ (zero.T @ (Cpc.T + Ccc @ transfer[p:]))

    C = port.C
    capacitance = transfer.T @ C @ transfer
    capacitance = 0.5 * (capacitance + capacitance.T)

    # island term, from the capacitance that touches an island
    mask = np.zeros(p + n, dtype=bool)
    mask[p:] = np.any(port.zeros != 0, axis=1)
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


class MissedMode(ReductionError):
    pass


def orthogonalise(vector, basis):
    for _ in range(2):
        vector = vector - basis @ (basis.T @ vector)
    return vector


# Spectral Approximation for Reducing Networks, sections Transformation for Symmetric
# State Matrix and Implicit Computations
def lanczos(port, steps, k, zero=None):
    """Shifted Lanczos on L' (Gcc + k Ccc)^-1 L, kept orthogonal to the zero modes."""
    _, _, Gcc = port.blocks(port.G)
    _, _, Ccc = port.blocks(port.C)
    lower = port.cholesky
    n = Gcc.shape[0]
    deflated = lower.T @ (zero if zero is not None else zero_modes(port))
    try:
        factor = scipy.sparse.linalg.splu(scipy.sparse.csc_matrix(Gcc + k * Ccc))
    except RuntimeError:
        raise ReductionError(f"net {port.name}: the shifted network is singular (shift {k:.6g}/s)") from None

    generator = np.random.default_rng(SEED)
    basis = np.zeros((n, steps))
    alpha = np.zeros(steps)
    beta = np.zeros(steps)
    vector = orthogonalise(generator.uniform(0.5, 1.5, n), deflated)
    vector /= np.linalg.norm(vector)
    for step in range(steps):
        basis[:, step] = vector
        product = lower.T @ factor.solve(lower @ vector)
        alpha[step] = vector @ product
        product = orthogonalise(orthogonalise(product, deflated), basis[:, :step + 1])
        beta[step] = np.linalg.norm(product)
        if step + 1 == steps:
            break
        # an invariant subspace is exhausted, so go on from a fresh direction
        if beta[step] <= BREAKDOWN * np.abs(alpha[:step + 1]).max():
            beta[step] = 0.0
            product = orthogonalise(orthogonalise(generator.standard_normal(n), deflated),
                                    basis[:, :step + 1])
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


# Spectral Approximation for Reducing Networks, section Experimental Results, which
# refines the Lanczos eigenvalues
def refine(port, vectors, k, count=ITERATIONS, zero=None):
    """Rayleigh quotient iteration on each Ritz vector, in Lanczos order."""
    _, _, Gcc = port.blocks(port.G)
    _, _, Ccc = port.blocks(port.C)
    lower = port.cholesky
    zero = zero if zero is not None else zero_modes(port)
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
            vector = vector - zero @ (zero.T @ (Ccc @ vector))
            vector = vector / np.sqrt(vector @ Ccc @ vector)

        # a repeated eigenvalue keeps only what is new
        for other_rate, other in zip(rates, found):
            if abs(other_rate - rate) <= SAME * (rate + k):
                vector = vector - (other @ Ccc @ vector) * other
        length = np.sqrt(vector @ Ccc @ vector)
        if length < DUPLICATE:
            raise MissedMode(f"net {port.name}: mode {number} converged onto a mode already "
                             f"found (decay rate {rate:.6g}/s)")
        vector = vector / length
        rates.append(vector @ Gcc @ vector)
        found.append(vector)

    order = np.argsort(rates)
    vectors = np.array(found).T if found else np.zeros((Gcc.shape[0], 0))
    return np.array(rates)[order], vectors[:, order]


def below(port, sigma):
    """Modes of the pencil (Gcc, Ccc) with a decay rate under sigma, zero modes included."""
    _, _, Gcc = port.blocks(port.G)
    _, _, Ccc = port.blocks(port.C)
    _, diagonal, _ = scipy.linalg.ldl(Gcc - sigma * Ccc)
    return int(np.count_nonzero(np.linalg.eigvalsh(diagonal) < 0))


def spectrum(port, wanted, count=ITERATIONS):
    """The slowest `wanted` poles, with the zero modes of the islands ahead of them.

    A Ritz vector that refines onto a mode already found, or an inertia count that
    shows a mode under the last one found, means that the Krylov space missed a
    mode, so the run is repeated with twice the steps.
    """
    n = len(port.states)
    z = port.islands
    zero = zero_modes(port)
    poles = n - z
    wanted = min(wanted, poles)
    rates = np.zeros(0)
    vectors = np.zeros((n, 0))
    steps = 0
    if wanted:
        k = shift(port)
        negative = below(port, -ZERO * k)
        if negative:
            raise ReductionError(f"net {port.name}: {negative} of {poles} modes have a negative decay rate")
        steps = min(poles, 2 * wanted + 4)
        while True:
            rates, vectors = lanczos(port, steps, k, zero)
            missed = None
            try:
                rates, vectors = refine(port, vectors[:, :wanted], k, count, zero)
            except MissedMode as error:
                missed = str(error)
            if missed is None and rates[0] <= ZERO * k:
                raise ReductionError(f"net {port.name}: zero decay rate ({rates[0]:.3g}/s) outside "
                                     "the islands")
            if missed is None:
                cut = rates[-1] - SAME * (rates[-1] + k)
                under = below(port, cut) - z
                if under != np.count_nonzero(rates < cut):
                    missed = (f"net {port.name}: the inertia count gives {under} modes under "
                              f"{cut:.6g}/s where {np.count_nonzero(rates < cut)} were found")
            if missed is None:
                break
            if steps == poles:
                raise ReductionError(f"{missed}, with {steps} Lanczos steps on {poles} modes")
            steps = min(poles, 2 * steps)

    return np.concatenate([np.zeros(z), rates]), np.hstack([zero, vectors]), steps


def reduce(port, a, f_max=None, order=None, count=ITERATIONS):
    """Go and C0 by DC solves, and the kept poles (zero modes take no slot)."""
    n = len(port.states)
    poles = n - port.islands
    conductance, capacitance, island = dc(port)
    spectrum_found = np.zeros(port.islands)
    vectors = np.zeros((n, 0))
    steps = kept = 0

    # the slowest pole is found even when none is kept, for the report
    if poles and order is not None:
        spectrum_found, vectors, steps = spectrum(port, max(1, order), count)
        kept = min(order, poles)
    elif poles:
        limit = 2 * np.pi * a * f_max
        spectrum_found, vectors, steps = spectrum(port, max(1, below(port, limit) - port.islands), count)
        kept = int(np.count_nonzero(spectrum_found[port.islands:] <= limit))
    rates = spectrum_found[port.islands:port.islands + kept]
    vectors = vectors[:, port.islands:port.islands + kept]

    _, Gpc, _ = port.blocks(port.G)
    _, Cpc, _ = port.blocks(port.C)
    residues = Gpc @ vectors - (Cpc @ vectors) * rates
    return Model(port.name, list(port.boundary), conductance, capacitance, island,
                 rates.copy(), residues, spectrum_found, steps, port.grounded)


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
