from types import SimpleNamespace

import pytest

from parload.config import Corner
from parload.limits import rules
from parload.limits.build import cell_record, report_markdown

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
