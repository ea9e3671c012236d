import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

from parload import devices
from parload.netlists import NetlistError, subckt_text

SUPPLIES = {"VPWR", "VGND", "VPB", "VNB"}


class StageError(RuntimeError):
    pass


def is_supply(net: str) -> bool:
    return net.upper() in SUPPLIES


# topology

def channel_nets(netlist: devices.Netlist) -> dict[str, str]:
    """Each net to the name of its channel-connected group; supplies end a group."""
    parent: dict[str, str] = {}
    for device in netlist.devices:
        for end in (device.drain, device.source):
            if not is_supply(end):
                devices.root(parent, end)
        if not (is_supply(device.drain) or is_supply(device.source)):
            devices.join(parent, device.drain, device.source)
    return {net: devices.root(parent, net) for net in list(parent)}


def output_stage(netlist: devices.Netlist, output: str) -> list[devices.Device]:
    """The devices whose channel connects to the output, through other channels but not through a supply."""
    groups = channel_nets(netlist)
    if output not in groups:
        raise StageError(f"{netlist.cell}: no transistor channel reaches the output {output} in {netlist.path}")
    home = groups[output]
    return [device for device in netlist.devices
            if any(not is_supply(end) and groups[end] == home for end in (device.drain, device.source))]


def reached_nets(netlist: devices.Netlist, pin: str) -> set[str]:
    """Every net that a change of the pin can move: the channel groups of the devices it gates, and onward."""
    groups = channel_nets(netlist)
    members: dict[str, set[str]] = {}
    for net, group in groups.items():
        members.setdefault(group, set()).add(net)
    reached = {pin}
    frontier = [pin]
    while frontier:
        net = frontier.pop()
        for device in netlist.devices:
            if device.gate != net:
                continue
            for end in (device.drain, device.source):
                if is_supply(end):
                    continue
                for other in members[groups[end]] - reached:
                    reached.add(other)
                    frontier.append(other)
    return reached


def internal_nodes(netlist: devices.Netlist, output: str, inputs: tuple[str, ...]) -> dict[str, str | None]:
    """Per input, the internal node through which it drives the output stage, or None where it gates the stage
    itself. An input that gates no device of the stage and reaches more than one of its gate nets, or none, is
    an error."""
    stage = output_stage(netlist, output)
    gates = {device.gate for device in stage}
    ports = set(netlist.ports)
    found = {}
    for pin in inputs:
        if pin in gates:
            found[pin] = None
            continue
        reached = sorted((reached_nets(netlist, pin) & gates) - ports)
        if len(reached) != 1:
            raise StageError(f"{netlist.cell}: input {pin} reaches the output stage's gates through "
                             f"{', '.join(reached) or 'no net'} in {netlist.path}; one internal node is modelled")
        found[pin] = reached[0]
    return found


def find(cell: str, extracted: Path, cdl: Path, output: str, inputs: tuple[str, ...]) -> dict[str, str | None]:
    """Internal nodes per input, taken from the kit's CDL and found in the extraction by the CDL's net mapping;
    the extraction's own topology must give the same node."""
    try:
        cdl_netlist = devices.read(Path(cdl), cell, extracted=False)
        extracted_netlist = devices.read(Path(extracted), cell, extracted=True)
        nets = devices.compare(cdl, extracted, cell).nets
    except devices.DeviceError as error:
        raise StageError(str(error)) from None
    named = internal_nodes(cdl_netlist, output, inputs)
    try:
        seen = internal_nodes(extracted_netlist, output, inputs)
    except StageError as error:
        seen = {pin: error for pin in inputs}
    found = {}
    for pin in inputs:
        node = named[pin]
        if node is None:
            if seen[pin] is not None:
                raise StageError(f"{cell}: {pin} gates the output stage in the CDL {cdl}, but not in the "
                                 f"extraction {extracted}")
            found[pin] = None
            continue
        image = nets.get(node)
        if image is None or seen[pin] != image:
            raise StageError(f"{cell}: the CDL's internal node {node}, through which {pin} drives the output "
                             f"stage, is not found in the extraction {extracted}")
        found[pin] = image
    return found


# the netlist with the internal node as one port

def statements(text: str) -> list[list[str]]:
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise StageError("a continuation line with nothing to continue")
            found[-1].extend(stripped[1:].split())
        else:
            found.append(stripped.split())
    return found


def pieces(cards: list[list[str]], ports: tuple[str, ...], net: str) -> set[str]:
    """The extraction's nodes of one net: those that its resistors join, named as the device comparison names
    them."""
    parent: dict[str, str] = {}
    for tokens in cards:
        if tokens[0][0].lower() == "r" and len(tokens) >= 4:
            devices.join(parent, tokens[1], tokens[2])
    names = devices.net_names(parent, ports, Path("netlist"), "cell")
    found = {node for node, name in names.items() if name == net}
    return found or {net}


def node_positions(tokens: list[str]) -> range:
    letter = tokens[0][0].lower()
    if letter in "rc":
        return range(1, 3)
    if letter in "mx":
        return range(1, 5)
    raise StageError(f"card {tokens[0]} is neither a transistor, a resistor nor a capacitor")


def held_text(text: str, cell: str, net: str) -> str:
    """The cell's subcircuit with every piece of the net joined into one node, which becomes its last port."""
    cards = statements(text)
    header = cards[0]
    if len(header) < 2 or header[0].lower() != ".subckt":
        raise StageError(f"{cell}: the subcircuit does not begin with .subckt")
    ports = tuple(header[2:])
    if net in ports:
        raise StageError(f"{cell}: {net} is a port already")
    joined = pieces(cards[1:-1], ports, net)
    if not any(node in joined for tokens in cards[1:-1] for node in tokens[1:5]):
        raise StageError(f"{cell}: no card of the subcircuit touches the node {net}")
    lines = [" ".join(header + [net])]
    for tokens in cards[1:-1]:
        positions = node_positions(tokens)
        nodes = [tokens[index] for index in positions]
        if tokens[0][0].lower() in "rc" and all(node in joined for node in nodes):
            continue
        lines.append(" ".join(net if index in positions and token in joined else token
                              for index, token in enumerate(tokens)))
    lines.append(" ".join(cards[-1]))
    return "\n".join(lines) + "\n"


def net_coupling(text: str, cell: str, net: str) -> dict[str, float]:
    """The extraction's capacitance from each piece of the net to every other net, summed per net."""
    cards = statements(text)
    ports = tuple(cards[0][2:])
    parent: dict[str, str] = {}
    for tokens in cards[1:-1]:
        if tokens[0][0].lower() == "r" and len(tokens) >= 4:
            devices.join(parent, tokens[1], tokens[2])
    names = devices.net_names(parent, ports, Path("netlist"), cell)
    found: dict[str, float] = {}
    for tokens in cards[1:-1]:
        if tokens[0][0].lower() != "c":
            continue
        if len(tokens) < 4:
            raise StageError(f"{cell}: capacitor {tokens[0]} needs two nodes and a value")
        ends = [names.get(node, node) for node in tokens[1:3]]
        if ends.count(net) != 1:
            continue
        value = devices.NUMBER.fullmatch(tokens[3])
        if not value:
            raise StageError(f"{cell}: capacitor {tokens[0]} has the value {tokens[3]}, which is not a number")
        other = ends[1] if ends[0] == net else ends[0]
        found[other] = found.get(other, 0.0) + float(value.group(1)) * devices.SCALE.get(
            (value.group(2) or "").lower(), 1.0)
    return found


def write_held(path: Path, cell: str, net: str, target: Path) -> tuple[Path, str]:
    try:
        text = held_text(subckt_text(path, cell), cell, net)
    except NetlistError as error:
        raise StageError(str(error)) from None
    target.parent.mkdir(parents=True, exist_ok=True)
    if not target.is_file() or target.read_text() != text:
        temporary = target.with_name(target.name + ".part")
        temporary.write_text(f"* {cell} with the pieces of {net} joined into one port, written by parload\n" + text)
        temporary.replace(target)
    return target, hashlib.sha256(text.encode()).hexdigest()


def port_name(net: str) -> str:
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
        raise StageError(f"internal node {net!r} is not a plain node name")
    return net
