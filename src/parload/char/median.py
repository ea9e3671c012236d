import csv
import json
import math
import re
import statistics
from dataclasses import dataclass, field
from fractions import Fraction
from functools import cached_property
from pathlib import Path

from parload.char.tables import TABLES
from parload.pending import Row

BOUND_PCT = 10.0
AGREE_PCT = 0.001

HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
DELAY_TABLES = TABLES
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
INDEX = re.compile(r"(\d+( \d+)*)?")

# the sign-off divides by at least 1e-15 s, so below this its error and ours part ways
KIT_FLOOR_PS = 1e-3


class MedianError(ValueError):
    pass


def error_pct(own_ps, kit_ps) -> Fraction:
    own, kit = Fraction(own_ps), Fraction(kit_ps)
    if kit == 0:
        raise MedianError("a kit value of zero leaves no relative error")
    return 100 * abs(own - kit) / abs(kit)


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: tuple[int, ...]
    own: Fraction
    kit: Fraction
    line: int

    @cached_property
    def error(self) -> Fraction:
        return error_pct(self.own, self.kit)

    @property
    def error_pct(self) -> float:
        return float(self.error)

    @property
    def place(self) -> str:
        return f"{self.arc} {self.table} {' '.join(map(str, self.index)) or '-'}"

    def order(self) -> tuple:
        """Largest error first; equal errors go by cell, arc, table and index, whatever order the file holds."""
        return -self.error, self.cell, self.arc, self.table, self.index, self.timing_type, self.own, self.kit


@dataclass(frozen=True)
class CellMedian:
    cell: str
    count: int
    median_pct: float
    worst: Entry

    @property
    def worst_pct(self) -> float:
        return self.worst.error_pct


@dataclass
class CornerMedians:
    corner: str
    cells: dict[str, CellMedian] = field(default_factory=dict)
    count: int = 0
    library_pct: float | None = None
    signoff_pct: float | None = None
    worst: Entry | None = None


@dataclass
class Report:
    bound_pct: float
    corners: dict[str, CornerMedians] = field(default_factory=dict)
    problems: list[str] = field(default_factory=list)
    unjudged: list[str] = field(default_factory=list)
    left: list[dict] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems


def _number(text: str, column: str, where: str) -> Fraction:
    if not NUMBER.fullmatch(text):
        raise MedianError(f"{where}: {column} {text!r} is not a number")
    return Fraction(text)


def read_reference(path: Path) -> list[Entry]:
    path = Path(path)
    if not path.is_file():
        raise MedianError(f"{path} is missing")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None:
            raise MedianError(f"{path} is empty")
        if header != HEADER:
            raise MedianError(f"{path} line 1: the header {header!r} is not {','.join(HEADER)}")
        entries = []
        for fields in reader:
            where = f"{path} line {reader.line_num}"
            if len(fields) != len(HEADER):
                raise MedianError(f"{where}: {len(fields)} fields where the header has {len(HEADER)}: {fields!r}")
            cell, arc, timing_type, table, index, own_text, kit_text = fields
            if not (cell and arc and timing_type):
                raise MedianError(f"{where}: cell, arc and timing_type must not be empty")
            if table not in DELAY_TABLES + CONSTRAINT_TABLES:
                raise MedianError(f"{where}: {table!r} is not a delay, slew or constraint table")
            if not INDEX.fullmatch(index):
                raise MedianError(f"{where}: index {index!r} is not a list of whole numbers")
            own = _number(own_text, "own_ps", where)
            kit = _number(kit_text, "kit_ps", where)
            if kit == 0:
                raise MedianError(f"{where}: kit_ps is zero, which leaves no relative error")
            if abs(kit) < KIT_FLOOR_PS:
                raise MedianError(f"{where}: kit_ps {kit_text} is under {KIT_FLOOR_PS} ps, where the sign-off "
                                  f"divides by {KIT_FLOOR_PS} ps instead")
            entries.append(Entry(cell, arc, timing_type, table, tuple(map(int, index.split())), own, kit,
                                 reader.line_num))
    if not entries:
        raise MedianError(f"{path} holds no entries")
    return entries


def judged(rows: list[Entry]) -> list[Entry]:
    """The entries that the sign-off's median reads: delays and slews, or the constraints where a corner has neither."""
    delays = [row for row in rows if row.table in DELAY_TABLES]
    return delays or [row for row in rows if row.table in CONSTRAINT_TABLES]


def _median(rows: list[Entry]) -> Fraction:
    if not rows:
        raise MedianError("no entries to take a median of")
    # exact fractions of the csv's decimals, so that a median at the bound is not rounded past it
    return statistics.median(row.error for row in rows)


def worst_entry(rows: list[Entry]) -> Entry:
    if not rows:
        raise MedianError("no entries to pick the worst of")
    return min(rows, key=Entry.order)


def cell_medians(rows: list[Entry]) -> dict[str, CellMedian]:
    by_cell: dict[str, list[Entry]] = {}
    for row in judged(rows):
        by_cell.setdefault(row.cell, []).append(row)
    if not by_cell:
        raise MedianError("no entries to take a median of")
    return {cell: CellMedian(cell, len(found), float(_median(found)), worst_entry(found))
            for cell, found in sorted(by_cell.items())}


def library_median(rows: list[Entry]) -> float:
    return float(_median(judged(rows)))


def allowed_pct(figure_pct: float) -> float:
    """How far the median taken from the csv may lie from the sign-off's figure of the same median."""
    # the figure is stored unrounded, but the csv holds own and kit to 6 significant digits, each within
    # 5e-6 of its value; that moves an error of e percent by up to (100 + e) * 1e-5 points, 0.001 at e = 0
    return AGREE_PCT * (1 + abs(figure_pct) / 100)


def present_key(cell: str, corner: str, name: str = "parload") -> str:
    return f"{name}:liberty:{cell}/{corner}/present"


def _matches(pattern: str, text: str) -> bool:
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), text) is not None


def left_out(rows: list[Row], corners: list[str], name: str = "parload") -> dict[tuple[str, str], str]:
    """{(cell, corner): reason} of the rows NAME:liberty:CELL/CORNER/present; a * in CORNER matches any corner."""
    found: dict[tuple[str, str], str] = {}
    keys: dict[tuple[str, str], str] = {}
    for row in rows:
        parts = row.key.split(":", 2)
        if len(parts) != 3 or parts[0] != name or parts[1] != "liberty":
            continue
        item = parts[2].split("/")
        if len(item) != 3 or item[2] != "present":
            continue
        cell, corner = item[0], item[1]
        if "*" in cell:
            raise MedianError(f"pending line {row.line}: {row.key} must name one cell")
        matched = [one for one in corners if _matches(corner, one)]
        if not matched:
            raise MedianError(f"pending line {row.line}: {row.key} names no corner of {', '.join(corners)}")
        for one in matched:
            if (cell, one) in found:
                raise MedianError(f"pending line {row.line}: {cell} at {one} is listed by {keys[cell, one]} "
                                  f"and again by {row.key}")
            found[cell, one] = row.reason
            keys[cell, one] = row.key
    return found


PROJECT_KEY = "plan:0.3:left_out"


def project_left_out(rows: list[Row], corners: list[str]) -> dict[tuple[str, str], str]:
    """{(cell, corner): reason} of the project's rows plan:0.3:left_out:CELL/CORNER, for a cell left out where
    the sign-off fails no item that a row of its own could stand under."""
    found: dict[tuple[str, str], str] = {}
    for row in rows:
        if not row.key.startswith(PROJECT_KEY + ":"):
            continue
        item = row.key[len(PROJECT_KEY) + 1:].split("/")
        if len(item) != 2 or "*" in row.key:
            raise MedianError(f"pending line {row.line}: {row.key} is not {PROJECT_KEY}:CELL/CORNER")
        cell, corner = item
        if corner not in corners:
            raise MedianError(f"pending line {row.line}: {row.key} names no corner of {', '.join(corners)}")
        if (cell, corner) in found:
            raise MedianError(f"pending line {row.line}: {cell} at {corner} is listed twice")
        found[cell, corner] = row.reason
    return found


def _figure(report: dict, key: str):
    value = report.get("figures", {}).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None
    return float(value)


def _read_signoff(path: Path, problems: list[str]) -> dict:
    if not path.is_file():
        problems.append(f"{path} is missing")
        return {}
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        problems.append(f"{path} is not JSON: {error}")
        return {}
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        problems.append(f"{path} has no figures")
        return {}
    return report


def char_medians(summary: dict | None) -> dict[tuple[str, str], dict]:
    """The char stage's own median at the kit's index points, by cell and corner, from its summary."""
    if summary is None:
        return {}
    found = {}
    for entry in summary.get("kit_points", []):
        try:
            found[entry["cell"], entry["corner"]] = {"median_pct": float(entry["median_pct"]),
                                                     "entries": int(entry["entries"])}
        except (KeyError, TypeError, ValueError):
            raise MedianError(f"the char summary's kit_points entry {entry!r} is not cell, corner, median_pct "
                              "and entries") from None
    return found


def check(signoff_dir: Path, corners: list[str], pending_rows: list[Row], name: str = "parload",
          bound_pct: float = BOUND_PCT, unjudged: tuple[str, ...] = (), char_summary: dict | None = None) -> Report:
    signoff_dir = Path(signoff_dir)
    report = Report(bound_pct)
    signoff = _read_signoff(signoff_dir / "report.json", report.problems)
    try:
        listed = left_out(pending_rows, corners, name) | project_left_out(pending_rows, corners)
    except MedianError as error:
        report.problems.append(str(error))
        listed = {}
    try:
        own = char_medians(char_summary)
    except MedianError as error:
        report.problems.append(str(error))
        own = {}

    # cells left out, with the char stage's median where it characterised them
    for (cell, corner), reason in sorted(listed.items(), key=lambda item: (corners.index(item[0][1]), item[0][0])):
        report.left.append({"cell": cell, "corner": corner, "reason": reason, **own.get((cell, corner), {})})

    # a corner with no lib in the configuration has no csv and no figure
    for corner in unjudged:
        report.unjudged.append(corner)
        path = signoff_dir / "models" / f"reference.{corner}.csv"
        if path.exists():
            report.problems.append(f"{corner}: the configuration gives the corner no lib, and the sign-off "
                                   f"judged it ({path.name} exists)")

    for corner in corners:
        if corner in unjudged:
            continue
        result = report.corners[corner] = CornerMedians(corner)

        # the sign-off's figure
        key = f"kit_median_error_{corner}_extracted_pct"
        plain = f"kit_median_error_{corner}_plain_pct"
        if signoff:
            result.signoff_pct = _figure(signoff, key)
            if result.signoff_pct is None:
                report.problems.append(f"{corner}: report.json has no number {key}")
            if plain in signoff["figures"]:
                report.problems.append(f"{corner}: report.json also has {plain}; the csv does not tell the cells "
                                       "compared from plain netlists from the extracted ones")

        # medians from the csv
        path = signoff_dir / "models" / f"reference.{corner}.csv"
        try:
            rows = read_reference(path)
        except MedianError as error:
            report.problems.append(f"{corner}: {error}")
            continue
        result.cells = cell_medians(rows)
        every = judged(rows)
        result.count = len(every)
        result.library_pct = library_median(rows)
        result.worst = worst_entry(every)

        # against the sign-off
        if result.signoff_pct is not None and plain not in signoff["figures"]:
            apart = abs(result.library_pct - result.signoff_pct)
            if not apart <= allowed_pct(result.signoff_pct):
                report.problems.append(
                    f"{corner}: the library median from {path.name} is {result.library_pct:.6f}%, the sign-off's "
                    f"{key} is {result.signoff_pct:.6f}%, {apart:.6f} points apart "
                    f"(at most {allowed_pct(result.signoff_pct):.6f})")

        # cells over the bound or listed
        for cell, median in result.cells.items():
            over = not median.median_pct <= bound_pct
            row = present_key(cell, corner, name)
            figures = (f"median {median.median_pct:.3f}% of {median.count} entries, "
                       f"worst {median.worst_pct:.3f}% at {median.worst.place}")
            if (cell, corner) in listed and over:
                report.problems.append(f"{cell} at {corner}: {figures}, over {bound_pct:g}%, is listed as left out "
                                       f"by {row} but is still in the library: leave it out")
            elif (cell, corner) in listed:
                report.problems.append(f"{cell} at {corner}: {figures}, within {bound_pct:g}%, is in the library, "
                                       f"so the row {row} must go")
            elif over:
                report.problems.append(f"{cell} at {corner}: {figures}, over {bound_pct:g}%: leave it out of the "
                                       f"{corner} library and list it as {row}  left out at {corner}, median error "
                                       f"against the kit {median.median_pct:.2f}%")
    return report


def _percent(value: float | None) -> str:
    return "-" if value is None else f"{value:.3f}%"


def report_markdown(report: Report) -> str:
    lines = []
    for corner, result in report.corners.items():
        lines += [f"### {corner}", "",
                  f"library median {_percent(result.library_pct)} from the csv, {_percent(result.signoff_pct)} "
                  f"by the sign-off; a cell's median may reach {report.bound_pct:g}%", ""]
        if not result.cells:
            lines += ["no csv was read at this corner", ""]
            continue
        lines += ["| cell | entries | median | worst | arc | table | index |",
                  "|---|---|---|---|---|---|---|"]
        shown = list(result.cells.values()) + [CellMedian("library", result.count, result.library_pct, result.worst)]
        for median in shown:
            worst = median.worst
            library = median is shown[-1]
            over = " over" if not library and not median.median_pct <= report.bound_pct else ""
            arc = f"{worst.cell}: {worst.arc}" if library else worst.arc
            lines.append(f"| {median.cell} | {median.count} | {_percent(median.median_pct)}{over} | "
                         f"{_percent(median.worst_pct)} | {arc} | {worst.table} | "
                         f"{' '.join(map(str, worst.index)) or '-'} |")
        lines.append("")
    for corner in report.unjudged:
        lines += [f"### {corner}", "", "no lib in the configuration, so no cell is judged here", ""]
    if report.left:
        lines += ["### cells left out", "",
                  "the median is the char stage's own, at the kit's index points of the committed run; the reason "
                  "is the pending row's up to its first semicolon", "",
                  "| corner | cell | entries | median | reason |", "|---|---|---|---|---|"]
        for entry in report.left:
            median = _percent(entry.get("median_pct"))
            lines.append(f"| {entry['corner']} | {entry['cell']} | {entry.get('entries', '-')} | {median} | "
                         f"{entry['reason'].split(';')[0]} |")
        lines.append("")
    if report.problems:
        lines += ["### problems", ""] + [f"- {problem}" for problem in report.problems] + [""]
    return "\n".join(lines)
