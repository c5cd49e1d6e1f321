import json
import math
import numbers
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import sarn
from .config import check_a
from .netlist import Capacitor, Netlist, Resistor, read, write
from .network import REFERENCE, Multiport, Net, ReductionError, multiport, partition

GROUND = 0.1
ULPS = 8
PASSIVE = 1e-9


def negligible(values, largest):
    return np.abs(values) <= ULPS * np.finfo(float).eps * largest


# Spectral Approximation for Reducing Networks, section Basic Formulation of SARN: one rank-one
# term K_i per kept mode, realised as a star around a node of its own
def star(rate, residue):
    largest = np.abs(residue).max() if residue.size else 0.0
    if largest == 0:
        return None
    residue = np.where(negligible(residue, largest), 0.0, residue)
    total = residue.sum()
    if total < 0:
        residue, total = -residue, -total

    # a residue that nearly sums to zero needs a path to VNB to stay realisable
    if total >= GROUND * largest:
        scale = total / rate
        ground = 0.0
    else:
        spread = np.abs(residue).sum()
        scale = spread / rate
        ground = scale * (spread - total)
    return scale * residue, ground, scale * scale


def branches(matrix, names):
    if not matrix.size:
        return
    largest = np.abs(matrix).max()
    for row in range(len(names)):
        for column in range(row + 1, len(names)):
            value = -matrix[row, column]
            if not negligible(value, largest):
                yield names[row], names[column], value
    for row, value in enumerate(matrix.sum(axis=1)):
        if not negligible(value, largest):
            yield names[row], REFERENCE, value


class Elements:
    def __init__(self, net):
        self.net = net
        self.resistors = []
        self.capacitors = []

    def resistor(self, a, b, conductance):
        self.resistors.append(Resistor(f"R{self.net}__{len(self.resistors) + 1}", a, b, 1.0 / conductance))

    def capacitor(self, a, b, value):
        self.capacitors.append(Capacitor(f"C{self.net}__{len(self.capacitors) + 1}", a, b, value))


def remainder_resistors(elements, conductance, names):
    for a, b, value in branches(conductance, names):
        elements.resistor(a, b, value)


def remainder_capacitors(elements, capacitance, names):
    for a, b, value in branches(capacitance, names):
        elements.capacitor(a, b, value)


def synthesise(model):
    elements = Elements(model.name)
    names = model.boundary
    conductance = model.conductance.copy()
    capacitance = model.capacitance.copy()
    stars = 0
    leaks = False

    # one star per kept mode
    for rate, residue in zip(model.rates, model.residues.T):
        shape = star(rate, residue) if rate > 0 else None
        if shape is None:
            continue
        stars += 1
        conductances, ground, value = shape
        node = f"{model.name}__s{stars}"
        elements.capacitor(node, REFERENCE, value)
        for name, branch in zip(names, conductances):
            if branch:
                elements.resistor(node, name, branch)
        if ground:
            elements.resistor(node, REFERENCE, ground)
            leaks = True
        total = conductances.sum() + ground
        conductance -= np.diag(conductances) - np.outer(conductances, conductances) / total
        capacitance -= np.outer(conductances, conductances) * value / total ** 2

    # without a resistor to VNB the rows of Go sum to zero exactly
    if not (model.grounded or leaks):
        np.fill_diagonal(conductance, 0.0)
        np.fill_diagonal(conductance, -conductance.sum(axis=1))

    # The stars' own DC admittance cancels in the sum, so the conductance that must
    # stay semidefinite is Go, not what is left of it for the resistors between ports.
    passive(model.name, "conductance", model.conductance, np.abs(model.conductance).max())
    passive(model.name, "capacitance", capacitance, np.abs(model.capacitance).max())
    remainder_resistors(elements, conductance, names)
    remainder_capacitors(elements, capacitance, names)
    return elements.resistors, elements.capacitors, stars


def passive(net, kind, matrix, scale):
    """An indefinite remainder C makes the reduced net active, and its transient can diverge.

    A remainder that the poles take up whole is zero to within rounding of the
    model's own matrix (scale, its largest entry), and rounding is not a sign.
    """
    if not matrix.size:
        return
    values = np.linalg.eigvalsh(matrix)
    if values[0] < -max(PASSIVE * values[-1], ULPS * np.finfo(float).eps * scale):
        raise ReductionError(f"net {net}: the {kind} outside the poles has the eigenvalue {values[0]:.6g}, "
                             f"{values[0] / values[-1]:.3g} of its largest, so the reduced net is not passive")


def check_mode(a, f_max, order):
    a = check_a(a)
    if (f_max is None) == (order is None):
        raise ReductionError("give exactly one of f_max and order")
    if f_max is not None and (isinstance(f_max, bool) or not isinstance(f_max, numbers.Real)
                              or not math.isfinite(f_max) or f_max <= 0):
        raise ReductionError(f"f_max must be a positive frequency in Hz, not {f_max!r}")
    if order is not None and (isinstance(order, bool) or not isinstance(order, numbers.Integral)
                              or order < 0):
        raise ReductionError(f"order must be a count of modes, not {order!r}")
    return a, (float(f_max) if f_max is not None else None), (int(order) if order is not None else None)


def negatives(elements):
    return sum(1 for element in elements if element.value < 0)


@dataclass
class Reduction:
    net: Net
    port: Multiport = None
    model: sarn.Model = None
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    stars: int = 0

    def size(self):
        if self.model is None:
            return self.net.size()
        return {"nodes": len(self.net.boundary) + self.stars + self.net.reference,
                "resistors": len(self.resistors), "capacitors": len(self.capacitors)}

    def negative(self):
        resistors = self.resistors if self.model else self.net.resistors
        capacitors = self.capacitors if self.model else self.net.capacitors
        return {"resistors": negatives(resistors), "capacitors": negatives(capacitors)}

    def grew(self):
        before, after = self.net.size(), self.size()
        return (after["nodes"] > before["nodes"]
                or after["resistors"] + after["capacitors"] > before["resistors"] + before["capacitors"])


def reduce_nets(netlist, a=5.0, f_max=None, order=None):
    try:
        a, f_max, order = check_mode(a, f_max, order)
    except ReductionError as error:
        raise ReductionError(f"{netlist.source}: cell {netlist.name}: {error}") from None
    nets, coupling = partition(netlist)
    reductions = {}
    for net in nets.values():
        reduction = Reduction(net)
        reductions[net.name] = reduction
        if not net.internal:
            continue
        try:
            reduction.port = multiport(net)
            reduction.model = sarn.reduce(reduction.port, a, f_max=f_max, order=order)
            reduction.resistors, reduction.capacitors, reduction.stars = synthesise(reduction.model)
        except ReductionError as error:
            raise ReductionError(f"{netlist.source}: cell {netlist.name}: {error}") from None
    return nets, coupling, reductions


def assemble(netlist, reductions):
    # unchanged elements keep their order
    names = [name for name, reduction in reductions.items() if reduction.model is not None]
    dropped = {id(element) for name in names
               for element in reductions[name].net.resistors + reductions[name].net.capacitors}
    resistors = [element for element in netlist.resistors if id(element) not in dropped]
    capacitors = [element for element in netlist.capacitors if id(element) not in dropped]
    for name in names:
        resistors += reductions[name].resistors
        capacitors += reductions[name].capacitors
    labels = [element.name for element in resistors + capacitors]
    clash = sorted({label for label in labels if labels.count(label) > 1})
    if clash:
        raise ReductionError(f"{netlist.source}: cell {netlist.name}: the element names "
                             f"{', '.join(clash)} appear twice after the reduction")
    return Netlist(netlist.name, list(netlist.ports), list(netlist.devices), resistors, capacitors,
                   netlist.zero_caps, netlist.source)


def sizes(netlist):
    counts = netlist.counts()
    return {key: counts[key] for key in ("nodes", "resistors", "capacitors")}


def negative_counts(netlist):
    return {"resistors": negatives(netlist.resistors), "capacitors": negatives(netlist.capacitors)}


def reduce_netlist(netlist, a=5.0, f_max=None, order=None):
    start = time.perf_counter()
    nets, coupling, reductions = reduce_nets(netlist, a, f_max, order)
    a, f_max, order = check_mode(a, f_max, order)
    reduced = assemble(netlist, reductions)

    summary = {}
    for name, reduction in reductions.items():
        model = reduction.model
        summary[name] = {
            "boundary": len(reduction.net.boundary), "internal": len(reduction.net.internal),
            "states": len(reduction.port.states) if model else 0,
            "islands": reduction.port.islands if model else 0,
            "steps": model.steps if model else 0, "shift": float(model.shift) if model else 0.0,
            "spectrum": [float(rate) for rate in model.spectrum] if model else [],
            "kept": model.kept if model else 0, "stars": reduction.stars,
            "reduced": model is not None,
            "before": reduction.net.size(), "after": reduction.size(),
            "negative": reduction.negative(), "grew": reduction.grew()}

    report = {"cell": netlist.name, "source": str(netlist.source), "a": a, "f_max": f_max,
              "mode": "fmax" if f_max is not None else "order", "order": order,
              "cell_order": max((entry["kept"] for entry in summary.values()), default=0),
              "zero_caps": netlist.zero_caps, "coupling_capacitors": len(coupling),
              "grew": [name for name, entry in summary.items() if entry["grew"]],
              "totals": {"before": sizes(netlist), "after": sizes(reduced),
                         "negative": negative_counts(reduced)},
              "seconds": time.perf_counter() - start, "nets": summary}
    return reduced, report


def reduce_file(source, spice_path, json_path, a=5.0, f_max=None, order=None):
    netlist = read(source, negative=False)
    reduced, report = reduce_netlist(netlist, a=a, f_max=f_max, order=order)
    if order is None:
        level = f"the f_max order {report['cell_order']} (f_max {f_max:.6g} Hz, a {a:g})"
    else:
        level = f"order {order}"
    write(reduced, spice_path, f"edrom reduction of {source} at {level}")
    Path(json_path).parent.mkdir(parents=True, exist_ok=True)
    Path(json_path).write_text(json.dumps(report, indent=1) + "\n")
    return report
