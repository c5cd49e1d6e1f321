import csv
import hashlib
import json
import math
import statistics
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import characterise, constraints, kitlib, netlist, network, sarn, sim
from .arcs import bound
from .network import REFERENCE, ReductionError

AC_BOUND = 0.05
PARTS = ("ac", "arcs", "constraints")
CAPACITANCE_BOUND = 1e-9
PER_DECADE = 20
START = 1e6
# ngspice against numpy on the full network checks the AC deck itself, so it is held far
# tighter than the reduction's bound; wrdata prints nine significant digits
AGREE = 1e-6
QUANTITIES = characterise.QUANTITIES


class CompareError(Exception):
    pass


@dataclass
class Miss:
    kind: str
    where: str
    ratio: float
    text: str


@dataclass
class Result:
    cell: str
    corner: str
    ac: dict = field(default_factory=dict)
    unchanged: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    sizes: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    transients: int = 0
    cached: int = 0
    seconds: float = 0.0
    centre: bool = False


# bounds

def entry_errors(found, expected):
    """|found - expected| over the larger of |expected| and the geometric mean of its
    diagonal terms, entry by entry, for arrays of shape (frequencies, p, p)."""
    diagonal = np.abs(np.diagonal(expected, axis1=1, axis2=2))
    scale = np.maximum(np.abs(expected), np.sqrt(diagonal[:, :, None] * diagonal[:, None, :]))
    error = np.abs(found - expected)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(scale > 0, error / np.where(scale > 0, scale, 1.0), np.where(error > 0, np.inf, 0.0))
    return ratio


def worst_entry(ratio, frequencies, ports, limit):
    """The worst ratio at or below the frequency limit, with where it was found."""
    inside = frequencies <= limit * (1 + 1e-9)
    if not inside.any():
        raise CompareError(f"no frequency at or below {limit:.6g} Hz")
    part = ratio[inside]
    index = np.unravel_index(int(np.argmax(part)), part.shape)
    return float(part[index]), float(frequencies[inside][index[0]]), ports[index[1]], ports[index[2]]


def check_agreement(where, found, exact, frequencies, ports):
    """ngspice's AC of the full network against its numpy admittance, over the whole sweep."""
    agreement, at, row, column = worst_entry(entry_errors(found, exact), frequencies, ports, frequencies[-1])
    if agreement > AGREE:
        raise CompareError(f"{where}: ngspice and numpy differ by {agreement:.3g} of the entry "
                           f"{row}, {column} at {at:.6g} Hz, so the AC deck is wrong")
    return agreement


def capacitance_miss(name, full, reduced, zero=()):
    """Relative miss of a net's total capacitance against the larger total. Two zero totals
    agree exactly only on a net in zero, the nets that the extraction found without
    capacitance to the substrate in the .ext file."""
    try:
        garbled = not (math.isfinite(full) and math.isfinite(reduced))
    except TypeError:
        garbled = True
    if garbled:
        return math.inf, Miss("capacitance", name, math.inf,
                              f"net {name}: total capacitance {reduced!r} against {full!r} is not a number")
    larger = max(abs(full), abs(reduced))
    if larger == 0 and name not in zero:
        return math.inf, Miss("capacitance", name, math.inf,
                              f"net {name}: total capacitance 0 F on both netlists, but the extraction "
                              f"did not find the net without capacitance in the .ext file")
    relative = abs(reduced - full) / larger if larger else 0.0
    if relative <= CAPACITANCE_BOUND:
        return relative, None
    return relative, Miss("capacitance", name, relative / CAPACITANCE_BOUND,
                          f"net {name}: total capacitance {reduced:.6g} F against {full:.6g} F, "
                          f"{relative:.3g} relative (bound {CAPACITANCE_BOUND:g})")


def arc_error(full, reduced):
    error = reduced - full
    return error, abs(error) / bound(full)


# port AC

def ac_deck(name, net, ports):
    """One net's RC network with VNB as ground, a source on every port, and one AC
    sweep per port with only that port driven."""
    def spice(node):
        return "0" if node == REFERENCE else node

    elements = [f"r{number} {spice(item.a)} {spice(item.b)} {item.value!r}"
                for number, item in enumerate(net.resistors)]
    elements += [f"c{number} {spice(item.a)} {spice(item.b)} {item.value!r}"
                 for number, item in enumerate(net.capacitors)]
    sources = [f"vport{number} {port} 0 dc 0 ac 0" for number, port in enumerate(ports)]
    currents = " ".join(f"i(vport{number})" for number in range(len(ports)))
    tables = []
    runs = []
    for number in range(len(ports)):
        tables.append(f"{name}.port{number}.txt")
        runs += [f"alter @vport{number}[acmag] = 1",
                 f"ac dec {PER_DECADE} {START:.6e} {{stop}}",
                 f"wrdata {tables[-1]} {currents}",
                 "destroy all",
                 f"alter @vport{number}[acmag] = 0"]
    return elements, sources, runs, tables


def ac_run(name, net, ports, stop):
    elements, sources, runs, tables = ac_deck(name, net, ports)
    text = sim.fill(sim.template("ac"), {
        "name": name, "elements": "\n".join(elements), "sources": "\n".join(sources),
        "runs": "\n".join(runs).replace("{stop}", f"{stop:.6e}")})
    return sim.Deck(name, text, [], 0, tables)


def admittance_of(deck, tables, ports):
    """Y(f) from the port tables: column j is the run with port j driven, and the
    current into the network is the negative of the source current."""
    frequencies = None
    columns = []
    for number, table in enumerate(deck.tables):
        names, rows = tables[table]
        expected = ["frequency"] + [f"i(vport{port})" for port in range(len(ports)) for _ in (0, 1)]
        if names != expected:
            raise CompareError(f"{deck.name}: {table} has the columns {' '.join(names)}")
        rows = np.array(rows)
        if frequencies is None:
            frequencies = rows[:, 0]
        elif rows.shape[0] != frequencies.size or np.any(np.abs(rows[:, 0] / frequencies - 1) > 1e-9):
            raise CompareError(f"{deck.name}: {table} has other frequencies than the first table")
        columns.append(-(rows[:, 1::2] + 1j * rows[:, 2::2]))
    return frequencies, np.stack(columns, axis=2)


def total_capacitance(net):
    """Sum of C0, the capacitance seen at DC over every port."""
    if not net.internal:
        _, C = network.net_matrices(net)
        return float(C[:len(net.boundary), :len(net.boundary)].sum())
    _, capacitance, _ = sarn.dc(network.multiport(net))
    return float(capacitance.sum())


def compare_ac(result, cell, full, reduced, f_max, a, workers, root, zero=()):
    full_nets, _ = network.partition(full)
    reduced_nets, _ = network.partition(reduced)
    names = [name for name, net in full_nets.items() if net.internal]
    result.unchanged = [name for name, net in full_nets.items() if not net.internal]
    decks = []
    for name in names:
        ours = reduced_nets.get(name)
        if ours is None or ours.boundary != full_nets[name].boundary:
            raise CompareError(f"{cell}: net {name} has other boundary nodes in the reduced netlist")
        ports = full_nets[name].boundary
        for kind, net in (("full", full_nets[name]), ("reduced", ours)):
            decks.append(ac_run(f"{cell}_{name}_{kind}_ac", net, ports, a * f_max))
    try:
        outputs = sim.run_all(decks, workers, root)
    except sim.SimError as error:
        raise CompareError(f"{cell}: port AC stopped: {error}") from None

    for number, name in enumerate(names):
        ports = full_nets[name].boundary
        frequencies, full_y = admittance_of(decks[2 * number], outputs[2 * number], ports)
        check, reduced_y = admittance_of(decks[2 * number + 1], outputs[2 * number + 1], ports)
        if check.size != frequencies.size or np.any(np.abs(check / frequencies - 1) > 1e-9):
            raise CompareError(f"{cell}: net {name}: the two AC runs have other frequencies")

        # second computation of the full network
        G, C = network.net_matrices(full_nets[name])
        exact = network.admittance(G, C, len(ports), frequencies)
        agreement = check_agreement(f"{cell}: net {name}", full_y, exact, frequencies, ports)

        errors = entry_errors(reduced_y, full_y)
        ratio, at, row, column = worst_entry(errors, frequencies, ports, f_max)
        beyond = float(errors.max())
        result.ac[name] = {"ports": len(ports), "worst": ratio, "frequency": at, "entry": (row, column),
                           "beyond": beyond, "agreement": agreement}
        result.rows.append(("ac", name, f"{row} {column}", at, "", "", "", "", ratio))
        if ratio > AC_BOUND:
            result.misses.append(Miss("ac", name, ratio / AC_BOUND,
                                      f"net {name}: port AC entry {row}, {column} at {at:.4g} Hz is off by "
                                      f"{ratio:.3%} of its scale (bound {AC_BOUND:.0%})"))

        full_total = total_capacitance(full_nets[name])
        reduced_total = total_capacitance(reduced_nets[name])
        relative, miss = capacitance_miss(name, full_total, reduced_total, zero)
        result.capacitance[name] = {"full": full_total, "reduced": reduced_total, "relative": relative}
        result.rows.append(("capacitance", name, "", "", "", "total", full_total, reduced_total, relative))
        if miss:
            result.misses.append(miss)


# arcs

def arc_points(index_1, index_2):
    """Grid corners, the centre, and two points off the grid in opposite corners."""
    corners = [(index_1[i], index_2[j]) for i in (0, -1) for j in (0, -1)]
    centre = (index_1[len(index_1) // 2], index_2[len(index_2) // 2])
    off = [(characterise.log_mid(index_1[0], index_1[1]), characterise.log_mid(index_2[-2], index_2[-1])),
           (characterise.log_mid(index_1[-2], index_1[-1]), characterise.log_mid(index_2[0], index_2[1]))]
    return list(dict.fromkeys(corners + [centre] + off))


def deck_key(deck, netlist_path):
    """Hash of the deck with its include line taken out, and of the netlist it includes."""
    lines = [line for line in deck.text.splitlines() if not line.startswith(".include")]
    digest = hashlib.sha256(Path(netlist_path).read_bytes())
    digest.update("\n".join(lines).encode())
    return digest.hexdigest()


def run_cached(decks, netlist_path, cache, workers, root):
    """Results of decks, from the cache where the same deck ran on the same netlist."""
    cache.mkdir(parents=True, exist_ok=True)
    keys = [deck_key(deck, netlist_path) for deck in decks]
    results = [None] * len(decks)
    for number, key in enumerate(keys):
        path = cache / f"{key}.json"
        if path.is_file():
            stored = json.loads(path.read_text())
            if sorted(stored) != sorted(decks[number].results):
                raise CompareError(f"{path}: cached results do not match deck {decks[number].name}")
            results[number] = stored
    missing = [number for number, found in enumerate(results) if found is None]
    try:
        fresh = sim.run_all([decks[number] for number in missing], workers, root)
    except sim.SimError as error:
        raise CompareError(str(error)) from None
    for number, found in zip(missing, fresh):
        (cache / f"{keys[number]}.json").write_text(json.dumps(found))
        results[number] = found
    return results, len(decks) - len(missing), sum(decks[number].transients for number in missing)


def grid_corners(index_1, index_2):
    return arc_points(index_1, index_2)[:4]


def plans_of(kit_cell, found, corner, points_of=arc_points):
    plans = []
    for arc in found:
        index_1, index_2 = characterise.kit_grid(kit_cell, arc, corner.liberty)
        plans.append((arc, points_of(index_1, index_2), index_1, index_2))
    return plans


def constraint_points(index_1, index_2):
    """The points of arc_points, or for a table of one axis its index and the two log
    midpoints of its end intervals."""
    if index_2:
        return arc_points(index_1, index_2)
    mids = [characterise.log_mid(index_1[0], index_1[1]), characterise.log_mid(index_1[-2], index_1[-1])]
    return [(x, None) for x in dict.fromkeys(index_1 + mids)]


def constraint_jobs(kit_cell, path, centre=False):
    """Every side state of every constraint at the points of constraint_points, or with
    centre, the first side state of each table at the index centre alone."""
    found = constraints.cell_constraints(kit_cell)
    index = constraints.grids(kit_cell, found, path)
    jobs = []
    for constraint in found:
        points = constraint_points(*index[constraint.name])
        cases = constraint.cases
        if centre:
            points = [centre_of(*index[constraint.name])]
            first = {}
            for case in cases:
                first.setdefault(case.edge, case)
            cases = list(first.values())
        jobs += [(constraint, case, point) for case in cases for point in points]
    return jobs


def centre_of(index_1, index_2):
    return (index_1[len(index_1) // 2], index_2[len(index_2) // 2] if index_2 else None)


def bound_of(plans, outputs=0, jobs=()):
    """Transients of every state on both netlists, two edges a point, the capacitance of
    each three-state output on both, and every bisection on both."""
    return (sum(2 * 2 * len(points) * len(arc.states) for arc, points, _, _ in plans) + 2 * 2 * outputs
            + 2 * len(jobs) * (2 + constraints.STEPS))


def count(config, corner_name, cell, parts=PARTS, centre=False):
    corner = config.corner(corner_name)
    try:
        kit_cell = kitlib.cell(corner.liberty, cell)
        plans = plans_of(kit_cell, arcs_module.cell_arcs(kit_cell), corner) if "arcs" in parts else []
        outputs = len(characterise.three_state_outputs(kit_cell)) if "arcs" in parts else 0
        jobs = constraint_jobs(kit_cell, corner.liberty, centre) if "constraints" in parts else []
        return bound_of(plans, outputs, jobs)
    except (kitlib.KitError, arcs_module.ArcError, characterise.CharError) as error:
        raise CompareError(f"{cell}: {error}") from None


def compare_arcs(result, config, corner, cell, full_path, reduced_path, workers, root, cache,
                 points_of=arc_points):
    header = kitlib.header(corner.liberty)
    kit_cell = kitlib.cell(corner.liberty, cell)
    found = arcs_module.cell_arcs(kit_cell)
    time_scale = header.units["time"].scale
    cap_scale = header.units["capacitance"].scale
    benches = {kind: characterise.make_bench(config, corner, kit_cell, header, path)
               for kind, path in (("full", full_path), ("reduced", reduced_path))}

    plans = plans_of(kit_cell, found, corner, points_of)
    outputs = characterise.three_state_outputs(kit_cell)

    # A three-state output's index holds its own capacitance. Both netlists take the full
    # netlist's, so that they run the same decks.
    offsets = {}
    if outputs:
        grids = [(arc, index_1) for arc, _, index_1, _ in plans]
        for kind, path in (("full", full_path), ("reduced", reduced_path)):
            decks, settings = characterise.output_pincap_decks(grids, kit_cell, benches[kind], time_scale)
            charges, hits, ran = run_cached(decks, path, cache, workers, root / kind)
            result.cached += hits
            result.transients += ran
            for (output, _), charge in zip(settings, charges):
                result.pins.setdefault(output, {})[kind] = sim.capacitances(benches[kind], charge)
        offsets = {output: characterise.written(result.pins[output]["full"]["capacitance"], cap_scale)
                   for output in outputs}
        for number, (arc, points, index_1, index_2) in enumerate(plans):
            if arc.output in offsets:
                index_2 = characterise.whole_net(index_2, offsets[arc.output] / cap_scale)
                plans[number] = (arc, points_of(index_1, index_2), index_1, index_2)

    def decks_of(kind, jobs):
        return [characterise.arc_deck(f"{cell}_{arc.name}_{arcs_module.state_name(state)}_compare", benches[kind],
                                      arc, state, [(x * time_scale, characterise.external_load(
                                          cell, arc, y * cap_scale, offsets)) for x, y in points])
                for arc, state, points in jobs]

    def values_of(arc, state, output, points):
        return {point: characterise.arc_values(arc, state, output, number, header.slew_derate)
                for number, point in enumerate(points)}

    # every state of the full netlist, then the screen keeps the states as characterise does
    jobs = [(arc, state, points) for arc, points, _, _ in plans for state in arc.states]
    outputs, hits, ran = run_cached(decks_of("full", jobs), full_path, cache, workers, root / "full")
    result.cached += hits
    result.transients += ran
    full_values = {}
    for (arc, state, points), output in zip(jobs, outputs):
        full_values[(arc.name, arcs_module.state_name(state))] = values_of(arc, state, output, points)

    kept_jobs = []
    for arc, points, index_1, index_2 in plans:
        names = set()
        for group in arc.groups():
            if len(group) == 1:
                names.add(arcs_module.state_name(group[0]))
                continue
            screen_points = points[:5]
            table = {arcs_module.state_name(state): {
                (point, quantity): full_values[(arc.name, arcs_module.state_name(state))][point][quantity]
                for point in screen_points for quantity in arc.quantities(state)} for state in group}
            names.update(arcs_module.keep_states(table))
        kept_jobs += [(arc, state, points) for state in arc.states if arcs_module.state_name(state) in names]

    outputs, hits, ran = run_cached(decks_of("reduced", kept_jobs), reduced_path, cache, workers,
                                    root / "reduced")
    result.cached += hits
    result.transients += ran

    for (arc, state, points), output in zip(kept_jobs, outputs):
        name = arcs_module.state_name(state)
        reduced_values = values_of(arc, state, output, points)
        entry = result.arcs.setdefault(arc.name, {"states": len(arc.states), "kept": 0, "ratios": [],
                                                  "worst": None})
        entry["kept"] += 1
        for point in points:
            for quantity in arc.quantities(state):
                full = full_values[(arc.name, name)][point][quantity]
                reduced = reduced_values[point][quantity]
                error, ratio = arc_error(full, reduced)
                entry["ratios"].append(ratio)
                result.rows.append(("arc", arc.name, name, point[0] * time_scale, point[1] * cap_scale,
                                    quantity, full, reduced, ratio))
                if entry["worst"] is None or ratio > entry["worst"]["ratio"]:
                    entry["worst"] = {"ratio": ratio, "state": name, "point": point, "quantity": quantity,
                                      "full": full, "reduced": reduced, "error": error}
                if ratio > 1:
                    result.misses.append(Miss(
                        "arc", arc.name, ratio,
                        f"{arc.name} {quantity} ({name}) at slew {point[0]:g}, load {point[1]:g}: "
                        f"{error * 1e12:+.2f} ps on {full * 1e12:.2f} ps, {ratio:.2f} of the bound"))


def compare_constraints(result, config, corner, cell, full_path, reduced_path, workers, root, cache, centre):
    """Both netlists bisected at the same points, on the smallest load of the clock arc."""
    header = kitlib.header(corner.liberty)
    kit_cell = kitlib.cell(corner.liberty, cell)
    time_scale = header.units["time"].scale
    cap_scale = header.units["capacitance"].scale
    checks = constraint_jobs(kit_cell, corner.liberty, centre)
    if checks:
        benches = {kind: characterise.make_bench(config, corner, kit_cell, header, path)
                   for kind, path in (("full", full_path), ("reduced", reduced_path))}
        clocked = [index_2 for arc, _, _, index_2 in plans_of(kit_cell, arcs_module.cell_arcs(kit_cell), corner)
                   if arc.timing_type == "rising_edge"]
        load = clocked[0][0] * cap_scale if clocked else 0.0
        found_values = {}
        for kind, path in (("full", full_path), ("reduced", reduced_path)):
            def run(decks, path=path, kind=kind):
                outputs, hits, ran = run_cached(decks, path, cache, workers, root / kind)
                result.cached += hits
                result.transients += ran
                return outputs
            found_values[kind] = constraints.bisect(run, cell, benches[kind], checks, time_scale, load, "compare")
        for (constraint, case, point), (full, _), (reduced, _) in zip(checks, found_values["full"],
                                                                      found_values["reduced"]):
            table = constraints.TABLES[case.edge]
            entry = result.arcs.setdefault(constraint.name, {"states": 0, "kept": 0, "ratios": [], "worst": None})
            error, ratio = arc_error(full, reduced)
            entry["ratios"].append(ratio)
            result.rows.append(("constraint", constraint.name, case.name, point[0] * time_scale,
                                "" if point[1] is None else point[1] * time_scale, table, full, reduced, ratio))
            if entry["worst"] is None or ratio > entry["worst"]["ratio"]:
                entry["worst"] = {"ratio": ratio, "state": case.name, "point": point, "quantity": table,
                                  "full": full, "reduced": reduced, "error": error}
            if ratio > 1:
                result.misses.append(Miss(
                    "constraint", constraint.name, ratio,
                    f"{constraint.name} {table} ({case.name}) at {point[0]:g}"
                    f"{'' if point[1] is None else f', {point[1]:g}'}: {error * 1e12:+.2f} ps on "
                    f"{full * 1e12:.2f} ps, {ratio:.2f} of the bound"))
        for constraint in {id(constraint): constraint for constraint, _, _ in checks}.values():
            entry = result.arcs[constraint.name]
            entry["states"] = len(constraint.cases)
            entry["kept"] = len({id(case) for found, case, _ in checks if found is constraint})
        result.centre = centre


# sizes

def sizes(path, negative):
    found = netlist.read(path, negative=negative)
    return {"nodes": len(found.nodes()), "resistors": len(found.resistors), "capacitors": len(found.capacitors),
            "negative": sum(1 for item in found.resistors + found.capacitors if item.value < 0)}


def no_substrate_capacitance(path):
    try:
        nets = json.loads(Path(path).read_text())["no_substrate_capacitance"]
    except (OSError, ValueError, KeyError, TypeError):
        nets = None
    if not isinstance(nets, list) or not all(isinstance(net, str) for net in nets):
        raise CompareError(f"{path}: no list of nets without substrate capacitance from the extraction, "
                           f"run edrom extract first")
    return set(nets)


def compare(config, corner_name, cell, full_path, reduced_path, build_dir, f_max, a, workers=1,
            parts=PARTS, centre=False):
    started = time.monotonic()
    corner = config.corner(corner_name)
    build_dir = Path(build_dir)
    result = Result(cell, corner_name)
    counted = count(config, corner_name, cell, parts, centre)
    limit = config.limit("compare", cell)
    if counted > limit:
        raise CompareError(f"{cell} at {corner_name}: {counted} transients counted, over the limit of {limit}")
    try:
        full = netlist.read(full_path, cell, negative=False)
        reduced = netlist.read_reduced(reduced_path, Path(reduced_path).with_suffix(".json"), cell)
        result.sizes = {"full": sizes(full_path, False), "reduced": sizes(reduced_path, True)}
        root = build_dir / "run" / "compare" / corner_name / cell
        if "ac" in parts:
            compare_ac(result, cell, full, reduced, f_max, a, workers, root / "ac",
                       no_substrate_capacitance(Path(full_path).with_suffix(".json")))
        if "arcs" in parts:
            compare_arcs(result, config, corner, cell, Path(full_path), Path(reduced_path), workers, root,
                         build_dir / "cache" / "compare")
        if "constraints" in parts:
            compare_constraints(result, config, corner, cell, Path(full_path), Path(reduced_path), workers, root,
                                build_dir / "cache" / "compare", centre)
    except (netlist.NetlistError, ReductionError, kitlib.KitError, arcs_module.ArcError,
            characterise.CharError, sim.SimError) as error:
        raise CompareError(f"{cell}: {error}") from None
    result.misses.sort(key=lambda miss: -miss.ratio)
    result.seconds = time.monotonic() - started
    return result


def write_csv(result, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "net_or_arc", "entry_or_state", "frequency_or_slew", "load", "quantity",
                         "full", "reduced", "ratio"])
        writer.writerows(result.rows)


def median(values):
    return statistics.median(values) if values else math.nan


def report(result, run):
    """Short Markdown report of one comparison."""
    lines = [f"# {result.cell} at {result.corner}: reduced against full", "", f"Run: {run}.", ""]
    full, reduced = result.sizes["full"], result.sizes["reduced"]
    lines += ["| netlist | nodes | resistors | capacitors | negative elements |", "|---|---|---|---|---|",
              f"| full | {full['nodes']} | {full['resistors']} | {full['capacitors']} | {full['negative']} |",
              f"| reduced | {reduced['nodes']} | {reduced['resistors']} | {reduced['capacitors']} | "
              f"{reduced['negative']} |", "",
              "The transient times of both netlists on one deck are measured by the benchmark in "
              "benchmarks/transient.md.", ""]
    if result.ac:
        lines += ["## Port AC", "",
                  f"Each entry's error is divided by the larger of the entry and the geometric mean of its "
                  f"diagonal terms, and is bounded by {AC_BOUND:.0%} up to f_max. The full network's ngspice run "
                  "agrees with its numpy admittance as the last column gives.", "",
                  "| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |",
                  "|---|---|---|---|---|---|---|"]
        for name, entry in result.ac.items():
            lines.append(f"| {name} | {entry['ports']} | {entry['worst']:.3g} | {entry['frequency']:.4g} | "
                         f"{entry['entry'][0]}, {entry['entry'][1]} | {entry['beyond']:.3g} | "
                         f"{entry['agreement']:.2g} |")
        worst = max(entry["worst"] for entry in result.ac.values())
        lines += ["", f"Worst {worst:.3g}, median {median([e['worst'] for e in result.ac.values()]):.3g} "
                      "over the nets."]
        if result.unchanged:
            lines.append(f"The nets {', '.join(result.unchanged)} have no internal node, are copied unchanged "
                         "and are not compared.")
        lines += ["", "## Total capacitance", "",
                  "| net | full (fF) | reduced (fF) | relative difference |", "|---|---|---|---|"]
        for name, entry in result.capacitance.items():
            lines.append(f"| {name} | {entry['full'] * 1e15:.6f} | {entry['reduced'] * 1e15:.6f} | "
                         f"{entry['relative']:.2g} |")
        lines.append("")
    if result.pins:
        lines += ["## Three-state outputs", "",
                  "Capacitance at the output with its driver off, charge over swing. The full netlist's value is "
                  "taken off every index value of the output's tables in the decks of both netlists.", "",
                  "| pin | full rise (fF) | full fall (fF) | reduced rise (fF) | reduced fall (fF) |",
                  "|---|---|---|---|---|"]
        for name, entry in result.pins.items():
            lines.append(f"| {name} | {entry['full']['rise_capacitance'] * 1e15:.4f} | "
                         f"{entry['full']['fall_capacitance'] * 1e15:.4f} | "
                         f"{entry['reduced']['rise_capacitance'] * 1e15:.4f} | "
                         f"{entry['reduced']['fall_capacitance'] * 1e15:.4f} |")
        lines.append("")
    if result.arcs:
        lines += ["## Arcs", "",
                  "Delay and slew of every kept side state at the grid corners, the centre and two points off "
                  "the grid, as a share of the bound (the larger of 5% and 2 ps).", "",
                  "| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) "
                  "| reduced (ps) |", "|---|---|---|---|---|---|---|---|"]
        for name, entry in result.arcs.items():
            worst = entry["worst"]
            lines.append(f"| {name} | {entry['kept']} of {entry['states']} | {worst['ratio']:.3g} | "
                         f"{median(entry['ratios']):.3g} | {worst['state']}, "
                         f"{', '.join(f'{value:g}' for value in worst['point'] if value is not None)} | "
                         f"{worst['quantity']} | {worst['full'] * 1e12:.2f} | "
                         f"{worst['reduced'] * 1e12:.2f} |")
        if any(row[0] == "constraint" for row in result.rows):
            lines += ["", "A setup, hold or pulse width entry is found by bisection on both netlists, and its point is "
                          "the clock slew and the data slew (ns), or the clock slew alone for a pulse width."]
            if result.centre:
                lines += ["Each constraint is bisected at its index centre alone, in the first side state of each "
                          "table."]
        ratios = [ratio for entry in result.arcs.values() for ratio in entry["ratios"]]
        lines += ["", f"Worst {max(ratios):.3g}, median {median(ratios):.3g} of the bound over "
                      f"{len(ratios)} entries.", ""]
    lines += ["## Verdict", ""]
    if result.misses:
        lines += [f"{len(result.misses)} items out of bound:", ""] + [f"- {miss.text}" for miss in result.misses]
    else:
        lines.append("Every net and arc is within its bound.")
    return "\n".join(lines) + "\n"
