import csv
import dataclasses
import json
import math
import multiprocessing
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse.linalg

from . import arcs as arcs_module
from . import characterise, compare, kitlib, netlist, network, sim, synth
from .network import ReductionError

ORDERS = (0, 1, 2, 3, 4, 6, 8)
FMAX = "fmax"
LABELS = [str(order) for order in ORDERS] + [FMAX]
START = 1e6
PER_DECADE = 20
BOUND = compare.AC_BOUND
# The rounding floor of a net's port AC error is the larger of this and the error between
# the net and itself with its nodes in reverse order, which is exactly zero on a net of
# one state; a rise of no more than twice the floor, one for each error, is flat.
ROUNDING = 1e-13
# ARPACK's largest pencil eigenvalue, to a relative tolerance that only sets the top
# of the sweep
FASTEST_TOLERANCE = 1e-6
FASTEST_ITERATIONS = 1000
CPU_LINE = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$")


class StudyError(Exception):
    pass


@dataclass
class NetOrder:
    net: str
    order: str
    ports: int
    kept: int
    worst: float
    at: float
    break_frequency: float | None
    fastest: float
    up_to_fmax: float


@dataclass
class Cell:
    cell: str
    f_max: float = 0.0
    nets: list = field(default_factory=list)
    unchanged: list = field(default_factory=list)
    sizes: dict = field(default_factory=dict)
    cell_orders: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    floor: dict = field(default_factory=dict)
    cpu: dict = field(default_factory=dict)
    floors: dict = field(default_factory=dict)
    grew: dict = field(default_factory=dict)
    features: dict = field(default_factory=dict)
    rises: list = field(default_factory=list)
    arc_rises: list = field(default_factory=list)
    transients: int = 0
    cached: int = 0


# port AC

def fastest_rate(port):
    """The largest decay rate of the pencil (Gcc, Ccc), on F^-1 Gcc F'^-T with Ccc = F F'."""
    _, _, Gcc = port.blocks(port.G)
    n = len(port.states)
    if not n:
        raise StudyError(f"net {port.name}: no internal state")

    def apply(vector):
        return port.factor.solve(Gcc @ port.factor.solve_transposed(np.asarray(vector, dtype=float).ravel()))

    if n < 3:
        # ARPACK needs more states than wanted values
        dense = np.column_stack([apply(column) for column in np.eye(n)])
        return float(np.linalg.eigvalsh(0.5 * (dense + dense.T)).max())
    operator = scipy.sparse.linalg.LinearOperator((n, n), matvec=apply, dtype=float)
    try:
        value = scipy.sparse.linalg.eigsh(operator, k=1, which="LA", v0=np.ones(n), tol=FASTEST_TOLERANCE,
                                          maxiter=FASTEST_ITERATIONS, return_eigenvectors=False)
    except scipy.sparse.linalg.ArpackNoConvergence:
        raise StudyError(f"net {port.name}: the fastest mode did not converge in {FASTEST_ITERATIONS} "
                         "iterations") from None
    return float(value[0])


def sweep(rate):
    """A log sweep from 1 MHz to the frequency of the decay rate, 20 points a decade."""
    top = rate / (2 * math.pi)
    if not top > START:
        raise StudyError(f"the fastest mode at {top:.6g} Hz is not above {START:g} Hz")
    decades = math.log10(top / START)
    return np.logspace(math.log10(START), math.log10(top), max(2, math.ceil(decades * PER_DECADE) + 1))


def entry_error(full_y, reduced_y):
    """The worst entry error at each frequency, as in the comparison."""
    return compare.entry_errors(reduced_y, full_y).reshape(len(full_y), -1).max(axis=1)


def break_frequency(errors, frequencies):
    """The lowest swept frequency at which the error reaches the bound, or None."""
    reached = np.flatnonzero(errors >= BOUND)
    return float(frequencies[reached[0]]) if reached.size else None


def rises(series, floor):
    """Consecutive orders between which the error rises by more than floor, from
    series of (order, error) in rising order."""
    return [(low, high, before, after) for (low, before), (high, after) in zip(series, series[1:])
            if after - before > floor]


def rounding_floor(net, frequencies):
    """The entry error between the net and the same net with its nodes in reverse order."""
    G, C = network.net_matrices(net, sparse=True)
    ports = len(net.boundary)
    once = network.admittance(G, C, ports, frequencies)
    order = list(range(ports)) + list(range(len(net.nodes) - 1, ports - 1, -1))
    flipped = network.admittance(G[order][:, order], C[order][:, order], ports, frequencies)
    return float(entry_error(once, flipped).max())


def net_study(full_net, reduced_net, label, kept, rate, frequencies, full_y, f_max):
    if reduced_net is None or reduced_net.boundary != full_net.boundary:
        raise StudyError(f"net {full_net.name}: other boundary nodes in the reduced netlist at order {label}")
    G, C = network.net_matrices(reduced_net, sparse=True)
    reduced_y = network.admittance(G, C, len(reduced_net.boundary), frequencies)
    errors = entry_error(full_y, reduced_y)
    worst = int(np.argmax(errors))
    inside = frequencies <= f_max * (1 + 1e-9)
    return NetOrder(full_net.name, label, len(full_net.boundary), kept, float(errors[worst]),
                    float(frequencies[worst]), break_frequency(errors, frequencies), rate,
                    float(errors[inside].max()) if inside.any() else 0.0)


def ac_study(found, full_path, reduced_paths, reports):
    """The port AC error of every net with internal nodes at every order, in numpy."""
    full = netlist.read(full_path, found.cell, negative=False)
    full_nets, _ = network.partition(full)
    reduced = {label: network.partition(netlist.read_reduced(path, Path(path).with_suffix(".json"), found.cell))[0]
               for label, path in reduced_paths.items()}
    found.unchanged = [name for name, net in full_nets.items() if not net.internal]
    for name, net in full_nets.items():
        if not net.internal:
            continue
        rate = fastest_rate(network.multiport(net))
        frequencies = sweep(rate)
        G, C = network.net_matrices(net, sparse=True)
        full_y = network.admittance(G, C, len(net.boundary), frequencies)
        found.floors[name] = max(rounding_floor(net, frequencies), ROUNDING)
        for label in reduced_paths:
            kept = reports[label]["nets"].get(name, {}).get("kept", 0)
            found.nets.append(net_study(net, reduced[label].get(name), label, kept, rate, frequencies, full_y,
                                        found.f_max))
        series = [(label, entry.worst) for label in reduced_paths if label != FMAX
                  for entry in found.nets if entry.net == name and entry.order == label]
        found.rises += [(name, *rise) for rise in rises(series, 2 * found.floors[name])]
    return found


def features(full_path, cell, report):
    """Net count, total resistance and slowest time constant of the extracted cell, the
    regression's features."""
    full = netlist.read(full_path, cell, negative=False)
    rates = [rate for entry in report["nets"].values() for rate in entry.get("spectrum", []) if rate > 0]
    if not rates:
        raise StudyError(f"{cell}: no net has a mode, so there is no slowest time constant")
    return {"nets": sum(1 for entry in report["nets"].values() if entry.get("internal", 0)),
            "resistance": math.fsum(item.value for item in full.resistors), "slowest": 1.0 / min(rates)}


# arcs

def reordered(full_path, path, cell):
    """The full netlist with its resistors and capacitors written in reverse order."""
    found = netlist.read(full_path, cell, negative=False)
    found.resistors.reverse()
    found.capacitors.reverse()
    netlist.write(found, path, f"{cell} as extracted, elements in reverse order")
    return path


def arc_table(result):
    return {name: {"worst": entry["worst"]["ratio"], "median": compare.median(entry["ratios"]),
                   "kept": entry["kept"], "states": entry["states"], "items": len(entry["ratios"])}
            for name, entry in result.arcs.items() if entry["worst"]}


def arc_rises(arcs, floor, labels):
    """Arcs whose worst error rises from one order to the next by more than the floor of
    the same arc between the two element orders of the full netlist."""
    found = []
    for name in floor:
        series = [(label, arcs[label][name]["worst"]) for label in labels if label != FMAX]
        found += [(name, *rise) for rise in rises(series, floor[name]["worst"])]
    return found


def cpu_deck(name, bench, arc, state, point):
    deck = characterise.arc_deck(name, bench, arc, state, [point])
    lines = deck.text.splitlines()
    if lines.count(".endc") != 1:
        raise StudyError(f"{name}: the deck needs exactly one .endc line")
    end = lines.index(".endc")
    lines[end:end] = ["rusage trantime"]
    return dataclasses.replace(deck, text="\n".join(lines) + "\n")


def cpu_seconds(log):
    """ngspice's transient analysis time, read from one log."""
    log = Path(log)
    if not log.is_file():
        raise StudyError(f"{log}: no such log")
    values = [CPU_LINE.match(line).group(1) for line in log.read_text(errors="replace").splitlines()
              if CPU_LINE.match(line)]
    if len(values) != 1:
        raise StudyError(f"{log}: {len(values)} 'Transient analysis time' lines, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise StudyError(f"{log}: cannot read the transient analysis time '{values[0]}'") from None
    if not (math.isfinite(value) and value > 0):
        raise StudyError(f"{log}: the transient analysis time is {value}")
    return value


def cpu_times(config, corner, cell, paths, folder):
    """One deck of the first arc and state at the grid centre on every netlist, one after
    another in one folder."""
    header = kitlib.header(corner.liberty)
    kit_cell = kitlib.cell(corner.liberty, cell)
    arc = arcs_module.cell_arcs(kit_cell)[0]
    state = arc.states[0]
    index_1, index_2 = characterise.kit_grid(kit_cell, arc, corner.liberty)
    load = index_2[len(index_2) // 2] * header.units["capacitance"].scale
    if characterise.three_state_outputs(kit_cell):
        # the largest index value lies above the output's own capacitance
        load = index_2[-1] * header.units["capacitance"].scale
    point = (index_1[len(index_1) // 2] * header.units["time"].scale, load)
    seconds = {}
    for label, path in paths.items():
        bench = characterise.make_bench(config, corner, kit_cell, header, path)
        deck = cpu_deck(f"{cell}_cpu_{label}", bench, arc, state, point)
        sim.run(deck, folder)
        seconds[label] = cpu_seconds(Path(folder) / f"{deck.name}.log")
    return seconds


def cpu_job(config, corner_name, cell, build_dir):
    build_dir = Path(build_dir)
    folder = build_dir / "study" / corner_name / "reduced"
    netlists = {"full": build_dir / "extracted" / f"{cell}.spice",
                "plain": build_dir / "extracted" / f"{cell}.plain.spice",
                **{label: folder / label / f"{cell}.spice" for label in LABELS}}
    runs = build_dir / "run" / "study" / "order" / corner_name / cell / "cpu"
    return config, config.corner(corner_name), cell, netlists, runs


def run_cpu(job):
    config, corner, cell, netlists, folder = job
    try:
        return cpu_times(config, corner, cell, netlists, folder)
    except (kitlib.KitError, arcs_module.ArcError, characterise.CharError, sim.SimError) as error:
        raise StudyError(f"{cell}: {error}") from None


def cpu_all(cells, jobs, workers):
    """The CPU decks of every cell, each cell's one after another in its own folder and
    the cells side by side."""
    if workers == 1 or len(jobs) == 1:
        results = [run_cpu(job) for job in jobs]
    else:
        context = multiprocessing.get_context("fork")
        with ProcessPoolExecutor(max_workers=min(workers, len(jobs)), mp_context=context) as pool:
            results = list(pool.map(run_cpu, jobs))
    for found, seconds in zip(cells, results):
        found.cpu = seconds
        found.transients += len(seconds)


def transient_bound(config, corner, cell, labels, arcs):
    """Transients of the CPU decks on the full, plain and each reduced netlist, and of the
    arc part: both edges of every state at the four grid corners on the full netlist,
    its reordered copy and each reduced netlist."""
    count = len(labels) + 2
    if arcs:
        kit_cell = kitlib.cell(corner.liberty, cell)
        plans = compare.plans_of(kit_cell, arcs_module.cell_arcs(kit_cell), corner, compare.grid_corners)
        per_netlist = sum(2 * len(points) * len(arc.states) for arc, points, _, _ in plans)
        outputs = 2 * len(characterise.three_state_outputs(kit_cell))
        count += (2 + len(labels)) * (per_netlist + outputs)
    return count


def arc_study(found, config, corner, full_path, plain_path, reduced_paths, build_dir, workers):
    root = build_dir / "run" / "study" / "order" / corner.name / found.cell
    cache = build_dir / "cache" / "compare"
    copy = reordered(full_path, build_dir / "study" / corner.name / "netlists" / f"{found.cell}.reordered.spice",
                     found.cell)

    def measure(path, kind):
        result = compare.Result(found.cell, corner.name)
        compare.compare_arcs(result, config, corner, found.cell, Path(full_path), Path(path), workers, root / kind,
                             cache, compare.grid_corners)
        found.transients += result.transients
        found.cached += result.cached
        return arc_table(result)

    found.floor = measure(copy, "reordered")
    for label, path in reduced_paths.items():
        found.arcs[label] = measure(path, label)
    found.arc_rises = arc_rises(found.arcs, found.floor, list(reduced_paths))
    return found


# netlists

def reduce_orders(cell, full_path, folder, a, f_max):
    """The reduced netlist at every order of the study and at the f_max order."""
    paths, reports = {}, {}
    for label, order in zip(LABELS, ORDERS + (None,)):
        target = Path(folder) / label / f"{cell}.spice"
        report = synth.reduce_file(full_path, target, target.with_suffix(".json"), a=a,
                                   f_max=f_max if order is None else None, order=order)
        paths[label] = target
        reports[label] = report
    return paths, reports


def study_cell(config, corner_name, cell, build_dir, a, f_max, arcs, workers):
    build_dir = Path(build_dir)
    corner = config.corner(corner_name)
    full_path = build_dir / "extracted" / f"{cell}.spice"
    plain_path = build_dir / "extracted" / f"{cell}.plain.spice"
    for path in (full_path, plain_path):
        if not path.is_file():
            raise StudyError(f"{path}: no netlist, run edrom extract first")
    found = Cell(cell, f_max)
    try:
        limit = config.limit("study", cell)
        counted = transient_bound(config, corner, cell, LABELS, arcs)
        if counted > limit:
            raise StudyError(f"{cell} at {corner_name}: {counted} transients counted, over the limit of {limit}")
        paths, reports = reduce_orders(cell, full_path, build_dir / "study" / corner_name / "reduced", a, f_max)
        found.cell_orders = {label: report["cell_order"] for label, report in reports.items()}
        found.grew = {label: report["grew"] for label, report in reports.items()}
        found.features = features(full_path, cell, reports[FMAX])
        found.sizes = {"full": compare.sizes(full_path, False), "plain": compare.sizes(plain_path, False),
                       **{label: compare.sizes(path, True) for label, path in paths.items()}}
        ac_study(found, full_path, paths, reports)
        if arcs:
            arc_study(found, config, corner, full_path, plain_path, paths, build_dir, workers)
    except (ReductionError, netlist.NetlistError, kitlib.KitError, arcs_module.ArcError, characterise.CharError,
            compare.CompareError, sim.SimError) as error:
        raise StudyError(f"{cell}: {error}") from None
    return found


# output

def write_csv(cells, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "kind", "order", "cell_order", "name", "worst", "floor", "at_or_median", "break_hz",
                         "fastest_hz", "nodes", "resistors", "capacitors", "negative", "cpu_s"])
        for found in cells:
            for entry in found.nets:
                writer.writerow([found.cell, "ac", entry.order, found.cell_orders[entry.order], entry.net,
                                 repr(entry.worst), repr(found.floors[entry.net]), repr(entry.at),
                                 "" if entry.break_frequency is None else repr(entry.break_frequency),
                                 repr(entry.fastest / (2 * math.pi)), "", "", "", "", ""])
            for label, table in [("reordered", found.floor)] + list(found.arcs.items()):
                for name, entry in table.items():
                    writer.writerow([found.cell, "arc", label, found.cell_orders.get(label, ""), name,
                                     repr(entry["worst"]), repr(found.floor[name]["worst"]), repr(entry["median"]),
                                     "", "", "", "", "", "", ""])
            for label, size in found.sizes.items():
                writer.writerow([found.cell, "size", label, found.cell_orders.get(label, ""), "", "", "", "", "", "",
                                 size["nodes"], size["resistors"], size["capacitors"], size["negative"],
                                 "" if label not in found.cpu else repr(found.cpu[label])])


def write_json(cells, path, run):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"run": run, "cells": [dataclasses.asdict(found) for found in cells]}, indent=1) + "\n")


def worst_by_order(found):
    table = {}
    for entry in found.nets:
        table[entry.order] = max(table.get(entry.order, 0.0), entry.worst)
    return table


def frequency(value):
    return "none" if value is None else f"{value:.3g}"


def report(cells, run):
    lines = ["# Order study", "", f"Run: {run}.", "",
             "The reduced netlist of every cell at orders 0, 1, 2, 3, 4, 6 and 8 (each net capped at its own pole "
             "count) and at the f_max order, against the extracted netlist.", "",
             "## Port AC error", "",
             "Worst entry error over the nets with internal nodes, in numpy, each net swept from 1 MHz to its "
             "fastest mode; an entry's error is divided by the larger of the entry and the geometric mean of "
             "its diagonal terms.", ""]
    labels = LABELS
    lines += ["| cell | nets | " + " | ".join(f"order {label}" for label in labels) + " |",
              "|---|---|" + "---|" * len(labels)]
    for found in cells:
        worst = worst_by_order(found)
        nets = len({entry.net for entry in found.nets})
        lines.append(f"| {found.cell} | {nets} | " + " | ".join(
            f"{worst[label]:.3g}" if label in worst else "-" for label in labels) + " |")
    for found in cells:
        if found.unchanged:
            lines += ["", f"{found.cell}: the nets {', '.join(found.unchanged)} have no internal node, are copied "
                          "unchanged and have nothing to judge."]
    lines += ["", "A rise of a net's error from one order to the next by more than twice its rounding floor (the "
                  f"larger of {ROUNDING:g} and the error between the net and itself with its nodes in reverse "
                  "order) fails the study. The largest floor over the nets of each cell: "
                  + ", ".join(f"{found.cell} {max(found.floors.values(), default=0.0):.2g}" for found in cells)
                  + ". The f_max order of each cell is given with its sizes below.", "",
              "## Break frequencies", "",
              "The lowest swept frequency at which a net's error reaches 5%, least over the nets of the cell, or "
              "none below the fastest mode of any net.", "",
              "| cell | " + " | ".join(f"order {label}" for label in labels) + " |",
              "|---|" + "---|" * len(labels)]
    for found in cells:
        least = {}
        for entry in found.nets:
            if entry.break_frequency is not None:
                least[entry.order] = min(least.get(entry.order, math.inf), entry.break_frequency)
        lines.append(f"| {found.cell} | " + " | ".join(frequency(least.get(label)) for label in labels) + " |")
    lines += ["", "## Sizes and transient CPU time", "",
              "Nodes, resistors, capacitors and negative elements, and ngspice's transient analysis time of one "
              "deck (the first arc and state at the grid centre) against the full netlist's, from one run in one "
              "folder.", "",
              "| cell | netlist | cell order | nodes | R | C | negative | CPU against full |",
              "|---|---|---|---|---|---|---|---|"]
    for found in cells:
        for label, size in found.sizes.items():
            ratio = f"{found.cpu[label] / found.cpu['full']:.2f}" if found.cpu else "not run"
            lines.append(f"| {found.cell} | {label} | {found.cell_orders.get(label, '')} | {size['nodes']} | "
                         f"{size['resistors']} | {size['capacitors']} | {size['negative']} | {ratio} |")
    studied = [found for found in cells if found.arcs]
    if studied:
        lines += ["", "## Arc error", "",
                  "Worst delay or slew error of the kept side states at the four grid corners, as a share of the "
                  "bound (the larger of 5% and 2 ps), and the floor: the full netlist against itself with its "
                  "elements in reverse order.", "",
                  "| cell | arc | floor | " + " | ".join(f"order {label}" for label in labels) + " |",
                  "|---|---|---|" + "---|" * len(labels)]
        for found in studied:
            for name, entry in found.floor.items():
                lines.append(f"| {found.cell} | {name} | {entry['worst']:.3g} | " + " | ".join(
                    f"{found.arcs[label][name]['worst']:.3g}" for label in labels) + " |")
    lines += ["", "## Verdict", ""]
    failed = [(found.cell, rise) for found in cells for rise in found.rises]
    if failed:
        lines += ["The port AC error rises:", ""] + [
            f"- {cell} net {net}: {before:.6g} at order {low}, {after:.6g} at order {high}"
            for cell, (net, low, high, before, after) in failed]
    else:
        lines.append("The port AC error of no net rises with order.")
    missed = [(found.cell, rise) for found in studied for rise in found.arc_rises]
    if missed:
        lines += ["", "Misses: arc errors that rise above the floor from one order to the next:", ""] + [
            f"- {cell} {arc}: {before:.3g} at order {low}, {after:.3g} at order {high}"
            for cell, (arc, low, high, before, after) in missed]
    elif studied:
        lines += ["", "No arc error rises above its floor from one order to the next."]
    return "\n".join(lines) + "\n"
