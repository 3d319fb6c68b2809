"""Liberty boolean functions, truth tables and the arcs derived from them."""

import itertools
import re


class LogicError(Exception):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(\S))")


def _tokens(text):
    tokens = []
    for match in _TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif symbol:
            tokens.append(("op", symbol))
    return tokens


class Expression:
    """A parsed Liberty function: ! and ' invert, ^ is XOR, & * and a space are AND, | and + are OR."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        if not self._tokens:
            raise LogicError(f"empty function: {text!r}")
        self._tree = self._or()
        if self._position != len(self._tokens):
            raise LogicError(f"cannot parse function {text!r} at token {self._position}")

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
                node = ("and", node, self._xor())
            elif kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!")):
                node = ("and", node, self._xor())
            else:
                return node

    # Liberty binds ^ tighter than AND, as OpenSTA does
    def _xor(self):
        node = self._unary()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        kind, value = self._take()
        if (kind, value) == ("op", "!"):
            node = ("not", self._unary())
        elif (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise LogicError(f"unbalanced parentheses in {self.text!r}")
        elif kind == "name":
            node = ("var", value)
        elif kind == "const":
            node = ("const", value)
        else:
            raise LogicError(f"unexpected {value!r} in function {self.text!r}")
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def variables(self):
        found = []

        def walk(node):
            if node[0] == "var":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)
        walk(self._tree)
        return found

    def verilog(self):
        """The same function in Verilog syntax, fully parenthesised below the top level."""
        def render(node, top=False):
            kind = node[0]
            if kind == "var":
                return node[1]
            if kind == "const":
                return "1'b1" if node[1] else "1'b0"
            if kind == "not":
                return "~" + render(node[1])
            operator = {"and": "&", "or": "|", "xor": "^"}[kind]
            text = f"{render(node[1])} {operator} {render(node[2])}"
            return text if top else f"({text})"
        return render(self._tree, top=True)

    def __call__(self, values):
        def evaluate(node):
            kind = node[0]
            if kind == "var":
                if node[1] not in values:
                    raise LogicError(f"no value for {node[1]} in {self.text!r}")
                return bool(values[node[1]])
            if kind == "const":
                return node[1]
            if kind == "not":
                return not evaluate(node[1])
            left, right = evaluate(node[1]), evaluate(node[2])
            return {"and": left and right, "or": left or right, "xor": left != right}[kind]
        return evaluate(self._tree)


def vectors(inputs):
    """Every input vector, in counting order, as dicts."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def table_from_rows(inputs, rows):
    """A truth table keyed by input bits, from rows of (vector, output bits) in any order."""
    table = {}
    for vector, outputs in rows:
        if set(vector) != set(inputs) or any(vector[name] not in (0, 1) for name in inputs):
            raise LogicError(f"vector {vector} is no assignment of 0 or 1 to {', '.join(inputs)}")
        key = tuple(int(vector[name]) for name in inputs)
        if key in table and table[key] != outputs:
            raise LogicError(f"vector {vector} measured twice with different outputs")
        table[key] = dict(outputs)
    expected = len(vectors(inputs))
    if len(table) != expected:
        raise LogicError(f"truth table has {len(table)} of {expected} vectors")
    return table


def literal(name, value):
    return name if value else f"!{name}"


def condition(states, names):
    """A sum of products that is true exactly on the given side states; None when it is true on all."""
    states = {tuple(int(state[name]) for name in names) for state in states}
    if not names or len(states) == 2 ** len(names):
        return None
    if not states:
        raise LogicError("an arc with no sensitising state has no condition")
    # prime implicants by merging cubes that differ in one bit
    cubes = {tuple(state) for state in states}
    primes = set()
    while cubes:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(cubes, key=str), 2):
            differ = [index for index in range(len(names)) if first[index] != second[index]]
            if len(differ) == 1 and "-" not in (first[differ[0]], second[differ[0]]):
                cube = list(first)
                cube[differ[0]] = "-"
                merged.add(tuple(cube))
                used.update((first, second))
        primes |= cubes - used
        cubes = merged
    # keep a small cover: the fewest primes that cover every state
    def covers(cube, state):
        return all(bit == "-" or bit == value for bit, value in zip(cube, state))
    ordered = sorted(primes, key=lambda cube: (-cube.count("-"), str(cube)))
    cover = []
    for size in range(1, len(ordered) + 1):
        for choice in itertools.combinations(ordered, size):
            if all(any(covers(cube, state) for cube in choice) for state in states):
                cover = list(choice)
                break
        if cover:
            break
    terms = []
    for cube in cover:
        parts = [literal(name, bit) for name, bit in zip(names, cube) if bit != "-"]
        terms.append("&".join(parts))
    terms.sort()
    if len(terms) == 1:
        return terms[0]
    return " | ".join(f"({term})" if "&" in term else term for term in terms)


def arcs(inputs, output, table):
    """Combinational arcs of one output: related pin, timing_sense, sensitising side states, when."""
    found = []
    for pin in inputs:
        side = [name for name in inputs if name != pin]
        positive, negative = [], []
        for state in vectors(side):
            low = table[tuple(0 if name == pin else state[name] for name in inputs)][output]
            high = table[tuple(1 if name == pin else state[name] for name in inputs)][output]
            if low == high:
                continue
            (positive if high else negative).append(state)
        if not positive and not negative:
            continue
        if positive and negative:
            sense = "non_unate"
        else:
            sense = "positive_unate" if positive else "negative_unate"
        states = positive + negative
        states.sort(key=lambda state: tuple(state[name] for name in side))
        found.append({
            "related_pin": pin,
            "output": output,
            "timing_sense": sense,
            "timing_type": "combinational",
            "side_states": states,
            "when": condition(states, side),
        })
    return found


def function_of(table, inputs, output):
    """The function as a sum of minterms, for messages and comparisons."""
    ones = [dict(zip(inputs, key)) for key, outputs in sorted(table.items()) if outputs[output]]
    if not ones:
        return "0"
    return condition(ones, inputs) or "1"


def compare(table, inputs, output, expression):
    """Vectors where the measured table and an intended function differ."""
    return [dict(zip(inputs, key)) for key, outputs in sorted(table.items())
            if bool(outputs[output]) != expression(dict(zip(inputs, key)))]


# state-holding cells

def sequence_events(inputs, output, runs):
    """Steps of transient runs in which exactly one input changed: (pin, rising, side state, before, after)."""
    events = []
    for steps in runs:
        for (first, level_first), (second, level_second) in zip(steps, steps[1:]):
            for vector in (first, second):
                if set(vector) != set(inputs) or any(vector[name] not in (0, 1) for name in inputs):
                    raise LogicError(f"step {vector} is no assignment of 0 or 1 to {', '.join(inputs)}")
            changed = [name for name in inputs if first[name] != second[name]]
            if len(changed) != 1:
                continue
            pin = changed[0]
            side = {name: first[name] for name in inputs if name != pin}
            events.append((pin, bool(second[pin]), side, level_first[output], level_second[output]))
    return events


def sequence_arcs(inputs, output, runs):
    """Arcs of a state-holding output from transient runs, each a list of (input vector, output levels).

    An input whose either edge moves the output gives a combinational arc, sensed and conditioned as in
    arcs(). An input that moves it on one edge only gives a rising_edge or falling_edge arc.
    """
    events = sequence_events(inputs, output, runs)
    seen = {}
    for pin, rising, side, before, after in events:
        key = (pin, rising, tuple(sorted(side.items())), before)
        if seen.setdefault(key, after) != after:
            raise LogicError(f"{pin} {'rising' if rising else 'falling'} from {output}={before} with "
                             f"{side} gave {output}={seen[key]} once and {output}={after} once")
    found = []
    for pin in inputs:
        side_names = [name for name in inputs if name != pin]
        moved = [(rising, after > before, side) for name, rising, side, before, after in events
                 if name == pin and before != after]
        if not moved:
            continue
        edges = {rising for rising, _, _ in moved}
        states = []
        for _, _, side in moved:
            if side not in states:
                states.append(side)
        states.sort(key=lambda state: tuple(state[name] for name in side_names))
        if len(edges) == 2:
            same = {rising == output_rising for rising, output_rising, _ in moved}
            sense = "non_unate" if len(same) == 2 else ("positive_unate" if True in same else "negative_unate")
            timing_type, when = "combinational", condition(states, side_names)
        else:
            directions = {output_rising for _, output_rising, _ in moved}
            sense = "non_unate" if len(directions) == 2 else ("positive_unate" if directions == {next(iter(edges))}
                                                              else "negative_unate")
            timing_type, when = ("rising_edge" if edges == {True} else "falling_edge"), None
        found.append({"related_pin": pin, "output": output, "timing_sense": sense, "timing_type": timing_type,
                      "side_states": states, "when": when})
    return found


def latch_misses(inputs, output, runs, enable, data):
    """Steps where the output neither follows data while enable holds nor keeps its level while it does not."""
    misses = []
    for steps in runs:
        for (_, level_first), (vector, level_second) in zip(steps, steps[1:]):
            if enable(vector):
                wanted = vector[data]
            else:
                wanted = level_first[output]
            if level_second[output] != wanted:
                misses.append((dict(vector), level_first[output], level_second[output]))
    return misses


def latch_of(inputs, output, runs):
    """(enable, active level, data) of a latch that the transient runs show, each a list of (vector, outputs).

    Exactly one choice must fit every step: the output follows data while enable is at its active level and
    keeps its level otherwise, and the runs must show both a transparent change and a held level that data
    would have changed.
    """
    if len(inputs) != 2:
        raise LogicError(f"a latch of {len(inputs)} inputs is not built; it must have one enable and one data")
    pairs = [(first[1], second) for steps in runs for first, second in zip(steps, steps[1:])]
    found = []
    for enable in inputs:
        data = next(name for name in inputs if name != enable)
        for active in (1, 0):
            expression = Expression(enable if active else f"!{enable}")
            if latch_misses(inputs, output, runs, expression, data):
                continue
            followed = any(expression(vector) and level[output] != before[output]
                           for before, (vector, level) in pairs)
            held = any(not expression(vector) and level[output] != vector[data] for _, (vector, level) in pairs)
            if followed and held:
                found.append((enable, active, data))
    if len(found) != 1:
        raise LogicError(f"the runs of {output} fit {len(found)} latches ({found}), not exactly one")
    return found[0]
