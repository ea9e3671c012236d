import json
import math
import numbers
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from parload import kitlib, logic, netlists, spice
from parload.char import study
from parload.char.liberty import write_library
from parload.char.median import left_out, project_left_out
from parload.char.stage import (CellPlan, Group, arc_tables, cell_model, combine, kit_points_errors,
                                pin_capacitances, plan, study_inputs, table_jobs)
from parload.char.tables import TABLES, CellModel, CharError
from parload.config import ROOT, load_cell_config
from parload.driver import build as driver_build
from parload.pending import read_pending

PENDING = ROOT / "signoff" / "pending"

# a cell left out of a corner in one configuration is left out of it in both
CONFIGURATIONS = ("parload", "parload_full")


@dataclass
class CharResult:
    models: dict[tuple[str, str], CellModel]
    kits: dict[tuple[str, str], kitlib.KitLibrary]
    leave: dict[tuple[str, str], str]
    summary: dict
    netlists: dict[str, Path]
    headers: dict[str, Path]
    plans: dict[tuple[str, str], CellPlan]


def library_path(build: Path, corner: str, cell: str) -> Path:
    return Path(build) / "lib" / corner / f"{cell}.lib"


def _values(plan_: CellPlan, group: Group, pairs: list[tuple[float, float]], count: spice.RunCount,
            records: list[dict]) -> dict[str, np.ndarray]:
    """The slowest state's four tables at the given points, flat, each state and edge run in turn."""
    found = {key: job() for key, job in table_jobs(plan_, group, plan_.points(group, pairs), count, records)}
    return combine(group, found, (len(pairs),))


def study_group(plan_: CellPlan, group: Group, count: spice.RunCount, records: list[dict]) -> dict:
    """Midpoints of every interval against bilinear interpolation, adding points for at most MAX_ROUNDS."""
    # the study's plans carry no added point, so the group's grid is the kit's
    kit = group.grid
    grid = kit
    between: dict[tuple[float, float], dict[str, float]] = {}
    converged = False
    rounds = 0
    misses = []
    worst = 0.0
    for rounds in range(1, study.MAX_ROUNDS + 1):
        flat = _values(plan_, group, grid.points, count, records)
        values = {table: flat[table].reshape(grid.shape) for table in TABLES}
        wanted = sorted({point for points in study.midpoints(grid).values() for point in points.values()} - set(between))
        if wanted:
            found = _values(plan_, group, wanted, count, records)
            for index, point in enumerate(wanted):
                between[point] = {table: float(found[table][index]) for table in TABLES}
        add_slews, add_loads, misses, worst = study.judge(grid, values, between)
        if not add_slews and not add_loads:
            converged = True
            break
        grid = study.refine(grid, add_slews, add_loads)
    if not converged:
        listing = "; ".join(f"{miss.table} {miss.kind} midpoint at slew {miss.slew_s * 1e12:.4g} ps, load "
                            f"{miss.load_f * 1e15:.4g} fF, {miss.share:.2f} of the bound" for miss in misses[:6])
        raise CharError(f"{plan_.cell} {group.related_pin} to {group.pin}, corner {plan_.corner.name}: the midpoint "
                        f"study still adds points after {study.MAX_ROUNDS} rounds ({listing})")
    return {"cell": plan_.cell, "corner": plan_.corner.name, "related_pin": group.related_pin, "when": group.when or "",
            "timing_sense": group.timing_sense,
            "added_slews_s": [value for value in grid.slews_s if value not in kit.slews_s],
            "added_loads_f": [value for value in grid.loads_f if value not in kit.loads_f],
            "rounds": rounds, "midpoints": len(between), "worst_share": worst,
            "inputs": study_inputs(plan_, group)}


def grid_problems(plan_: CellPlan, added: dict) -> list[str]:
    """Groups whose committed study is missing, or was made on other inputs than these."""
    problems = []
    for group in plan_.groups:
        key = study.grid_key(plan_.cell, plan_.corner.name, group.related_pin, group.when, group.timing_sense)
        when = f" when {group.when}" if group.when else f" ({group.timing_sense})"
        where = f"{plan_.cell} {group.related_pin} to {group.pin}{when} at {plan_.corner.name}"
        if key not in added:
            problems.append(f"{study.GRID_FILE.name} holds no study of {where}; run the full build (parload run)")
        elif added[key].inputs != study_inputs(plan_, group):
            problems.append(f"{study.GRID_FILE.name} holds a study of {where} made on other inputs (netlist, models, "
                            f"deck, method or kit grid); run the full build (parload run)")
    return problems


def place(build: Path, kit, model, leave: dict[tuple[str, str], str], summary: dict) -> Path | None:
    """Write the cell's library at its corner, or list it as left out where a pending row says so."""
    if (model.cell, model.corner) in leave:
        reason = leave[model.cell, model.corner]
        summary["left_out"].append({"cell": model.cell, "corner": model.corner, "reason": reason})
        print(f"left out: {model.cell} at {model.corner}: {reason}", file=sys.stderr)
        return None
    path = write_library(library_path(build, model.corner, model.cell), kit, model)
    summary["written"].append(str(path.relative_to(build)))
    return path


def capacitance_budget(plan_: CellPlan) -> tuple[int, int]:
    """Processes and runs of pin_capacitances: one process for each state slot, a rise and a fall run for each
    input in each of its states."""
    function = plan_.kit_cell.pins[plan_.setting.output].function
    inputs = list(plan_.setting.inputs)
    states = [len(logic.sensitizing_states(function, pin, inputs)) for pin in inputs]
    return max(states, default=0), 2 * sum(states)


def run(build: Path, sample: bool, pending: Path = PENDING) -> CharResult:
    """Tables and pin capacitances of every char cell and corner; the Liberty is written by write_libraries."""
    config = load_cell_config()
    build = Path(build)
    cells = config.full_names(config.char_cells)
    if sample:
        netlist_paths = netlists.extract(cells, netlists.SAMPLE_CONFIG, build)
    else:
        netlist_paths = netlists.extract(config.full_names(), netlists.FULL_CONFIG, build)
    corners = list(config.corners)
    rows = read_pending(pending)
    leave = project_left_out(rows, corners)
    for name in reversed(CONFIGURATIONS):
        leave.update(left_out(rows, corners, name))
    driver_build.read_kit(build, sorted({(cell.split("__")[0], name) for cell in cells for name in corners}))
    headers = {name: driver_build.header(build, config.corner(name)) for name in corners}
    summary = {"sample": sample, "corners": {}, "study": [], "left_out": [], "written": [], "kit_points": []}
    char_result = CharResult({}, {}, leave, summary, netlist_paths, headers, {})

    # midpoint study of the full build, which rewrites the grid that the sample reads
    if sample:
        added = study.read_grid_file()
    else:
        counts = {name: spice.RunCount("char study", name) for name in corners}
        records: list[dict] = []
        plans = [plan(cell, netlist_paths[cell], headers[name], config.corner(name), build, {})
                 for name in corners for cell in cells]
        entries = spice.run_all([lambda plan_=plan_, group=group: study_group(plan_, group, counts[plan_.corner.name],
                                                                             records)
                                 for plan_ in plans for group in plan_.groups])
        study.write_grid_file(entries)
        added = study.read_grid_file()
        summary["study"] = entries
        summary["study_counts"] = {name: count.as_dict() for name, count in counts.items()}
        summary["study_tables"] = records
        for name, count in counts.items():
            print(count.line(), flush=True)
        for entry in entries:
            print(f"study {entry['cell']} {entry['corner']} {entry['related_pin']} {entry['when']} "
                  f"{entry['timing_sense']}: "
                  f"{len(entry['added_slews_s'])} slews and "
                  f"{len(entry['added_loads_f'])} loads added in {entry['rounds']} rounds, worst midpoint "
                  f"{entry['worst_share']:.2f} of the bound", flush=True)

    # load points past the kit's index that the limits stage asked for
    extensions = study.read_extensions()
    for name in corners:
        corner = config.corner(name)
        count = spice.RunCount("char", name)
        records = []
        plans = [plan(cell, netlist_paths[cell], headers[name], corner, build, added, extensions) for cell in cells]
        stale = [problem for plan_ in plans for problem in grid_problems(plan_, added)]
        if stale:
            raise CharError("; ".join(stale))
        jobs = [(plan_, group, key, job) for plan_ in plans for group in plan_.groups
                for key, job in table_jobs(plan_, group, plan_.points(group), count, records)]
        planned = sum(len(group.grid.points) + 1 for plan_, group, _, _ in jobs)
        parts = [capacitance_budget(plan_) for plan_ in plans]
        capacitance_processes = sum(part[0] for part in parts)
        capacitance_runs = sum(part[1] for part in parts)
        print(f"char {name}: budget {planned} runs in {len(jobs)} ngspice processes for {len(plans)} cells, and "
              f"{capacitance_runs} runs in {capacitance_processes} processes for their pin capacitances", flush=True)
        count.set_budget(len(jobs) + capacitance_processes, planned + capacitance_runs)
        results = spice.run_all([job for _, _, _, job in jobs])
        capacitances = spice.run_all([lambda plan_=plan_: pin_capacitances(plan_, count) for plan_ in plans])

        for plan_, capacitance in zip(plans, capacitances):
            arcs = []
            for group in plan_.groups:
                found = {key: result for (owner, own_group, key, _), result in zip(jobs, results)
                         if owner is plan_ and own_group is group}
                arcs.append(arc_tables(plan_, group, found))
            model = cell_model(plan_, arcs, capacitance)
            errors = kit_points_errors(plan_, arcs)
            summary["kit_points"].append({"cell": plan_.cell, "corner": name, "entries": len(errors),
                                          "median_pct": float(np.median(errors)), "worst_pct": max(errors),
                                          "left_out": (plan_.cell, name) in leave})
            print(f"char {name}: {plan_.cell} median error against the kit at its own index points "
                  f"{np.median(errors):.2f}% of {len(errors)} entries", flush=True)
            char_result.models[plan_.cell, name] = model
            char_result.kits[plan_.cell, name] = plan_.kit
            char_result.plans[plan_.cell, name] = plan_
        print(count.line(), flush=True)
        summary["corners"][name] = {"count": count.as_dict(), "budget_runs": planned, "tables": records}

    write_summary(build, summary)
    return char_result


def write_summary(build: Path, summary: dict) -> Path:
    path = Path(build) / "char" / "summary.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1, default=str))
    return path


def write_libraries(build: Path, result: CharResult, max_capacitance_f: dict[tuple[str, str], dict[str, float]],
                    incomplete: dict[tuple[str, str], str] | None = None) -> list[Path]:
    """Each model with its max_capacitance, written where no pending row leaves it out, and the summary again
    with what was written and left out."""
    build = Path(build)
    problems = []
    for (cell, corner), model in result.models.items():
        reason = (incomplete or {}).get((cell, corner))
        if reason and (cell, corner) not in result.leave:
            problems.append(f"{cell} at {corner} has no max_capacitance that covers its stated rate ({reason}); "
                            "leave it out of that corner")
            continue
        limits = max_capacitance_f.get((cell, corner))
        if limits is None:
            if (cell, corner) not in result.leave:
                problems.append(f"{cell} at {corner} has no max_capacitance")
            continue
        if model.output not in limits:
            problems.append(f"{cell} at {corner} has no max_capacitance for its output {model.output}")
        bad = [f"{pin} {value!r}" for pin, value in limits.items()
               if not (isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)
                       and value > 0)]
        if bad:
            problems.append(f"{cell} at {corner} has a max_capacitance that is not a positive number of farads "
                            f"({', '.join(bad)})")
    if problems:
        raise CharError("; ".join(problems))

    # the old libraries go only once the new ones can be written
    shutil.rmtree(build / "lib", ignore_errors=True)
    result.summary["written"] = []
    result.summary["left_out"] = []
    written = []
    for key, model in result.models.items():
        if key in max_capacitance_f:
            model.max_capacitance_f = dict(max_capacitance_f[key])
        path = place(build, result.kits[key], model, result.leave, result.summary)
        if path is not None:
            written.append(path)
    write_summary(build, result.summary)
    return written
