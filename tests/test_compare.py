import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from edrom import compare, config, netlist, network, sim
from edrom.netlist import Capacitor, Device, Netlist, Resistor

CASES = Path(__file__).parent / "cases"
BUF = "sky130_fd_sc_hd__buf_8"


@pytest.fixture(scope="module")
def cfg():
    return config.load()


def matrix(entries):
    return np.array([entries], dtype=complex)


# port AC bound

@pytest.mark.parametrize("off, ratio", [(0.0501, 0.0501), (0.0499, 0.0499)])
def test_entry_error_on_a_diagonal(off, ratio):
    expected = matrix([[2.0, -0.5], [-0.5, 8.0]])
    found = expected.copy()
    found[0, 0, 0] *= 1 + off
    errors = compare.entry_errors(found, expected)
    assert errors[0, 0, 0] == pytest.approx(ratio, rel=1e-9, abs=0)
    assert (errors.max() > compare.AC_BOUND) == (off > compare.AC_BOUND)


def test_small_entry_is_held_to_its_diagonal():
    # Y12 of 1e-3 beside diagonal terms of 2 and 8 is held to their geometric mean of 4,
    # and an entry larger than that mean is held to itself
    expected = matrix([[2.0, 1e-3], [1e-3, 8.0]])
    found = expected.copy()
    found[0, 0, 1] += 0.19
    assert compare.entry_errors(found, expected)[0, 0, 1] == pytest.approx(0.19 / 4, rel=1e-9, abs=0)
    expected = matrix([[2.0, 5.0], [5.0, 8.0]])
    found = expected.copy()
    found[0, 0, 1] += 0.26
    assert compare.entry_errors(found, expected)[0, 0, 1] == pytest.approx(0.26 / 5, rel=1e-9, abs=0)


def test_zero_entry_with_an_error_is_infinite():
    expected = matrix([[0.0]])
    assert compare.entry_errors(matrix([[1e-30]]), expected)[0, 0, 0] == np.inf
    assert compare.entry_errors(matrix([[0.0]]), expected)[0, 0, 0] == 0


@pytest.mark.parametrize("order", [[0.01, 0.03], [0.03, 0.01]])
def test_worst_entry_in_both_orders(order):
    ratio = np.zeros((3, 2, 2))
    ratio[0, 0, 1], ratio[1, 1, 0] = order
    ratio[2, 1, 1] = 0.5
    frequencies = np.array([1e6, 1e7, 1e8])
    worst, at, row, column = compare.worst_entry(ratio, frequencies, ["P", "Q"], 1e7)
    assert worst == 0.03
    assert (at, row, column) == ((1e6, "P", "Q") if order[0] == 0.03 else (1e7, "Q", "P"))
    assert compare.worst_entry(ratio, frequencies, ["P", "Q"], 1e8)[0] == 0.5
    with pytest.raises(compare.CompareError, match="no frequency at or below"):
        compare.worst_entry(ratio, frequencies, ["P", "Q"], 1e5)


# arc bound

@pytest.mark.parametrize("full, error, miss", [
    (100e-12, 5.01e-12, True), (100e-12, 4.99e-12, False),     # 5% is the larger
    (100e-12, -5.01e-12, True),
    (20e-12, 2.01e-12, True), (20e-12, 1.99e-12, False),       # 2 ps is the larger
])
def test_arc_bound_just_past(full, error, miss):
    found, ratio = compare.arc_error(full, full + error)
    assert found == pytest.approx(error, rel=1e-6, abs=0)
    assert (ratio > 1) == miss


# port AC deck

def single_rc():
    net = network.Net("P", boundary=["P"], internal=["P.n1"])
    net.resistors = [Resistor("R0", "P", "P.n1", 1e3)]
    net.capacitors = [Capacitor("C0", "P.n1", "VNB", 1e-15)]
    return net


def test_single_rc_against_its_hand_worked_admittance(tmp_path):
    net = single_rc()
    deck = compare.ac_run("rc_ac", net, ["P"], 1e10)
    tables = sim.run(deck, tmp_path)
    frequencies, found = compare.admittance_of(deck, tables, ["P"])

    # 1 kohm in series with 1 fF at 1 GHz: Y = 1 / (1000 - j 159154.94)
    at = int(np.argmin(np.abs(frequencies - 1e9)))
    assert frequencies[at] == pytest.approx(1e9, rel=1e-8, abs=0)
    expected = 1 / (1000 - 1j / (2 * np.pi * 1e9 * 1e-15))
    assert abs(found[at, 0, 0] - expected) <= 1e-8 * abs(expected)
    assert abs(expected.imag) > 100 * abs(expected.real) > 0


def write_table(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def test_garbled_and_missing_ac_output_fail(tmp_path):
    deck = compare.ac_run("rc_ac", single_rc(), ["P"], 1e10)
    table = tmp_path / deck.tables[0]
    with pytest.raises(sim.SimError, match="no table"):
        sim.read_table(table, deck.name)
    table.write_text(" frequency i(vport0) i(vport0)\n 1e6 -1e-3 x\n")
    with pytest.raises(sim.SimError, match=r"port0.txt:2: not a row of numbers"):
        sim.read_table(table, deck.name)
    table.write_text(" frequency i(vport0) i(vport0)\n 1e6 -1e-3\n")
    with pytest.raises(sim.SimError, match=r"port0.txt:2: 2 values under 3 names"):
        sim.read_table(table, deck.name)
    write_table(table, " frequency i(vport1) i(vport1)", [[1e6, -1e-3, 0.0]])
    with pytest.raises(compare.CompareError, match="has the columns frequency i\\(vport1\\)"):
        compare.admittance_of(deck, {deck.tables[0]: sim.read_table(table, deck.name)}, ["P"])


def test_ngspice_failure_in_the_ac_deck_fails(tmp_path):
    net = single_rc()
    net.resistors[0] = Resistor("R0", "P", "P.n1", "1k garbled")
    deck = compare.ac_run("rc_ac", net, ["P"], 1e10)
    with pytest.raises(sim.SimError):
        sim.run(deck, tmp_path)


def two_nets(scales):
    """Nets A and B, each a two-port T of 1 kohm, 1 pF, 1 kohm with its resistors scaled."""
    found = Netlist("two_nets", ["A", "B", "VNB"], source="two_nets")
    found.devices = [Device("M0", ["A.t1", "B.t1", "VNB", "VNB"], "nfet", "")]
    for name, scale in zip("AB", scales):
        found.resistors += [Resistor(f"R{name}0", name, f"{name}.n1", 1e3 * scale),
                            Resistor(f"R{name}1", f"{name}.n1", f"{name}.t1", 1e3 * scale)]
        found.capacitors.append(Capacitor(f"C{name}0", f"{name}.n1", "VNB", 1e-12))
    return found


def worst_by_numpy(full, reduced, name, frequencies):
    admittances = []
    for found in (full, reduced):
        net = network.partition(found)[0][name]
        G, C = network.net_matrices(net)
        admittances.append(network.admittance(G, C, len(net.boundary), frequencies))
    return float(compare.entry_errors(admittances[1], admittances[0]).max())


@pytest.mark.parametrize("scales", [(1.3, 1.01), (1.01, 1.3)])
def test_port_ac_of_two_nets_is_kept_apart(tmp_path, scales):
    full = two_nets((1.0, 1.0))
    reduced = two_nets(scales)
    result = compare.Result("two_nets", "tt")
    compare.compare_ac(result, "two_nets", full, reduced, 1e9, 1, 1, tmp_path)

    over = "A" if scales[0] > scales[1] else "B"
    assert [(miss.kind, miss.where) for miss in result.misses] == [("ac", over)]
    frequencies = np.logspace(6, 9, 3 * compare.PER_DECADE + 1)
    for name in "AB":
        worst = worst_by_numpy(full, reduced, name, frequencies)
        assert (worst > compare.AC_BOUND) == (name == over)
        assert result.ac[name]["worst"] == pytest.approx(worst, rel=1e-5, abs=0)
    rows = [(row[1], row[-1]) for row in result.rows if row[0] == "ac"]
    assert rows == [(name, result.ac[name]["worst"]) for name in "AB"]


@pytest.mark.parametrize("listed", [True, False])
def test_net_without_capacitance_through_the_port_ac(tmp_path, listed):
    # B is a diffusion between two series devices: resistors and no capacitor
    full = two_nets((1.0, 1.0))
    full.capacitors = [item for item in full.capacitors if item.name != "CB0"]
    result = compare.Result("two_nets", "tt")
    compare.compare_ac(result, "two_nets", full, full, 1e9, 1, 1, tmp_path, {"B"} if listed else set())

    assert result.capacitance["B"]["full"] == result.capacitance["B"]["reduced"] == 0
    assert [(miss.kind, miss.where) for miss in result.misses] == ([] if listed else [("capacitance", "B")])


# arcs, budget and cache

def test_arc_points_are_corners_centre_and_two_off_the_grid():
    points = compare.arc_points([1, 2, 4, 8], [10, 20, 40])
    assert points[:5] == [(1, 10), (1, 40), (8, 10), (8, 40), (4, 20)]
    assert points[5] == pytest.approx((2 ** 0.5, 800 ** 0.5))
    assert points[6] == pytest.approx((32 ** 0.5, 200 ** 0.5))
    assert all(point not in [(x, y) for x in [1, 2, 4, 8] for y in [10, 20, 40]] for point in points[5:])


@pytest.mark.parametrize("limit, runs", [(27, False), (28, True)])
def test_compare_budget_just_over_stops_before_any_run(cfg, tmp_path, monkeypatch, limit, runs):
    class Reached(Exception):
        pass

    def reached(*args, **kwargs):
        raise Reached

    monkeypatch.setattr(sim, "run_all", reached)
    monkeypatch.setattr(netlist, "read", reached)
    limited = dataclasses.replace(cfg, transients={**cfg.transients, "compare": {BUF: limit}})
    buffer = CASES / "char_buffer.spice"
    arguments = (limited, "tt", BUF, buffer, buffer, tmp_path, 1e9, 5)
    if runs:
        with pytest.raises(Reached):
            compare.compare(*arguments, parts=("arcs",))
    else:
        with pytest.raises(compare.CompareError, match="28 transients counted, over the limit of 27"):
            compare.compare(*arguments, parts=("arcs",))


def test_cache_hit_runs_nothing_and_a_wrong_entry_fails(tmp_path, monkeypatch):
    deck = sim.Deck("one", ".include \"a.spice\"\n* body\n", ["cell_rise_0"], 2)
    netlist_path = tmp_path / "a.spice"
    netlist_path.write_text("* netlist\n")
    monkeypatch.setattr(sim, "run_all", lambda decks, workers, root: [{"cell_rise_0": 1.5e-11} for _ in decks])
    first, hits, ran = compare.run_cached([deck], netlist_path, tmp_path / "cache", 1, tmp_path / "run")
    assert (first, hits, ran) == ([{"cell_rise_0": 1.5e-11}], 0, 2)

    monkeypatch.setattr(sim, "run_all", lambda decks, workers, root: [] if not decks else pytest.fail("ran"))
    moved = dataclasses.replace(deck, text=".include \"elsewhere/a.spice\"\n* body\n")
    again, hits, ran = compare.run_cached([moved], netlist_path, tmp_path / "cache", 1, tmp_path / "run")
    assert (again, hits, ran) == (first, 1, 0)

    # another netlist is another key
    before = compare.deck_key(deck, netlist_path)
    netlist_path.write_text("* another netlist\n")
    key = compare.deck_key(deck, netlist_path)
    assert key != before
    (tmp_path / "cache" / f"{key}.json").write_text(json.dumps({"cell_fall_0": 1.0}))
    with pytest.raises(compare.CompareError, match="cached results do not match deck one"):
        compare.run_cached([deck], netlist_path, tmp_path / "cache", 1, tmp_path / "run")


@pytest.mark.parametrize("off, fails", [(1.01e-6, True), (0.99e-6, False)])
def test_ngspice_against_numpy_just_past_its_limit(off, fails):
    exact = np.array([[[2.0, -0.5], [-0.5, 8.0]], [[2.5, -0.7], [-0.7, 9.0]]], dtype=complex)
    found = exact.copy()
    found[1, 1, 1] *= 1 + off
    arguments = ("net X", found, exact, np.array([1e6, 1e9]), ["X", "X.t1"])
    if fails:
        with pytest.raises(compare.CompareError, match=r"net X: ngspice and numpy differ by 1.01e-06 of the entry "
                                                       r"X.t1, X.t1 at 1e\+09 Hz"):
            compare.check_agreement(*arguments)
    else:
        assert compare.check_agreement(*arguments) == pytest.approx(off, rel=1e-6, abs=0)


@pytest.mark.parametrize("off, fails", [(1.01e-9, True), (0.99e-9, False), (-1.01e-9, True)])
def test_total_capacitance_just_past_its_bound(off, fails):
    relative, miss = compare.capacitance_miss("X", 2e-15, 2e-15 * (1 + off))
    assert relative == pytest.approx(abs(off), rel=1e-4, abs=0)
    assert (miss is not None) == fails


def test_zero_totals_agree_on_a_net_without_substrate_capacitance():
    relative, miss = compare.capacitance_miss("a_112_297", 0.0, 0.0, {"a_112_297"})
    assert relative == 0 and miss is None


def test_zero_totals_on_a_net_that_the_extraction_did_not_list_miss():
    relative, miss = compare.capacitance_miss("a_112_297", 0.0, 0.0, {"a_29_47"})
    assert relative == np.inf and "did not find the net without capacitance" in miss.text


@pytest.mark.parametrize("full, reduced", [(0.0, 0.01e-18), (0.01e-18, 0.0)])
def test_zero_total_against_one_of_a_hundredth_of_an_attofarad_misses(full, reduced):
    relative, miss = compare.capacitance_miss("a_112_297", full, reduced, {"a_112_297"})
    assert relative == 1 and miss.ratio == pytest.approx(1 / compare.CAPACITANCE_BOUND)


@pytest.mark.parametrize("full, reduced", [(float("nan"), 2e-15), (2e-15, float("inf")), (None, 2e-15),
                                           (2e-15, "2e-15")])
def test_garbled_total_capacitance_misses(full, reduced):
    relative, miss = compare.capacitance_miss("X", full, reduced, {"X"})
    assert relative == np.inf and "is not a number" in miss.text


def test_larger_total_is_the_scale_in_both_orders():
    assert compare.capacitance_miss("X", 2e-15, 1e-15)[0] == compare.capacitance_miss("X", 1e-15, 2e-15)[0] == 0.5


@pytest.mark.parametrize("text", [None, "{}", "{not json", '{"no_substrate_capacitance": "a_112_297"}',
                                  '{"no_substrate_capacitance": [3]}'])
def test_nets_without_substrate_capacitance_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / f"{BUF}.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(compare.CompareError, match="no list of nets without substrate capacitance"):
        compare.no_substrate_capacitance(path)


# order of the misses

@pytest.mark.parametrize("entered", [(("A", 1.5), ("B", 4.0)), (("B", 4.0), ("A", 1.5))])
def test_worst_miss_is_listed_first_in_the_report_and_the_stage_error(tmp_path, capsys, monkeypatch, entered):
    from edrom import cli

    def misses(result, *args):
        result.misses += [compare.Miss("ac", name, ratio, f"net {name}: {ratio:g} of the bound")
                          for name, ratio in entered]

    size = {"nodes": 1, "resistors": 0, "capacitors": 0, "negative": 0}
    monkeypatch.setattr(compare, "count", lambda *args, **kwargs: 0)
    monkeypatch.setattr(netlist, "read", lambda *args, **kwargs: None)
    monkeypatch.setattr(netlist, "read_reduced", lambda *args, **kwargs: None)
    monkeypatch.setattr(compare, "sizes", lambda *args: size)
    monkeypatch.setattr(compare, "compare_ac", misses)
    for folder in ("extracted", "reduced/1"):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / f"{BUF}.spice").write_text("* stand-in\n")
    (tmp_path / "extracted" / f"{BUF}.json").write_text('{"no_substrate_capacitance": []}\n')

    assert cli.main(["--build", str(tmp_path), "compare", "--cells", "buf_8", "--order", "1", "--only", "ac",
                     "--workers", "1"]) == 1
    page = (tmp_path / "compare" / "tt" / "1" / f"{BUF}.md").read_text()
    assert page.endswith("2 items out of bound:\n\n- net B: 4 of the bound\n- net A: 1.5 of the bound\n")
    assert capsys.readouterr().err == (f"edrom compare: reduced against full is out of bound: {BUF}: net B: 4 of "
                                       f"the bound; {BUF}: net A: 1.5 of the bound\n")


# pulse width points

FLOP = "sky130_fd_sc_hd__sdfxtp_1"


def pulse_width_comparison(cfg, tmp_path, monkeypatch):
    from edrom import constraints

    every = constraints.cell_constraints
    monkeypatch.setattr(constraints, "cell_constraints", lambda kit_cell: [
        constraint for constraint in every(kit_cell) if constraint.kind == "min_pulse_width"])

    # plateaus of 100 ps on the full netlist and 101 ps on the reduced one, which has 150 ps
    # at the first job (the high pulse of D1SCD0SCE0 at the smallest clock slew)
    def plateaus(decks, workers, root):
        return [{"value_0": 100e-12 + (0.0 if root.name == "full" else 50e-12 if deck.name.endswith("_compare0")
                                       else 1e-12), "limited_0": 0} for deck in decks]

    monkeypatch.setattr(sim, "run_all", plateaus)

    # the two stand-ins differ, so the reduced decks miss the cache of the full ones
    paths = {}
    for kind in ("full", "reduced"):
        paths[kind] = tmp_path / f"{kind}.spice"
        paths[kind].write_text(f"* {kind}\n.subckt {FLOP} CLK D SCD SCE VGND VNB VPB VPWR Q\n.ends\n")
    result = compare.Result(FLOP, "tt")
    compare.compare_constraints(result, cfg, cfg.corner("tt"), FLOP, paths["full"], paths["reduced"], 1,
                                tmp_path / "run", tmp_path / "cache", False)
    size = {"nodes": 1, "resistors": 0, "capacitors": 0, "negative": 0}
    result.sizes = {"full": size, "reduced": size}
    return result, compare.report(result, "a test").splitlines()


def test_pulse_width_point_is_reported_with_its_clock_slew(cfg, tmp_path, monkeypatch):
    result, lines = pulse_width_comparison(cfg, tmp_path, monkeypatch)
    assert len(result.rows) == 4 * 5 and {row[4] for row in result.rows} == {""}
    worst = result.arcs["CLK_min_pulse_width"]["worst"]
    assert (worst["state"], worst["point"][0], worst["quantity"]) == ("D1SCD0SCE0", 0.01, "rise_constraint")
    assert worst["ratio"] == pytest.approx(50 / (0.05 * 116.667), rel=1e-5)
    assert lines[-1] == ("- CLK_min_pulse_width rise_constraint (D1SCD0SCE0) at 0.01: +50.00 ps on 116.67 ps, "
                         "8.57 of the bound")


def test_pulse_width_point_in_the_arcs_table_has_no_data_slew(cfg, tmp_path, monkeypatch):
    _, lines = pulse_width_comparison(cfg, tmp_path, monkeypatch)
    (row,) = [line for line in lines if line.startswith("| CLK_min_pulse_width |")]
    assert row.split(" | ")[4] == "D1SCD0SCE0, 0.01"
