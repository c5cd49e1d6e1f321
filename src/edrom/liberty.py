import hashlib
import re
from pathlib import Path

from edrom import kitlib

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TABLE = re.compile(r'^\s*\w+ \("([^"]+)"\) \{\s*\n\s*index_1\("([^"]*)"\);\s*\n\s*index_2\("([^"]*)"\);',
                   re.MULTILINE)
CELL = re.compile(r'^\s*cell \("([^"]+)"\) \{')


class LibertyError(Exception):
    pass


def text(value):
    return f"{value:.7g}"


def index_text(values):
    return ", ".join(text(value) for value in values)


def template_name(index_1, index_2):
    digest = hashlib.sha1(f"{index_text(index_1)};{index_text(index_2)}".encode()).hexdigest()[:8]
    return f"edrom_{len(index_1)}x{len(index_2)}_{digest}"


def quoted(value):
    return f'"{value}"'


def cell_group(result, kit_cell, header):
    """The cell group of one characterised cell, in the kit's units."""
    time_scale = header.units["time"].scale
    cap_scale = header.units["capacitance"].scale
    lines = [f'    cell ("{result["cell"]}") {{', f"        area : {result['area']:.6f};"]
    for pg in kit_cell.pg_pins:
        lines.append(f'        pg_pin ("{pg.name}") {{')
        lines += [f"            {key} : {quoted(value)};" for key, value in sorted(pg.attrs.items())]
        lines.append("        }")

    for pin in kit_cell.pins.values():
        lines += [f'        pin ("{pin.name}") {{', f"            direction : {quoted(pin.direction)};"]
        if pin.direction == "input":
            if pin.name not in result["pins"]:
                raise LibertyError(f"{result['cell']}: no capacitance for input {pin.name}")
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                lines.append(f"            {key} : {text(result['pins'][pin.name][key] / cap_scale)};")
        if pin.function:
            lines.append(f"            function : {quoted(pin.function)};")
        if pin.name in result["max_capacitance"]:
            lines.append(f"            max_capacitance : {text(result['max_capacitance'][pin.name])};")
        for key in ("related_power_pin", "related_ground_pin"):
            if getattr(pin, key):
                lines.append(f"            {key} : {quoted(getattr(pin, key))};")
        for arc in result["arcs"]:
            if arc["output"] != pin.name:
                continue
            name = template_name(arc["index_1"], arc["index_2"])
            lines += ["            timing () {",
                      f"                related_pin : {quoted(arc['related'])};",
                      f"                timing_sense : {quoted(arc['sense'])};",
                      f"                timing_type : {quoted(arc['timing_type'])};"]
            for quantity in QUANTITIES:
                rows = arc["tables"][quantity]
                lines += [f'                {quantity} ("{name}") {{',
                          f'                    index_1("{index_text(arc["index_1"])}");',
                          f'                    index_2("{index_text(arc["index_2"])}");']
                body = [f'"{", ".join(text(value / time_scale) for value in row)}"' for row in rows]
                lines.append("                    values(" + ", \\\n                        ".join(body) + ");")
                lines.append("                }")
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return "\n".join(lines) + "\n"


def templates_of(path, group):
    found = {}
    for match in TABLE.finditer(group):
        name, index_1, index_2 = match.groups()
        index = (index_1, index_2)
        if found.get(name, index) != index:
            raise LibertyError(f"{path}: template {name} is used with two grids")
        found[name] = index
    return found


def write_library(config, corner_name, cells, build_dir, out_path):
    corner = config.corner(corner_name)
    try:
        header = kitlib.header(corner.liberty)
    except kitlib.KitError as error:
        raise LibertyError(str(error)) from None
    conditions = header.operating_conditions[header.default_operating_conditions]
    if abs(conditions["voltage"] - corner.vdd) > 1e-9 or abs(conditions["temperature"] - corner.temp) > 1e-9:
        raise LibertyError(f"{corner.liberty}: operating conditions {header.default_operating_conditions} "
                           f"do not match corner {corner_name} ({corner.vdd} V, {corner.temp} C)")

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
        for name, index in templates_of(path, group).items():
            if templates.get(name, index) != index:
                raise LibertyError(f"{path}: template {name} differs from another cell's")
            templates[name] = index
        groups.append(group)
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
    for template, (index_1, index_2) in sorted(templates.items()):
        lines += [f'    lu_table_template ("{template}") {{',
                  '        variable_1 : "input_net_transition";',
                  '        variable_2 : "total_output_net_capacitance";',
                  f'        index_1("{index_1}");',
                  f'        index_2("{index_2}");',
                  "    }"]
    text_out = "\n".join(lines) + "\n\n" + "\n".join(groups) + "}\n"
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text_out)
    try:
        kitlib.parse(out_path, set(cells))
    except kitlib.KitError as error:
        raise LibertyError(f"written library does not read back: {error}") from None
    return out_path
