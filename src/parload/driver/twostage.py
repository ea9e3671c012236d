import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from parload import spice
from parload.driver.runs import (CAP_BAND, DECKS, HOLD_S, RELTOL, START_S, SWEEP_S, DriverError, Setting, _run,
                                 band_capacitance, cache_key, cache_path, instance, key_lock, max_step, number,
                                 side_nodes)
from parload.driver.table import OutputStage, StageCaps, TableError

STAGE_TEMPLATE = DECKS / "stage.sp"
STAGE_CAPS_TEMPLATE = DECKS / "stage_caps.sp"

# the output stage's table: 37 by 37 points from a tenth of the supply below ground to a tenth above it
STAGE_POINTS = 37
PAST_RAIL = 0.1


def stage_grid(vdd: float) -> list[float]:
    low, high = -PAST_RAIL * vdd, (1.0 + PAST_RAIL) * vdd
    return [low + (high - low) * index / (STAGE_POINTS - 1) for index in range(STAGE_POINTS)]


def read_sweep(path: Path, column: str, expected: list[float], what: str) -> np.ndarray:
    """One dc sweep written by wrdata: the swept values must be the expected ones."""
    if not path.is_file():
        raise DriverError(f"{what}: no output file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise DriverError(f"{what}: output file {path} is empty")
    header = lines[0].split()
    if column not in header:
        raise DriverError(f"{what}: output header of {path} lacks {column}")
    rows = []
    for number_, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise DriverError(f"{what}: {path} line {number_} does not parse: {line.strip()!r}") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise DriverError(f"{what}: {path} line {number_} is not {len(header)} finite values")
        rows.append(row)
    table = np.array(rows)
    if table.shape[0] != len(expected) or not np.allclose(table[:, 0], expected, rtol=0, atol=1e-9):
        raise DriverError(f"{what}: {path} sweeps {table.shape[0]} points, not the {len(expected)} of the grid")
    return table[:, header.index(column)]


def stage_levels(setting: Setting, levels: dict[str, int], stage_ports: tuple[str, ...]) -> dict[str, int]:
    """Inputs that gate the output stage keep their levels; the rest, which reach it only through the held node,
    are tied low."""
    return {pin: (levels[pin] if pin in stage_ports else 0) for pin in setting.inputs}


def simulate_stage(held: Setting, node: str, levels: dict[str, int], count: spice.RunCount | None = None
                   ) -> OutputStage:
    """The output stage's DC current into the output against the held internal node and the held output, one
    ngspice process of one dc sweep of the output per internal voltage."""
    grid = stage_grid(held.vdd)
    parameters = {"node": node, "levels": sorted(levels.items()), "grid": [number(v) for v in grid],
                  "reltol": RELTOL}
    key = cache_key(held, "stage", STAGE_TEMPLATE, parameters)
    path = cache_path(held, "stage", key, ".npz")
    with key_lock(path):
        label = f"{held.cell} output stage {held.corner}"
        if path.is_file():
            with np.load(path) as stored:
                return OutputStage(label, held.vdd, stored["gate"], stored["out"], stored["current"])

        sides = side_nodes(held, levels, ())
        copy = instance(held, "stage", {**sides, node: "gate", held.output: "out"})
        step = (grid[-1] - grid[0]) / (STAGE_POINTS - 1)
        runs = []
        for index, volts in enumerate(grid):
            runs += [f"alter vgate {number(volts)}", f"dc vout {number(grid[0])} {number(grid[-1] + 0.5 * step)} "
                     f"{number(step)}", f"wrdata gate{index}.data i(vout)"]
        folder = Path(held.build) / "driver" / "runs" / held.corner / held.cell / f"stage-{key}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "stage.sp"
        deck.write_text(STAGE_TEMPLATE.read_text().format(
            cell=held.cell, output=held.output, node=node, corner=held.corner, header=Path(held.header).resolve(),
            netlist=Path(held.netlist).resolve(), vdd=number(held.vdd), copy=copy, reltol=f"{RELTOL:g}",
            runs="\n".join(runs)))
        item = "output stage"
        run = _run(held, deck, item)
        if count is not None:
            count.add(processes=1, runs=len(grid), core_seconds=run.core_seconds)
        current = np.array([read_sweep(folder / f"gate{index}.data", "i(vout)", grid, held.what(item))
                            for index in range(len(grid))])
        try:
            stage = OutputStage(label, held.vdd, grid, grid, current)
            stage.inverting()
        except TableError as error:
            raise DriverError(f"{held.what(item)}: {error} (deck {deck})") from None
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_name(path.name + ".part.npz")
        np.savez(temporary, gate=stage.gate_volts, out=stage.out_volts, current=stage.current_a)
        temporary.replace(path)
        return stage


def simulate_stage_caps(held: Setting, node: str, level_sets: list[dict[str, int]],
                        count: spice.RunCount | None = None) -> tuple[StageCaps, dict]:
    """The capacitances at the internal node and the output, each input level set with the held node at either
    rail: the output swept with the internal node held (output total, and the Miller part on the held node), and
    the internal node swept with the output held (internal total). Constant capacitors, the mean of every
    reading; the readings are returned beside them."""
    vdd = held.vdd
    parameters = {"node": node, "levels": [sorted(levels.items()) for levels in level_sets], "reltol": RELTOL,
                  "sweep": SWEEP_S, "hold": HOLD_S, "band": CAP_BAND, "miller": "both ways"}
    key = cache_key(held, "stagecaps", STAGE_CAPS_TEMPLATE, parameters)
    path = cache_path(held, "stagecaps", key, ".json")
    with key_lock(path):
        if path.is_file():
            stored = json.loads(path.read_text())
            return StageCaps(**stored["caps"]), stored["readings"]

        up = START_S + HOLD_S
        down = up + 2 * SWEEP_S
        sweep = f"pwl(0 0 {number(up)} 0 {number(up + SWEEP_S)} {number(vdd)} {number(down)} 0)"
        copies = []
        cases = []
        for set_index, levels in enumerate(level_sets):
            sides = side_nodes(held, levels, ())
            for swept in ("out", "node"):
                for rail in (0, 1):
                    name = f"{swept}{set_index}{rail}"
                    swept_node, held_node = f"s{name}", f"h{name}"
                    nodes = {held.output: swept_node, node: held_node} if swept == "out" else \
                        {held.output: held_node, node: swept_node}
                    copies.append(instance(held, name, {**sides, **nodes}))
                    copies.append(f"vs{name} {swept_node} 0 {sweep}")
                    copies.append(f"vh{name} {held_node} 0 {number(rail * vdd)}")
                    cases.append((name, swept))
        stop = down + START_S
        step = max_step(SWEEP_S)
        sources = [f"v{kind}{name}" for name, _ in cases for kind in ("s", "h")]
        folder = Path(held.build) / "driver" / "runs" / held.corner / held.cell / f"stagecaps-{key}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "stage_caps.sp"
        deck.write_text(STAGE_CAPS_TEMPLATE.read_text().format(
            cell=held.cell, node=node, output=held.output, corner=held.corner, header=Path(held.header).resolve(),
            netlist=Path(held.netlist).resolve(), vdd=number(vdd), copies="\n".join(copies), reltol=f"{RELTOL:g}",
            step_s=number(step), stop_s=number(stop), max_step_s=number(step), data="caps.data",
            vectors=" ".join(f"i({source})" for source in sources)))
        item = "output stage capacitances"
        run = _run(held, deck, item)
        if count is not None:
            count.add(processes=1, transients=1, runs=len(cases), core_seconds=run.core_seconds)
        try:
            wave = spice.read_data(folder / "caps.data", [], sources)
        except spice.SpiceError as error:
            raise DriverError(f"{held.what(item)}: {error} (deck {deck})") from None

        # the Miller capacitor is read on the held internal node while the output moves, as the output's own
        # edge moves it; read the other way, with the internal node swept, the output devices pass through their
        # linear region and the coupling reads larger, which is kept as a reading only
        readings = {"output_total_f": [], "internal_total_f": [], "miller_f": [], "miller_internal_swept_f": []}
        for name, swept in cases:
            own = band_capacitance(wave.time_s, wave.current(f"vs{name}"), up, vdd, -1.0)
            coupled = band_capacitance(wave.time_s, wave.current(f"vh{name}"), up, vdd, 1.0)
            if swept == "out":
                readings["output_total_f"].append(own)
                readings["miller_f"].append(coupled)
            else:
                readings["internal_total_f"].append(own)
                readings["miller_internal_swept_f"].append(coupled)
        means = {name: float(np.mean(values)) for name, values in readings.items()}
        caps = StageCaps(internal_f=means["internal_total_f"] - means["miller_f"], miller_f=means["miller_f"],
                         output_f=means["output_total_f"] - means["miller_f"],
                         reverse_miller_f=means["miller_internal_swept_f"])
        for name, value in vars(caps).items():
            if not (value is not None and math.isfinite(value) and value > 0):
                raise DriverError(f"{held.what(item)}: {name} is {value:.4g} F (deck {deck})")
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_name(path.name + ".part")
        temporary.write_text(json.dumps({"caps": vars(caps), "readings": readings}, indent=1))
        temporary.replace(path)
        return caps, readings
