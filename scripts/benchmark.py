import argparse
import json
import math
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the plan's cap on the CI sample, in ngspice runs of these stages
SAMPLE_CAP_RUNS = 5000
SAMPLE_STAGES = ("driver", "char", "limits")

# each entry of the limits stage's counts, with the kind of its value
LIMITS_KEYS = {"cell": str, "corner": str, "ngspice_processes": int, "ngspice_runs": int,
               "ngspice_core_seconds": float, "solver_runs": int, "solver_core_seconds": float}

# the aim for one table: hdll nand2_8 at tt, A to Y with B high, on the kit's 7 by 7 grid
POINT_CELL = "sky130_fd_sc_hdll__nand2_8"
POINT_CORNER = "tt"
POINT_AIM_CORE_SECONDS = 60.0
POINT_AIM_PCT = 0.5
REFERENCE_OPTION = ".option reltol=1e-5"
REFERENCE_STEP = "let step = 0.5e-12"


# the window benchmark: the product tables of these cells, once in the fixed window and once in the window that
# starts from each cell's own settling; every table must agree within WINDOW_AIM_PCT of its peak
WINDOW_CELLS = ("sky130_fd_sc_hdll__nand2_8", "sky130_fd_sc_hdll__xor2_1")
WINDOW_AIM_PCT = 0.5


class BenchmarkError(RuntimeError):
    pass


def child_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def wire_stage(corner: str) -> int:
    rows = []

    with tempfile.TemporaryDirectory(prefix="parload-bench-") as scratch:
        build = Path(scratch) / "build"
        before = child_seconds()
        subprocess.run([sys.executable, "-m", "parload", "run", "--stage", "wire", "--build", str(build)], cwd=ROOT,
                       check=True)
        total = child_seconds() - before
        for summary_path in sorted((build / "wire" / "report").glob("*_summary.json")):
            summary = json.loads(summary_path.read_text())
            layer = summary["layer"]
            rows.append((f"{layer} extraction", f"{summary['magic_runs']} Magic runs, "
                         f"{summary['structures_extracted']} structures", summary["core_seconds"]["extract"]))
            rows.append((f"{layer} fit", "leave-one-out over every split", summary["core_seconds"]["fit"]))
            rows.append((f"{layer} subregion study", f"{len(summary['splits'])} splits",
                         summary["core_seconds"]["study"]))
        rows.append(("whole build", "", total))

    # the playback runs against the build in the checkout, as the sign-off does
    before = child_seconds()
    result = subprocess.run(["signoff", "sim", "signoff/parload.toml", "wire", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    seconds = child_seconds() - before
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        return 1
    runs = re.findall(r"(\w+)_playback_ngspice_runs\s*=\s*(\d+)", result.stdout)
    count = ", ".join(f"{layer} {number} ngspice runs" for layer, number in runs) or "ngspice run count not printed"
    rows.append((f"playback at {corner} (signoff sim)", count, seconds))

    width = max(len(row[0]) for row in rows)
    for stage, count, seconds in rows:
        print(f"{stage:<{width}}  {seconds:8.1f} core-s  {count}")
    return 0


def solver_stage() -> int:
    from parload import rcline, spice
    from parload.solver import read_deck, simulate

    # 2 mm of minimum met1 between quiet neighbours, behind 100 ohm
    layer = rcline.load_layer("met1")
    drive = rcline.Drive(1.8, 20e-12, 100.0, 0.0, 20e-12, 3e-9, 6.1e-9, 1e-12)
    print(f"{'line':<14} {'run':<24} {'steps':>8} {'factorizations':>15} {'core-s':>8} {'steps / ngspice':>16} "
          f"{'core-s / ngspice':>17}")
    with tempfile.TemporaryDirectory(prefix="parload-bench-") as scratch:
        for segments in (100, 1000):
            wire = rcline.line(layer, 2000.0, 0.14, "two_sides", 0.14, segments)
            bench = rcline.write_bench(Path(scratch) / f"n{segments}", wire, drive)
            label = f"{segments} segments"

            # the deck caps every step at 1 ps for both tools; the second pair of runs
            # lifts it to a fiftieth of the span, where each tool's own error control sets the step
            free = bench.with_name("bench_free.sp")
            free.write_text(bench.read_text().replace(f" 0 {drive.step_s:.6e}\n", f" 0 {drive.stop_s / 50.0:.6e}\n"))
            pairs = [(bench, "", None), (free, ", no cap", None)]
            for path, cap, max_step in pairs:
                reference = spice.run_deck(path, path.parent / f"ngspice{cap.replace(', no cap', '_free')}",
                                           ["far"], ["vsense"])
                print(f"{label:<14} {'ngspice' + cap:<24} {reference.timepoints:>8} {'':>15} "
                      f"{reference.core_seconds:>8.2f}")
                for mode in ("fixed", "adaptive") if not cap else ("adaptive",):
                    result = simulate(read_deck(path), mode=mode, max_step_s=max_step, save=["far"])
                    print(f"{label:<14} {'solver, ' + mode + cap:<24} {result.steps:>8} {result.factorizations:>15} "
                          f"{result.core_seconds:>8.2f} {result.steps / reference.timepoints:>16.2f} "
                          f"{result.core_seconds / reference.core_seconds:>17.2f}")
    return 0


def driver_stage(sample: bool, runs: dict[str, int], build: Path) -> int:
    # the wire model is the checkout's
    wire = ROOT / "build" / "wire"
    if not (wire / "sky130_met1.json").is_file():
        print(f"{wire} holds no wire model; run parload run --stage wire first", file=sys.stderr)
        return 1
    (build / "wire").symlink_to(wire)
    command = [sys.executable, "-m", "parload", "run", "--stage", "driver", "--build", str(build)]
    before = child_seconds()
    # a cell left out by the cellwire gate ends the run with status 1 after its summary is written
    status = subprocess.run(command + (["--sample"] if sample else []), cwd=ROOT).returncode
    total = child_seconds() - before
    summary_path = build / "driver" / "summary.json"
    if status not in (0, 1) or not summary_path.is_file():
        print(f"the driver stage ended with status {status} and no summary", file=sys.stderr)
        return 1
    summary = json.loads(summary_path.read_text())
    runs["driver"] = sum(entry["count"]["runs"] for entry in summary["corners"].values())
    print(f"{'corner':<8} {'ngspice runs':>12} {'transients':>11} {'processes':>10} {'ngspice core-s':>15}")
    for corner, entry in summary["corners"].items():
        count = entry["count"]
        print(f"{corner:<8} {count['runs']:>12} {count['transients']:>11} {count['processes']:>10} "
              f"{count['core_seconds']:>15.1f}")
    print(f"whole driver stage, {'sample' if sample else 'full build'}: {total:.1f} core-s with the kit parse")
    for miss in summary.get("left_out", []):
        print(f"left out: {miss['cell']} at {miss['corner']}, cellwire worst {miss['worst_pct']:.2f}%")
    return status


def char_stage(sample: bool, runs: dict[str, int], build: Path) -> int:
    command = [sys.executable, "-m", "parload", "run", "--stage", "char", "--build", str(build)]
    before = child_seconds()
    status = subprocess.run(command + (["--sample"] if sample else []), cwd=ROOT).returncode
    total = child_seconds() - before
    summary_path = build / "char" / "summary.json"
    if status != 0 or not summary_path.is_file():
        found = "a summary" if summary_path.is_file() else "no summary"
        print(f"the char stage ended with status {status} and {found}", file=sys.stderr)
        return 1
    summary = json.loads(summary_path.read_text())
    corners = summary["corners"]

    # per corner
    print(f"{'corner':<8} {'processes':>10} {'runs':>8} {'core-s':>9} {'budget runs':>12}")
    for corner, entry in corners.items():
        count = entry["count"]
        print(f"{corner:<8} {count['processes']:>10} {count['runs']:>8} {count['core_seconds']:>9.1f} "
              f"{entry['budget_runs']:>12}")

    # per table; a corner's count also holds its pin capacitance runs, which have no table record
    rows = []
    for corner, entry in corners.items():
        tables = sorted(entry["tables"], key=lambda record: (record["cell"], record["arc"]))
        for record in tables:
            rows.append((corner, record["cell"], record["arc"], str(record["points"]), record["processes"],
                         record["runs"], record["core_seconds"]))
        count = entry["count"]
        rows.append((corner, "pin capacitances", "", "",
                     count["processes"] - sum(record["processes"] for record in tables),
                     count["runs"] - sum(record["runs"] for record in tables),
                     count["core_seconds"] - sum(record["core_seconds"] for record in tables)))
    cell_width = max(len(row[1]) for row in rows)
    arc_width = max(len(row[2]) for row in rows)
    print()
    print(f"{'corner':<8} {'cell':<{cell_width}} {'arc':<{arc_width}} {'points':>7} {'processes':>10} {'runs':>8} "
          f"{'core-s':>9}")
    for corner, cell, arc, points, processes, count_runs, seconds in rows:
        print(f"{corner:<8} {cell:<{cell_width}} {arc:<{arc_width}} {points:>7} {processes:>10} {count_runs:>8} "
              f"{seconds:>9.1f}")

    # totals
    counts = [entry["count"] for entry in corners.values()]
    processes = sum(count["processes"] for count in counts)
    total_runs = sum(count["runs"] for count in counts)
    seconds = sum(count["core_seconds"] for count in counts)
    budget = sum(entry["budget_runs"] for entry in corners.values())
    print()
    print(f"tables and capacitances: {processes} processes, {total_runs} runs, {seconds:.1f} core-s, "
          f"budget {budget} runs")

    # midpoint study of the full build
    if not sample:
        study = summary.get("study_counts", {})
        for corner, count in study.items():
            print(f"study {corner}: {count['processes']} processes, {count['runs']} runs, "
                  f"{count['core_seconds']:.1f} core-s")
        total_runs += sum(count["runs"] for count in study.values())
        print(f"with the study: {processes + sum(count['processes'] for count in study.values())} processes, "
              f"{total_runs} runs, {seconds + sum(count['core_seconds'] for count in study.values()):.1f} core-s")
        for entry in summary.get("study", []):
            slews = " ".join(f"{value * 1e12:.4g}" for value in entry["added_slews_s"]) or "none"
            loads = " ".join(f"{value * 1e15:.4g}" for value in entry["added_loads_f"]) or "none"
            print(f"study {entry['cell']} {entry['corner']} {entry['related_pin']}: added slews {slews} ps, "
                  f"added loads {loads} fF, {entry['rounds']} rounds, worst midpoint {entry['worst_share']:.2f} of the bound")

    runs["char"] = total_runs
    print(f"whole char stage, {'sample' if sample else 'full build'}: {total:.1f} core-s with the kit parse")
    return 0


def limits_counts(path: Path) -> list[dict]:
    """The limits stage's counts per cell and corner; a missing file, key or value fails."""
    if not path.is_file():
        raise BenchmarkError(f"{path} is missing")
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchmarkError(f"{path} does not parse: {error}") from None
    if not isinstance(summary, dict) or "counts" not in summary:
        raise BenchmarkError(f"{path} has no key counts")
    counts = summary["counts"]
    if not isinstance(counts, list) or not counts:
        raise BenchmarkError(f"{path}: counts is not a list of at least one entry")
    for index, entry in enumerate(counts, start=1):
        if not isinstance(entry, dict):
            raise BenchmarkError(f"{path}: counts entry {index} is not a table of keys")
        for key, kind in LIMITS_KEYS.items():
            if key not in entry:
                raise BenchmarkError(f"{path}: counts entry {index} has no key {key}")
            value = entry[key]
            if kind is str:
                good = isinstance(value, str) and bool(value)
            elif isinstance(value, bool) or not isinstance(value, (int, float)):
                good = False
            elif kind is int:
                good = isinstance(value, int) and value >= 0
            else:
                good = math.isfinite(value) and value >= 0
            if not good:
                raise BenchmarkError(f"{path}: counts entry {index} has {key} {value!r}, which is not "
                                     f"{'a name' if kind is str else 'a number not below 0'}"
                                     f"{' and whole' if kind is int else ''}")
    return counts


def limits_stage(sample: bool, runs: dict[str, int], solver_runs: dict[str, int], build: Path) -> int:
    # the char stage's tables come from the build's cache when the char stage ran in it before
    command = [sys.executable, "-m", "parload", "run", "--stage", "limits", "--build", str(build)]
    before = child_seconds()
    status = subprocess.run(command + (["--sample"] if sample else []), cwd=ROOT).returncode
    total = child_seconds() - before
    if status != 0:
        print(f"the limits stage ended with status {status}", file=sys.stderr)
        return 1
    try:
        counts = limits_counts(build / "limits" / "summary.json")
    except BenchmarkError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_limits(counts)
    runs["limits"] = sum(entry["ngspice_runs"] for entry in counts)
    solver_runs["limits"] = sum(entry["solver_runs"] for entry in counts)
    print(f"whole limits stage, {'sample' if sample else 'full build'}: {total:.1f} core-s with the char stage "
          "from its cache")
    return 0


def print_limits(counts: list[dict]) -> None:
    rows = [(entry["corner"], entry["cell"], entry["ngspice_processes"], entry["ngspice_runs"],
             entry["ngspice_core_seconds"], entry["solver_runs"], entry["solver_core_seconds"]) for entry in counts]
    rows.append(("total", "", *(sum(row[index] for row in rows) for index in range(2, 7))))
    width = max(len(row[1]) for row in rows)
    print(f"{'corner':<8} {'cell':<{width}} {'processes':>10} {'ngspice runs':>13} {'ngspice core-s':>15} "
          f"{'solver runs':>12} {'solver core-s':>14}")
    for corner, cell, processes, count, seconds, solver, solver_seconds in rows:
        print(f"{corner:<8} {cell:<{width}} {processes:>10} {count:>13} {seconds:>15.1f} {solver:>12} "
              f"{solver_seconds:>14.1f}")


def cap_check(runs: dict[str, int], solver_runs: dict[str, int]) -> int:
    """The ngspice runs of the sample's driver, char and limits stages against the cap; solver runs are shown
    beside them and not counted."""
    missing = [stage for stage in SAMPLE_STAGES if stage not in runs]
    if missing:
        named = missing[0] + " stage" if len(missing) == 1 else f"{', '.join(missing[:-1])} and {missing[-1]} stages"
        print(f"error: the CI sample cannot be held against the cap of {SAMPLE_CAP_RUNS:,} ngspice runs, as the "
              f"{named} gave no count", file=sys.stderr)
        return 1
    total = sum(runs[stage] for stage in SAMPLE_STAGES)
    stages = ", ".join(f"{stage} {runs[stage]:,}" for stage in SAMPLE_STAGES)
    print(f"CI sample: {stages} ngspice runs, {total:,} against the plan's cap of {SAMPLE_CAP_RUNS:,}; "
          f"{sum(solver_runs.values()):,} solver runs beside them are not ngspice runs")
    if total > SAMPLE_CAP_RUNS:
        print(f"error: the CI sample's {total:,} ngspice runs are {total - SAMPLE_CAP_RUNS:,} over the cap of "
              f"{SAMPLE_CAP_RUNS:,}", file=sys.stderr)
        return 1
    return 0


def reference_table(setting, arc, points, derate: float, folder: Path) -> tuple[list, float]:
    """The product deck of the table run again with reltol 1e-5, without klu and at a fixed 0.5 ps step."""
    from parload import spice
    from parload.char import runs

    deck, files = runs.table_deck(setting, arc, points, runs.calibration_point(points), runs.STEP_DIVISOR,
                                  folder / "product")
    lines = deck.read_text().splitlines()
    options = [index for index, line in enumerate(lines) if line.startswith(".option")]
    steps = [index for index, line in enumerate(lines) if line.startswith("let step = ")]
    if len(options) != 1 or len(steps) != len(points):
        raise RuntimeError(f"{deck}: {len(options)} .option lines and {len(steps)} step lines for "
                           f"{len(points)} points")
    for index in options:
        lines[index] = REFERENCE_OPTION
    for index in steps:
        lines[index] = REFERENCE_STEP

    reference = folder / "reference" / deck.name
    reference.parent.mkdir(parents=True)
    reference.write_text("\n".join(lines) + "\n")
    run = spice.run_ngspice(reference, f"{setting.cell} {arc.label} reference")
    measured = []
    for data in files:
        wave = spice.read_data(reference.parent / data, ["related", "out"], [])
        measured.append(runs.measure(wave.time_s, wave.voltage("related"), wave.voltage("out"), arc, setting.vdd,
                                     derate))
    return measured, run.core_seconds


def point_stage() -> int:
    from parload import netlists, spice
    from parload.char import runs
    from parload.char.stage import plan
    from parload.config import load_cell_config
    from parload.driver import build as driver_build
    from parload.driver.runs import Arc
    from parload.driver.table import EDGES
    from parload.logic import State

    corner = load_cell_config().corner(POINT_CORNER)
    state = State((("B", 1),), "negative_unate")
    with tempfile.TemporaryDirectory(prefix="parload-bench-") as scratch:
        build = Path(scratch) / "build"
        netlist = netlists.extract([POINT_CELL], netlists.SAMPLE_CONFIG, build)[POINT_CELL]
        header = driver_build.header(build, corner)
        cell = plan(POINT_CELL, netlist, header, corner, build, {})
        group = next((group for group in cell.groups if group.related_pin == "A"), None)
        if group is None or state not in group.states:
            print(f"{POINT_CELL} has no group from A with {state.label()} at {corner.name}", file=sys.stderr)
            return 1
        points = cell.points(group)
        arcs = {edge: Arc(POINT_CELL, group.pin, group.related_pin, state, edge) for edge in EDGES}
        sides = " and ".join(f"{pin} {'high' if level else 'low'}" for pin, level in state.levels)
        print(f"{POINT_CELL} at {corner.name}, A to {group.pin} with {sides}, kit grid "
              f"{len(group.grid.slews_s)} by {len(group.grid.loads_f)}, {len(points)} points an edge")

        # product runs one at a time, then both references at once
        product = {}
        for edge, arc in arcs.items():
            count = spice.RunCount("point", corner.name)
            measured = runs.simulate_table(cell.setting, arc, points, cell.kit.slew_derate, count)
            product[edge] = (measured, count.as_dict())
        found = spice.run_all([lambda edge=edge, arc=arc: reference_table(cell.setting, arc, points,
                                                                          cell.kit.slew_derate, build / edge)
                               for edge, arc in arcs.items()])
        reference = dict(zip(arcs, found))

    # core-seconds
    print(f"{'edge':<8} {'product core-s':>15} {'processes':>10} {'runs':>6} {'reference core-s':>17}")
    for edge in arcs:
        count = product[edge][1]
        print(f"{group.pin + ' ' + edge:<8} {count['core_seconds']:>15.2f} {count['processes']:>10} "
              f"{count['runs']:>6} {reference[edge][1]:>17.1f}")
    total = sum(entry[1]["core_seconds"] for entry in product.values())
    standing = "within" if total <= POINT_AIM_CORE_SECONDS else "over"
    print(f"product, both edges: {total:.2f} core-s, {standing} the aim of {POINT_AIM_CORE_SECONDS:.0f} core-s")

    # differences against the reference
    for kind in ("delay", "transition"):
        by_pct = by_ps = None
        for edge in arcs:
            for point, mine, theirs in zip(points, product[edge][0], reference[edge][0]):
                value = getattr(theirs, f"{kind}_s")
                difference = getattr(mine, f"{kind}_s") - value
                pct = 100.0 * abs(difference) / abs(value)
                where = (pct, difference, value, edge, point)
                if by_pct is None or pct > by_pct[0]:
                    by_pct = where
                if by_ps is None or abs(difference) > abs(by_ps[1]):
                    by_ps = where
        worst = [("%", by_pct)] if by_ps is by_pct else [("%", by_pct), ("ps", by_ps)]
        for label, (pct, difference, value, edge, point) in worst:
            print(f"{kind} worst in {label}: {pct:.3f}% ({difference * 1e12:+.3f} ps of {value * 1e12:.2f} ps) at "
                  f"{group.pin} {edge}, {point.label()}")
        print(f"{kind}: worst {by_pct[0]:.3f}% against the aim of {POINT_AIM_PCT}%")
    return 0


def window_stage(corner_name: str) -> int:
    from parload import netlists, spice
    from parload.config import load_cell_config
    from parload.driver import build as driver_build
    from parload.driver import stage
    from parload.driver.runs import simulate_tables
    from parload.driver.table import table_difference

    corner = load_cell_config().corner(corner_name)
    with tempfile.TemporaryDirectory(prefix="parload-bench-") as scratch:
        build = Path(scratch) / "build"
        paths = netlists.extract(list(WINDOW_CELLS), netlists.FULL_CONFIG, build)
        header = driver_build.header(build, corner)
        drivers = spice.run_all([lambda cell=cell: stage.prepare(cell, paths[cell], header, corner, build)
                                 for cell in WINDOW_CELLS])
        jobs = [(driver, arc, slots) for driver in drivers for arc, slots in stage.product_plan(driver)
                if not driver.two_stage(arc.related_pin)]
        counts = {}
        found = {}
        for kind in ("fixed", "settling"):
            counts[kind] = {driver.setting.cell: spice.RunCount(f"driver tables, {kind} window", corner_name)
                            for driver in drivers}

            def job(driver, arc, slots, kind=kind):
                slews = [driver.slews[arc.related_pin][slot] for slot in slots]
                ramps = [driver.ramps[arc.related_pin][slot] for slot in slots]
                windows = stage.windows_for(driver, arc, slots) if kind == "settling" else None
                return simulate_tables(driver.setting, arc, slews, ramps, counts[kind][driver.setting.cell],
                                       windows_s=windows)

            found[kind] = spice.run_all([lambda entry=entry: job(*entry) for entry in jobs])

    print(f"{'cell':<30} {'window':<10} {'processes':>10} {'runs':>6} {'core-s':>8}")
    for driver in drivers:
        for kind in ("fixed", "settling"):
            count = counts[kind][driver.setting.cell]
            print(f"{driver.setting.cell:<30} {kind:<10} {count.processes:>10} {count.runs:>6} "
                  f"{count.core_seconds:>8.1f}")
    worst = (0.0, "")
    for (driver, arc, slots), old, new in zip(jobs, found["fixed"], found["settling"]):
        for slot, before, after in zip(slots, old, new):
            share = table_difference(before, after)
            if share > worst[0]:
                worst = (share, f"{driver.setting.cell} {arc.label} at kit slew {slot + 1}")
    totals = {kind: sum(count.core_seconds for count in counts[kind].values()) for kind in counts}
    print(f"{corner_name}: {totals['fixed']:.1f} core-s in the fixed window, {totals['settling']:.1f} from the "
          f"cell's settling ({totals['settling'] / totals['fixed']:.0%}); largest table difference "
          f"{100 * worst[0]:.3f}% of its peak{' (' + worst[1] + ')' if worst[1] else ''}, aim {WINDOW_AIM_PCT}%")
    return 0 if worst[0] * 100 <= WINDOW_AIM_PCT else 1


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stage", choices=("wire", "solver", "driver", "char", "limits", "point", "window", "all"),
                        default="all")
    parser.add_argument("--sample", action="store_true", help="the driver, char and limits stages of the CI sample")
    arguments = parser.parse_args()
    if arguments.stage == "point":
        return point_stage()
    if arguments.stage == "window":
        return window_stage(arguments.corner)
    if arguments.stage in ("wire", "all") and wire_stage(arguments.corner):
        return 1
    if arguments.stage in ("solver", "all") and solver_stage():
        return 1

    runs: dict[str, int] = {}
    solver_runs: dict[str, int] = {}
    status = 0

    # one fresh build folder for these stages, so that no table comes from an earlier cache
    with tempfile.TemporaryDirectory(prefix="parload-bench-") as scratch:
        build = Path(scratch) / "build"
        build.mkdir()
        if arguments.stage in ("driver", "all"):
            status = driver_stage(arguments.sample, runs, build)

        # a cell left out by the cellwire gate still lets the char stage run; a driver stage without a summary does not
        if arguments.stage == "char" or (arguments.stage == "all" and "driver" in runs):
            status = max(status, char_stage(arguments.sample, runs, build))
        if arguments.stage == "limits" or (arguments.stage == "all" and "char" in runs):
            status = max(status, limits_stage(arguments.sample, runs, solver_runs, build))

    if arguments.sample and arguments.stage == "all":
        status = max(status, cap_check(runs, solver_runs))
    return status


if __name__ == "__main__":
    sys.exit(main())
