from dataclasses import dataclass, field

import numpy as np
import scipy.linalg

from .netlist import net_of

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
    islands: list
    grounded: bool

    @property
    def ports(self):
        return len(self.boundary)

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


def components(nodes, resistors):
    neighbours = {node: [] for node in nodes}
    neighbours.setdefault(REFERENCE, [])
    for resistor in resistors:
        neighbours[resistor.a].append(resistor.b)
        neighbours[resistor.b].append(resistor.a)
    label = {}
    groups = []
    for start in list(neighbours):
        if start in label:
            continue
        label[start] = len(groups)
        group = [start]
        stack = [start]
        while stack:
            for other in neighbours[stack.pop()]:
                if other not in label:
                    label[other] = len(groups)
                    group.append(other)
                    stack.append(other)
        groups.append(group)
    return groups


def islands(net):
    anchors = set(net.boundary) | {REFERENCE}
    return [sorted(group, key=net.internal.index) for group in components(net.nodes, net.resistors)
            if not anchors.intersection(group)]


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
    states = [node for node in net.internal if node in capacitive]
    keep = list(range(ports)) + [ports + number for number, node in enumerate(net.internal)
                                 if node in capacitive]
    drop = [ports + number for number, node in enumerate(net.internal) if node not in capacitive]

    # capacitance-free nodes carry no state
    if drop:
        try:
            factor = scipy.linalg.cho_factor(G[np.ix_(drop, drop)])
        except np.linalg.LinAlgError:
            raise ReductionError(f"net {net.name}: the nodes without capacitance "
                                 "cannot be eliminated") from None
        G = G[np.ix_(keep, keep)] - G[np.ix_(keep, drop)] @ scipy.linalg.cho_solve(
            factor, G[np.ix_(drop, keep)])
        G = 0.5 * (G + G.T)
        C = C[np.ix_(keep, keep)]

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
            raise ReductionError(f"net {net.name}: the capacitance matrix of the internal nodes "
                                 "is not positive definite")

    position = {node: number for number, node in enumerate(states)}
    groups = [np.array([position[node] for node in group if node in position]) for group in floating]
    grounded = any(REFERENCE in (resistor.a, resistor.b) for resistor in net.resistors)
    return Multiport(net.name, list(net.boundary), states, G, C, cholesky, groups, grounded)
