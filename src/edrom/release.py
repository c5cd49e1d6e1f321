import hashlib
import json
from pathlib import Path

from . import arcs, constraints, kitlib


class ReleaseError(Exception):
    pass


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_record(path, fields):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fields, indent=1) + "\n")


def read_record(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        return None
    except (OSError, ValueError) as error:
        raise ReleaseError(f"{path}: unreadable record ({error})") from None


def covered(config, corner_name):
    """Cells of the configuration whose arcs the method derives so far, and the reason
    for each of the others."""
    liberty = config.corner(corner_name).liberty
    taken, reasons = [], {}
    for cell in config.cells:
        try:
            kit_cell = kitlib.cell(liberty, cell)
            found = arcs.cell_arcs(kit_cell)
            checks = constraints.built(kit_cell)
        except arcs.ArcError as error:
            reasons[cell] = str(error)
            continue
        except kitlib.KitError as error:
            raise ReleaseError(str(error)) from None
        built = {(arc.output, arc.related, arc.timing_type) for arc in found} | checks
        missing = sorted({timing.timing_type for pin in kit_cell.pins.values() for timing in pin.timing
                          if (pin.name, timing.related_pin, timing.timing_type) not in built})
        if missing:
            reasons[cell] = f"its {', '.join(missing)} arcs are not built yet"
            continue
        taken.append(cell)
    return taken, reasons


def check_cell(config, corner_name, cell, build_dir):
    """Why cell may not go into a release: the leave-out decision, the characterisation
    and the comparison must all be of the netlists that are built now."""
    build_dir = Path(build_dir)
    decision = config.decision(cell, corner_name)
    if decision is None:
        return "no leave-out decision in the configuration"
    if not decision.written:
        return f"left out ({decision.error})"

    full = build_dir / "extracted" / f"{cell}.spice"
    reduced = build_dir / "reduced" / "fmax" / f"{cell}.spice"
    for path in (full, reduced):
        if not path.is_file():
            return f"{path}: no netlist"
    full_digest, reduced_digest = digest(full), digest(reduced)

    path = build_dir / "lib" / corner_name / "cells" / f"{cell}.json"
    record = read_record(path)
    if record is None:
        return f"{path}: not characterised"
    if record.get("netlist") != reduced_digest:
        return f"{path}: characterised from another netlist than {reduced}"

    path = build_dir / "compare" / corner_name / f"{cell}.json"
    record = read_record(path)
    if record is None:
        return f"{path}: not compared"
    if record.get("full") != full_digest or record.get("reduced") != reduced_digest:
        return f"{path}: compared on other netlists than {full} and {reduced}"
    missing = {"ac", "arcs", "constraints"} - set(record.get("parts", []))
    if missing:
        return f"{path}: the comparison left out {', '.join(sorted(missing))}"
    if record.get("centre") is not False:
        return f"{path}: the constraints were compared at the index centre alone"
    misses = record.get("misses")
    if not isinstance(misses, int) or misses < 0:
        return f"{path}: no count of items out of bound"
    if misses:
        return f"{path}: {misses} items of the comparison are out of bound"
    return None


def check(config, corner_name, cells, build_dir):
    refused = [f"{cell}: {reason}" for cell in cells
               for reason in [check_cell(config, corner_name, cell, build_dir)] if reason]
    if refused:
        raise ReleaseError("no release is written while a cell is refused: " + "; ".join(refused))
