import math
from pathlib import Path

import pytest

from edrom.histogram import (KIT_EDGES, SHARE_EDGES, HistogramError, compare_ratios, counts, draw,
                             reference_errors, text)
from edrom.pending import PendingError

CASES = Path(__file__).parent / "cases"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
COMPARE_HEADER = "kind,net_or_arc,entry_or_state,frequency_or_slew,load,quantity,full,reduced,ratio\n"


def test_value_on_an_edge_goes_up():
    assert counts([0.01, 0.0099], SHARE_EDGES) == [1, 1, 0, 0, 0, 0, 0, 0]
    assert counts([-2, -2.0001], KIT_EDGES) == [0, 0, 0, 1, 1, 0, 0, 0, 0, 0]


def test_last_bin_takes_large_values():
    assert counts([1, 1e6, math.inf], SHARE_EDGES)[-1] == 3


def test_negative_share_fails():
    with pytest.raises(HistogramError, match="outside"):
        counts([0.5, -0.01], SHARE_EDGES)


def test_no_values_fail():
    with pytest.raises(HistogramError, match="no values"):
        counts([], KIT_EDGES)


def test_order_does_not_matter():
    values = [-30, 0, 3.5, 12, 0.2, -7]
    assert counts(values, KIT_EDGES) == counts(values[::-1], KIT_EDGES)


def test_text_names_bins_and_median():
    table = text("Kit error", [-30, 1, 25], KIT_EDGES, "%")
    assert "| below -20 | 1 |" in table and "| 0 to 2 | 1 |" in table and "| 20 and above | 1 |" in table
    assert table.rstrip().endswith("3 values, median 1 %.")


def report(tmp_path, content):
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / "reference.tt.csv").write_text(content)
    return tmp_path


def test_reference_errors_by_hand(tmp_path):
    # inv: +5, -10 and, on a negative kit delay, -10 %; dff: +15 and -1 %, its setup row left out
    errors = reference_errors(report(tmp_path, (CASES / "histogram_reference.csv").read_text()), "tt")
    assert errors.keys() == {"inv", "dff"}
    assert errors["inv"] == pytest.approx([5, -10, -10])
    assert errors["dff"] == pytest.approx([15, -1])


@pytest.mark.parametrize("content, message", [
    ("cell,arc,table,index,own_ps\ninv,A-Y,cell_rise,0 0,105\n", "no column kit_ps"),
    (HEADER + "inv,A-Y,combinational,cell_rize,0 0,105,100\n", r"reference\.tt\.csv:2: unknown table"),
    (HEADER + "inv,A-Y,combinational,cell_rise,0 0,1o5,100\n", r"reference\.tt\.csv:2: unreadable"),
    (HEADER + "inv,A-Y,combinational,cell_rise,0 0,105,0\n", r"reference\.tt\.csv:2: kit entry is zero"),
])
def test_bad_reference_fails(tmp_path, content, message):
    with pytest.raises(PendingError, match=message):
        reference_errors(report(tmp_path, content), "tt")


def test_missing_reference_fails(tmp_path):
    with pytest.raises(PendingError, match="no reference report"):
        reference_errors(tmp_path, "tt")


def test_compare_ratios_keep_arcs_and_constraints():
    assert compare_ratios([CASES / "histogram_compare.csv"]) == [
        ("histogram_compare", "A-Y", 0.03), ("histogram_compare", "A-Y", 0.0),
        ("histogram_compare", "CLK-D", 1.4)]


@pytest.mark.parametrize("content, message", [
    ("kind,net_or_arc,full,reduced\narc,A-Y,2.5e-11,2.51e-11\n", "inv.csv: no column ratio"),
    (COMPARE_HEADER + "delay,A-Y,A=1,1e-11,5e-16,cell_rise,2.5e-11,2.51e-11,0.03\n", "inv.csv:2: unknown kind"),
    (COMPARE_HEADER + "arc,A-Y,A=1,1e-11,5e-16,cell_rise,2.5e-11,2.51e-11,0.o3\n", "inv.csv:2: unreadable ratio"),
    (COMPARE_HEADER + "arc,A-Y,A=1,1e-11,5e-16,cell_rise,2.5e-11,2.51e-11,nan\n", "inv.csv:2: ratio nan"),
])
def test_bad_compare_table_fails(tmp_path, content, message):
    (tmp_path / "inv.csv").write_text(content)
    with pytest.raises(HistogramError, match=message):
        compare_ratios([tmp_path / "inv.csv"])


def test_missing_compare_table_fails(tmp_path):
    with pytest.raises(HistogramError, match="no compare table"):
        compare_ratios([tmp_path / "inv.csv"])


def test_draw_writes_png(tmp_path):
    path = tmp_path / "plots" / "share.png"
    draw([0.003, 0.04, 0.04, 0.7, 1.2], SHARE_EDGES, path, "Arcs against their bound", "share of the bound")
    assert path.read_bytes().startswith(b"\x89PNG")
