import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from parload import netlists, rcline
from parload.benches import cellwire
from parload.config import load_cell_config
from parload.driver import build as driver_build
from parload.driver.runs import number
from parload.limits import em, pick, rules, search
from parload.limits.build import toggle_case
from parload.solver import read_deck, simulate

NAND2 = "sky130_fd_sc_hdll__nand2_8"
SETTINGS = rules.load_limits_config()
RATE = SETTINGS["max_capacitance_rate_mt_s"]
SLOW_RATE = min(SETTINGS["rates_mt_s"])
WIRE = next(spec for spec in cellwire.LINES if spec["layer"] == "met1")

pytestmark = pytest.mark.ngspice


@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    # a build folder named for the session, so that every module of the EM tests shares one set of driver tables
    build = tmp_path_factory.getbasetemp() / "hdll_nand2_8_tt"
    corner = load_cell_config().corner("tt")
    netlist = netlists.extract([NAND2], netlists.SAMPLE_CONFIG, build)[NAND2]
    return toggle_case(NAND2, netlist, driver_build.header(build, corner), corner, build, SETTINGS)


@pytest.fixture(scope="module")
def case(nand2):
    return nand2[0]


@pytest.fixture(scope="module")
def paths():
    return rules.read_paths()


@pytest.fixture(scope="module")
def mcon_load(case, paths):
    """The load at which C V f meets one mcon's average limit at the rate of max_capacitance."""
    mcon = next(element for element in paths["met1"].elements if element.name == "mcon")
    return mcon.average_a / (case.vdd * RATE * 1e6)


def runner(case: em.ToggleCase, folder: Path) -> search.Runner:
    return search.Runner(lambda load, rate: em.solver_toggle(case, load, rate, folder))


def c_v_f(load_f: float, vdd: float, rate_mt_s: float) -> float:
    return load_f * vdd * rate_mt_s * 1e6


def overshoots(low_v: float, high_v: float, vdd: float) -> bool:
    return low_v < 0.0 or high_v > vdd


# average current against the hand figure, lumped load

@pytest.mark.parametrize("rate", [SLOW_RATE, RATE])
def test_lumped_average_against_hand(case, mcon_load, rate, tmp_path):
    toggle = em.solver_toggle(case, mcon_load, rate, tmp_path)
    hand = em.hand_average_a(mcon_load, rate, toggle.variation_v)
    plain = c_v_f(mcon_load, case.vdd, rate)
    message = (f"{case.cell} {case.label} at {rate:g} MT/s into {mcon_load * 1e15:.2f} fF: average "
               f"{toggle.average_a * 1e6:.4f} uA, hand {hand * 1e6:.4f} uA "
               f"({100.0 * (toggle.average_a / hand - 1.0):+.4f}%), C V f {plain * 1e6:.4f} uA "
               f"({100.0 * (toggle.average_a / plain - 1.0):+.3f}%); output {toggle.low_v:.4f} to "
               f"{toggle.high_v:.4f} V, variation {toggle.variation_v:.4f} V, {toggle.periods} periods")
    print(message)
    assert toggle.full_swing, message
    assert toggle.average_a == pytest.approx(hand, rel=0.02, abs=0), message
    if overshoots(toggle.low_v, toggle.high_v, case.vdd):
        assert toggle.average_a > plain, message


# average current against the hand figure, wire-dominated load

@pytest.fixture(scope="module")
def wire_toggle(case, tmp_path_factory):
    """The EM tables toggling into 1 mm of minimum-width met1 between two quiet neighbours, with no far-end load."""
    width, spacing, _ = cellwire.line_geometry(WIRE["layer"])
    line = rcline.line(rcline.load_layer(WIRE["layer"]), WIRE["length_um"], width, "two_sides", spacing)
    folder = tmp_path_factory.mktemp("wire")
    (folder / "line.sp").write_text(rcline.line_text(line, "line"))

    half = em.half_period_s(SLOW_RATE)
    periods = em.FIRST_PERIODS
    stop = em.START_S + 2 * periods * half
    step, max_step = em.steps(case, line.capacitance_f, SLOW_RATE)
    deck = folder / "solver.sp"
    deck.write_text(cellwire.SOLVER_TEMPLATE.read_text().format(
        cell=case.cell, case=case.label, line_name="line", corner=case.corner, line="line.sp",
        pwl=em.pwl_text(em.input_pwl(case.vdd, case.ramp_s(), SLOW_RATE, periods)), cout_f=number(case.cout_f),
        load="* no far-end load", stage=cellwire.stage_cards(None), step_s=number(step), stop_s=number(stop),
        max_step_s=number(max_step)))
    parsed = read_deck(deck)
    wave = simulate(parsed, mode="adaptive", nonlinear=em.source(case, SLOW_RATE, periods)).waveform

    last = em.period_figures(wave, "far", "vsense", stop - 2 * half, stop, case.vdd, case.rail_share)
    before = em.period_figures(wave, "far", "vsense", stop - 4 * half, stop - 2 * half, case.vdd,
                               case.rail_share)
    assert em.repeats(last, before, case.vdd, case.repeat)
    return line, parsed, wave, last, (stop - 2 * half, stop)


def wire_message(case, line, last, figures: dict[str, float]) -> str:
    figures = {**figures, "C V f": c_v_f(line.capacitance_f, case.vdd, SLOW_RATE)}
    return (f"{case.cell} {case.label} at {SLOW_RATE:g} MT/s into {WIRE['name']} ({line.capacitance_f * 1e15:.2f} fF, "
            f"{line.resistance_ohm:.1f} ohm, {line.segments} segments): average {last['average_a'] * 1e6:.4f} uA, "
            + ", ".join(f"{what} {value * 1e6:.4f} uA ({100.0 * (last['average_a'] / value - 1.0):+.3f}%)"
                        for what, value in figures.items())
            + f"; far end {last['low_v']:.4f} to {last['high_v']:.4f} V, variation {last['variation_v']:.4f} V")


def test_wire_average_above_c_v_f_where_the_far_end_overshoots(case, wire_toggle):
    line, _, _, last, _ = wire_toggle
    plain = c_v_f(line.capacitance_f, case.vdd, SLOW_RATE)
    message = wire_message(case, line, last, {})
    print(message)
    assert overshoots(last["low_v"], last["high_v"], case.vdd), message
    assert last["average_a"] > plain, message


@pytest.mark.xfail(strict=True, reason="measured +2.67% against the line's C times f times half the far end's "
                                       "variation; the line nearer the driver overshoots more than its far end; "
                                       "row plan:0.3:em_wire_hand")
def test_wire_average_against_hand(case, wire_toggle):
    line, _, _, last, _ = wire_toggle
    hand = em.hand_average_a(line.capacitance_f, SLOW_RATE, last["variation_v"])
    message = wire_message(case, line, last, {"hand": hand})
    print(message)
    assert last["average_a"] == pytest.approx(hand, rel=0.02, abs=0), message


def test_wire_average_against_the_line_charge(case, wire_toggle):
    line, deck, wave, last, (start, stop) = wire_toggle
    capacitors = [element for element in deck.elements if element.kind == "c" and element.name.startswith("xline.")]
    assert all(element.nodes[1] == "0" for element in capacitors)
    assert sum(element.value for element in capacitors) == pytest.approx(line.capacitance_f, rel=1e-6)
    inside = (wave.time_s >= start) & (wave.time_s <= stop)
    charge = sum(element.value * wave.voltage(element.nodes[0])[inside] for element in capacitors)

    # half the line charge's total variation over the period, times f
    hand = float(np.sum(np.abs(np.diff(charge)))) * SLOW_RATE * 1e6 / 2.0
    message = wire_message(case, line, last, {"line charge": hand})
    print(message)
    assert last["average_a"] == pytest.approx(hand, rel=0.02, abs=0), message


# EM-limited load

def test_just_past_the_em_limit(case, paths, mcon_load, tmp_path):
    slew_limited = 3.0 * mcon_load
    limit = search.path_limit(runner(case, tmp_path / "search"), paths["met2"], RATE, slew_limited,
                              SETTINGS["load_tolerance"], SETTINGS["max_bisections"])
    assert limit.load_f is not None and limit.breaking_load_f is not None, limit
    print(f"{case.cell} met2 path at {RATE:g} MT/s: EM-limited load {limit.load_f * 1e15:.3f} fF, breaking "
          f"{limit.breaking_load_f * 1e15:.3f} fF, bound by {limit.binding}, average share "
          f"{limit.average_share:.4f}, {limit.runs} runs")
    assert limit.load_f < limit.breaking_load_f <= limit.load_f * (1.0 + SETTINGS["load_tolerance"])
    assert limit.load_f < slew_limited

    inside = em.solver_toggle(case, limit.load_f, RATE, tmp_path / "inside")
    past = em.solver_toggle(case, limit.breaking_load_f, RATE, tmp_path / "past")
    assert paths["met2"].check(inside.average_a, inside.rms_a).meets
    assert not paths["met2"].check(past.average_a, past.rms_a).meets


def test_pin_not_em_limited_below_its_slew_limit(case, paths, mcon_load, tmp_path):
    slew_limited = 0.5 * mcon_load
    shared = runner(case, tmp_path)
    limits = {layer: search.path_limit(shared, path, RATE, slew_limited, SETTINGS["load_tolerance"],
                                       SETTINGS["max_bisections"]) for layer, path in paths.items()}
    met1 = limits["met1"]
    print(f"{case.cell} at {RATE:g} MT/s with a slew-limited load of {slew_limited * 1e15:.2f} fF: "
          + "; ".join(f"{layer} {found.binding} average {found.average_share:.4f}, RMS {found.rms_share:.4f}"
                      for layer, found in limits.items()))
    assert met1.load_f is None and met1.breaking_load_f is None, met1
    assert 0.0 < met1.average_share < 1.0 and 0.0 < met1.rms_share < 1.0, met1

    # the shares are those of the largest load scanned
    largest = shared(slew_limited, RATE)
    found = paths["met1"].check(largest.average_a, largest.rms_a)
    assert (met1.average_share, met1.rms_share) == (found.average_share, found.rms_share)

    loads = {layer: found.load_f for layer, found in limits.items()}
    assert pick.max_capacitance(slew_limited, loads) == (slew_limited, "slew")


# toggle limit

def test_toggle_limit(case, mcon_load, tmp_path):
    shared = runner(case, tmp_path)
    limit = search.toggle_limit(shared, RATE, 3.0 * mcon_load, SETTINGS["load_tolerance"],
                                SETTINGS["max_bisections"])
    assert limit.load_f is not None and limit.failing_load_f is not None, limit
    assert limit.load_f < limit.failing_load_f <= limit.load_f * (1.0 + SETTINGS["load_tolerance"])

    share = case.rail_share * case.vdd
    reaches = shared(limit.load_f, RATE)
    misses = shared(limit.failing_load_f, RATE)
    print(f"{case.cell} toggle limit at {RATE:g} MT/s: {limit.load_f * 1e15:.3f} fF swings {reaches.low_v:.4f} to "
          f"{reaches.high_v:.4f} V, {limit.failing_load_f * 1e15:.3f} fF swings {misses.low_v:.4f} to "
          f"{misses.high_v:.4f} V")
    assert reaches.low_v <= share and reaches.high_v >= case.vdd - share
    assert misses.low_v > share or misses.high_v < case.vdd - share


# garbled inputs

@pytest.mark.parametrize("rate", [0.0, math.nan])
def test_garbled_rate_fails(case, mcon_load, rate, tmp_path):
    with pytest.raises(em.EmError, match="rate"):
        em.solver_toggle(case, mcon_load, rate, tmp_path)


def test_zero_load_fails(case, tmp_path):
    with pytest.raises(em.EmError, match=f"{case.cell}.*load 0"):
        em.solver_toggle(case, 0.0, RATE, tmp_path)


def test_tables_of_different_ramps_fail(case, mcon_load, tmp_path):
    fall = case.tables["fall"]
    tables = {**case.tables, "fall": dataclasses.replace(fall, ramp_s=2.0 * fall.ramp_s)}
    with pytest.raises(em.EmError, match=f"{case.cell}.*ramps"):
        em.solver_toggle(dataclasses.replace(case, tables=tables), mcon_load, RATE, tmp_path)


@pytest.mark.parametrize("missing", ["rise", "fall"])
def test_missing_edge_table_fails(case, mcon_load, missing, tmp_path):
    tables = {edge: table for edge, table in case.tables.items() if edge != missing}
    with pytest.raises(em.EmError, match=case.cell):
        em.solver_toggle(dataclasses.replace(case, tables=tables), mcon_load, RATE, tmp_path)


# repeat rule

@pytest.fixture(scope="module")
def settled_period(case, mcon_load, tmp_path_factory):
    return em.solver_toggle(case, mcon_load, RATE, tmp_path_factory.mktemp("period")).as_dict()


@pytest.mark.parametrize("name", ["average_a", "rms_a", "low_v", "high_v"])
@pytest.mark.parametrize("moved_last", [True, False])
def test_repeat_rule_at_the_share(case, settled_period, name, moved_last):
    scale = abs(settled_period[name]) if name.endswith("_a") else case.vdd
    for over, repeats in ((1.02, False), (0.98, True)):
        moved = {**settled_period, name: settled_period[name] + over * case.repeat * scale}
        last, before = (moved, settled_period) if moved_last else (settled_period, moved)
        assert em.repeats(last, before, case.vdd, case.repeat) is repeats, (name, over)


def test_repeat_rule_leaves_out_the_peak(case, settled_period):
    moved = {**settled_period, "peak_a": settled_period["peak_a"] * (1.0 + 10.0 * case.repeat)}
    assert em.repeats(moved, settled_period, case.vdd, case.repeat)
    assert em.repeats(settled_period, moved, case.vdd, case.repeat)
