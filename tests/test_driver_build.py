import pytest

from parload.benches.cellwire import BOUND_PCT, left_out_key, misses, report_table, unlisted


def result(cell, worst_pct):
    errors = {"delay_rise": worst_pct, "slew_rise": 1.0, "rms": 0.5, "peak": -0.5}
    return {"cell": cell, "corner": "tt", "worst_pct": worst_pct,
            "worst": {"case": "slow_rise", "line": "met1_1mm", "figure": "delay_rise", "pct": worst_pct},
            "results": [{"case": "slow_rise", "line": "met1_1mm", "error_pct": errors}]}


def test_a_cell_just_past_the_bound_is_left_out():
    inside, past = result("nokit__inside", BOUND_PCT), result("nokit__past", BOUND_PCT + 0.1)
    for results in ([inside, past], [past, inside]):
        found = misses(results)
        assert [miss["cell"] for miss in found] == ["nokit__past"]
        assert found[0]["worst_pct"] == pytest.approx(10.1)


def test_a_figure_that_is_not_a_number_is_left_out():
    assert [miss["cell"] for miss in misses([result("nokit__nan", float("nan"))])] == ["nokit__nan"]


def test_report_table_marks_figures_that_were_not_judged():
    line = report_table([result("nokit__one", 2.0)]).splitlines()[-1]
    assert line.startswith("| nokit__one | tt | slow_rise | met1_1mm | +2.00% | - | +1.00% | - | +0.50% | -0.50% |")


def test_bench_outside_the_sign_off_fails(monkeypatch, capsys, tmp_path):
    from parload.benches.cellwire import bench
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench("sky130_fd_sc_hdll__xor2_1", tmp_path) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_bench_at_a_supply_other_than_the_corner_fails(monkeypatch, capsys, tmp_path):
    from parload.benches.cellwire import bench
    for name, value in (("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_VDD", "1.7"), ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    assert bench("sky130_fd_sc_hdll__xor2_1", tmp_path) == 1
    assert "not the tt supply" in capsys.readouterr().err


def test_a_miss_must_stand_on_the_pending_list():
    listed, passing = result("nokit__listed", 12.0), result("nokit__passing", 4.0)
    summary = {"cellwire": [listed, passing], "left_out": misses([listed, passing])}
    assert unlisted(summary, {left_out_key("nokit__listed", "tt")}) == []
    problems = unlisted(summary, set())
    assert len(problems) == 1 and "nokit__listed at tt misses" in problems[0]


def test_a_row_for_a_cell_that_now_passes_must_go():
    passing = result("nokit__passing", 4.0)
    summary = {"cellwire": [passing], "left_out": misses([passing])}
    problems = unlisted(summary, {left_out_key("nokit__passing", "tt")})
    assert len(problems) == 1 and "must go" in problems[0]
    # a row for a cell or corner that this build did not compare is left alone
    assert unlisted(summary, {left_out_key("nokit__passing", "ss"), left_out_key("nokit__other", "tt")}) == []
