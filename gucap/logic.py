"""Liberty functions and side states"""

import dataclasses
import itertools
import re


class FunctionError(Exception):
    pass


class NoSensitisingState(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|([!'*&+|^()]))")


def _tokens(text, cell):
    found, at = [], 0
    text = text.strip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            raise FunctionError(f"{cell}: unreadable function {text!r} at {text[at:]!r}")
        at = match.end()
        if match[1]:
            token = ("name", match[1])
        elif match[2]:
            token = ("constant", int(match[2]))
        else:
            token = ("mark", match[3])

        # join two operands side by side with an AND
        ends = found and (found[-1][0] in ("name", "constant") or found[-1] in (("mark", ")"), ("mark", "'")))
        starts = token[0] in ("name", "constant") or token in (("mark", "("), ("mark", "!"))
        if ends and starts:
            found.append(("mark", "*"))
        found.append(token)
    return found


def parse(text, cell="function"):
    """An expression tree: ("name", pin), ("constant", 0 or 1), ("not", x), ("and" | "or" | "xor", x, y)."""
    tokens = _tokens(text, cell)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", "")

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def primary():
        kind, value = take()
        if (kind, value) == ("mark", "!"):
            node = ("not", primary())
        elif (kind, value) == ("mark", "("):
            node = either()
            if take() != ("mark", ")"):
                raise FunctionError(f"{cell}: unbalanced parentheses in {text!r}")
        elif kind == "name":
            node = ("name", value)
        elif kind == "constant":
            node = ("constant", value)
        else:
            raise FunctionError(f"{cell}: unexpected {value or 'end'!r} in function {text!r}")
        while peek() == ("mark", "'"):
            take()
            node = ("not", node)
        return node

    # OpenSTA's order, loosest first: OR, AND, XOR, NOT
    def exclusive():
        node = primary()
        while peek() == ("mark", "^"):
            take()
            node = ("xor", node, primary())
        return node

    def both():
        node = exclusive()
        while peek() in (("mark", "*"), ("mark", "&")):
            take()
            node = ("and", node, exclusive())
        return node

    def either():
        node = both()
        while peek() in (("mark", "+"), ("mark", "|")):
            take()
            node = ("or", node, both())
        return node

    if not tokens:
        raise FunctionError(f"{cell}: empty function")
    tree = either()
    if position != len(tokens):
        raise FunctionError(f"{cell}: unexpected {peek()[1]!r} in function {text!r}")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in levels:
            raise FunctionError(f"no level for pin {tree[1]}")
        return int(bool(levels[tree[1]]))
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


@dataclasses.dataclass(frozen=True)
class SideState:
    """An assignment of every input but pin. sense is None for a holding state."""
    pin: str
    levels: tuple  # ((input, 0 or 1), ...) in the cell's input order, without pin
    output_low: int  # the output with pin at 0
    sense: str | None

    @property
    def sensitising(self):
        return self.sense is not None

    def level_map(self):
        return dict(self.levels)

    def when(self):
        return " * ".join(name if level else f"!{name}" for name, level in self.levels)

    def sdf_cond(self):
        words = [name if level else f"~{name}" for name, level in self.levels]
        return words[0] if len(words) == 1 else "(" + " & ".join(words) + ")"

    def label(self):
        return " ".join(f"{name}={level}" for name, level in self.levels) or "none"


def side_states(function, inputs, pin, cell="cell"):
    """Every side state of pin, sensitising and holding, in binary order of the other inputs."""
    tree = parse(function, cell)
    unknown = names(tree) - set(inputs)
    if unknown:
        raise FunctionError(f"{cell}: function names {sorted(unknown)[0]}, which is no input")
    if pin not in inputs:
        raise FunctionError(f"{cell}: {pin} is no input")
    others = [name for name in inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        low, high = evaluate(tree, levels | {pin: 0}), evaluate(tree, levels | {pin: 1})
        sense = None if low == high else ("positive_unate" if high == 1 else "negative_unate")
        states.append(SideState(pin, tuple(zip(others, values)), low, sense))
    return states


def sensitising_states(function, inputs, pin, cell="cell"):
    found = [state for state in side_states(function, inputs, pin, cell) if state.sensitising]
    if not found:
        raise NoSensitisingState(f"{cell}: pin {pin} has no sensitising side state")
    return found


def common_sense(states):
    senses = {state.sense for state in states}
    return senses.pop() if len(senses) == 1 else "non_unate"
