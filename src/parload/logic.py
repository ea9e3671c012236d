import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()'*+])|([01]))")


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    """Levels of the side inputs while the related pin switches."""
    levels: tuple[tuple[str, int], ...]
    sense: str

    def level(self, pin: str) -> int:
        return dict(self.levels)[pin]

    def label(self) -> str:
        return "&".join(pin if value else f"!{pin}" for pin, value in self.levels) or "none"


def _tokens(text: str) -> list[str]:
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LogicError(f"{text!r}: cannot read past {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return tokens


class _Parser:
    # precedence as Liberty gives it: | and + lowest, then & and * (and juxtaposition), then ^, then ! and postfix '
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        node = self.either()
        if self.peek() is not None:
            raise LogicError(f"{self.text!r}: unexpected {self.peek()!r}")
        return node

    def either(self):
        node = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.both())
        return node

    def both(self):
        node = self.exclusive()
        while self.peek() in ("&", "*") or (self.peek() not in (None, "|", "+", "^", ")", "'", "&", "*")):
            if self.peek() in ("&", "*"):
                self.take()
            node = ("and", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.unary()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        token = self.take()
        if token is None:
            raise LogicError(f"{self.text!r}: ends early")
        if token == "!":
            node = ("not", self.unary())
        elif token == "(":
            node = self.either()
            if self.take() != ")":
                raise LogicError(f"{self.text!r}: unbalanced parenthesis")
        elif token in ("0", "1"):
            node = ("const", int(token))
        elif re.match(r"[A-Za-z_]", token):
            node = ("pin", token)
        else:
            raise LogicError(f"{self.text!r}: unexpected {token!r}")
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node


def _evaluate(node, levels: dict[str, int]) -> int:
    kind = node[0]
    if kind == "pin":
        if node[1] not in levels:
            raise LogicError(f"pin {node[1]} has no level")
        return levels[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - _evaluate(node[1], levels)
    left, right = _evaluate(node[1], levels), _evaluate(node[2], levels)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def _pins(node) -> set[str]:
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(_pins(child) for child in node[1:]))


class Function:
    def __init__(self, text: str):
        self.text = text
        self.tree = _Parser(text).parse()
        self.pins = sorted(_pins(self.tree))

    def __call__(self, levels: dict[str, int]) -> int:
        return _evaluate(self.tree, levels)


def sensitizing_states(function: str, related_pin: str, inputs: list[str], when: str | None = None) -> list[State]:
    """Side-input levels under which the related pin switches the output, with the arc's sense in each."""
    output = Function(function)
    if related_pin not in inputs:
        raise LogicError(f"related pin {related_pin} is not an input ({' '.join(inputs)})")
    unknown = [pin for pin in output.pins if pin not in inputs]
    if unknown:
        raise LogicError(f"function {function!r} reads {' '.join(unknown)}, which are not inputs")
    condition = Function(when) if when else None
    if condition is not None:
        unknown = [pin for pin in condition.pins if pin not in inputs]
        if unknown:
            raise LogicError(f"when {when!r} reads {' '.join(unknown)}, which are not inputs")

    sides = [pin for pin in inputs if pin != related_pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(sides)):
        levels = dict(zip(sides, values))
        low = output({**levels, related_pin: 0})
        high = output({**levels, related_pin: 1})
        if low == high:
            continue
        if condition is not None and not condition({**levels, related_pin: 0}):
            continue
        states.append(State(tuple(zip(sides, values)), "positive_unate" if high > low else "negative_unate"))
    return states


def input_edge(sense: str, output_edge: str) -> str:
    if output_edge not in ("rise", "fall"):
        raise LogicError(f"edge {output_edge!r} is neither rise nor fall")
    if sense == "positive_unate":
        return output_edge
    if sense == "negative_unate":
        return "fall" if output_edge == "rise" else "rise"
    raise LogicError(f"sense {sense!r} is neither positive_unate nor negative_unate")
