import re
from pathlib import Path

import numpy as np
import pytest

from parload.driver.runs import (SETTLED_SHARE, DriverError, load_tables, models_key, save_tables, settled,
                                 volt_grid)
from parload.driver.table import DriverSource, DriverTable, TableError, fit_thevenin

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
    time = np.linspace(0.0, 1e-9, 101)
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
