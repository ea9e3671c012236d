import json
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from parload import kitlib, netlists, spice
from parload.config import load_cell_config, split_cell
from parload.driver.stage import (CellDriver, arcs, budget, load_index, pick_loads, pick_slots, prepare,
                                  product_plan, run_product)

# the cells of the sign-off bench cellwire, at every corner
BENCH_CELLS = ("sky130_fd_sc_hdll__xor2_1", "sky130_fd_sc_hdll__nand2_8", "sky130_fd_sc_hd__nand2_8",
               "sky130_fd_sc_hdll__mux2_8")


@dataclass
class DriverResult:
    drivers: dict[str, list[CellDriver]]
    counts: dict[str, spice.RunCount]
    summary: dict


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


def pick_budget(cell: str, corner: str, build: Path) -> tuple[int, int]:
    """Processes and runs of one cell's side-state picks, one process a kit slew that the picks take."""
    library, _ = split_cell(cell)
    kit_cell = kitlib.read(library, corner, build=build).cell(cell)
    slots = set()
    runs = 0
    for pin in [name for name, entry in kit_cell.pins.items() if entry.direction == "output"]:
        for arc in arcs(kit_cell, pin):
            taken = pick_slots(len(kit_cell.index_1(arc.pin, arc.related_pin)))
            slots.update(taken)
            runs += len(taken) * len(pick_loads(len(load_index(kit_cell, arc.pin, arc.related_pin))))
    return len(slots), runs


def extend_budget(count: spice.RunCount, parts: list[tuple[int, int]]) -> None:
    processes, runs = count.budget or (0, 0)
    count.set_budget(processes + sum(part[0] for part in parts), runs + sum(part[1] for part in parts))


def run(build: Path, sample: bool) -> DriverResult:
    """The picks of every cell and corner, and in the full build the tables of the product plan."""
    config = load_cell_config()
    build = Path(build)
    if sample:
        cells = list(BENCH_CELLS)
        netlist_paths = netlists.extract(cells, netlists.SAMPLE_CONFIG, build)
        plan = {name: cells for name in config.corners}
    else:
        cells = config.full_names(config.driver_cells)
        netlist_paths = netlists.extract(config.full_names(), netlists.FULL_CONFIG, build)
        plan = {name: cells for name in config.corners}

    read_kit(build, sorted({(cell.split("__")[0], name) for name, names in plan.items() for cell in names}))
    result = DriverResult({}, {}, {"sample": sample, "corners": {}})
    for name, names in plan.items():
        corner = config.corner(name)
        count = spice.RunCount("driver", name)
        extend_budget(count, [pick_budget(cell, name, build) for cell in names])
        models = header(build, corner)
        drivers = spice.run_all([lambda cell=cell: prepare(cell, netlist_paths[cell], models, corner, build, count)
                                 for cell in names])
        if sample:
            entry = {"cells": names}
        else:
            planned = budget(drivers, {driver.setting.cell: product_plan(driver) for driver in drivers})
            extend_budget(count, [(planned["processes"], planned["runs"])])
            entry = run_product(drivers, count)
        result.drivers[name] = drivers
        result.counts[name] = count
        result.summary["corners"][name] = entry
    return result


def write_summary(build: Path, result: DriverResult) -> Path:
    for name, count in result.counts.items():
        print(count.line(), flush=True)
        result.summary["corners"][name]["count"] = count.as_dict()
    path = Path(build) / "driver" / "summary.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result.summary, indent=1, default=str))
    return path
