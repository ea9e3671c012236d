import json
import math
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from parload import spice, units
from parload.char import runs
from parload.char.stage import CellPlan, Group
from parload.char.tables import TRANSITION, ArcTables, CellModel, CharError, interpolate
from parload.config import ROOT
from parload.driver.runs import Arc, Setting, cache_key, instance, number, side_nodes
from parload.driver.table import EDGES
from parload.measure import MeasureError

TEMPLATE = ROOT / "decks" / "limits" / "slew.sp"
LIMITS_FILE = ROOT / "config" / "limits.toml"

LOAD_TOLERANCE = 0.005
MAX_BISECTIONS = 24

# the first bracket runs from the table's estimate over BRACKET_LOW to the estimate times
# BRACKET_HIGH; it is off-centre so that the found load is not the estimate itself, which would
# let the table check agree with itself. a side that does not hold moves out by WIDENING, at
# most MAX_WIDENINGS times
BRACKET_LOW = 1.2
BRACKET_HIGH = 1.1
WIDENING = 2.0
MAX_WIDENINGS = 6

# maximum step: a fortieth of the 20-80% time that max_transition stands for
STEP_DIVISOR = 40

DATA = "slew.data"


class LimitError(RuntimeError):
    pass


@dataclass(frozen=True)
class EdgeLimit:
    edge: str
    load_f: float
    arc: str
    transition_s: float
    rounds: int


@dataclass(frozen=True)
class SlewLimit:
    cell: str
    corner: str
    pin: str
    max_transition_s: float
    slew_s: float
    edges: dict[str, EdgeLimit]
    binding_edge: str
    load_f: float
    candidates: list[dict]

    def as_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, stored: dict) -> "SlewLimit":
        edges = {edge: EdgeLimit(**entry) for edge, entry in stored["edges"].items()}
        return cls(**{**stored, "edges": edges})


def search_settings(path: Path = LIMITS_FILE) -> tuple[float, int]:
    """load_tolerance and max_bisections from the limits file, or the module's own where there is no file."""
    if not path.is_file():
        return LOAD_TOLERANCE, MAX_BISECTIONS
    try:
        stored = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LimitError(f"{path}: {error}") from None
    tolerance = stored.get("load_tolerance")
    bisections = stored.get("max_bisections")
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not 0 < tolerance < 1:
        raise LimitError(f"{path}: load_tolerance {tolerance!r} is not a share between 0 and 1")
    if isinstance(bisections, bool) or not isinstance(bisections, int) or bisections < 1:
        raise LimitError(f"{path}: max_bisections {bisections!r} is not a whole number above 0")
    return float(tolerance), bisections


def binding_edge(loads_f: dict[str, float]) -> tuple[str, float]:
    """The edge with the smaller load; a tie goes to the rising edge."""
    missing = [edge for edge in EDGES if edge not in loads_f]
    stray = [edge for edge in loads_f if edge not in EDGES]
    if missing or stray:
        raise LimitError(f"edge loads {loads_f!r} need exactly the edges {', '.join(EDGES)}")
    for edge in EDGES:
        value = loads_f[edge]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LimitError(f"the {edge} load {value!r} is not a positive capacitance")
    edge = min(EDGES, key=lambda name: loads_f[name])
    return edge, float(loads_f[edge])


def estimate_load(loads_f, transitions_s, target_s: float) -> float:
    """The load at which one row of a transition table reaches the target: linear in the interval that holds
    it, and from the first or last interval where the target lies outside the row."""
    loads = np.asarray(loads_f, dtype=float)
    values = np.asarray(transitions_s, dtype=float)
    if loads.ndim != 1 or loads.shape != values.shape or len(loads) < 2:
        raise LimitError(f"{values.shape} transitions for {loads.shape} loads; at least two of each are needed")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(values)) and np.all(np.diff(loads) > 0)):
        raise LimitError("the loads are not finite and strictly rising, or a transition is not finite")
    reached = np.flatnonzero(values >= target_s)
    if len(reached) == 0:
        index = len(loads) - 2
    else:
        index = max(int(reached[0]) - 1, 0)
    slope = (values[index + 1] - values[index]) / (loads[index + 1] - loads[index])
    if not slope > 0:
        raise LimitError(f"the transition does not rise with load between {loads[index]:.6g} and "
                         f"{loads[index + 1]:.6g} F, so no load can be read for {target_s:.6g} s")
    load = float(loads[index] + (target_s - values[index]) / slope)
    if not (math.isfinite(load) and load > 0):
        raise LimitError(f"the table gives a load of {load!r} F for {target_s:.6g} s")
    return load


def group_label(tables: ArcTables) -> str:
    return f"{tables.label} {tables.timing_sense}"


def tables_of(model: CellModel, group: Group) -> ArcTables:
    found = [tables for tables in model.arcs if (tables.pin, tables.related_pin, tables.when, tables.timing_sense)
             == (group.pin, group.related_pin, group.when, group.timing_sense)]
    if len(found) != 1:
        when = f" when {group.when}" if group.when else ""
        raise LimitError(f"{model.cell} at {model.corner}: {len(found)} tables of {group.related_pin} to "
                         f"{group.pin}{when} ({group.timing_sense}) in the cell model, not one")
    return found[0]


def max_transition_of(plan_: CellPlan, model: CellModel, pin: str) -> float:
    if pin in model.max_transition_s:
        value = model.max_transition_s[pin]
    else:
        value = plan_.kit.default_max_transition * plan_.kit.time_unit_s
    if not (math.isfinite(value) and value > 0):
        raise LimitError(f"{model.cell} at {model.corner}: max_transition {value!r} s of {pin} is not positive")
    return value


@dataclass
class Candidate:
    """One group, state and output edge of the pin, and the bracket of its search."""
    tables: ArcTables
    arc: Arc
    slew_s: float
    ramp_s: float
    estimate_f: float
    low_f: float
    high_f: float
    low: runs.Measured | None = None
    high: runs.Measured | None = None
    rounds: int = 0
    runs: int = 0
    widenings: int = 0
    bisections: int = 0
    done: bool = False

    def loads(self) -> list[tuple[str, float]]:
        ends = [(name, load) for name, load, found in (("low", self.low_f, self.low), ("high", self.high_f, self.high))
                if found is None]
        return ends or [("middle", math.sqrt(self.low_f * self.high_f))]

    def entry(self) -> dict:
        return {"edge": self.arc.output_edge, "arc": self.arc.label, "group": group_label(self.tables),
                "state": self.arc.state.label(), "slew_s": self.slew_s, "ramp_s": self.ramp_s,
                "estimate_f": self.estimate_f, "load_f": self.low_f, "transition_s": self.low.transition_s,
                "samples": self.low.samples, "high_load_f": self.high_f, "high_transition_s": self.high.transition_s,
                "rounds": self.rounds, "runs": self.runs, "widenings": self.widenings, "bisections": self.bisections}


def candidates_of(plan_: CellPlan, model: CellModel, target_s: float) -> list[Candidate]:
    found = []
    for group in plan_.groups:
        if group.pin != model.output:
            continue
        tables = tables_of(model, group)
        grid = tables.grid
        slew = group.grid.slews_s[-1]
        for edge in EDGES:
            try:
                row = [interpolate(grid.slews_s, grid.loads_f, tables.tables[TRANSITION[edge]], slew, load)
                       for load in grid.loads_f]
                estimate = estimate_load(grid.loads_f, row, target_s)
            except (CharError, LimitError) as error:
                raise LimitError(f"{model.cell} {group_label(tables)} {edge} at {model.corner}: no first estimate "
                                 f"of the slew-limited load from the table: {error}") from None
            for state in group.states:
                arc = Arc(plan_.cell, group.pin, group.related_pin, state, edge)
                found.append(Candidate(tables, arc, slew, plan_.ramp_s(slew), estimate, estimate / BRACKET_LOW,
                                       estimate * BRACKET_HIGH))
    if not found:
        raise LimitError(f"{model.cell} at {model.corner}: no timing group drives {model.output}")
    return found


def _what(setting: Setting, candidate: Candidate, load_f: float | None = None) -> str:
    where = f" into {load_f * 1e15:.6g} fF" if load_f is not None else ""
    return (f"{setting.cell} pin {candidate.arc.pin} {candidate.arc.output_edge}, {candidate.arc.label}{where}, "
            f"corner {setting.corner}")


def done_term(index: int, arc: Arc, vdd: float) -> str:
    return runs.done_expression(arc, vdd, f"out{index}", f"in{index}")


def round_deck(setting: Setting, entries: list[tuple[Candidate, str, float]], step_s: float, round_: int,
               folder: Path) -> Path:
    vdd = setting.vdd
    copies = []
    terms = []
    for index, (candidate, _, load) in enumerate(entries):
        arc = candidate.arc
        v_from, v_to = arc.related_levels(vdd)
        sides = side_nodes(setting, dict(arc.state.levels), (arc.related_pin, arc.pin))
        copies.append(f"vin{index} in{index} 0 pwl(0 {number(v_from)} {number(runs.START_S)} {number(v_from)} "
                      f"{number(runs.START_S + candidate.ramp_s)} {number(v_to)})")
        copies.append(instance(setting, str(index), {**sides, arc.related_pin: f"in{index}", arc.pin: f"out{index}"}))
        copies.append(f"cload{index} out{index} 0 {number(load)}")
        terms.append(done_term(index, arc, vdd))
    vectors = [f"v(in{index}) v(out{index})" for index in range(len(entries))]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / DATA).unlink(missing_ok=True)
    deck = folder / "slew.sp"
    deck.write_text(TEMPLATE.read_text().format(
        cell=setting.cell, corner=setting.corner, round=round_, header=Path(setting.header).resolve(),
        netlist=Path(setting.netlist).resolve(), vdd=number(vdd), copies="\n".join(copies), done=" * ".join(terms),
        reltol=f"{runs.RELTOL:g}", step_s=number(step_s), stop_s=number(runs.STOP_S), data=DATA,
        vectors=" ".join(vectors)))
    return deck


def run_round(setting: Setting, entries: list[tuple[Candidate, str, float]], derate: float, step_s: float,
              round_: int, folder: Path, count: spice.RunCount | None) -> list[runs.Measured]:
    deck = round_deck(setting, entries, step_s, round_, folder)
    what = f"{setting.cell} slew-limited load, round {round_}, corner {setting.corner}"
    try:
        run = spice.run_ngspice(deck, what)
    except spice.SpiceError as error:
        raise LimitError(str(error)) from None
    if count is not None:
        count.add(processes=1, transients=1, runs=len(entries), core_seconds=run.core_seconds)
    nodes = [f"{kind}{index}" for index in range(len(entries)) for kind in ("in", "out")]
    try:
        wave = spice.read_data(folder / DATA, nodes, [])
    except spice.SpiceError as error:
        raise LimitError(f"{what}: {error} (deck {deck})") from None

    measured = []
    for index, (candidate, _, load) in enumerate(entries):
        out = wave.voltage(f"out{index}")
        try:
            measured.append(runs.measure(wave.time_s, wave.voltage(f"in{index}"), out, candidate.arc,
                                         setting.vdd, derate))
        except MeasureError as error:
            raise LimitError(f"{_what(setting, candidate, load)}: the output does not complete its 20-80% swing "
                             f"({error}); the run ends at {wave.time_s[-1]:.6g} s with it at {out[-1]:.4g} V "
                             f"(deck {deck})") from None
    return measured


def settle(setting: Setting, candidate: Candidate, found: list[tuple[str, float, runs.Measured]],
           target_s: float, tolerance: float, max_bisections: int) -> None:
    """Take one round's transitions into the bracket, then widen it, finish or leave it for a bisection."""
    for role, load, measured in found:
        if role == "low":
            candidate.low = measured
        elif role == "high":
            candidate.high = measured
        else:
            candidate.bisections += 1
            if measured.transition_s <= target_s:
                candidate.low_f, candidate.low = load, measured
            else:
                candidate.high_f, candidate.high = load, measured
    low, high = candidate.low, candidate.high
    if low is None or high is None:
        return

    if low.transition_s > target_s and high.transition_s <= target_s:
        raise LimitError(f"{_what(setting, candidate)}: the transition falls from {low.transition_s:.6g} s at "
                         f"{candidate.low_f * 1e15:.6g} fF to {high.transition_s:.6g} s at "
                         f"{candidate.high_f * 1e15:.6g} fF")

    # the end that failed becomes the other end, and the bracket widens past it
    if low.transition_s > target_s or high.transition_s <= target_s:
        if candidate.widenings >= MAX_WIDENINGS:
            raise LimitError(f"{_what(setting, candidate)}: max_transition {target_s:.6g} s is still outside the "
                             f"bracket {candidate.low_f * 1e15:.6g} to {candidate.high_f * 1e15:.6g} fF after "
                             f"{MAX_WIDENINGS} widenings")
        candidate.widenings += 1
        if low.transition_s > target_s:
            candidate.high_f, candidate.high = candidate.low_f, low
            candidate.low_f, candidate.low = candidate.low_f / WIDENING, None
        else:
            candidate.low_f, candidate.low = candidate.high_f, high
            candidate.high_f, candidate.high = candidate.high_f * WIDENING, None
        return

    if (candidate.high_f - candidate.low_f) / candidate.low_f <= tolerance:
        if low.samples < runs.MIN_SAMPLES:
            raise LimitError(f"{_what(setting, candidate, candidate.low_f)}: {low.samples} time points inside the "
                             f"output transition, fewer than {runs.MIN_SAMPLES}")
        candidate.done = True
    elif candidate.bisections >= max_bisections:
        raise LimitError(f"{_what(setting, candidate)}: the bracket {candidate.low_f * 1e15:.6g} to "
                         f"{candidate.high_f * 1e15:.6g} fF is still wider than {tolerance:.3%} after "
                         f"{max_bisections} bisections")


def search(plan_: CellPlan, model: CellModel, count: spice.RunCount | None = None) -> SlewLimit:
    """The largest lumped load at which the pin's output transition, at the largest grid slew and in the slowest
    side state, stays within max_transition; every group, state and edge is searched and the least binds."""
    setting = plan_.setting
    pin = model.output
    if (model.cell, model.corner, pin) != (plan_.cell, plan_.corner.name, setting.output):
        raise LimitError(f"the cell model of {model.cell} {pin} at {model.corner} is not that of the plan, "
                         f"{plan_.cell} {setting.output} at {plan_.corner.name}")
    target = max_transition_of(plan_, model, pin)
    tolerance, max_bisections = search_settings()
    derate = plan_.kit.slew_derate
    candidates = candidates_of(plan_, model, target)

    parameters = {
        "pin": pin, "max_transition": number(target), "derate": derate, "tolerance": tolerance,
        "max_bisections": max_bisections,
        "candidates": [(candidate.arc.label, group_label(candidate.tables), number(candidate.slew_s),
                        number(candidate.ramp_s), number(candidate.estimate_f)) for candidate in candidates],
        "method": {"reltol": runs.RELTOL, "start": runs.START_S,
                   "stop": [runs.STOP_SHARE, runs.RAIL_SHARE, runs.STOP_S], "samples": runs.MIN_SAMPLES,
                   "bracket": [BRACKET_LOW, BRACKET_HIGH, WIDENING, MAX_WIDENINGS], "step": STEP_DIVISOR}}
    key = cache_key(setting, "limits-slew", TEMPLATE, parameters)
    path = Path(setting.build) / "limits" / setting.corner / setting.cell / f"slew-{key}.json"
    if path.is_file():
        try:
            return SlewLimit.from_dict(json.loads(path.read_text()))
        except (ValueError, TypeError, KeyError) as error:
            raise LimitError(f"{path}: the stored search does not read back ({error!r})") from None

    step = units.measured_transition(target, derate) / STEP_DIVISOR
    round_ = 0
    while not all(candidate.done for candidate in candidates):
        round_ += 1
        entries = [(candidate, role, load) for candidate in candidates if not candidate.done
                   for role, load in candidate.loads()]
        folder = Path(setting.build) / "limits" / "runs" / setting.corner / setting.cell / f"slew-{key}-{round_}"
        measured = run_round(setting, entries, derate, step, round_, folder, count)
        for candidate in candidates:
            found = [(role, load, result) for (owner, role, load), result in zip(entries, measured)
                     if owner is candidate]
            if found:
                candidate.rounds += 1
                candidate.runs += len(found)
                settle(setting, candidate, found, target, tolerance, max_bisections)

    edges = {}
    for edge in EDGES:
        own = [candidate for candidate in candidates if candidate.arc.output_edge == edge]
        least = min(own, key=lambda candidate: candidate.low_f)
        edges[edge] = EdgeLimit(edge, least.low_f, least.arc.label, least.low.transition_s, least.rounds)
    edge, load = binding_edge({name: entry.load_f for name, entry in edges.items()})
    bound = next(candidate for candidate in candidates
                 if candidate.arc.label == edges[edge].arc and candidate.low_f == load)
    result = SlewLimit(plan_.cell, plan_.corner.name, pin, target, bound.slew_s, edges, edge, load,
                       [candidate.entry() for candidate in candidates])

    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(json.dumps(result.as_dict(), indent=1))
    temporary.replace(path)
    return result


def nldm_check(model: CellModel, pin: str, load_f: float) -> dict:
    """The larger of the rise and fall transitions of every timing group of the pin, read off the tables at
    the group's largest slew and the given load, against max_transition."""
    if isinstance(load_f, bool) or not isinstance(load_f, (int, float)) or not math.isfinite(load_f) or load_f <= 0:
        raise LimitError(f"{model.cell} at {model.corner}: load {load_f!r} F is not a positive capacitance")
    if pin not in model.max_transition_s:
        raise LimitError(f"{model.cell} at {model.corner}: pin {pin} has no max_transition in the cell model")
    target = model.max_transition_s[pin]
    groups = [tables for tables in model.arcs if tables.pin == pin]
    if not groups:
        raise LimitError(f"{model.cell} at {model.corner}: no timing group drives {pin}")

    worst = None
    for tables in groups:
        grid = tables.grid
        label = group_label(tables)
        if load_f > grid.loads_f[-1]:
            raise LimitError(f"{model.cell} {label} at {model.corner}: the grid lacks a load point at or past "
                             f"{load_f * 1e15:.6g} fF (its last is {grid.loads_f[-1] * 1e15:.6g} fF), and the "
                             "table is not extrapolated")
        slew = grid.slews_s[-1]
        for edge in EDGES:
            try:
                value = interpolate(grid.slews_s, grid.loads_f, tables.tables[TRANSITION[edge]], slew, load_f)
            except CharError as error:
                raise LimitError(f"{model.cell} {label} {edge} at {model.corner}: {error}") from None
            if worst is None or value > worst["transition_s"]:
                worst = {"transition_s": value, "edge": edge, "group": label, "slew_s": slew}
    return {**worst, "load_f": float(load_f), "max_transition_s": target,
            "error_pct": 100.0 * (worst["transition_s"] - target) / target}
