import re
from pathlib import Path

import numpy as np
import pytest

from parload.driver.runs import (SETTLED_SHARE, SETTLED_TAIL_S, DriverError, load_tables, models_key, save_tables, settled,
                                 volt_grid)
from parload.driver.table import DriverSource, DriverTable, OutputStage, TableError, fit_thevenin, table_difference

HEADER = Path(__file__).parent / "cases" / "playback" / "header_tt.spice"
VDD = 1.8


# a small table whose corner values all differ, in units of 0.1 mA

TIMES = [0.0, 10e-12, 30e-12]
VOLTS = [0.0, 0.9, 1.8]
UNIT = 1e-4
VALUES = [[1.0, 2.0, 4.0],
          [7.0, 11.0, 16.0],
          [22.0, 29.0, 37.0]]


def small(edge="rise", arc="small"):
    return DriverTable(arc, edge, VDD, 10e-12, 12.5e-12, TIMES, VOLTS, np.array(VALUES) * UNIT)


def test_bilinear_off_grid():
    table = small()

    # first interval of each axis: time share 0.4, voltage share 1/3
    value, slope = table.current(4e-12, 0.3)
    assert value == pytest.approx((3.4 + 2.2 / 3) * UNIT, rel=1e-12)
    assert slope == pytest.approx(2.2 / 0.9 * UNIT, rel=1e-12)

    # last interval of each axis: time share 0.75, voltage share 1/3
    value, slope = table.current(25e-12, 1.2)
    assert value == pytest.approx((24.5 + 7.25 / 3) * UNIT, rel=1e-12)
    assert slope == pytest.approx(7.25 / 0.9 * UNIT, rel=1e-12)


def test_hold_outside_the_time_span():
    table = small()
    assert table.current(-5e-12, 0.45)[0] == pytest.approx(1.5 * UNIT, rel=1e-12)
    assert table.current(1e-9, 0.45)[0] == pytest.approx(25.5 * UNIT, rel=1e-12)
    assert table.settled(0.45) == pytest.approx(25.5 * UNIT, rel=1e-12)


def test_slope_extends_past_the_outer_voltages():
    table = small()
    assert table.current(0.0, -0.18) == pytest.approx((0.8 * UNIT, UNIT / 0.9), rel=1e-12)
    assert table.current(0.0, 1.98) == pytest.approx((4.4 * UNIT, 2 * UNIT / 0.9), rel=1e-12)
    assert table.current(30e-12, 2.7) == pytest.approx((45.0 * UNIT, 8 * UNIT / 0.9), rel=1e-12)


@pytest.mark.parametrize("change", [
    {"output_edge": "high"},
    {"time_s": [0.0, 30e-12, 10e-12]},
    {"time_s": [0.0]},
    {"volts": [0.0, 0.9, 0.9]},
    {"current_a": np.zeros((3, 2))},
    {"current_a": np.array([[1.0, 2.0, np.nan]] * 3)},
])
def test_garbled_tables_fail(change):
    fields = {"arc": "small", "output_edge": "rise", "vdd": VDD, "slew_s": 10e-12, "ramp_s": 12.5e-12,
              "time_s": TIMES, "volts": VOLTS, "current_a": np.array(VALUES) * UNIT}
    with pytest.raises(TableError, match="small"):
        DriverTable(**{**fields, **change})


# a driver source switching tables

def test_source_switches_tables_at_their_starts():
    first, second = small(arc="first"), DriverTable("second", "fall", VDD, 10e-12, 20e-12, TIMES, VOLTS,
                                                    -np.array(VALUES) * UNIT)
    source = DriverSource("drv", [(50e-12, first), (400e-12, second)])
    assert source.corners_s == pytest.approx([50e-12, 62.5e-12, 400e-12, 420e-12], rel=1e-12, abs=0)
    assert source.current(0.0, 0.9) == first.current(-50e-12, 0.9)
    assert source.current(60e-12, 0.9) == first.current(60e-12 - 50e-12, 0.9)
    assert source.current(399e-12, 0.9) == first.current(399e-12 - 50e-12, 0.9)
    assert source.current(400e-12, 0.9) == second.current(0.0, 0.9)
    assert source.current(420e-12, 1.2) == second.current(420e-12 - 400e-12, 1.2)


def test_source_refuses_a_handover_before_the_table_settles():
    # the small table moves up to its last row, 30 ps after its start
    assert small().settle_s() == pytest.approx(30e-12, abs=0)
    DriverSource("drv", [(50e-12, small()), (80.1e-12, small("fall"))])
    with pytest.raises(TableError, match="before .* settles"):
        DriverSource("drv", [(50e-12, small()), (79.9e-12, small("fall"))])


def test_settle_time_of_a_table_that_settles_early():
    values = np.array(VALUES, dtype=float)
    values[2] = values[1] * (1.0 + 0.004 * 37.0 / 16.0 / 2.0)
    table = DriverTable("early", "rise", VDD, 10e-12, 12.5e-12, TIMES, VOLTS, values * UNIT)
    assert table.settle_s() == pytest.approx(10e-12, abs=0)


@pytest.mark.parametrize("starts", [(50e-12, 50e-12), (400e-12, 50e-12)])
def test_source_refuses_starts_not_strictly_rising(starts):
    with pytest.raises(TableError, match="not strictly rising"):
        DriverSource("drv", [(starts[0], small()), (starts[1], small())])
    with pytest.raises(TableError, match="no table"):
        DriverSource("drv", [])


# thevenin fit on a table made from a known ramp behind a resistance

R_OHM, DELAY_S, RAMP_S = 2000.0, 31.3e-12, 100e-12


def synthetic(edge):
    time = np.linspace(0.0, 600e-12, 241)
    share = np.clip((time - DELAY_S) / RAMP_S, 0.0, 1.0)
    open_circuit = VDD * share if edge == "rise" else VDD * (1.0 - share)
    volts = np.array(volt_grid(VDD))
    current = (open_circuit[:, None] - volts[None, :]) / R_OHM
    return DriverTable("synthetic", edge, VDD, 80e-12, RAMP_S, time, volts, current)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fit_thevenin_recovers_the_source(edge):
    fitted = fit_thevenin(synthetic(edge))
    assert fitted.resistance_ohm == pytest.approx(R_OHM, rel=0.01)
    assert fitted.delay_s == pytest.approx(DELAY_S, rel=0.01, abs=0)
    assert fitted.ramp_s == pytest.approx(RAMP_S, rel=0.01, abs=0)
    assert (fitted.from_v, fitted.to_v) == ((0.0, VDD) if edge == "rise" else (VDD, 0.0))


def test_fit_thevenin_refuses_the_other_sense():
    table = synthetic("rise")
    table.output_edge = "fall"
    with pytest.raises(TableError, match="way of its edge"):
        fit_thevenin(table)
    table.current_a = np.zeros_like(table.current_a)
    with pytest.raises(TableError, match="way of its edge"):
        fit_thevenin(table)


def test_save_and_load_tables(tmp_path):
    tables = [small(arc="one"), synthetic("fall")]
    path = tmp_path / "table-key.npz"
    save_tables(path, tables)
    assert sorted(item.name for item in tmp_path.iterdir()) == ["table-key.npz"]
    loaded = load_tables(path)
    assert len(loaded) == 2
    for before, after in zip(tables, loaded):
        for name in ("arc", "output_edge", "vdd", "slew_s", "ramp_s"):
            assert getattr(after, name) == getattr(before, name)
        for name in ("time_s", "volts", "current_a"):
            assert np.array_equal(getattr(after, name), getattr(before, name))


# settling of a window's last tenth

def settling(move):
    # the last tenth of 2 ns, 0.2 ns, is longer than the least tail
    time = np.linspace(0.0, 2e-9, 101)
    current = np.zeros((101, 2))
    current[:, 0] = np.minimum(time / 0.2e-9, 1.0) * 1e-3
    current[:, 1] = 0.5e-3
    current[85, 1] = 0.9e-3
    current[95, 1] += move * 1e-3
    return current, time


def test_settled_share_limit():
    assert settled(*settling(1.02 * SETTLED_SHARE)) == pytest.approx(1.02 * SETTLED_SHARE, rel=1e-9)
    assert settled(*settling(1.02 * SETTLED_SHARE)) > SETTLED_SHARE
    assert settled(*settling(0.98 * SETTLED_SHARE)) <= SETTLED_SHARE
    with pytest.raises(DriverError, match="zero"):
        settled(np.zeros((101, 2)), np.linspace(0.0, 1e-9, 101))


def test_short_window_is_judged_over_the_least_tail():
    # 0.5 ns: a move 0.1 ns before the end lies outside the last tenth but inside SETTLED_TAIL_S
    time = np.linspace(0.0, 0.5e-9, 101)
    current = np.full((101, 2), 1e-3)
    current[80, 1] += 1.02 * SETTLED_SHARE * 1e-3
    assert time[80] < time[-1] - 0.1 * time[-1]
    assert time[80] >= time[-1] - SETTLED_TAIL_S
    assert settled(current, time) > SETTLED_SHARE
    current[60, 1] = current[80, 1]
    current[80, 1] = 1e-3
    assert time[60] < time[-1] - SETTLED_TAIL_S
    assert settled(current, time) <= SETTLED_SHARE


def test_volt_grid():
    grid = volt_grid(VDD)
    assert len(grid) == 15
    assert grid[0] == pytest.approx(-0.18) and grid[-1] == pytest.approx(1.98)
    assert grid[1] == 0.0 and grid[13] == VDD
    assert np.allclose(np.diff(grid[1:14]), VDD / 12)


# model keys

def test_models_key():
    text = HEADER.read_text()
    quoted = re.sub(r"^\.include (\S+)", r'.include "\1"', text, flags=re.MULTILINE)
    quoted = quoted.replace(".param vdd=1.8", ".param vdd=1.80").replace(".option seed=1", ".option seed=7")
    assert quoted != text and quoted.count('"') == 2 * text.count(".include")
    assert models_key(quoted) == models_key(text)

    other = text.replace("corners/tt.spice", "corners/ss.spice")
    assert other != text and models_key(other) != models_key(text)
    assert models_key(text.replace("vdd=1.8", "vdd=1.95")) != models_key(text)
    # an option other than the seed moves a table, so it changes the key
    assert models_key(text + ".option reltol=1e-3\n") != models_key(text)
    assert models_key(text.replace(".option seed=1", ".option seed=1 reltol=1e-3")) != models_key(text)

    bare = "\n".join(line for line in text.splitlines() if not line.startswith(".include"))
    with pytest.raises(DriverError, match="no model file"):
        models_key(bare)


# the output stage's table

def stage_current(gate_v, out_v):
    # bilinear, so the table's interpolation is exact inside each cell; every corner of every cell differs
    return 1e-4 * (0.3 + 0.7 * gate_v - 1.1 * out_v + 0.9 * gate_v * out_v)


def stage_table():
    gates = np.array([0.0, 0.4, 1.0, 1.8])
    outs = np.array([-0.2, 0.5, 1.3, 2.0])
    return OutputStage("nokit stage", 1.8, gates, outs, np.array([[stage_current(g, o) for o in outs] for g in gates]))


@pytest.mark.parametrize("gate_v, out_v", [(0.2, 0.1), (0.7, 1.0), (1.5, 1.9), (1.79, 1.31)])
def test_stage_off_grid_in_both_voltages(gate_v, out_v):
    # the last two points lie in the last interval of both axes
    current, by_gate, by_out = stage_table().current(gate_v, out_v)
    assert current == pytest.approx(stage_current(gate_v, out_v), rel=1e-12)
    assert by_gate == pytest.approx(1e-4 * (0.7 + 0.9 * out_v), rel=1e-12)
    assert by_out == pytest.approx(1e-4 * (-1.1 + 0.9 * gate_v), rel=1e-12)


def test_stage_corners_all_differ():
    values = stage_table().current_a.ravel()
    assert len(set(np.round(values, 15))) == len(values)


def test_stage_extends_its_outer_slopes():
    table = stage_table()
    # past the last gate and output voltages the last cell's bilinear form goes on
    assert table.current(2.2, 2.4)[0] == pytest.approx(stage_current(2.2, 2.4), rel=1e-12)
    assert table.current(-0.3, -0.5)[0] == pytest.approx(stage_current(-0.3, -0.5), rel=1e-12)


@pytest.mark.parametrize("change", ["shape", "order", "nan"])
def test_garbled_stage_fails(change):
    gates = np.array([0.0, 0.9, 1.8])
    outs = np.array([0.0, 0.9, 1.8])
    current = np.ones((3, 3))
    if change == "shape":
        current = np.ones((3, 2))
    elif change == "order":
        gates = gates[::-1]
    else:
        current[1, 1] = np.nan
    with pytest.raises(TableError):
        OutputStage("nokit stage", 1.8, gates, outs, current)


@pytest.mark.parametrize("low, high, inverting", [(1e-4, -1e-4, True), (-1e-4, 1e-4, False)])
def test_stage_sense_in_both_orders(low, high, inverting):
    volts = np.array([0.0, 1.8])
    table = OutputStage("nokit stage", 1.8, volts, volts, np.array([[low, low], [high, high]]))
    assert table.inverting() is inverting


def test_stage_without_a_sense_fails():
    volts = np.array([0.0, 1.8])
    table = OutputStage("nokit stage", 1.8, volts, volts, np.full((2, 2), 1e-4))
    with pytest.raises(TableError, match="which is no stage"):
        table.inverting()


# two runs of one table

def two_tables(change=None, last_s=None):
    time = np.linspace(0.0, 1e-9, 11)
    volts = np.array([0.0, 0.9, 1.8])
    current = np.outer(np.tanh(time / 2e-10), [1e-4, 5e-5, 0.0]) - np.outer(np.ones_like(time), [0.0, 0.0, 1e-5])
    reference = DriverTable("nokit reference", "rise", 1.8, 1e-11, 1.25e-11, time, volts, current)
    other = current.copy()
    if change is not None:
        row, column, share = change
        other[row, column] += share * np.max(np.abs(current))
    keep = time <= (last_s if last_s is not None else time[-1])
    return reference, DriverTable("nokit other", "rise", 1.8, 1e-11, 1.25e-11, time[keep], volts, other[keep])


def test_same_table_differs_by_nothing():
    assert table_difference(*two_tables()) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("row, column", [(0, 0), (10, 2), (4, 1)])
def test_difference_found_wherever_it_is(row, column):
    # just past the benchmark's 0.5%, at the first, the last and an inner point
    assert table_difference(*two_tables((row, column, 0.0051))) == pytest.approx(0.0051, rel=1e-9)


def test_shorter_table_holds_its_last_row():
    reference, other = two_tables(last_s=0.6e-9)
    expected = np.max(np.abs(reference.current_a[-1] - reference.current_a[6])) / np.max(np.abs(reference.current_a))
    assert table_difference(reference, other) == pytest.approx(expected, rel=1e-9)


def test_difference_of_other_voltages_fails():
    reference, other = two_tables()
    other.volts = other.volts + 0.1
    with pytest.raises(TableError, match="not the edge and held voltages"):
        table_difference(reference, other)
