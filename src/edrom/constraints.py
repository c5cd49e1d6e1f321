import itertools
import math
from dataclasses import dataclass, field

from . import arcs as arcs_module
from . import sim
from .arcs import ArcError

KINDS = ("setup_rising", "hold_rising", "min_pulse_width")
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}
# a constraint fails once CLK to Q is pushed out by 10% against a run far from violation
PUSH_OUT = 1.1
RESOLUTION = 0.5e-12
STEPS = 20
# half width of the window that each bisection brackets, in data time from the clock edge
# (setup and hold) or in the plateau of a pulse: twice the kit's largest setup of sdfxtp_1
# (0.72 ns) and the magnitude of its most negative hold (0.61 ns)
WINDOW = 1.5e-9
# The second computation moves the found time toward violation by the larger of the two,
# because a hold of a few ps, or a negative one, has its 30% inside one bisection step.
SHORT = 0.3
SHORT_FLOOR = 10e-12
# plateau of the shortest full-swing pulse, above zero because PWL times must increase
SHORTEST = 1e-14


@dataclass
class Case:
    """One side state of a constraint. The write cycle stores the other level with the
    inputs of write, the inputs are before at the measured clock edge, and the
    constrained pin then moves to after. level is the value that Q must take."""

    kind: str
    pin: str
    edge: str
    write: dict
    before: dict
    after: dict
    level: int

    @property
    def name(self):
        return arcs_module.state_name({name: value for name, value in self.before.items() if name != self.pin})


@dataclass
class Constraint:
    kind: str
    pin: str
    clock: str
    output: str
    cases: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.pin}_{self.kind}"


def cell_constraints(kit_cell):
    """setup_rising and hold_rising of every input of next_state, and min_pulse_width of
    the clock, where the kit has them, each with the side states in which the constrained
    pin decides Q."""
    kit = {(pin.name, timing.related_pin, timing.timing_type) for pin in kit_cell.pins.values()
           for timing in pin.timing}
    return [constraint for constraint in every_constraint(kit_cell)
            if (constraint.pin, constraint.clock, constraint.kind) in kit]


def every_constraint(kit_cell):
    outputs = arcs_module.state_outputs(kit_cell)
    if not outputs:
        return []
    pin = outputs[0]
    clock, next_state, inverted = arcs_module.stored(kit_cell, pin)
    idle = {name: 0 for name in kit_cell.inputs() if name not in next_state.names and name != clock}

    def level(state):
        value = next_state(state)
        return 1 - value if inverted else value

    found = []
    for kind in KINDS[:2]:
        for data in next_state.names:
            constraint = Constraint(kind, data, clock, pin.name)
            others = [name for name in next_state.names if name != data]
            for edge in ("rise", "fall"):
                start, end = (0, 1) if edge == "rise" else (1, 0)
                for values in itertools.product((0, 1), repeat=len(others)):
                    state = {**dict(zip(others, values)), **idle}
                    before, after = {**state, data: start}, {**state, data: end}
                    if next_state(before) == next_state(after):
                        continue
                    # setup captures the new value, hold the old one against the late edge
                    if kind == "setup_rising":
                        constraint.cases.append(Case(kind, data, edge, before, before, after, level(after)))
                    else:
                        constraint.cases.append(Case(kind, data, edge, after, before, after, level(before)))
            found.append(constraint)

    # a pulse captures the data path in both directions
    order = arcs_module.flip_order(kit_cell, next_state.names)
    constraint = Constraint("min_pulse_width", clock, clock, pin.name)
    base = {name: 0 for name in next_state.names}
    data = next((name for name in order if next_state({**base, name: 1}) != next_state(base)), None)
    if data is None:
        raise ArcError(f"{kit_cell.path}:{kit_cell.line}: {kit_cell.name}: no input of next_state turns Q on "
                       "from all inputs low")
    for edge in ("rise", "fall"):
        for value in (1, 0):
            new, old = {**base, **idle, data: value}, {**base, **idle, data: 1 - value}
            constraint.cases.append(Case("min_pulse_width", clock, edge, old, new, new, level(new)))
    found.append(constraint)
    return found


def built(kit_cell):
    return {(constraint.pin, constraint.clock, constraint.kind) for constraint in cell_constraints(kit_cell)}


def kit_grid(kit_cell, constraint, path):
    """Index of the kit's constraint tables: related pin slew by constrained pin slew, or
    the related pin slew alone for a pulse width."""
    where = f"{kit_cell.name} {constraint.kind} of {constraint.pin}"
    pin = kit_cell.pins[constraint.pin]
    groups = [timing for timing in pin.timing
              if timing.related_pin == constraint.clock and timing.timing_type == constraint.kind]
    if len(groups) != 1:
        raise ArcError(f"{path}:{pin.line}: {where} has {len(groups)} timing groups against {constraint.clock}, "
                       "not one")
    timing = groups[0]
    missing = [table for table in TABLES.values() if table not in timing.tables]
    if missing:
        raise ArcError(f"{path}:{timing.line}: {where} has no {', '.join(missing)}")
    rise, fall = (timing.tables[table] for table in TABLES.values())
    if (rise.index_1, rise.index_2) != (fall.index_1, fall.index_2):
        raise ArcError(f"{path}:{fall.line}: {where}: fall_constraint has another index than rise_constraint")
    two = constraint.kind != "min_pulse_width"
    if len(rise.index_1) < 2 or (two and len(rise.index_2) < 2) or (not two and rise.index_2):
        raise ArcError(f"{path}:{rise.line}: {where}: the index is {len(rise.index_1)} by {len(rise.index_2)}, "
                       f"a {'two' if two else 'one'}-dimensional table is needed")
    return list(rise.index_1), list(rise.index_2)


def rows_of(index_1, index_2, values):
    """Table rows over index_1, each over index_2, from {(x, y): value}. A table of one
    axis is one row over index_1, as Liberty writes it."""
    if not index_2:
        return [[values[(x, None)] for x in index_1]]
    return [[values[(x, y)] for y in index_2] for x in index_1]


def points_of(index_1, index_2):
    if not index_2:
        return [(x, None) for x in index_1]
    return [(x, y) for x in index_1 for y in index_2]


def short_by(value):
    return max(SHORT * abs(value), SHORT_FLOOR)


class Schedule:
    """Times of one point of a constraint deck in seconds. The shift is the data edge
    against the clock edge at their input thresholds (setup and hold) or the plateau
    of the measured pulse."""

    def __init__(self, bench, case, clock_slew, data_slew):
        thresholds = bench.thresholds
        self.rise = sim.ramp(bench, clock_slew, "rise")
        self.fall = sim.ramp(bench, clock_slew, "fall")
        self.high = sim.START + self.rise + sim.SETTLE
        kind = case.kind
        if kind == "min_pulse_width":
            self.move = self.rise
            if case.edge == "rise":
                self.moves = self.high + self.fall
                self.measured = self.moves + self.move + sim.SETTLE
                self.clock_at = self.measured + self.rise * thresholds["input_rise"]
                self.follows = 0
                self.stop = self.measured + self.rise + WINDOW + self.fall + sim.SETTLE
            else:
                self.moves = self.high
                self.measured = self.moves + self.move + sim.SETTLE
                self.clock_at = self.measured + self.fall + self.rise * thresholds["input_rise"]
                self.follows = 1
                self.stop = self.measured + self.fall + WINDOW + self.rise + sim.SETTLE
            self.edge = 0.0
            self.passing, self.failing = WINDOW, SHORTEST
            return
        other = "fall" if case.edge == "rise" else "rise"
        self.move = sim.ramp(bench, data_slew, other)
        self.edge = sim.ramp(bench, data_slew, case.edge)
        self.moves = self.high + self.fall
        self.measured = self.moves + self.move + sim.SETTLE + WINDOW + self.edge
        self.clock_at = self.measured + self.rise * thresholds["input_rise"]
        self.data_at = self.clock_at - self.edge * thresholds[f"input_{case.edge}"]
        self.follows = 0
        self.stop = self.clock_at + WINDOW + self.edge + sim.SETTLE
        self.passing, self.failing = (-WINDOW, WINDOW) if kind == "setup_rising" else (WINDOW, -WINDOW)

    def width(self, bench, case, plateau):
        """Width of a pulse between its input thresholds."""
        thresholds = bench.thresholds
        if case.edge == "rise":
            return self.rise * (1 - thresholds["input_rise"]) + plateau + self.fall * thresholds["input_fall"]
        return self.fall * (1 - thresholds["input_fall"]) + plateau + self.rise * thresholds["input_rise"]

    def params(self, load):
        values = {"rise": self.rise, "fall": self.fall, "high": self.high, "moves": self.moves, "move": self.move,
                  "measured": self.measured, "edge": self.edge, "load": load}
        if hasattr(self, "data_at"):
            values["data"] = self.data_at
        return values

    def step(self):
        return min(value for value in (self.rise, self.fall, self.move, self.edge) if value > 0) / sim.STEPS_PER_RAMP


def sources(bench, case, clock):
    """The clock and the constrained pin as PWL sources over the deck's parameters."""
    vdd = bench.vdd
    lines = []
    moving = case.pin if case.kind != "min_pulse_width" else next(
        name for name in case.before if case.before[name] != case.write[name])
    for name in case.before:
        if name == moving:
            continue
        lines.append(f"v{name.lower()} {name} 0 {sim.number(vdd * case.before[name])}")
    first, second, third = (sim.number(vdd * case.write[moving]), sim.number(vdd * case.before[moving]),
                            sim.number(vdd * case.after[moving]))
    if case.kind == "min_pulse_width":
        lines.append(f"v{moving.lower()} {moving} 0 pwl(0 {first} {{moves}} {first} {{moves+move}} {second})")
        if case.edge == "rise":
            wave = ("0 0 {start} 0 {start+rise} V {high} V {high+fall} 0 {measured} 0 {measured+rise} V "
                    "{measured+rise+shift} V {measured+rise+shift+fall} 0")
        else:
            wave = ("0 0 {start} 0 {start+rise} V {measured} V {measured+fall} 0 {measured+fall+shift} 0 "
                    "{measured+fall+shift+rise} V")
    else:
        lines.append(f"v{moving.lower()} {moving} 0 pwl(0 {first} {{moves}} {first} {{moves+move}} {second} "
                     f"{{data+shift}} {second} {{data+shift+edge}} {third})")
        wave = "0 0 {start} 0 {start+rise} V {high} V {high+fall} 0 {measured} 0 {measured+rise} V"
    lines.append(f"vclk {clock} 0 pwl({wave.replace('V', sim.number(vdd))})")
    return lines


def judge(bench, output, case, schedule, into):
    """Lines that set into to 1 when Q holds the value it must take at the push-out limit
    and at the end of the run, and to 0 otherwise."""
    middle = bench.thresholds[f"output_{'rise' if case.level else 'fall'}"] * bench.vdd
    side = "gt" if case.level else "lt"
    return [f"meas tran qcheck find v({output}) at=$&limit",
            f"meas tran qend find v({output}) at={sim.number(schedule.stop - schedule.step())}",
            f"let {into} = (qcheck {side} {sim.number(middle)}) and (qend {side} {sim.number(middle)})"]


def run_lines(schedule, shift):
    return [f"alterparam shift = {shift}", "reset",
            f"tran {sim.number(schedule.step())} {sim.number(schedule.stop)} 0 {sim.number(schedule.step())}"]


def point_lines(bench, constraint, case, schedule, number, where, shifts=None):
    """One point: the passing end sets the reference CLK to Q, the failing end must fail,
    and the bisection between them keeps the passing side. With shifts, the two runs of
    the second computation instead, which must pass and fail."""
    thresholds = bench.thresholds
    output, clock = constraint.output, constraint.clock
    out = "rise" if case.level else "fall"
    far = (thresholds[f"slew_lower_{out}"] if case.level else thresholds[f"slew_upper_{out}"]) * bench.vdd
    wrong = ">" if case.level else "<"
    edge_start = (schedule.measured + schedule.fall) if schedule.follows else schedule.measured
    lines = [f"* point {number}"]
    lines += [f"alterparam {key} = {sim.number(value)}" for key, value in schedule.params(0.0).items()
              if key != "load"]
    lines += run_lines(schedule, sim.number(schedule.passing))
    lines += [*sim.measure(f"start_{number}", f"find v({output}) at={sim.number(schedule.measured)}", where),
              f"if start_{number} {wrong} {sim.number(far)}",
              f'  echo "edrom stop: {where}: {output} starts at $&start_{number} V, not at the stored level"',
              "  quit 1",
              "end",
              *sim.measure(f"reference_{number}",
                           f"trig v({clock}) val={sim.number(thresholds['input_rise'] * bench.vdd)} "
                           f"td={sim.number(edge_start + schedule.follows * schedule.passing)} rise=1 "
                           f"targ v({output}) val={sim.number(thresholds[f'output_{out}'] * bench.vdd)} "
                           f"td={sim.number(edge_start + schedule.follows * schedule.passing)} {out}=1", where),
              f"let base = {sim.number(schedule.clock_at)} + {PUSH_OUT:g} * reference_{number}",
              f"let limit = base + {schedule.follows} * {sim.number(schedule.passing)}",
              *judge(bench, output, case, schedule, "passed"),
              "if passed = 0",
              f'  echo "edrom stop: {where}: the passing end of the window fails"',
              "  quit 1",
              "end",
              "destroy all"]
    if shifts is not None:
        results = []
        for label, shift in shifts:
            lines += run_lines(schedule, sim.number(shift))
            lines += [f"let limit = base + {schedule.follows} * {sim.number(shift)}",
                      *judge(bench, output, case, schedule, f"{label}_{number}"),
                      f"print {label}_{number}", "destroy all"]
            results.append(f"{label}_{number}")
        return lines, results

    lines += run_lines(schedule, sim.number(schedule.failing))
    lines += [f"let limit = base + {schedule.follows} * {sim.number(schedule.failing)}",
              *judge(bench, output, case, schedule, "passed"),
              "destroy all"]
    if case.kind == "min_pulse_width":
        # the shortest full-swing pulse passes, so the entry is the ramp time
        lines += ["if passed = 1",
                  f"  let value_{number} = {sim.number(schedule.failing)}",
                  f"  let limited_{number} = 1",
                  "else"]
    else:
        lines += ["if passed = 1",
                  f'  echo "edrom stop: {where}: the failing end of the window passes"',
                  "  quit 1",
                  "end",
                  "if 1"]
    lines += [f"  let good = {sim.number(schedule.passing)}",
              f"  let bad = {sim.number(schedule.failing)}",
              "  let steps = 0",
              f"  while (steps lt {STEPS}) and (abs(bad - good) gt {RESOLUTION:g})",
              "    let middle = (good + bad) / 2",
              "    alterparam shift = $&middle",
              "    reset",
              f"    tran {sim.number(schedule.step())} {sim.number(schedule.stop)} 0 {sim.number(schedule.step())}",
              f"    let limit = base + {schedule.follows} * middle",
              *["    " + line for line in judge(bench, output, case, schedule, "passed")],
              "    if passed = 1",
              "      let good = middle",
              "    else",
              "      let bad = middle",
              "    end",
              "    destroy all",
              "    let steps = steps + 1",
              "  end",
              f"  let value_{number} = good",
              f"  let limited_{number} = 0",
              "end",
              f"print value_{number}",
              f"print limited_{number}"]
    return lines, [f"value_{number}", f"limited_{number}"]


def deck(name, bench, constraint, case, points, load, shifts=None):
    """One deck for a side state of a constraint at points of (related slew, constrained
    slew) in seconds. Each point's bisection, or the two runs of its second computation
    when shifts gives them per point, runs in this one ngspice process."""
    if not points:
        raise sim.SimError(f"{name}: no points to simulate")
    values = sim.common(name, bench, {constraint.clock, constraint.output, *case.before})
    lines, results = [], []
    schedules = []
    for number, (clock_slew, data_slew) in enumerate(points):
        schedule = Schedule(bench, case, clock_slew, data_slew if data_slew is not None else clock_slew)
        schedules.append(schedule)
        where = f"{constraint.name} {TABLES[case.edge]} {case.name} point {number}"
        found, names = point_lines(bench, constraint, case, schedule, number, where,
                                   None if shifts is None else shifts[number])
        lines += found
        results += names
    # Vectors made before the first run live in the const plot, which destroy all keeps,
    # so every value that must outlive a run is made here.
    kept = ["base", "limit", "passed", "good", "bad", "steps", "middle", *results]
    lines = [f"let {name} = 0" for name in kept] + lines
    first = schedules[0].params(load)
    params = " ".join(f"{key}={sim.number(value)}" for key, value in
                      {**first, "start": sim.START, "shift": schedules[0].passing}.items())
    values.update(inputs="\n".join(sources(bench, case, constraint.clock)), output=constraint.output,
                  params=params, runs="\n".join(lines))
    text = sim.fill(sim.template("constraint"), values)
    transients = sum(3 if shifts is not None else 2 + STEPS for _ in points)
    found = sim.Deck(name, text, results, transients)
    found.schedules = schedules
    return found


def value_of(case, schedule, bench, shift):
    """The constraint from the passing shift of a bisection."""
    if case.kind == "setup_rising":
        return -shift
    if case.kind == "hold_rising":
        return shift
    return schedule.width(bench, case, shift)


def shift_of(case, schedule, bench, value):
    if case.kind == "setup_rising":
        return -value
    if case.kind == "hold_rising":
        return value
    return value - schedule.width(bench, case, 0.0)


def toward_violation(case, shift, value):
    """The shift moved toward violation for the second computation."""
    step = short_by(value)
    if case.kind == "setup_rising":
        return shift + step
    return shift - step


def transient_bound(constraints, points):
    """Runs of every bisection (both ends and STEPS) and of the second computation."""
    total = 0
    for constraint in constraints:
        count = len(points[constraint.name])
        total += len(constraint.cases) * count * (2 + STEPS) + len(constraint.cases) * 3
    return total


def slowest(values):
    """The largest constraint and its key; ties go to the first key."""
    best = arcs_module.slowest(values)
    return best, values[best]


def finite(value, where):
    if not math.isfinite(value):
        raise ArcError(f"{where}: constraint is {value}")
    return value


def scaled(point, time_scale):
    clock_slew, data_slew = point
    return clock_slew * time_scale, None if data_slew is None else data_slew * time_scale


def grids(kit_cell, found, path):
    return {constraint.name: kit_grid(kit_cell, constraint, path) for constraint in found}


def bisect(run, cell, bench, jobs, time_scale, load, tag):
    """Values of jobs [(constraint, case, point)] from one deck each, with the ramp-limited
    flag of each pulse width."""
    decks = [deck(f"{cell}_{constraint.name}_{case.edge}_{case.name}_{tag}{number}", bench, constraint, case,
                  [scaled(point, time_scale)], load)
             for number, (constraint, case, point) in enumerate(jobs)]
    results = run(decks)
    found_values = []
    for built_deck, (constraint, case, point), result in zip(decks, jobs, results):
        value = finite(value_of(case, built_deck.schedules[0], bench, result["value_0"]),
                       f"{cell} {constraint.name} {case.name}")
        found_values.append((value, bool(result["limited_0"])))
    return found_values


def second(run, cell, bench, constraint, case, point, value, time_scale, load):
    """The second computation: a run at the found time must pass and one moved toward
    violation must fail, by the same push-out."""
    clock_slew, data_slew = scaled(point, time_scale)
    probe = Schedule(bench, case, clock_slew, data_slew if data_slew is not None else clock_slew)
    found = shift_of(case, probe, bench, value)
    moved = toward_violation(case, found, value)
    if case.kind == "min_pulse_width" and moved < SHORTEST:
        raise ArcError(f"{cell}: {constraint.name} {TABLES[case.edge]} {case.name}: the pulse moved toward "
                       f"violation would be narrower than a full swing")
    checked = deck(f"{cell}_{constraint.name}_{case.edge}_{case.name}_second", bench, constraint, case,
                   [scaled(point, time_scale)], load, [[("found", found), ("short", moved)]])
    (result,) = run([checked])
    where = (f"{cell}: {constraint.name} {TABLES[case.edge]} {case.name} at {point[0]:g}"
             f"{'' if point[1] is None else f', {point[1]:g}'}")
    if result["found_0"] != 1:
        raise ArcError(f"{where}: Q does not take its value at the found {value * 1e12:.2f} ps")
    if result["short_0"] != 0:
        raise ArcError(f"{where}: Q still takes its value {short_by(value) * 1e12:.2f} ps toward violation "
                       f"of the found {value * 1e12:.2f} ps")
    return {"constraint": constraint.name, "table": TABLES[case.edge], "case": case.name, "point": list(point),
            "value": value, "moved": moved - found}


def characterise(run, cell, kit_cell, bench, path, time_scale, load, rows):
    """Tables of every constraint, the largest side state at each point, and the second
    computation of each table where it is largest."""
    found = cell_constraints(kit_cell)
    index = grids(kit_cell, found, path)
    jobs = [(constraint, case, point) for constraint in found for case in constraint.cases
            for point in points_of(*index[constraint.name])]
    values = bisect(run, cell, bench, jobs, time_scale, load, "grid")

    entries = []
    for constraint in found:
        index_1, index_2 = index[constraint.name]
        tables, limited, checks = {}, [], []
        for edge, table in TABLES.items():
            per_point = {}
            for (owner, case, point), (value, ramp) in zip(jobs, values):
                if owner is not constraint or case.edge != edge:
                    continue
                per_point.setdefault(point, {})[case.name] = (value, ramp, case)
                rows.append((constraint.name, case.name, table, point[0] * time_scale,
                             "" if point[1] is None else point[1] * time_scale, table, value))
            largest = {point: slowest({name: item[0] for name, item in cases.items()})
                       for point, cases in per_point.items()}
            points = points_of(index_1, index_2)
            tables[table] = rows_of(index_1, index_2, {point: item[1] for point, item in largest.items()})
            limited += [{"table": table, "point": list(point)} for point in points
                        if per_point[point][largest[point][0]][1]]

            # where the table is largest, or at the fastest clock slew where every pulse there is ramp-limited
            candidates = [point for point in points if not per_point[point][largest[point][0]][1]]
            if not candidates:
                raise ArcError(f"{cell}: {constraint.name} {table} is ramp-limited at every point, so it has no "
                               "second computation")
            point = max(candidates, key=lambda item: (largest[item][1], -points.index(item)))
            name, value = largest[point]
            case = per_point[point][name][2]
            checks.append(second(run, cell, bench, constraint, case, point, value, time_scale, load))
        entries.append({"name": constraint.name, "related": constraint.clock, "output": constraint.pin,
                        "sense": "", "timing_type": constraint.kind, "index_1": index_1, "index_2": index_2,
                        "tables": tables, "ramp_limited": limited, "second": checks, "misses": []})
    return entries


def count(kit_cell, path):
    found = cell_constraints(kit_cell)
    index = grids(kit_cell, found, path)
    return transient_bound(found, {name: points_of(*grid) for name, grid in index.items()})
