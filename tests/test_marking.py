import math

import pytest

from parload.config import Corner, load_cell_config
from parload.limits.rules import LimitsError
from parload.marking import beyond_tj, corner_marks, em_marks, extrapolated


@pytest.mark.parametrize("temp_c, marked", [(-40.1, True), (-40.0, False), (125.0, False), (125.1, True),
                                            (25.0, False), (-55.0, True), (150.0, True)])
def test_extrapolated_range(temp_c, marked):
    assert extrapolated(temp_c) is marked


@pytest.mark.parametrize("temp_c, marked", [(90.0, False), (90.1, True), (-40.0, False), (100.0, True)])
def test_beyond_tj(temp_c, marked):
    assert beyond_tj(temp_c) is marked


def test_kit_corners():
    corners = load_cell_config().corners
    assert beyond_tj(corners["ff"].temp)
    assert not beyond_tj(corners["tt"].temp)
    assert em_marks(corners["ff"]) == [
        "The EM figures of corner ff at 100 C lie beyond the technology LEF's Tj of 90 C, at which its current "
        "limits are stated."]
    for name in ("tt", "ss"):
        assert em_marks(corners[name]) == []
    for corner in corners.values():
        assert corner_marks(corner) == []


def test_extrapolated_corner_marks():
    hot = Corner("hot", "ff", 1.95, 125.1, "ff_100C_1v95")
    mark = "Corner hot at 125.1 C lies outside -40 to 125 C and is extrapolated."
    assert corner_marks(hot) == [mark]
    assert em_marks(hot) == [mark, "The EM figures of corner hot at 125.1 C lie beyond the technology LEF's Tj of "
                                   "90 C, at which its current limits are stated."]
    cold = Corner("cold", "ss", 1.44, -40.1, "ss_n40C_1v44")
    assert corner_marks(cold) == em_marks(cold) == ["Corner cold at -40.1 C lies outside -40 to 125 C and is "
                                                    "extrapolated."]


@pytest.mark.parametrize("temp_c", [math.nan, math.inf, None, "25"])
def test_garbled_temperature_fails(temp_c):
    for check in (extrapolated, beyond_tj):
        with pytest.raises(LimitsError, match="is not a finite number"):
            check(temp_c)
    with pytest.raises(LimitsError, match="is not a finite number"):
        em_marks(Corner("tt", "tt", 1.8, temp_c, "tt_025C_1v80"))
