import importlib.util
import re
from pathlib import Path

import pytest

from edrom import netlist, network

CASES = Path(__file__).parent / "cases"
CASE = CASES / "reduce_grid.spice"

spec = importlib.util.spec_from_file_location("make_rc_grid", CASES / "make_rc_grid.py")
make_rc_grid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_rc_grid)


@pytest.fixture(scope="module")
def parts():
    nets, coupling = network.partition(netlist.read(CASE))
    meshes, _ = make_rc_grid.build(make_rc_grid.SMALL, make_rc_grid.SEED)
    return nets, coupling, {mesh.name: mesh for mesh in meshes}


def test_committed_case_is_current(tmp_path):
    path = tmp_path / "reduce_grid.spice"
    make_rc_grid.main(path)
    assert CASE.read_text() == path.read_text()


@pytest.mark.parametrize("nodes", [300, 1001])
def test_node_count(tmp_path, nodes):
    path = tmp_path / "grid.spice"
    path.write_text(make_rc_grid.grid(nodes))
    assert len(netlist.read(path).nodes()) == nodes


def test_too_small():
    with pytest.raises(ValueError, match="at least 100"):
        make_rc_grid.grid(99)


@pytest.mark.parametrize("name", make_rc_grid.NETS)
def test_boundary_and_internal_nodes(parts, name):
    nets, _, meshes = parts
    net = nets[name]
    assert 4 <= len(net.boundary) <= 8
    assert set(net.boundary) == set(meshes[name].boundary)
    assert all(re.fullmatch(rf"{name}(\.t\d+)?", node) for node in net.boundary)
    assert all(re.fullmatch(rf"{name}\.n\d+", node) for node in net.internal)
    assert len(net.nodes) == meshes[name].nodes


def test_nets_joined_by_capacitors_only(parts):
    nets, coupling, _ = parts
    assert {name for name, net in nets.items() if net.internal} == set(make_rc_grid.NETS)
    owner = {node: name for name, net in nets.items() for node in net.nodes}
    assert all(owner[resistor.a] == owner[resistor.b] for net in nets.values() for resistor in net.resistors)
    assert coupling
    for capacitor in coupling:
        assert {owner[capacitor.a], owner[capacitor.b]} == set(make_rc_grid.NETS)
        assert capacitor.a in nets[owner[capacitor.a]].boundary
        assert capacitor.b in nets[owner[capacitor.b]].boundary


@pytest.mark.parametrize("name", make_rc_grid.NETS)
def test_islands_found_by_resistors(parts, name):
    nets, _, meshes = parts
    net = nets[name]
    pieces = netlist.connected(net.nodes, ((resistor.a, resistor.b) for resistor in net.resistors))
    floating = [sorted(piece) for piece in pieces if not set(piece) & set(net.boundary)]
    assert len(floating) == make_rc_grid.ISLANDS
    assert sorted(floating) == sorted(sorted(island) for island in meshes[name].islands)


@pytest.mark.parametrize("name", make_rc_grid.NETS)
def test_capacitance_free_nodes_are_eliminated(parts, name):
    nets, _, meshes = parts
    net = nets[name]
    touched = {node for capacitor in net.capacitors for node in (capacitor.a, capacitor.b)}
    bare = [node for node in net.internal if node not in touched]
    assert bare and bare == sorted(meshes[name].bare, key=net.internal.index)

    port = network.multiport(net)
    assert port.islands == make_rc_grid.ISLANDS
    assert sorted(port.states) == sorted(set(net.internal) - set(bare))
