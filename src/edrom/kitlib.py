import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path


class KitError(Exception):
    pass


TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

SENSES = ("positive_unate", "negative_unate", "non_unate")
STATE_KINDS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
CONSTRAINT_TYPES = {f"{check}_{edge}" for check in ("setup", "hold", "recovery", "removal", "skew",
                                                    "non_seq_setup", "non_seq_hold")
                    for edge in ("rising", "falling")}
CONSTRAINT_TYPES |= {f"nochange_{clock}_{data}" for clock in ("high", "low") for data in ("high", "low")}
CONSTRAINT_TYPES |= {"min_pulse_width", "minimum_period"}
TIMING_TYPES = CONSTRAINT_TYPES | {"combinational", "combinational_rise", "combinational_fall",
                                   "three_state_enable", "three_state_enable_rise", "three_state_enable_fall",
                                   "three_state_disable", "three_state_disable_rise",
                                   "three_state_disable_fall", "rising_edge", "falling_edge", "preset",
                                   "clear", "max_clock_tree_path", "min_clock_tree_path"}

UNIT = re.compile(r"^\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*$")
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}

OPEN = re.compile(r"^([A-Za-z_][\w.]*)\s*\((.*)\)\s*\{$")
SIMPLE = re.compile(r"^([A-Za-z_][\w.]*)\s*:\s*(.*?)\s*;$")
COMPLEX = re.compile(r"^([A-Za-z_][\w.]*)\s*\((.*)\)\s*;$")
START = re.compile(r"^([A-Za-z_][\w.]*)\s*\((.*)\\$")


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attrs: dict = field(default_factory=dict)
    lists: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    end: int = 0

    def find(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass
class Unit:
    text: str
    scale: float


@dataclass
class Header:
    path: Path
    name: str
    units: dict
    thresholds: dict
    slew_derate: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    operating_conditions: dict
    default_operating_conditions: str
    voltage_map: dict
    delay_model: str
    driver_waveform: str
    default_max_transition: float = None
    line: int = 0

    def slew_fraction(self, edge):
        return (self.thresholds[f"slew_upper_{edge}"] - self.thresholds[f"slew_lower_{edge}"])


@dataclass
class Table:
    template: str
    index_1: list
    index_2: list
    index_line: int = 0
    line: int = 0


@dataclass
class FilledTable(Table):
    values: list = field(default_factory=list)


@dataclass
class Timing:
    related_pin: str
    timing_sense: str
    timing_type: str
    tables: dict
    line: int = 0


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    three_state: str = ""
    clock: str = ""
    nextstate_type: str = ""
    signal_type: str = ""
    related_power_pin: str = ""
    related_ground_pin: str = ""
    timing: list = field(default_factory=list)
    line: int = 0
    three_state_line: int = 0
    function_line: int = 0
    load_index: list = field(default_factory=list)
    load_index_line: int = 0


@dataclass
class StateGroup:
    """An ff, latch, bank or statetable group: its kind, its state names and its
    attributes as (text, line)."""

    kind: str
    names: list
    attrs: dict
    line: int = 0


@dataclass
class TestCell:
    state: list
    pins: dict
    line: int = 0


@dataclass
class PgPin:
    name: str
    attrs: dict
    line: int = 0


@dataclass
class Cell:
    name: str
    pins: dict
    pg_pins: list
    line: int
    path: Path = None
    state: list = field(default_factory=list)
    test_cell: TestCell = None

    def inputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "input"]

    def outputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction in ("output", "inout")]


def unquote(text):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return text


def split_args(text):
    return [unquote(part) for part in re.findall(r'"[^"]*"|[^,\s][^,]*', text)]


def numbers(text, where):
    try:
        values = [float(item) for item in text.replace('"', " ").replace(",", " ").split()]
    except ValueError:
        values = []
    if not values or not all(math.isfinite(value) for value in values):
        raise KitError(f"{where}: not a list of numbers: {text.strip()[:60]}")
    return values


def parse(path, keep, values=False):
    """Read a Liberty file line by line into groups.

    Groups are built only for the library header and for cells named in keep, but
    every line is classified, so a garbled line anywhere stops the read. Table values
    are dropped as they are read unless values is set."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such Liberty file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read: {error}") from None

    root = None
    stack = []
    skipping = 0
    pending = None
    in_comment = False
    number = 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw
        if in_comment:
            end = line.find("*/")
            if end < 0:
                continue
            line = line[end + 2:]
            in_comment = False
        while "/*" in line:
            start = line.index("/*")
            end = line.find("*/", start + 2)
            if end < 0:
                line = line[:start]
                in_comment = True
                break
            line = line[:start] + line[end + 2:]
        line = line.strip()
        if not line:
            continue
        where = f"{path}:{number}"
        if root is not None and not stack:
            raise KitError(f"{where}: text after the library group, which closed on line {root.end}")

        if pending is not None:
            pending[2] += " " + line.rstrip("\\").strip()
            if line.endswith("\\"):
                continue
            if not line.endswith(");"):
                raise KitError(f"{where}: unterminated attribute {pending[0]}")
            name, first, body = pending
            pending = None
            if not skipping and (values or name != "values"):
                args = body.strip()[:-2]
                stack[-1].lists.setdefault(name, []).append((args, first))
            continue

        if line == "}":
            if skipping:
                skipping -= 1
                continue
            if not stack:
                raise KitError(f"{where}: '}}' with no open group")
            stack.pop()
            if not stack:
                root.end = number
            continue

        match = OPEN.match(line)
        if match:
            kind, args = match.group(1), split_args(match.group(2))
            if skipping:
                skipping += 1
                continue
            if not stack:
                if kind != "library":
                    raise KitError(f"{where}: expected a library group, found {kind}")
                root = Group(kind, args, number)
                stack.append(root)
                continue
            if kind == "cell" and len(stack) == 1 and (not args or args[0] not in keep):
                skipping = 1
                continue
            group = Group(kind, args, number)
            stack[-1].groups.append(group)
            stack.append(group)
            continue

        if not stack:
            raise KitError(f"{where}: text outside the library group")
        match = SIMPLE.match(line)
        if match:
            if not skipping:
                name = match.group(1)
                if name in stack[-1].attrs:
                    raise KitError(f"{where}: {name} given again, first on line {stack[-1].attrs[name][1]}")
                stack[-1].attrs[name] = (unquote(match.group(2)), number)
            continue
        match = COMPLEX.match(line)
        if match:
            if not skipping and (values or match.group(1) != "values"):
                stack[-1].lists.setdefault(match.group(1), []).append((match.group(2), number))
            continue
        match = START.match(line)
        if match:
            pending = [match.group(1), number, match.group(2)]
            continue
        raise KitError(f"{where}: cannot parse: {line[:60]}")

    if in_comment:
        raise KitError(f"{path}:{number}: comment not closed")
    if pending is not None:
        raise KitError(f"{path}:{pending[1]}: attribute {pending[0]} not closed")
    if root is None:
        raise KitError(f"{path}:{number}: no library group")
    if stack or skipping:
        raise KitError(f"{path}:{number}: file ends inside a group")
    return root


@lru_cache(maxsize=16)
def cached(path, stamp, keep, values):
    return parse(path, set(keep), values)


def library(path, cells=(), values=False):
    path = Path(path)
    stamp = path.stat().st_mtime_ns if path.is_file() else 0
    return cached(str(path), stamp, tuple(sorted(cells)), values)


def attribute(group, name, path, kind=str):
    if name not in group.attrs:
        raise KitError(f"{path}:{group.line}: {group.kind} has no {name}")
    text, number = group.attrs[name]
    if kind is str:
        return text
    try:
        value = kind(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise KitError(f"{path}:{number}: {name} is not a number: {text}")
    return value


def single(group, name, path):
    """Text and line of a complex attribute that must be given once."""
    found = group.lists.get(name, [])
    if not found:
        raise KitError(f"{path}:{group.line}: {group.kind} has no {name}")
    if len(found) > 1:
        raise KitError(f"{path}:{found[1][1]}: {name} given again, first on line {found[0][1]}")
    return found[0]


def positive(text, what, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise KitError(f"{where}: {what} is not a positive number: {text}")
    return value


def unit(text, base, where):
    match = UNIT.match(text)
    if not match:
        raise KitError(f"{where}: cannot read unit {text!r}")
    scale, name = match.groups()
    name, base = name.lower(), base.lower()
    if not name.endswith(base):
        raise KitError(f"{where}: unit {text!r} is not in {base}")
    prefix = name[: -len(base)]
    if prefix not in PREFIX:
        raise KitError(f"{where}: unknown prefix in unit {text!r}")
    return positive(scale, f"unit {text!r}", where) * PREFIX[prefix]


def header(path):
    path = Path(path)
    root = library(path)
    where = f"{path}:{root.line}"

    units = {}
    for key, name, base in (("time", "time_unit", "s"), ("voltage", "voltage_unit", "V"),
                            ("current", "current_unit", "A"), ("power", "leakage_power_unit", "W"),
                            ("resistance", "pulling_resistance_unit", "ohm")):
        text = attribute(root, name, path)
        units[key] = Unit(text, unit(text, base, f"{path}:{root.attrs[name][1]}"))
    args, number = single(root, "capacitive_load_unit", path)
    parts = split_args(args)
    if len(parts) != 2:
        raise KitError(f"{path}:{number}: capacitive_load_unit needs a value and a unit")
    units["capacitance"] = Unit(args, positive(parts[0], "capacitive_load_unit", f"{path}:{number}")
                                * unit("1" + parts[1], "F", f"{path}:{number}"))

    # Liberty gives every threshold in percent of the supply, 0 and 100 included
    thresholds = {}
    for edge in ("rise", "fall"):
        for name, key in ((f"input_threshold_pct_{edge}", f"input_{edge}"),
                          (f"output_threshold_pct_{edge}", f"output_{edge}"),
                          (f"slew_lower_threshold_pct_{edge}", f"slew_lower_{edge}"),
                          (f"slew_upper_threshold_pct_{edge}", f"slew_upper_{edge}")):
            value = attribute(root, name, path, float)
            if not 0 <= value <= 100:
                raise KitError(f"{path}:{root.attrs[name][1]}: {name} is not a percentage: {value:g}")
            thresholds[key] = value / 100
        lower, upper = f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"
        if thresholds[f"slew_upper_{edge}"] <= thresholds[f"slew_lower_{edge}"]:
            raise KitError(f"{path}:{root.attrs[lower][1]}: {lower} is not below {upper} "
                           f"(line {root.attrs[upper][1]})")

    # Liberty puts the derate between 0 and 1, and a derate of 0 would make every slew a step
    derate = attribute(root, "slew_derate_from_library", path, float)
    if not 0 < derate <= 1:
        raise KitError(f"{path}:{root.attrs['slew_derate_from_library'][1]}: "
                       f"slew_derate_from_library is outside (0, 1]: {derate:g}")

    conditions = {}
    for group in root.find("operating_conditions"):
        if len(group.args) != 1 or not group.args[0]:
            raise KitError(f"{path}:{group.line}: operating_conditions needs one name")
        if group.args[0] in conditions:
            raise KitError(f"{path}:{group.line}: operating_conditions {group.args[0]} given again")
        conditions[group.args[0]] = {key: attribute(group, key, path, float)
                                     for key in ("voltage", "process", "temperature")}
        if "tree_type" in group.attrs:
            conditions[group.args[0]]["tree_type"] = group.attrs["tree_type"][0]
    if not conditions:
        raise KitError(f"{where}: library has no operating_conditions")
    default = attribute(root, "default_operating_conditions", path)
    if default not in conditions:
        raise KitError(f"{path}:{root.attrs['default_operating_conditions'][1]}: "
                       f"no operating_conditions {default}")

    voltage_map = {}
    for args, number in root.lists.get("voltage_map", []):
        parts = split_args(args)
        try:
            supply, volts = parts
            volts = float(volts)
        except ValueError:
            raise KitError(f"{path}:{number}: cannot read voltage_map({args})") from None
        if not math.isfinite(volts):
            raise KitError(f"{path}:{number}: voltage_map for {supply} is not a number")
        if supply in voltage_map:
            raise KitError(f"{path}:{number}: voltage_map for {supply} given again")
        voltage_map[supply] = volts

    # A missing default_max_transition is refused by the Liberty writer, its only user, so
    # the other stages can still read a library without one.
    max_transition = None
    if "default_max_transition" in root.attrs:
        limit, number = root.attrs["default_max_transition"]
        max_transition = positive(limit, "default_max_transition", f"{path}:{number}")

    # driver waveform
    # A library without a normalized driver waveform is driven by a straight ramp. An unnamed
    # one replaces the ramp for every cell, and its shape is in its table values, which are
    # not read, so it is refused.
    driver = "ramp"
    names = {}
    for group in root.find("normalized_driver_waveform"):
        name = attribute(group, "driver_waveform_name", path)
        if name in names:
            raise KitError(f"{path}:{group.line}: driver waveform {name} given again, "
                           f"first on line {names[name]}")
        if names:
            raise KitError(f"{path}:{group.line}: a second driver waveform {name}, "
                           f"after {', '.join(names)}")
        names[name] = group.line
        driver = name

    return Header(path, root.args[0] if root.args else "", units, thresholds, derate,
                  attribute(root, "nom_voltage", path, float),
                  attribute(root, "nom_temperature", path, float),
                  attribute(root, "nom_process", path, float),
                  conditions, default, voltage_map, attribute(root, "delay_model", path), driver,
                  max_transition, root.line)


def indices(group, path):
    """index_1 and index_2 of a group, each as (values, line)."""
    found = {}
    for key in ("index_1", "index_2"):
        if key in group.lists:
            args, number = single(group, key, path)
            values = numbers(args, f"{path}:{number}")
            if any(b <= a for a, b in zip(values, values[1:])):
                raise KitError(f"{path}:{number}: {group.kind} {key} is not increasing")
            found[key] = (values, number)
    return found


def templates(root, path):
    found = {}
    for group in root.find("lu_table_template"):
        if len(group.args) != 1 or not group.args[0]:
            raise KitError(f"{path}:{group.line}: lu_table_template needs one name")
        if group.args[0] in found:
            raise KitError(f"{path}:{group.line}: lu_table_template {group.args[0]} given again")
        variables = (attribute(group, "variable_1", path),)
        if "variable_2" in group.attrs:
            variables += (group.attrs["variable_2"][0],)
        found[group.args[0]] = (indices(group, path), variables, group.line)
    return found


def table(group, known, path, values=False):
    name = group.args[0] if group.args else ""
    if name == "scalar":
        found = Table(name, [], [], group.line, group.line)
        return filled(found, group, path) if values else found
    if name not in known:
        raise KitError(f"{path}:{group.line}: {group.kind} uses no lu_table_template of the library: {name!r}")
    inherited, variables, template_line = known[name]

    # index_1 is read as the input slew and index_2 as the load
    if group.kind in DELAY_KINDS and variables != DELAY_VARIABLES[:len(variables)]:
        raise KitError(f"{path}:{template_line}: {group.kind} on line {group.line} needs "
                       f"{' and '.join(DELAY_VARIABLES)} as variables, template {name} has "
                       f"{', '.join(variables)}")

    index = {**inherited, **indices(group, path)}
    if "index_1" not in index:
        raise KitError(f"{path}:{group.line}: {group.kind} has no index_1")
    values_1, line_1 = index["index_1"]
    found = Table(name, values_1, index.get("index_2", ([], 0))[0], line_1, group.line)
    return filled(found, group, path) if values else found


def filled(found, group, path):
    """The table with its values as rows over index_1, each row over index_2."""
    args, number = single(group, "values", path)
    rows = [numbers(row, f"{path}:{number}") for row in re.findall(r'"([^"]*)"', args) or [args]]
    if found.index_2:
        shape = (len(found.index_1), len(found.index_2))
    else:
        shape = (1, len(found.index_1) or 1)
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise KitError(f"{path}:{number}: {group.kind} has {len(rows)} rows of "
                       f"{', '.join(str(len(row)) for row in rows)} values, its index needs "
                       f"{shape[0]} rows of {shape[1]}")
    return FilledTable(found.template, found.index_1, found.index_2, found.index_line, found.line, rows)


def cell(path, name, values=False):
    path = Path(path)
    root = library(path, (name,), values)
    found = [group for group in root.find("cell") if group.args and group.args[0] == name]
    if not found:
        raise KitError(f"{path}:{root.end}: library ends with no cell {name}")
    group = found[0]
    known = templates(root, path)
    power = power_templates(root, path)

    pins = {}
    for pin_group in group.find("pin"):
        pin = Pin(pin_group.args[0], attribute(pin_group, "direction", path), line=pin_group.line)
        for key in ("function", "three_state", "clock", "nextstate_type", "signal_type", "related_power_pin",
                    "related_ground_pin"):
            if key in pin_group.attrs:
                setattr(pin, key, pin_group.attrs[key][0])
        if "function" in pin_group.attrs:
            pin.function_line = pin_group.attrs["function"][1]
        if "three_state" in pin_group.attrs:
            pin.three_state_line = pin_group.attrs["three_state"][1]
        pin.load_index, pin.load_index_line = power_loads(pin_group, power, path)
        for timing_group in pin_group.find("timing"):
            pin.timing.append(read_timing(timing_group, pin.name, known, path, values))
        pins[pin.name] = pin
    if not pins:
        raise KitError(f"{path}:{group.line}: cell {name} has no pins")

    pg_pins = [PgPin(pg.args[0], {key: value for key, (value, _) in pg.attrs.items()}, pg.line)
               for pg in group.find("pg_pin")]
    test_cells = group.find("test_cell")
    if len(test_cells) > 1:
        raise KitError(f"{path}:{test_cells[1].line}: cell {name} has a second test_cell group")
    test_cell = None
    if test_cells:
        test_pins = {pin.args[0]: {key: value for key, (value, _) in pin.attrs.items()}
                     for pin in test_cells[0].find("pin") if pin.args}
        test_cell = TestCell(state_groups(test_cells[0]), test_pins, test_cells[0].line)
    return Cell(name, pins, pg_pins, group.line, path, state_groups(group), test_cell)


def state_groups(group):
    return [StateGroup(found.kind, list(found.args), dict(found.attrs), found.line) for found in group.groups
            if found.kind in STATE_KINDS]


def power_templates(root, path):
    found = {}
    for group in root.find("power_lut_template"):
        if len(group.args) != 1 or not group.args[0]:
            raise KitError(f"{path}:{group.line}: power_lut_template needs one name")
        found[group.args[0]] = indices(group, path)
    return found


def power_loads(pin_group, known, path):
    """index_2 of an output's internal power tables, which are the loads that the kit ran
    beside the pin itself, and its line. Every table of the pin must have the same."""
    found = None
    for power in pin_group.find("internal_power"):
        for table_group in power.groups:
            if table_group.kind not in ("rise_power", "fall_power", "power"):
                continue
            name = table_group.args[0] if table_group.args else ""
            if name == "scalar":
                continue
            if name not in known:
                raise KitError(f"{path}:{table_group.line}: {table_group.kind} uses no power_lut_template "
                               f"of the library: {name!r}")
            index = {**known[name], **indices(table_group, path)}
            if "index_2" not in index:
                continue
            values, line = index["index_2"]
            if found is not None and values != found[0]:
                raise KitError(f"{path}:{line}: {table_group.kind} index_2 differs from the one on line {found[1]}")
            found = found or (values, line)
    return found if found else ([], 0)


def read_timing(group, pin, known, path, values=False):
    related = attribute(group, "related_pin", path)

    # Liberty makes a timing group without timing_type combinational
    kind, line = group.attrs.get("timing_type", ("combinational", group.line))
    if kind not in TIMING_TYPES:
        raise KitError(f"{path}:{line}: unknown timing_type {kind}")

    # Liberty lets a tool take the sense from the pin function, but the arcs here are built
    # from the sense, so it must be given on every arc except a constraint.
    if "timing_sense" in group.attrs:
        sense, line = group.attrs["timing_sense"]
        if sense not in SENSES:
            raise KitError(f"{path}:{line}: unknown timing_sense {sense}")
    elif kind in CONSTRAINT_TYPES:
        sense = ""
    else:
        raise KitError(f"{path}:{group.line}: {kind} timing of pin {pin} from {related} has no timing_sense")

    tables = {}
    for table_group in group.groups:
        if table_group.kind in TABLE_KINDS:
            if table_group.kind in tables:
                raise KitError(f"{path}:{table_group.line}: {table_group.kind} given again in one timing group")
            tables[table_group.kind] = table(table_group, known, path, values)
    return Timing(related, sense, kind, tables, group.line)


def area(lef_path, name):
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise KitError(f"{lef_path}: no such LEF file")
    inside = False
    number = 0
    for number, raw in enumerate(lef_path.read_text().splitlines(), 1):
        words = raw.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            inside = words[1] == name
            continue
        if inside and words[0] == "SIZE":
            if len(words) < 4 or words[2] != "BY":
                raise KitError(f"{lef_path}:{number}: cannot read SIZE of {name}")
            try:
                return float(words[1]) * float(words[3].rstrip(";"))
            except ValueError:
                raise KitError(f"{lef_path}:{number}: cannot read SIZE of {name}") from None
        if inside and words[0] == "END" and words[1:2] == [name]:
            raise KitError(f"{lef_path}:{number}: macro {name} has no SIZE")
    raise KitError(f"{lef_path}:{number}: no macro {name}")


def fastest_edge(path, name):
    """t10-90 in seconds of the fastest input ramp on the cell's grid."""
    head = header(path)
    kit_cell = cell(path, name)
    slews = [(timing.tables[kind].index_1[0], timing.tables[kind].index_line)
             for pin in kit_cell.pins.values() for timing in pin.timing
             for kind in DELAY_KINDS if kind in timing.tables and timing.tables[kind].index_1]
    if not slews:
        raise KitError(f"{path}:{kit_cell.line}: cell {name} has no delay tables")
    least, line = min(slews)
    if least <= 0:
        raise KitError(f"{path}:{line}: the least input slew of cell {name} is {least:g}, not positive")
    smallest = least * head.units["time"].scale
    return min(smallest * head.slew_derate * 0.8 / head.slew_fraction(edge) for edge in ("rise", "fall"))


def fmax(path, name):
    return 0.5 / fastest_edge(path, name)
