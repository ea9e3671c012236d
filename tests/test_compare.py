import numpy as np
import pytest

from parload.measure import Waveform
from parload.solver import read_deck
from parload.solver.compare import CompareError, Row, compare, figures, table, worst


def row(kind, solver, reference, mode="fixed", item="rise"):
    return Row("case", mode, kind, item, solver, reference)


def test_timing_bound_is_five_percent_or_two_ps():
    assert row("delay", 104.99e-12, 100e-12).passed
    assert not row("delay", 105.01e-12, 100e-12).passed
    assert row("slew", 94.99e-12 + 0.02e-12, 100e-12).passed
    assert not row("slew", 94.99e-12, 100e-12).passed

    # under 40 ps the 2 ps floor is the larger bound
    assert row("delay", 21.99e-12, 20e-12).passed
    assert not row("delay", 22.01e-12, 20e-12).passed
    assert not row("delay", 17.99e-12, 20e-12).passed


def test_current_bound_is_five_percent():
    assert row("rms", 1.0499e-3, 1e-3).passed
    assert not row("rms", 1.0501e-3, 1e-3).passed
    assert not row("peak", 0.9499e-3, 1e-3).passed
    assert row("average", 0.9501e-3, 1e-3).passed


def test_worst_in_both_orders():
    small, large = row("peak", 1.01, 1.0), row("peak", 0.97, 1.0)
    assert worst([small, large], "peak", "fixed") is large
    assert worst([large, small], "peak", "fixed") is large
    with pytest.raises(CompareError, match="no rms figures in adaptive mode"):
        worst([small], "rms", "adaptive")


def test_figures_missing_from_one_run_fail():
    with pytest.raises(CompareError, match="in one run and not the other"):
        compare("case", "fixed", {("delay", "rise"): 1.0}, {("delay", "rise"): 1.0, ("delay", "fall"): 1.0})


def test_table_has_a_row_per_figure_and_mode():
    rows = [row(kind, 1.01, 1.0, mode) for kind in ("delay", "slew", "average", "rms", "peak")
            for mode in ("fixed", "adaptive")]
    assert len(table(rows, ("fixed", "adaptive")).splitlines()) == 11


def test_deck_without_its_source_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* no vsrc\nv1 src 0 pwl(0 0 1n 1.8)\nr1 src far 1k\nc1 far 0 1f\n.tran 1p 2n\n.end\n")
    with pytest.raises(CompareError, match="no pwl source vsrc"):
        figures(Waveform(np.array([0.0, 1.0]), {}, {}), read_deck(path))


def test_far_end_that_never_falls_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* rise only\nvsrc src 0 pwl(0 0 1n 1.8)\nvsense src far 0\nr1 far 0 1k\n.tran 1p 2n\n.end\n")
    time = np.linspace(0.0, 2e-9, 21)
    rising = np.clip(time / 1e-9, 0.0, 1.0) * 1.8
    wave = Waveform(time, {"src": rising, "far": rising}, {"vsense": rising / 1e3})
    with pytest.raises(CompareError, match="deck.sp"):
        figures(wave, read_deck(path))


def test_run_stopped_before_the_far_end_settles_fails():
    from pathlib import Path

    from parload.solver import simulate

    circuit = read_deck(Path(__file__).parent / "cases" / "rc" / "lumped_rc.sp")
    figures(simulate(circuit).waveform, circuit)
    with pytest.raises(CompareError, match="window's end"):
        figures(simulate(circuit, stop_s=1.2e-9).waveform, circuit)
