import json
import math
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial
from numpy.polynomial import polynomial as power

FORMAT = "parload-wire-model"
FORMAT_VERSION = 1
FIVE_LINE_PARTS = ("cg", "cc", "cge")
ISOLATED_PART = "ciso"
PART_NAMES = FIVE_LINE_PARTS + (ISOLATED_PART,)

# queries this close to a range end count as inside, so that grid values
# recomputed by the caller do not fail on the last bit
RANGE_TOLERANCE_UM = 1e-9

FS_END_TOLERANCE = 1e-9


def _fail(where, message):
    raise ValueError(f"wire model {where}: {message}")


def _get(table, key, kind, where):
    if not isinstance(table, dict):
        _fail(where, f"expected an object, found {type(table).__name__}")
    if key not in table:
        _fail(where, f"missing key '{key}'")
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            _fail(f"{where}.{key}", f"expected a finite number, found {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            _fail(f"{where}.{key}", f"expected an integer, found {value!r}")
        return value
    if not isinstance(value, kind):
        _fail(f"{where}.{key}", f"expected {kind.__name__}, found {type(value).__name__}")
    return value


def _numbers(table, key, where, length=None):
    values = _get(table, key, list, where)
    if length is not None and len(values) != length:
        _fail(f"{where}.{key}", f"expected {length} numbers, found {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            _fail(f"{where}.{key}", f"expected finite numbers, found {value!r}")
    return [float(value) for value in values]


def _interval(table, key, where):
    low, high = _numbers(table, key, where, 2)
    if not low < high:
        _fail(f"{where}.{key}", f"empty interval {low!r} to {high!r}")
    return low, high


def _spacing_polynomial(table, where):
    order = _get(table, "order", int, where)
    coefficients = _numbers(table, "coefficients", where, order + 1)
    domain = _interval(table, "domain", where)
    window = _interval(table, "window", where)
    return Polynomial(coefficients, domain=domain, window=window)


def _width_function(table, where):
    order = _get(table, "order", int, where)
    if order < 1:
        _fail(f"{where}.order", f"width function order {order} is below 1")
    coefficients = np.array(_numbers(table, "coefficients", where, order + 1))
    if abs(coefficients[0]) > FS_END_TOLERANCE or abs(coefficients.sum() - 1.0) > FS_END_TOLERANCE:
        _fail(where, "width function does not hold 0 at W0 and 1 at W1")
    return coefficients


class Subregion:
    def __init__(self, document, where, isolated):
        self.width_um = _interval(document, "width_um", where)
        self.width_independent = _get(document, "width_independent", bool, where)
        if isolated:
            self.spacing_um = None
            level0 = _get(_get(document, "cw0", dict, where), "value", float, f"{where}.cw0")
            self.cw0 = Polynomial([level0])
        else:
            self.spacing_um = _interval(document, "spacing_um", where)
            self.cw0 = _spacing_polynomial(_get(document, "cw0", dict, where), f"{where}.cw0")

        if self.width_independent:
            if document.get("fs") is not None:
                _fail(where, "a width-independent subregion carries a width function")
            self.cw1 = None
            self.fs = None
            return
        if isolated:
            level1 = _get(_get(document, "cw1", dict, where), "value", float, f"{where}.cw1")
            self.cw1 = Polynomial([level1])
        else:
            self.cw1 = _spacing_polynomial(_get(document, "cw1", dict, where), f"{where}.cw1")
        self.fs = _width_function(_get(document, "fs", dict, where), f"{where}.fs")

    def value(self, spacing_um, width_um):
        low = self.cw0(spacing_um)
        if self.width_independent:
            return float(low)
        w0, w1 = self.width_um
        x = (width_um - w0) / (w1 - w0)
        high = self.cw1(spacing_um)
        return float(low + power.polyval(x, self.fs) * (high - low))


class _Part:
    def __init__(self, name, document, split, where):
        self.name = name
        self.isolated = name == ISOLATED_PART
        rows = _get(document, "subregions", list, where)
        spacing_parts = 1 if self.isolated else split["spacing_parts"]
        width_parts = split["width_parts"]
        if len(rows) != spacing_parts * width_parts:
            _fail(where, f"{len(rows)} subregions for a {spacing_parts} by {width_parts} split")

        self.grid = [[None] * width_parts for _ in range(spacing_parts)]
        for number, row in enumerate(rows):
            at = f"{where}.subregions[{number}]"
            i = 0 if self.isolated else _get(row, "spacing_index", int, at)
            j = _get(row, "width_index", int, at)
            if not (0 <= i < spacing_parts and 0 <= j < width_parts) or self.grid[i][j] is not None:
                _fail(at, f"bad or repeated subregion index ({i}, {j})")
            subregion = Subregion(row, at, self.isolated)
            if subregion.width_um != tuple(split["width_boundaries_um"][j:j + 2]):
                _fail(at, "width bounds differ from the split boundaries")
            if not self.isolated and subregion.spacing_um != tuple(split["spacing_boundaries_um"][i:i + 2]):
                _fail(at, "spacing bounds differ from the split boundaries")
            self.grid[i][j] = subregion


class WireModel:
    def __init__(self, document, source="document", complete=True):
        """A model document; complete=False accepts a bare fit without selection record, keys or run."""
        where = str(source)
        if _get(document, "format", str, where) != FORMAT:
            _fail(where, f"format is not '{FORMAT}'")
        if _get(document, "format_version", int, where) != FORMAT_VERSION:
            _fail(where, f"format_version is not {FORMAT_VERSION}")
        self.document = document
        self.layer = _get(document, "layer", str, where)

        ranges = _get(document, "ranges", dict, where)
        self.spacing_range_um = _interval(ranges, "spacing_um", f"{where}.ranges")
        self.width_range_um = _interval(ranges, "width_um", f"{where}.ranges")

        split = _get(document, "split", dict, where)
        at = f"{where}.split"
        self.split = (_get(split, "spacing_parts", int, at), _get(split, "width_parts", int, at))
        if min(self.split) < 1:
            _fail(at, f"split {self.split} has an axis with no part")
        self.spacing_boundaries_um = _numbers(split, "spacing_boundaries_um", at, self.split[0] + 1)
        self.width_boundaries_um = _numbers(split, "width_boundaries_um", at, self.split[1] + 1)
        for name, boundaries, span in (("spacing", self.spacing_boundaries_um, self.spacing_range_um),
                                       ("width", self.width_boundaries_um, self.width_range_um)):
            rising = all(b > a for a, b in zip(boundaries, boundaries[1:]))
            if (boundaries[0], boundaries[-1]) != span or not rising:
                _fail(at, f"{name} boundaries do not rise across the range")
        self.met_bound = None
        self.bound_pct = None
        self.cv_scores = []
        if complete:
            self._check_record(document, where)

        bounds = {
            "spacing_parts": self.split[0],
            "width_parts": self.split[1],
            "spacing_boundaries_um": self.spacing_boundaries_um,
            "width_boundaries_um": self.width_boundaries_um,
        }
        parts = _get(document, "parts", dict, where)
        missing = [name for name in FIVE_LINE_PARTS if name not in parts]
        if missing:
            _fail(f"{where}.parts", f"missing {', '.join(missing)}")
        unknown = [name for name in parts if name not in PART_NAMES]
        if unknown:
            _fail(f"{where}.parts", f"unknown part {', '.join(unknown)}")
        self._parts = {name: _Part(name, parts[name], bounds, f"{where}.parts.{name}") for name in parts}

    def _check_record(self, document, where):
        self.met_bound = _get(document["split"], "met_bound", bool, f"{where}.split")
        cross_validation = _get(document, "cross_validation", dict, where)
        self.bound_pct = _get(cross_validation, "bound_pct", float, f"{where}.cross_validation")
        self.cv_scores = _get(cross_validation, "scores", list, f"{where}.cross_validation")
        if not self.cv_scores:
            _fail(f"{where}.cross_validation.scores", "empty")
        for number, score in enumerate(self.cv_scores):
            row = f"{where}.cross_validation.scores[{number}]"
            _numbers(score, "split", row, 2)
            _get(score, "worst_pct", float, row)

        fit_points = _get(document, "fit_points", dict, where)
        at = f"{where}.fit_points"
        rows = len(_numbers(fit_points, "spacing_um", at))
        columns = len(_numbers(fit_points, "width_um", at))
        keys = _get(fit_points, "deck_keys", list, at)
        if len(keys) != rows or any(not isinstance(row, list) or len(row) != columns for row in keys):
            _fail(f"{at}.deck_keys", f"not a {rows} by {columns} table")
        parts = document.get("parts")
        if isinstance(parts, dict) and ISOLATED_PART in parts:
            isolated = _get(fit_points, "isolated_deck_keys", list, at)
            if len(isolated) != columns:
                _fail(f"{at}.isolated_deck_keys", f"expected {columns} keys, found {len(isolated)}")
        if not _get(document, "run", dict, where):
            _fail(f"{where}.run", "empty")

    @classmethod
    def load(cls, path):
        path = Path(path)
        text = path.read_text()

        def reject(constant):
            raise ValueError(f"wire model {path}: {constant} is not a number")

        try:
            document = json.loads(text, parse_constant=reject)
        except json.JSONDecodeError as error:
            raise ValueError(f"wire model {path}: not valid JSON ({error})") from error
        return cls(document, source=path)

    @property
    def part_names(self):
        return tuple(self._parts)

    def width_independent(self, name):
        return [[subregion.width_independent for subregion in row] for row in self._lookup(name).grid]

    def _lookup(self, name):
        if name not in self._parts:
            raise ValueError(f"{self.layer}: no part '{name}' in the model (parts {', '.join(self._parts)})")
        return self._parts[name]

    def _check(self, axis, value, span):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise ValueError(f"{self.layer}: {axis} {value!r} is not a number")
        value = float(value)
        low, high = span
        if not (math.isfinite(value) and low - RANGE_TOLERANCE_UM <= value <= high + RANGE_TOLERANCE_UM):
            raise ValueError(
                f"{self.layer}: {axis} {value!r} um is outside the fitted range {low!r} to {high!r} um")
        return min(max(value, low), high)

    @staticmethod
    def _index(boundaries, value):
        # a value on an inner boundary belongs to the lower subregion
        return int(np.searchsorted(boundaries[1:-1], value, side="left"))

    def part(self, name, spacing_um, width_um):
        part = self._lookup(name)
        width = self._check("width", width_um, self.width_range_um)
        j = self._index(self.width_boundaries_um, width)
        if part.isolated:
            return part.grid[0][j].value(0.0, width)
        spacing = self._check("spacing", spacing_um, self.spacing_range_um)
        i = self._index(self.spacing_boundaries_um, spacing)
        return part.grid[i][j].value(spacing, width)

    def inner_total(self, spacing_um, width_um):
        return self.part("cg", spacing_um, width_um) + 2.0 * self.part("cc", spacing_um, width_um)

    def edge_total(self, spacing_um, width_um):
        return self.part("cge", spacing_um, width_um) + self.part("cc", spacing_um, width_um)

    def subregion_index(self, axis, value):
        boundaries = self.spacing_boundaries_um if axis == "spacing" else self.width_boundaries_um
        return self._index(boundaries, value)

    def subregion_value(self, name, spacing_index, width_index, spacing_um, width_um):
        # one subregion's own polynomials, also on its bounds, where part() may take the other side
        part = self._lookup(name)
        if part.isolated:
            return part.grid[0][width_index].value(0.0, width_um)
        return part.grid[spacing_index][width_index].value(spacing_um, width_um)
