import inspect
import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from parload.wire import fit, report
from parload.wire.model import WireModel

CONFIG = Path(__file__).resolve().parents[1] / "config" / "wire.toml"
SETTINGS = fit.FitSettings.from_toml(CONFIG)


def log_grid(points, low=0.14, high=3.0):
    return np.round(np.round(np.geomspace(low, high, points) / 0.005) * 0.005, 3)


def log_midpoints(points, low=0.14, high=3.0):
    return np.round(np.round(np.geomspace(low, high, 2 * points - 1)[1::2] / 0.005) * 0.005, 3)


def table(function, spacings, widths):
    s, w = np.meshgrid(spacings, widths, indexing="ij")
    return function(s, w)


# exactly representable: quadratic Cw in S and a quadratic Fs in W common to all spacings
def closed_form(s, w):
    return (10.0 + 3.0 * s + 2.0 * s ** 2) + (20.0 + 5.0 * s - s ** 2) * (w + 0.3 * w ** 2)


def coupling(s, w):
    return 44.0 / (s + 0.25) + 0.0 * w


def coupling_quadratic(s, w):
    return 50.0 - 8.0 * s + s ** 2 + 0.0 * w


def isolated(w):
    return 30.0 + 25.78 * w + 2.0 * w ** 2


def closed_parts(spacings, widths):
    return {
        "cg": table(closed_form, spacings, widths),
        "cc": table(coupling_quadratic, spacings, widths),
        "cge": table(lambda s, w: 1.5 * closed_form(s, w) + 7.0, spacings, widths),
        "ciso": isolated(widths),
    }


def magic_like(spacings, widths):
    def shield(s):
        return 0.6366 * np.arctan(s / 1.3)
    return {
        "cg": table(lambda s, w: 25.78 * w + 2 * 40.57 * shield(s), spacings, widths),
        "cc": table(coupling, spacings, widths),
        "cge": table(lambda s, w: 25.78 * w + 40.57 + 40.57 * shield(s), spacings, widths),
        "ciso": 25.78 * widths + 2 * 40.57,
    }


def keys(rows, columns):
    return [[f"s{i}w{j}" for j in range(columns)] for i in range(rows)]


GRID = log_grid(13)
RUN = {"command": "pytest", "tools": {"numpy": np.__version__}}


def test_equal_ends_fit_width_independent(tmp_path):
    parts = closed_parts(GRID, GRID)
    settings = replace(SETTINGS, splits=((2, 2),))
    document = fit.fit_layer("met1", GRID, GRID, parts, settings)
    model = fit.write_model(tmp_path / "sky130_met1.json", document, keys(13, 13), RUN,
                            [f"w{j}" for j in range(13)])

    written = json.loads((tmp_path / "sky130_met1.json").read_text())
    for subregion in written["parts"]["cc"]["subregions"]:
        assert subregion["width_independent"] is True
        assert subregion["fs"] is None
    for subregion in written["parts"]["cg"]["subregions"]:
        assert subregion["width_independent"] is False
        assert subregion["fs"]["coefficients"][0] == 0.0

    assert model.width_independent("cc") == [[True, True], [True, True]]
    for spacing in (0.2, 0.7, 2.6):
        values = [model.part("cc", spacing, width) for width in (0.14, 0.9, 2.7, 3.0)]
        assert values == [values[0]] * 4
        assert values[0] == pytest.approx(coupling_quadratic(spacing, 0.0), rel=1e-9)


@pytest.mark.parametrize("spread, flat", [(0.0099, True), (0.0101, False)])
def test_spread_limit(spread, flat):
    parts = closed_parts(GRID, GRID)
    base = table(lambda s, w: 30.0 + 4.0 * s - s ** 2 + 0.0 * w, GRID, GRID)
    parts["cge"] = base * (1.0 + spread * (GRID[None, :] - GRID[0]) / (GRID[-1] - GRID[0]))
    document = fit.fit_split("met1", GRID, GRID, parts, SETTINGS, (2, 1))
    for row in document["parts"]["cge"]["subregions"]:
        assert row["width_independent"] is flat
        assert row["spread_max_fraction"] == pytest.approx(spread, rel=1e-6)
    model = WireModel(document, complete=False)
    rise = 0.0 if flat else spread * (2.7 - GRID[0]) / (GRID[-1] - GRID[0])
    expected = (30.0 + 4.0 * 0.5 - 0.25) * (1.0 + rise)
    assert model.part("cge", 0.5, 2.7) == pytest.approx(expected, rel=1e-9)


def test_two_point_subregion_fails():
    five = log_grid(5)
    parts = closed_parts(five, GRID)
    with pytest.raises(ValueError, match=r"met1 cg subregion S1/4 W1/1 .*2 spacing points"):
        fit.fit_split("met1", five, GRID, parts, SETTINGS, (4, 1))

    parts = closed_parts(GRID, five)
    with pytest.raises(ValueError, match=r"subregion S1/1 W1/4 .*2 width points"):
        fit.fit_split("met1", GRID, five, parts, SETTINGS, (1, 4))

    with pytest.raises(ValueError, match=r"subregion .*2 width points"):
        fit.fit_layer("met1", GRID, five, parts, replace(SETTINGS, splits=((1, 1), (1, 4))))


def test_three_point_subregion_fits():
    five = log_grid(5)
    document = fit.fit_split("met1", five, GRID, closed_parts(five, GRID), SETTINGS, (2, 1))
    orders = {row["cw0"]["order"] for row in document["parts"]["cg"]["subregions"]}
    assert orders == {1}


@pytest.mark.parametrize("split", [(1, 1), (3, 2), (4, 3)])
def test_closed_form_off_grid(split):
    parts = closed_parts(GRID, GRID)
    model = WireModel(fit.fit_split("met1", GRID, GRID, parts, SETTINGS, split), complete=False)

    # off the grid in both axes, then inside the last interval of both axes
    points = [(0.2, 0.7), (0.45, 0.16), (1.9, 1.2), (2.6, 2.7), (2.9, 0.2), (0.16, 2.9)]
    for spacing, width in points:
        assert model.part("cg", spacing, width) == pytest.approx(closed_form(spacing, width), rel=1e-6)
        assert model.part("cge", spacing, width) == pytest.approx(1.5 * closed_form(spacing, width) + 7.0,
                                                                  rel=1e-6)
        assert model.part("ciso", spacing, width) == pytest.approx(isolated(width), rel=1e-6)

    corners = [closed_form(s, w) for s in (0.14, 3.0) for w in (0.14, 3.0)]
    assert len(set(np.round(corners, 6))) == 4
    for (s, w), value in zip([(s, w) for s in (0.14, 3.0) for w in (0.14, 3.0)], corners):
        assert model.part("cg", s, w) == pytest.approx(value, rel=1e-6)


def test_ciso_ignores_spacing():
    model = WireModel(fit.fit_split("met1", GRID, GRID, closed_parts(GRID, GRID), SETTINGS, (1, 2)),
                      complete=False)
    values = {model.part("ciso", spacing, 1.1) for spacing in (0.14, 3.0, 0.0, 99.0, None)}
    assert len(values) == 1


def test_orders_capped_and_recorded():
    parts = closed_parts(GRID, GRID)

    document = fit.fit_split("met1", GRID, GRID, parts, SETTINGS, (4, 3))
    for row in document["parts"]["cg"]["subregions"]:
        assert row["grid_points"] == {"spacing": 4, "width": 5}
        assert row["cw0"]["order"] == 2
        assert row["cw1"]["order"] == 2
        assert row["fs"]["order"] == 3
        assert row["cw0"]["domain"] == row["spacing_um"]
    for row in document["parts"]["ciso"]["subregions"]:
        assert row["fs"]["order"] == 3

    document = fit.fit_split("met1", GRID, GRID, parts, SETTINGS, (1, 1))
    row = document["parts"]["cg"]["subregions"][0]
    assert (row["cw0"]["order"], row["fs"]["order"]) == (3, 3)

    low = replace(SETTINGS, cw_max_order=1, fs_max_order=2)
    document = fit.fit_split("met1", GRID, GRID, parts, low, (4, 3))
    for row in document["parts"]["cg"]["subregions"]:
        assert (row["cw0"]["order"], row["fs"]["order"]) == (1, 2)


def test_split_boundaries_on_grid():
    document = fit.fit_split("met1", GRID, GRID, closed_parts(GRID, GRID), SETTINGS, (4, 3))
    assert document["split"]["spacing_boundary_indices"] == [0, 3, 6, 9, 12]
    assert document["split"]["width_boundary_indices"] == [0, 4, 8, 12]
    assert document["split"]["spacing_boundaries_um"] == [float(GRID[k]) for k in (0, 3, 6, 9, 12)]


def test_split_selection_reads_only_the_fit_grid():
    expected = ["layer", "spacings_um", "widths_um", "parts", "settings"]
    assert list(inspect.signature(fit.cross_validate).parameters) == expected
    assert list(inspect.signature(fit.fit_layer).parameters) == expected


def test_choose_split():
    def scores(*values):
        return [{"split": [k + 1, 1], "worst_pct": value} for k, value in enumerate(values)]

    assert fit.choose_split(scores(6.0, 4.99, 3.0), 5.0) == ((2, 1), True)
    assert fit.choose_split(scores(6.0, 5.0, 3.0), 5.0) == ((2, 1), True)
    assert fit.choose_split(scores(6.0, 5.01, 3.0), 5.0) == ((3, 1), True)
    assert fit.choose_split(scores(9.0, 7.0, 8.0), 5.0) == ((2, 1), False)
    assert fit.choose_split(scores(6.0, 9.0, 8.0), 5.0) == ((1, 1), False)
    assert fit.choose_split(scores(9.0, 8.0, 6.0), 5.0) == ((3, 1), False)
    with pytest.raises(ValueError):
        fit.choose_split(scores(9.0, float("nan")), 5.0)
    with pytest.raises(ValueError):
        fit.choose_split([], 5.0)


def test_choose_split_ignores_the_order_of_the_list():
    table = {(1, 1): 9.0, (2, 1): 4.2, (1, 2): 9.0, (2, 2): 4.2, (3, 1): 1.2, (2, 3): 4.2, (4, 3): 1.4}
    orders = [sorted(table), sorted(table, reverse=True), [(2, 3), (4, 3), (2, 2), (3, 1), (1, 2), (2, 1), (1, 1)]]
    for order in orders:
        scores = [{"split": list(split), "worst_pct": table[split]} for split in order]
        assert fit.choose_split(scores, 5.0) == ((2, 1), True)
    tied = [{"split": [2, 2], "worst_pct": 7.0}, {"split": [2, 1], "worst_pct": 7.0}]
    assert fit.choose_split(tied, 5.0) == ((2, 1), False)
    assert fit.choose_split(tied[::-1], 5.0) == ((2, 1), False)


def test_leave_one_out_exact_form_picks_first_split():
    settings = replace(SETTINGS, splits=((1, 1), (4, 3)))
    scores = fit.cross_validate("met1", GRID, GRID, closed_parts(GRID, GRID), settings)
    assert [score["split"] for score in scores] == [[1, 1], [4, 3]]
    for score in scores:
        assert score["worst_pct"] < 1e-6
        assert set(score["worst_by_quantity_pct"]) == {"inner_total", "edge_total", "ciso"}
    document = fit.fit_layer("met1", GRID, GRID, closed_parts(GRID, GRID), settings)
    assert (document["split"]["spacing_parts"], document["split"]["width_parts"]) == (1, 1)
    assert document["split"]["met_bound"] is True


def test_leave_one_out_sees_a_bad_point():
    parts = closed_parts(GRID, GRID)
    parts["cc"][6, 5] *= 1.2
    settings = replace(SETTINGS, splits=((2, 2),))
    score = fit.cross_validate("met1", GRID, GRID, parts, settings)[0]
    assert score["worst_pct"] > 5.0
    assert score["worst_location"]["inner_total"]["point_index"] == [6, 5]


def test_a_bad_corner_is_scored_by_the_full_fit():
    parts = closed_parts(GRID, GRID)
    parts["cc"][0, 0] *= 1.2
    score = fit.cross_validate("met1", GRID, GRID, parts, replace(SETTINGS, splits=((1, 1),)))[0]
    assert score["worst_pct"] > 5.0
    assert score["worst_location"]["inner_total"]["point_index"] == [0, 0]


def test_no_split_meets_bound_is_recorded(tmp_path):
    parts = closed_parts(GRID, GRID)
    parts["cg"][6, 6] *= 1.5
    settings = replace(SETTINGS, splits=((1, 1), (2, 2)))
    document = fit.fit_layer("met1", GRID, GRID, parts, settings)
    assert document["split"]["met_bound"] is False
    scores = document["cross_validation"]["scores"]
    least = min(scores, key=lambda score: score["worst_pct"])
    assert [score["chosen"] for score in scores] == [score is least for score in scores]
    model = fit.write_model(tmp_path / "m.json", document, keys(13, 13), RUN, ["k"] * 13)
    assert model.met_bound is False


def test_bad_fit_tables():
    parts = closed_parts(GRID, GRID)
    for broken in ("nan", "missing", "shape", "zero"):
        tables = {name: np.array(values, dtype=float) for name, values in parts.items()}
        if broken == "nan":
            tables["cge"][3, 3] = np.nan
        elif broken == "missing":
            del tables["cc"]
        elif broken == "shape":
            tables["cg"] = tables["cg"][:, :12]
        else:
            tables["cg"][0, 0] = 0.0
        with pytest.raises(ValueError):
            fit.fit_split("met1", GRID, GRID, tables, SETTINGS, (1, 1))
    with pytest.raises(ValueError):
        fit.fit_split("met1", GRID[::-1], GRID, parts, SETTINGS, (1, 1))


def test_settings_from_config():
    assert SETTINGS.holdout_bound_pct == 5.0
    assert SETTINGS.splits[0] == (1, 1) and SETTINGS.splits[-1] == (4, 3)
    assert SETTINGS.width_independent_spread == 0.01


def test_magic_like_met1(tmp_path):
    parts = magic_like(GRID, GRID)
    document = fit.fit_layer("met1", GRID, GRID, parts, SETTINGS)
    scores = document["cross_validation"]["scores"]
    assert [tuple(score["split"]) for score in scores] == list(SETTINGS.splits)
    chosen = [score for score in scores if score["chosen"]]
    assert len(chosen) == 1
    if not document["split"]["met_bound"]:
        assert chosen[0]["worst_pct"] == min(score["worst_pct"] for score in scores)

    model = fit.write_model(tmp_path / "sky130_met1.json", document, keys(13, 13), RUN,
                            [f"w{j}" for j in range(13)])
    assert all(all(row) for row in model.width_independent("cc"))
    assert not any(any(row) for row in model.width_independent("cg"))

    held = log_midpoints(13)
    truth = magic_like(held, held)
    truth["inner_total"] = truth["cg"] + 2 * truth["cc"]
    truth["edge_total"] = truth["cge"] + truth["cc"]
    errors = report.holdout_errors(model, held, held, truth)
    for quantity in ("inner_total", "edge_total"):
        assert report.holdout_gate(report.worst(errors[quantity]), SETTINGS.holdout_bound_pct)
