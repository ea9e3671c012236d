from pathlib import Path

import pytest

from parload.wire.extract import ExtractionError, parse_netlist
from parload.wire.parts import five_line_parts, isolated_part

CASES = Path(__file__).parent / "cases" / "wire"


def netlist(name):
    return (CASES / name).read_text()


def mirrored(caps):
    def flip(node):
        return node if node == "substrate" else f"line{4 - int(node[4:])}"

    result = {}
    for name, value in caps.items():
        first, second = (flip(node) for node in name.split(":"))
        if second != "substrate":
            first, second = sorted((first, second))
        result[f"{first}:{second}"] = value
    return result


def test_five_line_netlist_is_parsed_with_extra_coupling():
    caps = parse_netlist(netlist("five_lines_l25.spice"), 5, "met1_n5_w0p140_s0p140_l25p000")

    assert caps == {
        "line0:line1": 2.0, "line1:line2": 2.5, "line2:line3": 3.0, "line3:line4": 2.1, "line0:line2": 0.05,
        "line0:substrate": 1.0, "line1:substrate": 0.2, "line2:substrate": 0.25,
        "line3:substrate": 0.22, "line4:substrate": 1.1,
    }


def test_netlist_of_another_cell_fails():
    with pytest.raises(ExtractionError, match="met1_n5_w0p140_s0p140_l50p000"):
        parse_netlist(netlist("five_lines_l25.spice"), 5, "met1_n5_w0p140_s0p140_l50p000")


@pytest.mark.parametrize("name, reason", [
    ("garbled.spice", "not a positive capacitance"),
    ("truncated.spice", "truncated"),
    ("truncated_at_line.spice", "no .ends"),
    ("missing_line4.spice", "line4"),
    ("shorted_line1_line2.spice", "line2 has no capacitance"),
    ("unlabelled_line3.spice", "m1_168_0#"),
    ("self_coupled.spice", "to itself"),
    ("zero_value.spice", "not a positive capacitance"),
])
def test_bad_netlist_fails(name, reason):
    with pytest.raises(ExtractionError, match=reason):
        parse_netlist(netlist(name), 5, None)


def test_unparsed_line_fails():
    text = netlist("five_lines_l50.spice").replace("C4 line2 line0 0.09f", "R4 line2 line0 12")
    with pytest.raises(ExtractionError, match="not a capacitor"):
        parse_netlist(text, 5)


def test_value_without_unit_fails():
    text = netlist("five_lines_l50.spice").replace("0.45f", "0.45")
    with pytest.raises(ExtractionError, match="not a positive capacitance"):
        parse_netlist(text, 5)


def test_repeated_capacitor_fails():
    text = netlist("five_lines_l50.spice").replace(".ends", "C10 line0 line1 4.0f\n.ends")
    with pytest.raises(ExtractionError, match="twice"):
        parse_netlist(text, 5)


def test_parts_per_um_from_two_lengths():
    short = parse_netlist(netlist("five_lines_l25.spice"), 5)
    long = parse_netlist(netlist("five_lines_l50.spice"), 5)

    # (C50 - C25) / 25 um, in aF/um: line1-line2 80 and line2-line3 100, line0 32 and line4 36 to substrate
    for first, second in ((short, long), (mirrored(short), mirrored(long))):
        parts = five_line_parts(first, second, 25.0, 50.0)
        assert parts.cg == pytest.approx(8.0, rel=1e-9)
        assert parts.cc == pytest.approx(90.0, rel=1e-9)
        assert parts.cge == pytest.approx(34.0, rel=1e-9)
        # totals include the line0-line2 coupling (1.6 aF/um), which cg + 2 cc leaves out
        assert parts.inner_total == pytest.approx(189.6, rel=1e-9)
        assert parts.edge_total == pytest.approx(114.8, rel=1e-9)


def test_parts_need_the_longer_length_second():
    short = parse_netlist(netlist("five_lines_l25.spice"), 5)
    long = parse_netlist(netlist("five_lines_l50.spice"), 5)
    with pytest.raises(ValueError):
        five_line_parts(long, short, 50.0, 25.0)


def test_parts_of_a_netlist_without_line4_fail():
    short = parse_netlist(netlist("five_lines_l25.spice"), 5)
    long = parse_netlist(netlist("five_lines_l50.spice"), 5)
    del long["line4:substrate"]
    with pytest.raises(ValueError, match="line4"):
        five_line_parts(short, long, 25.0, 50.0)


def test_isolated_line_per_um():
    short = parse_netlist(netlist("isolated_l25.spice"), 1)
    long = parse_netlist(netlist("isolated_l50.spice"), 1)

    assert short == {"line0:substrate": 2.0}
    assert isolated_part(short, long, 25.0, 50.0) == pytest.approx(76.0, rel=1e-9)


def test_isolated_part_of_a_five_line_netlist_fails():
    short = parse_netlist(netlist("five_lines_l25.spice"), 5)
    long = parse_netlist(netlist("five_lines_l50.spice"), 5)
    with pytest.raises(ValueError, match="isolated"):
        isolated_part(short, long, 25.0, 50.0)
