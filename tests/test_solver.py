import math

import numpy as np
import pytest

from parload.measure import current_figures, resistor_currents
from parload.solver import SolverError, read_deck, simulate

MODES = ("fixed", "adaptive")


def deck(tmp_path, text, name="deck.sp"):
    path = tmp_path / name
    path.write_text(text)
    return read_deck(path)


# one segment: a ramp of rise_s into R and C, back down after high_s
R_OHM, C_F, VDD = 1000.0, 100e-15, 1.8
TAU = R_OHM * C_F
RISE, START, HIGH, STOP = 20e-12, 50e-12, 1000e-12, 2200e-12


def one_segment(tmp_path):
    corners = [(0, 0), (START, 0), (START + RISE, VDD), (START + RISE + HIGH, VDD), (START + 2 * RISE + HIGH, 0)]
    pwl = " ".join(f"{t:.6e} {v}" for t, v in corners)
    return deck(tmp_path, f"* one segment\nvsrc src 0 pwl({pwl})\nr1 src far {R_OHM}\nc1 far 0 {C_F}\n"
                          f".tran 1p {STOP:.6e}\n.end\n")


def closed_form_v(t):
    # response of one RC to a ramp of slope VDD/RISE that starts at START and stops at START + RISE
    def ramp(s):
        s = np.maximum(s, 0.0)
        return VDD / RISE * (s - TAU * (1.0 - np.exp(-s / TAU)))
    up = ramp(t - START) - ramp(t - START - RISE)
    down = ramp(t - START - RISE - HIGH) - ramp(t - START - 2 * RISE - HIGH)
    return up - down


def closed_form_currents():
    ramp_current = C_F * VDD / RISE
    peak = ramp_current * (1.0 - math.exp(-RISE / TAU))
    during = ramp_current ** 2 * (RISE - 2 * TAU * (1 - math.exp(-RISE / TAU))
                                  + TAU / 2 * (1 - math.exp(-2 * RISE / TAU)))
    after = peak ** 2 * TAU / 2 * (1 - math.exp(-2 * HIGH / TAU))
    charge = C_F * VDD
    return {"average": 2 * charge / STOP, "rms": math.sqrt(2 * (during + after) / STOP), "peak": peak}


@pytest.mark.parametrize("mode", MODES)
def test_one_segment_against_closed_form(tmp_path, mode):
    circuit = one_segment(tmp_path)
    result = simulate(circuit, mode=mode)
    wave = result.waveform
    far = wave.voltage("far")
    exact = closed_form_v(wave.time_s)
    assert np.max(np.abs(far - exact)) < 0.01 * VDD

    figures = resistor_currents(wave, [circuit.element("r1")], 0.0, STOP)["r1"]
    expected = closed_form_currents()
    assert figures.average_a == pytest.approx(expected["average"], rel=0.01)
    assert figures.rms_a == pytest.approx(expected["rms"], rel=0.01)
    assert figures.peak_a == pytest.approx(expected["peak"], rel=0.01)


def test_steps_land_on_every_corner(tmp_path):
    circuit = one_segment(tmp_path)
    result = simulate(circuit, mode="adaptive")
    corners = [t for t, _ in circuit.element("vsrc").pwl if t > 0] + [circuit.tran.stop_s]
    assert len(corners) == 5
    for corner in corners:
        assert corner in result.waveform.time_s


def test_fixed_step_factors_once_per_step_size(tmp_path):
    # the sizes are set by the restart after each corner, so a run three times as long factors
    # exactly as often
    short = simulate(one_segment(tmp_path), mode="fixed", step_s=1e-12)
    long = simulate(one_segment(tmp_path), mode="fixed", step_s=1e-12, stop_s=3 * STOP)
    assert long.steps > 2.5 * short.steps
    assert long.factorizations == short.factorizations <= 12


def test_source_senses(tmp_path):
    circuit = deck(tmp_path, "* senses\ni1 0 a 1m\nr1 a 0 1k\nv1 b 0 1\nr2 b 0 100\n.tran 1p 10p\n.end\n")
    wave = simulate(circuit).waveform
    assert wave.voltage("a")[-1] == pytest.approx(1.0)
    # a source that delivers current reads negative, as in spice
    assert wave.current("v1")[-1] == pytest.approx(-0.01)


class Diode:
    """A diode from the node to ground, i = is (exp(v / vt) - 1) out of the node."""

    def __init__(self, node, saturation_a, thermal_v):
        self.node = node
        self.saturation_a = saturation_a
        self.thermal_v = thermal_v

    def current(self, time_s, volts):
        exponential = self.saturation_a * math.exp(volts / self.thermal_v)
        return -(exponential - self.saturation_a), -exponential / self.thermal_v


DIODE_IS, DIODE_VT, V0 = 1e-10, 0.05, 1.0


def diode_closed_form(t):
    # c dv/dt = -is (exp(v / vt) - 1), so exp(-v / vt) = 1 - (1 - exp(-v0 / vt)) exp(-is t / (c vt))
    rate = DIODE_IS / (C_F * DIODE_VT)
    return -DIODE_VT * np.log(1.0 - (1.0 - math.exp(-V0 / DIODE_VT)) * np.exp(-rate * t))


@pytest.mark.parametrize("mode", MODES)
def test_bordered_diode_against_closed_form(tmp_path, mode):
    circuit = deck(tmp_path, f"* diode\nc1 a 0 {C_F}\n.tran 0.1p 2n\n.end\n")
    result = simulate(circuit, mode=mode, nonlinear=Diode("a", DIODE_IS, DIODE_VT), initial_v={"a": V0})
    wave = result.waveform
    exact = diode_closed_form(wave.time_s)
    assert np.max(np.abs(wave.voltage("a") - exact) / exact) < 0.01
    assert exact[-1] < 0.6
    assert result.newton_iterations > result.steps


def test_newton_limit_fails(tmp_path):
    circuit = deck(tmp_path, f"* diode\nc1 a 0 {C_F}\n.tran 1p 1n\n.end\n")
    with pytest.raises(SolverError, match="did not settle in 1 iterations"):
        simulate(circuit, nonlinear=Diode("a", DIODE_IS, DIODE_VT), initial_v={"a": V0}, max_newton=1)


def test_step_limit_fails(tmp_path):
    with pytest.raises(SolverError, match="step limit of 100 was reached"):
        simulate(one_segment(tmp_path), mode="fixed", max_steps=100)
    with pytest.raises(SolverError, match="step limit of 100 was reached"):
        simulate(one_segment(tmp_path), mode="adaptive", max_steps=100)


def test_bad_requests_fail(tmp_path):
    circuit = one_segment(tmp_path)
    with pytest.raises(SolverError, match="neither fixed nor adaptive"):
        simulate(circuit, mode="gear")
    with pytest.raises(SolverError, match="'b' is not in the deck"):
        simulate(circuit, nonlinear=Diode("b", DIODE_IS, DIODE_VT))
    with pytest.raises(SolverError, match="no node nowhere to save"):
        simulate(circuit, save=["nowhere"])
    with pytest.raises(SolverError, match="must be positive"):
        simulate(circuit, step_s=-1e-12)


def test_floating_capacitor_node_has_an_operating_point(tmp_path):
    circuit = deck(tmp_path, "* coupled\nv1 a 0 pwl(0 0 10p 1)\nr1 a b 1k\nc1 b c 10f\nc2 c 0 10f\n.tran 1p 100p\n.end\n")
    wave = simulate(circuit).waveform
    # the divider of two equal capacitors carries half of b's step
    assert wave.voltage("c")[-1] == pytest.approx(0.5 * wave.voltage("b")[-1], rel=1e-3)


class Kink:
    """A tabulated-like discharge current whose slope jumps twentyfold at 0.5 V."""

    def __init__(self, node, low_s, high_s, knee_v):
        self.node, self.low_s, self.high_s, self.knee_v = node, low_s, high_s, knee_v

    def current(self, time_s, volts):
        if volts < self.knee_v:
            return -self.low_s * volts, -self.low_s
        return -(self.low_s * self.knee_v + self.high_s * (volts - self.knee_v)), -self.high_s


@pytest.mark.parametrize("mode", MODES)
def test_bordered_kink_against_closed_form(tmp_path, mode):
    low, high, knee = 1e-4, 2e-3, 0.5
    circuit = deck(tmp_path, f"* kink\nc1 a 0 {C_F}\n.tran 0.1p 5n\n.end\n")
    wave = simulate(circuit, mode=mode, nonlinear=Kink("a", low, high, knee), initial_v={"a": V0}).waveform

    # above the knee v - knee + a decays with c / high, below it v decays with c / low
    offset = low * knee / high
    knee_s = C_F / high * math.log((V0 - knee + offset) / offset)
    t = wave.time_s
    exact = np.where(t < knee_s, knee - offset + (V0 - knee + offset) * np.exp(-high * t / C_F),
                     knee * np.exp(-low * (t - knee_s) / C_F))
    assert np.max(np.abs(wave.voltage("a") - exact)) < 0.01 * V0


class Step:
    """A current into the node that steps from a dc value to another over a short ramp."""

    def __init__(self, node, before_a, after_a, start_s, ramp_s):
        self.node, self.before_a, self.after_a = node, before_a, after_a
        self.corners_s = (start_s, start_s + ramp_s)

    def current(self, time_s, volts):
        return float(np.interp(time_s, self.corners_s, (self.before_a, self.after_a))), 0.0


def test_nonlinear_source_at_the_operating_point_and_its_corners(tmp_path):
    circuit = deck(tmp_path, "* step\nr1 a 0 1k\nc1 a 0 100f\n.tran 1p 1n\n.end\n")
    source = Step("a", 1e-3, 0.0, 100.3e-12, 0.5e-12)
    result = simulate(circuit, mode="adaptive", nonlinear=source, max_step_s=50e-12)
    wave = result.waveform
    assert wave.voltage("a")[0] == pytest.approx(1.0, rel=1e-6)
    for corner in source.corners_s:
        assert corner in wave.time_s
    assert wave.voltage("a")[-1] == pytest.approx(math.exp(-(1e-9 - 100.55e-12) / 100e-12), abs=1e-3)


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("offset_s", [1e-20, -1e-20])
def test_corners_a_rounding_apart_land_once(tmp_path, mode, offset_s):
    # a pwl corner read from the deck and a source corner computed in python differ in the last bits
    circuit = deck(tmp_path, "* near corners\nv1 src 0 pwl(0 0 100p 0 120p 1)\nr1 src a 1k\nc1 a 0 100f\n"
                             ".tran 1p 1n\n.end\n")
    corner = circuit.element("v1").pwl[1][0]
    source = Step("a", 0.0, -1e-4, corner + offset_s, 30e-12)
    assert source.corners_s[0] != corner
    wave = simulate(circuit, mode=mode, nonlinear=source, max_step_s=50e-12).waveform
    near = np.abs(wave.time_s - corner) <= 2 * abs(offset_s)
    assert np.count_nonzero(near) == 1
    assert source.corners_s[1] in wave.time_s


# two coupled nodes: a made-up two-stage driver of linear conductances

class LinearStages:
    """a: a source of EMF_V behind G_FIRST; b: a transconductance from a, behind an output conductance."""
    nodes = ("a", "b")

    def currents(self, time_s, volts):
        first = G_FIRST * (EMF_V - volts[0])
        second = GM * volts[0] - G_OUT * volts[1]
        return np.array([first, second]), np.array([[-G_FIRST, 0.0], [GM, -G_OUT]])


G_FIRST, EMF_V, GM, G_OUT = 1e-4, 1.2, 2e-4, 5e-5
R_A, R_B = 20e3, 10e3


def test_coupled_newton_against_hand(tmp_path):
    circuit = deck(tmp_path, f"* two stages\nra a 0 {R_A}\nrb b 0 {R_B}\nca a 0 10f\ncb b 0 10f\ncm a b 2f\n"
                              f".tran 1p 100p\n.end\n")
    wave = simulate(circuit, nonlinear=LinearStages()).waveform
    # by hand: at a, g1 (E - va) = va / ra; at b, gm va - gout vb = vb / rb
    va = G_FIRST * EMF_V / (G_FIRST + 1 / R_A)
    vb = GM * va / (G_OUT + 1 / R_B)
    assert va == pytest.approx(0.8)
    # the operating point's gmin of 1e-12 S at every node moves both by parts in 1e8
    assert wave.voltage("a")[0] == pytest.approx(va, rel=1e-7)
    assert wave.voltage("b")[0] == pytest.approx(vb, rel=1e-7)
    assert wave.voltage("b")[-1] == pytest.approx(vb, rel=1e-6)


def test_coupled_newton_limit_fails(tmp_path):
    circuit = deck(tmp_path, f"* two stages\nra a 0 {R_A}\nrb b 0 {R_B}\n.tran 1p 10p\n.end\n")
    with pytest.raises(SolverError, match=r"newton at nodes a, b did not settle in 1 iterations"):
        simulate(circuit, nonlinear=LinearStages(), max_newton=1)


def test_coupled_nodes_missing_fail(tmp_path):
    circuit = deck(tmp_path, f"* one node\nra a 0 {R_A}\n.tran 1p 10p\n.end\n")
    with pytest.raises(SolverError, match="nodes a, b are not distinct nodes of the deck"):
        simulate(circuit, nonlinear=LinearStages())


# the operating point of a two-stage driver

# the resting row of hdll mux2_8's first stage at tt before the internal node falls (S rise, A0 low, A1 high),
# in uA at the 15 held voltages: a pull-up that barely varies below half supply
RESTING_UA = [93.2, 93.83, 94.28, 94.56, 94.57, 94.19, 93.26, 91.56, 88.47, 81.61, 69.31, 51.44, 28.2, 0.0, -39.31]


def two_stage_source():
    from parload.driver.runs import volt_grid
    from parload.driver.table import DriverSource, DriverTable, OutputStage, TwoStageSource

    volts = np.array(volt_grid(1.8))
    current = np.tile(np.array(RESTING_UA) * 1e-6, (2, 1))
    first = DriverTable("nokit first stage", "fall", 1.8, 1e-11, 1.25e-11, [0.0, 1e-9], volts, current)
    grid = np.array([-0.18, 1.98])
    # an inverter: the output rests at the supply less the internal node
    stage = OutputStage("nokit stage", 1.8, grid, grid,
                        np.array([[1e-4 * ((1.8 - g) - o) / 1.8 for o in grid] for g in grid]))
    return TwoStageSource(("int", "drv"), DriverSource("int", [(50e-12, first)]), stage)


class WithoutStart:
    def __init__(self, source):
        self.source = source
        self.nodes = source.nodes
        self.corners_s = source.corners_s

    def currents(self, time_s, volts):
        return self.source.currents(time_s, volts)


def test_two_stage_operating_point_rests_at_the_tables_levels(tmp_path):
    circuit = deck(tmp_path, "* two stages\ncint int 0 20f\ncmiller int drv 3f\ncout drv 0 5f\nrload drv 0 1meg\n"
                             ".tran 1p 20p\n.end\n")
    source = two_stage_source()
    assert source.start_v() == pytest.approx([1.8, 0.0], abs=1e-9)
    wave = simulate(circuit, nonlinear=source).waveform
    assert wave.voltage("int")[0] == pytest.approx(1.8, abs=1e-3)
    assert wave.voltage("drv")[0] == pytest.approx(0.0, abs=1e-3)

    # from zero, newton follows the pull-up's slope below ground to a root far outside the rails
    wave = simulate(circuit, nonlinear=WithoutStart(source)).waveform
    assert wave.voltage("int")[0] < -10.0


class Coupling:
    """No current of its own; a transcapacitance from b into a, and none back."""
    nodes = ("a", "b")

    def __init__(self, entries):
        self.transcapacitance_f = entries

    def currents(self, time_s, volts):
        return np.zeros(2), np.zeros((2, 2))


def test_transcapacitance_is_one_way(tmp_path):
    # b ramps at 1 V/ns; 2 fF from b into a pushes 2 uA into a, which settles at 20 mV across 10 kohm, while
    # a's own resistor sees nothing of a back at b
    circuit = deck(tmp_path, "* one way\nvb b 0 pwl(0 0 1n 1)\nra a 0 10k\nca a 0 1f\n.tran 1p 1n\n.end\n")
    wave = simulate(circuit, mode="fixed", nonlinear=Coupling({("a", "b"): -2e-15})).waveform
    middle = np.searchsorted(wave.time_s, 0.5e-9)
    assert wave.voltage("a")[middle] == pytest.approx(0.02, rel=1e-3)
    assert wave.current("vb")[middle] == pytest.approx(0.0, abs=1e-12)
    # the same entry the other way round pushes nothing into a
    wave = simulate(circuit, mode="fixed", nonlinear=Coupling({("b", "a"): -2e-15})).waveform
    assert np.max(np.abs(wave.voltage("a"))) < 1e-9


def test_transcapacitance_off_the_deck_fails(tmp_path):
    circuit = deck(tmp_path, "* one way\nvb b 0 pwl(0 0 1n 1)\nra a 0 10k\n.tran 1p 1n\n.end\n")
    with pytest.raises(SolverError, match="transcapacitance .* is not between nodes of the deck"):
        simulate(circuit, nonlinear=Coupling({("a", "nokit"): -2e-15}))
