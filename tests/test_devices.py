from pathlib import Path

import pytest

from parload import devices, netlists
from parload.config import load_cell_config
from parload.devices import DeviceError, compare

CASES = Path(__file__).parent / "cases" / "devices"
CDL = CASES / "nokit.cdl"
NAND2 = "nokit__nand2_1"
XOR2 = ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hdll__xor2_1"]


def nand2(variant: str = "") -> devices.Comparison:
    return compare(CDL, CASES / f"{NAND2}{variant}.spice", NAND2)


# the nokit cells

def test_agreeing_pair_has_no_difference():
    comparison = nand2()
    assert comparison.differences == []
    assert comparison.nets == {"sndA": "a_113_47"}
    assert [row.extracted.names for row in comparison.rows] == [("X0",), ("X1",), ("X2",), ("X3",)]
    assert comparison.lines()[-1] == "no differences"


def test_width_difference_names_the_device_with_both_widths():
    assert nand2("_narrow").differences == [
        "MMN1 (nfet_01v8, gate B, sndA to VGND): W 0.65 um in the CDL, 0.60 um extracted"]


def test_length_difference():
    assert nand2("_long").differences == [
        "MMP1 (pfet_01v8_hvt, gate B, Y to VPWR): L 0.15 um in the CDL, 0.18 um extracted"]


def test_fingers_summed_on_each_side_agree():
    comparison = compare(CDL, CASES / "nokit__nand2_2.spice", "nokit__nand2_2")
    assert comparison.differences == []
    widths = {row.cdl.names: (row.cdl.width_um, row.extracted.names) for row in comparison.rows}
    assert widths == {("MMP0",): (pytest.approx(2.0), ("X0", "X1")),
                      ("MMP1", "MMP2"): (pytest.approx(2.0), ("X2",)),
                      ("MMN0",): (pytest.approx(1.3), ("X3",)),
                      ("MMN1",): (pytest.approx(1.3), ("X4", "X5"))}


@pytest.mark.parametrize("variant, difference", [
    ("_missing", "MMP1 (pfet_01v8_hvt, gate B, Y to VPWR): in the CDL only, W 1.00 um"),
    ("_extra", "X4 (nfet_01v8, gate B, Y to VGND): extracted only, W 0.42 um")])
def test_device_on_one_side_only(variant, difference):
    assert nand2(variant).differences == [difference]


def test_width_just_inside_and_just_past_the_tolerance():
    assert devices.TOLERANCE == 0.005
    assert nand2("_inside").differences == []
    assert nand2("_past").differences == [
        "MMP0 (pfet_01v8_hvt, gate A, Y to VPWR): W 1.00 um in the CDL, 1.006 um extracted"]


# refusals

@pytest.mark.parametrize("cdl, extracted, cell, message", [
    ("garbled.cdl", f"{NAND2}.spice", "nokit__no_width", r"garbled\.cdl, line 5: transistor MMN0 has no w="),
    ("garbled.cdl", f"{NAND2}.spice", "nokit__bad_length", r"garbled\.cdl, line 9: l=0,15 of MMP0 is not a number"),
    ("nokit.cdl", f"{NAND2}_garbled.spice", NAND2, r"nand2_1_garbled\.spice, line 5: transistor X2 has no l="),
    ("nokit.cdl", f"{NAND2}.spice", "nokit__nor2_1", r"nokit__nor2_1: netlist .*nokit\.cdl has no \.subckt"),
    ("nokit.cdl", "absent.spice", NAND2, r"nokit__nand2_1: netlist .*absent\.spice is missing")],
    ids=["no width", "length not a number", "extracted no length", "missing cell", "missing file"])
def test_bad_input_fails_naming_the_file(cdl, extracted, cell, message):
    with pytest.raises(DeviceError, match=message):
        compare(CASES / cdl, CASES / extracted, cell)


def test_unmatchable_pair_fails():
    with pytest.raises(DeviceError, match=r"nokit__nand2_1: .*nand2_1_nor\.spice pairs only 0 of the 4"):
        nand2("_nor")


def test_search_that_runs_out_of_steps_fails(monkeypatch):
    monkeypatch.setattr(devices, "SEARCH_LIMIT", 1)
    with pytest.raises(DeviceError, match="no mapping of the internal nets .* within 1 steps"):
        nand2()


# the kit

@pytest.fixture(scope="module")
def xor2_netlists(tmp_path_factory):
    return netlists.extract(XOR2, netlists.FULL_CONFIG, tmp_path_factory.mktemp("xor2"))


@pytest.mark.parametrize("cell", XOR2)
def test_kit_xor2_1_against_its_cdl(xor2_netlists, cell):
    comparison = compare(load_cell_config().cdl_path(cell.split("__")[0]), xor2_netlists[cell], cell)
    print("\n" + comparison.report())
    assert len(comparison.rows) == 10
    assert all(row.cdl and row.extracted for row in comparison.rows)
    assert comparison.differences == []
