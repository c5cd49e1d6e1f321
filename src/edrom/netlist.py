import json
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?(?:ohm|hz|v|s)?$",
                    re.IGNORECASE)
NODE_SUFFIX = re.compile(r"(\.[tn]\d+|__s\d+)$")
REDUCED_ELEMENT = re.compile(r"^[RC](.+)__\d+$")
STAR = re.compile(r"^(.+)__s(\d+)$")
REFERENCE = "VNB"


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: str


@dataclass
class Resistor:
    name: str
    a: str
    b: str
    value: float


@dataclass
class Capacitor:
    name: str
    a: str
    b: str
    value: float


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    zero_caps: int = 0
    source: str = ""
    owner: dict = field(default=None, repr=False)

    def nodes(self):
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            seen.update(dict.fromkeys(device.nodes))
        for element in self.resistors + self.capacitors:
            seen.update(dict.fromkeys((element.a, element.b)))
        return list(seen)

    def counts(self):
        return {"nodes": len(self.nodes()), "devices": len(self.devices),
                "resistors": len(self.resistors), "capacitors": len(self.capacitors)}


def logical_lines(path):
    text = Path(path).read_text()
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def read(path, cell=None, negative=True):
    """The netlist of one subckt. An extraction never holds a negative resistor or
    capacitor, so negative=False refuses one; a reduced netlist does hold them."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    netlist = None
    done = False
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if netlist is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {netlist.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            if cell and words[1] != cell:
                continue
            netlist = Netlist(words[1], words[2:], source=str(path))
            continue
        if netlist is None:
            if key.startswith(".") or cell:
                continue
            raise NetlistError(f"{where}: element outside .subckt")
        if key == ".ends":
            done = True
            break
        if key.startswith("."):
            raise NetlistError(f"{where}: unexpected control line {words[0]}")
        try:
            element(netlist, words, negative)
        except (ValueError, IndexError) as error:
            raise NetlistError(f"{where}: {error}: {line}") from None
    if netlist is None:
        raise NetlistError(f"{path}: no .subckt{' ' + cell if cell else ''}")
    if not done:
        raise NetlistError(f"{path}: .subckt {netlist.name} has no .ends")
    return netlist


def element(netlist, words, negative=True):
    kind = words[0][0].upper()
    if kind in "RC":
        if len(words) < 4:
            raise ValueError("too few fields")
        number = value(words[3].split("=")[-1]) if "=" in words[3] else value(words[3])
        if number < 0 and not negative:
            raise ValueError(f"negative {'resistance' if kind == 'R' else 'capacitance'} in an extraction")
        if words[1] == words[2]:
            raise ValueError("both ends on one node")
        if kind == "R":
            if number == 0:
                raise ValueError("zero resistance")
            netlist.resistors.append(Resistor(words[0], words[1], words[2], number))
        elif number == 0:
            netlist.zero_caps += 1
        else:
            netlist.capacitors.append(Capacitor(words[0], words[1], words[2], number))
        return
    if kind == "X":
        fields = [word for word in words[1:] if "=" not in word]
        params = " ".join(word for word in words[1:] if "=" in word)
        if len(fields) < 2:
            raise ValueError("instance with no nodes")
        if any(word.lower().startswith("m=") for word in words[1:]):
            raise ValueError("m= on an instance")
        netlist.devices.append(Device(words[0], fields[:-1], fields[-1], params))
        return
    if kind == "M":
        if len(words) < 6:
            raise ValueError("too few fields")
        params = " ".join(words[6:])
        netlist.devices.append(Device(words[0], words[1:5], words[5], params))
        return
    raise ValueError(f"unknown element {words[0]}")


def fmt(number):
    return repr(float(number))


def write(netlist, path, title):
    lines = [f"* {title}", f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        lines.append(" ".join([device.name, *device.nodes, device.model, device.params]).rstrip())
    for resistor in netlist.resistors:
        lines.append(f"{resistor.name} {resistor.a} {resistor.b} {fmt(resistor.value)}")
    for capacitor in netlist.capacitors:
        lines.append(f"{capacitor.name} {capacitor.a} {capacitor.b} {fmt(capacitor.value)}")
    lines += [".ends", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def connected(nodes, pairs):
    """Nodes joined by pairs, as lists in the order of nodes."""
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in pairs:
        parent[root(a)] = root(b)
    found = {}
    for node in parent:
        found.setdefault(root(node), []).append(node)
    return list(found.values())


def groups(netlist, resistors=None):
    resistors = netlist.resistors if resistors is None else resistors
    return connected(netlist.nodes(), ((resistor.a, resistor.b) for resistor in resistors))


def net_of(netlist, resistors=None):
    names = {}
    for members in groups(netlist, resistors):
        plain = sorted({NODE_SUFFIX.sub("", node) for node in members})
        if len(plain) != 1:
            raise NetlistError(f"{netlist.source}: resistors join the nets {', '.join(plain)}")
        for node in members:
            names[node] = plain[0]
    return names


def reduction_nets(path, cell):
    """Star count of every reduced net in a reduction report, and None for a net kept as extracted."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such reduction report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not JSON (not UTF-8 text)") from None
    nets = report.get("nets") if isinstance(report, dict) else None
    if not isinstance(nets, dict) or not nets:
        raise NetlistError(f"{path}: no nets")
    if report.get("cell") != cell:
        raise NetlistError(f"{path}: a reduction of {report.get('cell')!r}, not of {cell}")
    found = {}
    for name, entry in nets.items():
        entry = entry if isinstance(entry, dict) else {}
        reduced, stars = entry.get("reduced"), entry.get("stars")
        if (not isinstance(reduced, bool) or isinstance(stars, bool) or not isinstance(stars, int)
                or stars < 0 or (stars and not reduced)):
            raise NetlistError(f"{path}: net {name}: no valid reduced and stars entries")
        found[name] = stars if reduced else None
    return found


def read_reduced(path, report_path, cell=None):
    """A reduced netlist with the owner map of its report.

    A star may hold a resistor to VNB, so resistive connectivity cannot tell the
    nets apart. Every element named for a reduced net belongs to that net, and
    the rest of the netlist is placed as an extraction is.
    """
    found = read(path, cell)
    nets = reduction_nets(report_path, found.name)
    where = found.source

    # elements of the reduced nets, by name
    named = []
    for element in found.resistors + found.capacitors:
        match = REDUCED_ELEMENT.match(element.name)
        if not match:
            continue
        net = match.group(1)
        if net not in nets:
            raise NetlistError(f"{where}: {element.name} names the net {net}, which {report_path} does not list")
        if nets[net] is None:
            raise NetlistError(f"{where}: {element.name} names the net {net}, which {report_path} "
                               "gives as not reduced")
        named.append((element, net))
    ours = {id(element) for element, _ in named}

    owner = net_of(found, [resistor for resistor in found.resistors if id(resistor) not in ours])
    for node, net in owner.items():
        if net not in nets:
            raise NetlistError(f"{where}: node {node} is on the net {net}, which {report_path} does not list")

    for element in found.resistors + found.capacitors:
        for end in (element.a, element.b):
            star = STAR.match(end)
            if not star:
                continue
            count = nets[owner[end]] or 0
            if not 1 <= int(star.group(2)) <= count:
                raise NetlistError(f"{where}: {element.name} ends on the star node {end}, but {report_path} "
                                   f"gives net {owner[end]} {count} stars")
            if id(element) not in ours:
                raise NetlistError(f"{where}: {element.name} ends on the star node {end} "
                                   f"but is not an element of net {owner[end]}")

    for element, net in named:
        for end in (element.a, element.b):
            if end != REFERENCE and owner[end] != net:
                raise NetlistError(f"{where}: {element.name} of net {net} ends on {end} of net {owner[end]}")

    found.owner = owner
    return found
