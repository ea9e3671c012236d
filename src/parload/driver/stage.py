import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

from parload import devices, kitlib, logic, netlists, spice
from parload.config import Corner, load_cell_config, split_cell
from parload.driver import stages, twostage
from parload.driver.runs import Arc, DriverError, Held, Pick, Setting, simulate_picks, simulate_tables, volt_grid
from parload.driver.table import EDGES, DriverTable, OutputStage, StageCaps

# the middle point of the kit's seven-point indexes
MIDDLE = 3

# a table's first window after its ramp, as a multiple of the cell's delay and output time into the middle load
WINDOW_SHARE = 1.5


def setting_for(cell: str, netlist: Path, header: Path, corner: Corner, kit_cell, build: Path) -> Setting:
    digest = netlists.digest(netlist, cell)
    ports = netlists.ports(netlist, cell)
    inputs = [name for name, pin in kit_cell.pins.items() if pin.direction == "input"]
    outputs = [name for name, pin in kit_cell.pins.items() if pin.direction == "output"]
    if len(outputs) != 1:
        raise DriverError(f"{cell}: the driver stage takes cells with one output, the kit gives {outputs}")
    missing = [pin for pin in inputs + outputs if pin not in ports]
    if missing:
        raise DriverError(f"{cell}: netlist {netlist} lacks the kit's pins {' '.join(missing)}")
    return Setting(cell, Path(netlist), digest, Path(header), corner.name, corner.vdd, tuple(ports), tuple(inputs),
                   outputs[0], Path(build))


def cell_states(kit_cell, pin: str) -> dict[str, list[logic.State]]:
    """Per related pin, every side state under which the function lets the pin switch the output. The kit's
    `when` conditions do not narrow it, but each must name at least one such state."""
    function = kit_cell.pins[pin].function
    if not function:
        raise DriverError(f"{kit_cell.name}: output {pin} has no function")
    inputs = [name for name, entry in kit_cell.pins.items() if entry.direction == "input"]
    states = {}
    for arc in kit_cell.arcs_of(pin):
        if arc.related_pin not in states:
            states[arc.related_pin] = logic.sensitizing_states(function, arc.related_pin, inputs)
        if arc.when and not logic.sensitizing_states(function, arc.related_pin, inputs, arc.when):
            raise DriverError(f"{kit_cell.name}: when {arc.when!r} of {arc.related_pin} to {pin} names no state "
                              f"in which {arc.related_pin} switches {pin}")
    empty = [related for related, found in states.items() if not found]
    if not states or empty:
        raise DriverError(f"{kit_cell.name}: no sensitizing state for {' '.join(empty) or 'any arc'} of {pin}")
    return states


def arcs(kit_cell, pin: str) -> list[Arc]:
    return [Arc(kit_cell.name, pin, related, state, edge)
            for related, states in cell_states(kit_cell, pin).items() for state in states for edge in EDGES]


def load_index(kit_cell, pin: str, related: str) -> tuple[float, ...]:
    """The load index of the arc's delay tables, equal across its tables and states."""
    found = {table.index_2 for arc in kit_cell.arcs_of(pin, related) for name, table in arc.tables.items()
             if name in ("cell_rise", "cell_fall")}
    if len(found) != 1:
        raise DriverError(f"{kit_cell.name}: the delay tables from {related} to {pin} have {len(found)} load indexes")
    return next(iter(found))


def slowest(picks: list[Pick], figure: str = "delay_s") -> Pick:
    if not picks:
        raise DriverError("no pick to take the slowest of")
    return max(picks, key=lambda pick: getattr(pick, figure))


def fastest(picks: list[Pick]) -> Pick:
    """The pick with the largest peak current into its load, which sets the RMS current of an EM check."""
    if not picks:
        raise DriverError("no pick to take the fastest of")
    return max(picks, key=lambda pick: pick.peak_a)


def em_pair(driver: "CellDriver") -> tuple[str, logic.State]:
    """The related pin and state whose toggling carries the most current: the largest sum of both edges' peak
    currents at the smallest kit slew into the largest kit load. One pin toggling in one state makes both
    output edges, so a periodic EM run takes both edges' tables from this pair."""
    peaks: dict[tuple[str, logic.State], dict[str, float]] = {}
    for pick in driver.picks:
        related = pick.arc.related_pin
        if pick.slew_s != driver.slews[related][0] or pick.load_f != driver.loads[related][-1]:
            continue
        peaks.setdefault((related, pick.arc.state), {})[pick.arc.output_edge] = pick.peak_a
    complete = {pair: edges for pair, edges in peaks.items() if set(edges) == set(EDGES)}
    if not complete:
        raise DriverError(f"{driver.setting.cell}: no related pin and state has picks of both edges at the smallest "
                          f"slew into the largest load")
    return max(complete, key=lambda pair: sum(complete[pair].values()))


@dataclass
class CellDriver:
    setting: Setting
    kit: object
    kit_cell: object
    picks: list[Pick]
    slews: dict[str, tuple[float, ...]]
    ramps: dict[str, tuple[float, ...]]
    loads: dict[str, tuple[float, ...]]
    # per input, the internal node through which it drives the output stage (None: single-stage), and per node
    # the setting of the cell with that node as a port
    internal: dict[str, str | None] = field(default_factory=dict)
    held: dict[str, Setting] = field(default_factory=dict)
    stage_ports: tuple[str, ...] = ()
    # internal nets that gate the output stage, in a two-stage cell the internal node and in a single-stage one
    # a node beside the inputs (xor2_1's nor of A and B)
    stage_nodes: tuple[str, ...] = ()

    def two_stage(self, related: str) -> bool:
        return self.internal.get(related) is not None

    def picks_at(self, slew_index: int, load_index: int = MIDDLE) -> list[Pick]:
        return [pick for pick in self.picks if pick.slew_s == self.slews[pick.arc.related_pin][slew_index]
                and pick.load_f == self.loads[pick.arc.related_pin][load_index]]


def prepare(cell: str, netlist: Path, header: Path, corner: Corner, build: Path,
            count: spice.RunCount | None = None) -> CellDriver:
    library, _ = split_cell(cell)
    kit = kitlib.read(library, corner.name, build=build)
    kit_cell = kit.cell(cell)
    try:
        setting = setting_for(cell, netlist, header, corner, kit_cell, build)
    except netlists.NetlistError as error:
        raise DriverError(f"{error} (corner {corner.name})") from None
    slews = {}
    ramps = {}
    loads = {}
    by_slot: dict[int, list] = {}
    for arc in arcs(kit_cell, setting.output):
        index_1 = kit_cell.index_1(arc.pin, arc.related_pin)
        index_2 = load_index(kit_cell, arc.pin, arc.related_pin)
        if len(index_1) <= MIDDLE or len(index_2) <= MIDDLE:
            raise DriverError(f"{cell}: {arc.related_pin} to {arc.pin} has {len(index_1)} input slews and "
                              f"{len(index_2)} loads in the kit, too few for the picks")
        slews[arc.related_pin] = tuple(value * kit.time_unit_s for value in index_1)
        ramps[arc.related_pin] = tuple(kit.ramp_s(value) for value in index_1)
        loads[arc.related_pin] = tuple(value * kit.capacitance_unit_f for value in index_2)
        for slot in pick_slots(len(index_1)):
            for load in pick_loads(len(index_2)):
                by_slot.setdefault(slot, []).append((arc, slews[arc.related_pin][slot], ramps[arc.related_pin][slot],
                                                     loads[arc.related_pin][load]))
    # one process a slew, so that each has the window and step of its own ramp
    picks = []
    for slot in sorted(by_slot):
        picks += simulate_picks(setting, by_slot[slot], count)
    internal, stage_ports, stage_nodes = stage_count(setting, library, corner.name)
    driver = CellDriver(setting, kit, kit_cell, picks, slews, ramps, loads, internal, {}, stage_ports, stage_nodes)
    for node in sorted({node for node in internal.values() if node is not None}):
        held_setting(driver, node)
    return driver


def stage_count(setting: Setting, library: str, corner: str) -> tuple[dict, tuple, tuple]:
    """Per input, its internal node from the kit's CDL as found in the extraction; the inputs and the internal
    nets that gate the output stage."""
    cdl = load_cell_config().cdl_path(library)
    try:
        internal = stages.find(setting.cell, setting.netlist, cdl, setting.output, setting.inputs)
        netlist = devices.read(Path(setting.netlist), setting.cell, extracted=True)
        gates = {device.gate for device in stages.output_stage(netlist, setting.output)}
    except (stages.StageError, devices.DeviceError) as error:
        raise DriverError(f"{error} (corner {corner})") from None
    nodes = tuple(sorted(gate for gate in gates if gate not in setting.ports))
    return internal, tuple(pin for pin in setting.inputs if pin in gates), nodes


def held_setting(driver: CellDriver, node: str) -> Setting:
    """The cell with an internal node's pieces joined into one port, written once a corner."""
    if node in driver.held:
        return driver.held[node]
    setting = driver.setting
    folder = Path(setting.build) / "driver" / "netlists" / setting.corner
    target = folder / f"{setting.cell}__{stages.port_name(node)}.spice"
    try:
        path, digest = stages.write_held(setting.netlist, setting.cell, node, target)
    except stages.StageError as error:
        raise DriverError(f"{error} (corner {setting.corner})") from None
    driver.held[node] = dataclasses.replace(setting, netlist=path, netlist_digest=digest, ports=setting.ports + (node,))
    return driver.held[node]


def stage_coupling(driver: CellDriver) -> list[dict]:
    """The extraction's capacitance from each internal node of a two-stage cell, and from its output, to the
    other signal nets, which the two-stage model leaves out."""
    setting = driver.setting
    text = netlists.subckt_text(setting.netlist, setting.cell)
    found = []
    for node in sorted({node for node in driver.internal.values() if node is not None}):
        for net in (node, setting.output):
            try:
                coupling = stages.net_coupling(text, setting.cell, net)
            except stages.StageError as error:
                raise DriverError(f"{error} (corner {setting.corner})") from None
            others = {other: value for other, value in coupling.items()
                      if not stages.is_supply(other) and other not in (node, setting.output)}
            found.append({"cell": setting.cell, "net": net, "internal": node, "others_f": others,
                          "total_f": sum(coupling.values())})
    return found


def single_stage_miller(driver: CellDriver, count: spice.RunCount | None = None) -> list[dict]:
    """The Miller capacitance from each internal node that gates a single-stage cell's output stage beside its
    inputs, with the node held and the output swept, in both final states of the EM pin and state."""
    found = []
    for node in driver.stage_nodes:
        if node in driver.internal.values():
            continue
        related, state = em_pair(driver)
        finals = [Arc(driver.setting.cell, driver.setting.output, related, state, edge).final_levels()
                  for edge in EDGES]
        caps, readings = twostage.simulate_stage_caps(held_setting(driver, node), node, finals, count)
        found.append({"cell": driver.setting.cell, "corner": driver.setting.corner, "node": node,
                      "miller_f": caps.miller_f, "readings_f": readings["miller_f"],
                      "node_swept_f": readings["miller_internal_swept_f"]})
    return found


@dataclass
class TwoStage:
    """What the solver needs of a two-stage arc: per output edge the first stage's tables into the internal
    node, the output stage and the capacitances."""
    node: str
    first: dict[str, list[DriverTable]]
    stage: OutputStage
    caps: StageCaps
    readings: dict


def two_stage_for(driver: CellDriver, related: str, state: logic.State, slots: list[int],
                  count: spice.RunCount | None = None, edges: tuple[str, ...] = EDGES) -> TwoStage:
    setting = driver.setting
    node = driver.internal[related]
    held = driver.held[node]
    finals = [Arc(setting.cell, setting.output, related, state, edge).final_levels() for edge in EDGES]
    stage = twostage.simulate_stage(held, node, twostage.stage_levels(setting, finals[0], driver.stage_ports),
                                    count)
    # the stage's sense was checked when it was simulated
    inverting = stage.inverting()
    caps, readings = twostage.simulate_stage_caps(held, node, finals, count)
    first = {}
    for edge in edges:
        arc = Arc(setting.cell, setting.output, related, state, edge)
        internal_edge = ("fall" if edge == "rise" else "rise") if inverting else edge
        start_v = 0.0 if edge == "rise" else setting.vdd
        slews = [driver.slews[related][slot] for slot in slots]
        ramps = [driver.ramps[related][slot] for slot in slots]
        first[edge] = simulate_tables(setting, arc, slews, ramps, count, Held(held, node, internal_edge, start_v),
                                      windows_for(driver, arc, slots))
    return TwoStage(node, first, stage, caps, readings)


def pick_slots(count: int) -> tuple[int, ...]:
    return (0, MIDDLE, count - 1)


def pick_loads(count: int) -> tuple[int, ...]:
    return (MIDDLE, count - 1)


def windows_for(driver: CellDriver, arc: Arc, slots: list[int]) -> list[float]:
    """The first window after each slew's ramp: the cell's own settling, WINDOW_SHARE times the 50% delay and
    20-80% output time of the arc's pick into the middle kit load at the nearest picked slew."""
    middle = driver.loads[arc.related_pin][MIDDLE]
    picked = {}
    for pick in driver.picks:
        if pick.arc == arc and pick.load_f == middle:
            picked[driver.slews[arc.related_pin].index(pick.slew_s)] = pick
    if not picked:
        raise DriverError(f"{driver.setting.what('driver table ' + arc.label)}: no pick into the middle load to "
                          f"start the window from")
    windows = []
    for slot in slots:
        nearest = min(picked, key=lambda picked_slot: (abs(picked_slot - slot), -picked_slot))
        pick = picked[nearest]
        # two digits, so that a pick's last digits do not change a table's cache key
        windows.append(float(f"{WINDOW_SHARE * (pick.delay_s + pick.transition_s):.2g}"))
    return windows


def tables_for(driver: CellDriver, related: str, state: logic.State, slots: list[int],
               count: spice.RunCount | None = None) -> dict[str, list[DriverTable]]:
    """Tables of both output edges of one related pin and state, at the chosen kit slews."""
    found = {}
    for edge in EDGES:
        arc = Arc(driver.setting.cell, driver.setting.output, related, state, edge)
        slews = [driver.slews[related][slot] for slot in slots]
        ramps = [driver.ramps[related][slot] for slot in slots]
        found[edge] = simulate_tables(driver.setting, arc, slews, ramps, count,
                                      windows_s=windows_for(driver, arc, slots))
    return found


def arc_tables(driver: CellDriver, arc: Arc, slots: list[int], count: spice.RunCount | None = None
               ) -> list[DriverTable]:
    """The tables of one arc at the chosen kit slews: of the output, or of a two-stage arc's first stage."""
    if driver.two_stage(arc.related_pin):
        found = two_stage_for(driver, arc.related_pin, arc.state, slots, count, (arc.output_edge,))
        return found.first[arc.output_edge]
    slews = [driver.slews[arc.related_pin][slot] for slot in slots]
    ramps = [driver.ramps[arc.related_pin][slot] for slot in slots]
    return simulate_tables(driver.setting, arc, slews, ramps, count, windows_s=windows_for(driver, arc, slots))


def product_plan(driver: CellDriver) -> list[tuple[Arc, list[int]]]:
    """For slew and delay, every state of a related pin and edge that is the slowest in delay or in output
    transition at any pick point, at every kit slew; for EM, the fastest related pin and state of each edge
    (largest peak current) at the smallest slew into the largest kit load."""
    plan: dict[Arc, set[int]] = {}
    for related, slews in driver.slews.items():
        slots = pick_slots(len(slews))
        loads = pick_loads(len(driver.loads[related]))
        for edge in EDGES:
            for slot in slots:
                for load in loads:
                    group = [pick for pick in driver.picks_at(slot, load)
                             if pick.arc.related_pin == related and pick.arc.output_edge == edge]
                    for figure in ("delay_s", "transition_s"):
                        plan.setdefault(slowest(group, figure).arc, set()).update(range(len(slews)))
    for edge in EDGES:
        group = [pick for pick in driver.picks
                 if pick.arc.output_edge == edge and pick.slew_s == driver.slews[pick.arc.related_pin][0]
                 and pick.load_f == driver.loads[pick.arc.related_pin][-1]]
        plan.setdefault(fastest(group).arc, set()).add(0)
    return [(arc, sorted(found)) for arc, found in plan.items()]


def budget(drivers: list[CellDriver], plan: dict[str, list[tuple[Arc, list[int]]]]) -> dict:
    processes = sum(len(entries) for entries in plan.values())
    transients = sum(len(slots) for entries in plan.values() for _, slots in entries)
    runs = sum(len(slots) * len(volt_grid(1.0)) for entries in plan.values() for _, slots in entries)
    # a two-stage related pin and state adds its output stage's dc sweeps and its capacitances
    by_cell = {driver.setting.cell: driver for driver in drivers}
    buffered = {(cell, arc.related_pin, arc.state) for cell, entries in plan.items() for arc, _ in entries
                if by_cell[cell].two_stage(arc.related_pin)}
    processes += 2 * len(buffered)
    runs += (len(twostage.stage_grid(1.0)) + 4 * len(EDGES)) * len(buffered)
    return {"cells": len(drivers), "processes": processes, "transients": transients, "runs": runs}


def run_product(drivers: list[CellDriver], count: spice.RunCount, workers: int | None = None) -> dict:
    """Every table of the product plan; one ngspice process an arc, state and edge on the pool."""
    plan = {driver.setting.cell: product_plan(driver) for driver in drivers}
    planned = budget(drivers, plan)
    print(f"driver {count.corner}: budget {planned['runs']} runs in {planned['transients']} transients, "
          f"{planned['processes']} ngspice processes for {planned['cells']} cells", flush=True)
    jobs = []
    for driver in drivers:
        for arc, slots in plan[driver.setting.cell]:
            jobs.append(lambda driver=driver, arc=arc, slots=slots: arc_tables(driver, arc, slots, count))
    spice.run_all(jobs, workers)
    summary = {}
    for driver in drivers:
        summary[driver.setting.cell] = [{"arc": arc.label, "slews_s": [driver.slews[arc.related_pin][slot]
                                                                       for slot in slots]}
                                        for arc, slots in plan[driver.setting.cell]]
    return {"budget": planned, "tables": summary}
