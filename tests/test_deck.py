from pathlib import Path

import pytest

from parload.wire.deck import Structure, parse_deck, structure_key

CASES = Path(__file__).parent / "cases" / "wire"

CANONICAL = """* parallel-line structure
.param layer = met1
.param width = 0.140
.param spacing = 0.280
.param length = 50.000
.param lines = 5
.param plane = substrate
"""


def test_canonical_text():
    structure = Structure("met1", 0.14, 0.28, 50.0, 5)
    assert structure.deck() == CANONICAL
    assert structure.cell_name() == "met1_n5_w0p140_s0p280_l50p000"


@pytest.mark.parametrize("structure", [
    Structure("met1", 0.14, 0.28, 50.0, 5),
    Structure("met1", 2.995, 0.145, 25.0, 5),
    Structure("met1", 0.14, 0.0, 100.0, 1),
])
def test_round_trip(structure):
    parsed = parse_deck(structure.deck())
    assert parsed == structure
    assert hash(parsed) == hash(structure)
    assert parsed.deck() == structure.deck()


def test_loosely_formatted_deck_reads_as_the_canonical_one():
    text = (CASES / "loose_format.deck").read_text()
    assert parse_deck(text).deck() == CANONICAL
    assert structure_key(text, "8.3.629", "ab") == structure_key(CANONICAL, "8.3.629", "ab")


def test_float_noise_is_rounded_away():
    assert Structure("met1", 0.1 + 0.04, 0.28, 50.0, 5) == Structure("met1", 0.14, 0.28, 50.0, 5)


@pytest.mark.parametrize("text, reason", [
    ((CASES / "garbled.deck").read_text(), "not a number"),
    (CANONICAL.replace("* parallel-line structure\n", ""), "title"),
    (CANONICAL.replace(".param plane = substrate\n", ""), "plane"),
    (CANONICAL + ".param width = 0.150\n", "twice"),
    (CANONICAL + ".param height = 1.0\n", "unknown"),
    (CANONICAL.replace(".param lines = 5", "lines = 5"), "not a .param"),
    (CANONICAL.replace("lines = 5", "lines = 5.0"), "whole number"),
    (CANONICAL.replace("lines = 5", "lines = 3"), "lines"),
    (CANONICAL.replace("plane = substrate", "plane = met2"), "plane"),
    (CANONICAL.replace("0.280", "0.2801"), "decimals"),
    (CANONICAL.replace("0.140", "-0.140"), "positive"),
    (CANONICAL.replace("0.280", "nan"), "finite"),
])
def test_garbled_deck_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        parse_deck(text)


def test_single_line_needs_zero_spacing():
    with pytest.raises(ValueError, match="spacing"):
        Structure("met1", 0.14, 0.14, 50.0, 1)
    with pytest.raises(ValueError, match="spacing"):
        Structure("met1", 0.14, 0.0, 50.0, 5)


def test_key_depends_on_deck_and_tools():
    deck = Structure("met1", 0.14, 0.28, 50.0, 5).deck()
    key = structure_key(deck, "8.3.629", "ab")

    assert len(key) == 64
    assert structure_key(deck, "8.3.630", "ab") != key
    assert structure_key(deck, "8.3.629", "ac") != key
    with pytest.raises(ValueError):
        structure_key(deck, "", "ab")
