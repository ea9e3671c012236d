import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from parload.wire import fit
from parload.wire.model import WireModel

CONFIG = Path(__file__).resolve().parents[1] / "config" / "wire.toml"
SETTINGS = replace(fit.FitSettings.from_toml(CONFIG), splits=((1, 1), (2, 2)))
GRID = np.round(np.round(np.geomspace(0.14, 3.0, 13) / 0.005) * 0.005, 3)


def surface(s, w):
    return (12.0 + 4.0 * s - s ** 2) + (22.0 + 3.0 * s) * (w + 0.2 * w ** 2)


@pytest.fixture(scope="module")
def model_file(tmp_path_factory):
    s, w = np.meshgrid(GRID, GRID, indexing="ij")
    parts = {
        "cg": surface(s, w),
        "cc": 40.0 - 6.0 * s + s ** 2 + 0.0 * w,
        "cge": surface(s, w) + 35.0,
        "ciso": 80.0 + 25.0 * GRID,
    }
    document = fit.fit_layer("met1", GRID, GRID, parts, SETTINGS)
    path = tmp_path_factory.mktemp("model") / "sky130_met1.json"
    keys = [[f"s{i}w{j}" for j in range(13)] for i in range(13)]
    run = {"command": "pytest", "date": "none", "git_commit": "none", "tools": {}}
    fit.write_model(path, document, keys, run, [f"w{j}" for j in range(13)])
    return path


@pytest.fixture(scope="module")
def model(model_file):
    return WireModel.load(model_file)


@pytest.mark.parametrize("value", [0.1399, 3.0001])
def test_spacing_out_of_range(model, value):
    with pytest.raises(ValueError) as caught:
        model.part("cg", value, 1.0)
    message = str(caught.value)
    assert "met1" in message and "spacing" in message and repr(value) in message
    assert "0.14 to 3.0 um" in message
    with pytest.raises(ValueError, match="met1: spacing"):
        model.inner_total(value, 1.0)


@pytest.mark.parametrize("value", [0.1399, 3.0001])
def test_width_out_of_range(model, value):
    for name in ("cg", "cc", "cge", "ciso"):
        with pytest.raises(ValueError) as caught:
            model.part(name, 1.0, value)
        message = str(caught.value)
        assert "met1" in message and "width" in message and repr(value) in message
        assert "0.14 to 3.0 um" in message
    with pytest.raises(ValueError, match="met1: width"):
        model.edge_total(1.0, value)


def test_range_ends_pass(model):
    for spacing in (0.14, 3.0):
        for width in (0.14, 3.0):
            assert model.part("cg", spacing, width) == pytest.approx(surface(spacing, width), rel=1e-9)


def test_bad_queries(model):
    for spacing, width in ((float("nan"), 1.0), (1.0, float("nan")), (None, 1.0), ("1.0", 1.0)):
        with pytest.raises(ValueError, match="met1"):
            model.part("cg", spacing, width)
    with pytest.raises(ValueError, match="no part 'cx'"):
        model.part("cx", 1.0, 1.0)


def test_totals_from_parts(model):
    for spacing, width in ((0.2, 0.3), (2.7, 2.8)):
        cg, cc, cge = (model.part(name, spacing, width) for name in ("cg", "cc", "cge"))
        assert model.inner_total(spacing, width) == cg + 2.0 * cc
        assert model.edge_total(spacing, width) == cge + cc


def test_round_trip(model, model_file):
    again = WireModel.load(model_file)
    assert again.layer == "met1"
    assert again.split == model.split
    assert again.part("cge", 0.77, 1.9) == model.part("cge", 0.77, 1.9)
    document = json.loads(model_file.read_text())
    assert document["run"]["command"] == "pytest"
    assert len(document["fit_points"]["deck_keys"]) == 13
    assert [score["split"] for score in document["cross_validation"]["scores"]] == [[1, 1], [2, 2]]


def test_truncated_file_fails(model_file, tmp_path):
    text = model_file.read_text()
    for cut in (0, 1, len(text) // 2, len(text) - 3):
        broken = tmp_path / "truncated.json"
        broken.write_text(text[:cut])
        with pytest.raises(ValueError):
            WireModel.load(broken)


def garble(document, change):
    if change == "coefficient":
        document["parts"]["cg"]["subregions"][0]["cw0"]["coefficients"][1] = "abc"
    elif change == "coefficient_count":
        document["parts"]["cg"]["subregions"][0]["cw0"]["coefficients"].pop()
    elif change == "fs_end":
        document["parts"]["cg"]["subregions"][0]["fs"]["coefficients"][1] += 0.01
    elif change == "missing_part":
        del document["parts"]["cc"]
    elif change == "missing_subregion":
        document["parts"]["cge"]["subregions"].pop()
    elif change == "bounds":
        document["parts"]["cg"]["subregions"][0]["spacing_um"][1] = 0.5
    elif change == "layer":
        del document["layer"]
    elif change == "format":
        document["format"] = "other"
    elif change == "ranges":
        document["ranges"]["width_um"] = [3.0, 0.14]
    elif change == "keys":
        document["fit_points"]["deck_keys"].pop()
    elif change == "run":
        del document["run"]
    elif change == "scores":
        document["cross_validation"]["scores"] = []
    elif change == "flag":
        document["parts"]["cc"]["subregions"][0]["width_independent"] = "yes"
    return document


@pytest.mark.parametrize("change", ["coefficient", "coefficient_count", "fs_end", "missing_part",
                                    "missing_subregion", "bounds", "layer", "format", "ranges", "keys",
                                    "run", "scores", "flag"])
def test_garbled_file_fails(model_file, tmp_path, change):
    broken = tmp_path / "garbled.json"
    broken.write_text(json.dumps(garble(json.loads(model_file.read_text()), change)))
    with pytest.raises(ValueError):
        WireModel.load(broken)


def test_nan_in_file_fails(model_file, tmp_path):
    text = model_file.read_text()
    document = json.loads(text)
    value = document["parts"]["cg"]["subregions"][0]["cw0"]["coefficients"][0]
    broken = tmp_path / "nan.json"
    broken.write_text(text.replace(json.dumps(value), "NaN", 1))
    with pytest.raises(ValueError):
        WireModel.load(broken)


def test_write_model_checks_inputs(tmp_path):
    s, w = np.meshgrid(GRID, GRID, indexing="ij")
    parts = {"cg": surface(s, w), "cc": 40.0 + 0.0 * s, "cge": surface(s, w) + 35.0}
    document = fit.fit_layer("met1", GRID, GRID, parts, replace(SETTINGS, splits=((1, 1),)))
    keys = [[f"s{i}w{j}" for j in range(13)] for i in range(13)]
    path = tmp_path / "m.json"
    with pytest.raises(ValueError):
        fit.write_model(path, document, keys[:12], {"command": "pytest"})
    with pytest.raises(ValueError):
        fit.write_model(path, document, [row[:12] for row in keys], {"command": "pytest"})
    with pytest.raises(ValueError):
        fit.write_model(path, document, [["" for _ in range(13)] for _ in range(13)], {"command": "pytest"})
    with pytest.raises(ValueError):
        fit.write_model(path, document, keys, {})
    with pytest.raises(ValueError):
        fit.write_model(path, document, keys, {"command": "pytest"}, ["k"] * 13)
    with pytest.raises(ValueError):
        fit.write_model(path, fit.fit_split("met1", GRID, GRID, parts, SETTINGS, (1, 1)), keys,
                        {"command": "pytest"})
    assert not path.exists()
    model = fit.write_model(path, document, keys, {"command": "pytest"})
    assert model.part_names == ("cg", "cc", "cge")
