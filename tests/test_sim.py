import math
import re
from pathlib import Path

import pytest

from edrom import config, sim

CASES = Path(__file__).parent / "cases"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
SUPPLIES = {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
THRESHOLDS = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
              "slew_lower_rise": 0.2, "slew_upper_rise": 0.8, "slew_lower_fall": 0.2, "slew_upper_fall": 0.8}
RC = 1e3 * 1e-12


def bench(name, models=None, section="", cell=None):
    return sim.Bench(cell or name, (CASES / f"{name}.spice").resolve(), PORTS, SUPPLIES, 1.8, 25.0,
                     THRESHOLDS, 1.0, models, section)


# The step is a ramp of 1 ps (20 to 80%) against RC = 1 ns, and the load is 1 aF, so the
# ideal values are 0.693 RC and 1.386 RC to well under 0.1%. A tolerance of 0.5% still
# catches a factor of 2, a 10 to 90% slew (2.197 RC), or a measurement taken on the other
# edge, which is off by the whole settling time or never crosses.
STEP = [(1e-12, 1e-18)]
TOLERANCE = 0.005
# pytest.approx also passes anything within 1e-12 unless abs is given, which is wider than
# every capacitance and most times here, so each comparison sets abs=0.


@pytest.mark.parametrize("name, sense", [("char_rc", "positive_unate"),
                                         ("char_inverting_rc", "negative_unate")])
def test_rc_step(tmp_path, name, sense):
    deck = sim.tran_deck(f"{name}_step", bench(name), "A", "X", {}, sense, STEP)
    result = sim.run(deck, tmp_path)
    for edge in ("rise", "fall"):
        assert result[f"cell_{edge}_0"] == pytest.approx(math.log(2) * RC, rel=TOLERANCE, abs=0)
        assert result[f"{edge}_transition_0"] == pytest.approx(math.log(4) * RC, rel=TOLERANCE, abs=0)


def test_linear_capacitor(tmp_path):
    test_bench = bench("char_capacitor")
    deck = sim.pincap_deck("char_capacitor_pin", test_bench, "A", {}, 100e-12, {"X": 1e-15})
    found = sim.capacitances(test_bench, sim.run(deck, tmp_path))
    for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert found[key] == pytest.approx(3.3e-15, rel=TOLERANCE, abs=0)


def test_capacitance_with_memory(tmp_path):
    # The input sees 1 fF to ground and 2 fF behind a switch that closes only while the input is
    # above the inner node. The rise starts from 0 V on both and charges 3 fF, and the fall starts
    # with the inner node at vdd, where the open switch holds it, so only 1 fF discharges.
    test_bench = bench("sim_switched_capacitor")
    deck = sim.pincap_deck("sim_switched_capacitor_pin", test_bench, "A", {}, 100e-12, {"X": 1e-15})
    found = sim.capacitances(test_bench, sim.run(deck, tmp_path))
    assert found["rise_capacitance"] == pytest.approx(3e-15, rel=TOLERANCE, abs=0)
    assert found["fall_capacitance"] == pytest.approx(1e-15, rel=TOLERANCE, abs=0)
    assert found["capacitance"] == pytest.approx(2e-15, rel=TOLERANCE, abs=0)


def test_ramp_length():
    test_bench = bench("char_rc")
    assert sim.ramp(test_bench, 0.6e-9, "rise") == pytest.approx(1e-9, rel=1e-12, abs=0)
    derated = sim.Bench(**{**test_bench.__dict__, "derate": 0.5})
    assert sim.ramp(derated, 0.6e-9, "fall") == pytest.approx(0.5e-9, rel=1e-12, abs=0)


def test_deck_shape():
    one = sim.tran_deck("one", bench("char_rc"), "A", "X", {}, "positive_unate", [(1e-11, 1e-15), (1e-10, 2e-15)])
    two = sim.tran_deck("two", bench("char_inverting_rc"), "A", "X", {}, "negative_unate", [(1e-11, 1e-15)])
    assert one.text.splitlines()[0] == "* edrom transient deck one"
    for deck in (one, two):
        assert not re.search(r"\bm\s*=", deck.text, re.IGNORECASE)
        assert "set num_threads=1" in deck.text
    options = [line for line in one.text.splitlines() if line.startswith(".options")]
    assert options == [line for line in two.text.splitlines() if line.startswith(".options")]
    assert one.transients == 4 and len(one.results) == 8
    # maximum step is a tenth of the ramp
    assert "tran 1.666667e-12 1.000267e-07 0 1.666667e-12" in one.text


def test_kit_library_line():
    cfg = config.load()
    deck = sim.tran_deck("kit", bench("char_rc", cfg.kit.models, "tt"), "A", "X", {}, "positive_unate",
                         [(1e-11, 1e-15)])
    assert f'.lib "{cfg.kit.models}" tt' in deck.text
    assert ".temp 25" in deck.text


def test_undriven_port_is_refused():
    partial = sim.Bench(**{**bench("char_rc").__dict__, "supplies": {"VPWR": 1.8}})
    with pytest.raises(sim.SimError, match="ports VGND.* not driven"):
        sim.tran_deck("partial", partial, "A", "X", {}, "positive_unate", STEP)


def test_undriven_port_is_refused_by_the_pin_deck():
    partial = sim.Bench(**{**bench("char_capacitor").__dict__, "supplies": {"VPWR": 1.8}})
    with pytest.raises(sim.SimError, match="not driven"):
        sim.pincap_deck("partial", partial, "A", {}, 100e-12, {"X": 1e-15})


def test_other_output_of_a_two_output_cell_stays_open():
    two = sim.Bench(**{**bench("char_rc").__dict__, "ports": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X", "Y"],
                       "outputs": ["X", "Y"]})
    deck = sim.tran_deck("two", two, "A", "X", {"B": 1}, "positive_unate", STEP)
    assert "x1 A B VGND VNB VPB VPWR X Y char_rc" in deck.text
    assert not re.search(r"^\S+ Y ", deck.text, re.M)
    with pytest.raises(sim.SimError, match="ports B of char_rc are not driven"):
        sim.tran_deck("two", two, "A", "X", {}, "positive_unate", STEP)


def test_deck_without_points_is_refused():
    with pytest.raises(sim.SimError, match="no points"):
        sim.tran_deck("empty", bench("char_rc"), "A", "X", {}, "positive_unate", [])


def test_fill_checks_placeholders():
    assert sim.fill("a {{x}} b", {"x": 1}) == "a 1 b"
    with pytest.raises(sim.SimError, match="needs y"):
        sim.fill("{{x}} {{y}}", {"x": 1})
    with pytest.raises(sim.SimError, match="has no z"):
        sim.fill("{{x}}", {"x": 1, "z": 2})


def test_parse():
    deck = sim.Deck("parsed", "", ["cell_rise_0"], 1)
    assert sim.parse(deck, "cell_rise_0 = 1.5e-10\n") == {"cell_rise_0": 1.5e-10}
    with pytest.raises(sim.SimError, match="parsed: no result cell_rise_0"):
        sim.parse(deck, "cell_rise_0                  =  1.5e-10 targ=  2e-10 trig=  5e-11\n")
    with pytest.raises(sim.SimError, match="parsed: Error: unknown"):
        sim.parse(deck, "Error: unknown subckt\ncell_rise_0 = 1.5e-10\n")
    with pytest.raises(sim.SimError, match="parsed: cell_rise_0 is nan"):
        sim.parse(deck, "cell_rise_0 = nan\n")


def test_parse_refuses_the_placeholder():
    deck = sim.Deck("parsed", "", ["cell_rise_0"], 1)
    with pytest.raises(sim.SimError, match=r"parsed: cell_rise_0 is the placeholder of a failed measurement \(line 2"):
        sim.parse(deck, "\ncell_rise_0 = -1.000000e+30\n")

    # the deck's own check stops below -1e29
    with pytest.raises(sim.SimError, match="placeholder"):
        sim.parse(deck, "cell_rise_0 = -1.000100e+29\n")
    assert sim.parse(deck, "cell_rise_0 = -9.999000e+28\n") == {"cell_rise_0": -9.999e28}


@pytest.mark.parametrize("first, second", [("1.5e-10", "2.5e-10"), ("2.5e-10", "1.5e-10")])
def test_parse_refuses_a_result_printed_twice(first, second):
    deck = sim.Deck("parsed", "", ["cell_rise_0", "cell_fall_0"], 1)
    text = f"cell_rise_0 = {first}\ncell_fall_0 = 1e-10\ncell_rise_0 = {second}\n"
    with pytest.raises(sim.SimError, match=r"parsed: cell_rise_0 is printed twice \(lines 1 and 3\)"):
        sim.parse(deck, text)


def test_output_that_cannot_be_read_names_the_log(tmp_path):
    text = (CASES / "sim_unreadable.sp").read_text()
    log = tmp_path / "unreadable.log"

    with pytest.raises(sim.SimError) as caught:
        sim.run(sim.Deck("unreadable", text, ["cell_rise_0"], 1), tmp_path)
    found = re.fullmatch(r"unreadable: cannot read cell_rise_0 = 1\.5e-10s \(log (.+):(\d+)\)", str(caught.value))
    assert found and found.group(1) == str(log)
    assert log.read_text().splitlines()[int(found.group(2)) - 1] == "cell_rise_0 = 1.5e-10s"

    with pytest.raises(sim.SimError, match=re.escape(f"unreadable: no result cell_fall_0 (log {log})")):
        sim.run(sim.Deck("unreadable", text, ["cell_fall_0"], 1), tmp_path)


@pytest.mark.parametrize("kind", ["tran", "pincap"])
def test_failed_operating_point_stops_ngspice(tmp_path, kind):
    test_bench = bench("sim_shorted_input")
    if kind == "tran":
        deck = sim.tran_deck("shorted", test_bench, "A", "X", {}, "positive_unate", STEP)
    else:
        deck = sim.pincap_deck("shorted", test_bench, "A", {}, 100e-12, {"X": 1e-15})
    log = tmp_path / "shorted.log"
    with pytest.raises(sim.SimError, match=rf"^shorted: .* \(log {re.escape(str(log))}:\d+\)$"):
        sim.run(deck, tmp_path)

    # ngspice stops at the failed operating point instead of measuring the empty run
    text = log.read_text()
    assert "fatal error in ngspice" in text
    assert not [line for line in text.splitlines() if sim.RESULT.match(line.strip())]


def test_failed_measurement_stops_the_deck(tmp_path):
    # the rc follows its input, so a negative unate deck finds no falling output
    deck = sim.tran_deck("wrong_sense", bench("char_rc"), "A", "X", {}, "negative_unate", STEP)
    with pytest.raises(sim.SimError) as caught:
        sim.run(deck, tmp_path)
    found = re.fullmatch(r"wrong_sense: (edrom stop: point 0 input rise: cell_fall_0 failed) \(log (.+):(\d+)\)",
                         str(caught.value))
    assert found and found.group(2) == str(tmp_path / "wrong_sense.log")
    assert Path(found.group(2)).read_text().splitlines()[int(found.group(3)) - 1] == found.group(1)


def test_missing_netlist_fails(tmp_path):
    missing = sim.Bench(**{**bench("char_rc").__dict__, "netlist": tmp_path / "nothere.spice"})
    deck = sim.tran_deck("no_netlist", missing, "A", "X", {}, "positive_unate", STEP)
    with pytest.raises(sim.SimError, match="no_netlist"):
        sim.run(deck, tmp_path)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(sim.shutil, "which", lambda name: None)
    deck = sim.tran_deck("no_simulator", bench("char_rc"), "A", "X", {}, "positive_unate", STEP)
    with pytest.raises(sim.SimError, match="no_simulator: ngspice is not installed"):
        sim.run(deck, tmp_path)


def test_pool_uses_one_folder_per_worker(tmp_path):
    decks = [sim.tran_deck(f"pool{index}", bench("char_rc"), "A", "X", {}, "positive_unate",
                           [(1e-11, load)]) for index, load in enumerate((1e-15, 2e-15, 3e-15, 4e-15))]
    results = sim.run_all(decks, 2, tmp_path)
    delays = [result["cell_rise_0"] for result in results]
    assert delays == sorted(delays)
    folders = {path.parent.name for path in tmp_path.glob("w*/pool*.sp")}
    assert folders <= {"w0", "w1"} and len(list(tmp_path.glob("w*/pool*.sp"))) == 4


def test_pool_stops_on_a_failed_deck(tmp_path):
    good = sim.tran_deck("good", bench("char_rc"), "A", "X", {}, "positive_unate", STEP)
    bad = sim.tran_deck("bad", bench("char_rc"), "A", "X", {}, "negative_unate", STEP)
    with pytest.raises(sim.SimError, match="bad: edrom stop"):
        sim.run_all([good, bad], 2, tmp_path)


def test_kit_models_run(tmp_path):
    cfg = config.load()
    kit_netlist = cfg.kit.spice
    kit_bench = sim.Bench("sky130_fd_sc_hd__buf_8", kit_netlist, PORTS, SUPPLIES, 1.8, 25.0, THRESHOLDS, 1.0,
                          cfg.kit.models, "tt")
    deck = sim.tran_deck("kit_buf_8", kit_bench, "A", "X", {}, "positive_unate", [(0.01e-9, 0.0005e-12)])
    result = sim.run(deck, tmp_path)
    # a two-stage buffer at 0.5 fF: tens of picoseconds on both edges
    for edge in ("rise", "fall"):
        assert 20e-12 < result[f"cell_{edge}_0"] < 200e-12
        assert 5e-12 < result[f"{edge}_transition_0"] < 100e-12


def test_output_that_crosses_before_its_input_gives_a_negative_delay(tmp_path):
    # the run must not stop on the output alone, which is past its far threshold before
    # the input reaches its own threshold
    slew = 1e-9
    deck = sim.tran_deck("early", bench("char_early"), "A", "X", {}, "positive_unate", [(slew, 1e-18)])
    result = sim.run(deck, tmp_path)
    duration = slew / 0.6
    assert result["cell_rise_0"] == pytest.approx(-0.25 * duration, rel=0.01, abs=0)
    assert result["cell_fall_0"] == pytest.approx(0.25 * duration, rel=0.01, abs=0)
