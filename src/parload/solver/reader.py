import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

NUMBER = re.compile(
    r"(?P<sign>[+-]?)(?P<whole>\d*)(?:\.(?P<fraction>\d*))?(?:e(?P<exponent>[+-]?\d+))?(?P<letters>[a-z]*)")
NAME = re.compile(r"[^=(){},;'\"]+")
SCALE = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "g": 9, "t": 12}


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    kind: str
    name: str
    nodes: tuple[str, str]
    value: float
    pwl: tuple[tuple[float, float], ...] | None
    where: str


@dataclass(frozen=True)
class Tran:
    step_s: float
    stop_s: float
    start_s: float = 0.0
    max_step_s: float | None = None
    where: str = ""


@dataclass(frozen=True)
class Deck:
    path: Path
    title: str
    elements: tuple[Element, ...]
    tran: Tran | None

    def nodes(self) -> list[str]:
        seen = {}
        for element in self.elements:
            for node in element.nodes:
                if node != "0":
                    seen.setdefault(node, None)
        return list(seen)

    def element(self, name: str) -> Element:
        key = name.lower()
        for element in self.elements:
            if element.name == key:
                return element
        raise KeyError(f"no element named {name!r} in {self.path}")


@dataclass
class _Instance:
    name: str
    nodes: list[str]
    subckt: str
    where: str


@dataclass
class _Subckt:
    name: str
    ports: list[str]
    where: str
    elements: list[Element] = field(default_factory=list)


def number(token: str, where: str, card: str) -> float:
    match = NUMBER.fullmatch(token.lower())
    whole, fraction, letters = (match["whole"], match["fraction"] or "", match["letters"]) if match else ("", "", "")
    if not (whole or fraction):
        raise DeckError(f"{where}: {card}: {token!r} is not a number")

    # ngspice reads a leading 'a' as atto and 'd' or a bare 'e' as an exponent, so none of them can pass as a unit
    if letters[:1] in ("a", "d", "e"):
        raise DeckError(f"{where}: {card}: {token!r} has a suffix outside the supported set")

    # digits and powers of ten are combined in the order ngspice uses, so values agree to the last bit
    mantissa = 0.0
    for digit in whole + fraction:
        mantissa = 10 * mantissa + int(digit)
    power = int(match["exponent"] or 0) - len(fraction)
    if letters.startswith("meg"):
        power += 6
    elif letters.startswith("mil"):
        mantissa *= 25.4
        power -= 6
    else:
        power += SCALE.get(letters[:1], 0)

    try:
        value = (-1.0 if match["sign"] == "-" else 1.0) * mantissa * 10.0 ** power
    except OverflowError:
        value = math.inf
    if not math.isfinite(value):
        raise DeckError(f"{where}: {card}: {token!r} is not finite")
    return value


def _name(token: str, where: str) -> str:
    name = token.lower()
    if not NAME.fullmatch(name):
        raise DeckError(f"{where}: {token!r} is not a plain name")
    return name


def _node(token: str, where: str) -> str:
    name = _name(token, where)
    return "0" if name == "gnd" else name


def _read_text(path: Path, where: str) -> list[str]:
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise DeckError(f"{where}: {path} does not exist") from None
    except OSError as error:
        raise DeckError(f"{where}: {path} cannot be read ({error.strerror})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise DeckError(f"{path}:{line}: byte {data[error.start]:#04x} is not UTF-8 text") from None
    return [line.rstrip("\r") for line in text.split("\n")]


def _cards(path: Path, lines: list[str], first: int):
    card = None
    for line_number, line in enumerate(lines[first:], first + 1):
        text = line.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if card is None:
                raise DeckError(f"{path}:{line_number}: continuation line with no card before it")
            card[1] += " " + text[1:]
            continue
        if card is not None:
            yield card
        card = [line_number, text]
    if card is not None:
        yield card


def _pwl(tokens: list[str], where: str, card: str) -> tuple[tuple[float, float], ...]:
    if tokens[:1] == ["("]:
        if tokens[-1:] != [")"]:
            raise DeckError(f"{where}: {card}: PWL has no closing parenthesis")
        tokens = tokens[1:-1]
    if "(" in tokens or ")" in tokens:
        raise DeckError(f"{where}: {card}: stray parenthesis in PWL")
    values = [number(token, where, card) for token in tokens]
    if len(values) < 2 or len(values) % 2:
        raise DeckError(f"{where}: {card}: PWL needs (time, value) pairs, found {len(values)} numbers")

    points = tuple(zip(values[0::2], values[1::2]))
    for before, after in zip(points, points[1:]):
        if after[0] <= before[0]:
            raise DeckError(f"{where}: {card}: PWL time {after[0]:g} does not rise above {before[0]:g}")
    return points


def _source(tokens: list[str], where: str, card: str) -> tuple[float, tuple | None]:
    text = " ".join(tokens).lower().replace("(", " ( ").replace(")", " ) ").replace(",", " ")
    tokens = text.split()

    dc = None
    if tokens[:1] == ["dc"]:
        if len(tokens) < 2:
            raise DeckError(f"{where}: {card}: DC has no value")
        dc = number(tokens[1], where, card)
        tokens = tokens[2:]
    elif tokens and tokens[0] != "pwl":
        dc = number(tokens[0], where, card)
        tokens = tokens[1:]

    pwl = None
    if tokens:
        if tokens[0] != "pwl":
            raise DeckError(f"{where}: {card}: unexpected {tokens[0]!r} after the DC value")
        pwl = _pwl(tokens[1:], where, card)
    if dc is None and pwl is None:
        raise DeckError(f"{where}: {card}: no DC value and no PWL")
    return (dc if dc is not None else pwl[0][1]), pwl


class _Reader:
    def __init__(self):
        self.items: list[Element | _Instance] = []
        self.names: set[str] = set()
        self.subckts: dict[str, _Subckt] = {}
        self.tran: Tran | None = None
        self.open_files: list[Path] = []

    def read_file(self, path: Path, lines: list[str], first: int) -> None:
        self.open_files.append(path.resolve())
        subckt = None
        ended = None

        for line, card in _cards(path, lines, first):
            where = f"{path}:{line}"
            fields = card.split()
            keyword = fields[0].lower()

            # ngspice 45 keeps reading cards after .end, so such a card is refused rather than dropped
            if ended is not None:
                raise DeckError(f"{where}: {fields[0]} follows .end at line {ended}, and ngspice would still read it")

            if subckt is not None:
                if keyword == ".ends":
                    if len(fields) > 2 or (len(fields) == 2 and fields[1].lower() != subckt.name):
                        raise DeckError(f"{where}: {card!r} does not close .subckt {subckt.name}")
                    self.subckts[subckt.name] = subckt
                    subckt = None
                    continue
                if keyword[0] not in "rc":
                    raise DeckError(f"{where}: {fields[0]} inside .subckt {subckt.name}, "
                                    "which may hold R and C cards only")
                element = self.element(fields, where)
                if any(inner.name == element.name for inner in subckt.elements):
                    raise DeckError(f"{where}: {element.name} appears twice in .subckt {subckt.name}")
                subckt.elements.append(element)
                continue

            if keyword == ".end":
                if len(fields) > 1:
                    raise DeckError(f"{where}: .end takes no fields")
                ended = line
            elif keyword == ".subckt":
                subckt = self.subckt(fields, where)
            elif keyword == ".ends":
                raise DeckError(f"{where}: .ends with no open .subckt")
            elif keyword == ".include":
                self.include(path, card, where)
            elif keyword == ".tran":
                self.read_tran(fields, where)
            elif keyword[0] in "rcvi":
                self.add(self.element(fields, where))
            elif keyword[0] == "x":
                if len(fields) < 2:
                    raise DeckError(f"{where}: {keyword}: no subckt name")
                nodes = [_node(token, where) for token in fields[1:-1]]
                self.add(_Instance(_name(fields[0], where), nodes, _name(fields[-1], where), where))
            else:
                raise DeckError(f"{where}: card {fields[0]!r} is outside the supported subset")

        if subckt is not None:
            raise DeckError(f"{subckt.where}: .subckt {subckt.name} has no .ends")
        self.open_files.pop()

    def add(self, item: Element | _Instance) -> None:
        if item.name in self.names:
            raise DeckError(f"{item.where}: element name {item.name} is used twice")
        self.names.add(item.name)
        self.items.append(item)

    def element(self, fields: list[str], where: str) -> Element:
        name = _name(fields[0], where)
        kind = name[0]
        if len(fields) < 4 or (kind in "rc" and len(fields) > 4):
            raise DeckError(f"{where}: {name}: expected {kind.upper()}NAME N1 N2 VALUE, found {len(fields)} fields")
        nodes = (_node(fields[1], where), _node(fields[2], where))
        if nodes[0] == nodes[1]:
            raise DeckError(f"{where}: {name} has both ends on node {nodes[0]}")

        if kind in "rc":
            value = number(fields[3], where, name)
            if value <= 0:
                raise DeckError(f"{where}: {name}: value {fields[3]} is not positive")
            return Element(kind, name, nodes, value, None, where)
        value, pwl = _source(fields[3:], where, name)
        return Element(kind, name, nodes, value, pwl, where)

    def subckt(self, fields: list[str], where: str) -> _Subckt:
        if len(fields) < 2:
            raise DeckError(f"{where}: .subckt has no name")
        name = _name(fields[1], where)
        ports = [_node(token, where) for token in fields[2:]]
        if name in self.subckts:
            raise DeckError(f"{where}: .subckt {name} is already defined at {self.subckts[name].where}")
        if "0" in ports or len(set(ports)) != len(ports):
            raise DeckError(f"{where}: .subckt {name} has ground or a repeated node among its ports")
        return _Subckt(name, ports, where)

    def include(self, path: Path, card: str, where: str) -> None:
        parts = card.split(None, 1)
        target = parts[1].strip() if len(parts) == 2 else ""
        if len(target) >= 2 and target[0] == target[-1] and target[0] in "\"'":
            target = target[1:-1]
        elif len(target.split()) != 1:
            raise DeckError(f"{where}: .include needs exactly one path")

        included = path.parent / target
        if included.resolve() in self.open_files:
            chain = " -> ".join(str(file) for file in self.open_files + [included.resolve()])
            raise DeckError(f"{where}: include cycle {chain}")
        self.read_file(included, _read_text(included, where), 0)

    def read_tran(self, fields: list[str], where: str) -> None:
        if self.tran is not None:
            raise DeckError(f"{where}: second .tran, the first is at {self.tran.where}")
        if not 3 <= len(fields) <= 5:
            raise DeckError(f"{where}: expected .tran TSTEP TSTOP [TSTART [TMAX]], found {len(fields)} fields")
        values = [number(token, where, ".tran") for token in fields[1:]]
        step, stop = values[:2]
        start = values[2] if len(values) > 2 else 0.0
        max_step = values[3] if len(values) > 3 else None

        if step <= 0:
            raise DeckError(f"{where}: .tran step {step:g} is not positive")
        if start < 0 or stop <= start:
            raise DeckError(f"{where}: .tran runs from {start:g} to {stop:g}")
        if max_step is not None and max_step <= 0:
            raise DeckError(f"{where}: .tran maximum step {max_step:g} is not positive")
        self.tran = Tran(step, stop, start, max_step, where)

    def expand(self) -> list[Element]:
        elements = []
        for item in self.items:
            if isinstance(item, Element):
                elements.append(item)
                continue

            subckt = self.subckts.get(item.subckt)
            if subckt is None:
                raise DeckError(f"{item.where}: {item.name}: no .subckt named {item.subckt}")
            if len(item.nodes) != len(subckt.ports):
                raise DeckError(f"{item.where}: {item.name} has {len(item.nodes)} nodes, "
                                f".subckt {subckt.name} at {subckt.where} has {len(subckt.ports)} ports")

            # inner nodes and elements take the instance name as prefix, as ngspice names them
            ports = dict(zip(subckt.ports, item.nodes))
            for inner in subckt.elements:
                name = f"{item.name}.{inner.name}"
                nodes = tuple(ports.get(node, "0" if node == "0" else f"{item.name}.{node}") for node in inner.nodes)
                if nodes[0] == nodes[1]:
                    raise DeckError(f"{item.where}: {name} has both ends on node {nodes[0]}")
                if name in self.names:
                    raise DeckError(f"{item.where}: element name {name} is used twice")
                self.names.add(name)
                elements.append(replace(inner, name=name, nodes=nodes))
        return elements


def read_deck(path) -> Deck:
    path = Path(path)
    lines = _read_text(path, f"{path}:0")
    reader = _Reader()
    reader.read_file(path, lines, 1)
    elements = reader.expand()
    if not elements:
        raise DeckError(f"{path}:1: the deck holds no elements")
    return Deck(path, lines[0].strip(), tuple(elements), reader.tran)
