import json
import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from parload import netlists, spice
from parload.char import stage
from parload.char.runs import (MIN_SAMPLES, RAIL_SHARE, RELTOL, START_S, STOP_S, Measured, Point, done_expression,
                               measure, simulate_table, thresholds)
from parload.char.tables import DELAY, TABLES, TRANSITION, CharError
from parload.config import ROOT, Corner, split_cell
from parload.driver import build as driver_build
from parload.driver.runs import Arc, Setting, cache_key, instance, number, side_nodes
from parload.driver.table import EDGES
from parload.measure import MeasureError, crossing_s

TEMPLATE = ROOT / "decks" / "char" / "shaped.sp"

BUFFER = "buf_1"

# full swing of the ramp into the buffer's input
DRIVE_RAMP_S = 10e-12

# the added capacitor lies between zero and MAX_ADDED_F; the bisection stops once the related pin's
# transition is within TOLERANCE of its target, and every load of the row must then give it within
# POINT_TOLERANCE
MAX_ADDED_F = 1e-12
MAX_HALVINGS = 30
TOLERANCE = 0.005
POINT_TOLERANCE = 0.01

# maximum step of a run: the shorter of the target input transition and the straight ramp's output
# transition at the same point, both as measured, over STEP_DIVISOR
STEP_DIVISOR = 30

# maximum steps of the two reach runs, with no added capacitor and with MAX_ADDED_F
REACH_STEPS_S = (1e-12, 20e-12)

# the buffer's output only nears its final rail, so the shape ends two hundredths short of each rail
SHARES = (0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85,
          0.9, 0.95, 0.98)
LINE = tuple((share - 0.5) / 0.6 for share in SHARES)

REACH = re.compile(r"^parload reach (\d+) (\S+) (\S+)\s*$", re.MULTILINE)
TARGET = re.compile(r"^parload target (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


class TargetError(CharError):
    """Target input transitions of one arc that the buffer did not give, each with its reason."""

    def __init__(self, reasons: dict[float, str]):
        super().__init__("; ".join(reasons.values()))
        self.reasons = reasons


@dataclass(frozen=True)
class Drive:
    """The capacitor added on the buffer's output for one target input transition, found at the middle
    load of the row, and the shape of the related pin there: time from its 50% crossing over its 20-80%
    time at each of SHARES."""
    slew_s: float
    load_f: float
    added_f: float
    halvings: int
    input_s: float
    shape: tuple[float, ...]


@dataclass(frozen=True)
class ShapedPoint:
    """One point driven by the buffer: delay, output transition and the related pin's own transition, the
    last two in library units."""
    slew_s: float
    load_f: float
    added_f: float
    delay_s: float
    transition_s: float
    input_s: float
    samples: int
    data: str


@dataclass(frozen=True)
class ArcShaped:
    arc: str
    points: list[Point]
    straight: list[Measured]
    shaped: list[ShapedPoint]
    drives: list[Drive]


def buffer_name(cell: str) -> str:
    library, _ = split_cell(cell)
    return f"{library}__{BUFFER}"


def extract_rc(cells: list[str], folder: Path) -> dict[str, Path]:
    """RC netlists of kit cells by `signoff extract`, with the limits file of the sample configuration,
    into folder/extracted."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sample = tomllib.loads(netlists.SAMPLE_CONFIG.read_text())
    lines = []
    if "include" in sample:
        lines.append(f"include = {json.dumps(str((ROOT / sample['include']).resolve()))}")
    lines += ["", "[library]", f"cells = {json.dumps(sorted(set(cells)))}", 'parasitics = "rc"']
    config = folder / "signoff.toml"
    config.write_text("\n".join(lines) + "\n")
    return netlists.extract(sorted(set(cells)), config, folder)


def buffer_setting(setting: Setting, cell: str, path: Path) -> Setting:
    try:
        digest = netlists.digest(path, cell)
        ports = tuple(netlists.ports(path, cell))
    except netlists.NetlistError as error:
        raise CharError(f"{setting.cell}: buffer {error}") from None
    missing = [port for port in ("A", "X") if port not in ports]
    if missing:
        raise CharError(f"{setting.cell}: buffer netlist {path} lacks the pins {' '.join(missing)}")
    return Setting(cell, Path(path), digest, setting.header, setting.corner, setting.vdd, ports, ("A",), "X",
                   setting.build)


def _what(setting: Setting, arc: Arc, slew_s: float | None = None) -> str:
    target = f", input transition {slew_s * 1e12:.6g} ps" if slew_s is not None else ""
    return f"{setting.cell} {arc.label}{target}, corner {setting.corner}"


def _rows(points: list[Point]) -> list[tuple[float, list[int]]]:
    """The points of each target input transition, in the order the targets first appear."""
    rows: dict[float, list[int]] = {}
    for index, point in enumerate(points):
        rows.setdefault(point.slew_s, []).append(index)
    return list(rows.items())


def _middle(indices: list[int], points: list[Point]) -> int:
    ordered = sorted(indices, key=lambda index: points[index].load_f)
    return ordered[len(ordered) // 2]


# deck

def _transient(step_s: float, stop: str) -> list[str]:
    return ["reset", "delete all", f"stop when v({stop}) > 0.5",
            f"tran {number(step_s)} {number(STOP_S)} 0 {number(step_s)}"]


def _input_slew(arc: Arc, vdd: float, derate: float) -> list[str]:
    low, high = thresholds(arc.input_edge, vdd)
    edge = arc.input_edge
    return [f"meas tran first when v(related)={number(low)} {edge}=1",
            f"meas tran second when v(related)={number(high)} {edge}=1",
            f"let slew = (second - first) / {number(derate)}", 'set slew = "$&slew"', "destroy all"]


def _reach_lines(slot: int, arc: Arc, vdd: float, derate: float, load_f: float) -> list[str]:
    lines = [f"alterparam cload={number(load_f)}"]
    for added, step, name in ((0.0, REACH_STEPS_S[0], "fastest"), (MAX_ADDED_F, REACH_STEPS_S[1], "slowest")):
        lines += [f"alterparam cadd={number(added)}", *_transient(step, "settled"), *_input_slew(arc, vdd, derate),
                  f"set {name} = $slew"]
    return lines + [f"echo parload reach {slot} $fastest $slowest"]


def _target_lines(slot: int, arc: Arc, vdd: float, derate: float, target_s: float, loads: list[tuple[float, float]],
                  middle: int, halvings: int) -> list[str]:
    band = TOLERANCE * target_s
    load_f, step_s = loads[middle]
    lines = [f"* target {slot}: {target_s * 1e12:.6g} ps", *_reach_lines(slot, arc, vdd, derate, load_f),
             "set found = 0", "set halvings = 0", "set trial = 0", "set slew = 0", "set low = 0",
             f"set high = {number(MAX_ADDED_F)}",
             f"if $fastest le {number(target_s + band)}", f"if $slowest ge {number(target_s - band)}",
             f"repeat {halvings}",
             'let trial = ($low + $high) / 2', 'set trial = "$&trial"', "alterparam cadd=$trial",
             *_transient(step_s, "settled"), *_input_slew(arc, vdd, derate),
             "let halvings = $halvings + 1", 'set halvings = "$&halvings"',
             f"if abs($slew - {number(target_s)}) le {number(band)}", "set found = 1", "break", "end",
             f"if $slew lt {number(target_s)}", "set low = $trial", "else", "set high = $trial", "end",
             "end", "end", "end",
             f"echo parload target {slot} $found $halvings $trial $slew",
             "if $found"]
    for index, (load_f, step_s) in enumerate(loads):
        lines += [f"alterparam cload={number(load_f)}", *_transient(step_s, "done"),
                  f"wrdata target{slot}_load{index}.data v(related) v(out)", "destroy all"]
    return lines + ["end"]


def shaped_deck(setting: Setting, arc: Arc, buffer: Setting, control: list[str], first_load_f: float,
                folder: Path) -> Path:
    vdd = setting.vdd
    v_from, v_to = arc.related_levels(vdd)
    sides = side_nodes(setting, dict(arc.state.levels), (arc.related_pin, arc.pin))
    if arc.input_edge == "rise":
        settled = f"u(v(related) - {number((1.0 - RAIL_SHARE) * vdd)})"
    else:
        settled = f"u({number(RAIL_SHARE * vdd)} - v(related))"
    text = TEMPLATE.read_text().format(
        cell=setting.cell, arc=arc.label, corner=setting.corner, header=Path(setting.header).resolve(),
        netlist=Path(setting.netlist).resolve(), buffer_netlist=Path(buffer.netlist).resolve(), buffer=buffer.cell,
        v_from=number(v_from), v_to=number(v_to), first_load_f=number(first_load_f), vdd=number(vdd),
        start_s=number(START_S), drive_end_s=number(START_S + DRIVE_RAMP_S),
        buffer_instance=instance(buffer, "buffer", {"A": "drive", "X": "related"}),
        instance=instance(setting, "dut", {**sides, arc.related_pin: "related", arc.pin: "out"}),
        settled=settled, done=done_expression(arc, vdd), reltol=f"{RELTOL:g}", control="\n".join(control))
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.data"):
        stale.unlink()
    deck = folder / "shaped.sp"
    deck.write_text(text)
    return deck


def _run(setting: Setting, arc: Arc, deck: Path) -> spice.NgspiceRun:
    try:
        return spice.run_ngspice(deck, _what(setting, arc))
    except spice.SpiceError as error:
        raise CharError(f"{_what(setting, arc)}: the shaped-input run failed: {error}") from None


def _count(count: spice.RunCount | None, run: spice.NgspiceRun, transients: int) -> None:
    if count is not None:
        count.add(processes=1, transients=transients, runs=transients, core_seconds=run.core_seconds)


def _reaches(setting: Setting, arc: Arc, log: str, slots: int, deck: Path) -> dict[int, tuple[float, float]]:
    found = {int(slot): (float(fastest), float(slowest)) for slot, fastest, slowest in REACH.findall(log)}
    if sorted(found) != list(range(slots)):
        raise CharError(f"{_what(setting, arc)}: the deck reported the reach of targets {sorted(found)}, "
                        f"not of 0 to {slots - 1} (deck {deck})")
    return found


# measurement

def input_transition(time_s: np.ndarray, related: np.ndarray, arc: Arc, vdd: float, derate: float
                     ) -> tuple[float, int]:
    """The related pin's 20-80% time in library units, and the time points inside it."""
    first, second = thresholds(arc.input_edge, vdd)
    begin = crossing_s(time_s, related, first, arc.input_edge)
    end = crossing_s(time_s, related, second, arc.input_edge, after_s=begin)
    samples = int(np.count_nonzero((time_s > begin) & (time_s < end)))
    return (end - begin) / derate, samples


def shape(time_s: np.ndarray, related: np.ndarray, arc: Arc, vdd: float) -> tuple[float, ...]:
    """Time from the 50% crossing over the 20-80% time at each share of the swing; a straight ramp gives LINE."""
    v_from, v_to = arc.related_levels(vdd)

    def at(share: float) -> float:
        return crossing_s(time_s, related, v_from + share * (v_to - v_from), arc.input_edge)

    middle = at(0.5)
    span = at(0.8) - at(0.2)
    return tuple((at(share) - middle) / span for share in SHARES)


def _read_point(setting: Setting, arc: Arc, path: Path, target_s: float, load_f: float, added_f: float,
                derate: float) -> tuple[ShapedPoint, tuple[float, ...]]:
    what = f"{_what(setting, arc, target_s)}, load {load_f * 1e15:.6g} fF"
    try:
        wave = spice.read_data(path, ["related", "out"], [])
    except spice.SpiceError as error:
        raise CharError(f"{what}: {error} (deck {path.parent})") from None
    related = wave.voltage("related")
    v_from, _ = arc.related_levels(setting.vdd)
    if abs(related[0] - v_from) > RAIL_SHARE * setting.vdd:
        raise CharError(f"{what}: the related pin starts at {related[0]:.4g} V, not at {v_from:.4g} V, so the "
                        f"buffer does not move it in the arc's direction (data {path})")
    try:
        measured = measure(wave.time_s, related, wave.voltage("out"), arc, setting.vdd, derate)
        input_s, input_samples = input_transition(wave.time_s, related, arc, setting.vdd, derate)
        found_shape = shape(wave.time_s, related, arc, setting.vdd)
    except MeasureError as error:
        raise CharError(f"{what}: {error} (data {path})") from None
    samples = min(measured.samples, input_samples)
    if samples < MIN_SAMPLES:
        raise CharError(f"{what}: {samples} time points inside a 20-80% transition, fewer than {MIN_SAMPLES} "
                        f"(data {path})")
    point = ShapedPoint(target_s, load_f, added_f, measured.delay_s, measured.transition_s, input_s, samples,
                        str(path))
    return point, found_shape


# one arc, state and edge

def method(divisor: float, halvings: int) -> dict:
    """Every setting of the shaped runs that can move a measured value."""
    return {"reltol": RELTOL, "start": START_S, "stop": [RAIL_SHARE, STOP_S], "drive": DRIVE_RAMP_S,
            "added": MAX_ADDED_F, "halvings": halvings, "tolerance": [TOLERANCE, POINT_TOLERANCE],
            "divisor": divisor, "reach": list(REACH_STEPS_S), "samples": MIN_SAMPLES, "shares": list(SHARES)}


def off_target(row: list[ShapedPoint], slew_s: float) -> list[ShapedPoint]:
    """The points of a row whose own input transition lies more than POINT_TOLERANCE from the target."""
    return [entry for entry in row if not abs(entry.input_s - slew_s) <= POINT_TOLERANCE * slew_s]


def reachable(reach: tuple[float, float], slew_s: float) -> bool:
    fastest, slowest = reach
    return fastest <= slew_s * (1.0 + TOLERANCE) and slowest >= slew_s * (1.0 - TOLERANCE)


def reach_s(setting: Setting, arc: Arc, buffer: Path, load_f: float, derate: float,
            count: spice.RunCount | None = None) -> tuple[float, float]:
    """The related pin's library transition with no capacitor added and with MAX_ADDED_F, at one load."""
    driver = buffer_setting(setting, buffer_name(setting.cell), buffer)
    key = cache_key(setting, "char-reach", TEMPLATE, {"arc": arc.label, "buffer": driver.netlist_digest,
                                                      "load": number(load_f), "derate": derate,
                                                      "method": method(STEP_DIVISOR, MAX_HALVINGS)})
    path = Path(setting.build) / "char" / setting.corner / setting.cell / f"reach-{key}.json"
    if path.is_file():
        return tuple(json.loads(path.read_text())["reach_s"])

    folder = Path(setting.build) / "char" / "runs" / setting.corner / setting.cell / f"reach-{key}"
    deck = shaped_deck(setting, arc, driver, _reach_lines(0, arc, setting.vdd, derate, load_f), load_f, folder)
    run = _run(setting, arc, deck)
    _count(count, run, 2)
    found = _reaches(setting, arc, run.log, 1, deck)[0]
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(json.dumps({"arc": arc.label, "reach_s": list(found)}))
    temporary.replace(path)
    return found


def simulate_shaped(setting: Setting, arc: Arc, buffer: Path, points: list[Point], derate: float,
                    count: spice.RunCount | None = None, divisor: float = STEP_DIVISOR,
                    halvings: int = MAX_HALVINGS) -> ArcShaped:
    """Every point of one arc, state and edge with the related pin driven by the library's buffer, in one
    ngspice process, beside the straight ramp at the same points."""
    if not points:
        raise CharError(f"{_what(setting, arc)}: no point to simulate")
    if not (isinstance(halvings, int) and halvings > 0):
        raise ValueError(f"halvings must be a positive whole number, got {halvings!r}")
    driver = buffer_setting(setting, buffer_name(setting.cell), buffer)
    straight = simulate_table(setting, arc, points, derate, count)

    # the step of each point follows the shorter of its two transitions
    steps = [min(point.slew_s, entry.transition_s) * derate / divisor for point, entry in zip(points, straight)]
    rows = _rows(points)
    parameters = {"arc": arc.label, "buffer": [driver.cell, driver.netlist_digest],
                  "points": [(number(point.slew_s), number(point.load_f)) for point in points],
                  "steps": [number(step) for step in steps], "derate": derate, "method": method(divisor, halvings)}
    key = cache_key(setting, "char-shaped", TEMPLATE, parameters)
    path = Path(setting.build) / "char" / setting.corner / setting.cell / f"shaped-{key}.json"
    if path.is_file():
        stored = json.loads(path.read_text())
        return ArcShaped(arc.label, points, straight, [ShapedPoint(**entry) for entry in stored["shaped"]],
                         [Drive(**{**entry, "shape": tuple(entry["shape"])}) for entry in stored["drives"]])

    control = []
    for slot, (slew, indices) in enumerate(rows):
        loads = [(points[index].load_f, steps[index]) for index in indices]
        middle = indices.index(_middle(indices, points))
        control += _target_lines(slot, arc, setting.vdd, derate, slew, loads, middle, halvings) + [""]
    folder = Path(setting.build) / "char" / "runs" / setting.corner / setting.cell / f"shaped-{key}"
    deck = shaped_deck(setting, arc, driver, control, points[0].load_f, folder)
    run = _run(setting, arc, deck)
    outcome = {int(slot): (found, float(done), float(added), float(slew))
               for slot, found, done, added, slew in TARGET.findall(run.log)}
    transients = 0
    for slot, (_, indices) in enumerate(rows):
        found, done, _, _ = outcome.get(slot, ("0", 0.0, 0.0, 0.0))
        transients += 2 + int(done) + (len(indices) if found == "1" else 0)
    _count(count, run, transients)
    reaches = _reaches(setting, arc, run.log, len(rows), deck)

    # bisection outcome of each target
    missed = {}
    added_f = {}
    for slot, (slew, indices) in enumerate(rows):
        what = _what(setting, arc, slew)
        fastest, slowest = reaches[slot]
        if not reachable((fastest, slowest), slew):
            missed[slew] = (f"{what}: {driver.cell} reaches {fastest * 1e12:.6g} to {slowest * 1e12:.6g} ps with "
                            f"0 to {MAX_ADDED_F * 1e15:g} fF added, which leaves out the target (deck {deck})")
            continue
        if slot not in outcome:
            raise CharError(f"{what}: the deck reported no bisection for the target (deck {deck})")
        found, done, added, last = outcome[slot]
        if found != "1":
            missed[slew] = (f"{what}: the input transition is not within {TOLERANCE:.1%} of the target after "
                            f"{int(done)} halvings of the added capacitor; the last, {added * 1e15:.6g} fF, gave "
                            f"{last * 1e12:.6g} ps (deck {deck})")
            continue
        added_f[slot] = (added, int(done))

    # every load of a row keeps the one capacitor found at its middle load
    shaped: list[ShapedPoint | None] = [None] * len(points)
    drives = []
    for slot, (slew, indices) in enumerate(rows):
        if slot not in added_f:
            continue
        added, done = added_f[slot]
        middle = _middle(indices, points)
        for position, index in enumerate(indices):
            point, found_shape = _read_point(setting, arc, folder / f"target{slot}_load{position}.data", slew,
                                             points[index].load_f, added, derate)
            shaped[index] = point
            if index == middle:
                drives.append(Drive(slew, point.load_f, added, done, point.input_s, found_shape))
        row = [shaped[index] for index in indices]
        off = off_target(row, slew)
        if off:
            listing = ", ".join(f"{entry.input_s * 1e12:.6g} ps at {entry.load_f * 1e15:.6g} fF" for entry in off)
            missed[slew] = (f"{_what(setting, arc, slew)}: with {added * 1e15:.6g} fF added the related pin's "
                            f"transition is more than {POINT_TOLERANCE:.0%} from its target at {len(off)} of "
                            f"{len(row)} loads ({listing}) (deck {deck})")
    if missed:
        raise TargetError(missed)

    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(json.dumps({"arc": arc.label, "shaped": [vars(entry) for entry in shaped],
                                     "drives": [vars(entry) for entry in drives]}))
    temporary.replace(path)
    return ArcShaped(arc.label, points, straight, shaped, drives)


# one cell at one corner

def kit_index(values: tuple[float, ...]) -> tuple[int, int]:
    """The slowest and the middle entry of a kit index."""
    return len(values) - 1, len(values) // 2


def _kit_value(plan: stage.CellPlan, group: stage.Group, name: str, slew_s: float, load_f: float) -> float:
    table = group.kit_arc.tables.get(name) if group.kit_arc else None
    if table is None:
        raise CharError(f"{plan.cell} {group.related_pin}-{group.pin} at {plan.corner.name}: the kit has no {name}")

    def position(index: tuple[float, ...], value: float, unit: float) -> int:
        found = [place for place, entry in enumerate(index) if math.isclose(entry * unit, value, rel_tol=1e-9)]
        if len(found) != 1:
            raise CharError(f"{plan.cell} {group.related_pin}-{group.pin} {name} at {plan.corner.name}: "
                            f"{value!r} is not in the kit's index {list(index)}")
        return found[0]

    row = position(table.index_1, slew_s, plan.kit.time_unit_s)
    column = position(table.index_2, load_f, plan.kit.capacitance_unit_f)
    value = table.values[row][column] * plan.kit.time_unit_s
    if value == 0:
        raise CharError(f"{plan.cell} {group.related_pin}-{group.pin} {name} at {plan.corner.name}: a kit entry "
                        "is zero")
    return value


def _group_label(group: stage.Group) -> str:
    return f"{group.related_pin}-{group.pin} {group.timing_sense}" + (f" when {group.when}" if group.when else "")


def _median(entries: list[dict], key: str) -> float | None:
    return statistics.median(entry[key] for entry in entries) if entries else None


def study_cell(cell: str, corner: Corner, build: Path = ROOT / "build", count: spice.RunCount | None = None,
               workers: int | None = None) -> dict:
    """The shaped input against the straight ramp for every arc of a cell's kit timing groups, at the kit's
    slowest and middle input transitions and all its loads, both edges and every state. A target that
    the buffer does not give at an arc is left out of that arc and listed with its reason."""
    build = Path(build)
    buffer = buffer_name(cell)
    extracted = extract_rc([cell, buffer], build / "char" / "shaped" / cell)
    header = driver_build.header(build, corner)
    plan = stage.plan(cell, extracted[cell], header, corner, build, {})
    derate = plan.kit.slew_derate

    cases = []
    for group in plan.groups:
        grid = stage.kit_grid(plan.kit, plan.kit_cell, group.pin, group.related_pin)
        pairs = [(grid.slews_s[row], load) for row in kit_index(grid.slews_s) for load in grid.loads_f]
        points = plan.points(group, pairs)
        for index, state in enumerate(group.states):
            for edge in EDGES:
                cases.append((group, index, edge, stage.arc_of(plan, group, state, edge), points))

    def job(arc: Arc, points: list[Point]):
        straight = simulate_table(plan.setting, arc, points, derate, count)
        kept = list(points)
        missed: dict[float, str] = {}
        while kept:
            try:
                return straight, simulate_shaped(plan.setting, arc, extracted[buffer], kept, derate, count), missed
            except TargetError as error:
                missed.update(error.reasons)
                kept = [point for point in kept if point.slew_s not in error.reasons]
        return straight, None, missed

    found = spice.run_all([lambda arc=arc, points=points: job(arc, points) for _, _, _, arc, points in cases],
                          workers)

    # per arc and point
    rows = []
    drives = []
    left_out = []
    for (group, index, edge, arc, points), (straight, result, missed) in zip(cases, found):
        shaped = {(entry.slew_s, entry.load_f): entry for entry in result.shaped} if result else {}
        for slew, reason in sorted(missed.items()):
            left_out.append({"group": _group_label(group), "arc": arc.label, "slew_s": slew, "reason": reason})
        for point, entry in zip(points, straight):
            mine = shaped.get((point.slew_s, point.load_f))
            rows.append({"group": _group_label(group), "state": group.states[index].label(), "edge": edge,
                         "arc": arc.label, "slew_s": point.slew_s, "load_f": point.load_f,
                         "straight": {"delay_s": entry.delay_s, "transition_s": entry.transition_s},
                         "shaped": None if mine is None else {"delay_s": mine.delay_s,
                                                              "transition_s": mine.transition_s,
                                                              "input_s": mine.input_s, "added_f": mine.added_f}})
        for drive in result.drives if result else []:
            drives.append({"group": _group_label(group), "arc": arc.label, "slew_s": drive.slew_s,
                           "load_f": drive.load_f, "added_f": drive.added_f, "halvings": drive.halvings,
                           "input_s": drive.input_s, "shape": list(drive.shape),
                           "off_line": max(abs(value - line) for value, line in zip(drive.shape, LINE))})

    # table entries take the slowest state of their group, as the char stage does
    entries = {name: [] for name in TABLES}
    for group in plan.groups:
        for edge in EDGES:
            mine = [row for row in rows if row["group"] == _group_label(group) and row["edge"] == edge]
            for slew, load in sorted({(row["slew_s"], row["load_f"]) for row in mine}):
                at = [row for row in mine if row["slew_s"] == slew and row["load_f"] == load]
                compared = all(row["shaped"] is not None for row in at)
                for name, figure in ((DELAY[edge], "delay_s"), (TRANSITION[edge], "transition_s")):
                    kit = _kit_value(plan, group, name, slew, load)
                    straight = max(row["straight"][figure] for row in at)
                    entry = {"group": _group_label(group), "slew_s": slew, "load_f": load, "kit_s": kit,
                             "straight_s": straight, "straight_pct": 100.0 * abs(straight - kit) / kit,
                             "compared": compared}
                    if compared:
                        own = max(row["shaped"][figure] for row in at)
                        entry.update(shaped_s=own, shaped_pct=100.0 * abs(own - kit) / kit,
                                     shift_pct=100.0 * (own - straight) / straight,
                                     input_s=[row["shaped"]["input_s"] for row in at])
                    entries[name].append(entry)

    summary = {}
    for name, every in entries.items():
        compared = [entry for entry in every if entry["compared"]]
        summary[name] = {"points": len(every), "compared": len(compared),
                         "straight_all_median_pct": _median(every, "straight_pct"),
                         "straight_median_pct": _median(compared, "straight_pct"),
                         "shaped_median_pct": _median(compared, "shaped_pct"),
                         "shift_median_pct": _median(compared, "shift_pct"),
                         "straight_worst": max(compared, key=lambda entry: entry["straight_pct"], default=None),
                         "shaped_worst": max(compared, key=lambda entry: entry["shaped_pct"], default=None)}
    return {"cell": cell, "corner": corner.name, "buffer": buffer,
            "netlists": {name: str(path) for name, path in extracted.items()},
            "rows": rows, "drives": drives, "left_out": left_out, "entries": entries, "summary": summary}
