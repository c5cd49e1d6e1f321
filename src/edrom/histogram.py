import bisect
import csv
import math
import statistics
from pathlib import Path

from .pending import kit_errors

SHARE_EDGES = (0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, math.inf)
KIT_EDGES = (-math.inf, -20, -10, -5, -2, 0, 2, 5, 10, 20, math.inf)
KINDS = {"ac", "capacitance", "arc", "constraint"}
COUNTED = {"arc", "constraint"}


class HistogramError(Exception):
    pass


def reference_errors(report, corner):
    return kit_errors(report, corner)


def compare_ratios(paths):
    found = []
    for path in map(Path, paths):
        if not path.is_file():
            raise HistogramError(f"{path}: no compare table, run compare first")
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"kind", "net_or_arc", "ratio"} - set(reader.fieldnames or [])
            if missing:
                raise HistogramError(f"{path}: no column {', '.join(sorted(missing))}")
            for number, row in enumerate(reader, 2):
                if row["kind"] not in KINDS:
                    raise HistogramError(f"{path}:{number}: unknown kind {row['kind']!r}")
                if row["kind"] not in COUNTED:
                    continue
                try:
                    ratio = float(row["ratio"])
                except (TypeError, ValueError):
                    raise HistogramError(f"{path}:{number}: unreadable ratio") from None
                if not math.isfinite(ratio) or ratio < 0:
                    raise HistogramError(f"{path}:{number}: ratio {row['ratio']} is not a finite share >= 0")
                found.append((path.stem, row["net_or_arc"], ratio))
    return found


def counts(values, edges):
    if not values:
        raise HistogramError("no values to count")
    found = [0] * (len(edges) - 1)
    for value in values:
        if not edges[0] <= value <= edges[-1]:
            raise HistogramError(f"value {value} lies outside {edges[0]:g} to {edges[-1]:g}")
        # the top edge is closed, so a value on it counts in the last bin
        found[min(bisect.bisect_right(edges, value) - 1, len(found) - 1)] += 1
    return found


def labels(edges):
    found = []
    for low, high in zip(edges, edges[1:]):
        if low == -math.inf:
            found.append(f"below {high:g}")
        elif high == math.inf:
            found.append(f"{low:g} and above")
        else:
            found.append(f"{low:g} to {high:g}")
    return found


def text(title, values, edges, unit):
    heading = f"bin ({unit})" if unit else "bin"
    lines = [f"## {title}", "", f"| {heading} | count |", "|---|---|"]
    lines += [f"| {label} | {count} |" for label, count in zip(labels(edges), counts(values, edges))]
    suffix = f" {unit}" if unit else ""
    lines += ["", f"{len(values)} values, median {statistics.median(values):.3g}{suffix}."]
    return "\n".join(lines) + "\n"


def draw(values, edges, path, title, xlabel):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    found = counts(values, edges)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    try:
        positions = range(len(found))
        axes.bar(positions, found, color="tab:blue")
        axes.set_xticks(positions, labels(edges), rotation=30, ha="right")
        axes.set_title(title)
        axes.set_xlabel(xlabel)
        axes.set_ylabel("count")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        figure.tight_layout()
        figure.savefig(path, dpi=120)
    finally:
        pyplot.close(figure)
