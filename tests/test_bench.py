import importlib.util
from pathlib import Path

import pytest

from edrom import sim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
GOOD = CASES / "bench_timing.txt"

spec = importlib.util.spec_from_file_location("bench_transient", ROOT / "benchmarks" / "transient.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
SUPPLIES = {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
THRESHOLDS = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
              "slew_lower_rise": 0.2, "slew_upper_rise": 0.8, "slew_lower_fall": 0.2, "slew_upper_fall": 0.8}
POINT = (1e-12, 1e-18)


def stand_in(netlist):
    return sim.Bench("char_rc", (CASES / f"{netlist}.spice").resolve(), PORTS, SUPPLIES, 1.8, 25.0, THRESHOLDS, 1.0)


def timed(name, netlist, point=POINT):
    test_bench = stand_in(netlist)
    return bench.timed_deck(name, test_bench, "A", "X", {}, "positive_unate", point)


# counts

def test_negative_elements():
    assert bench.count(CASES / "bench_negative.spice") == {
        "nodes": 10, "resistors": 4, "capacitors": 5, "negative_resistors": 1, "negative_capacitors": 3}


# timing lines

def test_good_log():
    found = bench.timing(GOOD)
    assert found["cpu_seconds"] == pytest.approx((3641937063 - 3424294140) * 1e-9, rel=1e-12)
    assert found["ngspice_seconds"] == pytest.approx(0.204417)
    assert (found["timepoints"], found["iterations"]) == (427, 1350)


LINES = ["edrom cpu start = 3424294140", "edrom cpu end = 3641937063", "Transient analysis time = 0.204417",
         "Transient timepoints = 427", "Transient iterations = 1350"]


def variant(tmp_path, old, new):
    text = GOOD.read_text()
    assert text.count(old + "\n") == 1
    path = tmp_path / "variant.txt"
    path.write_text(text.replace(old + "\n", new))
    return path


@pytest.mark.parametrize("line", LINES)
def test_missing_line(tmp_path, line):
    with pytest.raises(bench.BenchError, match="no '"):
        bench.timing(variant(tmp_path, line, ""))


@pytest.mark.parametrize("line", LINES)
def test_garbled_value(tmp_path, line):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.timing(variant(tmp_path, line, line[:-1] + "#" + line[-1] + "\n"))


@pytest.mark.parametrize("line", LINES)
def test_empty_value(tmp_path, line):
    name = line.split(" = ")[0]
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.timing(variant(tmp_path, line, f"{name} =\n"))


def test_line_without_value_is_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="no 'Transient timepoints'"):
        bench.timing(variant(tmp_path, "Transient timepoints = 427", "Transient timepoints 427\n"))


def test_second_line(tmp_path):
    with pytest.raises(bench.BenchError, match="second"):
        bench.timing(variant(tmp_path, "edrom cpu end = 3641937063",
                             "edrom cpu end = 3641937063\nedrom cpu end = 3641937064\n"))


def test_probe_backwards(tmp_path):
    with pytest.raises(bench.BenchError, match="cpu probe went"):
        bench.timing(variant(tmp_path, "edrom cpu end = 3641937063", "edrom cpu end = 3424294139\n"))


def test_no_log(tmp_path):
    with pytest.raises(bench.BenchError, match="no such log"):
        bench.timing(tmp_path / "absent.log")


# median and ratio

@pytest.mark.parametrize("values", [[0.30, 0.10, 0.20], [0.20, 0.10, 0.30], [0.10, 0.20, 0.30], [0.30, 0.20, 0.10]])
def test_median(values):
    assert bench.median(values) == pytest.approx(0.20)


def test_median_of_none():
    with pytest.raises(bench.BenchError):
        bench.median([])


def test_ratio_in_both_orders():
    assert bench.ratio(0.3, 0.2) == pytest.approx(1.5)
    assert bench.ratio(0.2, 0.3) == pytest.approx(2 / 3)
    with pytest.raises(bench.BenchError):
        bench.ratio(0.3, 0.0)


def test_summary_against_full():
    rows = [{"cell": "cell", "netlist": kind, "repeat": repeat, "cpu_seconds": seconds, "ngspice_seconds": seconds,
             "timepoints": 10, "iterations": 30}
            for kind, runs in (("full", [0.4, 0.2, 0.3]), ("reduced", [0.9, 0.6, 0.3]), ("plain", [0.1, 0.3, 0.2]))
            for repeat, seconds in enumerate(runs)]
    summary = bench.summarise(rows)
    assert summary[("cell", "full")]["median"] == pytest.approx(0.3)
    assert summary[("cell", "reduced")]["ratio"] == pytest.approx(2.0)
    assert summary[("cell", "plain")]["ratio"] == pytest.approx(2 / 3)


def test_counts_must_repeat():
    rows = [{"cell": "cell", "netlist": "full", "repeat": repeat, "cpu_seconds": 0.1, "ngspice_seconds": 0.1,
             "timepoints": points, "iterations": 30} for repeat, points in enumerate((10, 10, 11))]
    with pytest.raises(bench.BenchError, match="differ between repeats"):
        bench.summarise(rows)


# decks

def test_decks_differ_only_in_include():
    decks = {"full": timed("deck", "char_rc"), "reduced": timed("deck", "char_inverting_rc"),
             "plain": timed("deck", "char_capacitor")}
    bench.only_include_differs(decks)
    text = decks["full"].text
    assert text.count("cputime.py start") == 1 and text.count("cputime.py end") == 1
    assert text.index("cputime.py start") < text.index("tran ") < text.index("cputime.py end")
    assert "rusage trantime tranpoints traniter" in text


def test_decks_with_another_point():
    decks = {"full": timed("deck", "char_rc"), "reduced": timed("deck", "char_rc", (2e-12, 1e-18))}
    with pytest.raises(bench.BenchError, match="more than .include"):
        bench.only_include_differs(decks)


def test_runs_in_ngspice(tmp_path):
    deck = timed("bench_probe", "char_rc")
    logs = tmp_path / "logs"
    logs.mkdir()
    rows = bench.measure(("char_rc", {kind: deck for kind in bench.KINDS}, 1, tmp_path / "run", logs))
    assert [row["netlist"] for row in rows] == list(bench.KINDS)
    for row in rows:
        assert row["cpu_seconds"] > 0
        assert row["timepoints"] > 0 and row["iterations"] > 0
        assert (row["timepoints"], row["iterations"]) == (rows[0]["timepoints"], rows[0]["iterations"])
