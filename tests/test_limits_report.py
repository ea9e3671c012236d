from types import SimpleNamespace

import pytest

from parload.config import Corner
from parload.limits import rules
from parload.limits.build import (LimitsResult, cell_record, file, modelled_rate, report_markdown, stale,
                                  unmodelled_text)

SETTINGS = {"max_capacitance_rate_mt_s": 1000}


def record(temp_c: float, em_load_f: float | None):
    slew_limit = SimpleNamespace(
        pin="Y", load_f=600e-15,
        as_dict=lambda: {"pin": "Y", "load_f": 600e-15, "binding_edge": "rise", "slew_s": 1.5e-9,
                         "max_transition_s": 1.5e-9,
                         "edges": {"rise": {"load_f": 600e-15, "arc": "B fall to Y rise (A)", "transition_s": 1.49e-9,
                                            "rounds": 7},
                                   "fall": {"load_f": 700e-15, "arc": "A rise to Y fall (B)", "transition_s": 1.4e-9,
                                            "rounds": 7}}})
    case = SimpleNamespace(label="A (B)", ramp_s=lambda: 1.25e-11, cout_f=14.7e-15)
    paths = [{"layer": layer, "rate_mt_s": 1000, "load_f": em_load_f if layer == "met2" else None,
              "binding": "via", "average_share": 0.9, "rms_share": 0.4} for layer in ("met1", "met2", "met3")]
    found = {"paths": paths, "toggle": [{"rate_mt_s": 1000, "load_f": 388e-15, "below_f": 388e-15}]}
    nldm = {"transition_s": 1.5e-9, "edge": "rise", "group": "B-Y@(A)", "error_pct": 0.1}
    counts = {"ngspice_runs": 1, "ngspice_processes": 1, "ngspice_core_seconds": 1.0, "solver_runs": 1,
              "solver_core_seconds": 1.0}
    corner = Corner("hot", "tt", 1.8, temp_c, "tt_025C_1v80")
    return cell_record("sky130_fd_sc_hdll__nand2_8", corner, slew_limit, nldm, case, found, SETTINGS, counts, 635e-15)


@pytest.mark.parametrize("temp_c, marks", [(25.0, 0), (90.1, 1), (125.0, 1), (125.1, 2), (-40.0, 0), (-40.1, 1)])
def test_the_report_carries_the_corner_marks_at_its_head(temp_c, marks):
    entry = record(temp_c, 150e-15)
    assert len(entry["marks"]) == marks
    text = report_markdown(entry, rules.entries_report(rules.read_paths()))
    head = text.split("max_capacitance:")[0]
    assert ("extrapolated" in head) == (not -40.0 <= temp_c <= 125.0)
    assert ("Tj of 90 C" in head) == (temp_c > 90.0)


@pytest.mark.parametrize("em_load_f, value, binding", [(150e-15, 150e-15, "em met2"), (None, 600e-15, "slew")])
def test_the_record_takes_max_capacitance_from_the_pick(em_load_f, value, binding):
    entry = record(25.0, em_load_f)
    assert (entry["max_capacitance_f"], entry["binding"]) == (value, binding)
    text = report_markdown(entry, rules.entries_report(rules.read_paths()))
    assert "not EM-limited below the slew limit" in text


# a rate at which the EM driver does not hold

RATES = [50, 200, 1000]
REFUSED = {"rate_mt_s": 1000, "settle_s": 1.04e-9, "half_period_s": 1e-9,
           "reason": "driver at drv: the table starting at 2.05e-09 s takes over before B fall settles at 2.09e-09 s"}


@pytest.mark.parametrize("stated, rates, refused, expected", [
    (1000, RATES, [], 1000),
    (1000, RATES, [1000], 200),
    (1000, [1000, 50, 200], [1000], 200),
    (1000, [200, 1000, 50], [1000, 200], 50),
    (200, RATES, [], 200),
    (200, RATES, [1000], 200),
])
def test_the_rate_of_max_capacitance_is_the_highest_that_holds(stated, rates, refused, expected):
    unmodelled = [dict(REFUSED, rate_mt_s=rate) for rate in refused]
    assert modelled_rate(stated, rates, unmodelled) == expected


def test_no_rate_that_holds():
    assert modelled_rate(1000, RATES, [dict(REFUSED, rate_mt_s=rate) for rate in RATES]) is None


def unmodelled_record(em_200_f: float | None, em_1000_f: float | None, refused=(1000,), stated=1000):
    slew_limit = SimpleNamespace(
        pin="X", load_f=47e-15,
        as_dict=lambda: {"pin": "X", "load_f": 47e-15, "binding_edge": "rise", "slew_s": 5e-9,
                         "max_transition_s": 1.5e-9, "edges": {}})
    case = SimpleNamespace(label="B (!A)", ramp_s=lambda: 1.25e-11, cout_f=2.1e-15)
    paths = [{"layer": layer, "rate_mt_s": rate, "load_f": load if layer == "met2" else None, "binding": "via",
              "average_share": 0.05, "rms_share": 0.02}
             for rate, load in ((50, None), (200, em_200_f), (1000, em_1000_f)) for layer in ("met1", "met2", "met3")]
    found = {"paths": [path for path in paths if path["rate_mt_s"] not in refused], "toggle": [],
             "unmodelled": [dict(REFUSED, rate_mt_s=rate, half_period_s=1e-6 / rate) for rate in refused]}
    nldm = {"transition_s": 1.5e-9, "edge": "rise", "group": "B-X@(!A)", "error_pct": 0.1}
    counts = {"ngspice_runs": 1, "ngspice_processes": 1, "ngspice_core_seconds": 1.0, "solver_runs": 1,
              "solver_core_seconds": 1.0}
    corner = Corner("ss", "ss", 1.44, -40.0, "ss_n40C_1v44")
    settings = {"max_capacitance_rate_mt_s": stated, "rates_mt_s": RATES}
    return cell_record("sky130_fd_sc_hdll__xor2_1", corner, slew_limit, nldm, case, found, settings, counts, 54e-15)


@pytest.mark.parametrize("em_200_f, value, binding", [(30e-15, 30e-15, "em met2"), (None, 47e-15, "slew")])
def test_an_unmodelled_rate_moves_max_capacitance_to_the_rate_that_holds(em_200_f, value, binding):
    entry = unmodelled_record(em_200_f, 10e-15)
    assert (entry["rate_mt_s"], entry["stated_rate_mt_s"]) == (200, 1000)
    assert (entry["max_capacitance_f"], entry["binding"]) == (value, binding)
    text = unmodelled_text(entry)
    assert "settles 1040 ps after its edge, past the 1000 ps between edges at 1000 MT/s" in text
    assert "takes the limits at 200 MT/s" in text
    report = report_markdown(entry, rules.entries_report(rules.read_paths()))
    assert "This value is not written into the Liberty" in report
    assert "| 1000 | every path | not computed" in report
    assert "| 1000 | not computed |" in report


def test_a_refused_rate_above_the_stated_one_leaves_max_capacitance_whole():
    entry = unmodelled_record(30e-15, None, stated=200)
    assert (entry["rate_mt_s"], entry["max_capacitance_f"]) == (200, 30e-15)
    assert unmodelled_text(entry) is None
    result = LimitsResult()
    file(result, ("cell", "ss"), entry)
    assert result.max_capacitance_f == {("cell", "ss"): {"X": 30e-15}} and result.incomplete == {}


def test_a_record_that_leaves_out_its_stated_rate_gives_no_max_capacitance():
    entry = unmodelled_record(30e-15, None)
    result = LimitsResult()
    file(result, ("cell", "ss"), entry)
    assert result.max_capacitance_f == {}
    assert "no EM figure is computed at 1000 MT/s" in result.incomplete["cell", "ss"]


def test_no_rate_that_holds_gives_a_record_without_max_capacitance():
    entry = unmodelled_record(None, None, refused=(50, 200, 1000))
    assert (entry["rate_mt_s"], entry["max_capacitance_f"]) == (None, None)
    text = unmodelled_text(entry)
    assert "settles 1040 ps after its edge, past the 1000 ps between edges at 1000 MT/s" in text
    assert "computed at 50, 200, 1000 MT/s and max_capacitance takes no EM limit" in text
    report = report_markdown(entry, rules.entries_report(rules.read_paths()))
    assert "max_capacitance: - fF" in report and "paths at no rate" in report
    result = LimitsResult()
    file(result, ("cell", "ss"), entry)
    assert result.max_capacitance_f == {} and ("cell", "ss") in result.incomplete


def test_a_record_with_every_rate_modelled_has_no_unmodelled_text():
    assert unmodelled_text(record(25.0, 150e-15)) is None


@pytest.mark.parametrize("recorded, expected", [
    ({("cell", "ss"): 7.7555e-13}, False),
    ({("cell", "ss"): 7.75550001e-13}, True),
    ({("cell", "ss"): 8.84640378e-13}, True),
    ({}, True),
    ({("cell", "ss"): 7.7555e-13, ("cell", "tt"): 6.5e-13}, True),
])
def test_recorded_slew_limited_loads_that_differ_are_stale(recorded, expected):
    extensions = {("cell", "ss"): {"loads_f": [9.73e-13], "slew_limited_f": 7.7555e-13}}
    assert stale(extensions, recorded) is expected
