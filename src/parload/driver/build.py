import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from parload import cellwire, kitlib, netlists, spice
from parload.config import load_cell_config
from parload.driver.stage import prepare, run_product

# the cells of the sign-off bench cellwire, at every corner
BENCH_CELLS = ("sky130_fd_sc_hdll__xor2_1", "sky130_fd_sc_hdll__nand2_8", "sky130_fd_sc_hd__nand2_8")


def header(build: Path, corner) -> Path:
    path = Path(build) / "driver" / f"header_{corner.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice.model_header(corner))
    return path


def read_kit(build: Path, pairs: list[tuple[str, str]]) -> None:
    """Parse the kit Liberty files once, in processes, before the driver threads read them from the cache."""
    with ProcessPoolExecutor(max_workers=min(spice.workers(), len(pairs))) as pool:
        for future in [pool.submit(kitlib.read, library, corner, None, build) for library, corner in pairs]:
            future.result()


def report_table(results: list[dict]) -> str:
    lines = ["| cell | corner | case | line | delay rise | delay fall | slew rise | slew fall | rms | peak |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for entry in result["results"]:
            errors = entry["error_pct"]
            lines.append(f"| {result['cell']} | {result['corner']} | {entry['case']} | {entry['line']} | "
                         + " | ".join(f"{errors[name]:+.2f}%" if name in errors else "-" for name in cellwire.FIGURES)
                         + " |")
    return "\n".join(lines)


def left_out_key(cell: str, corner: str) -> str:
    return f"plan:0.2:left_out:{cell}/{corner}"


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


def misses(results: list[dict], bound_pct: float = cellwire.BOUND_PCT) -> list[dict]:
    """Cells and corners whose worst cellwire error exceeds the bound; their tables must not be used."""
    return [{"cell": result["cell"], "corner": result["corner"], "worst_pct": result["worst_pct"],
             "worst": result["worst"]} for result in results if not result["worst_pct"] <= bound_pct]


def run(build: Path, sample: bool) -> dict:
    config = load_cell_config()
    build = Path(build)
    if sample:
        cells = list(BENCH_CELLS)
        netlist_paths = netlists.extract(cells, netlists.SAMPLE_CONFIG, build)
        plan = {name: cells for name in config.corners}
    else:
        cells = config.full_names(config.driver_cells)
        netlist_paths = netlists.extract(config.full_names(), netlists.FULL_CONFIG, build)
        plan = {name: (cells if name == "tt" else list(BENCH_CELLS)) for name in config.corners}

    read_kit(build, sorted({(cell.split("__")[0], name) for name, names in plan.items() for cell in names}))
    summary = {"sample": sample, "corners": {}}
    comparisons = []
    for name, names in plan.items():
        corner = config.corner(name)
        count = spice.RunCount("driver", name)
        models = header(build, corner)
        drivers = spice.run_all([lambda cell=cell: prepare(cell, netlist_paths[cell], models, corner, build, count)
                                 for cell in names])
        if sample:
            # the bench reads the tables of its two cases and nothing more
            spice.run_all([lambda driver=driver, case=case: cellwire.prepare_case(driver, case, count)
                           for driver in drivers for case in cellwire.cases(driver)])
            entry = {"cells": names}
        else:
            entry = run_product(drivers, count)
            found = spice.run_all([lambda driver=driver: cellwire.compare_cell(
                driver, build, build / "driver" / "cellwire" / name / driver.setting.cell, count)
                for driver in drivers])
            comparisons += found
        print(count.line(), flush=True)
        entry["count"] = count.as_dict()
        summary["corners"][name] = entry

    if comparisons:
        table = report_table(comparisons)
        print("cellwire, solver with driver tables against ngspice of the extracted cell:")
        print(table)
        summary["cellwire"] = comparisons
        summary["left_out"] = misses(comparisons)
        (build / "driver" / "cellwire.md").write_text(table + "\n")
    (build / "driver").mkdir(parents=True, exist_ok=True)
    (build / "driver" / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    for miss in summary.get("left_out", []):
        print(f"left out: {miss['cell']} at {miss['corner']}, cellwire worst {miss['worst_pct']:.2f}% "
              f"({miss['worst']['case']} {miss['worst']['line']} {miss['worst']['figure']}) over "
              f"{cellwire.BOUND_PCT:g}%", file=sys.stderr)
    return summary
