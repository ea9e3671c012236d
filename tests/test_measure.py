import math
from dataclasses import dataclass

import numpy as np
import pytest

from parload.measure import (CurrentFigures, MeasureError, Waveform, crossing_s, current_figures, delay_s,
                             line_current, resistor_currents, slew_s, window_s)

VDD = 1.8
NS = 1e-9


@dataclass(frozen=True)
class Resistor:
    name: str
    nodes: tuple[str, str]
    value: float
    kind: str = "r"


def pulse(times, levels, node="out", **more) -> Waveform:
    voltages = {node: np.array(levels, dtype=float)}
    voltages.update({name: np.array(values, dtype=float) for name, values in more.items()})
    return Waveform(time_s=np.array(times, dtype=float), voltages=voltages, currents={})


# crossings

def test_ramp_crossing():
    time_s = [0.0, 1 * NS]
    assert crossing_s(time_s, [0.0, VDD], 0.9, "rise") == pytest.approx(0.5 * NS, rel=1e-12, abs=0)
    assert crossing_s(time_s, [0.0, VDD], 0.3, "rise") == pytest.approx(NS / 6, rel=1e-12, abs=0)


def test_crossing_in_last_interval():
    assert crossing_s([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 0.0, VDD], 0.9, "rise") == pytest.approx(2.5)


def test_rise_and_fall_told_apart():
    time_s = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, VDD, VDD, 0.0]
    assert crossing_s(time_s, values, 0.9, "rise") == pytest.approx(1.5)
    assert crossing_s(time_s, values, 0.9, "fall") == pytest.approx(3.5)


def test_swapped_edge_fails():
    with pytest.raises(MeasureError, match="fall crossing of 0.9 V"):
        crossing_s([0.0, 1.0], [0.0, VDD], 0.9, "fall")
    with pytest.raises(MeasureError, match="rise crossing of 0.9 V"):
        crossing_s([0.0, 1.0], [VDD, 0.0], 0.9, "rise")


def test_crossing_after():
    time_s = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, VDD, 0.0, VDD, 0.0]
    assert crossing_s(time_s, values, 0.9, "rise", after_s=0.6) == pytest.approx(2.5)
    assert crossing_s(time_s, values, 0.9, "rise", after_s=0.5) == pytest.approx(0.5)


def test_touch_gives_rise_and_fall():
    time_s = [0.0, 1.0, 2.0]
    values = [0.0, 0.9, 0.0]
    assert crossing_s(time_s, values, 0.9, "rise") == pytest.approx(1.0)
    assert crossing_s(time_s, values, 0.9, "fall") == pytest.approx(1.0)


def test_no_crossing_names_level_and_edge():
    with pytest.raises(MeasureError, match=r"rise crossing of 1\.5 V"):
        crossing_s([0.0, 1.0], [0.0, 1.4], 1.5, "rise")


def test_bad_edge():
    with pytest.raises(ValueError, match="edge"):
        crossing_s([0.0, 1.0], [0.0, VDD], 0.9, "up")


# delay and slew

def test_delay_rise_and_fall():
    waveform = pulse(
        [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0],
        [0.0, 0.0, 0.0, VDD, VDD, VDD, 0.0, 0.0, 0.0],
        near=[0.0, VDD, VDD, VDD, 0.0, 0.0, 0.0, 0.0, 0.0])
    assert delay_s(waveform, "near", "out", "rise", VDD) == pytest.approx(2.5 - 0.5)
    assert delay_s(waveform, "near", "out", "fall", VDD) == pytest.approx(5.5 - 3.5)


def test_delay_looks_after_input():
    # an output edge before the input edge is not the one delayed
    waveform = pulse([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0],
                     [0.0, VDD, 0.0, 0.0, 0.0, VDD, VDD],
                     near=[0.0, 0.0, 0.0, VDD, VDD, VDD, VDD])
    assert delay_s(waveform, "near", "out", "rise", VDD) == pytest.approx(4.5 - 2.5)


def test_delay_missing_node():
    waveform = pulse([0.0, 1.0], [0.0, VDD])
    with pytest.raises(MeasureError, match="node far"):
        delay_s(waveform, "out", "far", "rise", VDD)


def test_slew_raw_20_80():
    waveform = pulse([0.0, 1.0, 2.0, 3.0, 5.0, 6.0], [0.0, 0.0, VDD, VDD, 0.0, 0.0])
    assert slew_s(waveform, "out", "rise", VDD) == pytest.approx(0.6)
    assert slew_s(waveform, "out", "fall", VDD) == pytest.approx(1.2)


def test_slew_no_edge():
    waveform = pulse([0.0, 1.0], [0.0, VDD])
    with pytest.raises(MeasureError, match="fall crossing of 1.44 V"):
        slew_s(waveform, "out", "fall", VDD)


# window

def test_window_one_rise_one_fall():
    waveform = pulse([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, VDD, VDD, 0.0, 0.0])
    assert window_s(waveform, "out", VDD) == (0.0, 4.0)


def test_window_two_rising_edges():
    waveform = pulse([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, VDD, 0.0, VDD, VDD])
    with pytest.raises(MeasureError, match="2 rising and 1 falling"):
        window_s(waveform, "out", VDD)


def test_window_rise_only():
    waveform = pulse([0.0, 1.0, 2.0], [0.0, VDD, VDD])
    with pytest.raises(MeasureError, match="1 rising and 0 falling"):
        window_s(waveform, "out", VDD)


def test_window_ends_must_be_settled():
    # 1% of 1.8 V is 18 mV: just inside and just past at the end, and at the start
    assert window_s(pulse([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, VDD, VDD, 0.0, 0.0179]), "out", VDD) == (0.0, 4.0)
    with pytest.raises(MeasureError, match="window's end"):
        window_s(pulse([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, VDD, VDD, 0.0, 0.0181]), "out", VDD)
    with pytest.raises(MeasureError, match="window's start"):
        window_s(pulse([0.0, 1.0, 2.0, 3.0, 4.0], [VDD - 0.0181, 0.0, 0.0, VDD, VDD]), "out", VDD)


# current figures

def test_triangle_pulse():
    figures = current_figures([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.0, 2.0, 0.0, 0.0], 0.0, 4.0)
    assert figures.average_a == pytest.approx(0.5, rel=1e-12)
    assert figures.rms_a == pytest.approx(math.sqrt(2.0 / 3.0), rel=1e-12)
    assert figures.peak_a == 2.0


def test_triangle_window_between_samples():
    figures = current_figures([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.0, 2.0, 0.0, 0.0], 1.5, 2.5)
    assert figures.average_a == pytest.approx(1.5, rel=1e-12)
    assert figures.rms_a == pytest.approx(math.sqrt(7.0 / 3.0), rel=1e-12)
    assert figures.peak_a == 2.0


def test_peak_at_window_end():
    figures = current_figures([0.0, 1.0, 2.0], [0.0, 4.0, 0.0], 0.0, 0.5)
    assert figures.peak_a == pytest.approx(2.0)


def test_sine_closed_form():
    time_s = np.linspace(0.0, 2.0 * math.pi, 20001)
    figures = current_figures(time_s, np.sin(time_s), 0.0, 2.0 * math.pi)
    assert figures.average_a == pytest.approx(2.0 / math.pi, rel=1e-6)
    assert figures.rms_a == pytest.approx(1.0 / math.sqrt(2.0), rel=1e-6)
    assert figures.peak_a == pytest.approx(1.0, rel=1e-6)


def test_sign_change_inside_interval():
    # zero at 0.25: areas 0.125 and 1.125; a trapezoid of |i| would give 2
    figures = current_figures([0.0, 1.0], [1.0, -3.0], 0.0, 1.0)
    assert figures.average_a == pytest.approx(1.25, rel=1e-12)
    assert figures.rms_a == pytest.approx(math.sqrt(7.0 / 3.0), rel=1e-12)
    assert figures.peak_a == 3.0


@pytest.mark.parametrize("values", [[0.0, 2.0, -3.0, 0.0], [0.0, 3.0, -2.0, 0.0], [0.0, -3.0, 2.0, 0.0]])
def test_unequal_peaks(values):
    assert current_figures([0.0, 1.0, 2.0, 3.0], values, 0.0, 3.0).peak_a == 3.0


@pytest.mark.parametrize("start_s, stop_s", [(-0.1, 2.0), (0.0, 3.1), (2.0, 1.0), (1.0, 1.0), (math.nan, 2.0)])
def test_window_outside_samples(start_s, stop_s):
    with pytest.raises(MeasureError, match="not inside the samples"):
        current_figures([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], start_s, stop_s)


def test_window_just_inside_samples():
    figures = current_figures([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0, 1.0], 0.0, 3.0)
    assert figures == CurrentFigures(1.0, 1.0, 1.0)


@pytest.mark.parametrize("values", [[0.0, math.nan, 1.0], [0.0, 1.0, math.inf]])
def test_nan_sample(values):
    with pytest.raises(MeasureError, match="not a finite number"):
        current_figures([0.0, 1.0, 2.0], values, 0.0, 1.0)


def test_nan_time():
    with pytest.raises(MeasureError, match="not a finite number"):
        current_figures([0.0, math.nan, 2.0], [0.0, 1.0, 1.0], 0.0, 1.0)


def test_too_few_samples():
    with pytest.raises(MeasureError, match="at least two"):
        current_figures([0.0], [1.0], 0.0, 0.0)


def test_times_not_rising():
    with pytest.raises(MeasureError, match="strictly rising"):
        current_figures([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 1.0, 0.0], 0.0, 2.0)


def test_nan_in_voltage():
    with pytest.raises(MeasureError, match="not a finite number"):
        crossing_s([0.0, 1.0, 2.0], [0.0, math.nan, VDD], 0.9, "rise")


# resistors and sources

def test_resistor_currents():
    waveform = pulse([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], b=[0.0, 0.5, 0.0])
    figures = resistor_currents(
        waveform, [Resistor("x.r1", ("out", "b"), 100.0), Resistor("x.r2", ("0", "b"), 50.0)], 0.0, 2.0)
    assert figures["x.r1"].peak_a == pytest.approx(0.005)
    assert figures["x.r1"].average_a == pytest.approx(0.0025)
    assert figures["x.r2"].peak_a == pytest.approx(0.01)
    assert figures["x.r2"].rms_a == pytest.approx(0.01 / math.sqrt(3.0))


def test_resistor_missing_node():
    waveform = pulse([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasureError, match="node xline.n5"):
        resistor_currents(waveform, [Resistor("r1", ("out", "xline.n5"), 100.0)], 0.0, 1.0)


@pytest.mark.parametrize("value", [0.0, -10.0, math.nan])
def test_resistor_bad_value(value):
    waveform = pulse([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasureError, match="resistor r1"):
        resistor_currents(waveform, [Resistor("r1", ("out", "0"), value)], 0.0, 1.0)


def test_resistor_given_twice():
    waveform = pulse([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasureError, match="given twice"):
        resistor_currents(waveform, [Resistor("r1", ("out", "0"), 1.0)] * 2, 0.0, 1.0)


def test_line_current():
    waveform = Waveform(time_s=np.array([0.0, 1.0, 2.0]), voltages={},
                        currents={"vsense": np.array([0.0, 2.0, -3.0])})
    figures = line_current(waveform, "vsense", 0.0, 2.0)
    assert figures.peak_a == 3.0
    assert figures.average_a == pytest.approx((1.0 + 0.4 * 2.0 / 2 + 0.6 * 3.0 / 2) / 2.0)
    with pytest.raises(MeasureError, match="source vdrive"):
        line_current(waveform, "vdrive", 0.0, 2.0)


def test_waveform_times_not_rising():
    with pytest.raises(MeasureError, match="strictly rising"):
        Waveform(time_s=np.array([0.0, 2.0, 1.0]), voltages={}, currents={})


def test_waveform_length_mismatch():
    with pytest.raises(MeasureError, match="node out"):
        Waveform(time_s=np.array([0.0, 1.0]), voltages={"out": np.array([0.0])}, currents={})


def test_ground_is_zero():
    waveform = pulse([0.0, 1.0], [0.0, 1.0])
    assert list(waveform.voltage("0")) == [0.0, 0.0]
