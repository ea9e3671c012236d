import pytest

from parload import netlists, spice
from parload.benches import cellwire
from parload.config import ROOT, load_cell_config
from parload.driver import DriverTable
from parload.driver import build as driver_build
from parload.driver.stage import prepare, tables_for
from parload.measure import window_s
from parload.solver import read_deck

BUILD = ROOT / "build"
XOR2 = "sky130_fd_sc_hdll__xor2_1"
MET1 = next(spec for spec in cellwire.LINES if spec["layer"] == "met1")

ngspice = pytest.mark.ngspice


@pytest.fixture(scope="module")
def xor2():
    corner = load_cell_config().corner("tt")
    netlist = netlists.extract([XOR2], netlists.SAMPLE_CONFIG, BUILD)[XOR2]
    return prepare(XOR2, netlist, driver_build.header(BUILD, corner), corner, BUILD)


@pytest.fixture(scope="module")
def slow(xor2):
    return next(case for case in cellwire.cases(xor2) if case.name.startswith("slow"))


@pytest.fixture(scope="module")
def slow_met1(xor2, slow, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cellwire") / "slow_met1_1mm"
    return folder, cellwire.compare_case(xor2, slow, MET1, BUILD, folder)


def report(result: dict) -> str:
    return ", ".join(f"{name} {value:+.3f}%" for name, value in result["error_pct"].items())


@ngspice
def test_met1_average_current_is_line_charge(xor2, slow_met1):
    folder, result = slow_met1
    vdd = xor2.setting.vdd
    wave = spice.read_data(folder / "ngspice" / spice.RUN_DATA, ["related", "drv", "in", "far"], ["vsense"])
    start_s, stop_s = window_s(wave, "far", vdd)
    assert read_deck(folder / "solver.sp").tran.stop_s == pytest.approx(stop_s, rel=1e-9, abs=0)

    hand = 2.0 * result["line_f"] * vdd / (stop_s - start_s)
    print(f"xor2_1 slow case into {MET1['name']}: line {result['line_f'] * 1e15:.3f} fF, window "
          f"{(stop_s - start_s) * 1e9:.4f} ns, 2 C V / window {hand * 1e6:.4f} uA, solver "
          f"{result['solver']['average'] * 1e6:.4f} uA, reference {result['reference']['average'] * 1e6:.4f} uA; "
          f"{report(result)}")
    for side in ("solver", "reference"):
        assert result[side]["average"] == pytest.approx(hand, rel=0.02), side


def mirrored(table: DriverTable, edge: str) -> DriverTable:
    """The other edge's table seen from the other rail: I(t, V) = -I_other(t, VDD - V)."""
    return DriverTable(f"{table.arc} mirrored", edge, table.vdd, table.slew_s, table.ramp_s, table.time_s,
                       table.vdd - table.volts[::-1], -table.current_a[:, ::-1])


@ngspice
def test_other_edge_table_breaks_bound(xor2, slow, tmp_path):
    tables = tables_for(xor2, slow.related_pin, slow.state, [slow.slot])
    swapped = {"rise": [mirrored(tables["fall"][0], "rise")], "fall": [mirrored(tables["rise"][0], "fall")]}
    vdd = xor2.setting.vdd
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        for time_s in (0.0, tables[other][0].ramp_s, tables[other][0].time_s[-1]):
            for volts in (-0.1 * vdd, 0.25 * vdd, 0.5 * vdd, 1.1 * vdd):
                assert swapped[edge][0].current(time_s, volts)[0] == pytest.approx(
                    -tables[other][0].current(time_s, vdd - volts)[0], rel=1e-9, abs=1e-15)

    result = cellwire.compare_case(xor2, slow, MET1, BUILD, tmp_path / "swapped", tables=swapped)
    name, value = cellwire.worst(result["error_pct"])
    print(f"xor2_1 slow case into {MET1['name']} with the other edge's tables: worst {name} {value:+.2f}%; "
          f"{report(result)}")
    assert abs(value) > cellwire.BOUND_PCT
