import csv
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from parload.wire import fit, report
from parload.wire.model import WireModel

CONFIG = Path(__file__).resolve().parents[1] / "config" / "wire.toml"
SETTINGS = replace(fit.FitSettings.from_toml(CONFIG), splits=((1, 1), (2, 1)))
GRID = np.round(np.round(np.geomspace(0.14, 3.0, 13) / 0.005) * 0.005, 3)
HELD = np.round(np.round(np.geomspace(0.14, 3.0, 25)[1::2] / 0.005) * 0.005, 3)


def parts_at(spacings, widths):
    s, w = np.meshgrid(spacings, widths, indexing="ij")
    return {
        "cg": 5.0 + 25.0 * w + 30.0 * s - 4.0 * s ** 2,
        "cc": 60.0 - 9.0 * s + 1.5 * s ** 2 + 0.0 * w,
        "cge": 45.0 + 25.0 * w + 15.0 * s - 2.0 * s ** 2,
        "ciso": 81.0 + 25.0 * widths,
    }


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    document = fit.fit_layer("met1", GRID, GRID, parts_at(GRID, GRID), SETTINGS)
    path = tmp_path_factory.mktemp("model") / "sky130_met1.json"
    keys = [[f"s{i}w{j}" for j in range(13)] for i in range(13)]
    return fit.write_model(path, document, keys, {"command": "pytest"}, [f"w{j}" for j in range(13)])


def truth_at(spacings, widths):
    truth = parts_at(spacings, widths)
    truth["inner_total"] = truth["cg"] + 2.0 * truth["cc"]
    truth["edge_total"] = truth["cge"] + truth["cc"]
    return truth


def test_gate_bounds():
    assert report.holdout_gate(4.99, 5.0)
    assert report.holdout_gate(5.0, 5.0)
    assert not report.holdout_gate(5.01, 5.0)
    assert report.holdout_gate(-4.99, 5.0)
    assert not report.holdout_gate(-5.01, 5.0)


@pytest.mark.parametrize("worst_pct, bound_pct", [(float("nan"), 5.0), (None, 5.0), (4.0, None),
                                                  (4.0, float("nan")), (float("inf"), 5.0), (1.0, 0.0)])
def test_gate_bad_input(worst_pct, bound_pct):
    with pytest.raises(ValueError):
        report.holdout_gate(worst_pct, bound_pct)


def test_worst_first_or_last():
    assert report.worst([7.0, 1.0, -2.0, 3.0]) == 7.0
    assert report.worst([1.0, -2.0, 3.0, 7.0]) == 7.0
    assert report.worst(np.array([[0.5, 2.0], [-1.0, 6.5]])) == 6.5
    assert report.worst(np.array([[6.5, 2.0], [-1.0, 0.5]])) == 6.5


def test_worst_negative():
    assert report.worst([1.0, -7.0, 3.0]) == -7.0
    assert report.worst([-7.0, 6.9]) == -7.0
    assert report.worst([6.9, -7.0]) == -7.0


def test_worst_and_median_bad_input():
    for bad in ([], [1.0, float("nan")], [float("inf")]):
        with pytest.raises(ValueError):
            report.worst(bad)
        with pytest.raises(ValueError):
            report.median(bad)


def test_median_of_absolute_values():
    assert report.median([-3.0, 1.0, 2.0]) == 2.0
    assert report.median([-4.0, -1.0, 2.0, 3.0]) == 2.5


def test_holdout_errors(model):
    errors = report.holdout_errors(model, HELD, HELD, truth_at(HELD, HELD))
    assert set(errors) == {"inner_total", "edge_total", "cg", "cc", "cge", "ciso"}
    assert errors["inner_total"].shape == (12, 12)
    assert errors["ciso"].shape == (12,)
    for values in errors.values():
        assert abs(report.worst(values)) < 1e-6


def test_totals_come_from_truth(model):
    truth = truth_at(HELD, HELD)
    truth["inner_total"] = truth["inner_total"] * 1.06
    truth["edge_total"][-1, 0] *= 0.9
    errors = report.holdout_errors(model, HELD, HELD, truth)
    assert report.worst(errors["inner_total"]) == pytest.approx(100.0 * (1.0 / 1.06 - 1.0), rel=1e-6)
    assert report.worst(errors["edge_total"]) == pytest.approx(100.0 * (1.0 / 0.9 - 1.0), rel=1e-6)
    assert abs(report.worst(errors["cg"])) < 1e-6
    assert not report.holdout_gate(report.worst(errors["inner_total"]), 5.0)


@pytest.mark.parametrize("quantity", ["inner_total", "edge_total", "cg", "cc", "cge", "ciso"])
def test_missing_or_nan_truth(model, quantity):
    truth = truth_at(HELD, HELD)
    del truth[quantity]
    with pytest.raises(ValueError, match=quantity):
        report.holdout_errors(model, HELD, HELD, truth)

    truth = truth_at(HELD, HELD)
    truth[quantity] = np.array(truth[quantity], dtype=float)
    truth[quantity].flat[5] = np.nan
    with pytest.raises(ValueError, match=quantity):
        report.holdout_errors(model, HELD, HELD, truth)


def test_truth_of_wrong_shape(model):
    truth = truth_at(HELD, HELD)
    truth["cc"] = truth["cc"][:, :11]
    with pytest.raises(ValueError, match="cc"):
        report.holdout_errors(model, HELD, HELD, truth)


def test_held_out_point_out_of_range(model):
    spacings = HELD.copy()
    spacings[-1] = 3.05
    with pytest.raises(ValueError, match="met1: spacing 3.05"):
        report.holdout_errors(model, spacings, HELD, truth_at(spacings, HELD))


def test_write_report(model, tmp_path):
    truth = truth_at(HELD, HELD)
    truth["inner_total"][2, 3] *= 1.02
    errors = report.holdout_errors(model, HELD, HELD, truth)
    files = report.write_report(tmp_path / "report", "met1", model, errors)

    with files["summary"].open() as handle:
        rows = {row["quantity"]: row for row in csv.DictReader(handle)}
    assert set(rows) == set(errors)
    assert float(rows["inner_total"]["worst_pct"]) == pytest.approx(100.0 * (1.0 / 1.02 - 1.0), abs=1e-4)
    assert rows["inner_total"]["split"] == f"{model.split[0]}x{model.split[1]}"
    assert rows["ciso"]["points"] == "12"

    with files["cv_scores"].open() as handle:
        scores = list(csv.DictReader(handle))
    assert [row["split"] for row in scores] == ["1x1", "2x1"]
    assert sum(row["chosen"] == "True" for row in scores) == 1

    assert files["histogram"].read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    with pytest.raises(ValueError):
        report.write_report(tmp_path / "other", "met2", model, errors)
    with pytest.raises(ValueError):
        report.write_report(tmp_path / "other", "met1", model, {"cg": errors["cg"]})


def test_model_without_ciso_rejects_ciso_truth(tmp_path):
    parts = parts_at(GRID, GRID)
    del parts["ciso"]
    document = fit.fit_layer("met1", GRID, GRID, parts, replace(SETTINGS, splits=((1, 1),)))
    keys = [[f"s{i}w{j}" for j in range(13)] for i in range(13)]
    model = fit.write_model(tmp_path / "m.json", document, keys, {"command": "pytest"})
    assert isinstance(model, WireModel)
    with pytest.raises(ValueError, match="ciso"):
        report.holdout_errors(model, HELD, HELD, truth_at(HELD, HELD))
    truth = truth_at(HELD, HELD)
    del truth["ciso"]
    assert "ciso" not in report.holdout_errors(model, HELD, HELD, truth)
