import itertools
import re
from dataclasses import dataclass, field


class ArcError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")
BOUND_FRACTION = 0.05
BOUND_FLOOR = 2e-12


def bound(value):
    """Comparison bound in seconds: 5% of the value or 2 ps, whichever is larger."""
    return max(BOUND_FRACTION * abs(value), BOUND_FLOOR)


class Function:
    """Boolean function of a Liberty pin, with ! and ' for not, & * and space for and,
    | and + for or, ^ for xor."""

    def __init__(self, text, what="function"):
        self.text = text
        self.what = what
        self.tokens = []
        for match in TOKEN.finditer(text):
            name, constant, symbol = match.groups()
            if name:
                self.tokens.append(("name", name))
            elif constant:
                self.tokens.append(("const", int(constant)))
            elif symbol and not symbol.isspace():
                if symbol not in "!'&*|+^()":
                    raise ArcError(f"{what} {text!r}: unexpected {symbol!r}")
                self.tokens.append(("op", symbol))
        if not self.tokens:
            raise ArcError(f"{what} {text!r} is empty")
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise ArcError(f"{what} {text!r}: unexpected {self.tokens[self.position][1]!r}")
        self.names = list(dict.fromkeys(value for kind, value in self.tokens if kind == "name"))

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def either(self):
        node = self.exclusive()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.position += 1
            node = ("or", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.both()
        while self.peek() == ("op", "^"):
            self.position += 1
            node = ("xor", node, self.both())
        return node

    def both(self):
        node = self.negated()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.position += 1
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self.negated())

    def negated(self):
        if self.peek() == ("op", "!"):
            self.position += 1
            return ("not", self.negated())
        node = self.atom()
        while self.peek() == ("op", "'"):
            self.position += 1
            node = ("not", node)
        return node

    def atom(self):
        kind, value = self.peek()
        if kind is None:
            raise ArcError(f"{self.what} {self.text!r} ends early")
        self.position += 1
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if value == "(":
            node = self.either()
            if self.peek() != ("op", ")"):
                raise ArcError(f"{self.what} {self.text!r}: missing ')'")
            self.position += 1
            return node
        raise ArcError(f"{self.what} {self.text!r}: unexpected {value!r}")

    def __call__(self, values):
        return self.evaluate(self.tree, values)

    def evaluate(self, node, values):
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise ArcError(f"{self.what} {self.text!r}: no value for {node[1]}")
            return 1 if values[node[1]] else 0
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self.evaluate(node[1], values)
        left, right = self.evaluate(node[1], values), self.evaluate(node[2], values)
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right


THREE_STATE = ("three_state_enable", "three_state_disable")
# arcs run for one edge of the related pin, each state filling the tables of one output edge
ONE_EDGE = THREE_STATE + ("rising_edge",)
SUFFIX = {"three_state_enable": "enable", "three_state_disable": "disable", "rising_edge": "rising"}
# the order in which a write cycle looks for the pin to flip, by the pins' nextstate_type
FLIP_ORDER = ("data", "scan_in")
TRANSITIONS = ("rise_transition", "fall_transition")


@dataclass
class Arc:
    """A timing arc and its side states.

    A three-state or clocked arc is run for one edge of its related pin, and levels
    gives the output's driven level in each state: the new level of an enable or a
    clock edge, the level left by a disable. writes gives, for a clocked arc, the
    inputs of the cycle that stores the other level first."""

    output: str
    related: str
    sense: str
    timing_type: str = "combinational"
    states: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)
    writes: dict = field(default_factory=dict)

    @property
    def name(self):
        if self.timing_type in SUFFIX:
            return f"{self.related}_{self.output}_{SUFFIX[self.timing_type]}"
        return f"{self.related}_{self.output}_{self.sense.split('_')[0]}"

    @property
    def edge(self):
        """Edge of the related pin that a three-state or clocked arc is run for."""
        if self.timing_type == "rising_edge":
            return "rise"
        return "rise" if self.sense == "positive_unate" else "fall"

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def table_edge(self, state):
        """Edge of the tables a three-state state fills. A disable from a low output
        fills cell_rise (0 to Z), from a high output cell_fall (1 to Z)."""
        level = self.levels[state_name(state)]
        if self.timing_type == "three_state_disable":
            level = 1 - level
        return "rise" if level else "fall"

    def quantities(self, state=None):
        """Tables that a state fills, or all of the arc's tables. A disable has no
        transition tables, its transitions are written as zero."""
        if self.timing_type not in ONE_EDGE:
            return ("cell_rise", "cell_fall") + TRANSITIONS
        edges = ("rise", "fall") if state is None else (self.table_edge(state),)
        found = tuple(f"cell_{edge}" for edge in edges)
        if self.timing_type != "three_state_disable":
            found += tuple(f"{edge}_transition" for edge in edges)
        return found

    def groups(self):
        """States that fill the same tables, which the screen compares among themselves."""
        found = {}
        for state in self.states:
            found.setdefault(self.quantities(state), []).append(state)
        return list(found.values())


def state_name(state):
    return "".join(f"{pin}{level}" for pin, level in sorted(state.items())) or "none"


def combinational(function_text, output, inputs):
    """Arcs of one output from its function: for every related input, the side states
    that make the output follow it, grouped by sense. Inputs the function does not name
    are tied low."""
    function = Function(function_text)
    unknown = [name for name in function.names if name not in inputs]
    if unknown:
        raise ArcError(f"{output}: function {function_text!r} uses {', '.join(unknown)}, "
                       "which are not inputs (sequential or internal)")
    found = []
    for related in function.names:
        others = [name for name in function.names if name != related]
        idle = {name: 0 for name in inputs if name not in function.names and name != related}
        senses = {"positive_unate": [], "negative_unate": []}
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            low = function({**state, related: 0})
            high = function({**state, related: 1})
            if low != high:
                senses["positive_unate" if high else "negative_unate"].append({**state, **idle})
        for sense, states in senses.items():
            if states:
                found.append(Arc(output, related, sense, "combinational", states))
    return found


def three_state(function_text, enable_text, output, inputs):
    """Arcs of a three-state output, which is off while the three_state expression is
    true: combinational arcs in the states that keep it on, and an enable and a disable
    arc from each pin of the expression, in every state where that pin alone turns the
    output on and off."""
    function = Function(function_text)
    off = Function(enable_text, "three_state")
    names = list(dict.fromkeys(function.names + off.names))
    unknown = [name for name in names if name not in inputs]
    if unknown:
        raise ArcError(f"{output}: function {function_text!r} and three_state {enable_text!r} use "
                       f"{', '.join(unknown)}, which are not inputs (sequential or internal)")
    found = []
    for related in names:
        others = [name for name in names if name != related]
        idle = {name: 0 for name in inputs if name not in names and name != related}
        kinds = {}
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            low, high = {**state, related: 0}, {**state, related: 1}
            if not off(low) and not off(high):
                if function(low) != function(high):
                    sense = "positive_unate" if function(high) else "negative_unate"
                    kinds.setdefault(("combinational", sense), []).append(({**state, **idle}, None))
                continue
            if off(low) == off(high):
                continue

            # the edge of related that turns the output on is the enable, the other the disable
            on = low if off(high) else high
            level = function(on)
            enable = "negative_unate" if off(high) else "positive_unate"
            disable = "positive_unate" if off(high) else "negative_unate"
            kinds.setdefault(("three_state_enable", enable), []).append(({**state, **idle}, level))
            kinds.setdefault(("three_state_disable", disable), []).append(({**state, **idle}, level))
        for (kind, sense), entries in kinds.items():
            states = [state for state, _ in entries]
            levels = {state_name(state): level for state, level in entries if level is not None}
            found.append(Arc(output, related, sense, kind, states, levels))
    order = ("combinational",) + THREE_STATE
    return sorted(found, key=lambda arc: (order.index(arc.timing_type), names.index(arc.related), arc.sense))


def flip_order(kit_cell, names):
    """Pins of next_state in the order a write cycle tries them, data pins first."""
    def rank(name):
        kind = kit_cell.pins[name].nextstate_type if name in kit_cell.pins else ""
        return FLIP_ORDER.index(kind) if kind in FLIP_ORDER else len(FLIP_ORDER)
    return sorted(names, key=lambda name: (rank(name), names.index(name)))


def flip_flop(kit_cell, pin):
    """The one ff group of a cell as (state names, clock pin, next_state), refusing what
    the decks do not build."""
    where = f"{kit_cell.path}:{pin.function_line}: {kit_cell.name} pin {pin.name}"
    groups = kit_cell.state
    if len(groups) != 1 or groups[0].kind != "ff":
        kinds = ", ".join(group.kind for group in groups) or "no state group"
        raise ArcError(f"{where}: {kinds} is not supported, only one ff group clocked on a rising edge")
    group = groups[0]
    where = f"{kit_cell.path}:{group.line}: {kit_cell.name} pin {pin.name}"
    extra = sorted(set(group.attrs) - {"clocked_on", "next_state"})
    if extra:
        raise ArcError(f"{where}: ff with {', '.join(extra)} is not supported")
    missing = [key for key in ("clocked_on", "next_state") if key not in group.attrs]
    if missing:
        raise ArcError(f"{where}: ff has no {', '.join(missing)}")
    clock, clock_line = group.attrs["clocked_on"]
    if clock not in kit_cell.inputs():
        raise ArcError(f"{kit_cell.path}:{clock_line}: {kit_cell.name} pin {pin.name}: ff clocked_on {clock!r} "
                       "is not a rising edge of an input, which is the only clock that is supported")
    text, line = group.attrs["next_state"]
    try:
        next_state = Function(text, "next_state")
    except ArcError as error:
        raise ArcError(f"{kit_cell.path}:{line}: {kit_cell.name} pin {pin.name}: {error}") from None
    unknown = [name for name in next_state.names if name not in kit_cell.inputs() or name == clock]
    if unknown:
        raise ArcError(f"{kit_cell.path}:{line}: {kit_cell.name} pin {pin.name}: next_state {text!r} uses "
                       f"{', '.join(unknown)}, which are not data inputs")
    return group.names, clock, next_state


def state_outputs(kit_cell):
    """Outputs whose function reads the cell's internal state."""
    names = {name for group in kit_cell.state for name in group.names}
    return [pin for pin in kit_cell.pins.values()
            if pin.direction == "output" and pin.function and set(Function(pin.function).names) & names]


def stored(kit_cell, pin):
    """The ff of an output that is its state, as (clock pin, next_state, inverted), where
    inverted is set for an output that is the ff's second state name."""
    names, clock, next_state = flip_flop(kit_cell, pin)
    name = pin.function.replace("(", "").replace(")", "").strip()
    if name not in names:
        raise ArcError(f"{kit_cell.path}:{pin.function_line}: {kit_cell.name} pin {pin.name}: function "
                       f"{pin.function!r} is not the state {' or '.join(names)} of the ff, which is the only "
                       "sequential output that is supported")
    return clock, next_state, len(names) > 1 and name == names[1]


def clocked(kit_cell, pin):
    """CLK to Q of an output that is the ff's state: every assignment of next_state's
    inputs is a side state, whose write cycle stores the other level by flipping the
    first pin, data pins first, that changes the next state."""
    clock, next_state, inverted = stored(kit_cell, pin)
    inputs = kit_cell.inputs()
    data = next_state.names
    idle = {name: 0 for name in inputs if name not in data and name != clock}
    order = flip_order(kit_cell, data)
    states, levels, writes = [], {}, {}
    for values in itertools.product((0, 1), repeat=len(data)):
        state = dict(zip(data, values))
        level = next_state(state)
        flipped = next((name for name in order if next_state({**state, name: 1 - state[name]}) != level), None)
        if flipped is None:
            continue
        state = {**state, **idle}
        states.append(state)
        levels[state_name(state)] = 1 - level if inverted else level
        writes[state_name(state)] = {**state, flipped: 1 - state[flipped]}
    if not states:
        raise ArcError(f"{kit_cell.path}:{pin.function_line}: {kit_cell.name} pin {pin.name}: next_state "
                       f"{next_state.text!r} never changes, so there is no clock arc")
    return [Arc(pin.name, clock, "non_unate", "rising_edge", states, levels, writes)]


def cell_arcs(kit_cell):
    inputs = kit_cell.inputs()
    found = []
    sequential = state_outputs(kit_cell)
    for pin in kit_cell.pins.values():
        if pin.direction != "output" or not pin.function:
            continue
        if pin in sequential:
            if pin.three_state:
                raise ArcError(f"{kit_cell.path}:{pin.three_state_line}: {kit_cell.name} pin {pin.name}: a "
                               "three-state output of internal state is not supported")
            found += clocked(kit_cell, pin)
            continue
        if pin.three_state:
            try:
                found += three_state(pin.function, pin.three_state, pin.name, inputs)
            except ArcError as error:
                raise ArcError(f"{kit_cell.path}:{pin.three_state_line}: {kit_cell.name} pin {pin.name}: "
                               f"{error}") from None
            continue
        found += combinational(pin.function, pin.name, inputs)
    if not found:
        raise ArcError(f"{kit_cell.name}: no combinational arcs")
    return found


def slowest(values):
    """Key of the largest value; ties go to the first key given."""
    if not values:
        raise ArcError("no values to pick the slowest from")
    best = None
    for key, value in values.items():
        if best is None or value > values[best]:
            best = key
    return best


def keep_states(screen):
    """States kept from a screen {state: {(point, quantity): seconds}}.

    A state is kept when it is the slowest at some screened point and quantity, or
    within a quarter of the bound of the slowest there."""
    if not screen:
        raise ArcError("empty screen")
    keys = None
    for state, values in screen.items():
        if keys is None:
            keys = set(values)
        elif set(values) != keys:
            raise ArcError(f"state {state} was screened at other points than the rest")
    kept = set()
    for key in keys:
        column = {state: values[key] for state, values in screen.items()}
        worst = column[slowest(column)]
        for state, value in column.items():
            if worst - value <= bound(worst) / 4:
                kept.add(state)
    return [state for state in screen if state in kept]
