import math
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from parload import spice
from parload.config import ROOT
from parload.driver.runs import Arc, instance, number, side_nodes
from parload.driver.table import EDGES, DriverSource, DriverTable
from parload.measure import MeasureError, Waveform, current_figures
from parload.solver import read_deck, simulate

DECKS = ROOT / "decks" / "limits"
TOGGLE_TEMPLATE = DECKS / "toggle.sp"
REFERENCE_TEMPLATE = DECKS / "toggle_reference.sp"

START_S = 50e-12
FIRST_PERIODS = 4
STEPS_PER_EDGE = 50.0
MIN_STEP_S = 0.5e-12
REFERENCE_RELTOL = 1e-4


class EmError(RuntimeError):
    pass


@dataclass(frozen=True)
class Toggle:
    """One settled period of a toggling output into a lumped load."""
    load_f: float
    rate_mt_s: float
    periods: int
    average_a: float
    rms_a: float
    peak_a: float
    low_v: float
    high_v: float
    variation_v: float
    full_swing: bool

    def as_dict(self) -> dict:
        return asdict(self)


@dataclass
class ToggleCase:
    """The pin's EM driver: both edges' tables of one related pin and state, and the cell's output capacitance."""
    cell: str
    corner: str
    vdd: float
    related_pin: str
    state: object
    tables: dict[str, DriverTable]
    cout_f: float
    rail_share: float
    repeat: float
    max_periods: int

    def __post_init__(self):
        missing = [edge for edge in EDGES if edge not in self.tables]
        if missing:
            raise EmError(f"{self.cell} {self.corner}: the EM driver of {self.related_pin} has no table of the "
                          f"{' and '.join(missing)} edge")
        self.ramp_s()

    @property
    def first_edge(self) -> str:
        # the related pin rises first
        return "rise" if self.state.sense == "positive_unate" else "fall"

    @property
    def label(self) -> str:
        return f"{self.related_pin} ({self.state.label()})"

    def ramp_s(self) -> float:
        ramps = {round(table.ramp_s, 18) for table in self.tables.values()}
        if len(ramps) != 1:
            raise EmError(f"{self.cell} {self.corner}: the EM tables of {self.label} have ramps {sorted(ramps)}")
        return self.tables[EDGES[0]].ramp_s


def half_period_s(rate_mt_s: float) -> float:
    """A rate counts transitions, so a period of 2 / f holds one rising and one falling edge."""
    if not (math.isfinite(rate_mt_s) and rate_mt_s > 0):
        raise EmError(f"rate {rate_mt_s!r} MT/s is not a positive number")
    return 1.0 / (rate_mt_s * 1e6)


def edge_starts(rate_mt_s: float, periods: int) -> list[float]:
    half = half_period_s(rate_mt_s)
    return [START_S + index * half for index in range(2 * periods)]


def source(case: ToggleCase, rate_mt_s: float, periods: int) -> DriverSource:
    order = (case.first_edge, "fall" if case.first_edge == "rise" else "rise")
    return DriverSource("drv", [(start, case.tables[order[index % 2]])
                                for index, start in enumerate(edge_starts(rate_mt_s, periods))])


def settle_s(case: ToggleCase) -> float:
    return max(table.settle_s() for table in case.tables.values())


def unsettled(case: ToggleCase, rate_mt_s: float) -> str | None:
    """Why the driver source would refuse the rate, or None where each table settles before the next edge."""
    half = half_period_s(rate_mt_s)
    late = [edge for edge in EDGES if case.tables[edge].settle_s() > half]
    if not late:
        return None
    return (f"{case.cell} {case.label} at {case.corner}: the {' and '.join(late)} table settles "
            f"{max(case.tables[edge].settle_s() for edge in late) * 1e12:.0f} ps after its edge, past the "
            f"{half * 1e12:.0f} ps between edges at {rate_mt_s:g} MT/s")


def input_pwl(vdd: float, ramp_s: float, rate_mt_s: float, periods: int) -> list[tuple[float, float]]:
    points = [(0.0, 0.0)]
    level = 0.0
    for start in edge_starts(rate_mt_s, periods):
        points.append((start, level))
        level = vdd - level
        points.append((start + ramp_s, level))
    return points


def pwl_text(points) -> str:
    return " ".join(f"{number(time_s)} {number(value)}" for time_s, value in points)


def steps(case: ToggleCase, load_f: float, rate_mt_s: float, flat: float = 1.0) -> tuple[float, float]:
    """First step: the ramp or the edge's time constant, whichever is shorter, over STEPS_PER_EDGE. Largest
    step: the half period over STEPS_PER_EDGE, because the step control keeps the edges fine and a long
    flat stretch at a low rate must not cost an edge's resolution."""
    half = half_period_s(rate_mt_s)
    vdd = case.vdd
    resistance = max(abs(0.5 * vdd / table.settled(0.5 * vdd)) for table in case.tables.values())
    tau = resistance * (load_f + case.cout_f)
    ramp = case.ramp_s()
    step = max(MIN_STEP_S, min(ramp, tau, half) / STEPS_PER_EDGE)
    return step, max(step, flat * half / STEPS_PER_EDGE)


def period_figures(wave: Waveform, node: str, sense: str, start_s: float, stop_s: float, vdd: float,
                   rail_share: float) -> dict:
    # the last sample may fall a rounding error short of the stop time
    end = float(wave.time_s[-1])
    if stop_s > end and stop_s - end <= 1e-9 * stop_s:
        stop_s = end
    try:
        current = current_figures(wave.time_s, wave.current(sense), start_s, stop_s)
    except MeasureError as error:
        raise EmError(str(error)) from None
    inside = (wave.time_s >= start_s) & (wave.time_s <= stop_s)
    volts = wave.voltage(node)[inside]
    if len(volts) < 3:
        raise EmError(f"a period from {start_s:.6g} to {stop_s:.6g} s holds {len(volts)} samples")
    low, high = float(np.min(volts)), float(np.max(volts))
    return {"average_a": current.average_a, "rms_a": current.rms_a, "peak_a": current.peak_a,
            "low_v": low, "high_v": high, "variation_v": float(np.sum(np.abs(np.diff(volts)))),
            "full_swing": low <= rail_share * vdd and high >= (1.0 - rail_share) * vdd}


def repeats(last: dict, before: dict, vdd: float, share: float) -> bool:
    """A period repeats the one before when its average and RMS currents move by less than the share and its
    extremes by less than the share of the supply. The peak is left out because it falls between time
    points that differ from period to period in ngspice."""
    for name in ("average_a", "rms_a"):
        if abs(last[name] - before[name]) > share * abs(before[name]):
            return False
    return all(abs(last[name] - before[name]) <= share * vdd for name in ("low_v", "high_v"))


@dataclass
class SolverCount:
    runs: int = 0
    core_seconds: float = 0.0


def solver_toggle(case: ToggleCase, load_f: float, rate_mt_s: float, folder: Path,
                  count: SolverCount | None = None) -> Toggle:
    """The solver with the EM tables toggling at the rate; the periods double from FIRST_PERIODS until the last
    period repeats the one before it."""
    if not (math.isfinite(load_f) and load_f > 0):
        raise EmError(f"{case.cell} {case.corner}: load {load_f!r} F is not positive")
    half = half_period_s(rate_mt_s)
    step, max_step = steps(case, load_f, rate_mt_s)
    folder.mkdir(parents=True, exist_ok=True)
    periods = FIRST_PERIODS
    while True:
        stop = START_S + 2 * periods * half
        deck = folder / "toggle.sp"
        deck.write_text(TOGGLE_TEMPLATE.read_text().format(
            cell=case.cell, arc=case.label, rate_mt_s=f"{rate_mt_s:g}", corner=case.corner,
            pwl=pwl_text(input_pwl(case.vdd, case.ramp_s(), rate_mt_s, periods)), cout_f=number(case.cout_f),
            load_f=number(load_f), step_s=number(step), stop_s=number(stop), max_step_s=number(max_step)))
        started = time.process_time()
        result = simulate(read_deck(deck), mode="adaptive", nonlinear=source(case, rate_mt_s, periods),
                          save=["drv", "load"])
        if count is not None:
            count.runs += 1
            count.core_seconds += time.process_time() - started
        wave = result.waveform
        last = period_figures(wave, "load", "vsense", stop - 2 * half, stop, case.vdd, case.rail_share)
        before = period_figures(wave, "load", "vsense", stop - 4 * half, stop - 2 * half, case.vdd,
                                case.rail_share)
        if repeats(last, before, case.vdd, case.repeat):
            return Toggle(load_f, rate_mt_s, periods, **last)
        if 2 * periods > case.max_periods:
            raise EmError(f"{case.cell} {case.label} at {case.corner}, {rate_mt_s:g} MT/s into "
                          f"{load_f * 1e15:.4g} fF: no period repeats the one before within {case.repeat:.1%} "
                          f"in {periods} periods")
        periods *= 2


def reference_toggle(case: ToggleCase, setting, load_f: float, rate_mt_s: float, periods: int, folder: Path,
                     count: spice.RunCount | None = None) -> dict:
    """ngspice of the full cell toggling at the rate for the given periods, read over its last period."""
    half = half_period_s(rate_mt_s)
    step, max_step = steps(case, load_f, rate_mt_s)
    stop = START_S + 2 * periods * half
    sides = side_nodes(setting, dict(case.state.levels), (case.related_pin,))
    card = instance(setting, "dut", {**sides, case.related_pin: "related", setting.output: "drv"})
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "toggle_reference.sp"
    deck.write_text(REFERENCE_TEMPLATE.read_text().format(
        cell=case.cell, arc=case.label, rate_mt_s=f"{rate_mt_s:g}", corner=case.corner,
        header=Path(setting.header).resolve(), netlist=Path(setting.netlist).resolve(), vdd=number(case.vdd),
        pwl=pwl_text(input_pwl(case.vdd, case.ramp_s(), rate_mt_s, periods)), cell_card=card,
        load_f=number(load_f), reltol=f"{REFERENCE_RELTOL:g}", step_s=number(step), stop_s=number(stop),
        max_step_s=number(max_step)))
    try:
        run = spice.run_deck(deck, folder / "ngspice", ["related", "drv", "load"], ["vsense"])
    except spice.SpiceError as error:
        raise EmError(f"{case.cell} {case.label} at {case.corner}: {error}") from None
    if count is not None:
        count.add(processes=1, transients=1, runs=2 * periods, core_seconds=run.core_seconds)
    last = period_figures(run.waveform, "load", "vsense", stop - 2 * half, stop, case.vdd, case.rail_share)
    before = period_figures(run.waveform, "load", "vsense", stop - 4 * half, stop - 2 * half, case.vdd,
                            case.rail_share)
    last["repeats"] = repeats(last, before, case.vdd, case.repeat)
    return last


def hand_average_a(load_f: float, rate_mt_s: float, variation_v: float) -> float:
    """Mean magnitude of C dV/dt over a period: C f times half the output's total variation in the period."""
    return load_f * rate_mt_s * 1e6 * variation_v / 2.0
