import re
from dataclasses import dataclass
from pathlib import Path

ACCURACY_KEY = re.compile(r"hold[-_ ]?out|held[-_ ]?out|reference|kit[-_ ]?median|median|paths", re.IGNORECASE)
# an item of the sign-off may carry a Liberty when, as in A-Y@(B)/rise
KEY = re.compile(r"^[A-Za-z0-9_.*/-]+(:[A-Za-z0-9_.*/@()!&|^-]+)+$")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_pending(path: Path) -> list[Row]:
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path} line {number}: a row needs a key and a reason: {text!r}")
        key, reason = parts[0], parts[1].strip()
        if not KEY.match(key):
            raise PendingError(f"{path} line {number}: {key!r} is not a NAME:CHECK key")
        rows.append(Row(key, reason, number))
    keys = [row.key for row in rows]
    doubled = sorted({key for key in keys if keys.count(key) > 1})
    if doubled:
        raise PendingError(f"{path}: rows listed twice: {', '.join(doubled)}")
    return rows


def accuracy_rows(rows: list[Row]) -> list[Row]:
    return [row for row in rows if ACCURACY_KEY.search(row.key)]
