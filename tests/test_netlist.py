from pathlib import Path

import pytest

from edrom import netlist
from edrom.netlist import NetlistError

CASES = Path(__file__).parent / "cases"


def test_small_netlist():
    cell = netlist.read(CASES / "netlist_small.spice")
    assert cell.ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    assert cell.devices[0].params == "w=0.65 l=0.15 ad=0.1 pd=1"
    assert [r.value for r in cell.resistors] == [12.5, 2000.0]
    assert [c.value for c in cell.capacitors] == pytest.approx([0.5e-15, 1.5e-15], rel=1e-12, abs=0)
    assert cell.zero_caps == 1
    assert netlist.net_of(cell)["Y.t0"] == "Y"


def test_write_and_read_back(tmp_path):
    cell = netlist.read(CASES / "netlist_small.spice")
    netlist.write(cell, tmp_path / "copy.spice", "copy")
    again = netlist.read(tmp_path / "copy.spice")
    assert again.counts() == cell.counts()
    assert [c.value for c in again.capacitors] == [c.value for c in cell.capacitors]


@pytest.mark.parametrize("text, number", [("2k", 2e3), ("1.5meg", 1.5e6), ("0.5f", 0.5e-15),
                                          ("650000u", 0.65), ("3e-3", 3e-3)])
def test_spice_numbers(text, number):
    assert netlist.value(text) == pytest.approx(number)


@pytest.mark.parametrize("case, message", [
    ("netlist_garbled.spice", r"netlist_garbled\.spice:3: not a number"),
    ("netlist_no_ends.spice", "has no .ends"),
    ("netlist_multiplier.spice", r"netlist_multiplier\.spice:2: m= on an instance"),
    ("netlist_short.spice", "resistors join the nets A, Y"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(NetlistError, match=message):
        netlist.net_of(netlist.read(CASES / case))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        netlist.read(tmp_path / "cell.spice")


@pytest.mark.parametrize("case, message", [
    ("netlist_negative_r.spice", r"netlist_negative_r\.spice:4: negative resistance in an extraction"),
    ("netlist_negative_c.spice", r"netlist_negative_c\.spice:5: negative capacitance in an extraction"),
])
def test_negative_element_of_an_extraction_fails(case, message):
    with pytest.raises(NetlistError, match=message):
        netlist.read(CASES / case, negative=False)

    # a reduced netlist holds negative elements
    cell = netlist.read(CASES / case)
    assert min(item.value for item in cell.resistors + cell.capacitors) < 0
