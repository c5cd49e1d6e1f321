from dataclasses import dataclass, field

import numpy as np
import scipy.linalg
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

from .netlist import REFERENCE, connected, net_of

# groups of capacitance-free nodes up to this size are eliminated with a dense Cholesky
DENSE = 64


class ReductionError(Exception):
    pass


class Pivoted(ReductionError):
    pass


@dataclass
class Net:
    name: str
    boundary: list = field(default_factory=list)
    internal: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    reference: bool = False

    @property
    def nodes(self):
        return self.boundary + self.internal

    def size(self):
        return {"nodes": len(self.nodes) + self.reference,
                "resistors": len(self.resistors), "capacitors": len(self.capacitors)}


class Symmetric:
    """P A P' = L D L' from SuperLU in symmetric mode with diagonal pivots only.

    scipy has no sparse Cholesky or LDL', so the LU of a symmetric matrix with a
    fill-reducing symmetric order and no row exchange stands in, with U = D L'.
    A row exchange or an exactly zero pivot means that A has no such factor.
    """

    def __init__(self, matrix):
        matrix = scipy.sparse.csc_matrix(matrix)
        try:
            lu = scipy.sparse.linalg.splu(matrix, permc_spec="MMD_AT_PLUS_A", diag_pivot_thresh=0.0,
                                          options={"SymmetricMode": True})
        except RuntimeError as error:
            raise Pivoted(f"zero pivot ({error})") from None
        if not np.array_equal(lu.perm_r, lu.perm_c):
            raise Pivoted("a zero pivot needed a row exchange")
        self.order = lu.perm_c
        self.lower = lu.L.tocsr()
        self.pivots = lu.U.diagonal()

    def negative(self):
        return int(np.count_nonzero(self.pivots < 0))


class Cholesky(Symmetric):
    """F F' = A for a positive definite A, with F = P' L D^1/2."""

    def __init__(self, matrix):
        super().__init__(matrix)
        if np.any(self.pivots <= 0):
            raise Pivoted("a pivot is not positive")
        self.root = np.sqrt(self.pivots)
        self.upper = self.lower.T.tocsr()

    def scale(self, vector, power):
        return vector * self.root.reshape((-1,) + (1,) * (np.ndim(vector) - 1)) ** power

    def multiply(self, vector):
        return (self.lower @ self.scale(vector, 1))[self.order]

    def multiply_transposed(self, vector):
        permuted = np.empty_like(vector)
        permuted[self.order] = vector
        return self.scale(self.upper @ permuted, 1)

    def solve(self, vector):
        """F^-1 vector, by a sparse triangular solve."""
        permuted = np.empty_like(vector, dtype=float)
        permuted[self.order] = vector
        result = scipy.sparse.linalg.spsolve_triangular(self.lower, permuted, lower=True, unit_diagonal=True)
        return self.scale(result, -1)

    def solve_transposed(self, vector):
        """F'^-1 vector, by a sparse triangular solve."""
        result = scipy.sparse.linalg.spsolve_triangular(self.upper, self.scale(vector, -1), lower=False,
                                                        unit_diagonal=True)
        return result[self.order]


@dataclass
class Multiport:
    name: str
    boundary: list
    states: list
    G: scipy.sparse.csc_matrix
    C: scipy.sparse.csc_matrix
    factor: Cholesky
    zeros: np.ndarray
    grounded: bool
    parts: dict = field(default_factory=dict, repr=False)

    @property
    def ports(self):
        return len(self.boundary)

    @property
    def islands(self):
        return self.zeros.shape[1]

    def blocks(self, matrix):
        """The blocks pp, pc and cc; those of G and C are sliced once."""
        key = "G" if matrix is self.G else "C" if matrix is self.C else None
        if key in self.parts:
            return self.parts[key]
        p = self.ports
        matrix = scipy.sparse.csc_matrix(matrix)
        parts = (matrix[:p, :p], matrix[:p, p:], matrix[p:, p:])
        if key:
            self.parts[key] = parts
        return parts


def partition(netlist):
    """Nets by the netlist's own owner map when it has one (a reduced netlist read with
    its report), else by resistive connectivity."""
    if REFERENCE not in netlist.ports:
        raise ReductionError(f"{netlist.source}: subckt {netlist.name} has no port {REFERENCE}")
    owner = net_of(netlist) if netlist.owner is None else netlist.owner
    nets = {}
    for node in netlist.nodes():
        nets.setdefault(owner[node], Net(owner[node]))
    nets[owner[REFERENCE]].reference = True

    touched = set(netlist.ports)
    for device in netlist.devices:
        touched.update(device.nodes)

    coupling = []
    for capacitor in netlist.capacitors:
        ends = (capacitor.a, capacitor.b)
        if owner[capacitor.a] == owner[capacitor.b] or REFERENCE in ends:
            node = capacitor.b if capacitor.a == REFERENCE else capacitor.a
            nets[owner[node]].capacitors.append(capacitor)
        else:
            coupling.append(capacitor)
            touched.update(ends)
    for resistor in netlist.resistors:
        node = resistor.b if resistor.a == REFERENCE else resistor.a
        nets[owner[node]].resistors.append(resistor)

    for node in netlist.nodes():
        if node == REFERENCE:
            continue
        net = nets[owner[node]]
        (net.boundary if node in touched else net.internal).append(node)
    return nets, coupling


def matrices(nodes, resistors, capacitors, sparse=False):
    index = {node: number for number, node in enumerate(nodes)}
    size = len(nodes)
    result = []
    for elements, admittance in ((resistors, lambda value: 1.0 / value), (capacitors, lambda value: value)):
        rows, columns, values = [], [], []
        for element in elements:
            value = admittance(element.value)
            ends = [index.get(node) for node in (element.a, element.b)]
            for end, node in zip(ends, (element.a, element.b)):
                if end is None and node != REFERENCE:
                    raise ReductionError(f"{element.name}: node {node} is outside the net")
            for end in ends:
                if end is not None:
                    rows.append(end)
                    columns.append(end)
                    values.append(value)
            if None not in ends:
                rows += ends
                columns += ends[::-1]
                values += [-value, -value]
        matrix = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
        result.append(matrix if sparse else matrix.toarray())
    return tuple(result)


def net_matrices(net, sparse=False):
    return matrices(net.nodes, net.resistors, net.capacitors, sparse)


def admittance(G, C, ports, frequencies):
    """Y(s) at the first `ports` nodes, with a sparse LU per frequency when G is sparse."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    result = np.empty((frequencies.size, ports, ports), dtype=complex)
    sparse = scipy.sparse.issparse(G)
    for number, frequency in enumerate(frequencies):
        matrix = G + 2j * np.pi * frequency * C
        if sparse:
            matrix = scipy.sparse.csc_matrix(matrix)
        inner = matrix[ports:, ports:]
        if not inner.shape[0]:
            correction = 0.0
        elif sparse:
            right = matrix[ports:, :ports].toarray()
            correction = matrix[:ports, ports:] @ scipy.sparse.linalg.splu(inner).solve(right)
        else:
            correction = matrix[:ports, ports:] @ np.linalg.solve(inner, matrix[ports:, :ports])
        top = matrix[:ports, :ports]
        result[number] = (top.toarray() if sparse else top) - correction
    return result


def islands(net):
    anchors = set(net.boundary) | {REFERENCE}
    place = {node: number for number, node in enumerate(net.internal)}
    pieces = connected(net.nodes + [REFERENCE], ((resistor.a, resistor.b) for resistor in net.resistors))
    return [sorted(group, key=place.get) for group in pieces if not anchors.intersection(group)]


def capacitor_groups(net, states):
    """Groups of states joined by capacitors with no capacitor to a boundary node or VNB."""
    inside = set(states)
    pairs = [(capacitor.a, capacitor.b) for capacitor in net.capacitors
             if capacitor.a in inside and capacitor.b in inside]
    anchored = {node for capacitor in net.capacitors for node in (capacitor.a, capacitor.b)
                if node in inside and not {capacitor.a, capacitor.b} <= inside}
    return [group for group in connected(states, pairs) if not anchored.intersection(group)]


def eliminate(G, drop):
    """Schur complement of G on the nodes in drop, one resistively joined group at a time.

    The groups do not touch each other, so each adds its own update to its own
    neighbours and the fill-in stays local. A group that is not positive definite
    raises LinAlgError.
    """
    G = scipy.sparse.csr_matrix(G)
    size = G.shape[0]
    drop = np.asarray(drop, dtype=int)
    keep = np.setdiff1d(np.arange(size), drop)
    inner = G[drop][:, drop]
    border = G[drop][:, keep].tocsr()
    count, labels = scipy.sparse.csgraph.connected_components(inner, directed=False)

    rows, columns, values = [], [], []
    for group in range(count):
        members = np.flatnonzero(labels == group)
        edge = border[members]
        neighbours = np.unique(edge.indices)
        right = edge[:, neighbours].toarray()
        block = inner[members][:, members]
        if members.size <= DENSE:
            solved = scipy.linalg.cho_solve(scipy.linalg.cho_factor(block.toarray()), right)
        else:
            try:
                factor = Cholesky(block)
            except Pivoted:
                raise np.linalg.LinAlgError("not positive definite") from None
            solved = factor.solve_transposed(factor.solve(right))
        update = right.T @ solved
        rows.append(np.repeat(neighbours, neighbours.size))
        columns.append(np.tile(neighbours, neighbours.size))
        values.append(update.ravel())

    reduced = G[keep][:, keep].tocsc()
    if rows:
        update = scipy.sparse.csc_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(columns))),
                                         shape=reduced.shape)
        reduced = reduced - update
    return scipy.sparse.csc_matrix(0.5 * (reduced + reduced.T)), keep


def multiport(net):
    if not net.boundary:
        raise ReductionError(f"net {net.name}: no boundary node")

    # islands before any solve
    capacitive = {node for capacitor in net.capacitors for node in (capacitor.a, capacitor.b)}
    floating = islands(net)
    for group in floating:
        if not capacitive.intersection(group):
            raise ReductionError(f"net {net.name}: nodes {', '.join(group)} float with no "
                                 "resistor to a boundary node and no capacitance")

    G, C = net_matrices(net, sparse=True)
    ports = len(net.boundary)
    nodes = net.boundary + net.internal
    place = {node: number for number, node in enumerate(nodes)}
    zeros = np.zeros((len(nodes), len(floating)))
    for column, group in enumerate(floating):
        zeros[[place[node] for node in group], column] = 1.0

    # capacitance-free nodes carry no state
    drop = [ports + number for number, node in enumerate(net.internal) if node not in capacitive]
    if drop:
        try:
            G, keep = eliminate(G, drop)
        except np.linalg.LinAlgError:
            raise ReductionError(f"net {net.name}: the nodes without capacitance "
                                 "cannot be eliminated") from None
        C = C[keep][:, keep]
        zeros = zeros[keep]
        nodes = [nodes[index] for index in keep]

    # A group of states tied by capacitors only to each other has a common mode
    # without capacitance. Its first node outside an island is made the common
    # mode (v = a on that node, a + x on the others), so the island vectors keep
    # their entries, and the common mode is eliminated like a capacitance-free node.
    # The groups are disjoint, so one transform serves them all.
    place = {node: number for number, node in enumerate(nodes)}
    groups = []
    transform = scipy.sparse.lil_matrix(scipy.sparse.identity(len(nodes)))
    for group in capacitor_groups(net, nodes[ports:]):
        where = [place[node] for node in group]
        plain = [index for index in where if not zeros[index].any()]
        common = (plain or where)[0]
        for index in where:
            transform[index, common] = 1.0
        zeros[where] -= zeros[common]
        zeros[common] = 0.0
        groups.append((group, common))
    if groups:
        transform = scipy.sparse.csc_matrix(transform)
        G = scipy.sparse.csc_matrix(transform.T @ G @ transform)
        C = scipy.sparse.csc_matrix(transform.T @ C @ transform)
        largest = np.abs(G).max()
        diagonal = G.diagonal()
        for group, common in groups:
            if diagonal[common] <= len(nodes) * np.finfo(float).eps * largest:
                raise ReductionError(f"net {net.name}: nodes {', '.join(group)} float with no resistor "
                                     "to a boundary node and no capacitor to the rest of the net")
        drop = np.array([common for _, common in groups])
        try:
            G, keep = eliminate(G, drop)
        except np.linalg.LinAlgError:
            raise ReductionError(f"net {net.name}: the common modes without capacitance "
                                 "cannot be eliminated") from None
        C = C[keep][:, keep]
        zeros = zeros[keep]
        nodes = [nodes[index] for index in keep]
    states = nodes[ports:]
    zeros = zeros[ports:]

    # a pivot at rounding level counts as singular
    C = scipy.sparse.csc_matrix(C)
    Ccc = C[ports:, ports:]
    factor = None
    if states:
        floor = len(states) * np.finfo(float).eps * np.abs(Ccc.diagonal()).max()
        try:
            factor = Cholesky(Ccc)
        except Pivoted:
            factor = None
        if factor is None or factor.pivots.min() <= floor:
            value, named = least(Ccc, states)
            raise ReductionError(f"net {net.name}: the capacitance matrix of the internal nodes "
                                 f"is not positive definite (least eigenvalue {value:.3g} F "
                                 f"on {', '.join(named)})")

    grounded = any(REFERENCE in (resistor.a, resistor.b) for resistor in net.resistors)
    return Multiport(net.name, list(net.boundary), states, scipy.sparse.csc_matrix(G), C, factor, zeros, grounded)


def least(matrix, states):
    """The least eigenvalue of a matrix that failed its factorisation, and the nodes it sits on."""
    if len(states) <= 2000:
        values, vectors = np.linalg.eigh(matrix.toarray())
    else:
        values, vectors = scipy.sparse.linalg.eigsh(matrix, k=1, which="SA")
    weight = np.abs(vectors[:, 0])
    return values[0], [node for node, share in zip(states, weight) if share >= 0.1 * weight.max()]
