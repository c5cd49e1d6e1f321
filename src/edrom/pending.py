import csv
import re
import statistics
from pathlib import Path

ACCURACY = {"arcs", "reference", "compare"}
# the kit median is of delays and slews, as signoff's reference check judges it
MEDIAN_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
OTHER_TABLES = {"rise_constraint", "fall_constraint"}
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line}")
        key, reason = match.groups()
        parts = key.split(":")
        if len(parts) not in (2, 3) or not all(parts):
            raise PendingError(f"{path}:{number}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        if len(reason.split()) < 3:
            raise PendingError(f"{path}:{number}: the reason of {key} needs three words or more")
        found.append((number, key, parts[1], reason))
    return found


def check(path):
    text = Path(path).read_text() if Path(path).is_file() else ""
    errors = [f"{path}:{number}: {key} stands under the accuracy check {check_name}"
              for number, key, check_name, _ in rows(path) if check_name in ACCURACY]
    return text, errors


def kit_errors(report, corner):
    path = Path(report) / "models" / f"reference.{corner}.csv"
    if not path.is_file():
        raise PendingError(f"{path}: no reference report, run signoff first")
    errors = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"cell", "table", "own_ps", "kit_ps"} - set(reader.fieldnames or [])
        if missing:
            raise PendingError(f"{path}: no column {', '.join(sorted(missing))}")
        for number, row in enumerate(reader, 2):
            if row["table"] in OTHER_TABLES:
                continue
            if row["table"] not in MEDIAN_TABLES:
                raise PendingError(f"{path}:{number}: unknown table {row['table']!r}")
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise PendingError(f"{path}:{number}: unreadable entry") from None
            if kit == 0:
                raise PendingError(f"{path}:{number}: kit entry is zero")
            errors.setdefault(row["cell"], []).append((own - kit) / abs(kit) * 100)
    if not errors:
        raise PendingError(f"{path}: no entries")
    return errors


def kit_median(report, corner):
    return {cell: statistics.median([abs(error) for error in values])
            for cell, values in kit_errors(report, corner).items()}
