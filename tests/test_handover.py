import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from parload import netlists, spice
from parload.config import load_cell_config
from parload.driver import build as driver_build
from parload.driver.runs import instance, number, side_nodes, volt_grid
from parload.driver.table import DriverSource, DriverTable, TableError
from parload.limits import em, rules
from parload.limits import build as limits_build
from parload.limits.build import toggle_case
from parload.logic import State
from parload.solver import read_deck, simulate

NAND2 = "sky130_fd_sc_hdll__nand2_8"
VDD = load_cell_config().corner("tt").vdd
RAIL_SHARE = rules.load_limits_config()["toggle_rail_share"]

ngspice = pytest.mark.ngspice


# synthetic tables: a conductance toward the edge's rail that grows until a known time and then holds

TIMES_S = np.linspace(0.0, 400e-12, 41)
EARLY_S = 60e-12
LATE_S = 100e-12
START_MHO = 0.5e-3
END_MHO = 1e-3
HANDOVER_F = 100e-15
JUST_S = 0.1e-12


def conductance(settle_s: float) -> np.ndarray:
    return START_MHO + (END_MHO - START_MHO) * np.clip(TIMES_S / settle_s, 0.0, 1.0)


def synthetic(edge: str, settles_s, arc: str = "synthetic") -> DriverTable:
    """I(t, V) = G(t) (rail - V), where each held voltage's G stops moving at its own settle time."""
    volts = np.array(volt_grid(VDD))
    rail = VDD if edge == "rise" else 0.0
    settles = np.broadcast_to(np.asarray(settles_s, dtype=float), volts.shape)
    current = np.column_stack([conductance(settle) * (rail - volt) for settle, volt in zip(settles, volts)])
    return DriverTable(arc, edge, VDD, 10e-12, 12.5e-12, TIMES_S, volts, current)


def conductance_integral(start_s: float, settle_s: float, time_s: np.ndarray) -> np.ndarray:
    """Integral of G from a table's start to each time, closed form."""
    span = np.clip(time_s - start_s, 0.0, None)
    ramp = np.minimum(span, settle_s)
    grown = START_MHO * ramp + (END_MHO - START_MHO) * ramp ** 2 / (2.0 * settle_s)
    return grown + END_MHO * (span - ramp)


def test_settle_time_of_the_synthetic_tables():
    assert synthetic("rise", LATE_S).settle_s() == pytest.approx(LATE_S, rel=1e-12, abs=0)
    assert synthetic("fall", EARLY_S).settle_s() == pytest.approx(EARLY_S, rel=1e-12, abs=0)


@pytest.mark.parametrize("first_s, second_s", [(LATE_S, EARLY_S), (EARLY_S, LATE_S)])
def test_handover_waits_for_the_table_before(first_s, second_s):
    start = 50e-12
    first, second = synthetic("rise", first_s, "first"), synthetic("fall", second_s, "second")
    DriverSource("drv", [(start, first), (start + first_s + JUST_S, second)])
    with pytest.raises(TableError, match="before first settles"):
        DriverSource("drv", [(start, first), (start + first_s - JUST_S, second)])


@pytest.mark.parametrize("late_half", ["low", "high"])
def test_the_latest_held_voltage_sets_the_handover(late_half):
    volts = np.array(volt_grid(VDD))
    low = volts < 0.5 * VDD
    settles = np.where(low if late_half == "low" else ~low, LATE_S, EARLY_S)
    first = synthetic("rise", settles, "first")
    assert first.settle_s() == pytest.approx(LATE_S, rel=1e-12, abs=0)

    second = synthetic("fall", EARLY_S, "second")
    DriverSource("drv", [(0.0, first), (LATE_S + JUST_S, second)])
    with pytest.raises(TableError, match="before first settles"):
        DriverSource("drv", [(0.0, first), (LATE_S - JUST_S, second)])


def test_handover_from_an_unsettled_output(tmp_path):
    first, second = synthetic("rise", LATE_S, "first"), synthetic("fall", EARLY_S, "second")
    handover = LATE_S + JUST_S
    tau = HANDOVER_F / END_MHO
    stop = handover + 20.0 * tau
    source = DriverSource("drv", [(0.0, first), (handover, second)])
    deck = tmp_path / "handover.sp"
    deck.write_text(f"* handover of two synthetic tables into a capacitor\n"
                    f"cout drv 0 {number(HANDOVER_F)}\n"
                    f".tran {number(TIMES_S[1] / 100.0)} {number(stop)} 0 {number(tau / 20.0)}\n"
                    f".end\n")

    # the rise table pulls up from the start, so the operating point is held at the low rail
    result = simulate(read_deck(deck), mode="adaptive", nonlinear=source, initial_v={"drv": 0.0}, save=["drv"])
    time_s, volts = result.waveform.time_s, result.waveform.voltage("drv")
    assert time_s[-1] == pytest.approx(stop, rel=1e-9, abs=0)

    # unsettled at the handover
    top = int(np.argmax(volts))
    print(f"synthetic handover: output {volts[top]:.4f} V at {time_s[top] * 1e12:.2f} ps, handover at "
          f"{handover * 1e12:.2f} ps, end {volts[-1]:.2e} V")
    assert VDD - volts[top] > RAIL_SHARE * VDD
    assert time_s[top] == pytest.approx(handover, rel=1e-9, abs=0)
    assert np.all(np.diff(volts[:top + 1]) > 0)
    assert np.all(np.diff(volts[top:]) < 0)

    # both edges against the closed form of a growing conductance into a capacitor
    rising = VDD * (1.0 - np.exp(-conductance_integral(0.0, LATE_S, time_s) / HANDOVER_F))
    falling = volts[top] * np.exp(-conductance_integral(handover, EARLY_S, time_s) / HANDOVER_F)
    expected = np.where(time_s <= handover, rising, falling)
    worst = float(np.max(np.abs(volts - expected)))
    print(f"synthetic handover: worst {worst * 1e3:.3f} mV off the closed form")
    assert worst <= 1e-3 * VDD


# the EM pair of hdll nand2_8 against ngspice of the full cell

@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    # a build folder named for the session, so that every module of the EM tests shares one set of driver tables
    build = tmp_path_factory.getbasetemp() / "hdll_nand2_8_tt"
    corner = load_cell_config().corner("tt")
    netlist = netlists.extract([NAND2], netlists.SAMPLE_CONFIG, build)[NAND2]
    return toggle_case(NAND2, netlist, driver_build.header(build, corner), corner, build, rules.load_limits_config())


def unsettled_load(case: em.ToggleCase, rate_mt_s: float) -> float:
    """Twice the load at which the first edge, decaying through its settled resistance at half supply,
    reaches the rail share in a half period."""
    half = em.half_period_s(rate_mt_s)
    table = case.tables[case.first_edge]
    resistance = abs(0.5 * case.vdd / table.settled(0.5 * case.vdd))
    return 2.0 * half / (resistance * math.log(1.0 / case.rail_share)) - case.cout_f


def edge_pair_decks(case: em.ToggleCase, setting, load_f: float, rate_mt_s: float, folder: Path):
    half = em.half_period_s(rate_mt_s)
    step, max_step = em.steps(case, load_f, rate_mt_s)
    stop = em.START_S + 2 * half
    pwl = em.pwl_text(em.input_pwl(case.vdd, case.ramp_s(), rate_mt_s, 1))
    common = {"cell": case.cell, "arc": case.label, "rate_mt_s": f"{rate_mt_s:g}", "corner": case.corner,
              "pwl": pwl, "load_f": number(load_f), "step_s": number(step), "stop_s": number(stop),
              "max_step_s": number(max_step)}
    folder.mkdir(parents=True, exist_ok=True)
    solver = folder / "toggle.sp"
    solver.write_text(em.TOGGLE_TEMPLATE.read_text().format(cout_f=number(case.cout_f), **common))
    sides = side_nodes(setting, dict(case.state.levels), (case.related_pin,))
    card = instance(setting, "dut", {**sides, case.related_pin: "related", setting.output: "drv"})
    reference = folder / "toggle_reference.sp"
    reference.write_text(em.REFERENCE_TEMPLATE.read_text().format(
        header=Path(setting.header).resolve(), netlist=Path(setting.netlist).resolve(), vdd=number(case.vdd),
        cell_card=card, reltol=f"{em.REFERENCE_RELTOL:g}", **common))
    return solver, reference, stop


@ngspice
def test_edge_pair_handover_against_ngspice(nand2, tmp_path):
    case, setting = nand2
    rate = 1000.0
    half = em.half_period_s(rate)
    load = unsettled_load(case, rate)
    solver_deck, reference_deck, stop = edge_pair_decks(case, setting, load, rate, tmp_path)

    solver = simulate(read_deck(solver_deck), mode="adaptive", nonlinear=em.source(case, rate, 1),
                      save=["drv", "load"]).waveform
    try:
        reference = spice.run_deck(reference_deck, tmp_path / "ngspice", ["related", "drv", "load"],
                                   ["vsense"]).waveform
    except spice.SpiceError as error:
        pytest.fail(f"ngspice of the edge pair: {error}")

    # the first edge has not reached its rail when the second starts
    rail = 0.0 if case.first_edge == "fall" else case.vdd
    second = em.START_S + half
    at_second = {name: float(np.interp(second, wave.time_s, wave.voltage("load")))
                 for name, wave in (("solver", solver), ("ngspice", reference))}
    figures = {name: em.period_figures(wave, "load", "vsense", em.START_S, stop, case.vdd, case.rail_share)
               for name, wave in (("solver", solver), ("ngspice", reference))}
    errors = {key: 100.0 * (figures["solver"][key] - figures["ngspice"][key]) / abs(figures["ngspice"][key])
              for key in ("average_a", "rms_a", "peak_a")}
    message = (f"{case.cell} {case.label} edge pair at {rate:g} MT/s into {load * 1e15:.2f} fF: output at the "
               f"second edge {at_second['ngspice']:.4f} V in ngspice, {at_second['solver']:.4f} V in the solver; "
               + ", ".join(f"{key} solver {figures['solver'][key] * 1e3:.5f} mA, ngspice "
                           f"{figures['ngspice'][key] * 1e3:.5f} mA ({errors[key]:+.3f}%)" for key in errors))
    print(message)
    assert abs(at_second["ngspice"] - rail) > case.rail_share * case.vdd, message
    for key in ("average_a", "rms_a"):
        assert abs(errors[key]) <= 10.0, message


# the rates at which the EM driver holds

def synthetic_case(rise_s: float, fall_s: float) -> em.ToggleCase:
    state = State((("B", 1),), "negative_unate")
    return em.ToggleCase("synthetic", "tt", VDD, "A", state,
                         {"rise": synthetic("rise", rise_s, "rise table"),
                          "fall": synthetic("fall", fall_s, "fall table")},
                         5e-15, RAIL_SHARE, 0.005, 40)


def rate_of(half_period_s: float) -> float:
    return 1.0 / (half_period_s * 1e6)


@pytest.mark.parametrize("rise_s, fall_s, late", [(LATE_S, EARLY_S, "rise"), (EARLY_S, LATE_S, "fall")])
def test_a_rate_past_the_slower_table_is_not_modelled(rise_s, fall_s, late):
    case = synthetic_case(rise_s, fall_s)
    assert em.settle_s(case) == pytest.approx(LATE_S, rel=1e-12, abs=0)
    assert em.unsettled(case, rate_of(LATE_S + JUST_S)) is None
    em.source(case, rate_of(LATE_S + JUST_S), em.FIRST_PERIODS)
    refused = em.unsettled(case, rate_of(LATE_S - JUST_S))
    assert refused is not None and f"the {late} table settles 100 ps after its edge" in refused
    # the solver's source refuses the same rate
    with pytest.raises(TableError, match=f"before {late} table settles"):
        em.source(case, rate_of(LATE_S - JUST_S), em.FIRST_PERIODS)
    # the faster table alone would allow the rate
    assert em.unsettled(synthetic_case(EARLY_S, EARLY_S), rate_of(LATE_S - JUST_S)) is None


def test_the_search_runs_nothing_at_a_refused_rate(monkeypatch, tmp_path):
    case = synthetic_case(LATE_S, EARLY_S)
    refused_rate = rate_of(LATE_S - JUST_S)
    held_rate = rate_of(2 * LATE_S)
    searched = []
    monkeypatch.setattr(limits_build.search, "path_limit",
                        lambda runner, path, rate, slew_f, tolerance, rounds: searched.append(("path", rate)) or
                        limits_build.search.PathLimit(path.layer, rate, None, "none", 0.1, 0.1))
    monkeypatch.setattr(limits_build.search, "toggle_limit",
                        lambda runner, rate, slew_f, tolerance, rounds: searched.append(("toggle", rate)) or
                        limits_build.search.ToggleLimit(rate, None, slew_f))
    paths = {layer: SimpleNamespace(layer=layer) for layer in ("met1", "met2", "met3")}
    settings = {"rates_mt_s": [held_rate, refused_rate], "load_tolerance": 0.005, "max_bisections": 24}
    found = limits_build.em_search(case, 50e-15, paths, settings, tmp_path)
    assert {rate for _, rate in searched} == {held_rate}
    assert len(searched) == 4
    assert [entry["rate_mt_s"] for entry in found["unmodelled"]] == [refused_rate]
    assert found["unmodelled"][0]["settle_s"] == pytest.approx(LATE_S, rel=1e-12, abs=0)
    assert {entry["rate_mt_s"] for entry in found["paths"] + found["toggle"]} == {held_rate}


def test_the_settled_share_joins_the_search_key(monkeypatch):
    case = synthetic_case(LATE_S, EARLY_S)
    paths = rules.read_paths()
    settings = rules.load_limits_config()
    key = limits_build.em_key(case, 50e-15, paths, settings)
    assert limits_build.em_key(case, 50e-15, paths, settings) == key
    monkeypatch.setattr(limits_build.driver_table, "SETTLED_SHARE", 0.01)
    assert limits_build.em_key(case, 50e-15, paths, settings) != key
