import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from edrom import findings, order, pending

CASES = Path(__file__).parent / "cases"

TRUE = {"intercept": -1.0, "order": -0.25, "nets": 0.02, "log10 resistance": 0.3, "log10 slowest time constant": 0.1}


def entry(name, offset=0.0, noise=None, slope=TRUE["order"], floor=1e-13, nets=10, resistance=1e4,
          slowest=1e-13):
    """A cell of the study whose worst port AC error follows the true model."""
    rows = []
    for number in order.ORDERS:
        value = (TRUE["intercept"] + slope * number + TRUE["nets"] * nets
                 + TRUE["log10 resistance"] * math.log10(resistance)
                 + TRUE["log10 slowest time constant"] * math.log10(slowest) + offset)
        if noise is not None:
            value += noise.normal(0, 0.05)
        rows.append({"net": "A", "order": str(number), "worst": 10 ** value, "up_to_fmax": 10 ** value / 10,
                     "break_frequency": None})
    return {"cell": name, "f_max": 1e9, "nets": rows, "floors": {"A": floor / 2},
            "features": {"nets": nets, "resistance": resistance, "slowest": slowest}}


def pool(count=12, planted=None):
    """Cells of the true model with 0.05 decade of noise on each point, from a fixed seed."""
    noise = np.random.default_rng(0)
    cells = {}
    for number in range(count):
        name = f"cell{number}"
        cells[name] = entry(name, offset=2.0 if name == planted else 0.0, noise=noise,
                            nets=int(noise.integers(4, 60)), resistance=10 ** noise.uniform(3, 5),
                            slowest=10 ** noise.uniform(-14, -12))
    return cells


# regression

def test_planted_outlier_is_found_in_both_orders_of_the_pool():
    cells = pool(planted="cell4")
    forward, _ = findings.regression(cells)
    backward, _ = findings.regression(dict(reversed(list(cells.items()))))
    assert list(forward.outliers) == list(backward.outliers) == ["cell4"]
    assert "scaled deviations" in forward.outliers["cell4"]


def test_pool_without_an_outlier_flags_none():
    result, points = findings.regression(pool())
    assert result.outliers == {}
    assert len(points) == 12 * len(order.ORDERS)


def test_fitted_slope_against_least_squares():
    cells = pool()
    result, points = findings.regression(cells)
    X = np.array([(1.0, *point.features) for point in points])
    y = np.log10([point.error for point in points])
    exact, *_ = np.linalg.lstsq(X, y, rcond=None)
    assert result.coefficients["order"] == pytest.approx(exact[1], rel=1e-2)
    assert result.coefficients["order"] == pytest.approx(TRUE["order"], rel=2e-2)


@pytest.mark.parametrize("scale, flagged", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_outlier_just_inside_and_just_past_three_deviations(scale, flagged):
    # sorted with x last, the median is 0.05 and the median deviation 0.15, so the
    # limit is 0.05 + 3 * 1.4826 * 0.15
    limit = 0.05 + 3 * findings.MAD_SCALE * 0.15
    medians = {"a": 0.0, "b": 0.1, "c": -0.1, "d": 0.2, "e": -0.2, "x": limit * scale}
    assert ("x" in findings.flag(medians)) == flagged
    assert list(findings.flag(dict(reversed(list(medians.items()))))) == (["x"] if flagged else [])


def test_pool_too_small_fails():
    cells = pool(count=2)
    with pytest.raises(findings.FindingsError, match="a pool of 2 cells and 14 points is too small"):
        findings.regression(cells)
    with pytest.raises(findings.FindingsError, match="too few to judge"):
        findings.flag({"a": 0.0, "b": 1.0})


def test_pool_of_equal_residuals_is_undecided():
    with pytest.raises(findings.FindingsError, match="median absolute deviation of the pool is zero"):
        findings.flag({"a": 0.5, "b": 0.5, "c": 0.5, "d": 1.0})


def test_error_that_does_not_fall_is_an_outlier():
    cells = pool()
    cells["cell2"] = entry("cell2", slope=0.0, nets=20)
    result, _ = findings.regression(cells)
    assert "does not fall with order" in result.outliers["cell2"]


def test_error_at_the_rounding_floor_is_clipped_and_marked():
    cell = entry("low", offset=-20.0, floor=1e-13)
    points = findings.points_of({"low": cell})
    assert all(point.clipped and point.error == 1e-13 for point in points)
    assert not any(point.clipped for point in findings.points_of({"high": entry("high")}))


# findings per cell

def test_order_needed_by_port_ac_and_arcs():
    cell = entry("x")
    cell["nets"] = [{"net": "A", "order": label, "worst": 1.0, "up_to_fmax": value, "break_frequency": None}
                    for label, value in zip(order.LABELS, (0.2, 0.06, 0.05, 0.01, 0.01, 0.01, 0.01, 0.2))]
    cell["arcs"] = {}
    assert findings.order_needed(cell) == 2
    cell["arcs"] = {"2": {"A_X": {"worst": 1.01}}, "3": {"A_X": {"worst": 0.99}}}
    assert findings.order_needed(cell) == 3
    cell["arcs"]["3"]["A_X"]["worst"] = 1.5
    cell["arcs"].update({label: {"A_X": {"worst": 2.0}} for label in ("4", "6", "8")})
    assert findings.order_needed(cell) is None


@pytest.mark.parametrize("text, says", [
    (None, "no order study"),
    ("{not json", "not an order study record"),
    (json.dumps({"run": "r", "cells": [{"cell": "x"}]}), "not an order study record"),
    (json.dumps({"cells": []}), "not an order study record"),
])
def test_missing_or_garbled_study_fails(tmp_path, text, says):
    path = tmp_path / "order.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(findings.FindingsError, match=says):
        findings.read_study(path)


# the report

def study_record(path, cells):
    for name, cell in cells.items():
        size = {"nodes": 10, "resistors": 12, "capacitors": 14, "negative": 2}
        cell.update({"sizes": {label: size for label in ["full", "plain"] + order.LABELS},
                     "cell_orders": {label: 0 if label == order.FMAX else int(label) for label in order.LABELS},
                     "grew": {label: ["A"] for label in order.LABELS}, "arcs": {},
                     "cpu": {label: 1.5 for label in ["full", "plain"] + order.LABELS}})
    path.write_text(json.dumps({"run": "a test run", "cells": list(cells.values())}))


def test_findings_report_of_a_pool(tmp_path):
    cells = pool()
    study_record(tmp_path / "order.json", cells)
    (tmp_path / "compare").mkdir()
    for name in cells:
        shutil.copy(CASES / "histogram_compare.csv", tmp_path / "compare" / f"{name}.csv")
    (tmp_path / "signoff" / "models").mkdir(parents=True)
    shutil.copy(CASES / "histogram_reference.csv", tmp_path / "signoff" / "models" / "reference.tt.csv")
    text, result = findings.findings(tmp_path / "order.json", tmp_path / "compare", tmp_path / "signoff", "tt",
                                     list(cells), tmp_path / "figures", "a test")
    assert result.outliers == {}
    assert "## Regression" in text and "| order |" in text and "not in the written library" in text
    assert (tmp_path / "figures" / "reduced_against_full.png").read_bytes().startswith(b"\x89PNG")
    (tmp_path / "signoff" / "models" / "reference.tt.csv").unlink()
    with pytest.raises(pending.PendingError, match="no reference report"):
        findings.findings(tmp_path / "order.json", tmp_path / "compare", tmp_path / "signoff", "tt", list(cells),
                          tmp_path / "figures", "a test")
    with pytest.raises(findings.FindingsError, match="no study of nocell"):
        findings.findings(tmp_path / "order.json", tmp_path / "compare", tmp_path / "signoff", "tt", ["nocell"],
                          tmp_path / "figures", "a test")


def test_distance_in_scaled_deviations_by_hand():
    # the pool's median is 0.1 and its deviations 0.4, 0.1, 0, 0.2 and 0.6 have the median 0.2
    medians = {"a": -0.3, "b": 0.0, "c": 0.1, "d": 0.3, "e": 0.7}
    found = findings.distances(medians)
    assert found["e"] == pytest.approx(0.6 / (1.4826 * 0.2), rel=1e-9)
    assert found["c"] == 0.0
