import hashlib
import re
from pathlib import Path

from edrom import kitlib

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
# template variables by the kind of table, named in the template's name
VARIABLES = {"edrom": ("input_net_transition", "total_output_net_capacitance"),
             "edrom_constraint": ("related_pin_transition", "constrained_pin_transition")}
TABLE = re.compile(r'^\s*(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{\s*$')
INDEX = re.compile(r'^\s*(index_[12])\s*\("([^"]*)"\);\s*$')
CELL = re.compile(r'^\s*cell \("([^"]+)"\) \{')

# largest offset of the corner from the kit's operating conditions (V, C)
VOLTAGE_MATCH = 1e-9
TEMPERATURE_MATCH = 1e-9


class LibertyError(Exception):
    pass


def text(value):
    return f"{value:.7g}"


def index_text(values):
    return ", ".join(text(value) for value in values)


def template_name(index_1, index_2, prefix="edrom"):
    digest = hashlib.sha1(f"{index_text(index_1)};{index_text(index_2)}".encode()).hexdigest()[:8]
    return f"{prefix}_{len(index_1)}x{len(index_2)}_{digest}"


def variables(name):
    return VARIABLES["edrom_constraint" if name.startswith("edrom_constraint_") else "edrom"]


def quoted(value):
    return f'"{value}"'


def state_group(group, indent):
    names = ", ".join(quoted(name) for name in group.names)
    lines = [f"{indent}{group.kind} ({names}) {{"]
    lines += [f"{indent}    {key} : {quoted(value)};" for key, (value, _) in group.attrs.items()]
    return lines + [f"{indent}}}"]


def test_cell_group(test_cell):
    """The kit's test_cell group, which holds only functions and pin attributes."""
    lines = ["        test_cell () {"]
    for group in test_cell.state:
        lines += state_group(group, "            ")
    for name, attrs in test_cell.pins.items():
        lines.append(f'            pin ("{name}") {{')
        lines += [f"                {key} : {quoted(value)};" for key, value in attrs.items()]
        lines.append("            }")
    return lines + ["        }"]


def cell_group(result, kit_cell, header):
    """The cell group of one characterised cell, in the kit's units."""
    time_scale = header.units["time"].scale
    cap_scale = header.units["capacitance"].scale
    lines = [f'    cell ("{result["cell"]}") {{', f"        area : {result['area']:.6f};"]
    for group in kit_cell.state:
        lines += state_group(group, "        ")
    for pg in kit_cell.pg_pins:
        lines.append(f'        pg_pin ("{pg.name}") {{')
        lines += [f"            {key} : {quoted(value)};" for key, value in sorted(pg.attrs.items())]
        lines.append("        }")

    for pin in kit_cell.pins.values():
        lines += [f'        pin ("{pin.name}") {{', f"            direction : {quoted(pin.direction)};"]
        if pin.clock == "true":
            lines.append('            clock : "true";')
        if pin.nextstate_type:
            lines.append(f"            nextstate_type : {quoted(pin.nextstate_type)};")
        # Liberty gives an output a capacitance only where it can be off
        if pin.direction == "input" or pin.three_state:
            if pin.name not in result["pins"]:
                raise LibertyError(f"{result['cell']}: no capacitance for {pin.direction} {pin.name}")
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                lines.append(f"            {key} : {text(result['pins'][pin.name][key] / cap_scale)};")
        if pin.function:
            lines.append(f"            function : {quoted(pin.function)};")
        if pin.three_state:
            lines.append(f"            three_state : {quoted(pin.three_state)};")
        if pin.name in result["max_capacitance"]:
            lines.append(f"            max_capacitance : {text(result['max_capacitance'][pin.name])};")
        if pin.name in result["max_transition"]:
            lines.append(f"            max_transition : {text(result['max_transition'][pin.name])};")
        for key in ("related_power_pin", "related_ground_pin"):
            if getattr(pin, key):
                lines.append(f"            {key} : {quoted(getattr(pin, key))};")
        for arc in result["arcs"]:
            if arc["output"] != pin.name:
                continue
            constraint = arc["timing_type"] in ("setup_rising", "hold_rising", "min_pulse_width")
            name = template_name(arc["index_1"], arc["index_2"], "edrom_constraint" if constraint else "edrom")
            lines += ["            timing () {", f"                related_pin : {quoted(arc['related'])};"]
            if arc["sense"]:
                lines.append(f"                timing_sense : {quoted(arc['sense'])};")
            lines.append(f"                timing_type : {quoted(arc['timing_type'])};")
            for quantity in (CONSTRAINTS if constraint else QUANTITIES):
                if quantity not in arc["tables"]:
                    if arc["timing_type"] != "three_state_disable":
                        raise LibertyError(f"{result['cell']}: {arc['name']} has no {quantity} table")
                    lines += [f'                {quantity} ("scalar") {{', '                    values("0");',
                              "                }"]
                    continue
                rows = arc["tables"][quantity]
                shape = (len(arc["index_1"]), len(arc["index_2"])) if arc["index_2"] else (1, len(arc["index_1"]))
                if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
                    raise LibertyError(f"{result['cell']}: {arc['name']} {quantity} has {len(rows)} rows of "
                                       f"{', '.join(str(len(row)) for row in rows)} values, its index needs "
                                       f"{shape[0]} rows of {shape[1]}")
                lines += [f'                {quantity} ("{name}") {{',
                          f'                    index_1("{index_text(arc["index_1"])}");']
                if arc["index_2"]:
                    lines.append(f'                    index_2("{index_text(arc["index_2"])}");')
                body = [f'"{", ".join(text(value / time_scale) for value in row)}"' for row in rows]
                lines.append("                    values(" + ", \\\n                        ".join(body) + ");")
                lines.append("                }")
            lines.append("            }")
        lines.append("        }")
    if kit_cell.test_cell:
        lines += test_cell_group(kit_cell.test_cell)
    lines.append("    }")
    return "\n".join(lines) + "\n"


def templates_of(path, group):
    """Template name -> ((index_1, index_2), line) of every table in one cell group."""
    found = {}
    lines = group.splitlines()
    for number, line in enumerate(lines, 1):
        match = TABLE.match(line)
        if not match or match.group(1) not in kitlib.TABLE_KINDS:
            continue
        kind, name = match.groups()
        if name == "scalar":
            continue
        # a pulse width table has index_1 alone
        following = [INDEX.match(entry) for entry in lines[number:number + 2]]
        names = [entry.group(1) if entry else None for entry in following]
        one = kind in CONSTRAINTS and names[0] == "index_1" and names[1] is None
        if names != ["index_1", "index_2"] and not one:
            raise LibertyError(f"{path}:{number}: {kind} table is not followed by index_1 and index_2")
        index = (following[0].group(2), "" if one else following[1].group(2))
        if name in found and found[name][0] != index:
            raise LibertyError(f"{path}:{number}: template {name} has another grid than at line {found[name][1]}")
        found.setdefault(name, (index, number))
    return found


def conditions_line(path, name):
    return [group.line for group in kitlib.library(path).find("operating_conditions") if group.args[:1] == [name]][0]


def check_conditions(corner, corner_name, header):
    name = header.default_operating_conditions
    conditions = header.operating_conditions[name]
    where = f"{header.path}:{conditions_line(header.path, name)}"
    for key, value, unit, limit in (("voltage", corner.vdd, "V", VOLTAGE_MATCH),
                                    ("temperature", corner.temp, "C", TEMPERATURE_MATCH)):
        if not abs(conditions[key] - value) <= limit:
            raise LibertyError(f"{where}: {key} {conditions[key]:g} {unit} of operating conditions {name} "
                               f"does not match corner {corner_name} ({value!r} {unit})")


def origin(spans, number):
    for first, count, source in spans:
        if first <= number < first + count:
            return f" (from {source}:{number - first + 1})"
    return ""


def read_back(path, cells, spans):
    """Read the written library as the kit's Liberty is read, and name the cell group of a failing line."""
    try:
        root = kitlib.parse(path, set(cells))
    except kitlib.KitError as error:
        message = str(error)
        match = re.match(rf"{re.escape(str(path))}:(\d+):", message)
        numbers = [int(match.group(1))] if match else []
        numbers += [int(number) for number in re.findall(r"on line (\d+)", message)]
        message += "".join(dict.fromkeys(origin(spans, number) for number in numbers))
        raise LibertyError(f"written library does not read back: {message}") from None

    found = [group.args[0] for group in root.find("cell") if group.args]
    if found != list(cells):
        raise LibertyError(f"{path}:{root.end}: library reads back with cells {', '.join(found) or 'none'}, "
                           f"not {', '.join(cells)}")


def write_library(config, corner_name, cells, build_dir, out_path):
    corner = config.corner(corner_name)
    try:
        header = kitlib.header(corner.liberty)
    except kitlib.KitError as error:
        raise LibertyError(str(error)) from None
    check_conditions(corner, corner_name, header)
    if header.default_max_transition is None:
        raise LibertyError(f"{header.path}:{header.line}: library has no default_max_transition")

    groups = []
    templates = {}
    for cell in cells:
        path = Path(build_dir) / "lib" / corner_name / "cells" / f"{cell}.lib"
        if not path.is_file():
            raise LibertyError(f"{path}: no characterised cell {cell}")
        group = path.read_text()
        match = CELL.match(group)
        if not match or match.group(1) != cell:
            raise LibertyError(f"{path}:1: expected the cell group of {cell}")
        for name, (index, number) in templates_of(path, group).items():
            if name in templates and templates[name][0] != index:
                raise LibertyError(f"{path}:{number}: template {name} has another grid than at "
                                   f"{templates[name][1]}")
            templates.setdefault(name, (index, f"{path}:{number}"))
        groups.append((path, group))
    if not groups:
        raise LibertyError(f"no cells to write for {corner_name}")

    name = f"edrom_{corner_name}"
    thresholds = header.thresholds
    lines = [f'library ("{name}") {{', '    technology ("cmos");',
             f"    delay_model : {quoted(header.delay_model)};"]
    for key, attribute in (("time", "time_unit"), ("voltage", "voltage_unit"), ("current", "current_unit"),
                           ("power", "leakage_power_unit"), ("resistance", "pulling_resistance_unit")):
        lines.append(f"    {attribute} : {quoted(header.units[key].text)};")
    lines.append(f"    capacitive_load_unit ({header.units['capacitance'].text});")
    for edge in ("rise", "fall"):
        for key, attribute in (("input", "input_threshold_pct"), ("output", "output_threshold_pct"),
                               ("slew_lower", "slew_lower_threshold_pct"),
                               ("slew_upper", "slew_upper_threshold_pct")):
            lines.append(f"    {attribute}_{edge} : {text(thresholds[f'{key}_{edge}'] * 100)};")
    lines += [f"    slew_derate_from_library : {text(header.slew_derate)};",
              f"    default_max_transition : {text(header.default_max_transition)};",
              f"    nom_voltage : {text(header.nom_voltage)};",
              f"    nom_temperature : {text(header.nom_temperature)};",
              f"    nom_process : {text(header.nom_process)};",
              f"    default_operating_conditions : {quoted(header.default_operating_conditions)};"]
    for condition, values in header.operating_conditions.items():
        lines.append(f'    operating_conditions ("{condition}") {{')
        for key in ("voltage", "process", "temperature"):
            lines.append(f"        {key} : {text(values[key])};")
        if "tree_type" in values:
            lines.append(f"        tree_type : {quoted(values['tree_type'])};")
        lines.append("    }")
    for supply, volts in header.voltage_map.items():
        lines.append(f'    voltage_map ("{supply}", {text(volts)});')
    for template, ((index_1, index_2), _) in sorted(templates.items()):
        first, second = variables(template)
        lines += [f'    lu_table_template ("{template}") {{', f'        variable_1 : "{first}";']
        if index_2:
            lines.append(f'        variable_2 : "{second}";')
        lines.append(f'        index_1("{index_1}");')
        if index_2:
            lines.append(f'        index_2("{index_2}");')
        lines.append("    }")
    text_out = "\n".join(lines) + "\n"
    spans = []
    for path, group in groups:
        text_out += "\n"
        group = group if group.endswith("\n") else group + "\n"
        spans.append((text_out.count("\n") + 1, group.count("\n"), path))
        text_out += group
    text_out += "}\n"

    # Write beside the target and rename only after a clean read-back, so a rejected
    # library is kept for inspection and never left where make takes it as built.
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    part = out_path.with_name(out_path.name + ".part")
    part.write_text(text_out)
    try:
        read_back(part, cells, spans)
    except LibertyError:
        out_path.unlink(missing_ok=True)
        raise
    part.replace(out_path)
    return out_path
