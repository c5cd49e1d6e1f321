import re
from pathlib import Path

import pytest

from edrom import mapping, sdf

CASES = Path(__file__).parent / "cases"
LIBRARY = Path(__file__).parent.parent / "liberty" / "edrom_tt.lib"
TABLE = CASES / "sdf_table.lib"
CHAIN = CASES / "sdf_chain.v"

HEADER = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "small")
 {timescale}
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE first)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y {rise} (0.040::0.040))
   )
  )
 )
)
"""


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return sdf.write_and_read(LIBRARY, CHAIN, "sdf_chain", tmp_path_factory.mktemp("written"))


def broken(written, folder, old, new):
    text = written.read_text()
    assert text.count(old) == 1
    copy = folder / "broken.sdf"
    copy.write_text(text.replace(old, new))
    number = text[:text.index(old)].count("\n") + 1
    return copy, number


def doubled(folder, factor=2):
    """A copy of the library with cell_rise of nand2_1 from A scaled by factor."""
    lines = LIBRARY.read_text().splitlines()
    start = lines.index('    cell ("sky130_fd_sc_hd__nand2_1") {')
    number = next(number for number in range(start, len(lines)) if "values(" in lines[number])
    while True:
        lines[number] = re.sub(r"-?\d[\d.e-]*", lambda match: repr(factor * float(match.group())), lines[number])
        if lines[number].endswith(");"):
            break
        number += 1
    copy = folder / "doubled.lib"
    copy.write_text("\n".join(lines) + "\n")
    return copy


# table interpolation

def test_table_off_the_grid_in_both_axes():
    assert sdf.table_value(TABLE, "table_inv", "A", "Y", "cell_rise", 0.2, 0.015) == pytest.approx(
        (1.0 + 2.0 + 1.5 + 3.0) / 4)


def test_table_in_the_last_interval_of_each_axis():
    # three quarters across 0.3 to 0.7 and 0.02 to 0.06
    value = 0.25 * 0.25 * 3.0 + 0.75 * 0.25 * 5.0 + 0.25 * 0.75 * 7.0 + 0.75 * 0.75 * 12.0
    assert sdf.table_value(TABLE, "table_inv", "A", "Y", "cell_rise", 0.6, 0.05) == pytest.approx(value)


def test_table_outside_the_index_extends_the_end_intervals():
    # load 0.004 is 0.6 of the first interval below 0.01, slew 0.9 is 1.5 of the last one
    slow = 1.5 - 0.6 * (3.0 - 1.5)
    fast = 2.5 - 0.6 * (5.0 - 2.5)
    assert sdf.table_value(TABLE, "table_inv", "A", "Y", "cell_rise", 0.9, 0.004) == pytest.approx(
        slow + 1.5 * (fast - slow))


def test_table_on_the_grid_gives_the_entry():
    assert sdf.table_value(TABLE, "table_inv", "A", "Y", "cell_rise", 0.3, 0.06) == 7.0


def test_template_with_swapped_variables_reads_load_first():
    # half across slew 0.1 to 0.3, three quarters across load 0.02 to 0.06
    value = (2.0 + 0.75 * (4.0 - 2.0)) + 0.5 * ((3.0 + 0.75 * (7.0 - 3.0)) - (2.0 + 0.75 * (4.0 - 2.0)))
    assert sdf.table_value(TABLE, "table_inv", "A", "Y", "cell_fall", 0.2, 0.05) == pytest.approx(value)


def test_missing_table_fails_naming_the_pin():
    with pytest.raises(sdf.SdfError, match=r"sdf_table.lib:\d+: pin Y of table_inv has no rise_transition from A"):
        sdf.table_value(TABLE, "table_inv", "A", "Y", "rise_transition", 0.2, 0.05)


# writing and reading

def test_chain_is_written_and_read_back(written):
    assert written.name == "sdf_chain.sdf"
    assert set(sdf.iopaths(written)) == {("first", "A", "Y"), ("second", "A", "Y"), ("second", "B", "Y")}


@pytest.mark.parametrize("old, new", [
    ("(IOPATH B Y (0.", "(IOPATH B Y (0.x"),
    ("(IOPATH A Y (0.0776", "(IOPATH A Z (0.0776"),
])
def test_garbled_sdf_is_not_read_back(written, tmp_path, old, new):
    copy, _ = broken(written, tmp_path, old, new)
    with pytest.raises(sdf.SdfError, match="sdf_read.log"):
        sdf.read_back(LIBRARY, CHAIN, "sdf_chain", copy, tmp_path)


# SDF reading

def test_iopaths_of_a_missing_file_fails(tmp_path):
    with pytest.raises(sdf.SdfError, match="none.sdf: no such SDF file"):
        sdf.iopaths(tmp_path / "none.sdf")


@pytest.mark.parametrize("old, new, says", [
    ("(IOPATH B Y (0.", "(IOPATH B Y (0.x", "cannot read delay"),
    ("(IOPATH B Y (", "(IOPATH B Y ((", "cannot read IOPATH"),
])
def test_iopaths_of_a_garbled_line_fails_naming_it(written, tmp_path, old, new, says):
    copy, number = broken(written, tmp_path, old, new)
    with pytest.raises(sdf.SdfError, match=rf"broken.sdf:{number}: {says}"):
        sdf.iopaths(copy)


def test_iopath_of_unequal_min_and_max_is_its_max(tmp_path):
    path = tmp_path / "small.sdf"
    path.write_text(HEADER.format(timescale="(TIMESCALE 1ns)", rise="(0.070::0.081)"))
    assert sdf.iopaths(path)[("first", "A", "Y")][0] == pytest.approx(0.081)


@pytest.mark.parametrize("timescale, rise", [
    ("(TIMESCALE 1ns)", 0.080),
    ("(TIMESCALE 100ps)", 0.008),
    ("(TIMESCALE 1 ps)", 0.00008),
    ("(TIMESCALE 10.0ns)", 0.8),
    ("", 0.080),
])
def test_iopaths_in_a_timescale(tmp_path, timescale, rise):
    path = tmp_path / "small.sdf"
    path.write_text(HEADER.format(timescale=timescale, rise="(0.080:0.080:0.080)"))
    assert sdf.iopaths(path)[("first", "A", "Y")][0] == pytest.approx(rise)


@pytest.mark.parametrize("timescale, rise, says", [
    ("(TIMESCALE 3ns)", "(0.080::0.080)", "small.sdf:4: TIMESCALE"),
    ("(TIMESCALE 1ns)", "(0.081::0.080)", "small.sdf:10: the max of \\(0.081::0.080\\) is not the largest"),
    ("(TIMESCALE 1ns)", "()", "small.sdf:10: cannot read delay"),
])
def test_iopaths_refuses_a_timescale_or_a_triple(tmp_path, timescale, rise, says):
    path = tmp_path / "small.sdf"
    path.write_text(HEADER.format(timescale=timescale, rise=rise))
    with pytest.raises(sdf.SdfError, match=says):
        sdf.iopaths(path)


# the second computation

def test_nand2_of_the_chain_agrees_with_its_tables(tmp_path):
    compared = sdf.check_iopath(LIBRARY, CHAIN, "sdf_chain", tmp_path, "second")
    assert [(item.related, item.edge) for item in compared] == [("A", "rise"), ("A", "fall"), ("B", "rise"),
                                                                ("B", "fall")]
    assert all(item.load == mapping.LOAD for item in compared)
    assert [item.slew for item in compared if item.related == "B"] == [mapping.SLEW, mapping.SLEW]


def test_inverter_of_the_chain_is_loaded_by_the_nand2(tmp_path):
    rise, fall = sdf.check_iopath(LIBRARY, CHAIN, "sdf_chain", tmp_path, "first")

    # rise_capacitance and fall_capacitance of pin A of nand2_1
    assert (rise.load, fall.load) == pytest.approx((0.002147989, 0.002115791), abs=1e-6)


def test_doubled_table_fails_giving_both_delays(tmp_path):
    with pytest.raises(sdf.SdfError, match=r"IOPATH A Y rise of second is 0\.0727\d+ ns, .* gives 0\.1455\d+ ns"):
        sdf.check_iopath(LIBRARY, CHAIN, "sdf_chain", tmp_path / "sdf", "second", tables=doubled(tmp_path))


@pytest.mark.parametrize("factor, fails", [(1.0099, False), (1.0101, True), (0.9901, False), (0.9899, True)])
def test_iopath_just_inside_and_just_past_one_percent(tmp_path, factor, fails):
    tables = doubled(tmp_path, factor)
    if fails:
        with pytest.raises(sdf.SdfError, match=r"IOPATH A Y rise of second"):
            sdf.check_iopath(LIBRARY, CHAIN, "sdf_chain", tmp_path / "sdf", "second", tables=tables)
    else:
        sdf.check_iopath(LIBRARY, CHAIN, "sdf_chain", tmp_path / "sdf", "second", tables=tables)

