import math

import pytest

from parload.limits.pick import max_capacitance
from parload.limits.rules import LimitsError


def test_max_capacitance_least_both_orders():
    # slew below every EM-limited load
    assert max_capacitance(150e-15, {"met1": 200e-15, "met2": 180e-15, "met3": 190e-15}) == (150e-15, "slew")

    # one EM-limited load below the slew-limited load
    assert max_capacitance(250e-15, {"met1": 200e-15, "met2": 161e-15, "met3": None}) == (161e-15, "em met2")


def test_binding_path_both_orders():
    assert max_capacitance(300e-15, {"met1": 150e-15, "met2": 170e-15, "met3": None}) == (150e-15, "em met1")
    assert max_capacitance(300e-15, {"met1": 170e-15, "met2": 150e-15, "met3": None}) == (150e-15, "em met2")
    assert max_capacitance(300e-15, {"met3": 140e-15, "met2": 150e-15, "met1": 170e-15}) == (140e-15, "em met3")


def test_just_past_the_slew_limited_load():
    below = 200e-15 * (1 - 1e-9)
    assert max_capacitance(200e-15, {"met1": below, "met2": None, "met3": None}) == (below, "em met1")
    assert max_capacitance(200e-15, {"met1": 200e-15, "met2": None, "met3": None}) == (200e-15, "slew")
    assert max_capacitance(below, {"met1": 200e-15, "met2": None, "met3": None}) == (below, "slew")


def test_not_em_limited_on_every_layer():
    assert max_capacitance(180e-15, {"met1": None, "met2": None, "met3": None}) == (180e-15, "slew")


@pytest.mark.parametrize("slew", [math.nan, math.inf, 0.0, -1e-15, None, True, "150e-15"])
def test_garbled_slew_limited_load_fails(slew):
    with pytest.raises(LimitsError, match="slew-limited load"):
        max_capacitance(slew, {"met1": None, "met2": None, "met3": None})


@pytest.mark.parametrize("load", [math.nan, -math.inf, 0.0, -150e-15, "150e-15"])
def test_garbled_em_limited_load_fails(load):
    with pytest.raises(LimitsError, match="EM-limited load of path met2"):
        max_capacitance(200e-15, {"met1": None, "met2": load, "met3": None})


@pytest.mark.parametrize("loads", [{}, {"met1": None, "met2": None}, {"met1": None, "met2": None, "met3": None,
                                                                       "met9": 100e-15}, None])
def test_paths_missing_or_unknown_fail(loads):
    with pytest.raises(LimitsError, match="not for every path of met1, met2, met3"):
        max_capacitance(200e-15, loads)
