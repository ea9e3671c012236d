import dataclasses
from pathlib import Path

import numpy as np
import pytest

from parload import spice
from parload.char import shaped
from parload.char.runs import Point
from parload.char.stage import arc_of, plan
from parload.char.tables import CharError
from parload.config import ROOT, load_cell_config
from parload.driver import build as driver_build
from parload.driver.runs import Arc
from parload.logic import State
from parload.measure import crossing_s

BUILD = ROOT / "build"
XOR2 = "sky130_fd_sc_hdll__xor2_1"
BUFFER = "sky130_fd_sc_hdll__buf_1"
SLOWEST_S = 1.5e-9

ngspice = pytest.mark.ngspice


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """hdll xor2_1 at tt, A rising with B high, its own build folder; the kit is read from the shared cache."""
    folder = tmp_path_factory.mktemp("shaped")
    corner = load_cell_config().corner("tt")
    extracted = shaped.extract_rc([XOR2, BUFFER], folder / "extract")
    header = driver_build.header(folder, corner)
    cell = plan(XOR2, extracted[XOR2], header, corner, BUILD, {})
    group = next(group for group in cell.groups if group.related_pin == "A" and group.timing_sense == "negative_unate")
    state = next(state for state in group.states if dict(state.levels) == {"B": 1})
    arc = arc_of(cell, group, state, "fall")
    setting = dataclasses.replace(cell.setting, build=folder)
    load = group.grid.loads_f[len(group.grid.loads_f) // 2]
    return {"plan": cell, "setting": setting, "arc": arc, "buffer": extracted[BUFFER], "load": load,
            "derate": cell.kit.slew_derate}


def point(bench, slew_s: float) -> Point:
    return Point(slew_s, bench["plan"].ramp_s(slew_s), bench["load"])


def run(bench, slew_s: float, **options) -> shaped.ArcShaped:
    return shaped.simulate_shaped(bench["setting"], bench["arc"], bench["buffer"], [point(bench, slew_s)],
                                  bench["derate"], **options)


def test_a_straight_ramp_gives_the_line():
    time = np.linspace(0.0, 1e-9, 1001)
    related = np.clip((time - 0.1e-9) / 0.5e-9, 0.0, 1.0) * 1.8
    arc = Arc(XOR2, "X", "A", State((("B", 0),), "positive_unate"), "rise")
    assert shaped.shape(time, related, arc, 1.8) == pytest.approx(shaped.LINE, abs=1e-9)


def test_kit_index_takes_the_slowest_and_the_middle():
    assert shaped.kit_index((0.01, 0.023, 0.053, 0.122, 0.28, 0.65, 1.5)) == (6, 3)


def test_buffer_of_each_library():
    assert shaped.buffer_name("sky130_fd_sc_hd__xor2_1") == "sky130_fd_sc_hd__buf_1"
    assert shaped.buffer_name(XOR2) == BUFFER


@ngspice
def test_a_target_just_past_the_reach_fails(bench):
    fastest, slowest = shaped.reach_s(bench["setting"], bench["arc"], bench["buffer"], bench["load"],
                                      bench["derate"])
    assert 0 < fastest < SLOWEST_S < slowest
    target = 0.98 * fastest
    with pytest.raises(CharError) as failure:
        run(bench, target)
    message = str(failure.value)
    assert XOR2 in message and bench["arc"].label in message and f"{target * 1e12:.6g} ps" in message
    assert "leaves out the target" in message


@ngspice
def test_the_bisection_stops_at_its_count(bench):
    with pytest.raises(CharError, match=r"not within 0\.5% of the target after 2 halvings") as failure:
        run(bench, SLOWEST_S, halvings=2)
    assert XOR2 in str(failure.value) and bench["arc"].label in str(failure.value)


@ngspice
def test_the_input_transition_read_again_from_the_waveform(bench):
    count = spice.RunCount("shaped", "tt")
    result = run(bench, SLOWEST_S, count=count)
    entry = result.shaped[0]
    wave = spice.read_data(Path(entry.data), ["related"], [])
    vdd = bench["setting"].vdd
    edge = bench["arc"].input_edge
    assert edge == "rise"
    first = crossing_s(wave.time_s, wave.voltage("related"), 0.2 * vdd, edge)
    second = crossing_s(wave.time_s, wave.voltage("related"), 0.8 * vdd, edge, after_s=first)
    library = (second - first) / bench["derate"]
    assert library == pytest.approx(SLOWEST_S, rel=5e-3, abs=0)
    assert entry.input_s == pytest.approx(library, rel=1e-12, abs=0)
    assert 0 < entry.added_f < shaped.MAX_ADDED_F
    assert result.drives[0].added_f == entry.added_f
    assert count.processes >= 1 and count.core_seconds > 0


@ngspice
def test_halving_the_step_moves_little(bench):
    coarse = run(bench, SLOWEST_S).shaped[0]
    fine = run(bench, SLOWEST_S, divisor=2 * shaped.STEP_DIVISOR).shaped[0]
    assert fine.delay_s == pytest.approx(coarse.delay_s, rel=5e-3, abs=0)
    assert fine.transition_s == pytest.approx(coarse.transition_s, rel=5e-3, abs=0)


@ngspice
def test_a_missing_or_garbled_buffer_fails(bench, tmp_path):
    with pytest.raises(CharError, match="missing"):
        shaped.simulate_shaped(bench["setting"], bench["arc"], tmp_path / "none.spice", [point(bench, SLOWEST_S)],
                               bench["derate"])

    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\x00\x17not a netlist\n")
    with pytest.raises(CharError, match=f"no .subckt {BUFFER}"):
        shaped.simulate_shaped(bench["setting"], bench["arc"], garbled, [point(bench, SLOWEST_S)], bench["derate"])

    lines = bench["buffer"].read_text().splitlines()
    c_only = tmp_path / "c_only.spice"
    c_only.write_text("\n".join(line for line in lines if not line.lower().startswith("r")) + "\n")
    with pytest.raises(CharError, match="no resistor"):
        shaped.simulate_shaped(bench["setting"], bench["arc"], c_only, [point(bench, SLOWEST_S)], bench["derate"])

    # a device card that ngspice cannot read
    broken = tmp_path / "broken.spice"
    device = next(index for index, line in enumerate(lines) if line.startswith("X"))
    broken.write_text("\n".join(lines[:device] + ["X0 A X sky130_fd_pr__nowhere w=1"] + lines[device + 1:]) + "\n")
    with pytest.raises(CharError, match="the shaped-input run failed") as failure:
        shaped.simulate_shaped(bench["setting"], bench["arc"], broken, [point(bench, SLOWEST_S)], bench["derate"])
    assert XOR2 in str(failure.value)


def test_a_row_point_just_past_one_percent_is_off_target():
    def entry(input_s):
        return shaped.ShapedPoint(1e-9, 1e-15, 1e-14, 2e-10, 1e-10, input_s, 40, "none")

    inside, past, below, missing = entry(1.0099e-9), entry(1.0101e-9), entry(0.9899e-9), entry(float("nan"))
    assert shaped.off_target([inside], 1e-9) == []
    assert shaped.off_target([inside, past, below], 1e-9) == [past, below]
    assert shaped.off_target([below, inside, past], 1e-9) == [below, past]
    # a transition that was not measured is never on target
    assert shaped.off_target([missing], 1e-9) == [missing]
