from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from parload.char import cause
from parload.char.stage import KitPair
from parload.char.tables import TABLES, CharError, Grid

CASES = Path(__file__).parent / "cases" / "cause"


def test_cdl_becomes_kit_devices():
    text = cause.cdl_spice((CASES / "nokit.cdl").read_text(), "nokit__inv_2", "nokit.cdl")
    lines = text.splitlines()
    assert lines[1] == ".subckt nokit__inv_2 A VGND VNB VPB VPWR Y"
    # stress and area entries go, the multiplier stays
    assert lines[2] == "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=2"
    assert lines[3] == "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15"
    assert lines[4] == ".ends"


@pytest.mark.parametrize("cell, words", [
    ("nokit__nowidth", "MMN0: w, l, m or mult is missing"),
    ("nokit__resistor", "is not a transistor"),
    ("nokit__open", "no .ENDS"),
    ("nokit__none", "has no .SUBCKT nokit__none"),
])
def test_garbled_cdl_fails(cell, words):
    with pytest.raises(CharError, match=words):
        cause.cdl_spice((CASES / "nokit.cdl").read_text(), cell, "nokit.cdl")


def test_one_probe_node_a_net_on_a_gate_where_it_has_one():
    nodes = cause.probe_nodes(CASES / "nokit_rc.spice", "nokit__xor2_1")
    assert nodes == {"mid": "mid", "pup": "pup__a_1_1t0"}


def test_a_netlist_without_internal_nets_fails(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(".subckt nokit__inv A VGND VNB VPB VPWR Y\n"
                    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    with pytest.raises(CharError, match="no internal net"):
        cause.probe_nodes(path, "nokit__inv")


def test_node_crossings_of_a_ramp_by_hand():
    # 0 to 1.8 V from 100 to 1100 ps: 20% at 300, 50% at 600, 80% at 900 ps; reference 600 ps
    time_s = np.linspace(0, 2e-9, 2001)
    values = np.clip((time_s - 100e-12) / 1e-9, 0, 1) * 1.8
    entry = cause.node_crossings(time_s, values, 1.8, 600e-12)
    assert entry["edge"] == "rise"
    assert entry["crossings_ps"] == pytest.approx({"0.2": -300.0, "0.5": 0.0, "0.8": 300.0}, abs=1e-6)
    falling = cause.node_crossings(time_s, 1.8 - values, 1.8, 0.0)
    assert falling["edge"] == "fall"
    assert falling["crossings_ps"] == pytest.approx({"0.2": 900.0, "0.5": 600.0, "0.8": 300.0}, abs=1e-6)


def test_a_node_that_stays_near_a_rail_has_no_crossing():
    time_s = np.linspace(0, 1e-9, 101)
    values = 1.8 - 0.2 * np.sin(np.pi * time_s / 1e-9)
    entry = cause.node_crossings(time_s, values, 1.8, 0.0)
    assert entry["edge"] == "none"
    assert entry["crossings_ps"] == {"0.2": None, "0.5": None, "0.8": None}
    assert entry["min_v"] == pytest.approx(1.6, rel=1e-3)


def pairs(errors):
    # kit 100; own 100 + e, so that each error is e percent and each ratio 1 + e / 100
    return [KitPair("A-X", TABLES[index % 4], 0.01 * (index + 1), 0.001, 100.0 + error, 100.0)
            for index, error in enumerate(errors)]


def test_summary_median_ratio_and_worst():
    summary = cause.summarise("nokit__xor2_1", "tt", "rc", pairs([10, -20, 30, 5, 1, 2, 3, 4]))
    assert summary.entries == 8
    # errors 10 20 30 5 1 2 3 4: median 4.5; ratios 1.1 0.8 1.3 1.05 1.01 1.02 1.03 1.04: median 1.035
    assert summary.median_pct == pytest.approx(4.5, rel=1e-12)
    assert summary.ratio_median == pytest.approx(1.035, rel=1e-12)
    assert summary.tables["cell_rise"]["median_pct"] == pytest.approx(5.5, rel=1e-12)
    assert summary.worst["table"] == TABLES[2] and summary.worst["own"] == 130.0


def test_summary_worst_in_either_order():
    first = cause.summarise("nokit__xor2_1", "tt", "rc", pairs([40, 1, 2, 3, 39]))
    second = cause.summarise("nokit__xor2_1", "tt", "rc", pairs([39, 1, 2, 3, 40]))
    assert first.worst["own"] == 140.0 and second.worst["own"] == 140.0


def test_summary_of_nothing_fails():
    with pytest.raises(CharError, match="no entry"):
        cause.summarise("nokit__xor2_1", "tt", "c", [])


def fake_plan(kit_last_row):
    """Two groups, each with a kit transition table whose slowest-slew, smallest-load entry is given."""
    # the grid holds the kit index times its units, as kit_grid builds it
    grid = Grid((0.01 * 1e-9, 1.5 * 1e-9), (0.0005 * 1e-12, 0.05 * 1e-12))
    groups, arcs = [], []
    for index, kit_value in enumerate(kit_last_row):
        tables = {name: np.full((2, 2), 0.2e-9) for name in TABLES}
        kit_tables = {name: SimpleNamespace(index_1=(0.01, 1.5), index_2=(0.0005, 0.05),
                                            values=((0.1, 0.1), (kit_value, 0.3))) for name in TABLES}
        groups.append(SimpleNamespace(kit_arc=SimpleNamespace(tables=kit_tables), related_pin="AB"[index],
                                      pin="X", timing_sense="negative_unate", when=None))
        arcs.append(SimpleNamespace(tables=tables, grid=grid))
    kit = SimpleNamespace(time_unit_s=1e-9, capacitance_unit_f=1e-12)
    return SimpleNamespace(groups=groups, kit=kit), arcs


def test_worst_transition_in_either_order():
    # own 0.2 ns everywhere; kit 0.1 and 0.05 ns: the second group is four times the kit's
    for row, expected in (((0.1, 0.05), "B"), ((0.05, 0.1), "A")):
        plan_, arcs = fake_plan(row)
        ratio, group, edge, slew, load, own, kit = cause.worst_transition(plan_, arcs)
        assert group.related_pin == expected
        assert ratio == pytest.approx(4.0, rel=1e-12)
        assert (slew, load) == (pytest.approx(1.5e-9, rel=1e-12), pytest.approx(5e-16, rel=1e-12))


def test_shaped_lines_with_and_without_compared_points():
    study = {"buffer": "sky130_fd_sc_hdll__buf_1", "summary": {
        "cell_rise": {"points": 56, "compared": 42, "straight_median_pct": 19.77, "shaped_median_pct": 21.8,
                      "shift_median_pct": 0.91},
        "cell_fall": {"points": 56, "compared": 0, "straight_median_pct": None, "shaped_median_pct": None,
                      "shift_median_pct": None}}}
    lines = cause.shaped_lines("tt", "sky130_fd_sc_hdll__nand2_8", study)
    assert lines == [
        "cause tt sky130_fd_sc_hdll__nand2_8 cell_rise: straight ramp 19.77%, shaped by sky130_fd_sc_hdll__buf_1 "
        "21.80% over 42 of 56 points, shaped over straight +0.91%",
        "cause tt sky130_fd_sc_hdll__nand2_8 cell_fall: sky130_fd_sc_hdll__buf_1 gave none of the 56 points its "
        "target, so none is compared"]
