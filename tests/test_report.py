import copy

import numpy as np
import pytest

from parload.wire import fit
from parload.wire.model import WireModel
from parload.wire.report import boundary_steps
from test_fit import GRID, SETTINGS, closed_parts


def split_model(split, shift_upper_cc=0.0):
    document = fit.fit_split("met1", GRID, GRID, closed_parts(GRID, GRID), SETTINGS, split)
    document = copy.deepcopy(document)
    if shift_upper_cc:
        upper = next(row for row in document["parts"]["cc"]["subregions"] if row["spacing_index"] == 1)
        upper["cw0"]["coefficients"][0] += shift_upper_cc
    return WireModel(document, complete=False)


def test_no_step_on_a_form_the_polynomials_hold():
    steps = boundary_steps(split_model((2, 2)), GRID, GRID)
    assert max(steps.values()) < 1e-6


def test_step_against_a_hand_value():
    # cc = 50 - 8 S + S^2 at the spacing boundary, shifted by 0.5 aF/um above it
    model = split_model((2, 1), shift_upper_cc=0.5)
    boundary = model.spacing_boundaries_um[1]
    lower = 50.0 - 8.0 * boundary + boundary ** 2
    steps = boundary_steps(model, GRID, GRID)
    assert steps["cc"] == pytest.approx(100.0 * 0.5 / lower, rel=1e-6)
    assert steps["cg"] < 1e-6
    inner = [closed_parts(np.array([boundary]), np.array([w]))["cg"][0, 0] + 2 * lower for w in GRID]
    assert steps["inner_total"] == pytest.approx(100.0 * 1.0 / min(inner), rel=1e-6)


def test_one_subregion_has_no_step():
    steps = boundary_steps(split_model((1, 1), shift_upper_cc=0.0), GRID, GRID)
    assert all(value == 0.0 for value in steps.values())
