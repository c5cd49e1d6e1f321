import dataclasses
import json
import math
import os
import re
import shutil
import string
import subprocess
import time
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from . import netlist
from . import network

TEMPLATE = Path(__file__).parent / "magic" / "extract.tcl"
DONE = "edrom extraction script finished"
NO_DEF = "Couldn't find def corresponding to box"
UNIQUE = "Circuits match uniquely."
COUNTS = {"Total Nets": "total", "Nets extracted": "extracted", "Nets output": "output"}
COUNT_LINE = re.compile(r"^(Total Nets|Nets extracted|Nets output):\s*(.*)$")
COUNT_VALUE = re.compile(r"^(\d+)(?:\s+\(\d+(?:\.\d*)?\))?$")
EXT_SCALE = re.compile(r"^scale (\S+) (\S+) (\S+)$")
EXT_NODE = re.compile(r'^node "([^"]+)" \S+ (\S+) ')
EXT_CAP = re.compile(r'^cap "([^"]+)" "([^"]+)" (\S+)$')
EXT_SUBSTRATE = re.compile(r'^substrate "([^"]+)" ')
# .ext values carry six digits, and ext2spice writes each capacitor to 0.01 aF
EXT_ROUNDING = 1e-5
SPICE_ROUNDING = 0.005e-18
# the device models hold a source and drain resistance of their own (rsh times nrd and nrs,
# nrd = nrs = 0.14 / w by default), which the extracted diffusion and contact resistors repeat
MODEL_RESISTANCE_OFF = "nrd=0 nrs=0"
PLACEMENTS = ("centre", "split")


class ExtractError(Exception):
    pass


class Template(string.Template):
    delimiter = "@"


def plain_name(node):
    return node.removesuffix("#")


def plain_nets(plain):
    # magic drops the trailing # of generated names when it writes the rc netlist
    nets = {}
    for node in plain.nodes():
        nets.setdefault(plain_name(node), []).append(node)
    clash = [" and ".join(nodes) for nodes in nets.values() if len(nodes) > 1]
    if clash:
        raise ExtractError(f"{plain.source}: nets differ only by a trailing #: {', '.join(clash)}")
    return sorted(nets)


def read_magic_log(path, cell, mag_dir):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no Magic log")
    counts = {}
    loaded = finished = False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if line.startswith(("Error parsing", "Cannot open file")) or "couldn't be read" in line:
            raise ExtractError(f"{where}: {line}")
        if NO_DEF in line:
            raise ExtractError(f"{where}: extresist found no selected cell ({line}), "
                               "so the netlist would hold capacitors and no resistors")
        if line == f"Cell {cell} read from path {mag_dir}":
            loaded = True
        if line == DONE:
            finished = True
        match = COUNT_LINE.match(line)
        if match:
            count = COUNT_VALUE.match(match.group(2))
            if not count:
                raise ExtractError(f"{where}: unreadable extresist count: {line}")
            key = COUNTS[match.group(1)]
            if key in counts:
                raise ExtractError(f"{where}: second {match.group(1)} line")
            counts[key] = int(count.group(1))
    if not loaded:
        raise ExtractError(f"{path}: Magic did not read {cell} from {mag_dir}")
    if not finished:
        raise ExtractError(f"{path}: Magic stopped before the end of the extraction script")
    missing = [label for label, key in COUNTS.items() if key not in counts]
    if missing:
        raise ExtractError(f"{path}: extresist printed no {', '.join(missing)} count")
    return counts


def check_net_count(counts, nets, source):
    wrong = [f"{label} {counts[key]}" for label, key in COUNTS.items() if counts[key] != nets]
    if wrong:
        raise ExtractError(f"{source}: extresist reports {', '.join(wrong)}, "
                           f"but the plain netlist has {nets} nets")


def check_lvs(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no Netgen log")
    lines = path.read_text(errors="replace").splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Final result:")]
    if not starts:
        raise ExtractError(f"{path}: Netgen wrote no final result")
    start = starts[-1]
    block = [lines[start].removeprefix("Final result:")] + lines[start + 1:]
    block = [line.strip() for line in block if line.strip() not in ("", ".")]
    if block != [UNIQUE]:
        result = " / ".join(block) or "empty"
        raise ExtractError(f"{path}:{start + 1}: Netgen result is not a unique match: {result}")
    return UNIQUE


def check_resistors(rc):
    names = netlist.net_of(rc)
    nets = {net: {"nodes": 0, "terminals": 0, "pieces": 0, "resistors": 0, "capacitors": 0}
            for net in set(names.values())}
    for node, net in names.items():
        nets[net]["nodes"] += 1
    for device in rc.devices:
        for node in device.nodes:
            nets[names[node]]["terminals"] += 1
    for port in rc.ports:
        nets[names[port]]["terminals"] += 1
    for group in netlist.groups(rc):
        nets[names[group[0]]]["pieces"] += 1
    for resistor in rc.resistors:
        nets[names[resistor.a]]["resistors"] += 1
    # a coupling capacitor counts in both of its nets
    for capacitor in rc.capacitors:
        for net in {names[capacitor.a], names[capacitor.b]}:
            nets[net]["capacitors"] += 1

    # without extresist every net is written as a single node, so the
    # terminals a net joins count as nodes too
    for net, stats in sorted(nets.items()):
        if stats["resistors"] == 0 and max(stats["nodes"], stats["terminals"]) > 1:
            raise ExtractError(f"{rc.source}: net {net} has {stats['nodes']} nodes and "
                               f"{stats['terminals']} terminals but no resistors")
        if stats["pieces"] > 1:
            raise ExtractError(f"{rc.source}: net {net} falls into {stats['pieces']} pieces "
                               "that no resistor joins")
    return {net: {key: nets[net][key] for key in ("nodes", "resistors", "capacitors")}
            for net in sorted(nets)}


def by_name(extracted):
    devices = {}
    for device in extracted.devices:
        if device.name in devices:
            raise ExtractError(f"{extracted.source}: device {device.name} appears twice")
        devices[device.name] = device
    return devices


def sizes(device):
    params = {}
    for word in device.params.split():
        key, _, text = word.partition("=")
        try:
            params[key.lower()] = netlist.value(text)
        except ValueError:
            params[key.lower()] = text
    return params


def check_connectivity(rc, plain):
    names = {node: plain_name(net) for node, net in netlist.net_of(rc).items()}
    merged = set(names.values())
    expected = set(plain_nets(plain))
    problems = [f"net {net} is not in the plain netlist" for net in sorted(merged - expected)]
    problems += [f"net {net} is missing" for net in sorted(expected - merged)]

    devices, reference = by_name(rc), by_name(plain)
    problems += [f"device {name} is missing" for name in reference if name not in devices]
    problems += [f"device {name} is not in the plain netlist" for name in devices if name not in reference]
    for name, device in devices.items():
        if name not in reference:
            continue
        other = reference[name]
        if device.model != other.model:
            problems.append(f"device {name} is {device.model}, not {other.model}")
        if sizes(device) != sizes(other):
            problems.append(f"device {name} has {device.params}, not {other.params}")
        terminals = [names[node] for node in device.nodes]
        wanted = [plain_name(node) for node in other.nodes]
        if terminals != wanted:
            problems.append(f"device {name} connects {' '.join(terminals)}, not {' '.join(wanted)}")

    if problems:
        shown = "; ".join(problems[:10])
        more = f" and {len(problems) - 10} more" if len(problems) > 10 else ""
        raise ExtractError(f"{rc.source} differs from {plain.source}: {shown}{more}")


def canonical(capacitors):
    ordered = sorted(capacitors, key=lambda item: (*sorted((item.a, item.b)), item.value))
    return [netlist.Capacitor(f"C{number}", *sorted((item.a, item.b)), item.value)
            for number, item in enumerate(ordered)]


def match_kit(extracted, kit):
    if sorted(extracted.ports) != sorted(kit.ports):
        raise ExtractError(f"{extracted.source}: ports {' '.join(extracted.ports)} differ from "
                           f"{' '.join(kit.ports)} in {kit.source}")
    foreign = sorted({device.model for device in extracted.devices}
                     - {device.model for device in kit.devices})
    if foreign:
        raise ExtractError(f"{extracted.source}: models {', '.join(foreign)} are not used by "
                           f"{kit.name} in {kit.source}")
    return dataclasses.replace(extracted, ports=list(kit.ports))


def check_extraction(cell, mag_dir, rc_path, plain_path, kit_spice, magic_log, lvs_log):
    counts = read_magic_log(magic_log, cell, mag_dir)
    lvs = check_lvs(lvs_log)

    # the cell's net count is taken from the plain netlist, because it is
    # written from the same .ext files that extresist reads and netgen has
    # just matched it uniquely against the kit netlist
    plain = netlist.read(plain_path, cell)
    nets = plain_nets(plain)
    check_net_count(counts, len(nets), magic_log)

    rc = netlist.read(rc_path, cell, negative=False)
    per_net = check_resistors(rc)
    check_connectivity(rc, plain)

    kit = netlist.read(kit_spice, cell)
    rc, plain = match_kit(rc, kit), match_kit(plain, kit)

    summary = {"cell": cell, "nets": len(nets), **rc.counts(), "zero_caps": rc.zero_caps,
               "extresist": counts, "lvs": lvs, "per_net": per_net}
    return rc, plain, summary


def model_resistance_off(params):
    words = [word for word in params.split() if word not in MODEL_RESISTANCE_OFF.split()]
    return " ".join(words + MODEL_RESISTANCE_OFF.split())


def model_resistance_on(params):
    return " ".join(word for word in params.split() if word not in MODEL_RESISTANCE_OFF.split())


def read_ext(path):
    """Substrate and coupling capacitance in farads of a flat .ext file, by net."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no .ext file")
    scale, substrate, nodes, couplings = None, None, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        kind = line.split(" ", 1)[0]
        if kind == "use":
            raise ExtractError(f"{where}: a cell with subcells is not handled")
        match = {"scale": EXT_SCALE, "node": EXT_NODE, "cap": EXT_CAP, "substrate": EXT_SUBSTRATE}.get(kind)
        if match is None:
            continue
        found = match.match(line)
        if not found:
            raise ExtractError(f"{where}: cannot parse: {line[:60]}")
        try:
            if kind == "scale":
                scale = float(found.group(2)) * 1e-18
            elif kind == "substrate":
                substrate = plain_name(found.group(1))
            elif scale is None:
                raise ExtractError(f"{where}: {kind} before the scale line")
            elif kind == "node":
                net = plain_name(found.group(1))
                nodes.setdefault(net, []).append(float(found.group(2)) * scale)
            else:
                pair = tuple(sorted((plain_name(found.group(1)), plain_name(found.group(2)))))
                couplings.setdefault(pair, []).append(float(found.group(3)) * scale)
        except ValueError:
            raise ExtractError(f"{where}: cannot parse: {line[:60]}") from None
    if substrate is None or not nodes:
        raise ExtractError(f"{path}: no substrate or node lines")
    return (substrate, {net: math.fsum(values) for net, values in nodes.items()},
            {pair: math.fsum(values) for pair, values in sorted(couplings.items())})


def centre(members, resistors, weight, candidates):
    """The candidate node with the least weighted sum of effective resistance to every node of its net.

    Effective resistance R(i, j) = Z_ii + Z_jj - 2 Z_ij with Z the inverse of the net's
    conductance matrix grounded at its first node, so the sum over j of w_j R(i, j)
    is W Z_ii - 2 (Z w)_i plus a term that is the same for every i."""
    if len(members) == 1:
        return members[0]
    index = {node: number for number, node in enumerate(members)}
    size = len(members)
    rows, columns, values = [], [], []
    for item in resistors:
        a, b = index[item.a], index[item.b]
        conductance = 1.0 / item.value
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [conductance, conductance, -conductance, -conductance]
    laplacian = scipy.sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
    factor = scipy.sparse.linalg.splu(laplacian[1:, 1:].tocsc())

    weights = np.array([weight.get(node, 0.0) for node in members])
    if weights.sum() <= 0:
        weights = np.ones(size)
    weights = weights / weights.sum()
    through = np.zeros(size)
    through[1:] = factor.solve(weights[1:])
    scores = {}
    for node in candidates:
        number = index[node]
        diagonal = 0.0
        if number:
            unit = np.zeros(size - 1)
            unit[number - 1] = 1.0
            diagonal = factor.solve(unit)[number - 1]
        scores[node] = diagonal - 2.0 * through[number]

    # equal scores of a symmetric layout are told apart by name, not by rounding
    spread = max(scores.values()) - min(scores.values())
    least = min(scores.values())
    return min(node for node, score in scores.items() if score <= least + 1e-9 * max(spread, abs(least)))


def differs(value, wanted, count):
    return abs(value - wanted) > EXT_ROUNDING * max(abs(wanted), abs(value)) + SPICE_ROUNDING * count


def sums(capacitors, names, substrate):
    """Capacitance to the substrate by net and coupling by pair of nets, in exact rounding,
    because Magic lists the capacitors in another order on every run."""
    grounded, coupled = {}, {}
    for item in capacitors:
        a, b = sorted((names[item.a], names[item.b]))
        if a == b:
            continue
        if substrate in (a, b):
            grounded.setdefault(b if a == substrate else a, []).append(item.value)
        else:
            coupled.setdefault((a, b), []).append(item.value)
    return ({net: (math.fsum(values), len(values)) for net, values in grounded.items()},
            {pair: (math.fsum(values), len(values)) for pair, values in coupled.items()})


def check_against_ext(rc, names, ext):
    """Every net's capacitance to the substrate and every coupling of rc against the .ext file."""
    substrate, nodes, couplings = ext
    grounded, coupled = sums(rc.capacitors, names, substrate)
    problems = []
    for pair in sorted(set(coupled) | {pair for pair in couplings if substrate not in pair}):
        value, count = coupled.get(pair, (0.0, 0))
        wanted = couplings.get(pair, 0.0)
        if differs(value, wanted, count):
            problems.append(f"{' to '.join(pair)} is {value:.6g} F, not {wanted:.6g} F as in the .ext file")
    for net in sorted(set(grounded) | set(nodes) - {substrate}):
        value, count = grounded.get(net, (0.0, 0))
        wanted = nodes.get(net, 0.0)
        if differs(value, wanted, count):
            problems.append(f"net {net} has {value:.6g} F to {substrate}, not {wanted:.6g} F as in the .ext file")
    return problems


def no_substrate_capacitance(ext):
    """Nets that the .ext file gives no capacitance to the substrate, such as a diffusion
    shared by two series devices with no wire on it."""
    substrate, nodes, _ = ext
    return sorted(net for net, value in nodes.items() if net != substrate and value == 0)


def check_placement(placement):
    if placement not in PLACEMENTS:
        raise ExtractError(f"no coupling placement {placement!r} (there are {', '.join(map(repr, PLACEMENTS))})")


def count_once(rc, ext, placement="centre"):
    """rc with the substrate capacitance of each net and every coupling taken from the .ext file.

    extresist gives every node a share of its net's coupling, which ext2spice writes to
    the substrate beside the coupling capacitors themselves, drops the substrate
    capacitance of nets with generated names, and writes no coupling of such a net.
    Each net gets its substrate capacitance, spread over its capacitors to the substrate
    in their proportions. A coupling missing from rc is written between the two nets,
    each end on the boundary node at the centre of its net (placement "centre"), or
    split over every node of both nets in proportion to their capacitance to the
    substrate (placement "split", which the study measures as the bound on the
    placement's effect)."""
    check_placement(placement)
    substrate, nodes, couplings = ext
    names = {node: plain_name(net) for node, net in netlist.net_of(rc).items()}
    grounded, written = sums(rc.capacitors, names, substrate)

    # Magic's own couplings are checked with the placed ones at the end
    problems = [f"net {net} is not in the .ext file" for net in sorted(grounded) if net not in nodes]
    missing = {pair: value for pair, value in couplings.items() if pair not in written and substrate not in pair}
    known = set(names.values())
    problems += [f"net {net} of the .ext file is not in the netlist"
                 for net in sorted({net for pair in missing for net in pair} - known)]
    for net, value in nodes.items():
        if net != substrate and value > 0 and grounded.get(net, (0.0, 0))[0] <= 0:
            problems.append(f"net {net} has {value:.6g} F to {substrate} and no capacitor to put it on")
    if problems:
        raise ExtractError(f"{rc.source}: {'; '.join(problems[:10])}")

    # substrate capacitance
    scale = {net: nodes.get(net, 0.0) / value for net, (value, _) in grounded.items()}
    capacitors, weight = [], {}
    for item in rc.capacitors:
        a, b = names[item.a], names[item.b]
        if a != b and substrate in (a, b):
            node, net = (item.b, b) if a == substrate else (item.a, a)
            weight[node] = weight.get(node, 0.0) + item.value
            item = netlist.Capacitor(item.name, item.a, item.b, item.value * scale[net])
        capacitors.append(item)

    # couplings that Magic did not write, on the nets as the reduction partitions them
    nets = {plain_name(name): net for name, net in network.partition(rc)[0].items()}
    ends = {}
    for name in sorted({net for pair in missing for net in pair}):
        net = nets[name]
        if placement == "centre":
            ends[name] = [(centre(net.nodes, net.resistors, weight, sorted(net.boundary)), 1.0)]
        else:
            shares = [weight.get(node, 0.0) for node in net.nodes]
            total = math.fsum(shares)
            ends[name] = ([(node, share / total) for node, share in zip(net.nodes, shares) if share > 0]
                          if total > 0 else [(node, 1.0 / len(net.nodes)) for node in net.nodes])
    for (a, b), value in sorted(missing.items()):
        for node_a, share_a in ends[a]:
            for node_b, share_b in ends[b]:
                capacitors.append(netlist.Capacitor(f"C{a}_{b}", node_a, node_b, value * share_a * share_b))

    placed = dataclasses.replace(rc, capacitors=capacitors)
    problems = check_against_ext(placed, names, ext)
    if problems:
        raise ExtractError(f"{rc.source}: {'; '.join(problems[:10])}")
    added = {"pairs": len(missing), "capacitance": math.fsum(missing.values()),
             "ends": {net: [node for node, _ in ends[net]] for net in ends} if placement == "centre" else {}}
    return (placed, math.fsum(value for value, _ in grounded.values()),
            math.fsum(value for net, value in nodes.items() if net != substrate), added)


def run_tool(args, folder, log, env):
    with open(log, "w") as out:
        result = subprocess.run(args, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ExtractError(f"{Path(args[0]).name} exited with {result.returncode}, see {log}")


# variants of the ngspice extraction style in the kit's tech file; the empty one is nominal
VARIANTS = ("", "orig", "si", "hrhc", "lrhc", "hrlc", "lrlc")


def extract_cell(config, cell, build_dir, variant="", tolerance=10, placement="centre"):
    check_placement(placement)
    if variant not in VARIANTS:
        raise ExtractError(f"no extraction variant {variant!r} (the style has {', '.join(map(repr, VARIANTS))})")
    kit = config.kit
    build_dir = Path(build_dir)
    mag = kit.mag(cell)
    if not mag.is_file():
        raise ExtractError(f"{mag}: no layout of {cell} in the kit")
    for path in (kit.magicrc, kit.netgen_setup, kit.spice):
        if not path.is_file():
            raise ExtractError(f"{path}: kit file missing")
    tools = {name: shutil.which(name) for name in ("magic", "netgen")}
    for name, found in tools.items():
        if not found:
            raise ExtractError(f"{name} is not on PATH")

    # fresh run folder, and no outputs left from an earlier run
    folder = build_dir / "run" / "extract" / cell
    extracted = build_dir / "extracted"
    outputs = {kind: extracted / f"{cell}{kind}" for kind in (".spice", ".plain.spice", ".lvs.log", ".json")}
    for path in outputs.values():
        path.unlink(missing_ok=True)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "ext").mkdir(parents=True)
    extracted.mkdir(parents=True, exist_ok=True)

    # the kit magicrc finds its tech files through PDK_ROOT and its views through MAGTYPE
    env = dict(os.environ, PDK_ROOT=str(kit.root.parent), MAGTYPE="mag")

    # magic
    script = folder / "extract.tcl"
    script.write_text(Template(TEMPLATE.read_text()).substitute(cell=cell, mag_dir=mag.parent, done=DONE,
                                                                variant=variant, tolerance=f"{tolerance:g}"))
    magic_log = folder / "magic.log"
    start = time.perf_counter()
    run_tool([tools["magic"], "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), script.name],
             folder, magic_log, env)
    extract_seconds = time.perf_counter() - start
    read_magic_log(magic_log, cell, mag.parent)

    # netgen on the plain netlist
    start = time.perf_counter()
    run_tool([tools["netgen"], "-batch", "lvs", f"{cell}.plain.spice {cell}", f"{kit.spice} {cell}",
              str(kit.netgen_setup), "lvs.log"], folder, folder / "netgen.log", env)
    lvs_seconds = time.perf_counter() - start
    if not (folder / "lvs.log").is_file():
        raise ExtractError(f"{folder / 'lvs.log'}: Netgen wrote no log, see {folder / 'netgen.log'}")
    shutil.copyfile(folder / "lvs.log", outputs[".lvs.log"])

    # checks, then the netlists in kit port order
    rc, plain, summary = check_extraction(cell, mag.parent, folder / f"{cell}.spice",
                                          folder / f"{cell}.plain.spice", kit.spice, magic_log,
                                          outputs[".lvs.log"])
    summary["extract_seconds"] = round(extract_seconds, 3)
    summary["lvs_seconds"] = round(lvs_seconds, 3)

    # substrate capacitance and couplings from the .ext file, and source and drain resistance
    # held by the extraction alone
    ext = read_ext(folder / "ext" / f"{cell}.ext")
    rc, before, after, added = count_once(rc, ext, placement)
    summary["substrate_capacitance"] = {"magic": before, "written": after}
    summary["no_substrate_capacitance"] = no_substrate_capacitance(ext)
    summary["couplings_added"] = {"placement": placement, **added}
    summary.update(rc.counts())
    rc.devices = [dataclasses.replace(device, params=model_resistance_off(device.params)) for device in rc.devices]

    # Magic lists the coupling capacitors in another order on every run, so they are
    # put in one order and renamed, to make the netlist and every hash of it repeatable
    rc.capacitors = canonical(rc.capacitors)
    netlist.write(rc, outputs[".spice"], f"{cell} extracted by Magic with coupling capacitance")
    netlist.write(plain, outputs[".plain.spice"], f"{cell} plain LVS netlist from Magic")
    outputs[".json"].write_text(json.dumps(summary, indent=1) + "\n")
    return summary
