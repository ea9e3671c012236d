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
        # abs=0, because pytest's default absolute tolerance of 1e-12 would pass any picosecond figure
        assert entry.delay_s == pytest.approx(delay, rel=5e-3, abs=0), point
        assert entry.transition_s == pytest.approx(transition, rel=5e-3, abs=0), point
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


@pytest.mark.parametrize("edge, output, related", [
    ("rise", "u(v(out) - 1.62)", "u(v(related) - 1.782)"),
    ("fall", "u(0.18 - v(out))", "u(0.018 - v(related))"),
])
def test_a_run_stops_after_the_ramp_and_nine_tenths_of_the_swing(edge, output, related):
    # the linear cell is positive unate, so its input moves with its output; nand2_8's moves against it
    assert runs.done_expression(linear_arc(edge), 1.8) == f"{output} * {related}"
    against = Arc(NAND2, "Y", "A", State((("B", 1),), "negative_unate"), edge)
    other = "u(0.018 - v(related))" if edge == "rise" else "u(v(related) - 1.782)"
    assert runs.done_expression(against, 1.8) == f"{output} * {other}"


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
    """Charge over swing of hdll nand2_8 pin A (B high) against the time 10 kohm takes to charge and discharge it."""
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
    # the 10-90% time of each step, R C ln 9 for a linear capacitance; a time to half supply would count
    # only the charge moved by then
    volts = wave.voltage("pin")
    by_resistor = []
    for edge, after in (("rise", 0.0), ("fall", 2e-9)):
        first, second = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
        start = crossing_s(wave.time_s, volts, first * corner.vdd, edge, after_s=after)
        stop = crossing_s(wave.time_s, volts, second * corner.vdd, edge, after_s=start)
        by_resistor.append((stop - start) / (ohm * math.log(9.0)))
    print(f"pin A: charge over swing {rise * 1e15:.3f} fF rising, {fall * 1e15:.3f} fF falling; "
          f"10 kohm from 10% to 90% {by_resistor[0] * 1e15:.3f} fF rising, {by_resistor[1] * 1e15:.3f} fF falling")
    assert rise == pytest.approx(by_resistor[0], rel=0.15, abs=0)
    assert fall == pytest.approx(by_resistor[1], rel=0.15, abs=0)


def test_a_c_only_netlist_is_refused():
    c_only = Path(__file__).parent / "fixtures" / "netlists" / f"{NAND2}_c_only.spice"
    with pytest.raises(CharError, match=f"{NAND2}.*no resistor.*corner tt"):
        plan(NAND2, c_only, BUILD / "none.spice", tt_corner(), BUILD, {})


def test_a_state_without_a_kit_group_is_an_error(tmp_path):
    header = (Path(__file__).parent / "cases" / "kitlib" / "good.lib").read_text().split('    cell ("nokit__inv_1")')[0]
    path = tmp_path / "nokit.lib"
    path.write_text(header + (CASES / "one_when_cell.lib").read_text())
    kit = kitlib.read("nokit", "tt", ["nokit__xor2_1"], build=tmp_path, path=path)
    with pytest.raises(CharError, match="the states B let A switch X, and no kit timing group of A allows them"):
        groups_of(kit, kit.cell("nokit__xor2_1"), "X", {})


def kit_of(tmp_path, case, cell="nokit__xor2_1"):
    header = (Path(__file__).parent / "cases" / "kitlib" / "good.lib").read_text().split('    cell ("nokit__inv_1")')[0]
    path = tmp_path / "nokit.lib"
    path.write_text(header + (CASES / case).read_text())
    return kitlib.read("nokit", "tt", [cell], build=tmp_path, path=path)


def test_groups_without_when_take_the_states_of_their_sense(tmp_path):
    """hd xor2_1: a positive and a negative group of each input, neither with `when`."""
    kit = kit_of(tmp_path, "sense_groups_cell.lib")
    groups = groups_of(kit, kit.cell("nokit__xor2_1"), "X", {})
    found = [(group.related_pin, group.timing_sense, [state.label() for state in group.states]) for group in groups]
    assert found == [("A", "positive_unate", ["!B"]), ("A", "negative_unate", ["B"]),
                     ("B", "positive_unate", ["!A"]), ("B", "negative_unate", ["A"])]
    # added points go to the group of their sense only
    added = {("A", "", "negative_unate"): ((0.5e-9,), ())}
    grids = {(group.related_pin, group.timing_sense): group.grid.slews_s
             for group in groups_of(kit, kit.cell("nokit__xor2_1"), "X", added)}
    assert grids["A", "negative_unate"] == pytest.approx((0.1e-9, 0.5e-9, 1e-9), rel=1e-12, abs=0)
    assert grids["A", "positive_unate"] == pytest.approx((0.1e-9, 1e-9), rel=1e-12, abs=0)


def test_a_sense_without_its_group_is_an_error(tmp_path):
    kit = kit_of(tmp_path, "one_sense_cell.lib")
    with pytest.raises(CharError, match="the states B let A switch X, and no kit timing group of A allows them"):
        groups_of(kit, kit.cell("nokit__xor2_1"), "X", {})


def test_a_group_of_a_sense_that_no_state_has_is_an_error(tmp_path):
    kit = kit_of(tmp_path, "wrong_sense_cell.lib", "nokit__nand2_1")
    with pytest.raises(CharError, match="A to X is positive_unate in the kit, and the states in which A switches X "
                                        "are negative_unate"):
        groups_of(kit, kit.cell("nokit__nand2_1"), "X", {})


def test_the_committed_grid_must_match_its_inputs(tmp_path):
    from parload.char import study
    from parload.char.build import grid_problems
    from parload.char.stage import study_inputs

    corner = tt_corner()
    header = driver_build.header(tmp_path, corner)
    netlist = netlists.extract([NAND2], netlists.SAMPLE_CONFIG, tmp_path)[NAND2]
    plan_ = plan(NAND2, netlist, header, corner, tmp_path, {})
    keys = {group.related_pin: study.grid_key(NAND2, "tt", group.related_pin, group.when, group.timing_sense)
            for group in plan_.groups}
    right = {keys[group.related_pin]: study.Added((), (), study_inputs(plan_, group)) for group in plan_.groups}
    assert grid_problems(plan_, right) == []
    stale = dict(right) | {keys["B"]: study.Added((), (), "0" * 16)}
    assert [problem for problem in grid_problems(plan_, stale) if "other inputs" in problem and " B to Y" in problem]
    missing = {key: value for key, value in right.items() if key[2] != "A"}
    assert [problem for problem in grid_problems(plan_, missing) if "no study" in problem and " A to Y" in problem]
