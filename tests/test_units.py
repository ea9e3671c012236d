import gzip
import math
import re

import pytest

from parload import kitfiles
from parload.units import library_transition, measured_transition, ramp_full_swing

HDLL_DERATE = 0.75
HD_DERATE = 1.0

DERATE_LINE = re.compile(r"^\s*slew_derate_from_library\s*:\s*([0-9.eE+-]+)\s*;")
HEADER_LINES = 400


def header_derate(lines) -> float:
    found = []
    for number, line in enumerate(lines):
        if number >= HEADER_LINES:
            break
        match = DERATE_LINE.match(line)
        if match:
            found.append(float(match.group(1)))
    assert len(found) == 1, f"slew_derate_from_library found {len(found)} times in the first {HEADER_LINES} lines"
    return found[0]


# kit headers

def test_hdll_header_derate():
    path = kitfiles.pdk_root() / "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"
    with gzip.open(path, "rt") as lines:
        assert header_derate(lines) == HDLL_DERATE


def test_hd_header_derate():
    path = kitfiles.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    with open(path) as lines:
        assert header_derate(lines) == HD_DERATE


# hand conversions

def test_hdll_measured_to_library():
    # a missing derate gives 75 ps, one applied twice 133 ps, one applied the wrong way 56.25 ps
    assert library_transition(75e-12, HDLL_DERATE) == pytest.approx(100e-12, rel=1e-12)


def test_hd_measured_to_library():
    # hd's derate of 1.0 leaves the time as measured; hdll's 0.75 here would give 100 ps
    assert library_transition(75e-12, HD_DERATE) == pytest.approx(75e-12, rel=1e-12)


def test_hdll_library_to_measured():
    assert measured_transition(100e-12, HDLL_DERATE) == pytest.approx(75e-12, rel=1e-12)


@pytest.mark.parametrize("derate", [HDLL_DERATE, HD_DERATE, 0.6, 1e-3])
@pytest.mark.parametrize("measured_s", [0.0, 1e-12, 37.5e-12, 2.2e-9])
def test_round_trip(measured_s, derate):
    library_s = library_transition(measured_s, derate)
    assert measured_transition(library_s, derate) == pytest.approx(measured_s, rel=1e-12, abs=0.0)


# input ramps

def test_hdll_ramp_20_80():
    # 1.5 ns library point: 1.125 ns between 20% and 80%, so 1.875 ns from 0 to 100%
    assert ramp_full_swing(1.5e-9, HDLL_DERATE, 20.0, 80.0) == pytest.approx(1.875e-9, rel=1e-12)


def test_hd_ramp_20_80():
    assert ramp_full_swing(1.5e-9, HD_DERATE, 20.0, 80.0) == pytest.approx(2.5e-9, rel=1e-12)


def test_ramp_10_90_and_full():
    assert ramp_full_swing(80e-12, HD_DERATE, 10.0, 90.0) == pytest.approx(100e-12, rel=1e-12)
    assert ramp_full_swing(80e-12, HDLL_DERATE, 0.0, 100.0) == pytest.approx(60e-12, rel=1e-12)


def test_ramp_thresholds_agree_with_straight_line():
    full_s = ramp_full_swing(400e-12, HDLL_DERATE, 20.0, 80.0)
    assert (0.8 - 0.2) * full_s == pytest.approx(measured_transition(400e-12, HDLL_DERATE), rel=1e-12)


# errors

@pytest.mark.parametrize("derate", [0.0, -0.75, 1.0000001, 1.5, math.nan, math.inf])
def test_derate_out_of_range(derate):
    with pytest.raises(ValueError, match="derate"):
        library_transition(75e-12, derate)
    with pytest.raises(ValueError, match="derate"):
        measured_transition(75e-12, derate)
    with pytest.raises(ValueError, match="derate"):
        ramp_full_swing(75e-12, derate, 20.0, 80.0)


def test_derate_just_inside_range():
    assert library_transition(1e-12, 1.0) == pytest.approx(1e-12)
    assert library_transition(1e-12, 1e-9) == pytest.approx(1e-3)


@pytest.mark.parametrize("time_s", [-1e-15, math.nan, math.inf, -math.inf])
def test_bad_time(time_s):
    with pytest.raises(ValueError, match="time"):
        library_transition(time_s, HDLL_DERATE)
    with pytest.raises(ValueError, match="time"):
        measured_transition(time_s, HDLL_DERATE)
    with pytest.raises(ValueError, match="time"):
        ramp_full_swing(time_s, HDLL_DERATE, 20.0, 80.0)


@pytest.mark.parametrize("lower, upper", [
    (80.0, 20.0), (50.0, 50.0), (-0.1, 80.0), (20.0, 100.1), (math.nan, 80.0), (20.0, math.inf)])
def test_bad_thresholds(lower, upper):
    with pytest.raises(ValueError, match="thresholds"):
        ramp_full_swing(100e-12, HDLL_DERATE, lower, upper)
