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

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for match in TOKEN.finditer(text):
            name, constant, symbol = match.groups()
            if name:
                self.tokens.append(("name", name))
            elif constant:
                self.tokens.append(("const", int(constant)))
            elif symbol and not symbol.isspace():
                if symbol not in "!'&*|+^()":
                    raise ArcError(f"function {text!r}: unexpected {symbol!r}")
                self.tokens.append(("op", symbol))
        if not self.tokens:
            raise ArcError(f"function {text!r} is empty")
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise ArcError(f"function {text!r}: unexpected {self.tokens[self.position][1]!r}")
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
            raise ArcError(f"function {self.text!r} ends early")
        self.position += 1
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if value == "(":
            node = self.either()
            if self.peek() != ("op", ")"):
                raise ArcError(f"function {self.text!r}: missing ')'")
            self.position += 1
            return node
        raise ArcError(f"function {self.text!r}: unexpected {value!r}")

    def __call__(self, values):
        return self.evaluate(self.tree, values)

    def evaluate(self, node, values):
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise ArcError(f"function {self.text!r}: no value for {node[1]}")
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


@dataclass
class Arc:
    output: str
    related: str
    sense: str
    timing_type: str = "combinational"
    states: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.related}_{self.output}_{self.sense.split('_')[0]}"

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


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


def cell_arcs(kit_cell):
    inputs = kit_cell.inputs()
    found = []
    for pin in kit_cell.pins.values():
        if pin.direction != "output" or not pin.function:
            continue
        if pin.three_state:
            raise ArcError(f"{kit_cell.name}: three-state output {pin.name} is not handled yet")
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
