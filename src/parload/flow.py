import sys
from pathlib import Path

from parload import spice
from parload.benches import cellwire
from parload.char import build as char_build
from parload.config import ROOT
from parload.driver import build as driver_build
from parload.driver import stage as driver_models
from parload.pending import read_pending
from parload.wire import build as wire_build

PENDING = ROOT / "signoff" / "pending"
STAGES = ("wire", "driver", "char", "limits", "all")


def run(build: Path, sample: bool, stage: str, layers: list[str] | None, fit_only: bool) -> int:
    """The stages in order; the status is 1 when a cellwire miss and signoff/pending disagree."""
    if stage not in STAGES:
        raise ValueError(f"stage {stage!r} is not one of {', '.join(STAGES)}")
    build = Path(build)
    status = 0
    if stage in ("wire", "all"):
        wire_build.run(build, layers, fit_only=fit_only)
    if stage in ("driver", "all"):
        status = driver_stage(build, sample, PENDING)
    if stage in ("char", "limits", "all"):
        char = char_build.run(build, sample)
        if stage != "char":
            from parload.char import study
            from parload.limits import build as limits_build
            limits = limits_build.run(build, sample, char)
            if limits.extensions_changed:
                # the full build adds a load point where a slew-limited load lies past the kit's index,
                # and runs the char and limits stages once more on the grid that holds it
                study.write_extensions(limits.extensions)
                char = char_build.run(build, sample)
                limits = limits_build.run(build, sample, char)
                if limits.extensions_changed:
                    raise RuntimeError(f"the load points of {study.EXTENSION_FILE.name} still do not hold every "
                                       f"slew-limited load after one more char and limits run")
            if limits.extensions_stale and not sample:
                # the points stand, so nothing runs again, but the file records this run's slew-limited loads
                study.write_extensions(limits.extensions)
            char_build.write_libraries(build, char, limits.max_capacitance_f, limits.incomplete)
    return status


def driver_stage(build: Path, sample: bool, pending: Path = PENDING) -> int:
    result = driver_build.run(build, sample)
    summary = result.summary
    if sample:
        prepare_cases(result)
    else:
        comparisons = compare_cells(build, result)
        summary["cellwire"] = comparisons
        summary["left_out"] = cellwire.misses(comparisons)
        summary["miller"] = single_stage_miller(result)
        summary["coupling"] = [entry for driver in result.drivers.get("tt", [])
                               for entry in driver_models.stage_coupling(driver)]
    driver_build.write_summary(build, result)

    # report
    if summary.get("cellwire"):
        table = cellwire.report_table(summary["cellwire"])
        print("cellwire, solver with driver tables against ngspice of the extracted cell:")
        print(table)
        (build / "driver" / "cellwire.md").write_text(table + "\n")
    if summary.get("cellwire"):
        suspects = cellwire.suspects_table(summary["cellwire"])
        if suspects:
            print("cellwire of two-stage cells, the named suspects each against ngspice of the cell:")
            print(suspects)
            (build / "driver" / "cellwire_suspects.md").write_text(suspects + "\n")
    for entry in summary.get("miller", []):
        print(f"miller: {entry['cell']} {entry['corner']}, {entry['node']} to the output "
              f"{entry['miller_f'] * 1e15:.3f} fF with the node held (readings "
              f"{', '.join(f'{value * 1e15:.2f}' for value in entry['readings_f'])} fF; with the node swept "
              f"{', '.join(f'{value * 1e15:.2f}' for value in entry['node_swept_f'])} fF)")
    for entry in summary.get("coupling", []):
        others = sorted(entry["others_f"].items(), key=lambda item: -item[1])
        print(f"coupling: {entry['cell']} {entry['net']} to the other signal nets "
              f"{sum(entry['others_f'].values()) * 1e15:.4f} fF of {entry['total_f'] * 1e15:.4f} fF in the extraction"
              f" ({', '.join(f'{net} {value * 1e15:.4f}' for net, value in others[:4])})")
    for miss in summary.get("left_out", []):
        print(f"left out: {miss['cell']} at {miss['corner']}, cellwire worst {miss['worst_pct']:.2f}% "
              f"({miss['worst']['case']} {miss['worst']['line']} {miss['worst']['figure']}) over "
              f"{cellwire.BOUND_PCT:g}%", file=sys.stderr)

    # status
    keys = {row.key for row in read_pending(pending)}
    problems = cellwire.unlisted(summary, keys)
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


def prepare_cases(result: driver_build.DriverResult) -> None:
    """The tables and capacitances of the bench's cases, which the sign-off bench then reads from the cache."""
    for name, drivers in result.drivers.items():
        count = result.counts[name]
        chosen = {driver.setting.cell: cellwire.cases(driver) for driver in drivers}
        driver_build.extend_budget(count, [cellwire.prepare_budget(driver, chosen[driver.setting.cell])
                                           for driver in drivers])
        spice.run_all([lambda driver=driver, case=case: cellwire.prepare_case(driver, case, count)
                       for driver in drivers for case in chosen[driver.setting.cell]])


def single_stage_miller(result: driver_build.DriverResult) -> list[dict]:
    found = []
    for name, drivers in result.drivers.items():
        count = result.counts[name]
        for entries in spice.run_all([lambda driver=driver: driver_models.single_stage_miller(driver, count)
                                      for driver in drivers]):
            found += entries
    return found


def compare_cells(build: Path, result: driver_build.DriverResult) -> list[dict]:
    found = []
    for name, drivers in result.drivers.items():
        count = result.counts[name]
        driver_build.extend_budget(count, [cellwire.compare_budget(driver, suspects=True) for driver in drivers])
        folder = Path(build) / "driver" / "cellwire" / name
        found += spice.run_all([lambda driver=driver: cellwire.compare_cell(driver, build,
                                                                            folder / driver.setting.cell, count,
                                                                            suspects=True)
                                for driver in drivers])
    return found
