from dataclasses import dataclass, field

import numpy as np
import scipy.linalg

from .netlist import connected, net_of

REFERENCE = "VNB"


class ReductionError(Exception):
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


@dataclass
class Multiport:
    name: str
    boundary: list
    states: list
    G: np.ndarray
    C: np.ndarray
    cholesky: np.ndarray
    zeros: np.ndarray
    grounded: bool

    @property
    def ports(self):
        return len(self.boundary)

    @property
    def islands(self):
        return self.zeros.shape[1]

    def blocks(self, matrix):
        p = self.ports
        return matrix[:p, :p], matrix[:p, p:], matrix[p:, p:]


def partition(netlist):
    if REFERENCE not in netlist.ports:
        raise ReductionError(f"{netlist.source}: subckt {netlist.name} has no port {REFERENCE}")
    owner = net_of(netlist)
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
        nets[owner[resistor.a]].resistors.append(resistor)

    for node in netlist.nodes():
        if node == REFERENCE:
            continue
        net = nets[owner[node]]
        (net.boundary if node in touched else net.internal).append(node)
    return nets, coupling


def matrices(nodes, resistors, capacitors):
    index = {node: number for number, node in enumerate(nodes)}
    size = len(nodes)
    G = np.zeros((size, size))
    C = np.zeros((size, size))
    for matrix, elements, admittance in ((G, resistors, lambda value: 1.0 / value),
                                         (C, capacitors, lambda value: value)):
        for element in elements:
            value = admittance(element.value)
            ends = [index.get(node) for node in (element.a, element.b)]
            for end, node in zip(ends, (element.a, element.b)):
                if end is None and node != REFERENCE:
                    raise ReductionError(f"{element.name}: node {node} is outside the net")
            for end in ends:
                if end is not None:
                    matrix[end, end] += value
            if None not in ends:
                matrix[ends[0], ends[1]] -= value
                matrix[ends[1], ends[0]] -= value
    return G, C


def net_matrices(net):
    return matrices(net.nodes, net.resistors, net.capacitors)


def admittance(G, C, ports, frequencies):
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    result = np.empty((frequencies.size, ports, ports), dtype=complex)
    for number, frequency in enumerate(frequencies):
        matrix = G + 2j * np.pi * frequency * C
        inner = matrix[ports:, ports:]
        if inner.size:
            correction = matrix[:ports, ports:] @ np.linalg.solve(inner, matrix[ports:, :ports])
        else:
            correction = 0.0
        result[number] = matrix[:ports, :ports] - correction
    return result


def islands(net):
    anchors = set(net.boundary) | {REFERENCE}
    pieces = connected(net.nodes + [REFERENCE], ((resistor.a, resistor.b) for resistor in net.resistors))
    return [sorted(group, key=net.internal.index) for group in pieces if not anchors.intersection(group)]


def capacitor_groups(net, states):
    """Groups of states joined by capacitors with no capacitor to a boundary node or VNB."""
    inside = set(states)
    pairs = [(capacitor.a, capacitor.b) for capacitor in net.capacitors
             if capacitor.a in inside and capacitor.b in inside]
    anchored = {node for capacitor in net.capacitors for node in (capacitor.a, capacitor.b)
                if node in inside and not {capacitor.a, capacitor.b} <= inside}
    return [group for group in connected(states, pairs) if not anchored.intersection(group)]


def eliminate(G, drop):
    keep = np.setdiff1d(np.arange(G.shape[0]), drop)
    factor = scipy.linalg.cho_factor(G[np.ix_(drop, drop)])
    G = G[np.ix_(keep, keep)] - G[np.ix_(keep, drop)] @ scipy.linalg.cho_solve(factor, G[np.ix_(drop, keep)])
    return 0.5 * (G + G.T), keep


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

    G, C = net_matrices(net)
    ports = len(net.boundary)
    nodes = net.boundary + net.internal
    zeros = np.zeros((len(nodes), len(floating)))
    for column, group in enumerate(floating):
        zeros[[nodes.index(node) for node in group], column] = 1.0

    # capacitance-free nodes carry no state
    drop = [ports + number for number, node in enumerate(net.internal) if node not in capacitive]
    if drop:
        try:
            G, keep = eliminate(G, drop)
        except np.linalg.LinAlgError:
            raise ReductionError(f"net {net.name}: the nodes without capacitance "
                                 "cannot be eliminated") from None
        C = C[np.ix_(keep, keep)]
        zeros = zeros[keep]
        nodes = [nodes[index] for index in keep]

    # A group of states tied by capacitors only to each other has a common mode
    # without capacitance. Its first node outside an island is made the common
    # mode (v = a on that node, a + x on the others), so the island vectors keep
    # their entries, and the common mode is eliminated like a capacitance-free node.
    drop = []
    for group in capacitor_groups(net, nodes[ports:]):
        where = [nodes.index(node) for node in group]
        plain = [index for index in where if not zeros[index].any()]
        common = (plain or where)[0]
        transform = np.eye(len(nodes))
        transform[where, common] = 1.0
        G = transform.T @ G @ transform
        C = transform.T @ C @ transform
        zeros[where] -= zeros[common]
        zeros[common] = 0.0
        C[common] = C[:, common] = 0.0
        if G[common, common] <= len(nodes) * np.finfo(float).eps * np.abs(G).max():
            raise ReductionError(f"net {net.name}: nodes {', '.join(group)} float with no resistor "
                                 "to a boundary node and no capacitor to the rest of the net")
        drop.append(common)
    if drop:
        G, keep = eliminate(G, np.array(drop))
        C = C[np.ix_(keep, keep)]
        zeros = zeros[keep]
        nodes = [nodes[index] for index in keep]
    states = nodes[ports:]
    zeros = zeros[ports:]

    # a pivot at rounding level counts as singular
    Ccc = C[ports:, ports:]
    cholesky = np.zeros((0, 0))
    if states:
        try:
            cholesky = scipy.linalg.cholesky(Ccc, lower=True)
        except np.linalg.LinAlgError:
            cholesky = None
        floor = len(states) * np.finfo(float).eps * np.abs(np.diag(Ccc)).max()
        if cholesky is None or np.diag(cholesky).min() ** 2 <= floor:
            values, vectors = np.linalg.eigh(Ccc)
            weight = np.abs(vectors[:, 0])
            named = [node for node, share in zip(states, weight) if share >= 0.1 * weight.max()]
            raise ReductionError(f"net {net.name}: the capacitance matrix of the internal nodes "
                                 f"is not positive definite (least eigenvalue {values[0]:.3g} F "
                                 f"on {', '.join(named)})")

    grounded = any(REFERENCE in (resistor.a, resistor.b) for resistor in net.resistors)
    return Multiport(net.name, list(net.boundary), states, G, C, cholesky, zeros, grounded)
