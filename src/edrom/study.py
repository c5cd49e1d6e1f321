import csv
import statistics
import time
import dataclasses
from dataclasses import dataclass
from pathlib import Path

from . import arcs as arcs_module
from . import characterise, compare, extract, kitlib, netlist, sim
from .characterise import QUANTITIES
from .config import ConfigError

NETLISTS = ("kit", "plain", "c_only", "supplies_shorted", "full")
ALTERNATIVES = ("nrd_zero", "coupling_once")
VARIANT = "variant_"
TABLE = "table"
STEPS = (
    ("kit netlist against the kit's table", TABLE, "kit"),
    ("plain layout netlist against the kit netlist", "kit", "plain"),
    ("extracted capacitance", "plain", "c_only"),
    ("resistance of signal nets", "c_only", "supplies_shorted"),
    ("resistance of the supply nets", "supplies_shorted", "full"),
    ("full RC against the kit's table", TABLE, "full"),
    ("alternative: source and drain resistance of the extraction alone (nrd = nrs = 0)", "full", "nrd_zero"),
    ("alternative: capacitance to the substrate from the .ext file, coupling counted once", "full",
     "coupling_once"),
)
GROUPS = {
    "all": QUANTITIES,
    "delay": ("cell_rise", "cell_fall"),
    "slew": ("rise_transition", "fall_transition"),
    "rise": ("cell_rise", "rise_transition"),
    "fall": ("cell_fall", "fall_transition"),
}


class StudyError(Exception):
    pass


@dataclass
class Study:
    cell: str
    corner: str
    header: object
    plans: list
    kit: dict
    netlists: dict
    benches: dict

    @property
    def kinds(self):
        return list(self.netlists)

    @property
    def per_netlist(self):
        return sum(2 * len(points) * len(arc.states) for arc, points in self.plans)

    @property
    def transients(self):
        return len(self.netlists) * self.per_netlist


@dataclass
class Result:
    cell: str
    arcs: int
    entries: int
    medians: dict
    values: dict
    rows: list
    transients: int
    ran: int
    cached: int
    seconds: float


# netlists

def kit_subckt(source, cell, path):
    """Copy the cell's subckt out of the kit's netlist line for line."""
    source = Path(source)
    lines = source.read_text().splitlines()
    start = next((number for number, line in enumerate(lines)
                  if [word.lower() for word in line.split()[:1]] == [".subckt"] and line.split()[1:2] == [cell]),
                 None)
    if start is None:
        raise StudyError(f"{source}: no .subckt {cell}")
    end = next((number for number in range(start + 1, len(lines))
                if [word.lower() for word in lines[number].split()[:1]] == [".ends"]), None)
    if end is None:
        raise StudyError(f"{source}: .subckt {cell} on line {start + 1} has no .ends")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell} as the kit's netlist gives it\n" + "\n".join(lines[start:end + 1]) + "\n")


def short(found, chosen):
    """found with the resistors in chosen shorted. The ends of each become one node, which
    keeps the name of a port on it; resistors and capacitors left on one node are dropped."""
    ports = set(found.ports)
    names = {}
    for members in netlist.connected(found.nodes(), ((item.a, item.b) for item in chosen)):
        held = [node for node in members if node in ports]
        if len(held) > 1:
            raise StudyError(f"{found.source}: shorting its resistors joins the ports {', '.join(held)}")
        for node in members:
            names[node] = held[0] if held else members[0]

    shorted = netlist.Netlist(found.name, list(found.ports), source=found.source)
    shorted.devices = [netlist.Device(device.name, [names[node] for node in device.nodes], device.model,
                                      device.params) for device in found.devices]
    gone = {id(item) for item in chosen}
    for item in found.resistors:
        a, b = names[item.a], names[item.b]
        if id(item) not in gone and a != b:
            shorted.resistors.append(netlist.Resistor(item.name, a, b, item.value))
    for item in found.capacitors:
        a, b = names[item.a], names[item.b]
        if a != b:
            shorted.capacitors.append(netlist.Capacitor(item.name, a, b, item.value))
    return shorted


def supply_resistors(found, supplies):
    """Resistors whose ends are both named for a supply net."""
    chosen = []
    for item in found.resistors:
        ends = {netlist.NODE_SUFFIX.sub("", item.a), netlist.NODE_SUFFIX.sub("", item.b)}
        if ends & set(supplies):
            if len(ends) > 1:
                raise StudyError(f"{found.source}: resistor {item.name} joins {item.a} and {item.b}")
            chosen.append(item)
    return chosen


def with_devices(found, change):
    """found with change applied to the parameters of every device."""
    return dataclasses.replace(found, devices=[dataclasses.replace(device, params=change(device.params))
                                               for device in found.devices])


def derive(cell, kit_spice, supplies, build_dir):
    """The netlists of a cell and its two alternatives, writing all but the plain and full ones."""
    build_dir = Path(build_dir)
    plain = build_dir / "extracted" / f"{cell}.plain.spice"
    full = build_dir / "extracted" / f"{cell}.spice"
    ext = build_dir / "run" / "extract" / cell / "ext" / f"{cell}.ext"
    for path in (Path(kit_spice), plain, full, ext):
        if not path.is_file():
            raise StudyError(f"{path}: no such {'.ext file' if path == ext else 'netlist'}")
    folder = build_dir / "study" / "netlists"
    paths = {"kit": folder / f"{cell}.kit.spice", "plain": plain, "c_only": folder / f"{cell}.c_only.spice",
             "supplies_shorted": folder / f"{cell}.supplies_shorted.spice", "full": full}
    kit_subckt(kit_spice, cell, paths["kit"])

    try:
        extracted = netlist.read(full, cell, negative=False)
    except netlist.NetlistError as error:
        raise StudyError(str(error)) from None
    chosen = supply_resistors(extracted, supplies)
    # with every extracted resistor shorted, the device model holds the source and drain
    # resistance again, so that this netlist differs from the plain one by capacitance alone
    c_only = with_devices(short(extracted, extracted.resistors), extract.model_resistance_on)
    netlist.write(c_only, paths["c_only"],
                  f"{cell}: {full.name} with all {len(extracted.resistors)} resistors shorted")
    netlist.write(short(extracted, chosen), paths["supplies_shorted"],
                  f"{cell}: {full.name} with the {len(chosen)} resistors of {', '.join(supplies)} shorted")

    paths["nrd_zero"] = folder / f"{cell}.nrd_zero.spice"
    netlist.write(with_devices(extracted, extract.model_resistance_off), paths["nrd_zero"],
                  f"{cell}: {full.name} with nrd=0 nrs=0 on every device")
    paths["coupling_once"] = folder / f"{cell}.coupling_once.spice"
    try:
        once, _, _, _ = extract.count_once(extracted, extract.read_ext(ext))
    except extract.ExtractError as error:
        raise StudyError(str(error)) from None
    netlist.write(once, paths["coupling_once"], f"{cell}: {full.name} with its capacitance to the substrate "
                                                f"from {ext.name}")
    return paths, {"c_only": len(extracted.resistors), "supplies_shorted": len(chosen)}


# kit tables

def grid_points(index_1, index_2):
    # a grid of two by two has its centre on a corner, and the fifth point is then off the grid
    return [(x, y) for x, y in compare.arc_points(index_1, index_2)[:5] if x in index_1 and y in index_2]


def kit_timing(kit_cell, arc):
    return next(timing for timing in kit_cell.pins[arc.output].timing
                if (timing.related_pin, timing.timing_type, timing.timing_sense)
                == (arc.related, arc.timing_type, arc.sense))


def kit_values(kit_cell, plans, path, time_scale):
    """The kit's table value in seconds at every arc, point and quantity."""
    found = {}
    for arc, points in plans:
        tables = kit_timing(kit_cell, arc).tables
        for quantity in QUANTITIES:
            table = tables[quantity]
            for point in points:
                value = table.values[table.index_1.index(point[0])][table.index_2.index(point[1])]

                # NLDM delays can be negative at a slow input and a light load, so a step is a share
                # of the magnitude and keeps its sign, and only a zero is refused
                if value == 0:
                    raise StudyError(f"{kit_cell.name} {arc.name}: {quantity} of the kit is {value:g} at slew "
                                     f"{point[0]:g}, load {point[1]:g} ({path}:{table.line})")
                found[(arc.name, point, quantity)] = value * time_scale
    return found


def corner_of(config, name):
    try:
        return config.corner(name)
    except ConfigError as error:
        raise StudyError(str(error)) from None


def setup(config, corner_name, cell, netlists):
    corner = corner_of(config, corner_name)
    try:
        header = kitlib.header(corner.liberty)
        kit_cell = kitlib.cell(corner.liberty, cell, values=True)
        if characterise.three_state_outputs(kit_cell):
            raise StudyError(f"{cell}: the kit offset study runs combinational arcs only, and the cell has "
                             f"three-state outputs")
        plans = [(arc, grid_points(index_1, index_2))
                 for arc, _, index_1, index_2 in compare.plans_of(kit_cell, arcs_module.cell_arcs(kit_cell), corner)]
        kit = kit_values(kit_cell, plans, corner.liberty, header.units["time"].scale)

        missing = [kind for kind in NETLISTS if kind not in netlists]
        if missing:
            raise StudyError(f"{cell}: no {', '.join(missing)} netlist")
        benches = {}
        for kind in NETLISTS:
            path = Path(netlists[kind])
            if not path.is_file():
                raise StudyError(f"{path}: no such netlist")
            benches[kind] = characterise.make_bench(config, corner, kit_cell, header, path)
    except (kitlib.KitError, arcs_module.ArcError, characterise.CharError) as error:
        raise StudyError(f"{cell}: {error}") from None

    kinds = list(NETLISTS) + [kind for kind in netlists if kind in ALTERNATIVES or kind.startswith(VARIANT)]
    for kind in kinds[len(NETLISTS):]:
        path = Path(netlists[kind])
        if not path.is_file():
            raise StudyError(f"{path}: no such netlist")
        try:
            benches[kind] = characterise.make_bench(config, corner, kit_cell, header, path)
        except characterise.CharError as error:
            raise StudyError(f"{cell}: {error}") from None
    for kind in kinds[1:]:
        if benches[kind].ports != benches["kit"].ports:
            raise StudyError(f"{netlists[kind]}: ports {' '.join(benches[kind].ports)} differ from "
                             f"{' '.join(benches['kit'].ports)} of {netlists['kit']}")
    return Study(cell, corner_name, header, plans, kit, {kind: Path(netlists[kind]) for kind in kinds},
                 benches)


def prepare(config, corner_name, cell, build_dir, kit_spice=None, variants=None):
    corner = corner_of(config, corner_name)
    try:
        kit_cell = kitlib.cell(corner.liberty, cell, values=True)
    except kitlib.KitError as error:
        raise StudyError(f"{cell}: {error}") from None
    supplies = [pg.name for pg in kit_cell.pg_pins]
    paths, shorted = derive(cell, kit_spice or config.kit.spice, supplies, build_dir)
    for name, folder in (variants or {}).items():
        paths[VARIANT + name] = Path(folder) / "extracted" / f"{cell}.spice"
    return setup(config, corner_name, cell, paths), shorted


# runs

def slowest_state(values):
    """The slowest side state and its value, from {state: seconds}."""
    try:
        state = arcs_module.slowest(values)
    except arcs_module.ArcError as error:
        raise StudyError(str(error)) from None
    return state, values[state]


def measure(study, workers, root, cache):
    """Values and slowest states of every netlist at every arc, point and quantity."""
    time_scale = study.header.units["time"].scale
    cap_scale = study.header.units["capacitance"].scale
    jobs = [(arc, state, points) for arc, points in study.plans for state in arc.states]
    values, states = {}, {}
    ran = cached = 0
    for kind in study.kinds:
        try:
            decks = [sim.tran_deck(f"{study.cell}_{arc.name}_{arcs_module.state_name(state)}_study",
                                   study.benches[kind], arc.related, arc.output, dict(state), arc.sense,
                                   [(x * time_scale, y * cap_scale) for x, y in points])
                     for arc, state, points in jobs]
            outputs, hits, count = compare.run_cached(decks, study.netlists[kind], cache, workers,
                                                      Path(root) / kind)
        except (sim.SimError, compare.CompareError) as error:
            raise StudyError(f"{study.cell} {kind} netlist: {error}") from None
        cached += hits
        ran += count

        per_state = {}
        for (arc, state, points), output in zip(jobs, outputs):
            for number, point in enumerate(points):
                for quantity in QUANTITIES:
                    value = output[f"{quantity}_{number}"]
                    if quantity in ("rise_transition", "fall_transition"):
                        value /= study.header.slew_derate
                    per_state.setdefault((arc.name, point, quantity), {})[arcs_module.state_name(state)] = value
        values[kind], states[kind] = {}, {}
        for key, found in per_state.items():
            states[kind][key], values[kind][key] = slowest_state(found)
    return values, states, ran, cached


def changes(kit, values):
    """Signed change of every step at every entry, in percent of the kit's value, positive
    where the later netlist is slower."""
    columns = {TABLE: kit, **values}
    steps = list(STEPS) + [(f"alternative: extraction {kind.removeprefix(VARIANT)}", "full", kind)
                           for kind in values if kind.startswith(VARIANT)]
    return {step: {key: (columns[after][key] - columns[before][key]) / abs(kit[key]) * 100 for key in kit}
            for step, before, after in steps if before in columns and after in columns}


def medians(kit, values):
    found = {}
    for step, entries in changes(kit, values).items():
        found[step] = {}
        for group, quantities in GROUPS.items():
            chosen = [change for (_, _, quantity), change in entries.items() if quantity in quantities]
            if not chosen:
                raise StudyError(f"no entries of {group} for the step {step}")
            found[step][group] = statistics.median(chosen)
    return found


def run(study, workers, root, cache):
    started = time.monotonic()
    values, states, ran, cached = measure(study, workers, root, cache)
    time_scale = study.header.units["time"].scale
    cap_scale = study.header.units["capacitance"].scale
    rows = [(study.cell, kind, arc, states[kind][(arc, point, quantity)], point[0] * time_scale,
             point[1] * cap_scale, quantity, values[kind][(arc, point, quantity)], kit)
            for kind in study.kinds for (arc, point, quantity), kit in study.kit.items()]
    return Result(study.cell, len(study.plans), len(study.kit), medians(study.kit, values), values, rows,
                  study.transients, ran, cached, time.monotonic() - started)


# output

def write_csv(results, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "netlist", "arc", "slowest_state", "slew_s", "load_f", "quantity", "value_s",
                         "kit_s"])
        for result in results:
            for cell, kind, arc, state, slew, load, quantity, value, kit in result.rows:
                writer.writerow([cell, kind, arc, state, f"{slew:.6e}", f"{load:.6e}", quantity, f"{value:.6e}",
                                 f"{kit:.6e}"])


def report(results, corner, run_line):
    lines = [f"# Kit offset at {corner}", "", f"{run_line}.", "",
             "Each entry is the median signed change of a step in percent of the kit's table value, over the "
             "grid corners and the centre of every arc, both input edges and the quantities of the column. "
             "A netlist's value at a point is that of its slowest side state, as in the Liberty table. "
             "The medians of the steps need not add up to the median of the whole.", ""]
    for result in results:
        lines += [f"## {result.cell}", "",
                  f"{result.entries} entries a step over {result.arcs} {'arc' if result.arcs == 1 else 'arcs'}. "
                  f"Of its {result.transients} transients {result.ran} were run and the rest came from "
                  f"{result.cached} cached decks, in {result.seconds:.0f} s.", "",
                  "| step | " + " | ".join(GROUPS) + " |", "|---" * (len(GROUPS) + 1) + "|"]
        for step in result.medians:
            lines.append(f"| {step} | " + " | ".join(f"{result.medians[step][group]:+.2f}" for group in GROUPS)
                         + " |")
        lines.append("")
    return "\n".join(lines)
