import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs as arcs_module
from . import kitlib, mapping, netlist, sim
from .characterise import GROUND, POWER

BOUND = 0.10
KINDS = (("max", "rise"), ("max", "fall"), ("min", "rise"), ("min", "fall"))
# every assignment of the other inputs is tried, so a design has at most this many
VECTORS = 1 << 16
# the run lasts this many times OpenSTA's arrival beyond the ramp, and at least MARGIN more
STRETCH = 4
MARGIN = 2e-9

PIN_LINE = re.compile(r"^\s*((?:-?\d+\.\d+\s+){2,3}-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
MARKER = re.compile(r"^edrom path (max|min) (rise|fall)$")
DECLARATION = re.compile(r"^(input|output|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)$", re.S)
INSTANCE = re.compile(r"^(\S+)\s+(\S+)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
NET = re.compile(r"^[A-Za-z_][\w$]*(\[\d+\])?$")
CONSTANT = re.compile(r"^1'[bh]([01])$")


class PathError(Exception):
    pass


@dataclass
class Stage:
    pin: str
    cell: str
    edge: str
    cap: float
    slew: float
    delay: float
    time: float

    @property
    def instance(self):
        return self.pin.split("/")[0] if "/" in self.pin else ""


@dataclass
class TimedPath:
    kind: str
    edge: str
    startpoint: str
    endpoint: str
    stages: list = field(default_factory=list)
    rank: int = 1

    @property
    def name(self):
        return f"{self.kind}_{self.edge}"

    @property
    def label(self):
        """Start, instances and end, which tell apart two paths between the same ports."""
        return ", ".join([self.startpoint, *(instance for instance, _, _, _ in self.arcs()), self.endpoint])

    @property
    def arrival(self):
        return self.stages[-1].time

    def arcs(self):
        """(instance, cell, input pin, output pin) of each cell on the path."""
        found = []
        for before, after in zip(self.stages, self.stages[1:]):
            if before.instance and before.instance == after.instance:
                found.append((before.instance, before.cell, before.pin.split("/")[1], after.pin.split("/")[1]))
        return found


@dataclass
class Design:
    top: str
    inputs: list
    outputs: list
    instances: dict


# OpenSTA report

def parse_report(text, where):
    """The paths of the report, each kind in the order of KINDS and its paths in OpenSTA's
    order, worst first."""
    paths = []
    current = section = None
    kinds = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        marker = MARKER.match(stripped)
        if marker:
            section = marker.groups()
            kinds.append(section)
            current = None
            continue
        if section is None:
            continue
        if stripped.startswith("Startpoint:"):
            rank = sum(1 for path in paths if (path.kind, path.edge) == section) + 1
            current = TimedPath(*section, stripped.split()[1], "", rank=rank)
            paths.append(current)
        elif current is None:
            continue
        elif stripped.startswith("Endpoint:"):
            current.endpoint = stripped.split()[1]
        elif stripped.startswith("Path Type:") and stripped.split()[-1] != current.kind:
            raise PathError(f"{where}:{number}: a {current.kind} path reported as {stripped}")
        elif "data arrival time" in stripped and current.stages:
            current = None
        else:
            match = PIN_LINE.match(line)
            if not match:
                continue
            values = [float(word) for word in match.group(1).split()]
            cap = values.pop(0) if len(values) == 4 else None
            slew, delay, time = values
            current.stages.append(Stage(match.group(3), match.group(4), "rise" if match.group(2) == "^" else "fall",
                                        cap, slew, delay, time))
    if kinds != list(KINDS):
        raise PathError(f"{where}: the report holds the paths {kinds}, not {list(KINDS)}")
    for kind, edge in KINDS:
        if not any((path.kind, path.edge) == (kind, edge) for path in paths):
            raise PathError(f"{where}: the report holds no {kind} {edge} path")
    for path in paths:
        title = f"{path.kind} {path.edge} path {path.rank}"
        if not path.startpoint or not path.endpoint or len(path.stages) < 2:
            raise PathError(f"{where}: the {title} is incomplete")
        if path.stages[0].pin != path.startpoint or path.stages[-1].pin != path.endpoint:
            raise PathError(f"{where}: the {title} runs from {path.stages[0].pin} to "
                            f"{path.stages[-1].pin}, not from {path.startpoint} to {path.endpoint}")
        if path.stages[0].edge != path.edge:
            raise PathError(f"{where}: the {title} starts with a {path.stages[0].edge}")
    return paths


def report_paths(liberty, mapped, top, folder, count):
    values = {"liberty": liberty, "mapped": mapped, "top": top, "period": mapping.PERIOD, "slew": mapping.SLEW,
              "load": mapping.LOAD, "count": count}
    text = mapping.run("sta", ["-no_init", "-no_splash", "-exit",
                               mapping.script("timed_paths.tcl", folder, values).name], folder / "timed_paths.log")
    messages = [line.strip() for line in text.splitlines() if mapping.MESSAGE.match(line)]
    if messages:
        raise PathError(f"{folder / 'timed_paths.log'}: OpenSTA says: {' | '.join(messages[:3])}")
    return parse_report(text, folder / "timed_paths.log")


# mapped netlist

def bits(name, high, low):
    if high is None:
        return [name]
    high, low = int(high), int(low)
    step = 1 if high >= low else -1
    return [f"{name}[{index}]" for index in range(low, high + step, step)]


def read_verilog(path, top):
    """Ports and instances of a flat structural module as Yosys writes it."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: no mapped netlist")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    match = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise PathError(f"{path}: no module {top}")
    design = Design(top, [], [], {})
    for statement in (part.strip() for part in match.group(2).split(";")):
        if not statement:
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, high, low, names = declaration.groups()
            for name in (word.strip() for word in names.split(",")):
                if kind == "input":
                    design.inputs += bits(name, high, low)
                elif kind == "output":
                    design.outputs += bits(name, high, low)
            continue
        instance = INSTANCE.match(statement)
        if not instance or statement.startswith("assign"):
            raise PathError(f"{path}: cannot read '{' '.join(statement.split())[:80]}'")
        cell, name, body = instance.groups()
        pins = {}
        for pin, net in CONNECTION.findall(body):
            constant = CONSTANT.match(net)
            if not (NET.match(net) or constant):
                raise PathError(f"{path}: instance {name} connects {pin} to '{net}'")
            pins[pin] = f"const{constant.group(1)}" if constant else net
        if not pins:
            raise PathError(f"{path}: instance {name} has no connections")
        design.instances[name] = (cell, pins)
    if not design.inputs or not design.outputs or not design.instances:
        raise PathError(f"{path}: module {top} has no inputs, outputs or instances")
    return design


# logic

def functions_of(liberty, cells):
    """The output functions and the input pins of each cell."""
    found = {}
    for cell in cells:
        kit_cell = kitlib.cell(liberty, cell)
        outputs = {pin.name: arcs_module.Function(pin.function, f"{cell} pin {pin.name} function")
                   for pin in kit_cell.pins.values() if pin.direction == "output"}
        if not outputs or any(pin.clock or pin.three_state for pin in kit_cell.pins.values()) \
                or kit_cell.state:
            raise PathError(f"{cell}: the path check evaluates combinational cells only")
        found[cell] = (outputs, kit_cell.inputs())
    return found


def evaluate(design, functions, values):
    """Every net's value for the values of the inputs."""
    nets = {"const0": 0, "const1": 1, **values}
    waiting = dict(design.instances)
    while waiting:
        ready = [name for name, (cell, pins) in waiting.items()
                 if all(pins[pin] in nets for pin in functions[cell][1] if pin in pins)]
        if not ready:
            raise PathError(f"{design.top}: instances {', '.join(sorted(waiting)[:5])} form a loop or have "
                            "undriven inputs")
        for name in ready:
            cell, pins = waiting.pop(name)
            inputs = {pin: nets[pins[pin]] for pin in functions[cell][1] if pin in pins}
            for pin, function in functions[cell][0].items():
                if pin in pins:
                    nets[pins[pin]] = function(inputs)
    return nets


def net_of(design, pin):
    if "/" not in pin:
        return pin
    instance, name = pin.split("/")
    if instance not in design.instances or name not in design.instances[instance][1]:
        raise PathError(f"{design.top}: the path pin {pin} is not in the mapped netlist")
    return design.instances[instance][1][name]


def sensitise(design, functions, path):
    """The first assignment of the other inputs, counting up, under which the start's edge
    moves every pin of the path in its reported direction while every other input of
    each cell on the path stays still; None if there is none."""
    others = [name for name in design.inputs if name != path.startpoint]
    if 2 ** len(others) > VECTORS:
        raise PathError(f"{design.top}: {2 ** len(others)} assignments of {len(others)} inputs are more than "
                        f"{VECTORS}")
    start = 0 if path.edge == "rise" else 1
    for vector in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, vector))
        before = evaluate(design, functions, {**values, path.startpoint: start})
        after = evaluate(design, functions, {**values, path.startpoint: 1 - start})
        moves = all((before[net_of(design, stage.pin)], after[net_of(design, stage.pin)])
                    == ((0, 1) if stage.edge == "rise" else (1, 0)) for stage in path.stages)
        still = all(before[net] == after[net] for instance, cell, pin, _ in path.arcs()
                    for name, net in design.instances[instance][1].items()
                    if name != pin and name in functions[cell][1])
        if moves and still:
            return values, before
    return None


# deck

def node(net):
    return "n_" + re.sub(r"[^\w]", "_", net)


def pin_capacitance(liberty, cell, pin, edge):
    """The capacitance that OpenSTA gives an input pin on a net with this edge, and the
    attribute it comes from."""
    root = kitlib.library(liberty, (cell,))
    for group in root.find("cell"):
        if not (group.args and group.args[0] == cell):
            continue
        for pin_group in group.find("pin"):
            if not (pin_group.args and pin_group.args[0] == pin):
                continue
            found = {name: kitlib.attribute(pin_group, name, liberty, float)
                     for name in ("rise_capacitance", "fall_capacitance", "capacitance") if name in pin_group.attrs}
            for name, value in found.items():
                if value < 0:
                    raise PathError(f"{liberty}:{pin_group.attrs[name][1]}: {name} of {cell} pin {pin} is negative")
            edges = [name for name in ("rise_capacitance", "fall_capacitance") if name in found]
            if len(edges) == 1:
                raise PathError(f"{liberty}:{pin_group.line}: pin {pin} of {cell} has {edges[0]} without the "
                                "other edge's")
            name = f"{edge}_capacitance" if edges else "capacitance"
            if name not in found:
                raise PathError(f"{liberty}:{pin_group.line}: pin {pin} of {cell} has no capacitance")
            return found[name], name
    raise PathError(f"{liberty}: no pin {pin} of {cell}")


def loads(design, functions, path, liberty, scale):
    """What each net of the path drives besides the path's next pin: every other fan-out
    pin at its capacitance for the net's edge, and an output port at the set_load value."""
    outputs = {f"{instance}/{output}" for instance, _, _, output in path.arcs()}
    found = []
    for index, stage in enumerate(path.stages[:-1]):
        if index and stage.pin not in outputs:
            continue
        net = net_of(design, stage.pin)
        following = path.stages[index + 1].pin
        for instance, (cell, pins) in design.instances.items():
            for pin, other in pins.items():
                if other == net and pin in functions[cell][1] and f"{instance}/{pin}" != following:
                    value, name = pin_capacitance(liberty, cell, pin, stage.edge)
                    found.append((net, f"{instance}/{pin}", value * scale,
                                  f"not on the path, its {name} in the written library on a {stage.edge}"))
        if net in design.outputs:
            found.append((net, net, mapping.LOAD * scale, "output port, the load of set_load"))
    return found


def supplies_of(kit_cell, liberty):
    found = {}
    for pg in kit_cell.pg_pins:
        kind = pg.attrs.get("pg_type", "")
        if kind in POWER:
            found[pg.name] = "vpower"
        elif kind in GROUND:
            found[pg.name] = "0"
        else:
            raise PathError(f"{liberty}:{pg.line}: pg_pin {pg.name} of {kit_cell.name} has pg_type {kind!r}")
    return found


def path_deck(name, path, design, functions, liberty, build, corner, models, before):
    header = kitlib.header(liberty)
    time_scale = header.units["time"].scale
    cap_scale = header.units["capacitance"].scale
    thresholds = header.thresholds
    vdd = corner.vdd

    # cells on the path as their extracted netlists
    includes, instances, held = [], [], {}
    for instance, cell, pin, output in path.arcs():
        extracted = Path(build) / "extracted" / f"{cell}.spice"
        if not extracted.is_file():
            raise PathError(f"{extracted}: no extracted netlist of {cell}, run edrom extract first")
        line = f'.include "{extracted.resolve()}"'
        if line not in includes:
            includes.append(line)
        kit_cell = kitlib.cell(liberty, cell)
        supplies = supplies_of(kit_cell, liberty)
        pins = design.instances[instance][1]
        ports = []
        for port in netlist.read(extracted, cell).ports:
            if port in supplies:
                ports.append(supplies[port])
            elif port == pin or port == output:
                ports.append(node(pins[port]))
            elif port in pins and kit_cell.pins[port].direction == "input":
                ports.append(node(pins[port]))
                held[pins[port]] = before[pins[port]]
            else:
                ports.append(f"open_{instance}_{port}")
        instances.append(f"x{instance} {' '.join(ports)} {cell}")

    # side inputs and the start's ramp
    sources = [f"vheld{number} {node(net)} 0 {sim.number(vdd * level)}"
               for number, (net, level) in enumerate(sorted(held.items()))]
    edge = path.edge
    slew = path.stages[0].slew * time_scale
    duration = slew * header.slew_derate / header.slew_fraction(edge)
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    ramp = (f"0 {sim.number(start)} {sim.number(sim.START)} {sim.number(start)} "
            f"{sim.number(sim.START + duration)} {sim.number(end)}")
    extra = [f"cload{number} {node(net)} 0 {sim.number(value)}"
             for number, (net, _, value, _) in enumerate(loads(design, functions, path, liberty, cap_scale))]

    # crossings of every pin of the path
    measures, results = [], []
    for number, stage in enumerate(path.stages):
        where = node(net_of(design, stage.pin))
        for label, fraction in (("in", thresholds[f"input_{stage.edge}"]),
                                ("out", thresholds[f"output_{stage.edge}"]), ("low", 0.1), ("high", 0.9)):
            result = f"{label}_{number}"
            # a trig at time 0 keeps meas from printing the bare result line that print gives
            measures += sim.measure(result, f"trig at=0 targ v({where}) val={sim.number(vdd * fraction)} "
                                            f"{stage.edge}=1", f"{name} {stage.pin} {label}")
            results.append(result)
    stop = sim.START + duration + STRETCH * path.arrival * time_scale + MARGIN
    library = f'.lib "{models}" {corner.process}' if models else "* no device models"
    text = sim.fill(sim.template("path"), {
        "name": name, "library": library, "includes": "\n".join(includes), "temp": f"{corner.temp:g}",
        "options": sim.OPTIONS, "supplies": f"vpower vpower 0 {sim.number(vdd)}", "held": "\n".join(sources),
        "start": node(path.startpoint), "ramp": ramp, "instances": "\n".join(instances), "loads": "\n".join(extra),
        "step": sim.number(duration / sim.STEPS_PER_RAMP), "stop": sim.number(stop),
        "measures": "\n".join(measures)})
    return sim.Deck(name, text, results, 1)


# comparison

@dataclass
class Result:
    path: TimedPath
    vector: dict = None
    spice: float = None
    error: float = None
    stages: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    levels: dict = None

    @property
    def false(self):
        return self.vector is None


def stage_rows(path, measured, time_scale, thresholds, derate):
    """Each cell's delay in OpenSTA and in ngspice, with its output's 10 to 90% time and
    that of a ramp of OpenSTA's slew."""
    rows = []
    pins = [stage.pin for stage in path.stages]
    for instance, cell, pin, output in path.arcs():
        into = pins.index(f"{instance}/{pin}")
        out = pins.index(f"{instance}/{output}")
        stage = path.stages[out]
        spice = measured[f"out_{out}"] - measured[f"in_{into}"]
        low, high = measured[f"low_{out}"], measured[f"high_{out}"]
        ten_ninety = abs(high - low)
        ramp = stage.slew * time_scale * derate * 0.8 / (thresholds[f"slew_upper_{stage.edge}"]
                                                         - thresholds[f"slew_lower_{stage.edge}"])
        table = stage.delay * time_scale
        rows.append({"instance": instance, "cell": cell, "arc": f"{pin} to {output}", "edge": stage.edge,
                     "sta": table, "spice": spice, "error": (table - spice) / spice if spice else float("inf"),
                     "ten_ninety": ten_ninety, "ramp_ten_ninety": ramp})
    return rows


def choose(design, functions, paths, count):
    """The paths tried of each kind, in OpenSTA's order up to count: every false one and
    the first true one, which is compared."""
    results = []
    for kind, edge in KINDS:
        for path in [path for path in paths if (path.kind, path.edge) == (kind, edge)][:count]:
            result = Result(path)
            results.append(result)
            found = sensitise(design, functions, path)
            if found is not None:
                result.vector, result.levels = found
                break
    return results


def check(results, count):
    """Every compared path within the bound, and a compared path of each kind."""
    failed = [f"{result.path.kind} {result.path.edge} path {result.path.label}: "
              f"OpenSTA {result.path.arrival:.4g} ns against ngspice {result.spice * 1e9:.4g} ns, "
              f"{result.error:+.1%}"
              for result in results if not result.false and abs(result.error) > BOUND]
    for kind, edge in KINDS:
        tried = [result for result in results if (result.path.kind, result.path.edge) == (kind, edge)]
        if all(result.false for result in tried):
            failed.append(f"every {kind} {edge} path tried is false ({len(tried)} tried, up to {count} per kind), "
                          f"so no {kind} {edge} path is compared")
    if failed:
        raise PathError("timed paths: " + "; ".join(failed))


def time_paths(liberty, folder, top, build, corner, models, count, workers=1):
    try:
        return compare_paths(liberty, folder, top, build, corner, models, count, workers)
    except (kitlib.KitError, netlist.NetlistError, arcs_module.ArcError, mapping.MapError, sim.SimError) as error:
        raise PathError(f"timed paths: {error}") from None


def compare_paths(liberty, folder, top, build, corner, models, count, workers):
    liberty, folder = Path(liberty).resolve(), Path(folder).resolve()
    mapping.succeeded(folder, top)
    design = read_verilog(folder / "mapped.v", top)
    functions = functions_of(liberty, sorted({cell for cell, _ in design.instances.values()}))
    header = kitlib.header(liberty)
    time_scale = header.units["time"].scale
    paths = report_paths(liberty, folder / "mapped.v", top, folder, count)

    results = choose(design, functions, paths, count)
    decks = []
    for result in results:
        if result.false:
            continue
        path = result.path
        result.loads = loads(design, functions, path, liberty, header.units["capacitance"].scale)
        decks.append((result, path_deck(f"{top}_{path.name}", path, design, functions, liberty, build, corner,
                                        models, result.levels)))
    try:
        outputs = sim.run_all([deck for _, deck in decks], workers, folder / "run")
    except sim.SimError as error:
        raise PathError(f"timed paths: {error}") from None
    for (result, deck), measured in zip(decks, outputs):
        last = len(result.path.stages) - 1
        result.spice = measured[f"out_{last}"] - measured["in_0"]
        if not result.spice > 0:
            raise PathError(f"{deck.name}: the path delay in ngspice is {result.spice:.4g} s")
        result.error = (result.path.arrival * time_scale - result.spice) / result.spice
        result.stages = stage_rows(result.path, measured, time_scale, header.thresholds, header.slew_derate)
    return results


def report(results, run, count):
    lines = ["# Timed paths", "", f"Run: {run}.", "",
             f"Up to {count} paths of each kind are tried in OpenSTA's order, worst first, and the first one that "
             "a vector sensitises is compared.", "",
             "| path | rank | start, instances, end | cells | OpenSTA (ns) | ngspice (ns) | error |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        path = result.path
        cells = " ".join(cell.split("__")[-1] for _, cell, _, _ in path.arcs())
        if result.false:
            lines.append(f"| {path.kind} {path.edge} | {path.rank} | {path.label} | {cells} | "
                         f"{path.arrival:.4f} | false, no vector sensitises it | |")
        else:
            lines.append(f"| {path.kind} {path.edge} | {path.rank} | {path.label} | {cells} | "
                         f"{path.arrival:.4f} | {result.spice * 1e9:.4f} | {result.error:+.2%} |")
    lines += ["", f"The bound is {BOUND:.0%} of ngspice's path delay, from the start at its input threshold to the "
                  "end at its output threshold.", ""]
    for result in results:
        if result.false:
            continue
        lines += [f"## {result.path.kind} {result.path.edge}", "",
                  f"Path {result.path.rank} of its kind: {result.path.label}.", "",
                  "Side inputs: " + (", ".join(f"{name}={value}" for name, value in result.vector.items())
                                     or "none") + ".", "",
                  "| instance | cell | arc | output | OpenSTA (ps) | ngspice (ps) | error | 10 to 90% (ps) | "
                  "ramp 10 to 90% (ps) |", "|---|---|---|---|---|---|---|---|---|"]
        for row in result.stages:
            lines.append(f"| {row['instance']} | {row['cell'].split('__')[-1]} | {row['arc']} | {row['edge']} | "
                         f"{row['sta'] * 1e12:.2f} | {row['spice'] * 1e12:.2f} | {row['error']:+.2%} | "
                         f"{row['ten_ninety'] * 1e12:.2f} | {row['ramp_ten_ninety'] * 1e12:.2f} |")
        if result.loads:
            lines += ["", "Loads besides the next cell of the path: " + "; ".join(
                f"{pin} {value * 1e15:.3f} fF ({reason})" for _, pin, value, reason in result.loads) + "."]
        lines.append("")
    return "\n".join(lines) + "\n"
