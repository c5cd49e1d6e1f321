from dataclasses import dataclass

import numpy as np
import scipy.linalg
import scipy.sparse
import scipy.sparse.linalg

from .network import Pivoted, ReductionError, Symmetric

SEED = 1
TOLERANCE = 1e-10
RITZ = 1e-8
ITERATIONS = 20
BREAKDOWN = 1e-12
ZERO = 1e-9
SAME = 1e-8
DUPLICATE = 0.5
# a mode within this relative distance of a shift leaves the sign of its pivot to rounding
WINDOW = 1e-10
# an f_max cut that lands on a mode is moved up by this much, so the mode is wanted
NUDGE = 1e-6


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
    shift: float = 0.0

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
    gram = scipy.linalg.cholesky(port.zeros.T @ (Ccc @ port.zeros), lower=True)
    return scipy.linalg.solve_triangular(gram, port.zeros.T, lower=True).T


def symmetrise(matrix):
    return 0.5 * (matrix + matrix.T)


# Spectral Approximation for Reducing Networks, section Basic Formulation of SARN: Go and
# the first moment C0, from DC solves rather than the truncated spectrum
def dc(port):
    p = port.ports
    n = len(port.states)
    Gpp, Gpc, Gcc = port.blocks(port.G)
    _, Cpc, Ccc = port.blocks(port.C)
    zero = zero_modes(port)

    # Gcc is singular on the islands, so the solve is bordered by Ccc Z, which keeps
    # the solution C-orthogonal to Z; the ports reach no island, so nothing else moves
    transfer = np.zeros((p + n, p))
    transfer[:p] = np.eye(p)
    if n:
        system = Gcc
        right = -Gpc.T.toarray()
        if port.islands:
            anchor = Ccc @ zero
            anchor *= (np.abs(Gcc).max() or 1.0) / np.abs(anchor).max()
            anchor = scipy.sparse.csc_matrix(anchor)
            system = scipy.sparse.bmat([[Gcc, anchor], [anchor.T, None]])
            right = np.vstack([right, np.zeros((port.islands, p))])
        try:
            factor = scipy.sparse.linalg.splu(scipy.sparse.csc_matrix(system))
        except RuntimeError:
            raise ReductionError(f"net {port.name}: the conductance matrix of the internal nodes "
                                 "is singular outside the islands") from None
        transfer[p:] = factor.solve(right)[:n]
    conductance = Gpp.toarray() + Gpc @ transfer[p:]

    # with no resistor to VNB the rows of Go sum to zero exactly
    if not port.grounded:
        np.fill_diagonal(conductance, 0.0)
        np.fill_diagonal(conductance, -conductance.sum(axis=1))
    conductance = symmetrise(conductance)

    # each island floats at the voltage that leaves its charge at zero
    if port.islands:
        transfer[p:] -= zero @ (zero.T @ (Cpc.T @ transfer[:p] + Ccc @ transfer[p:]))

    C = port.C
    capacitance = symmetrise(transfer.T @ (C @ transfer))

    # island term, from the capacitance that touches an island
    mask = np.zeros(p + n, dtype=bool)
    mask[p:] = np.any(port.zeros != 0, axis=1)
    entries = scipy.sparse.coo_matrix(C)
    off = entries.row != entries.col
    touching = off & (mask[entries.row] | mask[entries.col])
    diagonal = np.where(mask, C.diagonal(), -np.asarray(C[:, mask].sum(axis=1)).ravel())
    touching = scipy.sparse.csc_matrix((entries.data[touching], (entries.row[touching], entries.col[touching])),
                                       shape=C.shape) + scipy.sparse.diags(diagonal)
    return conductance, capacitance, symmetrise(transfer.T @ (touching @ transfer))


# Spectral Approximation for Reducing Networks, section Implicit Computations, shifts the
# network by a conductance k C across every capacitor. k sits at the wanted band here,
# because a shift far above the wanted rates crowds them together.
def elmore(port):
    """The slowest Elmore rate of the net with its ports held, islands left out."""
    _, _, Gcc = port.blocks(port.G)
    _, _, Ccc = port.blocks(port.C)
    held = np.flatnonzero(~np.any(port.zeros != 0, axis=1))
    charge = np.asarray(Ccc.sum(axis=1)).ravel()[held]
    if held.size and np.any(charge > 0):
        try:
            delays = scipy.sparse.linalg.splu(scipy.sparse.csc_matrix(Gcc[held][:, held])).solve(charge)
        except RuntimeError:
            raise ReductionError(f"net {port.name}: the conductance matrix of the internal nodes "
                                 "is singular outside the islands") from None
        if delays.max() > 0:
            return 1.0 / delays.max()

    # no capacitance to a port or VNB outside the islands
    ratios = Gcc.diagonal() / Ccc.diagonal()
    positive = ratios[ratios > 0]

    # every internal node is its own island, so any positive shift will do
    return float(positive.min()) if positive.size else 1.0


class MissedMode(ReductionError):
    pass


class Undecided(ReductionError):
    pass


def orthogonalise(vector, basis):
    for _ in range(2):
        vector = vector - basis @ (basis.T @ vector)
    return vector


def ritz(alpha, beta, steps):
    """Ritz values of T, slowest rate first, with the residual bound of each pair."""
    values, rotation = scipy.linalg.eigh_tridiagonal(alpha[:steps], beta[:steps - 1])
    order = np.argsort(values)[::-1]
    return values[order], rotation[:, order], np.abs(beta[steps - 1] * rotation[-1, order])


# Spectral Approximation for Reducing Networks, sections Transformation for Symmetric
# State Matrix and Implicit Computations
def lanczos(port, k, wanted, zero=None, least=0, steps=None):
    """Shifted Lanczos on F' (Gcc + k Ccc)^-1 F with Ccc = F F', kept orthogonal to the zero modes.

    It stops once the residual bound of each of the `wanted` slowest Ritz pairs is
    under RITZ of its value and at least `least` steps are done, or after exactly
    `steps` steps when they are given, or when the Krylov space is the whole space.
    Every Ritz value is returned, and the vectors of the `wanted` slowest.
    """
    _, _, Gcc = port.blocks(port.G)
    _, _, Ccc = port.blocks(port.C)
    factor = port.factor
    n = Gcc.shape[0]
    zero = zero if zero is not None else zero_modes(port)
    deflated = factor.multiply_transposed(zero)
    poles = n - zero.shape[1]
    limit = min(steps or poles, poles)
    try:
        shifted = scipy.sparse.linalg.splu(scipy.sparse.csc_matrix(Gcc + k * Ccc))
    except RuntimeError:
        raise ReductionError(f"net {port.name}: the shifted network is singular (shift {k:.6g}/s)") from None

    # the zero modes lead the basis, because they grow most under the operator and
    # rounding in their directions would turn into spurious Ritz pairs
    generator = np.random.default_rng(SEED)
    z = deflated.shape[1]
    basis = np.zeros((n, z + min(limit, max(least, 2 * wanted + 4))))
    basis[:, :z] = deflated
    alpha = np.zeros(limit)
    beta = np.zeros(limit)
    vector = orthogonalise(generator.uniform(0.5, 1.5, n), deflated)
    vector /= np.linalg.norm(vector)
    for step in range(limit):
        if z + step == basis.shape[1]:
            basis = np.hstack([basis, np.zeros((n, min(limit, 2 * step) - step))])
        basis[:, z + step] = vector
        product = factor.multiply_transposed(shifted.solve(factor.multiply(vector)))
        alpha[step] = vector @ product
        product = orthogonalise(product, basis[:, :z + step + 1])
        beta[step] = np.linalg.norm(product)
        if step + 1 == limit:
            break

        # an invariant subspace is exhausted, so go on from a fresh direction
        broken = beta[step] <= BREAKDOWN * np.abs(alpha[:step + 1]).max()
        if broken:
            beta[step] = 0.0
        if steps is None and step + 1 >= max(least, wanted):
            values, _, bounds = ritz(alpha, beta, step + 1)
            if np.all(bounds[:wanted] <= RITZ * values[:wanted]):
                break
        if broken:
            product = orthogonalise(generator.standard_normal(n), basis[:, :z + step + 1])
        vector = product / np.linalg.norm(product)

    used = step + 1
    values, rotation, _ = ritz(alpha, beta, used)
    rates = 1.0 / values - k
    vectors = factor.solve_transposed(basis[:, z:z + used] @ rotation[:, :wanted])
    return rates, vectors, used


def shifted_solve(Gcc, Ccc, rate, right):
    # a shift on an eigenvalue to the last bit leaves an exactly singular matrix,
    # which is moved off by a few ulps as in inverse iteration
    for ulps in (0, 64, 4096):
        sigma = rate * (1 + ulps * np.finfo(float).eps)
        try:
            return scipy.sparse.linalg.splu(scipy.sparse.csc_matrix(Gcc - sigma * Ccc)).solve(right)
        except RuntimeError:
            continue
    raise ReductionError(f"the shifted network stays singular at {rate:.6g}/s")


# Spectral Approximation for Reducing Networks, section Experimental Results, which
# refines the Lanczos eigenvalues
def refine(port, vectors, k, count=ITERATIONS, zero=None):
    """Rayleigh quotient iteration on each Ritz vector, in Lanczos order."""
    _, _, Gcc = port.blocks(port.G)
    _, _, Ccc = port.blocks(port.C)
    factor = port.factor
    zero = zero if zero is not None else zero_modes(port)
    rates, found = [], []
    for number, vector in enumerate(vectors.T, 1):
        vector = vector / np.sqrt(vector @ (Ccc @ vector))
        for iteration in range(count + 1):
            rate = vector @ (Gcc @ vector)
            error = factor.solve(Gcc @ vector - rate * (Ccc @ vector))
            residual = np.linalg.norm(error) / (rate + k)
            if residual <= TOLERANCE:
                break
            if iteration == count:
                raise ReductionError(f"net {port.name}: mode {number} did not converge in {count} "
                                     f"refinement steps (relative residual {residual:.3g})")
            try:
                vector = shifted_solve(Gcc, Ccc, rate, Ccc @ vector)
            except ReductionError as error:
                raise ReductionError(f"net {port.name}: mode {number}: {error}") from None
            vector = vector - zero @ (zero.T @ (Ccc @ vector))
            vector = vector / np.sqrt(vector @ (Ccc @ vector))

        # a repeated eigenvalue keeps only what is new
        for other_rate, other in zip(rates, found):
            if abs(other_rate - rate) <= SAME * (rate + k):
                vector = vector - (other @ (Ccc @ vector)) * other
        length = np.sqrt(vector @ (Ccc @ vector))
        if length < DUPLICATE:
            raise MissedMode(f"net {port.name}: mode {number} converged onto a mode already "
                             f"found (decay rate {rate:.6g}/s)")
        vector = vector / length
        rates.append(vector @ (Gcc @ vector))
        found.append(vector)

    order = np.argsort(rates)
    vectors = np.array(found).T if found else np.zeros((Gcc.shape[0], 0))
    return np.array(rates)[order], vectors[:, order]


def inertia(port, sigma):
    _, _, Gcc = port.blocks(port.G)
    _, _, Ccc = port.blocks(port.C)
    try:
        return Symmetric(Gcc - sigma * Ccc).negative()
    except Pivoted:
        raise Undecided(f"net {port.name}: the shift {sigma:.6g}/s lies on a mode") from None


def below(port, sigma):
    """Modes of the pencil (Gcc, Ccc) with a decay rate under sigma, zero modes included.

    The count is the number of negative pivots of Gcc - sigma Ccc (Sylvester's law
    of inertia), taken on both sides of sigma, so a mode within rounding of sigma
    is reported as undecided rather than counted by the sign of a rounding error.
    """
    width = WINDOW * abs(sigma)
    under, over = inertia(port, sigma - width), inertia(port, sigma + width)
    if under != over:
        raise Undecided(f"net {port.name}: a mode lies within {WINDOW:g} of the shift {sigma:.6g}/s")
    return under


def spectrum(port, wanted, k, count=ITERATIONS):
    """The slowest `wanted` poles, with the zero modes of the islands ahead of them.

    A Ritz vector that refines onto a mode already found, or an inertia count that
    shows a mode under the last one found, means that the Krylov space missed a
    mode, so the run is repeated with at least twice the steps.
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
        negative = below(port, -ZERO * k)
        if negative:
            raise ReductionError(f"net {port.name}: {negative} of {poles} modes have a negative decay rate")
        least = 0
        while True:
            rates, vectors, steps = lanczos(port, k, wanted, zero, least)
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
                try:
                    under = below(port, cut) - z
                except Undecided as error:
                    missed = str(error)
                else:
                    if under != np.count_nonzero(rates < cut):
                        missed = (f"net {port.name}: the inertia count gives {under} modes under "
                                  f"{cut:.6g}/s where {np.count_nonzero(rates < cut)} were found")
            if missed is None:
                break
            if steps == poles:
                raise ReductionError(f"{missed}, with {steps} Lanczos steps on {poles} modes")
            least = min(poles, 2 * steps)

    return np.concatenate([np.zeros(z), rates]), np.hstack([zero, vectors]), steps


def wanted_at(port, limit):
    """Poles under the f_max cut; a cut on a mode moves up so that the mode is wanted."""
    try:
        return below(port, limit) - port.islands
    except Undecided:
        return below(port, limit * (1 + NUDGE)) - port.islands


def reduce(port, a, f_max=None, order=None, count=ITERATIONS):
    """Go and C0 by DC solves, and the kept poles (zero modes take no slot)."""
    n = len(port.states)
    poles = n - port.islands
    conductance, capacitance, island = dc(port)
    spectrum_found = np.zeros(port.islands)
    vectors = np.zeros((n, 0))
    steps = kept = 0
    k = 0.0

    # the slowest pole is found even when none is kept, for the report
    if poles and order is not None:
        k = elmore(port)
        spectrum_found, vectors, steps = spectrum(port, max(1, order), k, count)
        kept = min(order, poles)
    elif poles:
        k = 2 * np.pi * a * f_max
        spectrum_found, vectors, steps = spectrum(port, max(1, wanted_at(port, k)), k, count)
        kept = int(np.count_nonzero(spectrum_found[port.islands:] <= k))
    rates = spectrum_found[port.islands:port.islands + kept]
    vectors = vectors[:, port.islands:port.islands + kept]

    _, Gpc, _ = port.blocks(port.G)
    _, Cpc, _ = port.blocks(port.C)
    residues = Gpc @ vectors - (Cpc @ vectors) * rates
    return Model(port.name, list(port.boundary), conductance, capacitance, island,
                 rates.copy(), residues, spectrum_found, steps, port.grounded, k)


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
