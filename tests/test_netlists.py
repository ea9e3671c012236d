import hashlib
from pathlib import Path

import pytest

from parload.netlists import NetlistError, check_rc, digest, ports

C_ONLY = Path(__file__).parent / "fixtures" / "netlists" / "sky130_fd_sc_hdll__nand2_8_c_only.spice"
RC = Path(__file__).parent / "cases" / "netlists" / "nokit__rc_1.spice"
XOR2_RC = Path(__file__).parent / "fixtures" / "playback" / "sky130_fd_sc_hdll__xor2_1.spice"
NAND2 = "sky130_fd_sc_hdll__nand2_8"


def test_c_only_extraction_fails():
    assert ports(C_ONLY, NAND2) == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(NetlistError, match=f"{NAND2}: .* has no resistor"):
        check_rc(C_ONLY, NAND2)
    with pytest.raises(NetlistError, match=NAND2):
        digest(C_ONLY, NAND2)


def test_rc_subckt_passes():
    text = check_rc(RC, "nokit__rc_1")
    assert text.startswith(".subckt nokit__rc_1") and text.rstrip().endswith(".ends")
    assert "nokit__c_1" not in text
    assert ports(RC, "nokit__rc_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert digest(RC, "nokit__rc_1") == hashlib.sha256(text.encode()).hexdigest()

    assert check_rc(XOR2_RC, "sky130_fd_sc_hdll__xor2_1")

    # the resistors of one subcircuit do not count for the next
    with pytest.raises(NetlistError, match="nokit__c_1: .* has no resistor"):
        check_rc(RC, "nokit__c_1")


def test_missing_netlist_or_subckt_fails(tmp_path):
    with pytest.raises(NetlistError, match=f"{NAND2}: netlist .* is missing"):
        check_rc(tmp_path / "absent.spice", NAND2)
    with pytest.raises(NetlistError, match="nokit__inv_1: netlist .* has no .subckt nokit__inv_1"):
        check_rc(RC, "nokit__inv_1")
    with pytest.raises(NetlistError, match="nokit__rc"):
        ports(RC, "nokit__rc")

    unterminated = tmp_path / "unterminated.spice"
    unterminated.write_text("\n".join(RC.read_text().splitlines()[:6]) + "\n")
    with pytest.raises(NetlistError, match="nokit__rc_1: .* has no .ends"):
        check_rc(unterminated, "nokit__rc_1")
