import dataclasses
import json
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

from parload import kitfiles, rcline, spice
from parload.driver import twostage
from parload.config import ROOT
from parload.driver.runs import Arc, instance, number, side_nodes, simulate_caps, volt_grid
from parload.driver.stage import MIDDLE, CellDriver, TwoStage, fastest, slowest, tables_for, two_stage_for
from parload.driver.table import EDGES, DriverSource, DriverTable, TwoStageSource
from parload.measure import MeasureError, Waveform, crossing_s, line_current, slew_s, window_s
from parload.solver import read_deck, simulate

DECKS = ROOT / "decks" / "cellwire"
REFERENCE_TEMPLATE = DECKS / "reference.sp"
SOLVER_TEMPLATE = DECKS / "solver.sp"

# the specification's bound for cell plus wire against transistor level
BOUND_PCT = 10.0

# the two lines: minimum width, two quiet neighbours at the layer's routing pitch
LINES = (
    {"name": "met1_1mm", "layer": "met1", "length_um": 1000.0, "fanout": 0},
    {"name": "met2_200um", "layer": "met2", "length_um": 200.0, "fanout": 4},
)

START_S = 50e-12

# each edge is held for the ramp and this many time constants of the fitted resistance into
# the line, and again twice as long while a far end has not settled within 1% of a rail
HOLD_TAUS = 6.0
MAX_HOLD_DOUBLINGS = 3

# the first step resolves the ramp or the line's time constant, whichever is shorter; later
# steps may grow to the same share of the time constant
STEPS_PER_EDGE = 50.0
MIN_STEP_S = 0.5e-12
FIGURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "rms", "peak")


class CellwireError(RuntimeError):
    pass


class Unsettled(CellwireError):
    """A far-end figure that a longer hold may still find."""


@dataclass(frozen=True)
class Case:
    """One pulse of the related pin in one side state; its delay and slew are judged on the listed edges."""
    name: str
    related_pin: str
    state: object
    slot: int
    edges: tuple[str, ...]


def _grouped(kind: str, slot: int, chosen: dict[str, tuple]) -> list[Case]:
    groups: dict[tuple, list[str]] = {}
    for edge in EDGES:
        groups.setdefault(chosen[edge], []).append(edge)
    if len(groups) == 1:
        (related, state), edges = next(iter(groups.items()))
        return [Case(kind, related, state, slot, tuple(edges))]
    return [Case(f"{kind}_{edges[0]}", related, state, slot, tuple(edges))
            for (related, state), edges in groups.items()]


def cases(driver: CellDriver) -> list[Case]:
    """The product's own picks at the bench's slews. Slow: the related pin with the slowest edge at the middle
    kit slew and load, in the state that is slowest in delay for each edge, at the middle and the largest slew.
    EM: the fastest related pin and state of each edge, at the smallest slew."""
    middle = driver.picks_at(MIDDLE)
    related = slowest(middle).arc.related_pin
    found = []
    last = len(driver.slews[related]) - 1
    for kind, slot in (("slow", MIDDLE), ("slow_last", last)):
        chosen = {}
        for edge in EDGES:
            group = [pick for pick in driver.picks_at(slot)
                     if pick.arc.related_pin == related and pick.arc.output_edge == edge]
            pick = slowest(group)
            chosen[edge] = (pick.arc.related_pin, pick.arc.state)
        found += _grouped(kind, slot, chosen)
    chosen = {}
    for edge in EDGES:
        group = [pick for pick in driver.picks if pick.arc.output_edge == edge
                 and pick.slew_s == driver.slews[pick.arc.related_pin][0]
                 and pick.load_f == driver.loads[pick.arc.related_pin][-1]]
        pick = fastest(group)
        chosen[edge] = (pick.arc.related_pin, pick.arc.state)
    found += _grouped("em", 0, chosen)
    return found


def routing_line(spec: dict, build: Path) -> rcline.WireLayer:
    return rcline.load_layer(spec["layer"], build)


def line_geometry(layer_name: str) -> tuple[float, float, str]:
    entries = kitfiles.lef_layer(layer_name)
    for key in ("WIDTH", "PITCH"):
        if key not in entries:
            raise CellwireError(f"technology LEF: LAYER {layer_name} has no {key} entry")
    width = entries["WIDTH"].value
    spacing = round(entries["PITCH"].value - width, 6)
    return width, spacing, f"width {entries['WIDTH'].cite()}, pitch {entries['PITCH'].cite()}"


def edge_order(case: Case) -> tuple[str, str]:
    """Output edges in the order the pulse makes them; the related pin rises first."""
    return ("rise", "fall") if case.state.sense == "positive_unate" else ("fall", "rise")


def pulse(vdd: float, ramp_s: float, second_s: float) -> list[tuple[float, float]]:
    return [(0.0, 0.0), (START_S, 0.0), (START_S + ramp_s, vdd), (second_s, vdd), (second_s + ramp_s, 0.0)]


def pwl_text(points) -> str:
    return " ".join(f"{number(time)} {number(value)}" for time, value in points)


def figures(wave: Waveform, vdd: float, case: Case, derate: float) -> dict[str, float]:
    half = 0.5 * vdd
    found = {}
    try:
        for input_edge, output_edge in zip(("rise", "fall"), edge_order(case)):
            start = crossing_s(wave.time_s, wave.voltage("related"), half, input_edge)
            found[f"delay_{output_edge}"] = crossing_s(wave.time_s, wave.voltage("far"), half, output_edge,
                                                       after_s=start) - start
            found[f"slew_{output_edge}"] = slew_s(wave, "far", output_edge, vdd) / derate
        current = line_current(wave, "vsense", *window_s(wave, "far", vdd))
    except MeasureError as error:
        raise Unsettled(str(error)) from None
    found["rms"] = current.rms_a
    found["peak"] = current.peak_a
    found["average"] = current.average_a
    return found


def settled_current(tables: dict[str, list[DriverTable]], two_stage: TwoStage | None, edge: str, vdd: float) -> float:
    """The settled current into the output at half supply after the edge."""
    if two_stage is None:
        return tables[edge][0].settled(0.5 * vdd)
    gate = two_stage.first[edge][0].settled_level()
    return two_stage.stage.current(gate, 0.5 * vdd)[0]


def judged(case: Case) -> tuple[str, ...]:
    return tuple(f"{kind}_{edge}" for kind in ("delay", "slew") for edge in case.edges) + ("rms", "peak")


def error_pct(solver: dict, reference: dict, names: tuple[str, ...] = FIGURES) -> dict[str, float]:
    return {name: 100.0 * (solver[name] - reference[name]) / abs(reference[name]) for name in names}


def worst(errors: dict[str, float]) -> tuple[str, float]:
    if not errors:
        raise CellwireError("no figure to take the worst of")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def solver_tables(tables: dict[str, list[DriverTable]], case: Case, second_s: float,
                  two_stage: TwoStage | None = None) -> DriverSource | TwoStageSource:
    first, second = edge_order(case)
    if two_stage is None:
        return DriverSource("drv", [(START_S, tables[first][0]), (second_s, tables[second][0])])
    source = DriverSource("int", [(START_S, two_stage.first[first][0]), (second_s, two_stage.first[second][0])])
    caps = two_stage.caps
    coupling = {}
    if caps.reverse_miller_f is not None:
        # the deck's Miller capacitor gives the output -miller dv/dt of the internal node; the output devices
        # give it -reverse_miller
        coupling = {("drv", "int"): -(caps.reverse_miller_f - caps.miller_f)}
    return TwoStageSource(("int", "drv"), source, two_stage.stage, transcapacitance_f=coupling)


def stage_cards(two_stage: TwoStage | None) -> str:
    if two_stage is None:
        return "* one stage: the tables drive the output directly"
    caps = two_stage.caps
    return (f"* two stages: the first stage's tables drive int, the output stage's table drives drv\n"
            f"cint int 0 {number(caps.internal_f)}\ncmiller int drv {number(caps.miller_f)}")


def run_solver(folder: Path, line_path: Path, driver: CellDriver, case: Case, source,
               cout_f: float, load_f: float, points, stop_s: float, step_s: float, max_step_s: float,
               two_stage: TwoStage | None = None) -> Waveform:
    deck = folder / "solver.sp"
    deck.write_text(SOLVER_TEMPLATE.read_text().format(
        cell=driver.setting.cell, case=case.name, line_name="line", corner=driver.setting.corner,
        line=line_path.name, pwl=pwl_text(points), cout_f=number(cout_f), stage=stage_cards(two_stage),
        load=f"cload far 0 {number(load_f)}" if load_f > 0 else "* no far-end load",
        step_s=number(step_s), stop_s=number(stop_s), max_step_s=number(max_step_s)))
    result = simulate(read_deck(deck), mode="adaptive", nonlinear=source, save=["related", "drv", "in", "far"])
    return result.waveform


def run_reference(folder: Path, line_path: Path, driver: CellDriver, case: Case, load_f: float, points,
                  stop_s: float, step_s: float, max_step_s: float, joined: str | None = None
                  ) -> tuple[Waveform, float]:
    """ngspice of the extracted cell driving the line; with joined, of the copy whose internal node's pieces
    are joined into one port, left open."""
    setting = driver.setting if joined is None else driver.held[joined]
    sides = side_nodes(setting, dict(case.state.levels), (case.related_pin,))
    extra = {} if joined is None else {joined: "joined"}
    card = instance(setting, "dut", {**sides, **extra, case.related_pin: "related", setting.output: "drv"})
    deck = folder / "reference.sp"
    deck.write_text(REFERENCE_TEMPLATE.read_text().format(
        cell=setting.cell, case=case.name, line_name="line", corner=setting.corner,
        header=Path(setting.header).resolve(), netlist=Path(setting.netlist).resolve(), line=line_path.resolve(),
        vdd=number(setting.vdd), pwl=pwl_text(points), cell_card=card,
        load=f"cload far 0 {number(load_f)}" if load_f > 0 else "* no far-end load",
        step_s=number(step_s), stop_s=number(stop_s), max_step_s=number(max_step_s)))
    try:
        run = spice.run_deck(deck, folder / "ngspice", ["related", "drv", "in", "far"], ["vsense"])
    except spice.SpiceError as error:
        raise CellwireError(f"{setting.what('cellwire ' + case.name)}: {error}") from None
    return run.waveform, run.core_seconds


def converge(folder: Path, layer, spec: dict, width: float, spacing: float, driver: CellDriver, case: Case,
             source, cout_f: float, load_f: float, points, stop_s: float, step_s: float,
             max_step_s: float, two_stage: TwoStage | None = None):
    """Segments doubled from 8, with the driver tables in the solver, until no compared figure moves by the
    line's convergence share; the coarser line is kept, and its line and solver decks go into the folder."""
    segments = rcline.MIN_SEGMENTS
    previous = None
    while True:
        wire = rcline.line(layer, spec["length_um"], width, "two_sides", spacing, segments)
        trial = folder / "segments" / f"n{segments}"
        trial.mkdir(parents=True, exist_ok=True)
        (trial / "line.sp").write_text(rcline.line_text(wire, "line"))
        found = figures(run_solver(trial, trial / "line.sp", driver, case, source, cout_f, load_f, points, stop_s,
                                   step_s, max_step_s, two_stage), driver.setting.vdd, case, driver.kit.slew_derate)
        if previous is not None:
            moved = max(abs(found[name] - previous[1][name]) / abs(previous[1][name]) * 100.0 for name in FIGURES)
            if moved < rcline.SEGMENT_CHANGE_PCT:
                chosen = folder / "segments" / f"n{previous[0].segments}"
                for name in ("line.sp", "solver.sp"):
                    shutil.copyfile(chosen / name, folder / name)
                return previous
        if 2 * segments > rcline.MAX_SEGMENTS:
            raise CellwireError(f"{driver.setting.what('cellwire ' + case.name + ' ' + spec['name'])}: the figures "
                                f"still move by {rcline.SEGMENT_CHANGE_PCT}% or more at {segments} segments")
        previous = (wire, found)
        segments *= 2


def suspect_errors(folder: Path, driver: CellDriver, case: Case, spec: dict, build: Path, two_stage: TwoStage,
                   cout_f: float, load_f: float, points, stop_s: float, step_s: float, max_step_s: float,
                   reference: dict, count: spice.RunCount | None) -> dict:
    """Named causes of a two-stage residual, each as its own error against the reference: ngspice of the cell
    with its internal node's pieces joined (the model's joined mesh), the solver with one reciprocal Miller
    capacitor, without the larger coupling that the output sees from the internal node, and the single-stage
    model that the two-stage one replaces."""
    vdd = driver.setting.vdd
    derate = driver.kit.slew_derate
    joined_folder = folder / "joined"
    joined_folder.mkdir(parents=True, exist_ok=True)
    wave, core_seconds = run_reference(joined_folder, folder / "line.sp", driver, case, load_f, points, stop_s,
                                       step_s, max_step_s, joined=two_stage.node)
    if count is not None:
        count.add(processes=1, transients=1, runs=2, core_seconds=core_seconds)
    found = {"mesh_joined": error_pct(figures(wave, vdd, case, derate), reference, judged(case))}

    if two_stage.caps.reverse_miller_f is not None:
        other = dataclasses.replace(two_stage, caps=dataclasses.replace(two_stage.caps, reverse_miller_f=None))
        source = solver_tables(other.first, case, points[3][0], other)
        alternative = folder / "miller_reciprocal"
        alternative.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(folder / "line.sp", alternative / "line.sp")
        wave = run_solver(alternative, alternative / "line.sp", driver, case, source, cout_f, load_f, points,
                          stop_s, step_s, max_step_s, other)
        found["miller_reciprocal"] = error_pct(figures(wave, vdd, case, derate), reference, judged(case))

    # the single-stage model of the same case, its tables taken with the output held and its output
    # capacitance from the free sweep; its tables settle later, so it runs as a comparison of its own
    single = compare_case(driver, case, spec, build, folder / "one_stage", count, single=True)
    found["one_stage"] = single["error_pct"]
    return found


def compare_case(driver: CellDriver, case: Case, spec: dict, build: Path, folder: Path,
                 count: spice.RunCount | None = None, tables: dict | None = None, suspects: bool = False,
                 single: bool = False) -> dict:
    """The solver with the case's driver against ngspice of the cell on one line; single takes a two-stage
    case's single-stage tables."""
    setting = driver.setting
    vdd = setting.vdd
    derate = driver.kit.slew_derate
    related_levels = dict(case.state.levels)
    two_stage = None
    if driver.two_stage(case.related_pin) and not single:
        two_stage = two_stage_for(driver, case.related_pin, case.state, [case.slot], count)
        tables = two_stage.first
    else:
        tables = tables or tables_for(driver, case.related_pin, case.state, [case.slot], count)
    first, second = edge_order(case)
    arcs = [Arc(setting.cell, setting.output, case.related_pin, case.state, edge) for edge in (first, second)]
    outputs_f, inputs_f = simulate_caps(setting, arcs, [(case.related_pin, related_levels)], count)
    swept_cout = sum(outputs_f[arc.label] for arc in arcs) / 2.0
    cout = two_stage.caps.output_f if two_stage else swept_cout
    pin_f = (inputs_f[f"{case.related_pin} rise"] + inputs_f[f"{case.related_pin} fall"]) / 2.0
    load_f = spec["fanout"] * pin_f

    width, spacing, geometry = line_geometry(spec["layer"])
    layer = routing_line(spec, build)
    ramp = driver.ramps[case.related_pin][case.slot]
    # the weaker edge sets the time constant
    thevenin_ohm = max(abs(0.5 * vdd / settled_current(tables, two_stage, edge, vdd)) for edge in (first, second))
    wire = rcline.line(layer, spec["length_um"], width, "two_sides", spacing)
    tau = thevenin_ohm * (wire.capacitance_f + load_f + cout) + wire.resistance_ohm * (wire.capacitance_f / 2 + load_f)
    table_span = max(table.time_s[-1] for edge in tables for table in tables[edge])
    hold = max(table_span, ramp + HOLD_TAUS * tau)
    step = max(MIN_STEP_S, min(ramp, tau) / STEPS_PER_EDGE)
    max_step = max(step, tau / STEPS_PER_EDGE)
    folder.mkdir(parents=True, exist_ok=True)

    for doubling in range(MAX_HOLD_DOUBLINGS + 1):
        second_s = START_S + hold
        stop_s = second_s + hold
        points = pulse(vdd, ramp, second_s)
        try:
            source = solver_tables(tables, case, second_s, two_stage)
            wire, solver_figures = converge(folder, layer, spec, width, spacing, driver, case, source, cout, load_f,
                                            points, stop_s, step, max_step, two_stage)
            reference_wave, core_seconds = run_reference(folder, folder / "line.sp", driver, case, load_f, points,
                                                         stop_s, step, max_step)
            if count is not None:
                count.add(processes=1, transients=1, runs=2, core_seconds=core_seconds)
            reference_figures = figures(reference_wave, vdd, case, derate)
            break
        except Unsettled as error:
            if doubling == MAX_HOLD_DOUBLINGS:
                raise CellwireError(f"{setting.what('cellwire ' + case.name + ' ' + spec['name'])}: {error} "
                                    f"after {MAX_HOLD_DOUBLINGS} doublings of the hold") from None
            hold *= 2.0

    errors = error_pct(solver_figures, reference_figures, judged(case))
    name, value = worst(errors)
    found = {}
    if suspects and two_stage is not None:
        found = suspect_errors(folder, driver, case, spec, build, two_stage, cout, load_f, points, stop_s, step,
                               max_step, reference_figures, count)
    return {
        "suspects_pct": found,
        "case": case.name, "line": spec["name"], "arc": arcs[0].label, "slew_s": driver.slews[case.related_pin][case.slot],
        "ramp_s": ramp, "cout_f": cout, "swept_cout_f": swept_cout, "pin_f": pin_f, "load_f": load_f,
        "stages": 2 if two_stage else 1, "node": two_stage.node if two_stage else None,
        "stage_caps_f": vars(two_stage.caps) if two_stage else None, "segments": wire.segments,
        "line_ohm": wire.resistance_ohm, "line_f": wire.capacitance_f, "geometry": geometry,
        "solver": solver_figures, "reference": reference_figures, "error_pct": errors,
        "worst": {"figure": name, "pct": value},
    }


def compare_cell(driver: CellDriver, build: Path, folder: Path, count: spice.RunCount | None = None,
                 suspects: bool = False) -> dict:
    results = []
    for case in cases(driver):
        for spec in LINES:
            results.append(compare_case(driver, case, spec, build, folder / f"{case.name}_{spec['name']}", count,
                                        suspects=suspects))
    overall = max(results, key=lambda entry: abs(entry["worst"]["pct"]))
    return {"cell": driver.setting.cell, "corner": driver.setting.corner, "results": results,
            "worst_pct": abs(overall["worst"]["pct"]),
            "worst": {"case": overall["case"], "line": overall["line"], **overall["worst"]}}


def left_out_key(cell: str, corner: str) -> str:
    return f"plan:0.2:left_out:{cell}/{corner}"


def misses(results: list[dict], bound_pct: float = BOUND_PCT) -> list[dict]:
    """Cells and corners whose worst cellwire error exceeds the bound; their tables must not be used."""
    return [{"cell": result["cell"], "corner": result["corner"], "worst_pct": result["worst_pct"],
             "worst": result["worst"]} for result in results if not result["worst_pct"] <= bound_pct]


def unlisted(summary: dict, keys: set[str]) -> list[str]:
    """A miss that signoff/pending does not list, and a listed miss that this build found to pass, are errors."""
    problems = []
    missed = {(miss["cell"], miss["corner"]): miss for miss in summary.get("left_out", [])}
    for (cell, corner), miss in missed.items():
        if left_out_key(cell, corner) not in keys:
            problems.append(f"{cell} at {corner} misses the cellwire bound ({miss['worst_pct']:.2f}%) and "
                            f"signoff/pending has no row {left_out_key(cell, corner)}")
    for result in summary.get("cellwire", []):
        key = left_out_key(result["cell"], result["corner"])
        if key in keys and (result["cell"], result["corner"]) not in missed:
            problems.append(f"{result['cell']} at {result['corner']} passes the cellwire bound "
                            f"({result['worst_pct']:.2f}%), so the row {key} must go")
    return problems


def report_table(results: list[dict]) -> str:
    lines = ["| cell | corner | case | line | delay rise | delay fall | slew rise | slew fall | rms | peak |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for entry in result["results"]:
            errors = entry["error_pct"]
            lines.append(f"| {result['cell']} | {result['corner']} | {entry['case']} | {entry['line']} | "
                         + " | ".join(f"{errors[name]:+.2f}%" if name in errors else "-" for name in FIGURES)
                         + " |")
    return "\n".join(lines)


def suspects_table(results: list[dict]) -> str:
    """Per two-stage case and line, the worst error of each suspect's own run, beside the model's."""
    lines = ["| cell | corner | case | line | model | mesh joined | one reciprocal Miller capacitor | one stage |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        for entry in result["results"]:
            found = entry.get("suspects_pct") or {}
            if not found:
                continue
            cells = [f"{entry['worst']['figure']} {entry['worst']['pct']:+.2f}%"]
            for name in ("mesh_joined", "miller_reciprocal", "one_stage"):
                if name in found:
                    figure, value = worst(found[name])
                    cells.append(f"{figure} {value:+.2f}%")
                else:
                    cells.append("not run")
            lines.append(f"| {result['cell']} | {result['corner']} | {entry['case']} | {entry['line']} | "
                         + " | ".join(cells) + " |")
    return "\n".join(lines) if len(lines) > 2 else ""


def print_figures(result: dict) -> None:
    for entry in result["results"]:
        stem = f"{entry['case']}_{entry['line']}"
        for name, value in entry["error_pct"].items():
            print(f"{stem}_{name}_pct = {value:.4f}")
        print(f"{stem}_segments = {entry['segments']}")
    print(f"worst_pct = {result['worst_pct']:.4f}")


def write_result(path: Path, result: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1, default=str))


def finite(value: float) -> bool:
    return isinstance(value, (int, float)) and math.isfinite(value)


def prepare_case(driver: CellDriver, case: Case, count: spice.RunCount | None = None) -> None:
    """The tables and capacitances that a comparison of the case reads, built ahead of it."""
    if driver.two_stage(case.related_pin):
        two_stage_for(driver, case.related_pin, case.state, [case.slot], count)
    else:
        tables_for(driver, case.related_pin, case.state, [case.slot], count)
    arcs = [Arc(driver.setting.cell, driver.setting.output, case.related_pin, case.state, edge)
            for edge in edge_order(case)]
    simulate_caps(driver.setting, arcs, [(case.related_pin, dict(case.state.levels))], count)


def prepare_budget(driver: CellDriver, chosen: list[Case]) -> tuple[int, int]:
    """Processes and runs of prepare_case over the cases with nothing in the cache. Cases of one related pin and
    state share their capacitance process, and at one slew also their table process of each edge."""
    tables = {(case.related_pin, case.state, case.slot) for case in chosen}
    caps = {(case.related_pin, case.state) for case in chosen}
    table_runs = len(volt_grid(driver.setting.vdd))
    # a run for each output edge and a rise and a fall of the related pin
    caps_runs = len(EDGES) + 2
    processes = len(EDGES) * len(tables) + len(caps)
    runs = len(EDGES) * table_runs * len(tables) + caps_runs * len(caps)
    # a two-stage state adds its output stage's dc sweeps and the capacitances at both of its nodes
    buffered = {(related, state) for related, state in caps if driver.two_stage(related)}
    processes += 2 * len(buffered)
    runs += (len(twostage.stage_grid(1.0)) + 4 * len(EDGES)) * len(buffered)
    return processes, runs


def compare_budget(driver: CellDriver, suspects: bool = False) -> tuple[int, int]:
    """Processes and runs of compare_cell with nothing in the cache and no hold doubled; each reference is one
    process of both edges, and a two-stage case with its suspects has two more and single-stage tables."""
    chosen = cases(driver)
    processes, runs = prepare_budget(driver, chosen)
    references = len(chosen) * len(LINES)
    if suspects:
        # the joined netlist's reference and the single-stage model's own
        references += 2 * sum(len(LINES) for case in chosen if driver.two_stage(case.related_pin))
        # and the single-stage tables of each two-stage state and slew
        single = {(case.related_pin, case.state, case.slot) for case in chosen if driver.two_stage(case.related_pin)}
        processes += len(EDGES) * len(single)
        runs += len(EDGES) * len(volt_grid(driver.setting.vdd)) * len(single)
    return processes + references, runs + len(EDGES) * references


def bench(cell: str, build: Path) -> int:
    """The sign-off bench of one cell at the corner that the sign-off names."""
    import sys

    from parload.benches.wire import environment, print_counts, signoff_corner
    from parload.driver.stage import prepare

    try:
        env = environment()
        corner = signoff_corner(env)
        count = spice.RunCount("cellwire", corner.name)
        driver = prepare(cell, Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_HEADER"]), corner, build, count)
        folder = Path(env["SIGNOFF_DIR"]) / "cellwire"
        result = compare_cell(driver, build, folder, count)
        write_result(folder / "result.json", result)
        print_figures(result)
        print_counts(count)
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
