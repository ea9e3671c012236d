from dataclasses import dataclass
from pathlib import Path

import numpy as np

from parload import kitfiles, kitlib, logic, netlists, spice
from parload.char.runs import Measured, Point, simulate_table
from parload.char.study import with_added, with_extension
from parload.char.tables import DELAY, TABLES, TRANSITION, ArcTables, CellModel, CharError, Grid
from parload.config import Corner, load_cell_config, split_cell
from parload.driver.runs import Arc, DriverError, cache_key, simulate_caps
from parload.driver.stage import load_index, setting_for
from parload.driver.table import EDGES


@dataclass
class Group:
    """One timing group of the written cell: a kit arc, the side states its tables take the slowest of,
    and its grid."""
    pin: str
    related_pin: str
    timing_sense: str
    when: str | None
    states: list[logic.State]
    grid: Grid
    kit_arc: kitlib.KitArc | None = None


@dataclass
class CellPlan:
    cell: str
    library: str
    corner: Corner
    kit: kitlib.KitLibrary
    kit_cell: kitlib.KitCell
    setting: object
    groups: list[Group]

    def ramp_s(self, slew_s: float) -> float:
        return self.kit.ramp_s(slew_s / self.kit.time_unit_s)

    def points(self, group: Group, pairs: list[tuple[float, float]] | None = None) -> list[Point]:
        pairs = group.grid.points if pairs is None else pairs
        return [Point(slew, self.ramp_s(slew), load) for slew, load in pairs]


def kit_grid(kit: kitlib.KitLibrary, kit_cell: kitlib.KitCell, pin: str, related: str) -> Grid:
    slews = tuple(value * kit.time_unit_s for value in kit_cell.index_1(pin, related))
    try:
        loads = tuple(value * kit.capacitance_unit_f for value in load_index(kit_cell, pin, related))
    except DriverError as error:
        raise CharError(str(error)) from None
    return Grid(slews, loads)


def groups_of(kit: kitlib.KitLibrary, kit_cell: kitlib.KitCell, pin: str,
              added: dict[tuple[str, str, str], tuple[list[float], list[float]]],
              extension: tuple[float, ...] = ()) -> list[Group]:
    """One group per kit timing group: a `when` of the kit narrows the states to those it allows, and a
    group without one takes the slowest of every state of its timing sense in which the related pin
    switches the output (every such state where the sense is non_unate)."""
    function = kit_cell.pins[pin].function
    if not function:
        raise CharError(f"{kit_cell.name}: output {pin} has no function")
    inputs = [name for name, entry in kit_cell.pins.items() if entry.direction == "input"]
    groups = []
    for arc in kit_cell.arcs_of(pin):
        if arc.timing_type != "combinational":
            raise CharError(f"{kit_cell.name}: {arc.related_pin} to {pin} is {arc.timing_type}; the char stage "
                            "builds combinational arcs only")
        states = logic.sensitizing_states(function, arc.related_pin, inputs, arc.when)
        if not states:
            raise CharError(f"{kit_cell.name}: {arc.related_pin} to {pin} when {arc.when!r} allows no state in "
                            f"which {arc.related_pin} switches {pin}")
        senses = {state.sense for state in states}
        if arc.when and senses != {arc.timing_sense}:
            raise CharError(f"{kit_cell.name}: {arc.related_pin} to {pin} when {arc.when!r} is "
                            f"{arc.timing_sense} in the kit, and its states are {', '.join(sorted(senses))}")
        if not arc.when and arc.timing_sense != "non_unate":
            # a kit group without `when` of one sense (hd xor2_1 writes a positive and a negative group of
            # each input) takes the states of that sense, and the cover check below finds any it leaves
            states = [state for state in states if state.sense == arc.timing_sense]
            if not states:
                raise CharError(f"{kit_cell.name}: {arc.related_pin} to {pin} is {arc.timing_sense} in the kit, "
                                f"and the states in which {arc.related_pin} switches {pin} are "
                                f"{', '.join(sorted(senses))}")
        grid = kit_grid(kit, kit_cell, pin, arc.related_pin)
        key = (arc.related_pin, arc.when or "", arc.timing_sense)
        if key in added:
            grid = with_added(grid, *added[key])
        if extension:
            grid = with_extension(grid, extension)
        groups.append(Group(pin, arc.related_pin, arc.timing_sense, arc.when, states, grid, arc))
    if not groups:
        raise CharError(f"{kit_cell.name}: output {pin} has no timing group in the kit")
    for related in {group.related_pin for group in groups}:
        every = logic.sensitizing_states(function, related, inputs)
        covered = {state for group in groups if group.related_pin == related for state in group.states}
        left = [state.label() for state in every if state not in covered]
        if left:
            raise CharError(f"{kit_cell.name}: the states {', '.join(left)} let {related} switch {pin}, and no kit "
                            f"timing group of {related} allows them")
    return groups


def plan(cell: str, netlist: Path, header: Path, corner: Corner, build: Path, added: dict,
         extensions: dict | None = None) -> CellPlan:
    library, _ = split_cell(cell)
    kit = kitlib.read(library, corner.name, build=build)
    kit_cell = kit.cell(cell)
    try:
        setting = setting_for(cell, netlist, header, corner, kit_cell, build)
    except (DriverError, netlists.NetlistError) as error:
        raise CharError(f"{error} (corner {corner.name})") from None
    mine = {(related, when, sense): (entry.slews_s, entry.loads_f)
            for (name, corner_name, related, when, sense), entry in added.items()
            if name == cell and corner_name == corner.name}
    return CellPlan(cell, library, corner, kit, kit_cell, setting,
                    groups_of(kit, kit_cell, setting.output, mine, (extensions or {}).get((cell, corner.name), ())))


def study_inputs(plan: CellPlan, group: Group) -> str:
    """The hash of what a group's midpoint study ran on: netlist, models, deck, method, states and kit grid."""
    from parload.char import runs, study

    grid = kit_grid(plan.kit, plan.kit_cell, group.pin, group.related_pin)
    return cache_key(plan.setting, "char-study", runs.TEMPLATE, {
        "group": [group.related_pin, group.when, [state.label() for state in group.states]],
        "grid": [list(grid.slews_s), list(grid.loads_f)], "derate": plan.kit.slew_derate,
        "method": runs.method(), "study": [study.STUDY_SHARE, study.MAX_ROUNDS]})[:16]


def arc_of(plan: CellPlan, group: Group, state: logic.State, edge: str) -> Arc:
    return Arc(plan.cell, group.pin, group.related_pin, state, edge)


def table_jobs(plan: CellPlan, group: Group, points: list[Point], count: spice.RunCount, records: list[dict]
               ) -> list[tuple[tuple[int, str], object]]:
    """One job a state and edge of the group, each one ngspice process over the given points; each job adds
    its own count to `count` and a line to `records`."""
    def job(index: int, edge: str):
        own = spice.RunCount("char", plan.corner.name)
        arc = arc_of(plan, group, group.states[index], edge)
        measured = simulate_table(plan.setting, arc, points, plan.kit.slew_derate, own)
        figures = own.as_dict()
        count.add(processes=figures["processes"], transients=figures["transients"], runs=figures["runs"],
                  core_seconds=figures["core_seconds"])
        records.append({"cell": plan.cell, "corner": plan.corner.name, "arc": arc.label, "points": len(points),
                        "processes": figures["processes"], "runs": figures["runs"],
                        "core_seconds": figures["core_seconds"], "cached": figures["processes"] == 0})
        return measured

    return [((index, edge), lambda index=index, edge=edge: job(index, edge))
            for index in range(len(group.states)) for edge in EDGES]


def slowest(values: list[np.ndarray]) -> np.ndarray:
    """The slowest side state entry by entry; every state must give every entry."""
    if not values:
        raise CharError("no side state to take the slowest of")
    shapes = {np.shape(value) for value in values}
    if len(shapes) != 1:
        raise CharError(f"side states give tables of shapes {sorted(shapes)}")
    return np.max(np.stack([np.asarray(value, dtype=float) for value in values]), axis=0)


def combine(group: Group, found: dict[tuple[int, str], list[Measured]], shape: tuple[int, ...]) -> dict[str, np.ndarray]:
    tables = {}
    for edge in EDGES:
        runs = [found[index, edge] for index in range(len(group.states))]
        tables[DELAY[edge]] = slowest([np.reshape([entry.delay_s for entry in run], shape) for run in runs])
        tables[TRANSITION[edge]] = slowest([np.reshape([entry.transition_s for entry in run], shape) for run in runs])
    return tables


def arc_tables(plan: CellPlan, group: Group, found: dict[tuple[int, str], list[Measured]]) -> ArcTables:
    return ArcTables(group.pin, group.related_pin, group.timing_sense, group.when, group.grid,
                     combine(group, found, group.grid.shape), tuple(state.label() for state in group.states))


def pin_capacitances(plan: CellPlan, count: spice.RunCount | None = None) -> dict[str, tuple[float, float]]:
    """Charge over swing of each input, rise and fall, the largest over the states in which the pin
    switches the output, with the output unloaded."""
    function = plan.kit_cell.pins[plan.setting.output].function
    inputs = list(plan.setting.inputs)
    states = {pin: logic.sensitizing_states(function, pin, inputs) for pin in inputs}
    found: dict[str, tuple[float, float]] = {}
    for slot in range(max(len(found_states) for found_states in states.values())):
        cases = [(pin, dict(entries[slot].levels)) for pin, entries in states.items() if slot < len(entries)]
        try:
            _, measured = simulate_caps(plan.setting, [], cases, count)
        except DriverError as error:
            raise CharError(str(error)) from None
        for pin, _ in cases:
            rise, fall = measured[f"{pin} rise"], measured[f"{pin} fall"]
            old = found.get(pin, (0.0, 0.0))
            found[pin] = (max(old[0], rise), max(old[1], fall))
    missing = [pin for pin in inputs if pin not in found]
    if missing:
        raise CharError(f"{plan.cell}: no state lets {' '.join(missing)} switch the output, so no capacitance "
                        f"is measured (corner {plan.corner.name})")
    return found


@dataclass(frozen=True)
class KitPair:
    """One delay or slew entry at a kit index point, own and kit in library time units."""
    arc: str
    table: str
    slew: float
    load: float
    own: float
    kit: float

    @property
    def error_pct(self) -> float:
        return 100.0 * abs(self.own - self.kit) / abs(self.kit)


def kit_pairs(plan: CellPlan, arcs: list[ArcTables]) -> list[KitPair]:
    """Every delay and slew entry of the tables at the kit's own index points beside the kit's value."""
    pairs = []
    for group, arc in zip(plan.groups, arcs):
        for name in TABLES:
            kit_table = group.kit_arc.tables.get(name) if group.kit_arc else None
            if kit_table is None:
                raise CharError(f"{plan.cell} {arc.label} at {plan.corner.name}: the kit has no {name}")
            rows = [arc.grid.slews_s.index(value * plan.kit.time_unit_s) for value in kit_table.index_1]
            columns = [arc.grid.loads_f.index(value * plan.kit.capacitance_unit_f) for value in kit_table.index_2]
            label = f"{arc.label} {arc.timing_sense}"
            for row, slew, kit_row in zip(rows, kit_table.index_1, kit_table.values):
                for column, load, kit_value in zip(columns, kit_table.index_2, kit_row):
                    if kit_value == 0:
                        raise CharError(f"{plan.cell} {arc.label} {name} at {plan.corner.name}: a kit entry is zero")
                    own = arc.tables[name][row, column] / plan.kit.time_unit_s
                    pairs.append(KitPair(label, name, slew, load, float(own), float(kit_value)))
    return pairs


def kit_points_errors(plan: CellPlan, arcs: list[ArcTables]) -> list[float]:
    """100 |own - kit| / |kit| of every delay and slew entry at the kit's own index points, the second
    computation of the kit median beside the sign-off's, which also compares at added points."""
    return [pair.error_pct for pair in kit_pairs(plan, arcs)]


def cell_area(plan: CellPlan) -> tuple[float, str]:
    path = load_cell_config().lef_path(plan.library)
    size = kitfiles.cell_size(plan.cell, path)
    return size.area_um2, f"SIZE {size.width.value:g} BY {size.height.value:g} from {size.width.cite()}"


def cell_model(plan: CellPlan, arcs: list[ArcTables], capacitance_f: dict[str, tuple[float, float]]) -> CellModel:
    area, source = cell_area(plan)
    output = plan.setting.output
    limits = {pin: entry.max_transition * plan.kit.time_unit_s for pin, entry in plan.kit_cell.pins.items()
              if entry.max_transition is not None}
    return CellModel(plan.cell, plan.library, plan.corner.name, area, source, output,
                     plan.kit_cell.pins[output].function, tuple(plan.setting.inputs), capacitance_f, limits, arcs)
