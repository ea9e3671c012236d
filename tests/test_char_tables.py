import numpy as np
import pytest

from parload.char import study
from parload.char.stage import slowest
from parload.char.tables import TABLES, CharError, Grid, interpolate, misses

# a 3 by 3 table whose nine entries all differ and which is not a plane, so that a swapped axis, a
# wrong interval or a wrong weight each move the answer
SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 30.0, 70.0)
VALUES = np.array([[1.0, 2.0, 7.0],
                   [3.0, 5.0, 11.0],
                   [4.0, 9.0, 20.0]])


def by_hand(x, y):
    i = 0 if x <= 2.0 else 1
    j = 0 if y <= 30.0 else 1
    x0, x1 = SLEWS[i], SLEWS[i + 1]
    y0, y1 = LOADS[j], LOADS[j + 1]
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * VALUES[i, j] + u * (1 - v) * VALUES[i + 1, j]
            + (1 - u) * v * VALUES[i, j + 1] + u * v * VALUES[i + 1, j + 1])


@pytest.mark.parametrize("x, y, expected", [
    (1.5, 20.0, 2.75),     # off the grid in both axes, first interval
    (3.0, 50.0, 11.25),    # off the grid in both axes, last interval of each
    (4.0, 50.0, 14.5),     # last slew, between loads
    (3.0, 70.0, 15.5),     # between slews, last load
    (2.0, 30.0, 5.0),      # a grid point
    (4.0, 70.0, 20.0),     # the last corner
])
def test_interpolation_off_the_grid(x, y, expected):
    assert by_hand(x, y) == pytest.approx(expected)
    assert interpolate(SLEWS, LOADS, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


def test_interpolation_rows_follow_index_1():
    # the table is not symmetric, so rows read along index_2 would give other numbers
    assert interpolate(SLEWS, LOADS, VALUES, 3.0, 20.0) == pytest.approx(by_hand(3.0, 20.0))
    assert interpolate(SLEWS, LOADS, VALUES, 1.5, 50.0) == pytest.approx(by_hand(1.5, 50.0))


@pytest.mark.parametrize("x, y", [(0.99, 20.0), (4.01, 20.0), (2.0, 9.9), (2.0, 70.1), (float("nan"), 20.0)])
def test_interpolation_outside_the_index_fails(x, y):
    with pytest.raises(CharError, match="outside the index"):
        interpolate(SLEWS, LOADS, VALUES, x, y)


def test_interpolation_refuses_a_garbled_table():
    with pytest.raises(CharError, match="shape"):
        interpolate(SLEWS, LOADS, VALUES[:, :2], 2.0, 20.0)
    with pytest.raises(CharError, match="strictly rising"):
        interpolate((1.0, 4.0, 2.0), LOADS, VALUES, 2.0, 20.0)


def test_bound_just_past_each_limit():
    # 5% of 100 ps is 5 ps; below 40 ps the 2 ps floor is larger
    assert not misses(100e-12, 105e-12 - 1e-16)
    assert misses(100e-12, 105e-12 + 1e-16)
    assert not misses(100e-12, 95e-12 + 1e-16)
    assert misses(100e-12, 95e-12 - 1e-16)
    assert not misses(20e-12, 22e-12 - 1e-16)
    assert misses(20e-12, 22e-12 + 1e-16)
    assert misses(20e-12, 18e-12 - 1e-16)
    with pytest.raises(CharError):
        misses(float("nan"), 1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_entry_by_entry(order):
    first = np.array([[1.0, 5.0], [3.0, 2.0]])
    second = np.array([[2.0, 4.0], [3.5, 1.0]])
    states = [first, second]
    found = slowest([states[index] for index in order])
    assert found.tolist() == [[2.0, 5.0], [3.5, 2.0]]


def test_slowest_refuses_nothing_and_unequal_shapes():
    with pytest.raises(CharError):
        slowest([])
    with pytest.raises(CharError, match="shapes"):
        slowest([np.zeros((2, 2)), np.zeros((2, 3))])


# midpoint study

GRID = Grid((1e-11, 1e-10, 1e-9), (1e-15, 1e-14, 1e-13))


def planar(slew, load):
    return 1e-12 * (20.0 + 100.0 * slew / 1e-9 + 3.0 * load / 1e-15)


def tables_of(function, grid):
    values = np.array([[function(slew, load) for load in grid.loads_f] for slew in grid.slews_s])
    return {table: values for table in TABLES}


def between_of(function, grid, bend=None):
    found = {}
    for points in study.midpoints(grid).values():
        for point in points.values():
            value = function(*point) + (bend(*point) if bend else 0.0)
            found[point] = {table: value for table in TABLES}
    return found


def test_midpoints_are_arithmetic():
    found = study.midpoints(GRID)
    assert len(found["slew"]) == 2 * 3 and len(found["load"]) == 3 * 2 and len(found["centre"]) == 4
    assert found["centre"][1, 1] == (5.5e-10, 5.5e-14)
    assert found["slew"][0, 2] == (5.5e-11, 1e-13)
    assert found["load"][2, 0] == (1e-9, 5.5e-15)


def test_a_plane_needs_no_point():
    add_slews, add_loads, missed, worst = study.judge(GRID, tables_of(planar, GRID), between_of(planar, GRID))
    assert (add_slews, add_loads, missed) == (set(), set(), [])
    assert worst == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_a_bend_along_one_axis_adds_a_point_on_that_axis(axis):
    # a bump of 20 ps in the last interval of one axis only, at every point there
    def bend(slew, load):
        inside = slew > 1e-10 if axis == "slew" else load > 1e-14
        return 20e-12 if inside and (slew not in GRID.slews_s if axis == "slew" else load not in GRID.loads_f) else 0.0

    add_slews, add_loads, missed, worst = study.judge(GRID, tables_of(planar, GRID), between_of(planar, GRID, bend))
    assert missed and worst == max(miss.share for miss in missed)
    if axis == "slew":
        assert (add_slews, add_loads) == ({1}, set())
    else:
        assert (add_slews, add_loads) == (set(), {1})


@pytest.mark.parametrize("larger", ["slew", "load"])
def test_a_missed_centre_takes_the_axis_that_misses_more(larger):
    # only the centre of the last cell misses outright; its edge midpoints stay within the bound but
    # lean toward one axis, in both orders
    centre = study.midpoints(GRID)["centre"][1, 1]
    slew_edge = {study.midpoints(GRID)["slew"][1, j] for j in (1, 2)}
    load_edge = {study.midpoints(GRID)["load"][i, 1] for i in (1, 2)}

    def bend(slew, load):
        if (slew, load) == centre:
            return 50e-12
        lean = 1.5e-12 if larger == "slew" else 0.5e-12
        if (slew, load) in slew_edge:
            return lean
        if (slew, load) in load_edge:
            return 2.0e-12 - lean
        return 0.0

    add_slews, add_loads, _, worst = study.judge(GRID, tables_of(planar, GRID), between_of(planar, GRID, bend))
    assert worst > 1.0
    assert (add_slews, add_loads) == (({1}, set()) if larger == "slew" else (set(), {1}))


@pytest.mark.parametrize("limit, added", [(study.STUDY_SHARE, {1}), (1.0, set())])
def test_the_study_keeps_a_margin_below_the_bound(limit, added):
    # a bump that is 0.85 of the 5% bound at every slew midpoint of the last interval
    def bend(slew, load):
        if slew not in GRID.slews_s and slew > 1e-10 and load in GRID.loads_f:
            return 0.85 * 0.05 * planar(slew, load) / (1.0 - 0.85 * 0.05)
        return 0.0

    add_slews, add_loads, _, worst = study.judge(GRID, tables_of(planar, GRID), between_of(planar, GRID, bend), limit)
    assert worst == pytest.approx(0.85)
    assert (add_slews, add_loads) == (added, set())


def test_judge_refuses_a_midpoint_not_simulated():
    between = between_of(planar, GRID)
    between.pop(next(iter(between)))
    with pytest.raises(CharError, match="not simulated"):
        study.judge(GRID, tables_of(planar, GRID), between)


def test_refine_adds_the_middles():
    grid = study.refine(GRID, {1}, {0})
    assert grid.slews_s == (1e-11, 1e-10, 5.5e-10, 1e-9)
    assert grid.loads_f == (1e-15, 5.5e-15, 1e-14, 1e-13)


def test_grid_file_round_trip(tmp_path):
    path = tmp_path / "char_grid.toml"
    entry = {"cell": "nokit__nand2_8", "corner": "tt", "related_pin": "A", "when": "", "timing_sense": "negative_unate",
             "added_slews_s": [5.5e-10],
             "added_loads_f": [], "inputs": "0123abcd", "rounds": 2, "midpoints": 120, "worst_share": 0.8}
    study.write_grid_file([entry], path)
    assert path.read_text().startswith("# generated by `parload run`")
    assert study.read_grid_file(path) == {("nokit__nand2_8", "tt", "A", "", "negative_unate"): study.Added((5.5e-10,), (), "0123abcd")}
    assert study.read_grid_file(tmp_path / "none.toml") == {}


def test_grid_file_garbled_or_doubled(tmp_path):
    path = tmp_path / "char_grid.toml"
    path.write_text('[[table]]\ncell = "nokit__nand2_8"\ncorner = "tt"\nrelated_pin = "A"\n')
    with pytest.raises(CharError, match="table entry 1"):
        study.read_grid_file(path)
    path.write_text("[[table]\n")
    with pytest.raises(CharError, match=str(path.name)):
        study.read_grid_file(path)
    entry = ('[[table]]\ncell = "x"\ncorner = "tt"\nrelated_pin = "A"\nwhen = "(B)"\ntiming_sense = "negative_unate"\nadded_slews_s = []\n'
             'added_loads_f = []\ninputs = "a"\n')
    path.write_text(entry + entry)
    with pytest.raises(CharError, match="x tt A [(]B[)] negative_unate is given twice"):
        study.read_grid_file(path)
    # an entry without its when is garbled, not a group without one
    path.write_text(entry.replace('when = "(B)"\n', ""))
    with pytest.raises(CharError, match="table entry 1 .*when"):
        study.read_grid_file(path)


def test_grid_file_keeps_one_entry_a_when(tmp_path):
    """hdll xor2_1 writes two timing groups of A, one a `when`, and hd xor2_1 two without `when`, one a
    timing sense; each keeps its own added points."""
    path = tmp_path / "char_grid.toml"
    base = {"cell": "nokit__xor2_1", "corner": "tt", "related_pin": "A", "added_loads_f": [], "rounds": 1,
            "midpoints": 10, "worst_share": 0.5}
    study.write_grid_file([
        base | {"when": "(B)", "timing_sense": "negative_unate", "added_slews_s": [5.5e-10], "inputs": "b"},
        base | {"when": "(!B)", "timing_sense": "positive_unate", "added_slews_s": [], "inputs": "nb"},
        base | {"when": "", "timing_sense": "negative_unate", "added_slews_s": [6e-10], "inputs": "n"},
        base | {"when": "", "timing_sense": "positive_unate", "added_slews_s": [7e-10], "inputs": "p"}], path)
    assert study.read_grid_file(path) == {
        ("nokit__xor2_1", "tt", "A", "(B)", "negative_unate"): study.Added((5.5e-10,), (), "b"),
        ("nokit__xor2_1", "tt", "A", "(!B)", "positive_unate"): study.Added((), (), "nb"),
        ("nokit__xor2_1", "tt", "A", "", "negative_unate"): study.Added((6e-10,), (), "n"),
        ("nokit__xor2_1", "tt", "A", "", "positive_unate"): study.Added((7e-10,), (), "p")}


def test_added_points_must_lie_inside_the_kit_index():
    assert study.with_added(GRID, [5e-10], []).slews_s == (1e-11, 1e-10, 5e-10, 1e-9)
    with pytest.raises(CharError, match="outside"):
        study.with_added(GRID, [2e-9], [])
    with pytest.raises(CharError, match="outside"):
        study.with_added(GRID, [], [1e-15])


# the slew-limited loads that the load point file records

def test_recorded_loads_read_and_written_back(tmp_path):
    path = tmp_path / "limits_grid.toml"
    entries = {("sky130_fd_sc_hdll__nand2_8", "ss"): {"loads_f": [9.73e-13], "slew_limited_f": 7.7555e-13},
               ("sky130_fd_sc_hd__nand2_8", "ss"): {"loads_f": [1.31e-12], "slew_limited_f": 1.18777e-12}}
    study.write_extensions(entries, path)
    assert study.recorded_loads(path) == {key: entry["slew_limited_f"] for key, entry in entries.items()}
    assert study.read_extensions(path) == {key: tuple(entry["loads_f"]) for key, entry in entries.items()}


def test_an_entry_without_its_recorded_load_fails(tmp_path):
    path = tmp_path / "limits_grid.toml"
    path.write_text('[[extension]]\ncell = "sky130_fd_sc_hdll__nand2_8"\ncorner = "ss"\nloads_f = [9.73e-13]\n')
    with pytest.raises(CharError, match="extension entry 1 has no slew_limited_f"):
        study.recorded_loads(path)
