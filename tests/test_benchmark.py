import importlib.util
import json
import math

import pytest

from parload.config import ROOT

spec = importlib.util.spec_from_file_location("benchmark", ROOT / "scripts" / "benchmark.py")
benchmark = importlib.util.module_from_spec(spec)
spec.loader.exec_module(benchmark)

CELL = "sky130_fd_sc_hdll__nand2_8"


def entry(**changes):
    found = {"cell": CELL, "corner": "tt", "ngspice_processes": 4, "ngspice_runs": 120, "ngspice_core_seconds": 81.5,
             "solver_runs": 300, "solver_core_seconds": 12.25}
    found.update(changes)
    return found


def write(tmp_path, summary):
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(summary) if not isinstance(summary, str) else summary)
    return path


# the limits stage's summary

def test_limits_counts_are_read_and_printed(tmp_path, capsys):
    counts = [entry(), entry(corner="ss", ngspice_runs=200, solver_runs=0)]
    assert benchmark.limits_counts(write(tmp_path, {"sample": True, "counts": counts})) == counts
    benchmark.print_limits(counts)
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 4
    assert printed[1].split() == ["tt", CELL, "4", "120", "81.5", "300", "12.2"]
    assert printed[3].split() == ["total", "8", "320", "163.0", "300", "24.5"]


def test_a_missing_summary_fails(tmp_path):
    with pytest.raises(benchmark.BenchmarkError, match="summary.json is missing"):
        benchmark.limits_counts(tmp_path / "summary.json")


@pytest.mark.parametrize("key", list(benchmark.LIMITS_KEYS))
def test_a_missing_key_fails_naming_it(tmp_path, key):
    counts = [entry(), entry()]
    del counts[1][key]
    with pytest.raises(benchmark.BenchmarkError, match=f"counts entry 2 has no key {key}$"):
        benchmark.limits_counts(write(tmp_path, {"counts": counts}))


@pytest.mark.parametrize("summary, message", [
    ({"sample": True}, "has no key counts"),
    ([entry()], "has no key counts"),
    ({"counts": []}, "counts is not a list of at least one entry"),
    ({"counts": {"tt": entry()}}, "counts is not a list"),
    ({"counts": [[CELL, "tt"]]}, "counts entry 1 is not a table of keys"),
    ({"counts": [entry(ngspice_runs=-1)]}, "ngspice_runs -1"),
    ({"counts": [entry(ngspice_runs=12.5)]}, "ngspice_runs 12.5"),
    ({"counts": [entry(ngspice_processes="4")]}, "ngspice_processes '4'"),
    ({"counts": [entry(solver_runs=True)]}, "solver_runs True"),
    ({"counts": [entry(ngspice_core_seconds=math.inf)]}, "ngspice_core_seconds inf"),
    ({"counts": [entry(solver_core_seconds=-0.5)]}, "solver_core_seconds -0.5"),
    ({"counts": [entry(cell="")]}, "cell ''"),
    ({"counts": [entry(corner=None)]}, "corner None"),
    ('{"counts": [', "does not parse"),
])
def test_a_garbled_summary_fails(tmp_path, summary, message):
    with pytest.raises(benchmark.BenchmarkError, match=message):
        benchmark.limits_counts(write(tmp_path, summary))


# the CI sample's cap

def test_a_sample_at_the_cap_passes(capsys):
    runs = {"driver": 1564, "char": 2436, "limits": 1000}
    assert benchmark.cap_check(runs, {"limits": 900}) == 0
    out = capsys.readouterr().out
    assert "driver 1,564, char 2,436, limits 1,000 ngspice runs, 5,000 against the plan's cap of 5,000" in out
    assert "900 solver runs beside them are not ngspice runs" in out


def test_a_sample_one_run_past_the_cap_fails_saying_by_how_much(capsys):
    for runs in ({"driver": 1564, "char": 2436, "limits": 1001}, {"driver": 1001, "char": 2436, "limits": 1564}):
        assert benchmark.cap_check(runs, {"limits": 0}) == 1
        assert "the CI sample's 5,001 ngspice runs are 1 over the cap of 5,000" in capsys.readouterr().err


def test_solver_runs_do_not_count_against_the_cap(capsys):
    assert benchmark.cap_check({"driver": 1000, "char": 1000, "limits": 1000}, {"limits": 100000}) == 0


def test_a_stage_without_a_count_fails_the_cap_check(capsys):
    assert benchmark.cap_check({"driver": 1564, "char": 4787}, {}) == 1
    assert "as the limits stage gave no count" in capsys.readouterr().err
    assert benchmark.cap_check({}, {}) == 1
    assert "the driver, char and limits stages gave no count" in capsys.readouterr().err
