import math
from dataclasses import dataclass

import numpy as np

EDGES = ("rise", "fall")

# both ends of a current window lie this close to a rail, so that every edge in it has
# moved its whole charge
SETTLED = 0.01


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Waveform:
    time_s: np.ndarray
    voltages: dict[str, np.ndarray]
    currents: dict[str, np.ndarray]

    def __post_init__(self):
        time_s = np.asarray(self.time_s, dtype=float)
        if time_s.ndim != 1:
            raise MeasureError(f"waveform times have shape {time_s.shape}, not one row")
        if not np.all(np.diff(time_s) > 0):
            raise MeasureError("waveform times are not strictly rising")
        for kind, traces in (("node", self.voltages), ("source", self.currents)):
            for name, values in traces.items():
                if np.shape(values) != time_s.shape:
                    raise MeasureError(f"{kind} {name} has {np.shape(values)} samples for {time_s.shape} time points")

    def voltage(self, node: str) -> np.ndarray:
        if node == "0":
            return np.zeros(len(self.time_s))
        try:
            return np.asarray(self.voltages[node], dtype=float)
        except KeyError:
            raise MeasureError(f"node {node} is not in the waveform") from None

    def current(self, source: str) -> np.ndarray:
        try:
            return np.asarray(self.currents[source], dtype=float)
        except KeyError:
            raise MeasureError(f"source {source} is not in the waveform") from None


@dataclass(frozen=True)
class CurrentFigures:
    average_a: float
    rms_a: float
    peak_a: float


def _samples(time_s, values) -> tuple[np.ndarray, np.ndarray]:
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.ndim != 1 or time_s.shape != values.shape:
        raise MeasureError(f"{values.shape} samples for {time_s.shape} time points")
    if len(time_s) < 2:
        raise MeasureError(f"{len(time_s)} samples, at least two are needed")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values))):
        raise MeasureError("a sample is not a finite number")
    if not np.all(np.diff(time_s) > 0):
        raise MeasureError("sample times are not strictly rising")
    return time_s, values


def _check_edge(edge: str) -> None:
    if edge not in EDGES:
        raise ValueError(f"edge {edge!r} is neither 'rise' nor 'fall'")


def _check_vdd(vdd: float) -> None:
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd!r} is not a positive voltage")


def crossings_s(time_s, values, level: float, edge: str) -> np.ndarray:
    _check_edge(edge)
    if not math.isfinite(level):
        raise ValueError(f"level {level!r} is not a finite voltage")
    time_s, values = _samples(time_s, values)

    # a sample exactly on the level counts as above it, so a touch gives a rise and a fall at one time
    above = values >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = values[index], values[index + 1]
    return time_s[index] + (level - start) / (stop - start) * (time_s[index + 1] - time_s[index])


def crossing_s(time_s, values, level: float, edge: str, after_s: float = 0.0) -> float:
    if not math.isfinite(after_s):
        raise ValueError(f"after_s {after_s!r} is not a finite time")
    found = crossings_s(time_s, values, level, edge)
    found = found[found >= after_s]
    if len(found) == 0:
        raise MeasureError(f"no {edge} crossing of {level:.6g} V at or after {after_s:.6g} s")
    return float(found[0])


def delay_s(waveform: Waveform, input_node: str, output_node: str, edge: str, vdd: float) -> float:
    _check_vdd(vdd)
    level = 0.5 * vdd
    start = crossing_s(waveform.time_s, waveform.voltage(input_node), level, edge)
    stop = crossing_s(waveform.time_s, waveform.voltage(output_node), level, edge, after_s=start)
    return stop - start


def slew_s(waveform: Waveform, node: str, edge: str, vdd: float) -> float:
    _check_edge(edge)
    _check_vdd(vdd)
    values = waveform.voltage(node)
    first, second = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    start = crossing_s(waveform.time_s, values, first, edge)
    stop = crossing_s(waveform.time_s, values, second, edge, after_s=start)
    return stop - start


def window_s(waveform: Waveform, node: str, vdd: float) -> tuple[float, float]:
    _check_vdd(vdd)
    values = waveform.voltage(node)
    rises = len(crossings_s(waveform.time_s, values, 0.5 * vdd, "rise"))
    falls = len(crossings_s(waveform.time_s, values, 0.5 * vdd, "fall"))
    if rises != 1 or falls != 1:
        raise MeasureError(
            f"window of node {node} holds {rises} rising and {falls} falling 50% crossings, not one of each")
    for end, value in (("start", values[0]), ("end", values[-1])):
        if min(abs(value), abs(value - vdd)) > SETTLED * vdd:
            raise MeasureError(f"node {node} is at {value:.4g} V at the window's {end}, not within "
                               f"{SETTLED:.0%} of a rail, so an edge is still moving charge")
    return float(waveform.time_s[0]), float(waveform.time_s[-1])


def current_figures(time_s, current_a, start_s: float, stop_s: float) -> CurrentFigures:
    time_s, current_a = _samples(time_s, current_a)
    if not (math.isfinite(start_s) and math.isfinite(stop_s) and time_s[0] <= start_s < stop_s <= time_s[-1]):
        raise MeasureError(
            f"window {start_s!r} to {stop_s!r} s is not inside the samples ({time_s[0]:.6g} to {time_s[-1]:.6g} s)")

    # samples inside the window plus the interpolated ends
    inside = (time_s > start_s) & (time_s < stop_s)
    times = np.concatenate(([start_s], time_s[inside], [stop_s]))
    values = np.concatenate(([np.interp(start_s, time_s, current_a)], current_a[inside],
                             [np.interp(stop_s, time_s, current_a)]))

    # exact integrals of a straight line per interval
    step = np.diff(times)
    first, second = values[:-1], values[1:]
    square = step * (first * first + first * second + second * second) / 3.0
    magnitude = np.abs(first) + np.abs(second)
    same_sign = first * second >= 0
    safe = np.where(magnitude > 0, magnitude, 1.0)
    absolute = np.where(same_sign, step * magnitude / 2.0, step * (first * first + second * second) / (2.0 * safe))

    span = stop_s - start_s
    return CurrentFigures(
        average_a=float(np.sum(absolute) / span),
        rms_a=float(math.sqrt(np.sum(square) / span)),
        peak_a=float(np.max(np.abs(values))),
    )


def resistor_currents(waveform: Waveform, resistors, start_s: float, stop_s: float) -> dict[str, CurrentFigures]:
    figures = {}
    for resistor in resistors:
        if resistor.name in figures:
            raise MeasureError(f"resistor {resistor.name} is given twice")
        if not (math.isfinite(resistor.value) and resistor.value > 0):
            raise MeasureError(f"resistor {resistor.name} has value {resistor.value!r} ohm")
        positive, negative = resistor.nodes
        current_a = (waveform.voltage(positive) - waveform.voltage(negative)) / resistor.value
        figures[resistor.name] = current_figures(waveform.time_s, current_a, start_s, stop_s)
    return figures


def line_current(waveform: Waveform, source: str, start_s: float, stop_s: float) -> CurrentFigures:
    return current_figures(waveform.time_s, waveform.current(source), start_s, stop_s)
