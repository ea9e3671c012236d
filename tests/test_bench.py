import numpy as np
import pytest

from parload.benches import wire as bench
from parload.config import load_wire_config
from parload.config import layer as config_layer
from parload.wire import report
from parload.wire.grid import layer_grids


class ScaledModel:
    """Returns the truth scaled by a factor per quantity, so every error is known."""

    layer = "met1"
    part_names = ("cg", "cc", "cge", "ciso")

    def __init__(self, truth, spacings, widths, scale):
        self.truth = truth
        self.spacings = list(spacings)
        self.widths = list(widths)
        self.scale = scale

    def _at(self, name, spacing, width):
        column = self.widths.index(width)
        if name == "ciso":
            return self.truth[name][column] * self.scale.get(name, 1.0)
        return self.truth[name][self.spacings.index(spacing), column] * self.scale.get(name, 1.0)

    def part(self, name, spacing_um, width_um):
        return self._at(name, spacing_um, width_um)

    def inner_total(self, spacing_um, width_um):
        return self._at("inner_total", spacing_um, width_um)

    def edge_total(self, spacing_um, width_um):
        return self._at("edge_total", spacing_um, width_um)


def grids():
    config = load_wire_config()
    return layer_grids(config_layer(config, "met1"), config["grid"])


def truth_tables(grid):
    rows, columns = len(grid.held_spacings_um), len(grid.held_widths_um)
    values = np.arange(1.0, rows * columns + 1.0).reshape(rows, columns)
    return {
        "cg": values, "cc": values + 1.0, "cge": values + 2.0,
        "inner_total": 3.0 * values + 2.0, "edge_total": 2.0 * values + 3.0,
        "ciso": np.linspace(80.0, 90.0, columns),
    }


@pytest.mark.parametrize("scale, worst", [
    ({"inner_total": 1.03, "edge_total": 0.98}, 3.0),
    ({"inner_total": 0.98, "edge_total": 1.03}, 3.0),
    ({"inner_total": 1.01, "ciso": 0.96}, 4.0),
    ({"inner_total": 0.94, "edge_total": 1.01}, 6.0),
    ({"inner_total": 1.01, "edge_total": 0.94}, 6.0),
])
def test_worst_of_the_totals_in_either_order(scale, worst):
    grid = grids()
    truth = truth_tables(grid)
    model = ScaledModel(truth, grid.held_spacings_um, grid.held_widths_um, scale)
    figures, _ = report.holdout_figures(model, grid, truth)
    assert figures["worst"] == pytest.approx(worst, abs=1e-9)


def test_holdout_figure_against_a_hand_value():
    # 150 aF/um extracted, 157.5 modelled: 100 * 7.5 / 150 = 5.0 %
    grid = grids()
    truth = truth_tables(grid)
    truth["inner_total"] = np.full_like(truth["inner_total"], 150.0)
    model = ScaledModel(truth, grid.held_spacings_um, grid.held_widths_um, {"inner_total": 157.5 / 150.0})
    figures, _ = report.holdout_figures(model, grid, truth)
    assert figures["inner_total"] == pytest.approx(5.0, abs=1e-9)
    assert figures["median_inner"] == pytest.approx(5.0, abs=1e-9)


def test_playback_points_on_the_diagonal():
    grid = grids()
    truth = truth_tables(grid)
    model = ScaledModel(truth, grid.held_spacings_um, grid.held_widths_um, {"inner_total": 1.02})
    points = bench.playback_points(model, grid, truth)
    assert len(points) == 12
    assert [point["spacing_um"] for point in points] == grid.held_spacings_um
    assert [point["width_um"] for point in points] == grid.held_widths_um
    assert points[5]["extracted_af_per_um"] == truth["inner_total"][5, 5]
    assert points[5]["model_af_per_um"] == pytest.approx(1.02 * truth["inner_total"][5, 5])


def test_bench_without_the_signoff_environment_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(tmp_path) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_bench_without_a_store_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bench.main(tmp_path / "build") == 1
    assert "parasitics.sqlite is missing" in capsys.readouterr().err


def test_structure_missing_from_the_store_fails(tmp_path):
    from parload.wire.deck import Structure
    from parload.wire.store import Store

    wanted = [Structure("met1", 0.16, 0.16, 25.0, 5), Structure("met1", 0.16, 0.16, 50.0, 5)]
    with Store(tmp_path / "parasitics.sqlite") as store, pytest.raises(bench.BenchError) as caught:
        bench.stored_caps(store, wanted)
    assert "2 structures are not in the store" in str(caught.value)
    assert wanted[0].cell_name() in str(caught.value)


class FunctionModel:
    """Truth from a closed form; the model's totals are off by a set factor at chosen points."""

    layer = "met1"
    part_names = ("cg", "cc", "cge", "ciso")

    def __init__(self, factors):
        self.factors = factors

    @staticmethod
    def exact(name, spacing, width):
        if name == "ciso":
            return 85.0 + 25.0 * width
        return {"cg": 10.0 + width, "cc": 40.0 / (spacing + 0.25), "cge": 50.0 + width}[name]

    def part(self, name, spacing_um, width_um):
        return self.exact(name, spacing_um, width_um)

    def _scaled(self, value, spacing_um, width_um):
        return value * self.factors.get((spacing_um, width_um), 1.0)

    def inner_total(self, spacing_um, width_um):
        value = self.exact("cg", spacing_um, width_um) + 2 * self.exact("cc", spacing_um, width_um)
        return self._scaled(value, spacing_um, width_um)

    def edge_total(self, spacing_um, width_um):
        value = self.exact("cge", spacing_um, width_um) + self.exact("cc", spacing_um, width_um)
        return self._scaled(value, spacing_um, width_um)


def exact_tables(spacings, widths):
    tables = {name: np.array([[FunctionModel.exact(name, s, w) for w in widths] for s in spacings])
              for name in ("cg", "cc", "cge")}
    tables["inner_total"] = tables["cg"] + 2 * tables["cc"]
    tables["edge_total"] = tables["cge"] + tables["cc"]
    tables["ciso"] = np.array([FunctionModel.exact("ciso", 0.0, w) for w in widths])
    return tables


@pytest.mark.parametrize("inner_factor, edge_factor, worst, edges", [
    (1.01, 1.04, 4.0, 4.0),
    (1.04, 1.01, 4.0, 1.0),
])
def test_range_edges_count_in_the_worst(inner_factor, edge_factor, worst, edges):
    grid = grids()
    model = FunctionModel({(grid.held_spacings_um[3], grid.held_widths_um[3]): inner_factor,
                           (grid.spacings_um[-1], grid.held_widths_um[3]): edge_factor})
    edge_sets = [(name, spacings, widths, exact_tables(spacings, widths)) for name, spacings, widths in grid.edges()]
    figures, _ = report.holdout_figures(model, grid, exact_tables(grid.held_spacings_um, grid.held_widths_um), edge_sets)
    assert figures["edges"] == pytest.approx(edges, abs=1e-9)
    assert figures["worst"] == pytest.approx(worst, abs=1e-9)
