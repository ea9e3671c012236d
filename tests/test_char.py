import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from parload import kitlib, netlists, spice
from parload.char import runs
from parload.char.runs import Point, simulate_table
from parload.char.stage import groups_of, pin_capacitances, plan
from parload.char.tables import CharError
from parload.config import ROOT, load_cell_config
from parload.driver import build as driver_build
from parload.driver.runs import Arc, Setting, instance, number
from parload.logic import State
from parload.measure import crossing_s

DRIVER_CASES = Path(__file__).parent / "cases" / "driver"
CASES = Path(__file__).parent / "cases" / "char"
BUILD = ROOT / "build"

# linear_cell.spice: X follows A through 10 kohm into 20 fF
LINEAR = "linear_cell"
LINEAR_NETLIST = DRIVER_CASES / "linear_cell.spice"
LINEAR_OHM = 10e3
LINEAR_F = 20e-15
PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")
DERATE = 0.75

NAND2 = "sky130_fd_sc_hdll__nand2_8"

ngspice = pytest.mark.ngspice


def tt_corner():
    return load_cell_config().corner("tt")


def linear_setting(build: Path, netlist: Path = LINEAR_NETLIST) -> Setting:
    return Setting(LINEAR, netlist, netlists.digest(netlist, LINEAR), DRIVER_CASES / "linear_header.spice", "tt",
                   tt_corner().vdd, PORTS, ("A", "B"), "X", build)


def linear_arc(edge: str) -> Arc:
    return Arc(LINEAR, "X", "A", State((("B", 0),), "positive_unate"), edge)


def ramp_into_rc(ramp_s: float, tau_s: float, share: float) -> float:
    """Time from the start of a full-swing ramp at which an RC node reaches a share of the swing."""
    def level(time_s):
        if time_s <= ramp_s:
            return (time_s - tau_s * (1.0 - math.exp(-time_s / tau_s))) / ramp_s
        at_end = (ramp_s - tau_s * (1.0 - math.exp(-ramp_s / tau_s))) / ramp_s
        return 1.0 - (1.0 - at_end) * math.exp(-(time_s - ramp_s) / tau_s)

    return brentq(lambda time_s: level(time_s) - share, 0.0, ramp_s + 50.0 * tau_s, xtol=1e-18)


# the linear cell against the closed form

LINEAR_POINTS = [Point(40e-12, 40e-12 * DERATE / 0.6, 10e-15), Point(400e-12, 400e-12 * DERATE / 0.6, 10e-15),
                 Point(40e-12, 40e-12 * DERATE / 0.6, 100e-15), Point(400e-12, 400e-12 * DERATE / 0.6, 100e-15)]


@ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_linear_cell_against_the_closed_form(tmp_path, edge):
    measured = simulate_table(linear_setting(tmp_path), linear_arc(edge), LINEAR_POINTS, DERATE)
    for point, entry in zip(LINEAR_POINTS, measured):
        tau = LINEAR_OHM * (LINEAR_F + point.load_f)
        delay = ramp_into_rc(point.ramp_s, tau, 0.5) - 0.5 * point.ramp_s
        transition = (ramp_into_rc(point.ramp_s, tau, 0.8) - ramp_into_rc(point.ramp_s, tau, 0.2)) / DERATE
        assert entry.delay_s == pytest.approx(delay, rel=5e-3), point
        assert entry.transition_s == pytest.approx(transition, rel=5e-3), point
        assert entry.samples >= runs.MIN_SAMPLES


@ngspice
def test_a_failed_run_names_cell_arc_point_and_corner(tmp_path):
    broken = tmp_path / "bad_card.spice"
    shutil.copy(DRIVER_CASES / "bad_card.spice", broken)
    with pytest.raises(CharError) as caught:
        simulate_table(linear_setting(tmp_path, broken), linear_arc("rise"), LINEAR_POINTS, DERATE)
    message = str(caught.value)
    for name in (LINEAR, "A rise to X rise", "slew 40 ps, load 100 fF", "corner tt", "table run failed"):
        assert name in message


@ngspice
def test_a_window_that_ends_before_a_measurement_names_the_point(tmp_path, monkeypatch):
    # the second point's ramp outlasts the run, so its input never crosses half supply
    monkeypatch.setattr(runs, "STOP_S", 1e-9)
    points = [Point(40e-12, 40e-12 * DERATE / 0.6, 10e-15), Point(1e-9, 2e-9, 10e-15)]
    with pytest.raises(CharError) as caught:
        simulate_table(linear_setting(tmp_path), linear_arc("fall"), points, DERATE)
    message = str(caught.value)
    for name in (LINEAR, "A fall to X fall", "slew 1000 ps, load 10 fF", "corner tt", "crossing"):
        assert name in message


def test_measure_searches_the_output_from_the_ramp_start():
    # an output that crosses before the input does gives a delay below zero, not an error
    time = np.linspace(0.0, 200e-12, 2001)
    related = np.interp(time, [0.0, runs.START_S, runs.START_S + 100e-12], [0.0, 0.0, 1.8])
    out = np.interp(time, [0.0, 40e-12, 60e-12], [0.0, 0.0, 1.8])
    entry = runs.measure(time, related, out, linear_arc("rise"), 1.8, 1.0)
    assert entry.delay_s == pytest.approx(50e-12 - 70e-12, abs=1e-15)
    assert entry.transition_s == pytest.approx(12e-12, abs=1e-15)


def test_measure_fails_where_the_output_stops_short():
    time = np.linspace(0.0, 200e-12, 2001)
    related = np.interp(time, [0.0, runs.START_S, runs.START_S + 100e-12], [0.0, 0.0, 1.8])
    out = np.interp(time, [0.0, 100e-12, 200e-12], [0.0, 0.0, 1.3])
    with pytest.raises(Exception, match="crossing of 1.44"):
        runs.measure(time, related, out, linear_arc("rise"), 1.8, 1.0)


def test_calibration_point_is_the_smallest_slew_into_the_largest_load():
    for order in (LINEAR_POINTS, list(reversed(LINEAR_POINTS))):
        point = runs.calibration_point(order)
        assert (point.slew_s, point.load_f, point.ramp_s) == (40e-12, 100e-15, 40e-12 * DERATE / 0.6)


# real kit cells

@pytest.mark.parametrize("cell, corner, message", [
    ("nokit__nand2_8", "tt", "nokit"),
    (NAND2, "nokit", "nokit"),
])
def test_an_unknown_kit_or_corner_fails(cell, corner, message):
    with pytest.raises(ValueError, match=message):
        config = load_cell_config()
        plan(cell, BUILD / "extracted" / f"{cell}.spice", BUILD / "none.spice", config.corner(corner), BUILD, {})


def test_when_states_follow_the_kit():
    # hdll writes each arc of nand2_8 with when, hd without
    for library, whens in (("sky130_fd_sc_hdll", ["(B)", "(A)"]), ("sky130_fd_sc_hd", [None, None])):
        kit = kitlib.read(library, "tt", build=BUILD)
        groups = groups_of(kit, kit.cell(f"{library}__nand2_8"), "Y", {})
        assert [group.when for group in groups] == whens
        assert [[state.label() for state in group.states] for group in groups] == [["B"], ["A"]]
        assert all(group.grid.shape == (7, 7) for group in groups)


@ngspice
def test_pin_capacitance_against_a_resistor_charging_the_pin(tmp_path):
    """Charge over swing of hdll nand2_8 pin A (B high) against the 50% time of 10 kohm charging it."""
    corner = tt_corner()
    header = driver_build.header(tmp_path, corner)
    netlist = netlists.extract([NAND2], netlists.SAMPLE_CONFIG, tmp_path)[NAND2]
    plan_ = plan(NAND2, netlist, header, corner, tmp_path, {})
    rise, fall = pin_capacitances(plan_)["A"]

    ohm = 10e3
    folder = tmp_path / "pin_rc"
    folder.mkdir()
    nodes = {"A": "pin", "B": "vpwr", "Y": "out"}
    (folder / "pin_rc.sp").write_text((CASES / "pin_rc.sp").read_text().format(
        pin="A", cell=NAND2, corner=corner.name, header=header.resolve(), netlist=netlist.resolve(),
        ohm=number(ohm), vdd=number(corner.vdd), instance=instance(plan_.setting, "dut", nodes)))
    spice.run_ngspice(folder / "pin_rc.sp", "pin capacitance by a resistor")
    wave = spice.read_data(folder / "pin_rc.data", ["pin"], [])
    half = crossing_s(wave.time_s, wave.voltage("pin"), 0.5 * corner.vdd, "rise") - 20.5e-12
    by_resistor = half / (ohm * math.log(2.0))
    print(f"pin A: charge over swing {rise * 1e15:.3f} fF rising, {fall * 1e15:.3f} fF falling; "
          f"10 kohm to half supply {by_resistor * 1e15:.3f} fF")
    assert rise == pytest.approx(by_resistor, rel=0.15)


def test_a_c_only_netlist_is_refused():
    c_only = Path(__file__).parent / "fixtures" / "netlists" / f"{NAND2}_c_only.spice"
    with pytest.raises(CharError, match=f"{NAND2}.*no resistor.*corner tt"):
        plan(NAND2, c_only, BUILD / "none.spice", tt_corner(), BUILD, {})


# the sign-off reads 16.99 ps at this point of hdll nand2_8 at ff, where the table holds 20.60 ps; its own
# deck, run again here, gives a waveform whose 50% crossings lie 20.5 ps apart, so signoff/pending holds
# the item as a tool row and this run at a twentieth of the step stands in for it
@ngspice
def test_a_point_the_signoff_reads_apart_converges(tmp_path):
    corner = load_cell_config().corner("ff")
    header = driver_build.header(tmp_path, corner)
    netlist = netlists.extract([NAND2], netlists.SAMPLE_CONFIG, tmp_path)[NAND2]
    plan_ = plan(NAND2, netlist, header, corner, tmp_path, {})
    group = next(group for group in plan_.groups if group.related_pin == "A")
    arc = Arc(NAND2, "Y", "A", group.states[0], "fall")
    point = Point(1.0753715e-9, plan_.ramp_s(1.0753715e-9), 0.5e-15)
    calibration = runs.calibration_point(plan_.points(group))
    found = [runs.run_points(plan_.setting, arc, [point], calibration, divisor, plan_.kit.slew_derate, key, 0, None)[0]
             for divisor, key in ((runs.STEP_DIVISOR, "product"), (20 * runs.STEP_DIVISOR, "fine"))]
    print(f"hdll nand2_8 ff A fall to Y fall at slew 1075 ps, load 0.5 fF: delay {found[0].delay_s * 1e12:.3f} ps, "
          f"at a twentieth of the step {found[1].delay_s * 1e12:.3f} ps")
    assert found[0].delay_s == pytest.approx(found[1].delay_s, abs=0.1e-12)
    assert found[0].transition_s == pytest.approx(found[1].transition_s, rel=5e-3)
    assert found[0].delay_s == pytest.approx(20.6e-12, abs=0.2e-12)
