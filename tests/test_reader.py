import re
import shutil
import subprocess
from pathlib import Path

import pytest

from parload import spice
from parload.solver import DeckError, read_deck

DECKS = Path(__file__).parent / "cases" / "decks"
EVERYTHING = DECKS / "everything.sp"

# name: kind, nodes, value, pwl, file and line
EVERYTHING_ELEMENTS = {
    "vdrive": ("v", ("src", "0"), 0.0, ((0.0, 0.0), (100e-12, 1.8), (2e-9, 1.8), (2.1e-9, 0.0)), "everything.sp:3"),
    "rdrv": ("r", ("src", "in"), 1e-3, None, "everything.sp:6"),
    "xline.r1": ("r", ("in", "xline.n5"), 1e3, None, "everything.sp:16"),
    "xline.c1": ("c", ("xline.n5", "0"), 2e-15, None, "everything.sp:17"),
    "xline.r2": ("r", ("xline.n5", "mid"), 40 * 25.4e-6, None, "everything.sp:18"),
    "xtail.r1": ("r", ("mid", "xtail.n5"), 1e3, None, "everything.sp:16"),
    "xtail.c1": ("c", ("xtail.n5", "0"), 2e-15, None, "everything.sp:17"),
    "xtail.r2": ("r", ("xtail.n5", "far"), 40 * 25.4e-6, None, "everything.sp:18"),
    "cmid": ("c", ("mid", "0"), 10e-12, None, "everything.sp:9"),
    "vref": ("v", ("ref", "0"), 1.8, None, "everything.sp:10"),
    "rbleed": ("r", ("far", "ref"), 2.5e6, None, "everything.sp:11"),
    "iload": ("i", ("0", "far"), 5e-6, ((0.0, 5e-6), (1e-9, 10e-6), (2e-9, 10e-6)), "everything.sp:12"),
    "cfar": ("c", ("far", "0"), 1e-12, None, "parts/load.sp:2"),
    "rleak": ("r", ("mid", "0"), 1e6, None, "parts/shunts.sp:2"),
    "rshunt": ("r", ("far", "0"), 3.3e6, None, "parts/shunts.sp:3"),
}

SUFFIXES = {
    "cfemto": 2e-15, "cpico": 10e-12, "cnano": 3e-9, "cmicro": 4.7e-6, "cmilli": 1e-3, "cmilliupper": 1e-3,
    "cmeg": 1e6, "cmegupper": 2.5e6, "cmil": 25.4e-6, "cmilupper": 50.8e-6, "rkilo": 1e3, "cgiga": 1e9,
    "ctera": 1e12, "cexponent": 1e-12, "cexponentkilo": 3.3e6, "cexponentfarad": 1e-27, "rohm": 5.0,
    "cleadingpoint": 0.5, "ctrailingpoint": 5.0, "cplus": 2e-12,
}


def run_ngspice(tmp_path: Path, deck_name: str, control: str) -> str:
    # the whole folder is copied so that includes resolve, then the control block goes in before .end
    folder = tmp_path / "decks"
    shutil.copytree(DECKS, folder)
    deck = folder / deck_name
    text = deck.read_text()
    assert text.endswith("\n.end\n")
    deck.write_text(text[:-len(".end\n")] + f".control\n{control}\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text(spice.spiceinit_text())

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_everything_deck_value_by_value():
    deck = read_deck(EVERYTHING)

    assert deck.title == "RC line with every card of the reader's subset"
    assert [element.name for element in deck.elements] == list(EVERYTHING_ELEMENTS)
    for element in deck.elements:
        kind, nodes, value, pwl, where = EVERYTHING_ELEMENTS[element.name]
        assert (element.kind, element.nodes, element.where) == (kind, nodes, f"{DECKS}/{where}")
        assert element.value == pytest.approx(value, rel=1e-15, abs=0.0)
        if pwl is None:
            assert element.pwl is None
        else:
            assert len(element.pwl) == len(pwl)
            assert sum(element.pwl, ()) == pytest.approx(sum(pwl, ()), rel=1e-15, abs=0.0)

    tran = deck.tran
    times = (tran.step_s, tran.stop_s, tran.start_s, tran.max_step_s)
    assert times == pytest.approx((1e-12, 3e-9, 0.5e-9, 10e-12), rel=1e-15, abs=0.0)
    assert tran.where == f"{EVERYTHING}:21"
    assert deck.nodes() == ["src", "in", "xline.n5", "mid", "xtail.n5", "far", "ref"]
    assert deck.element("XLine.R1") is deck.elements[2]
    with pytest.raises(KeyError, match="xline.r9"):
        deck.element("xline.r9")


@pytest.mark.parametrize("name, value", SUFFIXES.items())
def test_suffix(name, value):
    assert read_deck(DECKS / "suffixes.sp").element(name).value == pytest.approx(value, rel=1e-15, abs=0.0)


def test_suffixes_read_as_ngspice_reads_them(tmp_path):
    deck = read_deck(DECKS / "suffixes.sp")
    parameters = {"r": "resistance", "c": "capacitance"}
    prints = [f"print @{name}[{parameters[name[0]]}]" for name in SUFFIXES]
    output = run_ngspice(tmp_path, "suffixes.sp", "\n".join(["op", "set numdgt=17", *prints]))

    printed = dict(re.findall(r"^@(\w+)\[\w+\] = (\S+)$", output, re.MULTILINE))
    assert printed.keys() == SUFFIXES.keys()
    for name, text in printed.items():
        assert deck.element(name).value == float(text), name


def test_instance_names_match_ngspice(tmp_path):
    deck = read_deck(EVERYTHING)
    output = run_ngspice(tmp_path, "everything.sp", "listing e\nrun\ndisplay")

    # the expanded listing starts with the title, and ngspice puts the device letter ahead of an instance path
    cards = [line.split() for line in re.findall(r"^\s*\d+ : (.*)$", output, re.MULTILINE)[1:]]
    listed = {fields[0]: tuple(fields[1:3]) for fields in cards if fields[0][0] in "rcvi"}
    ours = {(f"{element.kind}.{element.name}" if "." in element.name else element.name): element.nodes
            for element in deck.elements}
    assert listed == ours

    voltages = set(re.findall(r"^\s*(\S+)\s*: voltage,", output, re.MULTILINE))
    assert voltages == set(deck.nodes())


@pytest.mark.parametrize("deck, where, fragment", [
    ("too_few_fields.sp", "too_few_fields.sp:3", "found 3 fields"),
    ("extra_field.sp", "extra_field.sp:3", "found 5 fields"),
    ("option_card.sp", "option_card.sp:3", "'.option'"),
    ("control_block.sp", "control_block.sp:4", "'.control'"),
    ("param_card.sp", "param_card.sp:2", "'.param'"),
    ("brace_value.sp", "brace_value.sp:3", "'{rval}' is not a number"),
    ("mosfet_card.sp", "mosfet_card.sp:4", "'M1'"),
    ("missing_include.sp", "missing_include.sp:3", "no_such_file.sp does not exist"),
    ("include_cycle.sp", "include_cycle_back.sp:2", "include cycle"),
    ("pwl_time_backwards.sp", "pwl_time_backwards.sp:3", "5e-10 does not rise above 1e-09"),
    ("pwl_time_repeated.sp", "pwl_time_repeated.sp:2", "1e-09 does not rise above 1e-09"),
    ("pwl_odd_count.sp", "pwl_odd_count.sp:2", "found 3 numbers"),
    ("pwl_empty.sp", "pwl_empty.sp:3", "found 0 numbers"),
    ("unparsable_number.sp", "unparsable_number.sp:4", "'ten' is not a number"),
    ("atto_suffix.sp", "atto_suffix.sp:4", "'10aF' has a suffix outside"),
    ("infinite_value.sp", "infinite_value.sp:3", "'1e999' is not finite"),
    ("zero_resistor.sp", "zero_resistor.sp:3", "not positive"),
    ("negative_capacitor.sp", "negative_capacitor.sp:4", "not positive"),
    ("same_nodes.sp", "same_nodes.sp:4", "c1 has both ends on node out"),
    ("ground_to_ground.sp", "ground_to_ground.sp:4", "r2 has both ends on node 0"),
    ("duplicate_name.sp", "duplicate_name.sp:4", "r1 is used twice"),
    ("source_in_subckt.sp", "source_in_subckt.sp:5", "V1 inside .subckt line"),
    ("instance_in_subckt.sp", "instance_in_subckt.sp:4", "X1 inside .subckt line"),
    ("nested_subckt.sp", "nested_subckt.sp:4", ".subckt inside .subckt line"),
    ("unterminated_subckt.sp", "unterminated_subckt.sp:3", "has no .ends"),
    ("stray_ends.sp", "stray_ends.sp:4", "no open .subckt"),
    ("unknown_subckt.sp", "unknown_subckt.sp:3", "no .subckt named nosuch"),
    ("port_count.sp", "port_count.sp:3", "x1 has 3 nodes"),
    ("instance_shorts_element.sp", "instance_shorts_element.sp:4", "xshort.r1 has both ends on node a"),
    ("second_tran.sp", "second_tran.sp:5", "second .tran"),
    ("tran_stop_before_start.sp", "tran_stop_before_start.sp:4", "runs from 2e-09 to 1e-09"),
    ("tran_stop_at_start.sp", "tran_stop_at_start.sp:4", "runs from 1e-09 to 1e-09"),
    ("tran_zero_step.sp", "tran_zero_step.sp:4", "step 0 is not positive"),
    ("tran_zero_max_step.sp", "tran_zero_max_step.sp:4", "maximum step 0 is not positive"),
    ("continuation_first.sp", "continuation_first.sp:3", "no card before it"),
    ("card_after_end.sp", "card_after_end.sp:5", "follows .end"),
    ("not_utf8.sp", "not_utf8.sp:3", "0xb5 is not UTF-8"),
])
def test_bad_deck(deck, where, fragment):
    with pytest.raises(DeckError) as error:
        read_deck(DECKS / deck)
    assert str(error.value).startswith(f"{DECKS}/{where}: ")
    assert fragment in str(error.value)


def test_missing_or_unreadable_deck(tmp_path):
    with pytest.raises(DeckError, match=re.escape(f"{tmp_path}/nothing.sp:0: ") + ".* does not exist"):
        read_deck(tmp_path / "nothing.sp")
    with pytest.raises(DeckError, match=re.escape(f"{tmp_path}:0: ") + ".* cannot be read"):
        read_deck(tmp_path)


def test_first_line_of_an_include_is_a_card(tmp_path):
    (tmp_path / "part.sp").write_text("c9 far 0 2f\nc8 mid 0 1f\n")
    (tmp_path / "top.sp").write_text("* top\nr1 in far 1k\nr2 far mid 1k\n.include part.sp\n.end\n")
    deck = read_deck(tmp_path / "top.sp")
    assert [element.name for element in deck.elements] == ["r1", "r2", "c9", "c8"]
