import shutil
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from parload.char.median import (Entry, MedianError, allowed_pct, cell_medians, check, error_pct, left_out,
                                 library_median, present_key, read_reference, report_markdown, worst_entry)
from parload.pending import Row, read_pending

CASES = Path(__file__).parent / "cases" / "median"
CORNERS = ["tt", "ss", "ff"]
NAND_HDLL, XOR_HDLL, NAND_HD = "sky130_fd_sc_hdll__nand2_8", "sky130_fd_sc_hdll__xor2_1", "sky130_fd_sc_hd__nand2_8"


def reference(case, corner):
    return read_reference(CASES / case / "models" / f"reference.{corner}.csv")


def row(cell, corner, line=1, name="parload", reason="left out, median error against the kit 12.00%"):
    return Row(f"{name}:liberty:{cell}/{corner}/present", reason, line)


def test_error_is_taken_against_the_kit_value():
    assert error_pct(120, 100) == 20
    assert error_pct(80, 100) == 20
    assert error_pct(100, 80) == 25
    assert error_pct(-55, -50) == 10
    with pytest.raises(MedianError, match="zero"):
        error_pct(1, 0)


# hand medians of the three-corner case

def test_cell_medians_at_tt():
    medians = cell_medians(reference("three", "tt"))
    assert list(medians) == sorted([NAND_HDLL, XOR_HDLL, NAND_HD])

    # 2, 4, 2.5, 6.25: against own the same entries give 1.96, 4.17, 2.44, 6.67
    nand = medians[NAND_HDLL]
    assert nand.count == 4
    assert nand.median_pct == pytest.approx((2.5 + 4) / 2)
    assert nand.worst_pct == pytest.approx(6.25)
    assert (nand.worst.arc, nand.worst.table, nand.worst.index) == ("A-Y@(B)", "rise_transition", (0, 0))

    # 5, 6, 5
    xor = medians[XOR_HDLL]
    assert (xor.count, xor.median_pct, xor.worst_pct) == (3, pytest.approx(5), pytest.approx(6))
    assert (xor.worst.table, xor.worst.index) == ("cell_rise", (1, 0))

    # 1, 3, 2, 8, 1: 27 ps against 25 is 8%, against own 7.41%
    hd = medians[NAND_HD]
    assert (hd.count, hd.median_pct, hd.worst_pct) == (5, pytest.approx(2), pytest.approx(8))
    assert hd.worst.table == "rise_transition"


def test_library_medians():
    # tt: 1 1 2 2 2.5 3 | 4 5 5 6 6.25 8; ss: 1 3 4 5 6 | 9.5 10 10.1 14 20; ff: 1 2 2 2 2 3 | 4 5 6 7 8 8
    assert library_median(reference("three", "tt")) == pytest.approx(3.5)
    assert library_median(reference("three", "ss")) == pytest.approx(7.75)
    assert library_median(reference("three", "ff")) == pytest.approx(3.5)


def test_medians_agree_with_numpy():
    for corner in CORNERS:
        rows = reference("three", corner)
        errors = [100 * abs(float(one.own) - float(one.kit)) / abs(float(one.kit)) for one in rows]
        assert library_median(rows) == pytest.approx(float(np.median(errors)), rel=1e-12)


def test_worst_pick_and_median_hold_in_either_order():
    # ss nand2_8 hdll runs 6, 4, 3, 1 and ff nand2_8 hdll 1, 2, 3: the worst first in one, last in the other
    for corner, cell, median, worst in (("ss", NAND_HDLL, 3.5, 6), ("ff", NAND_HDLL, 2, 3), ("ff", NAND_HD, 3.5, 7)):
        rows = reference("three", corner)
        for ordered in (rows, rows[::-1]):
            found = cell_medians(ordered)[cell]
            assert found.median_pct == pytest.approx(median)
            assert found.worst_pct == pytest.approx(worst)


def test_a_tie_for_the_worst_goes_by_arc_table_and_index():
    # ff xor2_1: 8, 2, 4, 8, 6; the two 8% entries are cell_rise 1 0 (read first) and cell_fall 0 0
    rows = reference("three", "ff")
    for ordered in (rows, rows[::-1]):
        found = cell_medians(ordered)[XOR_HDLL]
        assert found.median_pct == pytest.approx(6)
        assert (found.worst.table, found.worst.index, found.worst_pct) == ("cell_fall", (0, 0), pytest.approx(8))


def test_the_library_worst_holds_in_either_order():
    rows = reference("three", "ff")
    for ordered in (rows, rows[::-1]):
        found = worst_entry(ordered)
        assert (found.cell, found.table, found.index) == (XOR_HDLL, "cell_fall", (0, 0))


def test_a_tie_across_cells_goes_by_cell():
    first = Entry(NAND_HDLL, "A-Y@(B)", "combinational", "cell_fall", (0, 0), Fraction(55), Fraction(50), 2)
    second = Entry(NAND_HD, "A-Y@(B)", "combinational", "cell_fall", (0, 0), Fraction(45), Fraction(50), 3)
    assert worst_entry([first, second]) == worst_entry([second, first]) == second


def test_a_median_at_the_bound_is_exact():
    # 45.43 ps against 41.3 is 10% exactly, which binary floats put at 10.000000000000005
    assert 100 * abs(45.43 - 41.3) / 41.3 > 10
    found = cell_medians(reference("three", "ss"))[NAND_HD]
    assert found.median_pct == 10.0
    assert found.worst_pct == pytest.approx(20)


# constraints

def test_constraints_are_left_out_of_the_median_where_delays_exist():
    # delays and slews 1, 4, 2; with the setup entries 50 and 40 the median would be 4
    rows = read_reference(CASES / "constraints.csv")
    assert library_median(rows) == pytest.approx(2)
    medians = cell_medians(rows)
    assert medians["sky130_fd_sc_hdll__dfrtp_2"].count == 3
    assert medians["sky130_fd_sc_hdll__dfrtp_2"].worst.table == "cell_fall"


def test_constraints_alone_are_judged():
    # 50, 40, 10
    assert library_median(read_reference(CASES / "constraints_only.csv")) == pytest.approx(40)


# unreadable files

@pytest.mark.parametrize("name, words", [
    ("garbled.csv", "line 3: 6 fields"),
    ("bad_number.csv", "line 2: kit_ps '24.0561ps' is not a number"),
    ("missing_column.csv", "line 1: the header"),
    ("zero_kit.csv", "line 4: kit_ps is zero"),
    ("bad_table.csv", "line 2: 'output_current_fall'"),
    ("header_only.csv", "holds no entries"),
    ("empty.csv", "is empty"),
    ("absent.csv", "is missing"),
])
def test_unreadable_reference_fails(name, words):
    with pytest.raises(MedianError, match=words.replace("(", r"\(")) as raised:
        read_reference(CASES / "bad" / name)
    assert name in str(raised.value)


def test_no_entries_fail():
    with pytest.raises(MedianError):
        library_median([])
    with pytest.raises(MedianError):
        cell_medians([])


# left-out rows

def test_left_out_rows():
    rows = [row(XOR_HDLL, "ss"), row(NAND_HD, "*", line=2, reason="left out everywhere"),
            row(NAND_HDLL, "ss", name="early/parload"), Row(f"parload:spec:{NAND_HDLL}/tt/present", "another check", 4),
            Row(f"parload:liberty:{NAND_HDLL}/tt/senses", "another item", 5),
            Row("parload:liberty:ss/present", "a corner, not a cell", 6)]
    assert left_out(rows, CORNERS) == {(XOR_HDLL, "ss"): "left out, median error against the kit 12.00%",
                                       (NAND_HD, "tt"): "left out everywhere", (NAND_HD, "ss"): "left out everywhere",
                                       (NAND_HD, "ff"): "left out everywhere"}
    assert left_out(rows, CORNERS, name="other") == {}


@pytest.mark.parametrize("rows, words", [
    ([row(XOR_HDLL, "sss")], "names no corner"),
    ([row("sky130_fd_sc_hd__*", "ss")], "must name one cell"),
    ([row(XOR_HDLL, "ss"), row(XOR_HDLL, "*", line=2)], "listed by"),
])
def test_unclear_left_out_rows_fail(rows, words):
    with pytest.raises(MedianError, match=words):
        left_out(rows, CORNERS)


# the check against the sign-off

def test_a_cell_over_the_bound_at_one_corner_only():
    report = check(CASES / "three", CORNERS, [])
    assert report.corners["ss"].cells[XOR_HDLL].median_pct == pytest.approx(10.1)
    assert report.corners["tt"].cells[XOR_HDLL].median_pct == pytest.approx(5)
    assert report.corners["ff"].cells[XOR_HDLL].median_pct == pytest.approx(6)
    assert len(report.problems) == 1 and not report.ok
    problem = report.problems[0]
    assert problem.startswith(f"{XOR_HDLL} at ss: median 10.100%")
    assert present_key(XOR_HDLL, "ss") in problem and "leave it out" in problem
    assert [report.corners[corner].library_pct for corner in CORNERS] == pytest.approx([3.5, 7.75, 3.5])
    assert [report.corners[corner].signoff_pct for corner in CORNERS] == [3.5, 7.75, 3.5]


def test_a_lower_bound_catches_the_cell_at_ten_percent():
    problems = check(CASES / "three", ["ss"], [], bound_pct=9.99).problems
    assert sorted(problem.split(" at ")[0] for problem in problems) == sorted([XOR_HDLL, NAND_HD])


def test_the_cell_left_out_at_ss_passes():
    rows = read_pending(CASES / "left_out" / "pending")
    assert left_out(rows, CORNERS) == {(XOR_HDLL, "ss"): "left out at ss, median error against the kit 10.10%"}
    report = check(CASES / "left_out", ["ss"], rows)
    assert report.problems == []
    assert XOR_HDLL not in report.corners["ss"].cells
    # 1 3 4 5 6 10 20
    assert report.corners["ss"].library_pct == pytest.approx(5)


def test_a_cell_left_out_is_listed_with_the_char_stage_median():
    rows = read_pending(CASES / "left_out" / "pending")
    summary = {"kit_points": [{"cell": XOR_HDLL, "corner": "ss", "entries": 196, "median_pct": 12.5},
                              {"cell": XOR_HDLL, "corner": "tt", "entries": 196, "median_pct": 4.0}]}
    report = check(CASES / "left_out", ["ss"], rows, char_summary=summary)
    assert report.problems == []
    assert report.left == [{"cell": XOR_HDLL, "corner": "ss", "entries": 196, "median_pct": 12.5,
                            "reason": "left out at ss, median error against the kit 10.10%"}]
    text = report_markdown(report)
    assert f"| ss | {XOR_HDLL} | 196 | 12.500% | left out at ss, median error against the kit 10.10% |" in text
    # without the summary the row still stands, with no figure of its own
    assert "| ss | " + XOR_HDLL + " | - | - |" in report_markdown(check(CASES / "left_out", ["ss"], rows))
    # a garbled summary is a problem, not a missing figure
    garbled = check(CASES / "left_out", ["ss"], rows, char_summary={"kit_points": [{"cell": XOR_HDLL}]})
    assert any("kit_points entry" in problem for problem in garbled.problems)


def test_a_listed_cell_in_the_library_is_a_problem():
    problems = check(CASES / "three", CORNERS, [row(XOR_HDLL, "ss"), row(NAND_HDLL, "tt", line=2)]).problems
    assert len(problems) == 2
    assert any(problem.startswith(f"{XOR_HDLL} at ss") and "still in the library" in problem for problem in problems)
    assert any(problem.startswith(f"{NAND_HDLL} at tt") and f"row {present_key(NAND_HDLL, 'tt')} must go" in problem
               for problem in problems)


def test_rows_under_other_names_are_not_read():
    assert len(check(CASES / "three", CORNERS, [row(NAND_HDLL, "tt", name="other")]).problems) == 1


def test_a_figure_apart_from_the_csv_fails():
    problems = check(CASES / "mismatch", ["tt"], []).problems
    assert len(problems) == 1
    assert "3.500000%" in problems[0] and "3.510000%" in problems[0] and "0.010000 points apart" in problems[0]


def test_rounding_allowance():
    assert allowed_pct(0) == pytest.approx(0.001)
    assert allowed_pct(3.5) == pytest.approx(0.001035)
    assert allowed_pct(10) == pytest.approx(0.0011)


def test_a_missing_corner_fails():
    report = check(CASES / "missing_corner", CORNERS, [])
    assert len(report.problems) == 2
    assert "ss: report.json has no number kit_median_error_ss_extracted_pct" in report.problems
    assert any(problem.startswith("ff: ") and "reference.ff.csv is missing" in problem for problem in report.problems)
    assert report.corners["tt"].library_pct == pytest.approx(3.5)


def test_a_missing_report_fails(tmp_path):
    shutil.copytree(CASES / "three" / "models", tmp_path / "models")
    problems = check(tmp_path, CORNERS, []).problems
    assert any("report.json is missing" in problem for problem in problems)


def test_a_plain_figure_fails():
    problems = check(CASES / "plain", ["tt"], []).problems
    assert len(problems) == 1 and "kit_median_error_tt_plain_pct" in problems[0]


def test_a_bad_pending_row_fails_the_check():
    problems = check(CASES / "three", CORNERS, [row(XOR_HDLL, "typical")]).problems
    assert any("names no corner" in problem for problem in problems)


# markdown

def test_report_markdown():
    text = report_markdown(check(CASES / "three", CORNERS, []))
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("### ")] == ["### tt", "### ss", "### ff", "### problems"]
    assert "library median 7.750% from the csv, 7.750% by the sign-off; a cell's median may reach 10%" in lines
    assert f"| {XOR_HDLL} | 3 | 10.100% over | 14.000% | A-X@(!B) | fall_transition | 0 0 |" in lines
    assert f"| {NAND_HD} | 3 | 10.000% | 20.000% | B-Y@(A) | rise_transition | 0 0 |" in lines
    assert f"| library | 12 | 3.500% | 8.000% | {NAND_HD}: B-Y@(A) | rise_transition | 0 0 |" in lines


def test_report_markdown_without_a_csv():
    text = report_markdown(check(CASES / "missing_corner", CORNERS, []))
    assert "no csv was read at this corner" in text
    assert "library median - from the csv, 3.500% by the sign-off" in text


# a corner without lib, and the project's own rows

def project_row(cell, corner, line=1):
    return Row(f"plan:0.3:left_out:{cell}/{corner}", "left out, median error against the kit 12.00%", line)


def test_project_rows_list_cells_left_out():
    from parload.char.median import project_left_out
    rows = [project_row(NAND_HD, "ss", 1), row(NAND_HD, "ff", 2), Row("plan:0.3:char", "not built", 3)]
    assert project_left_out(rows, CORNERS) == {(NAND_HD, "ss"): project_row(NAND_HD, "ss").reason}
    for bad in (project_row(NAND_HD, "nokit"), Row("plan:0.3:left_out:x", "r", 1), project_row("*", "ss")):
        with pytest.raises(MedianError):
            project_left_out([bad], CORNERS)
    with pytest.raises(MedianError, match="twice"):
        project_left_out([project_row(NAND_HD, "ss", 1), project_row(NAND_HD, "ss", 2)], CORNERS)


def test_a_project_row_for_a_present_cell_is_a_problem():
    report = check(CASES / "three", CORNERS, [project_row(NAND_HDLL, "tt")])
    assert any(NAND_HDLL in problem and "tt" in problem for problem in report.problems)


def test_a_corner_without_lib_needs_no_csv(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(CASES / "three", folder)
    (folder / "models" / "reference.ss.csv").unlink()
    assert any(problem.startswith("ss") for problem in check(folder, ["tt", "ss"], []).problems)
    report = check(folder, ["tt", "ss"], [], unjudged=("ss",))
    assert "ss" not in report.corners and report.unjudged == ["ss"]
    assert not any(problem.startswith("ss") for problem in report.problems)
    assert "no lib in the configuration" in report_markdown(report)


def test_a_corner_without_lib_must_not_be_judged():
    report = check(CASES / "three", CORNERS, [], unjudged=("ss",))
    assert any("ss: the configuration gives the corner no lib" in problem for problem in report.problems)
