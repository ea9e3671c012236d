from pathlib import Path

import pytest

from parload import kitfiles
from parload.benches import playback as pb
from parload.benches.playback import PlaybackError, playback, playback_error_pct
from parload.spice import RunCount

CASES = Path(__file__).parent / "cases" / "playback"
NETLIST = Path(__file__).parent / "fixtures" / "playback" / "sky130_fd_sc_hdll__xor2_1.spice"
GOOD_LOG = CASES / "noload_tt.log"
SHORT_LOG = CASES / "short_window.log"


def tt_header(folder: Path) -> Path:
    text = (CASES / "header_tt.spice").read_text().replace("$PDK_ROOT", str(kitfiles.pdk_root()))
    path = folder / "header_tt.spice"
    path.write_text(text)
    return path


def point(extracted: float, model: float) -> dict:
    return {"width_um": 0.14, "spacing_um": 0.14, "extracted_af_per_um": extracted, "model_af_per_um": model}


# hand calculation

def test_error_pct_hand_values():
    assert playback_error_pct(110.0, 100.0, 50.0) == pytest.approx(20.0)
    assert playback_error_pct(90.0, 100.0, 50.0) == pytest.approx(20.0)
    assert playback_error_pct(100.5, 100.0, 60.0) == pytest.approx(1.25)


@pytest.mark.parametrize("noload", [100.0, 100.5])
def test_wire_share_not_positive_raises(noload):
    with pytest.raises(ValueError, match="wire share"):
        playback_error_pct(120.0, 100.0, noload)


def test_wire_share_just_positive_passes():
    assert playback_error_pct(100.0005, 100.0, 99.999) == pytest.approx(50.0)


@pytest.mark.parametrize("delay", [float("nan"), float("inf")])
def test_error_pct_non_finite_raises(delay):
    with pytest.raises(ValueError, match="finite"):
        playback_error_pct(delay, 100.0, 50.0)


# worst over points and edges

NOLOAD = {"rise": 100.0, "fall": 100.0}
NINE_FIVE = [{"rise": 200.0, "fall": 200.0}, {"rise": 209.0, "fall": 195.0}]
FIVE_TEN = [{"rise": 300.0, "fall": 300.0}, {"rise": 290.0, "fall": 280.0}]
FIFTEEN_FIVE = [{"rise": 300.0, "fall": 300.0}, {"rise": 270.0, "fall": 290.0}]


def test_worst_in_first_point():
    points = [point(150.0, 157.5), point(150.0, 142.5)]
    results, worst = pb.summarize(points, NOLOAD, FIVE_TEN + NINE_FIVE)
    assert worst == {"point": 0, "edge": "fall", "error_pct": pytest.approx(10.0)}
    assert results[1]["error_pct"] == {"rise": pytest.approx(9.0), "fall": pytest.approx(5.0)}


def test_worst_in_last_point():
    points = [point(150.0, 142.5), point(150.0, 157.5)]
    results, worst = pb.summarize(points, NOLOAD, NINE_FIVE + FIFTEEN_FIVE)
    assert worst == {"point": 1, "edge": "rise", "error_pct": pytest.approx(15.0)}
    assert results[0]["wire_ps"] == {"rise": 100.0, "fall": 100.0}


# ngspice output

def test_parse_saved_log():
    log = GOOD_LOG.read_text()
    values, failed = pb.parse_measurements(log)
    assert failed == set()
    assert values == {"rise0": 1.213989e-10, "fall0": 1.841772e-10, "endrise0": 1.8, "endfall0": -5.871494e-08}
    assert pb.elapsed_seconds(log) == 0.670


def test_failed_measurement_raises():
    values, failed = pb.parse_measurements(SHORT_LOG.read_text())
    assert failed == {"rise1", "fall1"}
    assert pb.require(values, failed, ["rise0", "endrise1"]) == {"rise0": 1.213989e-10, "endrise1": 0.1047936}
    with pytest.raises(PlaybackError, match="failed: rise1"):
        pb.require(values, failed, ["rise0", "rise1"])


def test_missing_measurement_raises():
    values, failed = pb.parse_measurements(GOOD_LOG.read_text())
    with pytest.raises(PlaybackError, match="missing: rise1"):
        pb.require(values, failed, ["rise0", "rise1"])


@pytest.mark.parametrize("old, new, message", [
    ("1.213989e-10 targ", "1.21x989e-10 targ", "no number"),
    ("1.213989e-10 targ", "nan targ", "rise0 = nan"),
    ("endfall0            =  -5.871494e-08", "endfall0 -5.871494e-08", "unparsed"),
    ("endrise0 ", "rise0 ", "twice"),
    ("Measurements for Transient Analysis", "", "no transient measurement section"),
    ("Using KLU", "Error: no such vector r0_9\nUsing KLU", "no such vector"),
    ("Initial Transient Solution", "doAnalyses: TRAN:  Timestep too small", "Timestep too small"),
])
def test_garbled_log_raises(old, new, message):
    log = GOOD_LOG.read_text()
    assert old in log
    with pytest.raises(PlaybackError, match=message):
        pb.parse_measurements(log.replace(old, new, 1))


def test_log_cut_in_measurements_raises():
    log = GOOD_LOG.read_text()
    with pytest.raises(PlaybackError, match="ends inside"):
        pb.parse_measurements(log[:log.index("Total analysis time")])


def test_empty_log_raises():
    with pytest.raises(PlaybackError, match="no transient measurement section"):
        pb.parse_measurements("")
    with pytest.raises(PlaybackError, match="elapsed"):
        pb.elapsed_seconds("")


# limits of the window and the segment count

@pytest.mark.parametrize("rise, fall, done", [
    (0.9, 0.9, True),
    (0.8999, 0.9, False),
    (0.9, 0.9001, False),
])
def test_window_finished_at_half_swing(rise, fall, done):
    ends = {"endrise0": 1.8, "endfall0": 0.0, "endrise1": rise, "endfall1": fall}
    assert pb.finished(ends, 2, 1.8) is done


def test_segment_change_limit():
    change = pb.segment_change_pct({"rise": 1000.0, "fall": 200.0}, {"rise": 1000.0, "fall": 201.0})
    assert change == {"rise": 0.0, "fall": pytest.approx(0.5)}
    assert not pb.segments_converged({"rise": 0.0, "fall": 0.5})
    assert pb.segments_converged({"rise": 0.0, "fall": 0.4999})
    assert not pb.segments_converged({"rise": 0.5001, "fall": 0.0})


def test_deck_line_values(tmp_path):
    deck = tmp_path / "deck.sp"
    pb.write_deck(deck, [pb.Stage("no load"), pb.Stage("line", 0.14, 150.0, 8)], NETLIST,
                  CASES / "header_tt.spice", 1.8, 0.125, 1000.0, 20000.0, 50.0)
    text = deck.read_text()
    assert text.startswith("* playback of sky130_fd_sc_hdll__xor2_1")
    resistors = [line.split() for line in text.splitlines() if line.startswith("rr1_")]
    capacitors = [line.split() for line in text.splitlines() if line.startswith("cr1_")]
    assert len(resistors) == 8 and len(capacitors) == 9
    assert sum(float(fields[3]) for fields in resistors) == pytest.approx(0.125 * 1000.0 / 0.14)
    assert sum(float(fields[3]) for fields in capacitors) == pytest.approx(150e-15, abs=0)
    assert float(capacitors[0][3]) == pytest.approx(float(capacitors[1][3]) / 2)
    assert ".tran 50p 20200p" in text


# inputs rejected before any run

@pytest.mark.parametrize("segments", [7, 257])
def test_segments_out_of_range_raise(tmp_path, segments):
    with pytest.raises(ValueError, match="segments"):
        playback(NETLIST, tt_header(tmp_path), 1.8, [point(150.0, 157.5)], 0.125, 1000.0, tmp_path, segments)


def test_header_vdd_mismatch_raises(tmp_path):
    with pytest.raises(PlaybackError, match="disagrees"):
        playback(NETLIST, tt_header(tmp_path), 1.44, [point(150.0, 157.5)], 0.125, 1000.0, tmp_path)


def test_wrong_cell_pins_raise(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST.read_text().replace("A B VGND VNB VPB VPWR X", "B A VGND VNB VPB VPWR X", 1))
    with pytest.raises(PlaybackError, match="pins"):
        playback(netlist, tt_header(tmp_path), 1.8, [point(150.0, 157.5)], 0.125, 1000.0, tmp_path)


@pytest.mark.parametrize("key", ["width_um", "extracted_af_per_um", "model_af_per_um"])
def test_non_positive_point_raises(tmp_path, key):
    bad = dict(point(150.0, 157.5), **{key: 0.0})
    with pytest.raises(ValueError, match=key):
        playback(NETLIST, tt_header(tmp_path), 1.8, [bad], 0.125, 1000.0, tmp_path)


@pytest.mark.parametrize("noload", [{"rise": 120.0}, {"rise": 120.0, "fall": 0.0}, {"rise": 120.0, "fall": "184"}])
def test_garbled_shared_noload_raises(tmp_path, noload):
    with pytest.raises(ValueError, match="no-load"):
        playback(NETLIST, tt_header(tmp_path), 1.8, [point(150.0, 157.5)], 0.125, 1000.0, tmp_path, noload=noload)


# one ngspice playback at tt

def test_twenty_percent_capacitance_error_at_tt(tmp_path):
    # an elmore line, (R_driver + R_line / 2) * C_line, makes the wire share proportional to C,
    # so a 20% capacitance error should read 20% of the share; the cell's driver is not a
    # linear resistor, which moves the figure by a point or two but not by a factor of 2
    result = playback(NETLIST, tt_header(tmp_path), 1.8, [point(150.0, 180.0)], 0.125, 1000.0, tmp_path / "run")

    assert result["segments"] == 8
    assert max(result["segment_check"]["change_pct"].values()) < 0.5
    errors = result["points"][0]["error_pct"]
    for edge in ("rise", "fall"):
        assert errors[edge] == pytest.approx(20.0, abs=2.0)
        assert result["points"][0]["wire_ps"][edge] > 2 * result["noload_ps"][edge]
    assert result["worst_pct"] == max(errors.values())

    # one process for the cell alone and one for two lines and the doubled check line, two edges each
    assert result["count"]["processes"] == len(result["runs"]) == 2
    assert result["count"]["core_seconds"] == pytest.approx(sum(run["core_seconds"] for run in result["runs"]))
    assert result["count_line"].startswith("playback header_tt: 8 runs in 2 transients, 2 ngspice processes, ")


def test_short_window_doubles(tmp_path):
    # the no-load fall delay of about 184 ps ends past a 50 ps and a 100 ps window
    count = RunCount("playback", "tt")
    (noload,), runs = pb.simulate([pb.Stage("no load")], NETLIST, tt_header(tmp_path), 1.8, 1.0, 1.0, tmp_path,
                                  "short", 50.0, 100, count)
    assert [run["window_ps"] for run in runs] == [50.0, 100.0, 200.0]
    assert "failed!" in (tmp_path / "short_0.log").read_text()
    assert noload["rise"] > 0 and noload["fall"] > noload["rise"]
    assert count.line().startswith("playback tt: 6 runs in 3 transients, 3 ngspice processes, ")
