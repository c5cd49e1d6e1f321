"""Writes reduce_grid.spice, and the larger grids of the reduction benchmark."""
import math
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SEED = 131
SMALL = 300
CASE = Path(__file__).parent / "reduce_grid.spice"
NETS = ("P", "Q")
SUPPLIES = ("Y", "VGND", "VNB")
ISLANDS = 3
BARE = 0.1
FLOATING = 0.1
EXTRA = 0.1
REACH = 2
MOSFET = "VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15"


@dataclass
class Mesh:
    name: str
    boundary: list = field(default_factory=list)
    internal: list = field(default_factory=list)
    islands: list = field(default_factory=list)
    bare: list = field(default_factory=list)
    floating: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    @property
    def nodes(self):
        return len(self.boundary) + len(self.internal)


def ohms(value):
    value = float(f"{value:.3g}")
    return f"{value / 1e3:g}k" if value >= 1e3 else f"{value:g}"


def farads(value):
    return f"{value * 1e15:.3g}f"


def neighbours(site, sites, width):
    row, column = divmod(site, width)
    found = []
    for other_row in range(row - REACH, row + REACH + 1):
        for other_column in range(column - REACH, column + REACH + 1):
            other = other_row * width + other_column
            if 0 <= other_column < width and 0 <= other < sites and other != site:
                found.append(other)
    return found


# Spectral Approximation for Reducing Networks, section Experimental Results, which reduces
# random RC grids with floating and grounded capacitors and capacitor cutsets
def mesh(generator, name, size, islands=ISLANDS):
    result = Mesh(name)
    lengths = [int(length) for length in generator.integers(1, 4, islands)]
    sites = size - sum(lengths)
    width = math.ceil(math.sqrt(sites))

    # boundary sites, the port first
    chosen = [int(site) for site in generator.choice(sites, int(generator.integers(4, 9)), replace=False)]
    label = {site: (name if number == 0 else f"{name}.t{number}") for number, site in enumerate(chosen)}
    inner = [site for site in range(sites) if site not in label]
    label.update({site: f"{name}.n{number}" for number, site in enumerate(inner, 1)})
    result.boundary = [label[site] for site in chosen]
    result.internal = [label[site] for site in inner]

    # resistors of the mesh, the last row partly filled
    for site in range(sites):
        for other in (site + 1, site + width):
            if other < sites and (other == site + width or other % width):
                value = math.exp(generator.uniform(math.log(20), math.log(500)))
                result.resistors.append((label[site], label[other], value))

    # capacitance-free, floating-only and grounded sites
    shuffled = [int(site) for site in generator.permutation(inner)]
    bare = set(shuffled[:round(BARE * len(inner))])
    floating = set(shuffled[len(bare):len(bare) + round(FLOATING * len(inner))])
    grounded = {site for site in range(sites) if site not in bare and site not in floating}
    capacitive = sorted(grounded | floating)
    for site in sorted(floating):
        partners = [other for other in neighbours(site, sites, width) if other in grounded]
        if not partners:
            grounded.add(site)
            continue
        partner = partners[generator.integers(len(partners))]
        result.capacitors.append((label[site], label[partner], generator.uniform(0.1e-15, 1.0e-15)))
    result.bare = [label[site] for site in sorted(bare)]
    result.floating = [label[site] for site in sorted(floating - grounded)]
    grounded = sorted(grounded)
    for site in grounded:
        result.capacitors.append((label[site], "VNB", generator.uniform(0.1e-15, 2.0e-15)))

    # extra floating capacitors, each with a grounded end
    reachable = set(capacitive)
    for site in generator.choice(grounded, round(EXTRA * len(grounded)), replace=False):
        partners = [other for other in neighbours(int(site), sites, width) if other in reachable]
        if partners:
            partner = partners[generator.integers(len(partners))]
            result.capacitors.append((label[int(site)], label[partner], generator.uniform(0.05e-15, 0.5e-15)))

    # islands, the first with no capacitor to VNB
    number = len(inner)
    for index, length in enumerate(lengths):
        island = [f"{name}.n{number + offset}" for offset in range(1, length + 1)]
        number += length
        for a, b in zip(island, island[1:]):
            result.resistors.append((a, b, math.exp(generator.uniform(math.log(200), math.log(2000)))))
        for node in island:
            partner = capacitive[generator.integers(len(capacitive))]
            result.capacitors.append((node, label[partner], generator.uniform(0.1e-15, 1.0e-15)))
        if index:
            result.capacitors.append((island[0], "VNB", generator.uniform(0.1e-15, 1.0e-15)))
        result.islands.append(island)
        result.internal += island
    return result


def anchored(result):
    """Every group of internal nodes joined by capacitors reaches a boundary node or VNB."""
    internal = set(result.internal) - set(result.bare)
    parent = {node: node for node in internal}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    held = set()
    for a, b, _ in result.capacitors:
        if a in internal and b in internal:
            parent[root(a)] = root(b)
    for a, b, _ in result.capacitors:
        for end, other in ((a, b), (b, a)):
            if end in internal and other not in internal:
                held.add(end)
    return {root(node) for node in internal} <= {root(node) for node in held}


def build(nodes, seed=SEED, islands=ISLANDS):
    if nodes < 100:
        raise ValueError(f"a grid needs at least 100 nodes, not {nodes}")
    generator = np.random.default_rng(seed)
    share = nodes - len(SUPPLIES)
    meshes = [mesh(generator, name, size, islands) for name, size in zip(NETS, (share // 2, share - share // 2))]
    for result in meshes:
        if not anchored(result):
            raise ValueError(f"net {result.name} has internal nodes held by capacitors among themselves only")

    # coupling only between boundary nodes, so that it makes no new ones
    first, second = meshes
    pairs = list(zip(first.boundary[1:], second.boundary[1:]))
    coupling = [(a, b, generator.uniform(0.1e-15, 1.0e-15)) for a, b in pairs]
    return meshes, coupling


def describe(meshes, coupling, nodes, seed):
    first, second = meshes
    supplies = ", ".join(SUPPLIES[:-1]) + f" and {SUPPLIES[-1]}"
    parts = [f"generated by make_rc_grid.py with seed {seed}. Two resistor meshes {first.name} and "
             f"{second.name} with random values are joined only by {len(coupling)} coupling capacitors "
             f"between their boundary nodes, {nodes} nodes in all with {supplies}."]
    for result in meshes:
        sizes = "+".join(str(len(island)) for island in result.islands)
        parts.append(f"{result.name} has {result.nodes} nodes, {len(result.boundary)} of them boundary nodes, "
                     f"{len(result.islands)} resistive islands of {sizes} nodes, {len(result.bare)} nodes "
                     f"without capacitance and {len(result.floating)} with floating capacitors only.")
    text = textwrap.fill(" ".join(parts), width=88, initial_indent="* ", subsequent_indent="* ")
    return text + "\n"


def grid(nodes, seed=SEED, name=None, islands=ISLANDS):
    meshes, coupling = build(nodes, seed, islands)
    lines = [f".subckt {name or f'grid_{nodes}'} {' '.join(NETS)} {' '.join(SUPPLIES)}"]
    gates = [node for result in meshes for node in result.boundary[1:]]
    lines += [f"X{number} Y {node} {MOSFET}" for number, node in enumerate(gates)]
    for result in meshes:
        lines += [f"R{result.name}{number} {a} {b} {ohms(value)}"
                  for number, (a, b, value) in enumerate(result.resistors, 1)]
        lines += [f"C{result.name}{number} {a} {b} {farads(value)}"
                  for number, (a, b, value) in enumerate(result.capacitors, 1)]
    lines += [f"C{''.join(NETS)}{number} {a} {b} {farads(value)}" for number, (a, b, value) in enumerate(coupling, 1)]
    lines.append(".ends")
    return describe(meshes, coupling, nodes, seed) + "\n".join(lines) + "\n"


def main(path=CASE):
    Path(path).write_text(grid(SMALL, SEED, "reduce_grid"))


if __name__ == "__main__":
    main()
