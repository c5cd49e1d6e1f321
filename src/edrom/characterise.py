import bisect
import csv
import itertools
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from edrom import arcs as arcs_module
from edrom import constraints, kitlib, liberty, netlist, release, sim
from edrom.arcs import bound

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
MISS = 0.5
ADDED_PER_AXIS = 3
POWER = ("primary_power", "nwell")
GROUND = ("primary_ground", "pwell")


class CharError(Exception):
    pass


def axis_interval(index, x):
    """Lower index of the interval used for x, as OpenSTA picks it (end intervals
    are used beyond the ends)."""
    if len(index) < 2:
        raise CharError("an axis needs at least two index values")
    return min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation on the raw index values, as OpenSTA does it. Points
    outside the grid are extrapolated linearly from the end interval, as OpenSTA does."""
    i = axis_interval(index_1, x)
    j = axis_interval(index_2, y)
    dx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    dy = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - dx) * (1 - dy) * values[i][j] + dx * (1 - dy) * values[i + 1][j]
            + (1 - dx) * dy * values[i][j + 1] + dx * dy * values[i + 1][j + 1])


def log_mid(low, high):
    return rounded(math.sqrt(low * high))


def linear_mid(low, high):
    return rounded((low + high) / 2)


def rounded(value):
    return float(f"{value:.7g}")


@dataclass
class Plan:
    """Grid and check points of one arc.

    An interval of one axis is checked at its log midpoint on every grid line of the
    other axis, so a check row that misses is the very row that is added. The linear
    midpoint of every grid cell is simulated too. It adds no point, but like every
    check it keeps the tables from being written when it misses by more than the bound."""

    arc: object
    index_1: list
    index_2: list
    states: list
    cell: str
    netlist: Path
    kept: list = field(default_factory=list)
    added_1: list = field(default_factory=list)
    added_2: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    values: dict = field(default_factory=dict)
    roles: dict = field(default_factory=dict)

    @property
    def load_free(self):
        """A disable holds its output with an ideal source, so its tables are run at the
        first load only and are the same along the load axis."""
        return self.arc.timing_type == "three_state_disable"

    @property
    def quantities(self):
        return self.arc.quantities()

    def loads(self):
        return self.index_2[:1] if self.load_free else self.index_2

    def screen_points(self):
        loads = self.loads()
        corners = [(self.index_1[i], loads[j]) for i in (0, -1) for j in (0, -1)]
        centre = (self.index_1[len(self.index_1) // 2], loads[len(loads) // 2])
        return list(dict.fromkeys(corners + [centre]))

    def grid_points(self):
        return [(x, y) for x in self.index_1 for y in self.loads()]

    def slew_checks(self):
        return {a: [(log_mid(self.index_1[a], self.index_1[a + 1]), y) for y in self.loads()]
                for a in range(len(self.index_1) - 1)}

    def load_checks(self):
        if self.load_free:
            return {}
        return {b: [(x, log_mid(self.index_2[b], self.index_2[b + 1])) for x in self.index_1]
                for b in range(len(self.index_2) - 1)}

    def centres(self):
        if self.load_free:
            return {(a, 0): (linear_mid(self.index_1[a], self.index_1[a + 1]), self.index_2[0])
                    for a in range(len(self.index_1) - 1)}
        return {(a, b): (linear_mid(self.index_1[a], self.index_1[a + 1]),
                         linear_mid(self.index_2[b], self.index_2[b + 1]))
                for a in range(len(self.index_1) - 1) for b in range(len(self.index_2) - 1)}

    def first_points(self):
        for point in self.grid_points():
            self.roles.setdefault(point, "grid")
        for role, lines in (("slew_check", self.slew_checks()), ("load_check", self.load_checks())):
            for line in lines.values():
                for point in line:
                    self.roles.setdefault(point, role)
        for point in self.centres().values():
            self.roles.setdefault(point, "centre")
        return list(self.roles)


def transient_bound(grids, pins):
    """Upper bound on the transients of one cell, before any run: screen, grid,
    checks and the corner points of added rows and columns, for every state,
    and the pin capacitance runs."""
    total = 0
    for states, n1, n2 in grids:
        points = n1 * n2 + (n1 - 1) * n2 + n1 * (n2 - 1) + (n1 - 1) * (n2 - 1)
        points += min(ADDED_PER_AXIS, n1 - 1) * min(ADDED_PER_AXIS, n2 - 1)
        screen = min(5, n1 * n2) if states > 1 else 0
        total += 2 * states * (points + screen)
    return total + 2 * pins


def simulated(plan, point, quantity):
    if plan.load_free:
        point = (point[0], plan.index_2[0])
    try:
        return plan.values[point][quantity]
    except KeyError:
        raise CharError(f"{plan.netlist}: {plan.cell} {plan.arc.name} has no simulated {quantity} "
                        f"at {point[0]:g}, {point[1]:g}") from None


def table_of(plan, quantity):
    x_axis = sorted(set(plan.index_1) | set(plan.added_1))
    y_axis = sorted(set(plan.index_2) | set(plan.added_2))
    values = [[simulated(plan, (x, y), quantity) for y in y_axis] for x in x_axis]
    return x_axis, y_axis, values


def error_ratio(plan, point):
    """Worst |table - simulated| / bound over the four tables at one point."""
    worst = (0.0, None, 0.0)
    for quantity in plan.quantities:
        x_axis, y_axis, values = table_of(plan, quantity)
        simulated_value = simulated(plan, point, quantity)
        error = interpolate(x_axis, y_axis, values, *point) - simulated_value
        ratio = abs(error) / bound(simulated_value)
        if ratio > worst[0] or worst[1] is None:
            worst = (ratio, quantity, error)
    return worst


def worst_of(plan, points):
    return max((error_ratio(plan, point) + (point,) for point in points), key=lambda item: item[0])


def choose(misses, room):
    """Intervals to refine: the worst misses first, at most room of them."""
    order = sorted(misses.items(), key=lambda item: -item[1][0])
    return [interval for interval, _ in order[:room]]


def refine(plan):
    """Pick the check rows and columns that miss by more than half the bound.

    Their points were simulated with the check, so adding them needs only the
    points where an added row meets an added column."""
    rows = {a: worst_of(plan, line) for a, line in plan.slew_checks().items()}
    columns = {b: worst_of(plan, line) for b, line in plan.load_checks().items()}
    row_misses = {a: item for a, item in rows.items() if item[0] > MISS}
    column_misses = {b: item for b, item in columns.items() if item[0] > MISS}
    slew_rows = plan.slew_checks()
    load_columns = plan.load_checks()
    plan.added_1 = sorted(slew_rows[a][0][0] for a in choose(row_misses, ADDED_PER_AXIS))
    plan.added_2 = sorted(load_columns[b][0][1] for b in choose(column_misses, ADDED_PER_AXIS))
    return [(x, y) for x in plan.added_1 for y in plan.added_2]


def final_misses(plan):
    """Checks that still miss by more than half the bound once the points are added."""
    found = []
    for axis, lines, index in (("index_1", plan.slew_checks(), plan.index_1),
                               ("index_2", plan.load_checks(), plan.index_2)):
        for interval, line in lines.items():
            ratio, quantity, error, point = worst_of(plan, line)
            if ratio > MISS:
                found.append({"arc": plan.arc.name, "check": f"log midpoint of {axis}",
                              "interval": [index[interval], index[interval + 1]],
                              "point": list(point), "table": quantity, "error": error,
                              "ratio": ratio})
    for (a, b), point in plan.centres().items():
        ratio, quantity, error = error_ratio(plan, point)
        if ratio > MISS:
            found.append({"arc": plan.arc.name, "check": "linear midpoint of both axes",
                          "interval": [[plan.index_1[a], plan.index_1[a + 1]],
                                       [plan.index_2[b], plan.index_2[b + 1]]],
                          "point": list(point), "table": quantity, "error": error, "ratio": ratio})
    return found


def over_bound(cell, misses):
    """The misses over the bound, worst first, or None when the tables may be written."""
    over = sorted((miss for miss in misses if miss["ratio"] > 1.0), key=lambda miss: -miss["ratio"])
    if not over:
        return None
    lines = [f"{miss['arc']} {miss['table']} at {', '.join(f'{value:g}' for value in miss['point'])} "
             f"({miss['check']}): {miss['error'] * 1e12:+.2f} ps, {miss['ratio']:.2f} of the bound"
             for miss in over]
    return f"{cell}: the tables miss by more than the bound: " + "; ".join(lines)


def balance(points, parts, cost):
    """Split points into at most parts lists of similar total cost."""
    bins = [[] for _ in range(max(1, min(parts, len(points))))]
    totals = [0.0] * len(bins)
    for point in sorted(points, key=cost, reverse=True):
        slot = totals.index(min(totals))
        bins[slot].append(point)
        totals[slot] += cost(point)
    return [sorted(part) for part in bins if part]


def kit_grid(kit_cell, arc, path):
    """Index values of the kit's timing group for an arc.

    The cell function gives the sense of the arc, and the kit group must have the same
    sense. A kit group of the other sense is refused rather than taken in its place."""
    where = f"{kit_cell.name} {arc.related} to {arc.output}"
    pin = kit_cell.pins[arc.output]

    # timing group of the arc
    groups = [timing for timing in pin.timing
              if timing.related_pin == arc.related and timing.timing_type == arc.timing_type]
    if not groups:
        raise CharError(f"{path}:{pin.line}: {where} has no {arc.timing_type} timing group")
    matching = [timing for timing in groups if timing.timing_sense == arc.sense]
    if not matching:
        raise CharError(f"{path}:{groups[0].line}: {where} is {groups[0].timing_sense} in the kit, "
                        f"but the function {pin.function!r} makes it {arc.sense}")
    if len(matching) > 1:
        raise CharError(f"{path}:{matching[1].line}: {where} has a second {arc.sense} timing group, "
                        f"the first is on line {matching[0].line}")
    timing = matching[0]

    # one two-dimensional grid for the tables of the arc
    kinds = arc.quantities()
    missing = [kind for kind in kinds if kind not in timing.tables]
    if missing:
        raise CharError(f"{path}:{timing.line}: {where} has no {', '.join(missing)}")
    grid = timing.tables["cell_rise"]
    for kind in kinds[1:]:
        table = timing.tables[kind]
        if (table.index_1, table.index_2) != (grid.index_1, grid.index_2):
            raise CharError(f"{path}:{table.line}: {where}: {kind} has another grid than cell_rise "
                            f"on line {grid.line}")
    if len(grid.index_1) < 2 or len(grid.index_2) < 2:
        raise CharError(f"{path}:{grid.line}: {where}: the grid is not two-dimensional "
                        f"({len(grid.index_1)} by {len(grid.index_2)} index values)")

    # The kit's timing index of a three-state output is its own pin capacitance on top of
    # the loads that it ran, which are the index of the output's power tables. The loads
    # are taken here, and the capacitance that this library writes is added once it is
    # measured (whole_net).
    if pin.three_state:
        if len(pin.load_index) < 2:
            raise CharError(f"{path}:{pin.line}: {where}: three-state output {arc.output} has no internal power "
                            f"table whose index_2 gives the loads that the kit ran")
        return list(grid.index_1), list(pin.load_index)
    return list(grid.index_1), list(grid.index_2)


def whole_net(loads, capacitance):
    """Index values of a three-state output's tables, the whole net capacitance as OpenSTA
    counts it: the loads and the output's own capacitance, in the library's units."""
    return [rounded(load + capacitance) for load in loads]


def subckt_line(path, name):
    for number, line in netlist.logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1:2] == [name]:
            return number
    raise CharError(f"{path}: no .subckt {name}")


def make_bench(config, corner, kit_cell, header, netlist_path):
    try:
        subckt = netlist.read(netlist_path, kit_cell.name)
    except netlist.NetlistError as error:
        raise CharError(str(error)) from None

    # supplies
    supplies = {}
    for pg in kit_cell.pg_pins:
        kind = pg.attrs.get("pg_type", "")
        if kind in POWER:
            supplies[pg.name] = corner.vdd
        elif kind in GROUND:
            supplies[pg.name] = 0.0
        else:
            raise CharError(f"{corner.liberty}:{pg.line}: pg_pin {pg.name} of {kit_cell.name} "
                            f"has pg_type {kind!r}")

    missing = [port for port in subckt.ports if port not in supplies and port not in kit_cell.pins]
    if missing:
        raise CharError(f"{netlist_path}:{subckt_line(netlist_path, kit_cell.name)}: ports {', '.join(missing)} "
                        f"are not pins of {kit_cell.name} in {corner.liberty}")

    # a netlist without devices (a testbench stand-in) needs no model library
    models = config.kit.models if subckt.devices else None
    return sim.Bench(kit_cell.name, Path(netlist_path).resolve(), subckt.ports, supplies, corner.vdd,
                     corner.temp, header.thresholds, header.slew_derate, models, corner.process,
                     kit_cell.outputs())


def arc_deck(name, bench, arc, state, points):
    """The deck of one arc and side state at points of (slew, external load) in seconds
    and farads."""
    if arc.timing_type == "three_state_enable":
        return sim.enable_deck(name, bench, arc.related, arc.output, dict(state), arc.edge,
                               arc.levels[arcs_module.state_name(state)], points)
    if arc.timing_type == "three_state_disable":
        return sim.disable_deck(name, bench, arc.related, arc.output, dict(state), arc.edge,
                                arc.levels[arcs_module.state_name(state)], [slew for slew, _ in points])
    if arc.timing_type == "rising_edge":
        return sim.clocked_deck(name, bench, arc.related, arc.output, dict(state),
                                arc.writes[arcs_module.state_name(state)], arc.levels[arcs_module.state_name(state)],
                                points)
    return sim.tran_deck(name, bench, arc.related, arc.output, dict(state), arc.sense, points)


def arc_values(arc, state, result, number, derate):
    values = {quantity: result[f"{quantity}_{number}"] for quantity in arc.quantities(state)}
    for quantity in arcs_module.TRANSITIONS:
        if quantity in values:
            values[quantity] /= derate
    return values


def external_load(cell, arc, load, offsets):
    """The load a deck puts on the output for an index value in farads. A three-state
    output's index is the whole net capacitance, which holds its own pin capacitance."""
    offset = offsets.get(arc.output, 0.0)
    if load < offset:
        raise CharError(f"{cell}: {arc.name} index value {load * 1e12:.7g} pF is below the capacitance "
                        f"{offset * 1e12:.7g} pF that the library writes for {arc.output}, which the "
                        f"index includes")
    return load - offset


def off_state(kit_cell, output):
    """Inputs that turn a three-state output off, the first such assignment with every
    other input low."""
    off = arcs_module.Function(kit_cell.pins[output].three_state)
    for levels in itertools.product((0, 1), repeat=len(off.names)):
        state = dict(zip(off.names, levels))
        if off(state):
            return {**{name: 0 for name in kit_cell.inputs()}, **state}
    raise CharError(f"{kit_cell.path}:{kit_cell.pins[output].three_state_line}: three_state "
                    f"{kit_cell.pins[output].three_state!r} of {kit_cell.name} pin {output} is never true")


def three_state_outputs(kit_cell):
    return [pin.name for pin in kit_cell.pins.values() if pin.direction == "output" and pin.three_state]


def output_pincap_decks(grids, kit_cell, bench, time_scale):
    """Charge over swing at each three-state output with its driver off, at the centre
    slew of its first arc, from grids of (arc, index_1)."""
    decks, settings = [], []
    for output in three_state_outputs(kit_cell):
        index_1 = [index for arc, index in grids if arc.output == output][0]
        slew = index_1[len(index_1) // 2]
        decks.append(sim.pincap_deck(f"{bench.cell}_{output}_pincap", bench, output, off_state(kit_cell, output),
                                     slew * time_scale, {}))
        settings.append((output, slew))
    return decks, settings


def written(value, scale):
    """A capacitance in farads as the library writes it."""
    return float(liberty.text(value / scale)) * scale


def merge(plan, gathered):
    """Table entries are the slowest kept state at each point."""
    for state, point, values in gathered:
        slot = plan.values.setdefault(point, {})
        for quantity, value in values.items():
            slot[quantity] = max(slot.get(quantity, -math.inf), value)


class Runner:
    """Builds decks for (plan, state, points) jobs, runs them and keeps every row."""

    def __init__(self, cell, corner_name, bench, header, workers, root):
        self.cell = cell
        self.corner_name = corner_name
        self.bench = bench
        self.header = header
        self.time_scale = header.units["time"].scale
        self.cap_scale = header.units["capacitance"].scale
        self.workers = workers
        self.root = root
        self.rows = []
        self.ran = 0
        self.offsets = {}

    def cost(self, point):
        slew, load = point
        return 1.0 + load * self.cap_scale / 1e-12 / max(slew * self.time_scale / 1e-9, 1e-3)

    def run(self, decks):
        try:
            results = sim.run_all(decks, self.workers, self.root)
        except sim.SimError as error:
            raise CharError(f"{self.cell} at {self.corner_name} stopped: {error}") from None
        self.ran += sum(deck.transients for deck in decks)
        return results

    def arcs(self, jobs, role, extra=()):
        decks, owners = [], []
        for plan, state, points in jobs:
            for part, chunk in enumerate(balance(points, self.workers, self.cost)):
                name = f"{self.cell}_{plan.arc.name}_{arcs_module.state_name(state)}_{role}{part}"
                scaled = [(x * self.time_scale, external_load(self.cell, plan.arc, y * self.cap_scale, self.offsets))
                          for x, y in chunk]
                decks.append(arc_deck(name, self.bench, plan.arc, state, scaled))
                owners.append((plan, state, chunk))
        results = self.run(decks + list(extra))
        gathered = {}
        for (plan, state, chunk), result in zip(owners, results):
            for number, point in enumerate(chunk):
                values = arc_values(plan.arc, state, result, number, self.header.slew_derate)
                gathered.setdefault(id(plan), []).append((state, point, values))
                self.rows.extend((plan.arc.name, arcs_module.state_name(state), plan.roles.get(point, role),
                                  point[0] * self.time_scale, point[1] * self.cap_scale, quantity, value)
                                 for quantity, value in values.items())
        return gathered, results[len(decks):]


def pincap_decks(plans, kit_cell, bench, time_scale, cap_scale, offsets):
    """One deck per input at the centre of its first arc's grid, side inputs in a kept state."""
    decks, settings = [], []
    for pin in kit_cell.inputs():
        related = [plan for plan in plans if plan.arc.related == pin]
        source = related[0] if related else plans[0]
        side = dict(source.kept[0]) if related else {name: 0 for name in kit_cell.inputs() if name != pin}
        slew = source.index_1[len(source.index_1) // 2]
        loads = {}
        for plan in plans:
            if plan.arc.output not in loads:
                loads[plan.arc.output] = external_load(bench.cell, plan.arc, plan.index_2[len(plan.index_2) // 2]
                                                       * cap_scale, offsets)
        decks.append(sim.pincap_deck(f"{bench.cell}_{pin}_pincap", bench, pin, side, slew * time_scale, loads))
        settings.append((pin, slew))
    return decks, settings


def bound_of(plans, kit_cell):
    try:
        bisections = constraints.count(kit_cell, kit_cell.path)
    except arcs_module.ArcError as error:
        raise CharError(str(error)) from None
    return bisections + transient_bound([(len(plan.states), len(plan.index_1), len(plan.loads())) for plan in plans],
                                        len(kit_cell.inputs()) + len(three_state_outputs(kit_cell)))


def plans_of(corner, kit_cell, netlist_path):
    try:
        found = arcs_module.cell_arcs(kit_cell)
    except arcs_module.ArcError as error:
        raise CharError(str(error)) from None
    return [Plan(arc, *kit_grid(kit_cell, arc, corner.liberty), arc.states, kit_cell.name, Path(netlist_path))
            for arc in found]


def count(config, corner_name, cell, netlist_path):
    """The transients that characterise would count for a cell, before any run."""
    corner = config.corner(corner_name)
    try:
        kit_cell = kitlib.cell(corner.liberty, cell)
    except kitlib.KitError as error:
        raise CharError(str(error)) from None
    return bound_of(plans_of(corner, kit_cell, netlist_path), kit_cell)


def characterise(config, corner_name, cell, netlist_path, build_dir, workers=1):
    started = time.monotonic()
    corner = config.corner(corner_name)
    build_dir = Path(build_dir)
    csv_path = build_dir / "char" / corner_name / f"{cell}.csv"
    lib_path = build_dir / "lib" / corner_name / "cells" / f"{cell}.lib"
    record_path = lib_path.with_suffix(".json")
    # results of an earlier run must not outlive a failed one
    for stale in (csv_path, lib_path, record_path):
        stale.unlink(missing_ok=True)

    try:
        header = kitlib.header(corner.liberty)
        kit_cell = kitlib.cell(corner.liberty, cell)
        area = kitlib.area(config.kit.lef, cell)
    except kitlib.KitError as error:
        raise CharError(str(error)) from None
    if header.driver_waveform != "ramp":
        raise CharError(f"{corner.liberty}: driver waveform {header.driver_waveform!r}, the decks drive a ramp")
    bench = make_bench(config, corner, kit_cell, header, netlist_path)
    plans = plans_of(corner, kit_cell, netlist_path)

    # budget
    counted = bound_of(plans, kit_cell)
    limit = config.limit("characterise", cell)
    if counted > limit:
        raise CharError(f"{cell} at {corner_name}: {counted} transients counted, over the limit of {limit}")

    runner = Runner(cell, corner_name, bench, header, workers, build_dir / "run" / corner_name / cell)

    # three-state outputs first, because their capacitance is part of every index value
    capacitance = {}
    decks, settings = output_pincap_decks([(plan.arc, plan.index_1) for plan in plans], kit_cell, bench,
                                          runner.time_scale)
    for (output, slew), result in zip(settings, runner.run(decks)):
        capacitance[output] = sim.capacitances(bench, result)
        runner.offsets[output] = written(capacitance[output]["capacitance"], runner.cap_scale)
        runner.rows.extend((output, "", "pincap", slew * runner.time_scale, "", quantity, value)
                           for quantity, value in capacitance[output].items())
    for plan in plans:
        if plan.arc.output in runner.offsets:
            plan.index_2 = whole_net(plan.index_2, runner.offsets[plan.arc.output] / runner.cap_scale)

    # side state screen, among the states that fill the same tables
    screen_jobs = [(plan, state, plan.screen_points()) for plan in plans for group in plan.arc.groups()
                   if len(group) > 1 for state in group]
    screened, _ = runner.arcs(screen_jobs, "screen") if screen_jobs else ({}, [])
    for plan in plans:
        names = set()
        for group in plan.arc.groups():
            if len(group) == 1:
                names.add(arcs_module.state_name(group[0]))
                continue
            table = {}
            for state, point, values in screened[id(plan)]:
                if state in group:
                    table.setdefault(arcs_module.state_name(state), {}).update(
                        {(point, quantity): value for quantity, value in values.items()})
            names.update(arcs_module.keep_states(table))
        plan.kept = [state for state in plan.states if arcs_module.state_name(state) in names]

    # grid, checks and pin capacitance
    decks, settings = pincap_decks(plans, kit_cell, bench, runner.time_scale, runner.cap_scale, runner.offsets)
    gathered, charges = runner.arcs([(plan, state, plan.first_points()) for plan in plans
                                     for state in plan.kept], "grid", decks)
    for plan in plans:
        merge(plan, gathered[id(plan)])
    for (pin, slew), result in zip(settings, charges):
        capacitance[pin] = sim.capacitances(bench, result)
        runner.rows.extend((pin, "", "pincap", slew * runner.time_scale, "", quantity, value)
                           for quantity, value in capacitance[pin].items())

    # added points
    extra = [(plan, state, points) for plan in plans for points in [refine(plan)] if points
             for state in plan.kept]
    if extra:
        gathered, _ = runner.arcs(extra, "added")
        for plan in plans:
            merge(plan, gathered.get(id(plan), []))
    for plan in plans:
        plan.misses = final_misses(plan)

    # setup, hold and pulse width on the smallest load of the clock arc
    try:
        clocked = [plan for plan in plans if plan.arc.timing_type == "rising_edge"]
        load = clocked[0].index_2[0] * runner.cap_scale if clocked else 0.0
        checks = constraints.characterise(runner.run, cell, kit_cell, bench, corner.liberty, runner.time_scale, load,
                                          runner.rows)
    except arcs_module.ArcError as error:
        raise CharError(str(error)) from None

    result = summary(cell, corner_name, plans, capacitance, header, area, counted, runner.ran,
                     time.monotonic() - started)
    result["arcs"] += checks
    write_csv(csv_path, runner.rows)
    result["csv"] = str(csv_path)

    # a table that misses a midpoint by more than the bound after refinement is not
    # written, and the cell must be left out with its error
    result["over_bound"] = over_bound(cell, result["misses"])
    if result["over_bound"] is None:
        lib_path.parent.mkdir(parents=True, exist_ok=True)
        lib_path.write_text(liberty.cell_group(result, kit_cell, header))
        release.write_record(record_path, {"cell": cell, "corner": corner_name, "netlist": release.digest(netlist_path),
                                           "path": str(netlist_path), "transients": runner.ran})
        result["liberty"] = str(lib_path)
    return result


def summary(cell, corner_name, plans, capacitance, header, area, counted, ran, seconds):
    arcs_out = []
    for plan in plans:
        tables = {}
        for quantity in plan.quantities:
            x_axis, y_axis, tables[quantity] = table_of(plan, quantity)
        arcs_out.append({
            "name": plan.arc.name, "related": plan.arc.related, "output": plan.arc.output,
            "sense": plan.arc.sense, "timing_type": plan.arc.timing_type,
            "states": [arcs_module.state_name(state) for state in plan.states],
            "kept": [arcs_module.state_name(state) for state in plan.kept],
            "index_1": x_axis, "index_2": y_axis, "kit_index_1": plan.index_1, "kit_index_2": plan.index_2,
            "added_index_1": plan.added_1, "added_index_2": plan.added_2,
            "tables": tables, "misses": plan.misses,
        })

    # pin limits in the kit's units
    max_capacitance = {}
    max_transition = {}
    for entry in arcs_out:
        output, related = entry["output"], entry["related"]
        max_capacitance[output] = max(max_capacitance.get(output, 0.0), entry["index_2"][-1])
        max_transition[related] = max(max_transition.get(related, 0.0), entry["index_1"][-1])
        largest = max((value for quantity in arcs_module.TRANSITIONS if quantity in entry["tables"]
                       for row in entry["tables"][quantity] for value in row), default=None)
        if largest is not None:
            max_transition[output] = max(max_transition.get(output, 0.0), largest / header.units["time"].scale)

    # OpenSTA applies default_max_transition to outputs only, so an input without an arc
    # is given the default itself, as the kit does for its untimed inputs
    for pin in capacitance:
        if pin not in max_transition and header.default_max_transition is not None:
            max_transition[pin] = header.default_max_transition

    return {
        "cell": cell, "corner": corner_name, "area": area,
        "units": {"time": header.units["time"].scale, "capacitance": header.units["capacitance"].scale},
        "arcs": arcs_out, "pins": capacitance, "max_capacitance": max_capacitance,
        "max_transition": max_transition,
        "transients": ran, "transients_counted": counted, "transients_run": ran, "seconds": seconds,
        "misses": [miss for entry in arcs_out for miss in entry["misses"]],
    }


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["arc", "state", "role", "slew_s", "load_f", "quantity", "value"])
        for arc, state, role, slew, load, quantity, value in rows:
            writer.writerow([arc, state, role, f"{slew:.6e}", f"{load:.6e}" if load != "" else "",
                             quantity, f"{value:.6e}"])
