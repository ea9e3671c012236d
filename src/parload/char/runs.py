import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from parload import spice, units
from parload.char.tables import CharError
from parload.config import ROOT
from parload.driver.runs import Arc, Setting, cache_key, instance, number, side_nodes
from parload.measure import MeasureError, crossing_s

TEMPLATE = ROOT / "decks" / "char" / "table.sp"

RELTOL = 1e-4
START_S = 20e-12

# every run stops once the related pin has reached its final rail and the output has passed nine
# tenths of its swing; the stop time only bounds a run whose output never gets there
STOP_SHARE = 0.9
RAIL_SHARE = 0.01
STOP_S = 200e-9
CALIBRATION_STEP_S = 10e-12

# maximum step of a point: its expected 20-80% time over STEP_DIVISOR, where the expected time
# combines the calibrated resistance into the load, a share of the input ramp and a floor
STEP_DIVISOR = 30
RAMP_SHARE = 0.05
FLOOR_S = 5e-12
LN4 = math.log(4.0)

# a point with fewer accepted time points inside its 20-80% transition is run again with the
# step halved, at most MAX_REFINEMENTS times
MIN_SAMPLES = 12
MAX_REFINEMENTS = 2

CALIBRATION = re.compile(r"^parload calibration (\S+)\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Point:
    """One entry of a table: the input transition in library units, its full-swing ramp, the load."""
    slew_s: float
    ramp_s: float
    load_f: float

    def label(self) -> str:
        return f"slew {self.slew_s * 1e12:.6g} ps, load {self.load_f * 1e15:.6g} fF"


@dataclass(frozen=True)
class Measured:
    delay_s: float
    transition_s: float
    samples: int


def thresholds(edge: str, vdd: float) -> tuple[float, float]:
    return (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)


def done_expression(arc: Arc, vdd: float, output: str = "out", related: str = "related") -> str:
    """1 once the related pin is within RAIL_SHARE of its final rail and the output has passed STOP_SHARE of its
    swing, else 0, so that a delay below zero still sees the input's 50% crossing."""
    if arc.output_edge == "rise":
        passed = f"u(v({output}) - {number(STOP_SHARE * vdd)})"
    else:
        passed = f"u({number((1.0 - STOP_SHARE) * vdd)} - v({output}))"
    if arc.input_edge == "rise":
        arrived = f"u(v({related}) - {number((1.0 - RAIL_SHARE) * vdd)})"
    else:
        arrived = f"u({number(RAIL_SHARE * vdd)} - v({related}))"
    return f"{passed} * {arrived}"


def calibration_point(points: list[Point]) -> Point:
    """The smallest slew into the largest load, where the output edge is that of the load's RC."""
    slew = min(point.slew_s for point in points)
    load = max(point.load_f for point in points)
    ramp = next(point.ramp_s for point in points if point.slew_s == slew)
    return Point(slew, ramp, load)


def table_deck(setting: Setting, arc: Arc, points: list[Point], calibration: Point, divisor: float,
               folder: Path) -> tuple[Path, list[str]]:
    vdd = setting.vdd
    v_from, v_to = arc.related_levels(vdd)
    sides = side_nodes(setting, dict(arc.state.levels), (arc.related_pin, arc.pin))
    nodes = {**sides, arc.related_pin: "related", arc.pin: "out"}
    low, high = thresholds(arc.output_edge, vdd)
    cross = arc.output_edge

    calibration_lines = [
        f"alterparam ramp={number(calibration.ramp_s)}", f"alterparam cload={number(calibration.load_f)}", "reset",
        "delete all", "stop when v(done) > 0.5",
        f"tran {number(CALIBRATION_STEP_S)} {number(STOP_S)} 0 {number(CALIBRATION_STEP_S)}",
        f"meas tran calfirst when v(out)={number(low)} {cross}=1",
        f"meas tran calsecond when v(out)={number(high)} {cross}=1",
        f"let calres = (calsecond - calfirst) / ({number(LN4)} * {number(calibration.load_f)})",
        'set calres = "$&calres"',
        "echo parload calibration $calres",
    ]

    runs = []
    files = []
    for index, point in enumerate(points):
        data = f"point{index}.data"
        files.append(data)
        expected = (f"sqrt(({number(LN4)} * $calres * {number(point.load_f)})^2 + "
                    f"({number(RAMP_SHARE * point.ramp_s)})^2 + ({number(FLOOR_S)})^2)")
        runs += [f"alterparam ramp={number(point.ramp_s)}", f"alterparam cload={number(point.load_f)}", "reset",
                 f"let step = {expected} / {number(divisor)}", "delete all", "stop when v(done) > 0.5",
                 f"tran $&step {number(STOP_S)} 0 $&step", f"wrdata {data} v(related) v(out)"]

    text = TEMPLATE.read_text().format(
        cell=setting.cell, arc=arc.label, corner=setting.corner, header=Path(setting.header).resolve(),
        netlist=Path(setting.netlist).resolve(), v_from=number(v_from), v_to=number(v_to),
        first_ramp_s=number(calibration.ramp_s), first_load_f=number(calibration.load_f), vdd=number(vdd),
        start_s=number(START_S), instance=instance(setting, "dut", nodes), done=done_expression(arc, vdd),
        reltol=f"{RELTOL:g}", calibration="\n".join(calibration_lines), runs="\n".join(runs))
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("point*.data"):
        stale.unlink()
    deck = folder / "table.sp"
    deck.write_text(text)
    return deck, files


def measure(time_s: np.ndarray, related: np.ndarray, out: np.ndarray, arc: Arc, vdd: float,
            derate: float) -> Measured:
    """50% delay from the related pin to the output, and the output's 20-80% time in library units. The
    output is searched from the start of the ramp on, so that a delay below zero is measured too."""
    half = 0.5 * vdd
    first, second = thresholds(arc.output_edge, vdd)
    start = crossing_s(time_s, related, half, arc.input_edge)
    middle = crossing_s(time_s, out, half, arc.output_edge, after_s=START_S)
    begin = crossing_s(time_s, out, first, arc.output_edge, after_s=START_S)
    end = crossing_s(time_s, out, second, arc.output_edge, after_s=begin)
    samples = int(np.count_nonzero((time_s > begin) & (time_s < end)))
    return Measured(middle - start, units.library_transition(end - begin, derate), samples)


def _cache(setting: Setting, key: str) -> Path:
    return Path(setting.build) / "char" / setting.corner / setting.cell / f"table-{key}.json"


def _what(setting: Setting, arc: Arc, point: Point | None = None) -> str:
    where = f" at {point.label()}" if point else ""
    return f"{setting.cell} {arc.label}{where}, corner {setting.corner}"


def run_points(setting: Setting, arc: Arc, points: list[Point], calibration: Point, divisor: float,
                derate: float, key: str, attempt: int, count: spice.RunCount | None) -> list[Measured]:
    folder = Path(setting.build) / "char" / "runs" / setting.corner / setting.cell / f"table-{key}-{attempt}"
    deck, files = table_deck(setting, arc, points, calibration, divisor, folder)
    try:
        run = spice.run_ngspice(deck, _what(setting, arc))
    except spice.SpiceError as error:
        # the first point without its data file is the one the run failed at
        written = [(folder / data).is_file() for data in files]
        if not any(written):
            where = f"the calibration point ({calibration.label()}) or the first point ({points[0].label()})"
        else:
            failed = next((point for point, done in zip(points, written) if not done), None)
            where = f"point {failed.label()}" if failed else "after the last point"
        raise CharError(f"{_what(setting, arc)}: the table run failed at {where}: {error}") from None
    if count is not None:
        count.add(processes=1, transients=len(points) + 1, runs=len(points) + 1, core_seconds=run.core_seconds)
    found = CALIBRATION.findall(run.log)
    try:
        resistance = float(found[0]) if len(found) == 1 else math.nan
    except ValueError:
        resistance = math.nan
    if not (math.isfinite(resistance) and resistance > 0):
        raise CharError(f"{_what(setting, arc, calibration)}: the calibration gave no positive resistance "
                        f"({found!r}) (log {run.log_path})")

    measured = []
    for point, data in zip(points, files):
        try:
            wave = spice.read_data(folder / data, ["related", "out"], [])
        except spice.SpiceError as error:
            raise CharError(f"{_what(setting, arc, point)}: {error} (deck {deck})") from None
        try:
            measured.append(measure(wave.time_s, wave.voltage("related"), wave.voltage("out"), arc, setting.vdd,
                                    derate))
        except MeasureError as error:
            raise CharError(f"{_what(setting, arc, point)}: {error}; the run ends at {wave.time_s[-1]:.6g} s with "
                            f"the output at {wave.voltage('out')[-1]:.4g} V (deck {deck})") from None
    return measured


def method() -> dict:
    """Every setting of the table runs that can move a measured value."""
    return {"reltol": RELTOL, "start": START_S, "stop": [STOP_SHARE, RAIL_SHARE, STOP_S],
            "step": [STEP_DIVISOR, RAMP_SHARE, FLOOR_S, CALIBRATION_STEP_S], "samples": MIN_SAMPLES,
            "refinements": MAX_REFINEMENTS}


def simulate_table(setting: Setting, arc: Arc, points: list[Point], derate: float,
                   count: spice.RunCount | None = None) -> list[Measured]:
    """Every point of one arc, state and edge in one ngspice process; thin points are run again finer."""
    if not points:
        raise CharError(f"{_what(setting, arc)}: no point to simulate")
    calibration = calibration_point(points)
    parameters = {"arc": arc.label, "points": [(number(p.slew_s), number(p.ramp_s), number(p.load_f)) for p in points],
                  "derate": derate, "method": method()}
    key = cache_key(setting, "char-table", TEMPLATE, parameters)
    path = _cache(setting, key)
    if path.is_file():
        stored = json.loads(path.read_text())
        return [Measured(*entry) for entry in stored["measured"]]

    measured = run_points(setting, arc, points, calibration, STEP_DIVISOR, derate, key, 0, count)
    divisor = STEP_DIVISOR
    for attempt in range(1, MAX_REFINEMENTS + 1):
        thin = [index for index, entry in enumerate(measured) if entry.samples < MIN_SAMPLES]
        if not thin:
            break
        divisor *= 2
        again = run_points(setting, arc, [points[index] for index in thin], calibration, divisor, derate, key,
                            attempt, count)
        for index, entry in zip(thin, again):
            measured[index] = entry
    thin = [points[index].label() for index, entry in enumerate(measured) if entry.samples < MIN_SAMPLES]
    if thin:
        raise CharError(f"{_what(setting, arc)}: fewer than {MIN_SAMPLES} time points inside the output "
                        f"transition after {MAX_REFINEMENTS} halvings of the step at {'; '.join(thin)}")

    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(json.dumps({"arc": arc.label, "measured": [list(vars(entry).values()) for entry in measured]}))
    temporary.replace(path)
    return measured
