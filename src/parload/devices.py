import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from parload.netlists import NetlistError, subckt_text

# relative, on total width and on length
TOLERANCE = 0.005
# nodes of the net mapping search before it gives up
SEARCH_LIMIT = 100_000
MODEL_PREFIX = "sky130_fd_pr__"
# a suffix scales as in SPICE, so the w=790000u that a few kit cells carry reads 0.79 um
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width_um: float
    length_um: float
    line: int


@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]


@dataclass(frozen=True)
class Group:
    kind: str
    gate: str
    ends: tuple[str, str]
    bulk: str
    devices: tuple[Device, ...]

    @property
    def key(self) -> tuple:
        return self.kind, self.gate, frozenset(self.ends), self.bulk

    @property
    def names(self) -> tuple[str, ...]:
        return tuple(device.name for device in self.devices)

    @property
    def width_um(self) -> float:
        return sum(device.width_um for device in self.devices)

    @property
    def lengths_um(self) -> tuple[float, ...]:
        return tuple(sorted({device.length_um for device in self.devices}))


@dataclass(frozen=True)
class Row:
    kind: str
    gate: str
    ends: tuple[str, str]
    bulk: str
    cdl: Group | None
    extracted: Group | None
    problems: tuple[str, ...]

    @property
    def label(self) -> str:
        names = (self.cdl or self.extracted).names
        return f"{', '.join(names)} ({self.kind}, gate {self.gate}, {self.ends[0]} to {self.ends[1]})"


@dataclass(frozen=True)
class Comparison:
    cell: str
    cdl_path: Path
    extracted_path: Path
    tolerance: float
    nets: dict[str, str | None]
    rows: tuple[Row, ...]

    @property
    def differences(self) -> list[str]:
        return [f"{row.label}: {problem}" for row in self.rows for problem in row.problems]

    def lines(self) -> list[str]:
        head = ("CDL", "type", "gate", "channel", "bulk", "W CDL", "W extracted", "L CDL", "L extracted",
                "extracted")
        table = [head]
        for row in self.rows:
            cdl, extracted = row.cdl, row.extracted
            table.append((", ".join(cdl.names) if cdl else "-", row.kind, row.gate, " to ".join(row.ends),
                          row.bulk, size(cdl.width_um) if cdl else "-",
                          size(extracted.width_um) if extracted else "-", sizes(cdl.lengths_um) if cdl else "-",
                          sizes(extracted.lengths_um) if extracted else "-",
                          ", ".join(extracted.names) if extracted else "-"))
        widths = [max(len(cells[column]) for cells in table) for column in range(len(head))]

        out = [f"{self.cell}: CDL {self.cdl_path}, extracted {self.extracted_path}, sizes in um, "
               f"tolerance {self.tolerance * 100:g} %"]
        if self.nets:
            out.append("nets: " + ", ".join(f"{cdl} = {extracted or 'none'}"
                                            for cdl, extracted in sorted(self.nets.items())))
        out += ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in table]
        out += self.differences or ["no differences"]
        return out

    def report(self) -> str:
        return "\n".join(self.lines()) + "\n"


def compare(cdl_path: Path, extracted_path: Path, cell: str, tolerance: float = TOLERANCE) -> Comparison:
    cdl = read(Path(cdl_path), cell, extracted=False)
    extracted = read(Path(extracted_path), cell, extracted=True)
    if set(cdl.ports) != set(extracted.ports):
        raise DeviceError(f"{cell}: the ports of {cdl.path} ({' '.join(cdl.ports)}) are not those of "
                          f"{extracted.path} ({' '.join(extracted.ports)})")

    cdl_groups = groups(cdl.devices)
    extracted_groups = groups(extracted.devices)
    nets = match(cdl, cdl_groups, extracted, extracted_groups, tolerance)

    # rows in the order of the CDL, then the extracted groups left over
    by_key = {group.key: group for group in extracted_groups}
    paired = set()
    rows = []
    for group in cdl_groups:
        image = translate(group.key, nets, cdl.ports)
        partner = by_key.get(image)
        if partner is None:
            problems = (f"in the CDL only, W {size(group.width_um)} um",)
        else:
            paired.add(image)
            problems = tuple(size_problems(group, partner, tolerance))
        rows.append(Row(group.kind, group.gate, group.ends, group.bulk, group, partner, problems))

    back = {extracted: cdl for cdl, extracted in nets.items() if extracted is not None}
    for group in extracted_groups:
        if group.key in paired:
            continue
        gate, drain, source, bulk = (back.get(net, net) for net in (group.gate, *group.ends, group.bulk))
        rows.append(Row(group.kind, gate, (drain, source), bulk, None, group,
                        (f"extracted only, W {size(group.width_um)} um",)))
    return Comparison(cell, cdl.path, extracted.path, tolerance, nets, tuple(rows))


def size(value: float) -> str:
    text = f"{value:.4f}".rstrip("0")
    return text + "0" * max(0, 2 - len(text.partition(".")[2]))


def sizes(values: tuple[float, ...]) -> str:
    return "/".join(size(value) for value in values)


def differs(cdl: float, extracted: float, tolerance: float) -> bool:
    return abs(extracted - cdl) > tolerance * abs(cdl)


def size_problems(cdl: Group, extracted: Group, tolerance: float) -> list[str]:
    problems = []
    if differs(cdl.width_um, extracted.width_um, tolerance):
        problems.append(f"W {size(cdl.width_um)} um in the CDL, {size(extracted.width_um)} um extracted")
    for where, group in (("in the CDL", cdl), ("extracted", extracted)):
        if len(group.lengths_um) > 1:
            problems.append(f"fingers of L {', '.join(map(size, group.lengths_um))} um {where}")
    if len(cdl.lengths_um) == len(extracted.lengths_um) == 1 and differs(
            cdl.lengths_um[0], extracted.lengths_um[0], tolerance):
        problems.append(f"L {size(cdl.lengths_um[0])} um in the CDL, {size(extracted.lengths_um[0])} um extracted")
    return problems


def agrees(cdl: Group, extracted: Group, tolerance: float) -> bool:
    return not size_problems(cdl, extracted, tolerance)


# reading

def read(path: Path, cell: str, extracted: bool) -> Netlist:
    try:
        text = subckt_text(path, cell)
    except NetlistError as error:
        raise DeviceError(str(error)) from None
    lines = text.splitlines()
    first = path.read_text().splitlines().index(lines[0]) + 1

    statements = []
    for number, line in enumerate(lines, start=first):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise DeviceError(f"{path}, line {number}: a continuation line with nothing to continue")
            statements[-1][1].extend(stripped[1:].split())
        else:
            statements.append((number, stripped.split()))

    header = statements[0][1]
    ports = tuple(token for token in header[2:] if "=" not in token)
    parent = {}
    raw = []
    for number, tokens in statements[1:-1]:
        letter = tokens[0][0].lower()
        if extracted and letter == "r":
            if len(tokens) < 4:
                raise DeviceError(f"{path}, line {number}: resistor {tokens[0]} needs two nodes and a value")
            join(parent, tokens[1], tokens[2])
        elif extracted and letter == "c":
            continue
        elif letter in "mx":
            raw.append(transistor(path, number, tokens))
        elif tokens[0].startswith("."):
            raise DeviceError(f"{path}, line {number}: {tokens[0]} inside {cell} is not read")
        else:
            raise DeviceError(f"{path}, line {number}: {tokens[0]} is not a transistor, and only transistors "
                              "are compared")

    if not raw:
        raise DeviceError(f"{path}: {cell} has no transistor")
    names = net_names(parent, ports, path, cell) if extracted else {}
    devices = tuple(Device(device.name, device.kind, *(names.get(node, node) for node in (
        device.drain, device.gate, device.source, device.bulk)), device.width_um, device.length_um, device.line)
                    for device in raw)
    return Netlist(path, cell, ports, devices)


def transistor(path: Path, number: int, tokens: list[str]) -> Device:
    name = tokens[0]
    positional = [token for token in tokens if "=" not in token and token != "/"]
    values = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            values[key.lower()] = value
    model = positional[-1]
    kind = model.lower().removeprefix(MODEL_PREFIX)
    if name[0] in "xX" and "fet" not in kind:
        raise DeviceError(f"{path}, line {number}: {name} is an instance of {model}, not a transistor")
    if len(positional) != 6:
        raise DeviceError(f"{path}, line {number}: transistor {name} needs four nodes and a model, "
                          f"not {' '.join(positional[1:])}")

    def value(key: str, default: str | None = None) -> float:
        text = values.get(key, default)
        if text is None:
            raise DeviceError(f"{path}, line {number}: transistor {name} has no {key}=")
        found = NUMBER.fullmatch(text)
        if not found:
            raise DeviceError(f"{path}, line {number}: {key}={text} of {name} is not a number")
        result = float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)
        if result <= 0.0:
            raise DeviceError(f"{path}, line {number}: {key}={text} of {name} is not positive")
        return result

    width = value("w") * value("m", "1") * value("mult", "1")
    drain, gate, source, bulk = positional[1:5]
    return Device(name, kind, drain, gate, source, bulk, width, value("l"), number)


def join(parent: dict[str, str], first: str, second: str) -> None:
    first, second = root(parent, first), root(parent, second)
    if first != second:
        parent[max(first, second)] = min(first, second)


def root(parent: dict[str, str], node: str) -> str:
    parent.setdefault(node, node)
    while parent[node] != node:
        parent[node] = parent[parent[node]]
        node = parent[node]
    return node


def net_names(parent: dict[str, str], ports: tuple[str, ...], path: Path, cell: str) -> dict[str, str]:
    members = {}
    for node in list(parent):
        members.setdefault(root(parent, node), []).append(node)
    names = {}
    for nodes in members.values():
        held = sorted(set(nodes) & set(ports))
        if len(held) > 1:
            raise DeviceError(f"{path}: resistors of {cell} join the ports {', '.join(held)}")
        # an internal net takes its plainest node name, a_35_297 rather than a_35_297__a_35_297t0
        name = held[0] if held else min(nodes, key=lambda node: ("__" in node, len(node), node))
        names.update((node, name) for node in nodes)
    return names


# matching

def groups(devices: tuple[Device, ...]) -> list[Group]:
    found = {}
    for device in devices:
        key = device.kind, device.gate, frozenset((device.drain, device.source)), device.bulk
        found.setdefault(key, []).append(device)
    return [Group(members[0].kind, members[0].gate, (members[0].drain, members[0].source), members[0].bulk,
                  tuple(members)) for members in found.values()]


def translate(key: tuple, nets: dict[str, str | None], ports: tuple[str, ...]) -> tuple | None:
    kind, gate, ends, bulk = key
    image = [net if net in ports else nets.get(net) for net in (gate, *ends, bulk)]
    if None in image:
        return None
    return kind, image[0], frozenset(image[1:-1]), image[-1]


def internal(group: Group, ports: tuple[str, ...]) -> set[str]:
    return {net for net in (group.gate, *group.ends, group.bulk) if net not in ports}


def profile(net: str, groups_: list[Group], ports: tuple[str, ...]) -> Counter:
    counts = Counter()
    for group in groups_:
        terminals = (("gate", group.gate), ("end", group.ends[0]), ("end", group.ends[1]), ("bulk", group.bulk))
        for role, terminal in terminals:
            if terminal == net:
                others = sorted(other if other in ports else "*" for _, other in terminals if other != net)
                counts[group.kind, role, tuple(others)] += 1
    return counts


def match(cdl: Netlist, cdl_groups: list[Group], extracted: Netlist, extracted_groups: list[Group],
          tolerance: float) -> dict[str, str | None]:
    """CDL internal net to extracted net (or None) that pairs the most groups, then the most that agree in size."""
    ports = cdl.ports
    by_key = {group.key: group for group in extracted_groups}
    cdl_nets = sorted(set().union(*(internal(group, ports) for group in cdl_groups)))
    extracted_nets = sorted(set().union(*(internal(group, ports) for group in extracted_groups)))

    # most constrained net first, so that a wrong guess fails early
    order, known = [], set()

    def constraint(net: str) -> tuple:
        touching = [group for group in cdl_groups if net in internal(group, ports)]
        settled = sum(internal(group, ports) - {net} <= known for group in touching)
        return settled, len(touching), net

    while len(order) < len(cdl_nets):
        net = max((net for net in cdl_nets if net not in known), key=constraint)
        order.append(net)
        known.add(net)
    decided = [[] for _ in order]
    fixed = []
    for group in cdl_groups:
        nets = internal(group, ports)
        (decided[max(order.index(net) for net in nets)] if nets else fixed).append(group)

    extracted_profiles = {net: profile(net, extracted_groups, ports) for net in extracted_nets}
    candidates = {}
    for net in cdl_nets:
        own = profile(net, cdl_groups, ports)
        likeness = {other: sum((own & extracted_profiles[other]).values()) for other in extracted_nets}
        candidates[net] = sorted(extracted_nets, key=lambda other: (-likeness[other], other)) + [None]

    def score(settled: list[Group], nets: dict[str, str | None]) -> tuple[int, int]:
        partners = [(group, by_key.get(translate(group.key, nets, ports))) for group in settled]
        partners = [(group, partner) for group, partner in partners if partner is not None]
        return len(partners), sum(agrees(group, partner, tolerance) for group, partner in partners)

    top = min(len(cdl_groups), len(extracted_groups))
    start = score(fixed, {})
    best = {"score": (-1, -1), "nets": {}}
    steps = 0
    mapping = {}
    used = set()

    def search(index: int, paired: int, agreeing: int, open_groups: int) -> None:
        nonlocal steps
        steps += 1
        if steps > SEARCH_LIMIT:
            raise DeviceError(f"{cdl.cell}: no mapping of the internal nets of {cdl.path} onto {extracted.path} "
                              f"within {SEARCH_LIMIT} steps")
        if index == len(order):
            if (paired, agreeing) > best["score"]:
                best["score"], best["nets"] = (paired, agreeing), dict(mapping)
            return
        net = order[index]
        for candidate in candidates[net]:
            if candidate in used:
                continue
            mapping[net] = candidate
            if candidate is not None:
                used.add(candidate)
            gained = score(decided[index], mapping)
            left = open_groups - len(decided[index])
            bound = (min(top, paired + gained[0] + left), min(top, agreeing + gained[1] + left))
            if bound > best["score"]:
                search(index + 1, paired + gained[0], agreeing + gained[1], left)
            used.discard(candidate)
            del mapping[net]
            if best["score"] == (top, top):
                return

    search(0, start[0], start[1], len(cdl_groups) - len(fixed))

    # refuse a mapping that pairs fewer than half the groups, since that is another circuit rather than a
    # layout with a stray device
    if 2 * best["score"][0] < len(cdl_groups):
        raise DeviceError(f"{cdl.cell}: {extracted.path} pairs only {best['score'][0]} of the "
                          f"{len(cdl_groups)} transistor groups of {cdl.path}, too few to map its nets")
    return best["nets"]
