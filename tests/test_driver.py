import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from parload import netlists, spice
from parload.config import ROOT, load_cell_config
from parload.driver import DriverError, DriverSource, fit_thevenin
from parload.driver import build as driver_build
from parload.driver.runs import (SETTLED_SHARE, WINDOW_DOUBLINGS, Arc, Setting, cache_key, settled, simulate_caps,
                                 simulate_picks, simulate_tables)
from parload.driver.stage import MIDDLE, load_index, prepare, tables_for
from parload.driver.table import EDGES
from parload.logic import State
from parload.measure import crossing_s
from parload.solver import read_deck, simulate

CASES = Path(__file__).parent / "cases" / "driver"
FIXTURES = Path(__file__).parent / "fixtures" / "netlists"
BUILD = ROOT / "build"

XOR2 = "sky130_fd_sc_hdll__xor2_1"
NAND2 = "sky130_fd_sc_hdll__nand2_8"
NOT_B = State((("B", 0),), "positive_unate")

# linear_cell.spice by hand
LINEAR = "linear_cell"
LINEAR_NETLIST = CASES / "linear_cell.spice"
LINEAR_OHM = 10e3
LINEAR_F = 20e-15
PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")
RAMP_S = 100e-12
SLEW_S = 80e-12

# the thevenin and table decks start the input ramp here
START_S = 50e-12

ngspice = pytest.mark.ngspice


def tt_corner():
    return load_cell_config().corner("tt")


def linear_setting(netlist: Path, build: Path) -> Setting:
    return Setting(LINEAR, netlist, netlists.digest(netlist, LINEAR), CASES / "linear_header.spice", "tt",
                   tt_corner().vdd, PORTS, ("A", "B"), "X", build)


def linear_arc(edge: str, related: str = "A", side: int = 0) -> Arc:
    other = "B" if related == "A" else "A"
    return Arc(LINEAR, "X", related, State(((other, side),), "positive_unate"), edge)


def named(message: str, *names: str) -> list[str]:
    """The names that the message lacks once every path is taken out of it."""
    words = re.sub(r"\S*/\S*", " ", message)
    return [name for name in names if not re.search(rf"(?<![\w/]){re.escape(name)}(?![\w/])", words)]


# the made-up linear cell

@pytest.fixture(scope="module")
def linear_build(tmp_path_factory):
    return tmp_path_factory.mktemp("linear_build")


@pytest.fixture(scope="module")
def linear_tables(linear_build):
    setting = linear_setting(LINEAR_NETLIST, linear_build)
    return {edge: simulate_tables(setting, linear_arc(edge), [SLEW_S], [RAMP_S])[0] for edge in EDGES}


@ngspice
@pytest.mark.parametrize("edge", EDGES)
def test_linear_table_is_ohms_law(linear_tables, edge):
    table = linear_tables[edge]
    vdd = table.vdd
    held = [-0.1 * vdd] + [vdd * index / 12 for index in range(13)] + [1.1 * vdd]
    assert list(table.volts) == pytest.approx(held, abs=1e-12)
    start_v, end_v = (0.0, vdd) if edge == "rise" else (vdd, 0.0)

    def related_v(time_s):
        return start_v + (end_v - start_v) * min(max(time_s / RAMP_S, 0.0), 1.0)

    peak = float(np.max(np.abs(table.current_a)))
    assert peak == pytest.approx(1.1 * vdd / LINEAR_OHM, rel=0.01)
    for time_s in (0.0, 0.25 * RAMP_S, 0.5 * RAMP_S, 0.75 * RAMP_S, RAMP_S, table.time_s[-1]):
        for volts in table.volts:
            expected = (related_v(time_s) - volts) / LINEAR_OHM
            assert table.current(time_s, volts)[0] == pytest.approx(expected, abs=0.01 * peak), (time_s, volts)


@ngspice
def test_linear_output_capacitance(linear_build):
    setting = linear_setting(LINEAR_NETLIST, linear_build)
    assert "ra A X 10k" in netlists.check_rc(LINEAR_NETLIST, LINEAR)
    arcs = [linear_arc(edge) for edge in EDGES]
    outputs_f, _ = simulate_caps(setting, arcs, [])
    for arc in arcs:
        print(f"linear_cell output capacitance, {arc.label}: {outputs_f[arc.label] * 1e15:.4f} fF")
        assert outputs_f[arc.label] == pytest.approx(LINEAR_F, rel=0.02, abs=0)


# xor2_1 at tt

@pytest.fixture(scope="module")
def xor2():
    corner = tt_corner()
    netlist = netlists.extract([XOR2], netlists.SAMPLE_CONFIG, BUILD)[XOR2]
    return prepare(XOR2, netlist, driver_build.header(BUILD, corner), corner, BUILD)


@pytest.fixture(scope="module")
def xor2_tables(xor2):
    return tables_for(xor2, "A", NOT_B, [MIDDLE])


def held_current(driver, folder: Path, a_v: float, b_v: float, held_v: float) -> float:
    setting = driver.setting
    deck = folder / "held_output.sp"
    deck.write_text((CASES / "held_output.sp").read_text().format(
        cell=setting.cell, corner=setting.corner, header=Path(setting.header).resolve(),
        netlist=Path(setting.netlist).resolve(), vdd=setting.vdd, a_v=a_v, b_v=b_v, held_v=held_v))
    run = spice.run_ngspice(deck, f"{setting.cell} held output {setting.corner}")
    found = re.findall(r"^i\(vout\)\s*=\s*(\S+)\s*$", run.log, re.MULTILINE)
    assert len(found) == 1, f"{len(found)} values of i(vout) in {run.log_path}"
    return float(found[0])


@ngspice
@pytest.mark.parametrize("edge, a_level", [("rise", 1), ("fall", 0)])
def test_xor2_settled_current_against_operating_point(xor2, xor2_tables, tmp_path, edge, a_level):
    vdd = xor2.setting.vdd
    arc = Arc(XOR2, "X", "A", NOT_B, edge)
    assert arc.final_levels() == {"A": a_level, "B": 0}
    operating = held_current(xor2, tmp_path, a_level * vdd, 0.0, 0.5 * vdd)
    table = xor2_tables[edge][0].settled(0.5 * vdd)
    print(f"xor2_1 {arc.label} at {vdd / 2:g} V: table {table * 1e6:.4f} uA, operating point "
          f"{operating * 1e6:.4f} uA, {100 * (table - operating) / abs(operating):+.3f}%")
    assert (operating > 0) == (edge == "rise")
    assert table == pytest.approx(operating, rel=0.02)


def far_delay(deck: Path, edge: str, vdd: float, source=None) -> float:
    wave = simulate(read_deck(deck), mode="adaptive", nonlinear=source, save=["related", "far"]).waveform
    start = crossing_s(wave.time_s, wave.voltage("related"), 0.5 * vdd, edge)
    return crossing_s(wave.time_s, wave.voltage("far"), 0.5 * vdd, edge, after_s=start) - start


@ngspice
@pytest.mark.parametrize("edge", [
    "rise",
    pytest.param("fall", marks=pytest.mark.xfail(strict=True, reason=(
        "the fitted ramp (4996 ohm, delay 220.2 ps, ramp 144.8 ps) gives a far-end delay of 254.6 ps into 8.29 fF "
        "against 230.2 ps with the table, +10.6%; xor2_1's pull-down turns on over about 145 ps, and a fixed "
        "resistance behind a straight ramp does not follow that; row plan:0.2:thevenin_fall"))),
])
def test_thevenin_delay_against_table(xor2, xor2_tables, tmp_path, edge):
    setting = xor2.setting
    vdd = setting.vdd
    table = xor2_tables[edge][0]
    arcs = [Arc(XOR2, "X", "A", NOT_B, each) for each in EDGES]
    outputs_f, _ = simulate_caps(setting, arcs, [("A", {"B": 0})])
    middle_f = load_index(xor2.kit_cell, "X", "A")[MIDDLE] * xor2.kit.capacitance_unit_f
    load_f = middle_f + outputs_f[arcs[EDGES.index(edge)].label]

    thevenin = fit_thevenin(table)
    # the fitted ramp may begin before the input ramp, so both start late enough for it
    start_s = START_S + max(0.0, -thevenin.delay_s)
    tau = thevenin.resistance_ohm * load_f
    stop_s = start_s + max(table.time_s[-1], thevenin.delay_s + thevenin.ramp_s + 10 * tau)
    step_s = min(table.ramp_s, tau) / 50
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    fields = {"arc": table.arc, "load_f": f"{load_f:.9g}", "step_s": f"{step_s:.9g}", "stop_s": f"{stop_s:.9g}",
              "max_step_s": f"{step_s:.9g}",
              "related": f"0 {low} {start_s:.9g} {low} {start_s + table.ramp_s:.9g} {high}",
              "source": " ".join(f"{time:.9g} {volts:.9g}" for time, volts in thevenin.pwl(start_s)),
              "resistance_ohm": f"{thevenin.resistance_ohm:.9g}"}
    for name in ("thevenin_load.sp", "table_load.sp"):
        (tmp_path / name).write_text((CASES / name).read_text().format(**fields))
    fitted = far_delay(tmp_path / "thevenin_load.sp", edge, vdd)
    tabled = far_delay(tmp_path / "table_load.sp", edge, vdd, DriverSource("far", [(start_s, table)]))
    print(f"xor2_1 {table.arc}: load {load_f * 1e15:.3f} fF (kit middle {middle_f * 1e15:.3f} fF), thevenin "
          f"{thevenin.resistance_ohm:.1f} ohm, delay {thevenin.delay_s * 1e12:.2f} ps, ramp "
          f"{thevenin.ramp_s * 1e12:.2f} ps; far-end delay thevenin {fitted * 1e12:.3f} ps, table "
          f"{tabled * 1e12:.3f} ps, {100 * (fitted - tabled) / tabled:+.2f}%")
    assert fitted == pytest.approx(tabled, rel=0.10)


# failures name the cell, the arc or item, and the corner

@ngspice
@pytest.mark.parametrize("entry", ["table", "pick", "caps"])
def test_bad_card_names_cell_item_corner(tmp_path, entry):
    setting = linear_setting(CASES / "bad_card.spice", tmp_path)
    arc = linear_arc("rise")
    with pytest.raises(DriverError) as caught:
        if entry == "table":
            simulate_tables(setting, arc, [SLEW_S], [RAMP_S])
        elif entry == "pick":
            simulate_picks(setting, [(arc, SLEW_S, RAMP_S, LINEAR_F)])
        else:
            simulate_caps(setting, [arc], [])
    item = {"table": arc.label, "pick": "side-state picks", "caps": "capacitances"}[entry]
    message = str(caught.value)
    assert not named(message, LINEAR, item, "tt"), message
    assert "nokit_nfet" in message


@ngspice
def test_pick_that_never_crosses(tmp_path):
    # A holds X at the supply, so B rising moves nothing
    setting = linear_setting(LINEAR_NETLIST, tmp_path)
    arc = linear_arc("rise", related="B", side=1)
    with pytest.raises(DriverError) as caught:
        simulate_picks(setting, [(arc, SLEW_S, RAMP_S, LINEAR_F)])
    message = str(caught.value)
    assert not named(message, LINEAR, "side-state picks", arc.label, "tt"), message
    assert "no rise crossing" in message


@ngspice
def test_table_that_never_switches(tmp_path):
    # B is not connected to X, so its ramp leaves a flat table, which must not stand as a driver
    setting = linear_setting(LINEAR_NETLIST, tmp_path)
    arc = linear_arc("rise", related="B", side=0)
    with pytest.raises(DriverError) as caught:
        simulate_tables(setting, arc, [SLEW_S], [RAMP_S])
    message = str(caught.value)
    assert not named(message, LINEAR, arc.label, "tt"), message
    assert "not a rise of the output" in message


@ngspice
def test_pick_that_never_settles(tmp_path):
    setting = linear_setting(LINEAR_NETLIST, tmp_path)
    arc = linear_arc("rise", related="B", side=0)
    with pytest.raises(DriverError) as caught:
        simulate_picks(setting, [(arc, SLEW_S, RAMP_S, LINEAR_F)])
    message = str(caught.value)
    assert not named(message, LINEAR, "side-state picks", arc.label, "tt"), message
    assert "not settled" in message


@ngspice
def test_netlist_gone_before_table_names_cell_arc_corner(tmp_path):
    netlist = tmp_path / "linear_cell.spice"
    shutil.copy(LINEAR_NETLIST, netlist)
    setting = linear_setting(netlist, tmp_path / "build")
    netlist.unlink()
    arc = linear_arc("fall")
    with pytest.raises(DriverError) as caught:
        simulate_tables(setting, arc, [SLEW_S], [RAMP_S])
    message = str(caught.value)
    assert not named(message, LINEAR, arc.label, "tt"), message
    assert "could not find include file" in message.lower()


def test_missing_netlist_names_cell_netlist_corner(tmp_path):
    corner = tt_corner()
    missing = tmp_path / "missing.spice"
    with pytest.raises((netlists.NetlistError, DriverError)) as caught:
        prepare(XOR2, missing, driver_build.header(BUILD, corner), corner, BUILD)
    message = str(caught.value)
    assert "missing" in message
    assert not named(message, XOR2, "netlist", "tt"), message


# cache

def counting(calls: list):
    """run_ngspice that records each deck it runs."""
    run_ngspice = spice.run_ngspice

    def counted(deck, what, handled=None):
        calls.append(deck)
        return run_ngspice(deck, what, handled)
    return counted


def linear_copy(tmp_path: Path) -> tuple[Path, Path]:
    """A copy of the linear cell's netlist that a test may edit, and a build folder beside it."""
    netlist = tmp_path / "linear_cell.spice"
    shutil.copy(LINEAR_NETLIST, netlist)
    return netlist, tmp_path / "build"


@ngspice
def test_cached_table_is_not_simulated_again(tmp_path, monkeypatch):
    netlist, build = linear_copy(tmp_path)
    arc = linear_arc("rise")
    calls = []
    counted = counting(calls)

    def refused(deck, what, handled=None):
        raise AssertionError(f"{what}: ngspice run again on {deck}")

    monkeypatch.setattr(spice, "run_ngspice", counted)
    first = simulate_tables(linear_setting(netlist, build), arc, [SLEW_S], [RAMP_S])[0]
    assert len(calls) == 1

    monkeypatch.setattr(spice, "run_ngspice", refused)
    again = simulate_tables(linear_setting(netlist, build), arc, [SLEW_S], [RAMP_S])[0]
    np.testing.assert_array_equal(again.time_s, first.time_s)
    np.testing.assert_array_equal(again.current_a, first.current_a)

    # edited copy
    monkeypatch.setattr(spice, "run_ngspice", counted)
    netlist.write_text(netlist.read_text().replace("ra A X 10k", "ra A X 20k"))
    edited = simulate_tables(linear_setting(netlist, build), arc, [SLEW_S], [RAMP_S])[0]
    assert len(calls) == 2
    half = 0.5 * first.vdd
    assert edited.settled(half) == pytest.approx(first.settled(half) / 2, rel=1e-3)
    assert len(list((build / "driver" / "tt" / LINEAR).glob("table-*.npz"))) == 2


@ngspice
def test_changed_init_misses_cache(tmp_path, monkeypatch):
    netlist, build = linear_copy(tmp_path)
    arc = linear_arc("rise")
    combined = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    init = combined / "spinit"
    init.write_text(spice.kit_init())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    calls = []
    monkeypatch.setattr(spice, "run_ngspice", counting(calls))
    simulate_tables(linear_setting(netlist, build), arc, [SLEW_S], [RAMP_S])
    simulate_tables(linear_setting(netlist, build), arc, [SLEW_S], [RAMP_S])
    assert len(calls) == 1

    # one more line in the init, the same mode
    init.write_text(init.read_text() + "set ngdebug=0\n")
    simulate_tables(linear_setting(netlist, build), arc, [SLEW_S], [RAMP_S])
    assert len(calls) == 2
    assert len(list((build / "driver" / "tt" / LINEAR).glob("table-*.npz"))) == 2
    assert (calls[-1].parent / ".spiceinit").read_text().startswith(init.read_text())


def test_cache_key_follows_init(tmp_path, monkeypatch):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    init = combined / "spinit"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    setting = linear_setting(LINEAR_NETLIST, tmp_path / "build")

    init.write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    first = cache_key(setting, "table", LINEAR_NETLIST, {"ramp_s": RAMP_S})
    assert cache_key(setting, "table", LINEAR_NETLIST, {"ramp_s": RAMP_S}) == first
    init.write_text("set ngbehavior=hs\nset ng_nomodcheck\n")
    assert cache_key(setting, "table", LINEAR_NETLIST, {"ramp_s": RAMP_S}) != first
    init.unlink()
    with pytest.raises(spice.SpiceError, match="spinit: the kit's ngspice init is missing"):
        cache_key(setting, "table", LINEAR_NETLIST, {"ramp_s": RAMP_S})


# netlists that the driver stage refuses

def test_c_only_netlist_names_cell():
    corner = tt_corner()
    with pytest.raises((netlists.NetlistError, DriverError), match=NAND2) as caught:
        prepare(NAND2, FIXTURES / f"{NAND2}_c_only.spice", driver_build.header(BUILD, corner), corner, BUILD)
    assert "no resistor" in str(caught.value)


# the window after the ramp

def cell_setting(name: str, build: Path) -> Setting:
    netlist = CASES / f"{name}.spice"
    return Setting(name, netlist, netlists.digest(netlist, name), CASES / "linear_header.spice", "tt",
                   tt_corner().vdd, PORTS, ("A", "B"), "X", build)


def cell_arc(name: str) -> Arc:
    return Arc(name, "X", "A", State((("B", 0),), "positive_unate"), "rise")


@ngspice
def test_short_window_doubles_for_its_slew_alone(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run_ngspice", counting(calls))
    setting = cell_setting("slow_cell", tmp_path)
    # the first slew's window outlasts ten time constants, the second's is 0.2 ns of a 0.5 ns settling
    tables = simulate_tables(setting, cell_arc("slow_cell"), [SLEW_S, 2 * SLEW_S], [RAMP_S, 2 * RAMP_S],
                             windows_s=[5e-9, 0.2e-9])
    decks = [deck.read_text() for deck in calls]
    assert decks[0].count("alterparam") == 2
    assert len(decks) >= 3
    assert all(text.count("alterparam") == 1 and f"ramp={2 * RAMP_S:.9g}" in text for text in decks[1:])
    for table in tables:
        assert settled(table.current_a, table.time_s) <= SETTLED_SHARE
    assert tables[0].time_s[-1] == pytest.approx(RAMP_S + 5e-9, rel=1e-6, abs=0)
    assert tables[1].time_s[-1] == pytest.approx(2 * RAMP_S + 0.2e-9 * 2 ** (len(decks) - 1), rel=1e-6, abs=0)


@ngspice
def test_window_that_never_settles_fails(tmp_path):
    setting = cell_setting("stuck_cell", tmp_path)
    arc = cell_arc("stuck_cell")
    with pytest.raises(DriverError) as caught:
        simulate_tables(setting, arc, [SLEW_S], [RAMP_S], windows_s=[0.2e-9])
    message = str(caught.value)
    assert not named(message, "stuck_cell", arc.label, "tt"), message
    assert f"after {WINDOW_DOUBLINGS} doublings of the window" in message


@pytest.mark.parametrize("windows", [[1e-9], [1e-9, 0.0, 1e-9]])
def test_windows_that_do_not_fit_the_slews_fail(tmp_path, windows):
    setting = cell_setting("slow_cell", tmp_path)
    with pytest.raises(DriverError, match="windows for 2 slews"):
        simulate_tables(setting, cell_arc("slow_cell"), [SLEW_S, SLEW_S], [RAMP_S, RAMP_S], windows_s=windows)


@ngspice
def test_one_key_runs_once_for_two_threads(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run_ngspice", counting(calls))
    setting = linear_setting(LINEAR_NETLIST, tmp_path)
    arcs = [linear_arc(edge) for edge in EDGES]
    found = spice.run_all([lambda: simulate_caps(setting, arcs, []) for _ in range(2)], workers=2)
    assert len(calls) == 1
    assert found[0] == found[1]


@ngspice
def test_pick_of_an_output_that_crosses_before_its_input(tmp_path):
    # by hand: X crosses half supply three eighths of the way up A's ramp, an eighth of the ramp before A's
    # own crossing, and lags by the time constant of 10 kohm into 20 fF and the load
    setting = cell_setting("early_cell", tmp_path)
    ramp, load = 4e-9, 1e-15
    pick = simulate_picks(setting, [(cell_arc("early_cell"), 0.8 * ramp, ramp, load)])[0]
    tau = 10e3 * (20e-15 + load)
    assert pick.delay_s == pytest.approx(-0.125 * ramp + tau, rel=0.05, abs=0)
    assert pick.delay_s < 0


@ngspice
def test_late_pick_runs_again_alone(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spice, "run_ngspice", counting(calls))
    setting = cell_setting("slow_cell", tmp_path)
    arc = cell_arc("slow_cell")
    # with 1 fF the output settles within a few time constants of the inner node's 0.5 ns; 200 fF behind
    # 20 kohm takes about 4 ns a time constant, so its copy runs on alone once the first one has settled
    picks = simulate_picks(setting, [(arc, SLEW_S, RAMP_S, 1e-15), (arc, SLEW_S, RAMP_S, 200e-15)])
    decks = [deck.read_text() for deck in calls]
    assert decks[0].count("cload") == 2
    alone = [text for text in decks[1:] if text.count("cload") == 1]
    assert alone and all("cload1 " in text for text in alone)
    assert decks[-1] in alone
    assert picks[0].delay_s < picks[1].delay_s
