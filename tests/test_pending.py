import shutil
from pathlib import Path

import pytest

from edrom.pending import PendingError, check, kit_median, rows

CASES = Path(__file__).parent / "cases"


def test_rows_outside_accuracy_checks_pass():
    text, errors = check(CASES / "pending_good.txt")
    assert errors == []
    assert "mux4_1" in text
    assert [key for _, key, _, _ in rows(CASES / "pending_good.txt")] == [
        "edrom:liberty:sky130_fd_sc_hd__mux4_1/tt/present", "brief:unbuilt:spef"]


@pytest.mark.parametrize("name", ["arcs", "reference", "compare"])
def test_row_under_accuracy_check_is_refused(name):
    _, errors = check(CASES / f"pending_{name}.txt")
    assert len(errors) == 1 and name in errors[0]


@pytest.mark.parametrize("name, check_name", [("arcs_tool", "arcs"), ("reference_tool", "reference")])
def test_tool_reason_does_not_lift_an_accuracy_check(name, check_name):
    _, errors = check(CASES / f"pending_{name}.txt")
    assert len(errors) == 1 and f"accuracy check {check_name}" in errors[0]


@pytest.mark.parametrize("name", ["no_reason", "short_reason", "bad_key"])
def test_garbled_row_fails_with_line(name):
    with pytest.raises(PendingError, match=r"pending_.*\.txt:1:"):
        rows(CASES / f"pending_{name}.txt")


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        check(tmp_path / "pending")


def report(tmp_path, case):
    folder = tmp_path / "models"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "reference.tt.csv")
    return tmp_path


def test_kit_median_by_hand(tmp_path):
    # cellA errors 10, 5, 20 %: median 10; cellB errors 25, 2.5 %: median 13.75
    medians = kit_median(report(tmp_path, "reference_two_cells.csv"), "tt")
    assert medians == pytest.approx({"cellA": 10.0, "cellB": 13.75})


def test_kit_median_leaves_constraints_out(tmp_path):
    # the delays and slews of cellA err by 10, 5 and 20 %, its constraints by 200 %
    assert kit_median(report(tmp_path, "reference_constraints.csv"), "tt") == pytest.approx({"cellA": 10.0})


@pytest.mark.parametrize("case, message", [
    ("reference_garbled.csv", r"reference\.tt\.csv:2: unreadable"),
    ("reference_unknown_table.csv", r"reference\.tt\.csv:2: unknown table 'cell_rize'"),
    ("reference_no_table.csv", "no column table"),
    ("reference_no_kit.csv", "no column kit_ps"),
    ("reference_zero_kit.csv", r"reference\.tt\.csv:2: kit entry is zero"),
])
def test_kit_median_bad_report_fails(tmp_path, case, message):
    with pytest.raises(PendingError, match=message):
        kit_median(report(tmp_path, case), "tt")


def test_kit_median_missing_report_fails(tmp_path):
    with pytest.raises(PendingError, match="no reference report"):
        kit_median(tmp_path, "tt")
