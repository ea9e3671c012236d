import math
from pathlib import Path

import numpy as np
import pytest

from parload.measure import crossing_s, line_current
from parload.spice import SpiceError, read_data, run_deck

CASES = Path(__file__).parent / "cases" / "spice"
RC_LINE = CASES / "rc_line.sp"

# rc_line.sp by hand: 1.8 V ramp of 10 ps from 1 ns into 1 kohm + 1 kohm and 1 pF
VDD = 1.8
START_S = 1e-9
RAMP_S = 10e-12
TAU_S = 2e-9
LOAD_F = 1e-12
TOTAL_OHM = 2e3
STOP_S = 20e-9
# a straight ramp of length T delays the exponential by tau * ln((tau / T) (exp(T / tau) - 1)), about T / 2
RAMP_FACTOR = TAU_S / RAMP_S * math.expm1(RAMP_S / TAU_S)


def far_end_hand(time_s: float) -> float:
    return VDD * (1.0 - RAMP_FACTOR * math.exp(-(time_s - START_S) / TAU_S))


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    return run_deck(RC_LINE, tmp_path_factory.mktemp("rc_line"), ["in", "drv", "XLINE.N1"], ["vsense"])


# rc section against the closed form

def test_far_end_voltages(rc_run):
    waveform = rc_run.waveform
    for time_s in (2e-9, 3e-9, 5e-9, 10e-9):
        assert np.interp(time_s, waveform.time_s, waveform.voltage("xline.n1")) == pytest.approx(
            far_end_hand(time_s), rel=1e-5)


def test_settled_voltage(rc_run):
    waveform = rc_run.waveform
    assert waveform.time_s[-1] == pytest.approx(STOP_S, rel=1e-12)
    assert waveform.voltage("xline.n1")[-1] == pytest.approx(far_end_hand(STOP_S), rel=1e-5)


def test_time_constant(rc_run):
    waveform = rc_run.waveform
    crossing = crossing_s(waveform.time_s, waveform.voltage("xline.n1"), VDD * (1.0 - math.exp(-1.0)), "rise")
    assert crossing - START_S == pytest.approx(TAU_S, rel=0.01)


def test_sense_current(rc_run):
    waveform = rc_run.waveform
    current = waveform.current("vsense")
    charging = waveform.time_s > START_S
    assert np.all(current[charging] > 0)
    expected = (waveform.voltage("in") - waveform.voltage("xline.n1")) / TOTAL_OHM
    assert np.allclose(current, expected, rtol=1e-6, atol=1e-12)
    assert np.allclose(waveform.voltage("drv"), (waveform.voltage("in") + waveform.voltage("xline.n1")) / 2)


def test_line_charge(rc_run):
    waveform = rc_run.waveform
    figures = line_current(waveform, "vsense", 0.0, STOP_S)
    charge_c = LOAD_F * far_end_hand(STOP_S)
    assert figures.average_a * STOP_S == pytest.approx(charge_c, rel=1e-5)
    assert figures.peak_a == pytest.approx((VDD - far_end_hand(START_S + RAMP_S)) / TOTAL_OHM, rel=1e-5)


def test_run_files_and_counts(rc_run):
    run_dir = rc_run.log_path.parent
    assert rc_run.log_path.name == "run.log"
    assert (run_dir / ".spiceinit").read_text() == "set num_threads=1\n"
    assert f'.include "{RC_LINE.resolve()}"' in (run_dir / "run.sp").read_text()
    assert rc_run.timepoints == len(rc_run.waveform.time_s)
    assert rc_run.core_seconds > 0


# failures

def test_rejected_deck(tmp_path):
    with pytest.raises(SpiceError, match=r"rejected\.sp.*Error.*run\.log"):
        run_deck(CASES / "rejected.sp", tmp_path, ["drv"], [])


def test_missing_node_after_good_run(tmp_path):
    run_deck(RC_LINE, tmp_path, ["xline.n1"], [])
    with pytest.raises(SpiceError, match=r"no such vector xline\.n9"):
        run_deck(RC_LINE, tmp_path, ["xline.n9"], [])


def test_missing_source(tmp_path):
    with pytest.raises(SpiceError, match="vdrive"):
        run_deck(RC_LINE, tmp_path, [], ["vdrive"])


def test_singular_matrix(tmp_path):
    with pytest.raises(SpiceError, match="singular"):
        run_deck(CASES / "singular.sp", tmp_path, ["mid"], [])


def test_title_not_a_comment(tmp_path):
    with pytest.raises(SpiceError, match="title line"):
        run_deck(CASES / "bare_title.sp", tmp_path, ["drv"], [])


def test_missing_deck(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        run_deck(CASES / "nodeck.sp", tmp_path, ["drv"], [])


def test_ngspice_not_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        run_deck(RC_LINE, tmp_path, ["drv"], [])


# output file

HEADER = " time                   v(a)                   i(vs)\n"


def data_file(tmp_path, rows: str, header: str = HEADER) -> Path:
    path = tmp_path / "run.data"
    path.write_text(header + rows)
    return path


def test_exact_duplicate_row_dropped(tmp_path):
    path = data_file(tmp_path, " 0 0 0\n 1e-9 0.5 1e-3\n 1e-9 0.5 1e-3\n 2e-9 1 0\n")
    waveform = read_data(path, ["a"], ["vs"])
    assert list(waveform.time_s) == [0.0, 1e-9, 2e-9]
    assert list(waveform.current("vs")) == [0.0, 1e-3, 0.0]


def test_duplicate_time_with_other_values(tmp_path):
    path = data_file(tmp_path, " 0 0 0\n 1e-9 0.5 1e-3\n 1e-9 0.6 1e-3\n 2e-9 1 0\n")
    with pytest.raises(SpiceError, match="line 4: time"):
        read_data(path, ["a"], ["vs"])


def test_falling_time(tmp_path):
    path = data_file(tmp_path, " 0 0 0\n 2e-9 0.5 1e-3\n 1e-9 0.6 1e-3\n")
    with pytest.raises(SpiceError, match="does not follow"):
        read_data(path, ["a"], ["vs"])


@pytest.mark.parametrize("row", [" 1e-9 nan 0\n", " 1e-9 0.5 inf\n"])
def test_non_finite_value(tmp_path, row):
    with pytest.raises(SpiceError, match="not finite"):
        read_data(data_file(tmp_path, " 0 0 0\n" + row), ["a"], ["vs"])


@pytest.mark.parametrize("row", [" 1e-9 0.5x 0\n", " 1e-9 0.5\n", "\n"])
def test_garbled_row(tmp_path, row):
    with pytest.raises(SpiceError, match="line 3"):
        read_data(data_file(tmp_path, " 0 0 0\n" + row + " 2e-9 1 0\n"), ["a"], ["vs"])


def test_header_lacks_vector(tmp_path):
    with pytest.raises(SpiceError, match=r"lacks v\(b\)"):
        read_data(data_file(tmp_path, " 0 0 0\n 1e-9 1 0\n"), ["a", "b"], ["vs"])


def test_header_without_time(tmp_path):
    with pytest.raises(SpiceError, match="begin with time"):
        read_data(data_file(tmp_path, " 0 0 0\n", header=" 0 0 0\n"), ["a"], ["vs"])


def test_empty_and_missing_output(tmp_path):
    with pytest.raises(SpiceError, match="empty"):
        read_data(data_file(tmp_path, "", header=""), ["a"], [])
    with pytest.raises(SpiceError, match="1 time points"):
        read_data(data_file(tmp_path, " 0 0 0\n"), ["a"], [])
    with pytest.raises(SpiceError, match="no output file"):
        read_data(tmp_path / "none.data", ["a"], [])
