import json
import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from sklearn.linear_model import HuberRegressor

from . import histogram, order, pending

FEATURES = ("order", "nets", "log10 resistance", "log10 slowest time constant")
# Huber's usual threshold in standard deviations, and a light ridge term on the
# standardised features
EPSILON = 1.35
ALPHA = 1e-4
ITERATIONS = 1000
DEVIATIONS = 3.0
# the median absolute deviation times this estimates the standard deviation of a normal pool
MAD_SCALE = 1.4826
MIN_CELLS = 3


class FindingsError(Exception):
    pass


@dataclass
class Point:
    cell: str
    order: int
    error: float
    clipped: bool
    features: tuple


@dataclass
class Regression:
    intercept: float
    coefficients: dict
    residuals: dict
    medians: dict
    outliers: dict = field(default_factory=dict)
    iterations: int = 0


# study record

def read_study(path):
    path = Path(path)
    if not path.is_file():
        raise FindingsError(f"{path}: no order study, run edrom study order first")
    try:
        record = json.loads(path.read_text())
        run = str(record["run"])
        cells = {entry["cell"]: entry for entry in record["cells"]}
        for entry in cells.values():
            for key in ("f_max", "nets", "floors", "features", "sizes", "cell_orders", "grew", "cpu", "arcs"):
                entry[key]
            for net in entry["nets"]:
                float(net["worst"]), float(net["up_to_fmax"]), net["order"], net["net"]
    except (ValueError, KeyError, TypeError) as error:
        raise FindingsError(f"{path}: not an order study record ({type(error).__name__}: {error})") from None
    return run, cells


def worst_by_order(entry, key="worst"):
    table = {}
    for net in entry["nets"]:
        table[net["order"]] = max(table.get(net["order"], 0.0), float(net[key]))
    return table


def floor_of(entry):
    return 2 * max(entry["floors"].values(), default=order.ROUNDING)


# regression

def points_of(cells):
    """log10 of each cell's worst port AC error at every order, clipped at its rounding floor."""
    points = []
    for name, entry in cells.items():
        worst = worst_by_order(entry)
        features = entry["features"]
        floor = floor_of(entry)
        for order_number in order.ORDERS:
            label = str(order_number)
            if label not in worst:
                continue
            error = worst[label]
            points.append(Point(name, order_number, max(error, floor), error <= floor,
                                (order_number, features["nets"], math.log10(features["resistance"]),
                                 math.log10(features["slowest"]))))
    return points


def fit(points):
    """HuberRegressor on log10 of the error, each feature standardised over the pool."""
    cells = sorted({point.cell for point in points})
    if len(cells) < MIN_CELLS or len(points) <= len(FEATURES) + 1:
        raise FindingsError(f"a pool of {len(cells)} cells and {len(points)} points is too small to fit "
                            f"{len(FEATURES)} features (at least {MIN_CELLS} cells and {len(FEATURES) + 2} points)")
    X = np.array([point.features for point in points], dtype=float)
    y = np.log10([point.error for point in points])
    centre = X.mean(axis=0)
    spread = X.std(axis=0)
    # a feature equal on every cell carries nothing beside the intercept
    spread[spread == 0] = 1.0
    model = HuberRegressor(epsilon=EPSILON, alpha=ALPHA, max_iter=ITERATIONS, fit_intercept=True)
    model.fit((X - centre) / spread, y)
    if model.n_iter_ >= ITERATIONS:
        raise FindingsError(f"the regression did not converge in {ITERATIONS} iterations")
    coefficients = model.coef_ / spread
    intercept = float(model.intercept_ - coefficients @ centre)
    residuals = {}
    for point, value in zip(points, y - (X @ coefficients + intercept)):
        residuals.setdefault(point.cell, []).append(float(value))
    medians = {cell: statistics.median(values) for cell, values in residuals.items()}
    return Regression(intercept, dict(zip(FEATURES, map(float, coefficients))), residuals, medians,
                      iterations=int(model.n_iter_))


def distances(medians):
    """Each cell's median residual from the median of the pool, in scaled median
    absolute deviations."""
    values = list(medians.values())
    if len(values) < MIN_CELLS:
        raise FindingsError(f"{len(values)} cells are too few to judge an outlier (at least {MIN_CELLS})")
    centre = statistics.median(values)
    deviation = MAD_SCALE * statistics.median(abs(value - centre) for value in values)
    if deviation == 0:
        raise FindingsError("the median absolute deviation of the pool is zero, so no outlier can be judged")
    return {cell: abs(value - centre) / deviation for cell, value in medians.items()}


def flag(medians):
    """Cells whose median residual lies more than three scaled median absolute
    deviations from the median of the pool."""
    centre = statistics.median(medians.values())
    return {cell: f"its median residual {medians[cell]:+.3g} lies {distance:.2f} scaled deviations from the "
                  f"pool's {centre:+.3g}"
            for cell, distance in distances(medians).items() if distance > DEVIATIONS}


def falls(points):
    """Cells whose clipped error at their highest order is not below the one at order 0."""
    found = {}
    for cell in sorted({point.cell for point in points}):
        series = sorted((point.order, point.error) for point in points if point.cell == cell)
        if len(series) > 1 and not series[-1][1] < series[0][1]:
            found[cell] = (f"its error does not fall with order ({series[0][1]:.3g} at order {series[0][0]}, "
                           f"{series[-1][1]:.3g} at order {series[-1][0]})")
    return found


def regression(cells):
    points = points_of(cells)
    result = fit(points)
    result.outliers = flag(result.medians)
    for cell, reason in falls(points).items():
        result.outliers[cell] = "; ".join(filter(None, [result.outliers.get(cell), reason]))
    return result, points


# findings per cell

def order_needed(entry):
    """The least order at which every net meets the port AC bound up to f_max and every
    arc of the study, where it ran, meets its bound."""
    ac = worst_by_order(entry, "up_to_fmax")
    for order_number in order.ORDERS:
        label = str(order_number)
        if ac.get(label, 0.0) > order.BOUND:
            continue
        arcs = entry["arcs"].get(label)
        if arcs and any(arc["worst"] > 1 for arc in arcs.values()):
            continue
        return order_number
    return None


def text_of(value, digits=3):
    return "none" if value is None else f"{value:.{digits}g}"


def cell_section(name, entry, regression_result, medians, misses):
    labels = order.LABELS
    worst = worst_by_order(entry)
    up_to = worst_by_order(entry, "up_to_fmax")
    breaks = {}
    for net in entry["nets"]:
        if net["break_frequency"] is not None:
            breaks[net["order"]] = min(breaks.get(net["order"], math.inf), net["break_frequency"])
    needed = order_needed(entry)
    arcs_run = bool(entry["arcs"])
    summary = (f"f_max {entry['f_max']:.4g} Hz, f_max order {entry['cell_orders'][order.FMAX]}, order needed "
               f"{needed if needed is not None else 'none up to order 8'}")
    if not arcs_run:
        summary += " (port AC alone, the arcs were not run at each order)"
    if name in medians:
        summary += f", kit median {medians[name]:.2f}%."
    else:
        summary += ", not in the written library, so no kit median."
    lines = [f"### {name}", "", summary, ""]
    lines += ["| order | " + " | ".join(labels) + " |", "|---|" + "---|" * len(labels),
              "| port AC to the fastest mode | " + " | ".join(text_of(worst.get(label)) for label in labels) + " |",
              "| port AC to f_max | " + " | ".join(text_of(up_to.get(label)) for label in labels) + " |",
              "| least break frequency (Hz) | " + " | ".join(text_of(breaks.get(label)) for label in labels) + " |",
              "| nodes, R, C | " + " | ".join(
                  f"{entry['sizes'][label]['nodes']}, {entry['sizes'][label]['resistors']}, "
                  f"{entry['sizes'][label]['capacitors']}" for label in labels) + " |",
              "| negative elements | " + " | ".join(str(entry["sizes"][label]["negative"]) for label in labels) + " |",
              "| nets that grew | " + " | ".join(str(len(entry["grew"][label])) for label in labels) + " |"]
    if arcs_run:
        lines.append("| worst arc (share of bound) | " + " | ".join(
            text_of(max((arc["worst"] for arc in entry["arcs"][label].values()), default=None))
            for label in labels) + " |")
    full = entry["sizes"]["full"]
    cpu = entry["cpu"]
    lines += ["", f"The extracted netlist has {full['nodes']} nodes, {full['resistors']} resistors and "
                  f"{full['capacitors']} capacitors. At the f_max order the nets "
                  f"{', '.join(entry['grew'][order.FMAX]) or 'none'} grew."]
    if cpu:
        lines.append(f"Transient CPU time of one deck: full {cpu['full']:.3g} s, reduced at the f_max order "
                     f"{cpu[order.FMAX]:.3g} s ({cpu[order.FMAX] / cpu['full']:.2f} of full), plain "
                     f"{cpu['plain']:.3g} s ({cpu['plain'] / cpu['full']:.2f}).")
    if misses:
        worst = sorted(misses, key=lambda miss: -miss[2])
        lines.append(f"{len(misses)} items of the comparison at the f_max order miss their bound, the worst "
                     + ", ".join(f"{arc} at {ratio:.2f} of the bound" for _, arc, ratio in worst[:3]) + ".")
    else:
        lines.append("Every arc of the comparison at the f_max order meets its bound.")
    reason = regression_result.outliers.get(name)
    distance = distances(regression_result.medians)[name]
    lines.append(f"Outlier: {reason}." if reason else
                 f"Not an outlier (median residual {regression_result.medians[name]:+.3g}, {distance:.2f} scaled "
                 "deviations from the pool).")
    return lines + [""]


def report(run, cells, result, points, medians, misses, histograms, command):
    lines = ["# Findings", "", f"Run: {command}, from the order study {run}.", "",
             "| cell | f_max order | order needed | kit median | outlier |", "|---|---|---|---|---|"]
    for name, entry in cells.items():
        needed = order_needed(entry)
        lines.append(f"| {name} | {entry['cell_orders'][order.FMAX]} | "
                     f"{needed if needed is not None else 'none'} | "
                     f"{f'{medians[name]:.2f}%' if name in medians else 'not written'} | "
                     f"{'yes' if name in result.outliers else 'no'} |")
    clipped = sum(point.clipped for point in points)
    lines += ["", "## Regression", "",
              f"A HuberRegressor (epsilon {EPSILON}, alpha {ALPHA}) fitted to log10 of each cell's worst port AC "
              f"error against order, pooled over {len(cells)} cells and {len(points)} points, {clipped} of them "
              "clipped at their rounding floor. A cell is an outlier when its median residual lies more than "
              f"{DEVIATIONS:g} scaled median absolute deviations from the pool, or when its error does not fall "
              "with order.", "",
              "| term | coefficient |", "|---|---|", f"| intercept | {result.intercept:.4g} |"]
    lines += [f"| {name} | {value:.4g} |" for name, value in result.coefficients.items()]
    lines += ["", "## Cells", ""]
    for name, entry in cells.items():
        lines += cell_section(name, entry, result, medians, misses[name])
    return "\n".join(lines) + "\n" + histograms


def findings(study_path, compare_folder, reference, corner, names, figures, command):
    run, cells = read_study(study_path)
    missing = [name for name in names if name not in cells]
    if missing:
        raise FindingsError(f"{study_path}: no study of {', '.join(missing)}")
    cells = {name: cells[name] for name in names}
    result, points = regression(cells)
    items = histogram.compare_ratios([Path(compare_folder) / f"{name}.csv" for name in names])
    misses = {name: [item for item in items if item[0] == name and item[2] > 1] for name in names}
    medians = pending.kit_median(reference, corner)
    kit = [value for values in histogram.reference_errors(reference, corner).values() for value in values]
    shares = [ratio for _, _, ratio in items]

    figures = Path(figures)
    histogram.draw(shares, histogram.SHARE_EDGES, figures / "reduced_against_full.png",
                   "reduced against full", "error as a share of the bound")
    histogram.draw(kit, histogram.KIT_EDGES, figures / "liberty_against_kit.png",
                   "written Liberty against the kit", "error against the kit's table (%)")
    texts = "\n".join([
        histogram.text("Reduced against full", shares, histogram.SHARE_EDGES, "share of the bound"),
        f"Every arc and constraint item of the comparison at the f_max order, drawn in "
        f"{figures / 'reduced_against_full.png'}.", "",
        histogram.text("Written Liberty against the kit", kit, histogram.KIT_EDGES, "%"),
        f"Every delay and slew entry of signoff's reference report, drawn in "
        f"{figures / 'liberty_against_kit.png'}."]) + "\n"
    return report(run, cells, result, points, medians, misses, texts, command), result
