import dataclasses
import json
from pathlib import Path

import pytest

from edrom import config, extract, netlist, network
from edrom.extract import ExtractError
from edrom.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
CELL = "buf"
MAG = "kit/mag"
BUF_8 = "sky130_fd_sc_hd__buf_8"


def case(name):
    return CASES / f"extract_buf_{name}"


def read(name):
    return netlist.read(case(name), CELL)


def variant(tmp_path, name, old, new):
    text = case(name).read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {name}"
    path = tmp_path / case(name).name
    path.write_text(text.replace(old, new))
    return path


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# template

def test_template_order():
    text = extract.Template(extract.TEMPLATE.read_text()).substitute(cell=CELL, mag_dir=MAG, done=extract.DONE,
                                                                     variant="", tolerance="10")
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    assert "@" not in text
    order = ["path search \"kit/mag .\"", "load buf", "select top cell", "extract style ngspice()",
             "extract do coupling", "extract all",
             "ext2sim labels on", "extresist tolerance 10", "extresist all", "ext2spice cthresh 0",
             "ext2spice extresist on", "ext2spice -p ext -o buf.spice", "ext2spice extresist off",
             "ext2spice -p ext -o buf.plain.spice", f"puts stdout \"{extract.DONE}\"", "quit -noprompt"]
    assert [lines.index(line) for line in order] == sorted(lines.index(line) for line in order)


# magic log

def test_magic_log_passes():
    counts = extract.read_magic_log(case("magic.txt"), CELL, MAG)
    assert counts == {"total": 7, "extracted": 7, "output": 7}
    extract.check_net_count(counts, 7, case("magic.txt"))


def test_magic_log_one_net_short():
    counts = extract.read_magic_log(case("magic_short.txt"), CELL, MAG)
    with pytest.raises(ExtractError, match=r"extract_buf_magic_short.txt: .*Nets extracted 6.* 7 nets"):
        extract.check_net_count(counts, 7, case("magic_short.txt"))


@pytest.mark.parametrize("label", ["Total Nets", "Nets extracted", "Nets output"])
@pytest.mark.parametrize("count", [6, 8])
def test_magic_log_count_off_by_one(tmp_path, label, count):
    old = f"{label}: 7" + ("" if label == "Total Nets" else " (1.000000)")
    path = variant(tmp_path, "magic.txt", old, f"{label}: {count}")
    counts = extract.read_magic_log(path, CELL, MAG)
    with pytest.raises(ExtractError, match=f"{label} {count}"):
        extract.check_net_count(counts, 7, path)


def test_magic_log_without_selection():
    with pytest.raises(ExtractError, match=r"extract_buf_magic_nodef.txt:11: .*Couldn't find def"):
        extract.read_magic_log(case("magic_nodef.txt"), CELL, MAG)


def test_magic_log_garbled_count(tmp_path):
    path = variant(tmp_path, "magic.txt", "Nets extracted: 7 (1.000000)", "Nets extracted: seven")
    with pytest.raises(ExtractError, match=r"extract_buf_magic.txt:19: unreadable extresist count"):
        extract.read_magic_log(path, CELL, MAG)


def test_magic_log_count_missing(tmp_path):
    path = variant(tmp_path, "magic.txt", "Nets output: 7 (1.000000)\n", "")
    with pytest.raises(ExtractError, match="no Nets output count"):
        extract.read_magic_log(path, CELL, MAG)


def test_magic_log_stopped_early(tmp_path):
    path = variant(tmp_path, "magic.txt", extract.DONE, "")
    with pytest.raises(ExtractError, match="stopped before the end"):
        extract.read_magic_log(path, CELL, MAG)


def test_magic_log_script_error(tmp_path):
    path = variant(tmp_path, "magic.txt", "exttosim finished.",
                   'Error parsing "extract.tcl": invalid command name "extresist"')
    with pytest.raises(ExtractError, match=r"extract_buf_magic.txt:10: Error parsing"):
        extract.read_magic_log(path, CELL, MAG)


def test_magic_log_other_layout(tmp_path):
    with pytest.raises(ExtractError, match="did not read buf from elsewhere/mag"):
        extract.read_magic_log(case("magic.txt"), CELL, "elsewhere/mag")


def test_magic_log_missing(tmp_path):
    with pytest.raises(ExtractError, match="none.log: no Magic log"):
        extract.read_magic_log(tmp_path / "none.log", CELL, MAG)


# netgen

def test_lvs_unique():
    assert extract.check_lvs(case("lvs.txt")) == extract.UNIQUE


def test_lvs_mismatch():
    with pytest.raises(ExtractError, match=r"extract_buf_lvs_mismatch.txt:12: .*Netlists do not match"):
        extract.check_lvs(case("lvs_mismatch.txt"))


@pytest.mark.parametrize("result", ["Circuits match uniquely.\nProperty errors were found.",
                                    "Circuits match uniquely with port errors.",
                                    "Circuits match with 2 symmetries.",
                                    "Top level cell failed pin matching.\nCircuits match uniquely.",
                                    ""])
def test_lvs_not_unique(tmp_path, result):
    path = variant(tmp_path, "lvs.txt", "Final result: Circuits match uniquely.", f"Final result: {result}")
    with pytest.raises(ExtractError, match="not a unique match"):
        extract.check_lvs(path)


def test_lvs_without_result(tmp_path):
    path = variant(tmp_path, "lvs.txt", "Final result: Circuits match uniquely.\n.\n", "")
    with pytest.raises(ExtractError, match="no final result"):
        extract.check_lvs(path)


def test_lvs_missing(tmp_path):
    with pytest.raises(ExtractError, match="none.log: no Netgen log"):
        extract.check_lvs(tmp_path / "none.log")


# resistors

def test_resistors_pass():
    nets = extract.check_resistors(read("rc.spice"))
    assert nets["a_27_47"] == {"nodes": 5, "resistors": 4, "capacitors": 2}
    assert nets["A"] == {"nodes": 4, "resistors": 3, "capacitors": 2}
    assert nets["VNB"] == {"nodes": 3, "resistors": 2, "capacitors": 3}
    assert len(nets) == 7


def test_extraction_without_resistors():
    with pytest.raises(ExtractError, match=r"extract_buf_nores.spice: net A has 1 nodes and 3 terminals but no resistors"):
        extract.check_resistors(read("nores.spice"))


def test_net_left_open():
    with pytest.raises(ExtractError, match=r"extract_buf_open.spice: net a_27_47 falls into 2 pieces"):
        extract.check_resistors(read("open.spice"))


TINY = """* one internal net n1 without resistors
.subckt tiny A B
X0 A.t0 B.t0 n1 B.t1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 A A.t0 10
R1 B B.t0 10
R2 B B.t1 10
{more}.ends
"""


def test_one_terminal_needs_no_resistor(tmp_path):
    tiny = netlist.read(write(tmp_path, "tiny.spice", TINY.format(more="")))
    assert extract.check_resistors(tiny)["n1"] == {"nodes": 1, "resistors": 0, "capacitors": 0}


def test_two_terminals_need_resistors(tmp_path):
    more = "X1 n1 B.t2 A.t1 B.t3 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR3 B B.t2 10\nR4 A A.t1 10\nR5 B B.t3 10\n"
    tiny = netlist.read(write(tmp_path, "tiny.spice", TINY.format(more=more)))
    with pytest.raises(ExtractError, match="net n1 has 1 nodes and 2 terminals but no resistors"):
        extract.check_resistors(tiny)


# connectivity against the plain netlist

def test_connectivity_pass():
    extract.check_connectivity(read("rc.spice"), read("plain.spice"))


def test_connectivity_swapped():
    with pytest.raises(ExtractError, match=r"extract_buf_swapped.spice differs from .*extract_buf_plain.spice: "
                                           r"device X2 connects X A VGND VNB, not X a_27_47 VGND VNB"):
        extract.check_connectivity(read("swapped.spice"), read("plain.spice"))


@pytest.mark.parametrize("old, new, message", [
    ("VPB.t0 sky130_fd_pr__pfet_01v8_hvt", "VPB.t0 sky130_fd_pr__pfet_01v8", "device X1 is sky130_fd_pr__pfet_01v8,"),
    ("ps=1.82 w=0.65 l=0.15\nX1", "ps=1.82 w=0.66 l=0.15\nX1", "device X0 has .*w=0.66"),
    ("sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15\nX1",
     "sky130_fd_pr__nfet_01v8 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15\nX1", "device X0 has pd=1.82"),
    ("X3 VPWR.t1", "X4 VPWR.t1", "device X3 is missing; device X4 is not in the plain netlist"),
    ("C5 VGND VPWR 0.1f", "C5 VGND VPWR 0.1f\nC7 n9 VNB 0.1f", "net n9 is not in the plain netlist"),
])
def test_connectivity_differs(tmp_path, old, new, message):
    rc = netlist.read(variant(tmp_path, "rc.spice", old, new), CELL)
    with pytest.raises(ExtractError, match=message):
        extract.check_connectivity(rc, read("plain.spice"))


def test_connectivity_net_missing(tmp_path):
    plain = netlist.read(variant(tmp_path, "plain.spice", ".ends", "X4 n9 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends"), CELL)
    with pytest.raises(ExtractError, match="net n9 is missing; device X4 is missing"):
        extract.check_connectivity(read("rc.spice"), plain)


def test_connectivity_short(tmp_path):
    rc = netlist.read(variant(tmp_path, "rc.spice", "R16 VPB VPB.t1 260", "R16 VPB VPB.t1 260\nR17 X.t0 VGND.t1 5"), CELL)
    with pytest.raises(NetlistError, match="resistors join the nets VGND, X"):
        extract.check_connectivity(rc, read("plain.spice"))


def test_garbled_element_line():
    with pytest.raises(NetlistError, match=r"extract_buf_garbled.spice:16: .*R8 VGND VGND.t1"):
        read("garbled.spice")


# kit port order and models

def test_kit_port_order():
    kit = read("kit.spice")
    rc = extract.match_kit(read("rc.spice"), kit)
    assert rc.ports == ["A", "VPWR", "VGND", "X", "VNB", "VPB"]
    assert [device.name for device in rc.devices] == ["X0", "X1", "X2", "X3"]


@pytest.mark.parametrize("ports", ["A VPWR VGND Z VNB VPB", "A VPWR VGND X VNB", "A VPWR VGND X VNB VPB VSUBS"])
def test_kit_ports_differ(tmp_path, ports):
    kit = netlist.read(variant(tmp_path, "kit.spice", ".subckt buf A VPWR VGND X VNB VPB", f".subckt buf {ports}"), CELL)
    with pytest.raises(ExtractError, match=r"extract_buf_rc.spice: ports .* differ from .* in .*extract_buf_kit.spice"):
        extract.match_kit(read("rc.spice"), kit)


def test_model_not_in_kit(tmp_path):
    text = case("kit.spice").read_text().replace("pfet_01v8_hvt", "pfet_01v8")
    kit = netlist.read(write(tmp_path, "kit.spice", text), CELL)
    with pytest.raises(ExtractError, match="models sky130_fd_pr__pfet_01v8_hvt are not used by buf"):
        extract.match_kit(read("rc.spice"), kit)


# all checks on the cases

def check_cases(**paths):
    files = {"rc_path": case("rc.spice"), "plain_path": case("plain.spice"), "kit_spice": case("kit.spice"),
             "magic_log": case("magic.txt"), "lvs_log": case("lvs.txt"), **paths}
    return extract.check_extraction(CELL, MAG, **files)


def test_check_extraction_pass(tmp_path):
    rc, plain, summary = check_cases()
    assert rc.ports == plain.ports == ["A", "VPWR", "VGND", "X", "VNB", "VPB"]
    assert {key: summary[key] for key in ("nets", "nodes", "devices", "resistors", "capacitors", "zero_caps")} == \
        {"nets": 7, "nodes": 24, "devices": 4, "resistors": 17, "capacitors": 6, "zero_caps": 1}
    netlist.write(rc, tmp_path / "buf.spice", "buf")
    written = netlist.read(tmp_path / "buf.spice")
    assert written.zero_caps == 0 and len(written.capacitors) == 6
    assert [device.model for device in written.devices] == [device.model for device in rc.devices]


@pytest.mark.parametrize("paths, error, message", [
    ({"rc_path": case("nores.spice")}, ExtractError, "no resistors"),
    ({"rc_path": case("swapped.spice")}, ExtractError, "device X2 connects"),
    ({"rc_path": case("garbled.spice")}, NetlistError, "extract_buf_garbled.spice:16"),
    ({"magic_log": case("magic_short.txt")}, ExtractError, "Nets extracted 6"),
    ({"lvs_log": case("lvs_mismatch.txt")}, ExtractError, "not a unique match"),
])
def test_check_extraction_fails(paths, error, message):
    with pytest.raises(error, match=message):
        check_cases(**paths)


def test_negative_resistor_in_the_extraction_fails(tmp_path):
    rc = variant(tmp_path, "rc.spice", "R1 A.n0 A.t0 40.2", "R1 A.n0 A.t0 -40.2")
    with pytest.raises(NetlistError, match=r"extract_buf_rc\.spice:9: negative resistance in an extraction"):
        check_cases(rc_path=rc)


# extraction with magic and netgen

@pytest.fixture(scope="module")
def kit_config():
    return config.load()


def test_missing_mag(kit_config, tmp_path):
    with pytest.raises(ExtractError, match=r"sky130_fd_sc_hd__nocell_1.mag: no layout"):
        extract.extract_cell(kit_config, "sky130_fd_sc_hd__nocell_1", tmp_path)
    assert not (tmp_path / "run").exists()


def test_missing_kit(kit_config, tmp_path):
    nokit = dataclasses.replace(kit_config, kit=config.Kit("nokit", "sky130_fd_sc_hd", tmp_path / "nokit"))
    with pytest.raises(ExtractError, match=r"nokit/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__buf_8.mag: no layout"):
        extract.extract_cell(nokit, BUF_8, tmp_path)


def test_missing_tool(kit_config, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError, match="magic is not on PATH"):
        extract.extract_cell(kit_config, BUF_8, tmp_path)


def test_extract_buf_8(kit_config, tmp_path):
    summary = extract.extract_cell(kit_config, BUF_8, tmp_path)
    folder = tmp_path / "extracted"
    assert json.loads((folder / f"{BUF_8}.json").read_text()) == summary
    assert summary["extresist"] == {"total": 7, "extracted": 7, "output": 7}
    assert summary["lvs"] == extract.UNIQUE
    assert {key: summary[key] for key in ("nets", "devices", "resistors", "capacitors", "zero_caps")} == \
        {"nets": 7, "devices": 22, "resistors": 216, "capacitors": 197, "zero_caps": 0}
    assert all(stats["resistors"] > 0 for stats in summary["per_net"].values())
    assert summary["no_substrate_capacitance"] == []

    # a_27_47 couples to five nets, written node to node, and every net that had internal
    # nodes before these couplings were written still has them
    assert summary["couplings_added"]["pairs"] == 5
    nets, _ = network.partition(netlist.read(folder / f"{BUF_8}.spice"))
    assert all(nets[name].internal for name in ("A", "VGND", "VPWR", "X", "a_27_47"))

    kit = netlist.read(kit_config.kit.spice, BUF_8)
    rc = netlist.read(folder / f"{BUF_8}.spice")
    plain = netlist.read(folder / f"{BUF_8}.plain.spice")
    assert rc.ports == plain.ports == kit.ports
    assert {device.model for device in rc.devices} == {device.model for device in kit.devices}
    assert not plain.resistors and not plain.capacitors
    assert (folder / f"{BUF_8}.lvs.log").is_file()


def test_extract_without_selection(kit_config, tmp_path, monkeypatch):
    template = tmp_path / "extract.tcl"
    template.write_text(extract.TEMPLATE.read_text().replace("select top cell\n", ""))
    monkeypatch.setattr(extract, "TEMPLATE", template)
    with pytest.raises(ExtractError, match="Couldn't find def corresponding to box"):
        extract.extract_cell(kit_config, BUF_8, tmp_path)
    assert not (tmp_path / "extracted" / f"{BUF_8}.spice").exists()


def test_capacitors_in_one_order_whatever_magic_wrote():
    first = [netlist.Capacitor("C0", "VPB", "A2", 7.872e-17), netlist.Capacitor("C1", "A1", "A0", 1.4e-16),
             netlist.Capacitor("C2", "A0", "A1", 1.2e-16)]
    second = [netlist.Capacitor("C7", "A0", "A1", 1.4e-16), netlist.Capacitor("C3", "A2", "VPB", 7.872e-17),
              netlist.Capacitor("C9", "A1", "A0", 1.2e-16)]
    assert extract.canonical(first) == extract.canonical(second) == [
        netlist.Capacitor("C0", "A0", "A1", 1.2e-16), netlist.Capacitor("C1", "A0", "A1", 1.4e-16),
        netlist.Capacitor("C2", "A2", "VPB", 7.872e-17)]


# capacitance to the substrate

SHORT = CASES / "study_short.spice"
SHORT_EXT = CASES / "study_short.ext"


def ext_variant(tmp_path, old, new):
    text = SHORT_EXT.read_text()
    assert text.count(old) == 1
    path = tmp_path / "short.ext"
    path.write_text(text.replace(old, new))
    return path


def test_substrate_capacitance_counted_once():
    rc = netlist.read(SHORT, "study_short", negative=False)
    once, before, after, _ = extract.count_once(rc, extract.read_ext(SHORT_EXT))
    assert {item.name: item.value for item in once.capacitors} == pytest.approx(
        {"C0": 1e-15, "C1": 2e-15, "C2": 3e-15, "C3": 2e-15, "C4": 5e-15, "C5": 6e-15}, abs=1e-24)
    assert (before, after) == pytest.approx((10e-15, 8e-15), abs=1e-24)
    again, before, after, _ = extract.count_once(once, extract.read_ext(SHORT_EXT))
    assert before == pytest.approx(after, abs=1e-24)


COUPLED = CASES / "extract_coupled.spice"
COUPLED_EXT = CASES / "extract_coupled.ext"


def coupled(placement="centre", rc=None):
    rc = rc or netlist.read(COUPLED, "extract_coupled", negative=False)
    return extract.count_once(rc, extract.read_ext(COUPLED_EXT), placement)


def test_coupling_of_a_generated_net_is_written_between_the_centres():
    # a_7: 100 and 300 ohm from a_7.t0 over a_7.n0 to a_7.t1, with 1, 2 and 1 fF to VNB, so
    # a_7.t0 scores 0.5 * 100 + 0.25 * 400 = 150 against 250 for a_7.t1, and the internal
    # a_7.n0 (100) is no candidate. Y: 50 and 50 ohm from Y over Y.t0 to Y.t1, with 1, 1 and
    # 3 fF, so Y scores 70, Y.t0 40 and Y.t1 30.
    once, before, after, added = coupled()
    values = {(item.a, item.b): item.value for item in once.capacitors}
    assert values[("Y.t1", "a_7.t0")] == pytest.approx(0.5e-15, abs=1e-24)
    assert added == {"pairs": 1, "capacitance": pytest.approx(0.5e-15, abs=1e-24),
                     "ends": {"a_7": ["a_7.t0"], "Y": ["Y.t1"]}}

    # substrate: Y from 5 to 2 fF in its proportions, a_7 keeps its 4 fF, Y to VGND unchanged
    assert values[("Y", "VNB")] == pytest.approx(0.4e-15, abs=1e-24)
    assert values[("Y.t0", "VNB")] == pytest.approx(0.4e-15, abs=1e-24)
    assert values[("Y.t1", "VNB")] == pytest.approx(1.2e-15, abs=1e-24)
    assert [values[(node, "VNB")] for node in ("a_7.t0", "a_7.n0", "a_7.t1")] == pytest.approx(
        [1e-15, 2e-15, 1e-15], abs=1e-24)
    assert values[("Y", "VGND")] == pytest.approx(2e-15, abs=1e-24)
    assert (before, after) == pytest.approx((9e-15, 6e-15), abs=1e-24)


def test_placed_coupling_makes_no_new_boundary_node():
    rc = netlist.read(COUPLED, "extract_coupled", negative=False)
    nets, _ = network.partition(rc)
    once, _, _, _ = coupled()
    again, _ = network.partition(once)
    assert {name: (net.boundary, net.internal) for name, net in again.items()} == {
        name: (net.boundary, net.internal) for name, net in nets.items()}
    assert again["a_7"].internal == ["a_7.n0"]


def test_centre_moves_with_the_resistance_in_both_orders():
    rc = netlist.read(COUPLED, "extract_coupled", negative=False)
    swapped = [dataclasses.replace(item, value={100: 300, 300: 100}.get(item.value, item.value))
               if item.a.startswith("a_7") else item for item in rc.resistors]
    _, _, _, added = coupled(rc=dataclasses.replace(rc, resistors=swapped))
    assert added["ends"]["a_7"] == ["a_7.t1"]
    _, _, _, added = coupled(rc=dataclasses.replace(rc, resistors=rc.resistors[::-1],
                                                    capacitors=rc.capacitors[::-1]))
    assert added["ends"]["a_7"] == ["a_7.t0"]


def test_equal_centres_are_told_apart_by_name():
    chain = [netlist.Resistor("R0", "N.t1", "N.n0", 10.0), netlist.Resistor("R1", "N.n0", "N.t0", 10.0)]
    weight = {"N.t0": 1e-15, "N.n0": 1e-15, "N.t1": 1e-15}
    for members in (["N.t0", "N.n0", "N.t1"], ["N.t1", "N.n0", "N.t0"]):
        assert extract.centre(members, chain, weight, ["N.t1", "N.t0"]) == "N.t0"


def test_coupling_split_over_every_node():
    # 0.5 fF over a_7 in 1:2:1 and Y in 1:1:3
    once, _, _, added = coupled("split")
    split = {(item.a, item.b): item.value for item in once.capacitors if item.name == "CY_a_7"}
    assert len(split) == 9 and added["ends"] == {}
    assert split[("Y.t1", "a_7.n0")] == pytest.approx(0.5e-15 * 0.6 * 0.5, abs=1e-27)
    assert split[("Y", "a_7.t1")] == pytest.approx(0.5e-15 * 0.2 * 0.25, abs=1e-27)
    assert sum(split.values()) == pytest.approx(0.5e-15, abs=1e-27)


def test_nets_without_substrate_capacitance_are_listed():
    assert extract.no_substrate_capacitance(extract.read_ext(COUPLED_EXT)) == ["A", "VGND", "VPWR"]


def test_unknown_placement_fails():
    with pytest.raises(ExtractError, match="no coupling placement 'spread'"):
        coupled("spread")


def test_net_of_the_ext_file_missing_from_the_netlist_fails(tmp_path):
    rc = netlist.read(COUPLED, "extract_coupled", negative=False)
    path = tmp_path / "coupled.ext"
    path.write_text(COUPLED_EXT.read_text().replace('cap "a_7#" "Y" 500', 'cap "a_9#" "Y" 500'))
    with pytest.raises(ExtractError, match="net a_9 of the .ext file is not in the netlist"):
        extract.count_once(rc, extract.read_ext(path))


@pytest.mark.parametrize("change, fails", [(0.0099e-18, False), (0.0101e-18, True), (-0.0101e-18, True)])
def test_written_couplings_are_checked_on_every_net(change, fails):
    # one capacitor of 0.5 fF: the limit is 1e-5 relative (0.005 aF) and 0.005 aF of spice rounding
    once, _, _, _ = coupled()
    names = {node: extract.plain_name(net) for node, net in netlist.net_of(once).items()}
    changed = [dataclasses.replace(item, value=item.value + change) if item.name == "CY_a_7" else item
               for item in once.capacitors]
    problems = extract.check_against_ext(dataclasses.replace(once, capacitors=changed), names,
                                         extract.read_ext(COUPLED_EXT))
    assert [problem.split(" is ")[0] for problem in problems] == (["Y to a_7"] if fails else [])


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True), (-1.01, True)])
def test_substrate_capacitance_is_checked_on_every_net(share, fails):
    # a_7 has 4 fF to VNB on three capacitors: the limit is 1e-5 relative (0.04 aF) and
    # 0.005 aF of spice rounding for each of them, 0.055 aF in all, moved onto a_7.n0
    once, _, _, _ = coupled()
    names = {node: extract.plain_name(net) for node, net in netlist.net_of(once).items()}
    limit = 1e-5 * 4e-15 + 3 * 0.005e-18
    changed = [dataclasses.replace(item, value=item.value + share * limit) if item.a == "a_7.n0" else item
               for item in once.capacitors]
    problems = extract.check_against_ext(dataclasses.replace(once, capacitors=changed), names,
                                         extract.read_ext(COUPLED_EXT))
    assert [problem.split(" has ")[0] for problem in problems] == (["net a_7"] if fails else [])


def test_coupling_and_substrate_missing_after_placement_are_named():
    once, _, _, _ = coupled()
    names = {node: extract.plain_name(net) for node, net in netlist.net_of(once).items()}
    kept = [item for item in once.capacitors if item.name != "CY_a_7" and item.a != "a_7.n0"]
    problems = extract.check_against_ext(dataclasses.replace(once, capacitors=kept), names,
                                         extract.read_ext(COUPLED_EXT))
    assert problems == ["Y to a_7 is 0 F, not 5e-16 F as in the .ext file",
                        "net a_7 has 2e-15 F to VNB, not 4e-15 F as in the .ext file"]


def test_capacitance_with_no_substrate_capacitor_to_hold_it_fails(tmp_path):
    rc = netlist.read(SHORT, "study_short", negative=False)
    path = ext_variant(tmp_path, 'node "A" 0 0 0 0 li', 'node "A" 0 700 0 0 li')
    with pytest.raises(ExtractError, match="net A has 7e-16 F to VNB and no capacitor to put it on"):
        extract.count_once(rc, extract.read_ext(path))


def test_net_missing_from_the_ext_file_fails(tmp_path):
    rc = netlist.read(SHORT, "study_short", negative=False)
    path = ext_variant(tmp_path, 'node "a_5#" 0 6000 0 0 li\n', "")
    with pytest.raises(ExtractError, match="net a_5 is not in the .ext file"):
        extract.count_once(rc, extract.read_ext(path))


@pytest.mark.parametrize("value, fails", [("2000.02", False), ("2000.03", True), ("1999.97", True)])
def test_coupling_that_differs_from_the_ext_file_fails(tmp_path, value, fails):
    # one capacitor of 2 fF: the limit is 1e-5 relative (0.02 aF) and 0.005 aF of spice rounding
    rc = netlist.read(SHORT, "study_short", negative=False)
    path = ext_variant(tmp_path, 'cap "Y" "VGND" 2000', f'cap "Y" "VGND" {value}')
    if fails:
        with pytest.raises(ExtractError, match="VGND to Y is 2e-15 F, not"):
            extract.count_once(rc, extract.read_ext(path))
    else:
        extract.count_once(rc, extract.read_ext(path))


@pytest.mark.parametrize("old, new, says", [
    ('cap "Y" "VGND" 2000', 'cap "Y" "VGND" 2k0', "cannot parse"),
    ('cap "Y" "VGND" 2000', 'cap "Y" 2000', "cannot parse"),
    ('substrate "VNB" 0 0 0 0 pw', "", "no substrate"),
    ("scale 1000 1 500000", "", "before the scale line"),
    ("tech sky130A", "use sub sub_0 1 0 0 0 1 0", "subcells is not handled"),
])
def test_garbled_ext_file_fails(tmp_path, old, new, says):
    with pytest.raises(ExtractError, match=says):
        extract.read_ext(ext_variant(tmp_path, old, new))


def test_missing_ext_file_fails(tmp_path):
    with pytest.raises(ExtractError, match="noext.ext: no .ext file"):
        extract.read_ext(tmp_path / "noext.ext")


def test_unknown_extraction_variant_fails(tmp_path):
    with pytest.raises(ExtractError, match="no extraction variant 'typical'"):
        extract.extract_cell(config.load(), BUF_8, tmp_path, variant="typical")


def test_substrate_capacitance_does_not_hang_on_the_order_of_the_capacitors():
    rc = netlist.Netlist("cell", ["Y", "VNB"], source="hand")
    rc.resistors = [netlist.Resistor("R0", "Y", "Y.n1", 10.0), netlist.Resistor("R1", "Y.n1", "Y.n2", 10.0)]
    rc.capacitors = [netlist.Capacitor(f"C{number}", node, "VNB", value) for number, (node, value)
                     in enumerate((("Y", 0.1e-15), ("Y.n1", 0.2e-15), ("Y.n2", 0.3e-15), ("Y", 0.7e-15)))]
    ext = ("VNB", {"Y": 0.6e-15}, {})
    forward, _, _, _ = extract.count_once(rc, ext)
    backward, _, _, _ = extract.count_once(dataclasses.replace(rc, capacitors=rc.capacitors[::-1]), ext)
    assert sorted((item.name, item.value) for item in forward.capacitors) == sorted(
        (item.name, item.value) for item in backward.capacitors)
