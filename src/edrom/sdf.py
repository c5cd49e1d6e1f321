import bisect
import math
import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import kitlib
from .mapping import LOAD, MESSAGE, PERIOD, SLEW, MapError, run, script

# SDF delays in ns per unit of a TIMESCALE
TIMESCALE = re.compile(r"^\s*\(TIMESCALE\s*(.*?)\s*\)\s*$")
SCALE = re.compile(r"^(1|10|100)(?:\.0*)?\s*(s|ms|us|ns|ps|fs)$")
UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}

INSTANCE = re.compile(r"^\s*\(INSTANCE\b\s*(.*?)\s*\)\s*$")
IOPATH = re.compile(r"^\s*\(IOPATH\s+(\((?:posedge|negedge)\s+[^()\s]+\)|[^()\s]+)\s+([^()\s]+)"
                    r"((?:\s*\([^()]*\))+)\s*\)\s*$")
VALUE = re.compile(r"\(([^()]*)\)")
ESCAPE = re.compile(r"\\(.)")

# a line of a path report with -fields {slew cap input_pins}: cap, slew, delay and time
# on a driver pin, the same without cap on a load pin
REPORT_LINE = re.compile(r"^\s*((?:-?\d+\.\d+\s+){3,4})([v^])\s+(\S+)\s+\(([^)]+)\)\s*$")
EDGES = {"^": "rise", "v": "fall"}

AXES = {"input_net_transition": "slew", "total_output_net_capacitance": "load"}
AGREE = 0.01


class SdfError(Exception):
    pass


@dataclass
class Compared:
    instance: str
    related: str
    pin: str
    edge: str
    slew: float
    load: float
    sdf: float
    table: float


# OpenSTA runs

def sta(name, folder, values):
    log = folder / f"{Path(name).stem}.log"
    try:
        text = run("sta", ["-no_init", "-no_splash", "-exit", script(name, folder, values).name], log)
    except MapError as error:
        raise SdfError(str(error)) from None
    messages = [line.strip() for line in text.splitlines() if MESSAGE.match(line)]
    if messages:
        raise SdfError(f"{log}: OpenSTA says: {' | '.join(messages[:3])}")
    return text


def write(liberty, mapped, top, folder, instance=""):
    sdf = folder / f"{top}.sdf"

    # remove the SDF of an earlier run, which would pass for one written by this run
    sdf.unlink(missing_ok=True)

    values = {"liberty": liberty, "mapped": mapped, "top": top, "period": PERIOD, "slew": SLEW, "load": LOAD,
              "sdf": sdf.name, "instance": instance}
    text = sta("sdf_write.tcl", folder, values)
    if not sdf.is_file():
        raise SdfError(f"{folder / 'sdf_write.log'}: OpenSTA wrote no {sdf.name}")
    return sdf, text


def read_back(liberty, mapped, top, sdf, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    values = {"liberty": Path(liberty).resolve(), "mapped": Path(mapped).resolve(), "top": top,
              "sdf": Path(sdf).resolve()}
    sta("sdf_read.tcl", folder, values)


def resolved(liberty, mapped, folder):
    liberty, mapped, folder = Path(liberty).resolve(), Path(mapped).resolve(), Path(folder).resolve()
    for path in (liberty, mapped):
        if not path.is_file():
            raise SdfError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    return liberty, mapped, folder


def write_and_read(liberty, mapped, top, folder):
    """Write the SDF of the mapped netlist with OpenSTA under the constraints of the path
    report, and read it back in a second run. Returns the SDF path."""
    liberty, mapped, folder = resolved(liberty, mapped, folder)
    sdf, _ = write(liberty, mapped, top, folder)
    read_back(liberty, mapped, top, sdf, folder)
    return sdf


# SDF reading

def unescape(text):
    return ESCAPE.sub(r"\1", text)


def delay(text, scale, where):
    parts = text.split(":")
    try:
        given = [float(part) for part in parts if part.strip()]
    except ValueError:
        given = []
    if len(parts) not in (1, 3) or not given or not all(math.isfinite(value) for value in given):
        raise SdfError(f"{where}: cannot read delay ({text})")
    # min and max part where a min path brings another input slew; the check runs on max paths
    if any(value > given[-1] for value in given):
        raise SdfError(f"{where}: the max of ({text}) is not the largest")
    return given[-1] * scale


def iopaths(sdf_path):
    """Max IOPATH delays of every CELL entry as {(instance, from_pin, to_pin): (rise, fall)} in ns."""
    sdf_path = Path(sdf_path)
    if not sdf_path.is_file():
        raise SdfError(f"{sdf_path}: no such SDF file")
    try:
        text = sdf_path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SdfError(f"{sdf_path}: cannot read: {error}") from None

    # SDF takes 1ns when no TIMESCALE is given
    scale = 1.0
    instance = None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{sdf_path}:{number}"
        if "TIMESCALE" in line:
            match = TIMESCALE.match(line)
            unit = SCALE.match(match.group(1)) if match else None
            if unit is None:
                raise SdfError(f"{where}: TIMESCALE is not 1, 10 or 100 of s to fs: {line.strip()[:60]}")
            if instance is not None:
                raise SdfError(f"{where}: TIMESCALE after the first CELL")
            scale = float(unit.group(1)) * UNITS[unit.group(2)]
            continue
        match = INSTANCE.match(line)
        if match:
            instance = unescape(match.group(1))
            continue
        if "IOPATH" not in line:
            continue

        match = IOPATH.match(line)
        if not match or instance is None:
            raise SdfError(f"{where}: cannot read IOPATH: {line.strip()[:60]}")
        source = unescape(re.sub(r"^\((?:posedge|negedge)\s+(.*)\)$", r"\1", match.group(1)))
        values = [delay(value, scale, where) for value in VALUE.findall(match.group(3))]

        # 01 and 10 come first in every count of delays that SDF allows
        if len(values) not in (1, 2, 3, 6, 12):
            raise SdfError(f"{where}: IOPATH has {len(values)} delays")
        key = (instance, source, unescape(match.group(2)))
        if key in found:
            raise SdfError(f"{where}: IOPATH {key[1]} {key[2]} of {instance} given again")
        found[key] = (values[0], values[1] if len(values) > 1 else values[0])
    return found


# Liberty tables

def timing_table(root, liberty, cell, related, pin, table):
    cells = [group for group in root.find("cell") if group.args[:1] == [cell]]
    if not cells:
        raise SdfError(f"{liberty}:{root.end}: library ends with no cell {cell}")
    pins = [group for group in cells[0].find("pin") if group.args[:1] == [pin]]
    if not pins:
        raise SdfError(f"{liberty}:{cells[0].line}: cell {cell} has no pin {pin}")
    tables = [found for timing in pins[0].find("timing")
              if related in timing.attrs.get("related_pin", ("",))[0].split()
              for found in timing.find(table)]
    if not tables:
        raise SdfError(f"{liberty}:{pins[0].line}: pin {pin} of {cell} has no {table} from {related}")
    if len(tables) > 1:
        raise SdfError(f"{liberty}:{tables[1].line}: a second {table} from {related} to {pin} of {cell}, "
                       f"first on line {tables[0].line}")
    return tables[0]


def bracket(index, value):
    """Lower end of the interval of index that holds value, and the fraction of the way
    across it; outside the index, the end interval."""
    if len(index) == 1:
        return 0, 0.0
    lower = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def table_value(liberty, cell, related, pin, table, slew, load):
    """A delay or transition table of the timing from related to pin at the input slew and
    the output load, both in the library's units, interpolated as OpenSTA does."""
    liberty = Path(liberty)
    try:
        root = kitlib.library(liberty, (cell,), values=True)
        known = kitlib.templates(root, liberty)
        group = timing_table(root, liberty, cell, related, pin, table)
        template = group.args[0] if group.args else ""
        if template == "scalar":
            return kitlib.filled(kitlib.Table(template, [], []), group, liberty).values[0][0]
        if template not in known:
            raise SdfError(f"{liberty}:{group.line}: {table} uses no lu_table_template of the library: "
                           f"{template!r}")
        inherited, variables, template_line = known[template]
        index = {**inherited, **kitlib.indices(group, liberty)}
        axes = []
        for key, variable in zip(("index_1", "index_2"), variables):
            if variable not in AXES:
                raise SdfError(f"{liberty}:{template_line}: template {template} of {table} on line {group.line} "
                               f"has variable {variable}, neither slew nor load")
            if key not in index:
                raise SdfError(f"{liberty}:{group.line}: {table} has no {key}")
            axes.append((index[key][0], AXES[variable]))
        index_2 = axes[1][0] if len(axes) == 2 else []
        rows = kitlib.filled(kitlib.Table(template, axes[0][0], index_2), group, liberty).values
    except kitlib.KitError as error:
        raise SdfError(str(error)) from None

    # weighted sum over the grid corners around the point
    point = {"slew": slew, "load": load}
    brackets = [bracket(values, point[variable]) for values, variable in axes]
    total = 0.0
    for corner in product(*[((lower, 1 - fraction), (lower + 1, fraction)) for lower, fraction in brackets]):
        weight = math.prod(share for _, share in corner)
        if weight:
            entry = rows if len(axes) == 2 else rows[0]
            for position, _ in corner:
                entry = entry[position]
            total += weight * entry
    return total


def time_scale(liberty):
    """ns per time unit of the library."""
    try:
        root = kitlib.library(liberty)
        text = kitlib.attribute(root, "time_unit", liberty)
        return kitlib.unit(text, "s", f"{liberty}:{root.attrs['time_unit'][1]}") / 1e-9
    except kitlib.KitError as error:
        raise SdfError(str(error)) from None


# the second computation

def pin_report(text, instance, log):
    """Slews of the instance's input pins and loads of its output pins per edge, the edge
    pairs that have a path, and the instance's cell, from its path reports."""
    slews, loads, pairs, cells = {}, {}, set(), set()
    for report in text.split("Startpoint:")[1:]:
        previous = None
        for line in report.splitlines():
            match = REPORT_LINE.match(line)
            if not match:
                continue
            numbers, edge, pin, kind = match.groups()
            numbers = [float(value) for value in numbers.split()]
            owner, _, port = pin.rpartition("/")
            current = (port, EDGES[edge], numbers) if owner == instance else None
            if current and previous and len(numbers) == 4 and len(previous[2]) == 3:
                slews[previous[:2]] = previous[2][0]
                loads[current[:2]] = numbers[0]
                pairs.add((previous[0], previous[1], port, current[1]))
                cells.add(kind)
            previous = current
    if len(cells) != 1:
        raise SdfError(f"{log}: no path through {instance}" if not cells else
                       f"{log}: {instance} is of cells {', '.join(sorted(cells))}")
    return slews, loads, pairs, cells.pop()


def check_iopath(liberty, mapped, top, folder, instance, tables=None):
    """Compare the SDF delays of one instance with its Liberty tables at the slew and load
    that OpenSTA reports. tables is the Liberty whose tables are compared, liberty itself
    unless given. Returns the compared values."""
    liberty, mapped, folder = resolved(liberty, mapped, folder)
    tables = Path(tables).resolve() if tables else liberty
    if not re.fullmatch(r"[^{}\s]+", instance):
        raise SdfError(f"instance name {instance!r} cannot be given to OpenSTA")
    sdf, text = write(liberty, mapped, top, folder, instance)
    read_back(liberty, mapped, top, sdf, folder)
    slews, loads, pairs, cell = pin_report(text, instance, folder / "sdf_write.log")
    scale = time_scale(tables)

    arcs = {key[1:]: delays for key, delays in iopaths(sdf).items() if key[0] == instance}
    if not arcs:
        raise SdfError(f"{sdf}: no IOPATH of {instance}")
    compared = []
    for (related, pin), delays in sorted(arcs.items()):
        for edge, found in zip(("rise", "fall"), delays):
            sources = [source for source in ("rise", "fall") if (related, source, pin, edge) in pairs]
            if not sources:
                raise SdfError(f"{folder / 'sdf_write.log'}: no path from {related} to {edge} {pin} "
                               f"of {instance}")

            # a non-unate arc has a path from both edges, and the SDF holds the slower
            load = loads[(pin, edge)]
            expected, slew = max((table_value(tables, cell, related, pin, f"cell_{edge}", slews[(related, source)],
                                              load) * scale, slews[(related, source)]) for source in sources)
            if not abs(found - expected) <= AGREE * abs(expected):
                raise SdfError(f"{sdf}: IOPATH {related} {pin} {edge} of {instance} is {found:.6f} ns, "
                               f"cell_{edge} of {cell} in {tables} at slew {slew:g} and load {load:g} gives "
                               f"{expected:.6f} ns")
            compared.append(Compared(instance, related, pin, edge, slew, load, found, expected))
    return compared


def report(compared, sdf_path):
    lines = ["## SDF", "",
             f"OpenSTA wrote {Path(sdf_path).name} and read it back onto the mapped netlist with no message. The "
             f"IOPATH delays of {compared[0].instance} against the cell_rise and cell_fall tables of the written "
             "library at the slew and load that OpenSTA reports:", "",
             "| arc | output | slew (ns) | load (pF) | SDF (ns) | table (ns) |", "|---|---|---|---|---|---|"]
    lines += [f"| {item.related} to {item.pin} | {item.edge} | {item.slew:.6g} | {item.load:.6g} | {item.sdf:.6f} | "
              f"{item.table:.6f} |" for item in compared]
    return "\n".join(lines) + "\n"

