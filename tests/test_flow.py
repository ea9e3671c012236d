import json
import math
import sys
import types
from types import SimpleNamespace

import pytest

from parload import flow
from parload.benches import cellwire
from parload.char import build as char_build
from parload.char.tables import CharError
from parload.config import ROOT
from parload.driver import build as driver_build
from parload.logic import State
from parload.pending import PendingError
from parload.spice import RunCount

NAND2 = "nokit__nand2_1"
XOR2 = "nokit__xor2_1"
HIGH = State((("B", 1),), "negative_unate")
LOW = State((("B", 0),), "positive_unate")

# two cases of one state at two slews, and a third of another state
CASES = [cellwire.Case("slow", "A", HIGH, 3, ("rise", "fall")), cellwire.Case("slow_last", "A", HIGH, 6, ("rise",)),
         cellwire.Case("em", "A", LOW, 3, ("rise", "fall"))]


def fake_driver(cell, two_stage=False):
    return SimpleNamespace(setting=SimpleNamespace(cell=cell, corner="tt", vdd=1.8),
                           two_stage=lambda related: two_stage)


def comparison(cell, worst_pct):
    return {"cell": cell, "corner": "tt", "worst_pct": worst_pct,
            "worst": {"case": "slow", "line": "met1_1mm", "figure": "delay_rise", "pct": worst_pct},
            "results": [{"case": "slow", "line": "met1_1mm", "error_pct": {"delay_rise": worst_pct}}]}


def use_limits(monkeypatch, run):
    """A made-up limits stage whose build runs `run`, or with no build at all when `run` is None."""
    package = types.ModuleType("parload.limits")
    monkeypatch.setitem(sys.modules, "parload.limits", package)
    if run is None:
        monkeypatch.delitem(sys.modules, "parload.limits.build", raising=False)
        return
    module = types.ModuleType("parload.limits.build")
    module.run = run
    package.build = module
    monkeypatch.setitem(sys.modules, "parload.limits.build", module)


@pytest.fixture
def stages(monkeypatch, tmp_path):
    """Every stage replaced by a recorder; the comparisons' worst errors and the pending rows are set per test."""
    calls = []
    state = SimpleNamespace(calls=calls, worst={NAND2: 2.0, XOR2: 3.0}, pending=tmp_path / "pending",
                            char=SimpleNamespace(name="char result"), count=None,
                            limits=SimpleNamespace(max_capacitance_f={(NAND2, "tt"): {"Y": 50e-15}}, incomplete={},
                                                   extensions={}, extensions_changed=False, extensions_stale=False))
    state.pending.write_text("# none\n")

    def driver_run(build, sample):
        calls.append(("driver", sample))
        state.count = RunCount("driver", "tt")
        state.count.set_budget(6, 72)
        return driver_build.DriverResult({"tt": [fake_driver(NAND2), fake_driver(XOR2)]}, {"tt": state.count},
                                         {"sample": sample, "corners": {"tt": {"cells": [NAND2, XOR2]}}})

    def compare_cell(driver, build, folder, count, suspects=False):
        calls.append(("compare", driver.setting.cell))
        return comparison(driver.setting.cell, state.worst[driver.setting.cell])

    def char_run(build, sample):
        calls.append(("char", sample))
        return state.char

    def limits_run(build, sample, char):
        calls.append(("limits", char))
        return state.limits

    monkeypatch.setattr(flow, "PENDING", state.pending)
    monkeypatch.setattr(flow.wire_build, "run", lambda build, layers, fit_only: calls.append(("wire", layers, fit_only)))
    monkeypatch.setattr(flow.driver_build, "run", driver_run)
    monkeypatch.setattr(flow.cellwire, "cases", lambda driver: CASES)
    monkeypatch.setattr(flow.cellwire, "prepare_case",
                        lambda driver, case, count: calls.append(("prepare", driver.setting.cell, case.name)))
    monkeypatch.setattr(flow.cellwire, "compare_cell", compare_cell)
    monkeypatch.setattr(flow.driver_models, "single_stage_miller",
                        lambda driver, count: calls.append(("miller", driver.setting.cell)) or [])
    monkeypatch.setattr(flow.driver_models, "stage_coupling", lambda driver: [])
    monkeypatch.setattr(flow.char_build, "run", char_run)
    monkeypatch.setattr(flow.char_build, "write_libraries",
                        lambda build, result, max_capacitance_f, incomplete: calls.append(("libraries", result,
                                                                                           max_capacitance_f)))
    use_limits(monkeypatch, limits_run)
    return state


def names(calls):
    return [call[0] for call in calls]


# order of the stages

def test_all_runs_every_stage_in_order(stages, tmp_path):
    assert flow.run(tmp_path, False, "all", ["met1"], True) == 0
    assert names(stages.calls) == ["wire", "driver", "compare", "compare", "miller", "miller", "char", "limits",
                                   "libraries"]
    assert stages.calls[0] == ("wire", ["met1"], True)
    assert stages.calls[7] == ("limits", stages.char)
    assert stages.calls[8] == ("libraries", stages.char, stages.limits.max_capacitance_f)
    summary = json.loads((tmp_path / "driver" / "summary.json").read_text())
    assert [entry["cell"] for entry in summary["cellwire"]] == [NAND2, XOR2]
    assert summary["left_out"] == []
    assert summary["corners"]["tt"]["count"]["stage"] == "driver"
    assert NAND2 in (tmp_path / "driver" / "cellwire.md").read_text()


def extending(stages, monkeypatch, changed: list[bool], stale: bool = False):
    """A limits stage whose successive runs ask for new load points as listed, and a recorder of the grid file."""
    results = iter(changed)

    def limits_run(build, sample, char):
        stages.calls.append(("limits", char))
        return SimpleNamespace(max_capacitance_f=stages.limits.max_capacitance_f, incomplete={},
                               extensions={(NAND2, "tt"): {"loads_f": [7.17e-13], "slew_limited_f": 6.52e-13}},
                               extensions_changed=next(results), extensions_stale=stale)

    use_limits(monkeypatch, limits_run)
    from parload.char import study
    monkeypatch.setattr(study, "write_extensions", lambda entries: stages.calls.append(("extensions", entries)))


def test_new_load_points_run_char_and_limits_once_more(stages, monkeypatch, tmp_path):
    extending(stages, monkeypatch, [True, False])
    assert flow.run(tmp_path, False, "limits", None, False) == 0
    assert names(stages.calls) == ["char", "limits", "extensions", "char", "limits", "libraries"]


@pytest.mark.parametrize("sample, written", [(False, True), (True, False)])
def test_the_full_build_rewrites_recorded_loads_without_running_again(stages, monkeypatch, tmp_path, sample,
                                                                      written):
    extending(stages, monkeypatch, [False], stale=True)
    assert flow.run(tmp_path, sample, "limits", None, False) == 0
    expected = ["char", "limits"] + (["extensions"] if written else []) + ["libraries"]
    assert names(stages.calls) == expected


def test_load_points_still_missing_after_the_second_run_fail(stages, monkeypatch, tmp_path):
    extending(stages, monkeypatch, [True, True])
    with pytest.raises(RuntimeError, match="still do not hold"):
        flow.run(tmp_path, False, "limits", None, False)
    assert "libraries" not in names(stages.calls)


def test_the_sample_prepares_the_bench_cases_and_compares_none(stages, tmp_path):
    assert flow.run(tmp_path, True, "driver", None, False) == 0
    assert names(stages.calls) == ["driver"] + ["prepare"] * 6
    assert {call[1:] for call in stages.calls[1:]} == {(cell, case.name) for cell in (NAND2, XOR2) for case in CASES}
    # two table processes of 15 runs for each of three state and slew pairs, and a capacitance process of four
    # runs for each of two states, on top of the picks' budget, for each of the two cells
    assert stages.count.budget == (6 + 2 * 8, 72 + 2 * 98)
    summary = json.loads((tmp_path / "driver" / "summary.json").read_text())
    assert "cellwire" not in summary and summary["corners"]["tt"]["cells"] == [NAND2, XOR2]


def test_the_char_stage_alone_writes_no_liberty(stages, monkeypatch, tmp_path):
    # the limits stage cannot even be imported, so a run that reached it would fail
    use_limits(monkeypatch, None)
    assert flow.run(tmp_path, True, "char", None, False) == 0
    assert names(stages.calls) == ["char"]


def test_the_limits_stage_runs_char_then_limits_and_writes_the_liberty(stages, tmp_path):
    assert flow.run(tmp_path, True, "limits", None, False) == 0
    assert names(stages.calls) == ["char", "limits", "libraries"]
    assert stages.calls[0] == ("char", True)


def test_the_wire_stage_alone(stages, tmp_path):
    assert flow.run(tmp_path, False, "wire", None, False) == 0
    assert names(stages.calls) == ["wire"]


def test_a_missing_limits_stage_fails_before_any_liberty(stages, monkeypatch, tmp_path):
    use_limits(monkeypatch, None)
    with pytest.raises(ImportError):
        flow.run(tmp_path, True, "limits", None, False)
    assert names(stages.calls) == ["char"]


def test_an_unknown_stage_fails(stages, tmp_path):
    with pytest.raises(ValueError, match="stage 'nokit'"):
        flow.run(tmp_path, False, "nokit", None, False)
    assert stages.calls == []


# status of the cellwire comparisons against signoff/pending

@pytest.mark.parametrize("worst", [{NAND2: cellwire.BOUND_PCT, XOR2: cellwire.BOUND_PCT + 0.1},
                                   {NAND2: cellwire.BOUND_PCT + 0.1, XOR2: cellwire.BOUND_PCT}])
def test_a_miss_just_past_the_bound_needs_its_pending_row(stages, tmp_path, capsys, worst):
    stages.worst = worst
    missed = max(worst, key=worst.get)
    assert flow.run(tmp_path, False, "driver", None, False) == 1
    err = capsys.readouterr().err
    assert f"error: {missed} at tt misses the cellwire bound" in err
    assert f"left out: {missed} at tt" in err
    passing = min(worst, key=worst.get)
    assert f"{passing} at tt misses" not in err
    summary = json.loads((tmp_path / "driver" / "summary.json").read_text())
    assert [miss["cell"] for miss in summary["left_out"]] == [missed]

    stages.pending.write_text(f"{cellwire.left_out_key(missed, 'tt')}  left out at tt\n")
    assert flow.run(tmp_path, False, "driver", None, False) == 0


def test_a_row_for_a_cell_that_passes_fails_the_run(stages, tmp_path, capsys):
    stages.pending.write_text(f"{cellwire.left_out_key(NAND2, 'tt')}  left out at tt\n")
    assert flow.run(tmp_path, False, "all", None, False) == 1
    assert f"{NAND2} at tt passes the cellwire bound (2.00%), so the row" in capsys.readouterr().err
    # the later stages still run
    assert names(stages.calls)[-3:] == ["char", "limits", "libraries"]


def test_a_missing_pending_list_fails(stages, tmp_path):
    stages.pending.unlink()
    with pytest.raises(PendingError, match="pending is missing"):
        flow.run(tmp_path, False, "driver", None, False)


# the command line

def test_run_hands_its_arguments_to_the_flow(monkeypatch, tmp_path):
    from parload import cli

    found = []
    monkeypatch.setattr(flow, "run", lambda *arguments: found.append(arguments) or 7)
    assert cli.main(["run", "--sample", "--stage", "limits", "--layer", "met2", "--build", str(tmp_path)]) == 7
    assert cli.main(["run", "--fit-only", "--build", str(tmp_path)]) == 7
    assert found == [(tmp_path, True, "limits", ["met2"], False), (tmp_path, False, "all", None, True)]


def test_the_em_bench_needs_a_cell_and_calls_its_module(monkeypatch, tmp_path, capsys):
    from parload import cli

    module = types.ModuleType("parload.benches.em")
    found = []
    module.bench = lambda cell, build: found.append((cell, build)) or 3
    monkeypatch.setitem(sys.modules, "parload.benches.em", module)
    monkeypatch.setattr(sys.modules["parload.benches"], "em", module, raising=False)
    assert cli.main(["bench", "em", "--cell", NAND2, "--build", str(tmp_path)]) == 3
    assert found == [(NAND2, tmp_path)]
    with pytest.raises(SystemExit):
        cli.main(["bench", "em"])
    assert "bench em needs --cell" in capsys.readouterr().err


# budgets

def test_prepare_and_compare_budgets_count_shared_tables_once(monkeypatch):
    driver = fake_driver(XOR2)
    for chosen in (CASES, CASES[::-1]):
        assert cellwire.prepare_budget(driver, chosen) == (8, 98)
    monkeypatch.setattr(cellwire, "cases", lambda driver: CASES)
    # each case adds one reference process of two runs on each of the two lines
    assert cellwire.compare_budget(driver) == (8 + 6, 98 + 12)
    assert cellwire.compare_budget(driver, suspects=True) == (8 + 6, 98 + 12)


def test_two_stage_budgets_add_the_stage_and_the_suspects(monkeypatch):
    driver = fake_driver(XOR2, two_stage=True)
    # each of the two states adds an output stage of 37 dc sweeps and a capacitance process of eight copies
    assert cellwire.prepare_budget(driver, CASES) == (8 + 4, 98 + 2 * 45)
    monkeypatch.setattr(cellwire, "cases", lambda driver: CASES)
    assert cellwire.compare_budget(driver) == (12 + 6, 188 + 12)
    # and each case a reference of the joined netlist and one of the single-stage model on each line, and each
    # state and slew its single-stage tables of both edges
    assert cellwire.compare_budget(driver, suspects=True) == (12 + 18 + 6, 188 + 36 + 90)


@pytest.mark.parametrize("cell, expected", [("sky130_fd_sc_hdll__xor2_1", (3, 48)),
                                            ("sky130_fd_sc_hdll__nand2_8", (3, 24))])
def test_pick_budget_by_hand(cell, expected):
    # xor2_1: A and B each with the other pin low or high, two edges, three slews and two loads each;
    # nand2_8: A and B each with the other pin high
    assert driver_build.pick_budget(cell, "tt", ROOT / "build") == expected


def test_extend_budget():
    count = RunCount("driver", "tt")
    with pytest.raises(ValueError, match="a budget of 0 processes"):
        driver_build.extend_budget(count, [])
    driver_build.extend_budget(count, [(3, 48), (3, 24)])
    assert count.budget == (6, 72)
    driver_build.extend_budget(count, [(8, 98)])
    assert count.budget == (14, 170)


@pytest.mark.parametrize("function, expected", [("(!A) | (!B)", (1, 4)), ("(A&!B) | (!A&B)", (2, 8))])
def test_capacitance_budget_by_hand(function, expected):
    plan = SimpleNamespace(kit_cell=SimpleNamespace(pins={"X": SimpleNamespace(function=function)}),
                           setting=SimpleNamespace(output="X", inputs=("A", "B")))
    assert char_build.capacitance_budget(plan) == expected


# the Liberty after the limits stage

def char_result(leave=None):
    models = {(NAND2, "tt"): SimpleNamespace(cell=NAND2, corner="tt", output="Y"),
              (XOR2, "tt"): SimpleNamespace(cell=XOR2, corner="tt", output="X")}
    summary = {"sample": True, "corners": {}, "left_out": [], "written": [], "kit_points": []}
    return char_build.CharResult(models, {key: f"kit {key[0]}" for key in models}, leave or {}, summary, {}, {}, {})


@pytest.fixture
def placed(monkeypatch, tmp_path):
    found = []

    def place(build, kit, model, leave, summary):
        found.append((kit, model.cell))
        if (model.cell, model.corner) in leave:
            summary["left_out"].append({"cell": model.cell, "corner": model.corner, "reason": "listed"})
            return None
        path = build / "lib" / model.corner / f"{model.cell}.lib"
        summary["written"].append(str(path.relative_to(build)))
        return path

    monkeypatch.setattr(char_build, "place", place)
    old = tmp_path / "lib" / "ss" / "old.lib"
    old.parent.mkdir(parents=True)
    old.write_text("library (old) {}\n")
    return SimpleNamespace(found=found, old=old)


def test_write_libraries_sets_max_capacitance_and_places_every_model(placed, tmp_path):
    result = char_result(leave={(XOR2, "tt"): "listed"})
    limits = {(NAND2, "tt"): {"Y": 52e-15}}
    paths = char_build.write_libraries(tmp_path, result, limits)
    assert paths == [tmp_path / "lib" / "tt" / f"{NAND2}.lib"]
    assert result.models[NAND2, "tt"].max_capacitance_f == {"Y": 52e-15}
    assert placed.found == [(f"kit {NAND2}", NAND2), (f"kit {XOR2}", XOR2)]
    assert not placed.old.exists()
    summary = json.loads((tmp_path / "char" / "summary.json").read_text())
    assert summary["written"] == [f"lib/tt/{NAND2}.lib"]
    assert summary["left_out"] == [{"cell": XOR2, "corner": "tt", "reason": "listed"}]
    # a second call does not list anything twice
    char_build.write_libraries(tmp_path, result, limits)
    assert json.loads((tmp_path / "char" / "summary.json").read_text())["written"] == [f"lib/tt/{NAND2}.lib"]


@pytest.mark.parametrize("limits, message", [
    ({(NAND2, "tt"): {"Y": 52e-15}}, f"{XOR2} at tt has no max_capacitance"),
    ({(NAND2, "tt"): {"Y": 52e-15}, (XOR2, "tt"): {"A": 5e-15}}, f"{XOR2} at tt has no max_capacitance for its output X"),
    ({(NAND2, "tt"): {"Y": 0.0}, (XOR2, "tt"): {"X": 5e-15}}, "not a positive number of farads \\(Y 0.0\\)"),
    ({(NAND2, "tt"): {"Y": -1e-15}, (XOR2, "tt"): {"X": 5e-15}}, "not a positive number"),
    ({(NAND2, "tt"): {"Y": math.nan}, (XOR2, "tt"): {"X": 5e-15}}, "not a positive number"),
    ({(NAND2, "tt"): {"Y": math.inf}, (XOR2, "tt"): {"X": 5e-15}}, "not a positive number"),
    ({(NAND2, "tt"): {"Y": "52e-15"}, (XOR2, "tt"): {"X": 5e-15}}, "not a positive number"),
    ({(NAND2, "tt"): {"Y": True}, (XOR2, "tt"): {"X": 5e-15}}, "not a positive number"),
])
def test_a_missing_or_garbled_max_capacitance_fails_and_keeps_the_old_libraries(placed, tmp_path, limits, message):
    with pytest.raises(CharError, match=message):
        char_build.write_libraries(tmp_path, char_result(), limits)
    assert placed.found == [] and placed.old.exists()
    assert not (tmp_path / "char" / "summary.json").exists()


def test_a_left_out_cell_needs_no_max_capacitance(placed, tmp_path):
    paths = char_build.write_libraries(tmp_path, char_result(leave={(XOR2, "tt"): "listed"}),
                                       {(NAND2, "tt"): {"Y": 1e-18}})
    assert paths == [tmp_path / "lib" / "tt" / f"{NAND2}.lib"]


def test_a_cell_whose_limits_leave_out_a_rate_must_be_left_out(placed, tmp_path):
    limits = {(NAND2, "tt"): {"Y": 52e-15}}
    incomplete = {(XOR2, "tt"): "no EM figure is computed at 1000 MT/s"}
    with pytest.raises(CharError, match=rf"{XOR2} at tt has no max_capacitance that covers its stated rate \(no EM "
                                        r"figure is computed at 1000 MT/s\); leave it out of that corner"):
        char_build.write_libraries(tmp_path, char_result(), limits, incomplete)
    assert placed.found == [] and placed.old.exists()
    paths = char_build.write_libraries(tmp_path, char_result(leave={(XOR2, "tt"): "listed"}), limits, incomplete)
    assert paths == [tmp_path / "lib" / "tt" / f"{NAND2}.lib"]


def test_an_incomplete_cell_with_a_value_is_refused_all_the_same(placed, tmp_path):
    limits = {(NAND2, "tt"): {"Y": 52e-15}, (XOR2, "tt"): {"X": 40e-15}}
    incomplete = {(XOR2, "tt"): "no EM figure is computed at 1000 MT/s"}
    with pytest.raises(CharError, match=rf"{XOR2} at tt has no max_capacitance that covers its stated rate"):
        char_build.write_libraries(tmp_path, char_result(), limits, incomplete)
    assert placed.found == [] and placed.old.exists()
