import itertools
import math
import re

import pytest

from parload import kitfiles
from parload.wire.deck import Structure
from parload.wire.extract import extract_batch
from parload.wire.parts import five_line_parts, isolated_part

# Magic's fringe shielding (extract/ExtCouple.c, extRemoveSubcap): a neighbour at distance S
# leaves 0.6366 atan(mult S) of an edge's substrate fringe, where mult is the area cap times
# FRINGE_MULT (extract/ExtTech.c). Neither constant is in the tech file.
FRINGE_MULT = 0.02
SHIELD_SCALE = 0.6366

GEOMETRIES = [(0.5, 0.7), (0.14, 0.14)]
SHORT_UM, LONG_UM = 25.0, 50.0


def ngspice_metal1():
    """Area, perimeter and sidewall coefficients of met1 in style ngspice, plain variant."""
    path = kitfiles.magic_tech()
    rows = path.read_text().splitlines()
    start = next(index for index, row in enumerate(rows) if row.strip() == "extract")
    style = next(index for index in range(start, len(rows)) if re.match(r"^\s*style\s+ngspice\b", rows[index]))

    found = {}
    active = True
    for row in rows[style + 1:]:
        text = row.split("#", 1)[0].split()
        if not text:
            continue
        if text[0] in ("style", "end"):
            break
        if text[0] == "variants":
            active = text[1] == "*" or "()" in text[1].split(",")
            continue
        if active and text[0] == "sidehalo":
            found.setdefault("sidehalo", []).append(float(text[1]))
        if active and text[1:3] == ["allm1", "metal1"] and text[0] in (
                "defaultareacap", "defaultperimeter", "defaultsidewall") and len(text) <= 5:
            found.setdefault(text[0], []).append([float(value) for value in text[3:]])

    for name in ("defaultareacap", "defaultperimeter", "defaultsidewall", "sidehalo"):
        assert len(found.get(name, [])) == 1, f"{path.name}: {name} for met1 found {found.get(name)}"
    (area,), (perimeter,), (sidewall, offset) = (found[name][0] for name in (
        "defaultareacap", "defaultperimeter", "defaultsidewall"))
    return {"area": area, "perimeter": perimeter, "sidewall": sidewall, "offset": offset,
            "sidehalo": found["sidehalo"][0]}


def hand_parts(width, spacing, tech):
    # per um: seen(S) = 0.6366 atan(0.02 Ca S)
    #   Cg = Ca W + 2 Cf seen(S),  Cge = Ca W + Cf + Cf seen(S),  Cc = Ks / (S + offset)
    seen = SHIELD_SCALE * math.atan(FRINGE_MULT * tech["area"] * spacing)
    area = tech["area"] * width
    return {
        "cg": area + 2 * tech["perimeter"] * seen,
        "cge": area + tech["perimeter"] * (1 + seen),
        "cc": tech["sidewall"] / (spacing + tech["offset"]),
    }


def test_hand_formula_matches_the_values_measured_at_minimum_met1():
    tech = ngspice_metal1()
    hand = hand_parts(0.14, 0.14, tech)

    # 25 and 50 um cells of W = S = 0.14 um: line2, line0 to substrate and line1-line2, in fF
    assert hand["cg"] == pytest.approx(1000 * (0.37792 - 0.19464) / 25, rel=0.02)
    assert hand["cge"] == pytest.approx(1000 * (2.31337 - 1.16237) / 25, rel=0.02)
    assert hand["cc"] == pytest.approx(1000 * (5.64103 - 2.82051) / 25, rel=0.02)


def test_magic_against_tech_file_coefficients(tmp_path):
    tech = ngspice_metal1()
    structures = {
        (width, spacing, length): Structure("met1", width, spacing, length, 5)
        for width, spacing in GEOMETRIES for length in (SHORT_UM, LONG_UM)
    }
    caps = extract_batch(list(structures.values()), tmp_path)

    for width, spacing in GEOMETRIES:
        assert spacing < tech["sidehalo"]
        parts = five_line_parts(caps[structures[width, spacing, SHORT_UM]],
                                caps[structures[width, spacing, LONG_UM]], SHORT_UM, LONG_UM)
        hand = hand_parts(width, spacing, tech)
        assert parts.cg == pytest.approx(hand["cg"], rel=0.02), (width, spacing)
        assert parts.cge == pytest.approx(hand["cge"], rel=0.02), (width, spacing)
        assert parts.cc == pytest.approx(hand["cc"], rel=0.02), (width, spacing)

    # any two parts swapped, or one off by a factor of 2, lies far outside 2% at the first geometry
    hand = hand_parts(*GEOMETRIES[0], tech)
    for first, second in itertools.combinations(hand.values(), 2):
        assert abs(first - second) > 0.1 * max(first, second)


def test_isolated_line_against_tech_file_coefficients(tmp_path):
    # with no neighbour both fringes reach the substrate: Ciso = Ca W + 2 Cf per um
    tech = ngspice_metal1()
    width = 0.5
    short, long = (Structure("met1", width, 0.0, length, 1) for length in (SHORT_UM, LONG_UM))
    caps = extract_batch([short, long], tmp_path)
    isolated = isolated_part(caps[short], caps[long], SHORT_UM, LONG_UM)

    assert isolated == pytest.approx(tech["area"] * width + 2 * tech["perimeter"], rel=0.02)
    edge = hand_parts(width, 0.14, tech)["cge"]
    assert isolated > 1.3 * edge
