import math
from pathlib import Path

import numpy as np
import pytest

from parload import netlists, spice
from parload.char import study
from parload.char.runs import Measured
from parload.char.stage import arc_tables, cell_model, kit_grid, plan, table_jobs
from parload.char.tables import ArcTables, CellModel, Grid
from parload.config import load_cell_config
from parload.driver import build as driver_build
from parload.driver.runs import Arc, Setting
from parload.limits import slew
from parload.limits.slew import Candidate, LimitError, binding_edge, estimate_load, nldm_check
from parload.logic import State

DRIVER_CASES = Path(__file__).parent / "cases" / "driver"
NAND2 = "sky130_fd_sc_hdll__nand2_8"
FF = 1e-15
NS = 1e-9

ngspice = pytest.mark.ngspice


# edge pick

@pytest.mark.parametrize("loads, edge", [({"rise": 600 * FF, "fall": 790 * FF}, "rise"),
                                         ({"rise": 790 * FF, "fall": 600 * FF}, "fall"),
                                         ({"rise": 600 * FF, "fall": 600 * FF}, "rise")])
def test_the_smaller_load_binds(loads, edge):
    assert binding_edge(loads) == (edge, loads[edge])


@pytest.mark.parametrize("loads", [{"rise": 600 * FF}, {"fall": 600 * FF},
                                   {"rise": 600 * FF, "fall": 700 * FF, "up": 500 * FF},
                                   {"rise": math.nan, "fall": 600 * FF}, {"rise": 600 * FF, "fall": math.inf},
                                   {"rise": 0.0, "fall": 600 * FF}, {"rise": 600 * FF, "fall": -1 * FF},
                                   {"rise": "600f", "fall": 600 * FF}])
def test_a_missing_or_garbled_edge_load_fails(loads):
    with pytest.raises(LimitError):
        binding_edge(loads)


# table check

GRID = Grid((0.1 * NS, 0.5 * NS, 1.5 * NS), (10 * FF, 100 * FF, 400 * FF))

# every corner differs, so a read off the wrong row or interval shows
TRANSITION = np.array([[0.10, 0.40, 1.30],
                       [0.20, 0.50, 1.40],
                       [0.35, 0.70, 1.70]]) * NS

# at the largest slew and 300 fF, two thirds into the last load interval
AT_300 = (0.70 + (1.70 - 0.70) * 2 / 3) * NS


def tables(related: str, rise: np.ndarray, fall: np.ndarray) -> ArcTables:
    zero = np.zeros(GRID.shape)
    return ArcTables("Y", related, "negative_unate", None, GRID,
                     {"cell_rise": zero, "cell_fall": zero, "rise_transition": rise, "fall_transition": fall})


def model(arcs: list[ArcTables], limits: dict | None = None) -> CellModel:
    return CellModel("nokit__nand2_1", "nokit", "tt", 1.0, "", "Y", "!(A&B)", ("A", "B"), {},
                     {"Y": 1.5 * NS} if limits is None else limits, arcs)


@pytest.mark.parametrize("rise, fall, edge", [(TRANSITION, 0.8 * TRANSITION, "rise"),
                                              (0.8 * TRANSITION, TRANSITION, "fall")])
def test_the_larger_of_rise_and_fall_is_checked(rise, fall, edge):
    found = nldm_check(model([tables("A", rise, fall)]), "Y", 300 * FF)
    assert found["edge"] == edge
    assert found["transition_s"] == pytest.approx(AT_300, rel=1e-12, abs=0)
    assert found["error_pct"] == pytest.approx(100 * (AT_300 - 1.5 * NS) / (1.5 * NS), rel=1e-12, abs=0)


@pytest.mark.parametrize("scales, group", [((1.0, 0.9), "A-Y negative_unate"), ((0.9, 1.0), "B-Y negative_unate")])
def test_the_slowest_group_is_checked(scales, group):
    arcs = [tables(related, scale * TRANSITION, scale * TRANSITION) for related, scale in zip("AB", scales)]
    found = nldm_check(model(arcs), "Y", 300 * FF)
    assert (found["group"], found["edge"]) == (group, "rise")
    assert found["transition_s"] == pytest.approx(AT_300, rel=1e-12, abs=0)


def test_the_last_load_point_is_read_and_one_past_it_fails():
    checked = model([tables("A", TRANSITION, TRANSITION)])
    assert nldm_check(checked, "Y", 400 * FF)["transition_s"] == pytest.approx(1.70 * NS, rel=1e-12, abs=0)
    with pytest.raises(LimitError, match="lacks a load point"):
        nldm_check(checked, "Y", 400.4 * FF)


@pytest.mark.parametrize("load, limits", [(5 * FF, None), (math.nan, None), (0.0, None), (300 * FF, {})])
def test_a_check_that_cannot_read_fails(load, limits):
    with pytest.raises(LimitError):
        nldm_check(model([tables("A", TRANSITION, TRANSITION)], limits), "Y", load)


# first estimate

@pytest.mark.parametrize("target, load", [(0.75, 150), (1.2, 300), (1.6, 500)])
def test_the_estimate_reads_and_extrapolates_the_last_interval(target, load):
    assert estimate_load([100 * FF, 200 * FF, 400 * FF], [0.5 * NS, 1.0 * NS, 1.4 * NS], target * NS) == \
        pytest.approx(load * FF, rel=1e-12, abs=0)


@pytest.mark.parametrize("row", [[1.0, 0.9, 0.8], [0.5, math.nan, 1.4], [0.5, 1.0]])
def test_an_estimate_off_a_falling_or_garbled_row_fails(row):
    with pytest.raises(LimitError):
        estimate_load([100 * FF, 200 * FF, 400 * FF], [value * NS for value in row], 1.2 * NS)


# bracket

def linear_setting(build: Path) -> Setting:
    netlist = DRIVER_CASES / "linear_cell.spice"
    return Setting("linear_cell", netlist, netlists.digest(netlist, "linear_cell"),
                   DRIVER_CASES / "linear_header.spice", "tt", 1.8,
                   ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X"), ("A", "B"), "X", build)


def candidate(low_f: float = 100 * FF, high_f: float = 132.25 * FF) -> Candidate:
    arc = Arc("linear_cell", "X", "A", State((("B", 0),), "positive_unate"), "rise")
    return Candidate(tables("A", TRANSITION, TRANSITION), arc, 1.5 * NS, 2.5 * NS, 115 * FF, low_f, high_f)


def measured(transition_ns: float, samples: int = 40) -> Measured:
    return Measured(0.5 * NS, transition_ns * NS, samples)


def settle(found: Candidate, low_ns: float | None, high_ns: float | None, middle_ns: float | None = None,
           bisections: int = 24, samples: int = 40) -> None:
    roles = [(role, value) for role, value in (("low", low_ns), ("high", high_ns), ("middle", middle_ns))
             if value is not None]
    loads = {"low": found.low_f, "high": found.high_f, "middle": math.sqrt(found.low_f * found.high_f)}
    slew.settle(linear_setting(Path("/nonexistent")), found,
                [(role, loads[role], measured(value, samples)) for role, value in roles], 1.5 * NS, 0.005, bisections)


@pytest.mark.parametrize("low_ns, high_ns, ends", [(1.6, 1.7, (50, 100)), (1.3, 1.4, (132.25, 264.5))])
def test_a_bracket_that_misses_widens_past_its_failing_end(low_ns, high_ns, ends):
    found = candidate()
    settle(found, low_ns, high_ns)
    assert (found.low_f / FF, found.high_f / FF) == pytest.approx(ends, rel=1e-12, abs=0)
    assert found.widenings == 1 and not found.done


def test_the_widening_is_limited_by_count():
    found = candidate()
    found.widenings = slew.MAX_WIDENINGS
    with pytest.raises(LimitError, match="widenings"):
        settle(found, 1.6, 1.7)


def test_a_transition_that_falls_with_load_fails():
    with pytest.raises(LimitError, match="falls"):
        settle(candidate(), 1.6, 1.4)


@pytest.mark.parametrize("high_f, done", [(100.49 * FF, True), (100.51 * FF, False)])
def test_the_search_stops_at_the_load_tolerance(high_f, done):
    found = candidate(100 * FF, high_f)
    settle(found, 1.49, 1.51)
    assert found.done is done


def test_a_thin_transition_at_the_found_load_fails():
    with pytest.raises(LimitError, match="fewer than 12"):
        settle(candidate(100 * FF, 100.49 * FF), 1.49, 1.51, samples=11)


def test_the_bisections_are_limited_by_count():
    found = candidate()
    settle(found, 1.4, 1.6)
    with pytest.raises(LimitError, match=r"linear_cell pin X rise, A rise to X rise \(!B\).*after 1 bisections"):
        settle(found, None, None, 1.45, bisections=1)


@ngspice
def test_an_output_that_stops_short_names_its_candidate(tmp_path):
    # 10 kohm into 1 nF takes 10 us, far past the end of the run
    setting = linear_setting(tmp_path)
    quick, stuck = candidate(), candidate()
    entries = [(quick, "low", 100 * FF), (stuck, "high", 1e-9)]
    with pytest.raises(LimitError, match=r"linear_cell pin X rise, A rise to X rise \(!B\) into 1e\+06 fF.*20-80%"):
        slew.run_round(setting, entries, 1.0, 50e-12, 1, tmp_path / "round", None)


# settings

def test_settings_come_from_the_limits_file_or_the_constants(tmp_path):
    assert slew.search_settings(tmp_path / "missing.toml") == (slew.LOAD_TOLERANCE, slew.MAX_BISECTIONS)
    for text in ("load_tolerance = 0.005\nmax_bisections = [", "load_tolerance = 0.0\nmax_bisections = 24\n",
                 "max_bisections = 24\n", "load_tolerance = 0.005\nmax_bisections = 0\n"):
        path = tmp_path / "limits.toml"
        path.write_text(text)
        with pytest.raises(LimitError):
            slew.search_settings(path)


# one real search

@pytest.fixture(scope="module")
def nand2_search(tmp_path_factory):
    build = tmp_path_factory.mktemp("slew")
    corner = load_cell_config().corner("tt")
    header = driver_build.header(build, corner)
    netlist = netlists.extract([NAND2], netlists.SAMPLE_CONFIG, build)[NAND2]
    plan_ = plan(NAND2, netlist, header, corner, build, study.read_grid_file(), study.read_extensions())

    # at the largest slew a bilinear read uses the last row alone, so the last two slews and loads
    # stand for the whole table wherever the limit lies in the last load interval or past it
    for group in plan_.groups:
        group.grid = Grid(group.grid.slews_s[-2:], group.grid.loads_f[-2:])
    count = spice.RunCount("char", corner.name)
    arcs = []
    for group in plan_.groups:
        found = {key: job() for key, job in table_jobs(plan_, group, plan_.points(group), count, [])}
        arcs.append(arc_tables(plan_, group, found))
    model_ = cell_model(plan_, arcs, {})

    count = spice.RunCount("limits", corner.name)
    return plan_, model_, slew.search(plan_, model_, count), count


@ngspice
def test_the_search_ends_within_tolerance_under_max_transition(nand2_search):
    plan_, model_, found, count = nand2_search
    tolerance, _ = slew.search_settings()
    assert found.binding_edge == min(found.edges, key=lambda edge: found.edges[edge].load_f)
    assert found.load_f == found.edges[found.binding_edge].load_f
    for entry in found.candidates:
        assert entry["transition_s"] <= found.max_transition_s < entry["high_transition_s"]
        assert (entry["high_load_f"] - entry["load_f"]) / entry["load_f"] <= tolerance
    assert count.runs == sum(entry["runs"] for entry in found.candidates)

    again = spice.RunCount("limits", "tt")
    assert slew.search(plan_, model_, again) == found
    assert again.runs == 0 and again.processes == 0


@ngspice
def test_the_table_agrees_with_the_search_at_the_binding_edge(nand2_search):
    # the binding load (about 652 fF) lies past the kit's last load of 635.8 fF, so the table reads it
    # only through the load point that the limits stage added past the kit's index
    plan_, model_, found, _ = nand2_search
    assert found.load_f > kit_grid(plan_.kit, plan_.kit_cell, "Y", "A").loads_f[-1]
    checked = nldm_check(model_, found.pin, found.load_f)
    assert abs(checked["error_pct"]) <= 5.0


def test_the_first_bracket_is_not_centred_on_the_estimate():
    # a bracket centred on the table's estimate would let the table check agree with itself
    middle = math.sqrt((1.0 / slew.BRACKET_LOW) * slew.BRACKET_HIGH)
    assert middle < 1.0 / (1.0 + 0.005) or middle > 1.0 + 0.005
