import json
import math
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import lmfit
import numpy as np
from numpy.polynomial import Polynomial
from numpy.polynomial import polynomial as power

from parload.wire.model import FIVE_LINE_PARTS, FORMAT, FORMAT_VERSION, ISOLATED_PART, WireModel

FORM = "C(L, S, W) = L * (Cw0(S) + Fs(W) * (Cw1(S) - Cw0(S)))"


@dataclass(frozen=True)
class FitSettings:
    cw_max_order: int
    fs_max_order: int
    width_independent_spread: float
    holdout_bound_pct: float
    splits: tuple

    def __post_init__(self):
        if self.cw_max_order < 1 or self.fs_max_order < 1:
            raise ValueError("fit settings: maximum polynomial orders must be at least 1")
        if not 0.0 < self.width_independent_spread < 1.0:
            raise ValueError(f"fit settings: width_independent_spread {self.width_independent_spread!r} "
                             "is not a fraction")
        if not (math.isfinite(self.holdout_bound_pct) and self.holdout_bound_pct > 0.0):
            raise ValueError(f"fit settings: holdout_bound_pct {self.holdout_bound_pct!r} is not positive")
        if not self.splits:
            raise ValueError("fit settings: no splits")
        for split in self.splits:
            if len(split) != 2 or min(split) < 1:
                raise ValueError(f"fit settings: split {split!r} is not a pair of part counts")

    @classmethod
    def from_toml(cls, path):
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        if "fit" not in table:
            raise ValueError(f"{path}: no [fit] table")
        fit = table["fit"]
        names = ("cw_max_order", "fs_max_order", "width_independent_spread", "holdout_bound_pct", "splits")
        missing = [name for name in names if name not in fit]
        if missing:
            raise ValueError(f"{path}: [fit] lacks {', '.join(missing)}")
        return cls(
            cw_max_order=int(fit["cw_max_order"]),
            fs_max_order=int(fit["fs_max_order"]),
            width_independent_spread=float(fit["width_independent_spread"]),
            holdout_bound_pct=float(fit["holdout_bound_pct"]),
            splits=tuple((int(a), int(b)) for a, b in fit["splits"]),
        )


def boundary_indices(points, parts):
    if parts < 1:
        raise ValueError(f"cannot split {points} grid points into {parts} parts")
    return [round(k * (points - 1) / parts) for k in range(parts + 1)]


def _axis(values, name):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"{name} must be a list of at least two values")
    if not np.all(np.isfinite(axis)) or np.any(axis <= 0.0) or np.any(np.diff(axis) <= 0.0):
        raise ValueError(f"{name} must be positive, finite and rising")
    return axis


def _tables(spacings_um, widths_um, parts):
    spacings = _axis(spacings_um, "spacings_um")
    widths = _axis(widths_um, "widths_um")
    tables = {}
    for name in FIVE_LINE_PARTS + (ISOLATED_PART,):
        if name not in parts:
            if name == ISOLATED_PART:
                continue
            raise ValueError(f"fit table lacks part '{name}'")
        table = np.asarray(parts[name], dtype=float)
        shape = (widths.size,) if name == ISOLATED_PART else (spacings.size, widths.size)
        if table.shape != shape:
            raise ValueError(f"fit table of {name} has shape {table.shape}, expected {shape}")
        if not np.all(np.isfinite(table)) or np.any(table == 0.0):
            raise ValueError(f"fit table of {name} holds a missing, non-finite or zero value")
        tables[name] = table
    unknown = sorted(set(parts) - set(FIVE_LINE_PARTS) - {ISOLATED_PART})
    if unknown:
        raise ValueError(f"fit table has unknown part {', '.join(unknown)}")
    return spacings, widths, tables


def fit_width_function(x, f, order):
    """Least-squares Fs(x) = sum a_k x^k with a0 = 0 and sum a_k = 1."""
    if order < 1:
        raise ValueError(f"width function order {order} is below 1")
    if order == 1:
        return np.array([0.0, 1.0])

    parameters = lmfit.Parameters()
    parameters.add("a0", value=0.0, vary=False)
    free = [f"a{k}" for k in range(1, order)]
    for k, name in enumerate(free, start=1):
        parameters.add(name, value=1.0 if k == 1 else 0.0)
    parameters.add(f"a{order}", expr="1 - " + " - ".join(free))

    def residual(values):
        coefficients = [values[f"a{k}"].value for k in range(order + 1)]
        return power.polyval(x, coefficients) - f

    result = lmfit.minimize(residual, parameters, method="leastsq")
    if not result.success:
        raise RuntimeError(f"width function fit did not converge: {result.message}")
    return np.array([result.params[f"a{k}"].value for k in range(order + 1)])


def _polynomial_entry(polynomial):
    return {
        "order": int(polynomial.degree()),
        "basis": "numpy.polynomial.Polynomial, power series in the window variable",
        "domain": [float(v) for v in polynomial.domain],
        "window": [float(v) for v in polynomial.window],
        "coefficients": [float(v) for v in polynomial.coef],
    }


def _fs_entry(coefficients):
    return {
        "order": len(coefficients) - 1,
        "variable": "x = (W - W0) / (W1 - W0)",
        "coefficients": [float(v) for v in coefficients],
    }


def _spread(low, high):
    return np.abs(high - low) / np.abs(low)


class _Block:
    """One part on one subregion, with the data the fit and its leave-one-out refits need."""

    def __init__(self, label, spacings, widths, values, position, origin, settings):
        self.label = label
        self.spacings = spacings
        self.widths = widths
        self.values = values
        self.position = position
        self.origin = origin
        self.isolated = spacings is None
        self.x = (widths - widths[0]) / (widths[-1] - widths[0])

        if not self.isolated and spacings.size - 2 < 1:
            raise ValueError(f"{label}: {spacings.size} spacing points, at least 3 are needed")
        if widths.size - 2 < 1:
            raise ValueError(f"{label}: {widths.size} width points, at least 3 are needed")
        self.cw_order = None if self.isolated else min(settings.cw_max_order, spacings.size - 2)
        self.fs_order = min(settings.fs_max_order, widths.size - 2)

        self.cw0, self.cw1 = self._ends()
        low = self.cw0(self._spacing_points())
        high = self.cw1(self._spacing_points())
        self.spread_max = float(np.max(_spread(low, high)))
        self.width_independent = bool(np.all(_spread(low, high) < settings.width_independent_spread))
        self.fs = None if self.width_independent else self._width_function(low, high)
        self.entry = self._entry()

    def _spacing_points(self):
        return np.zeros(1) if self.isolated else self.spacings

    def _ends(self):
        if self.isolated:
            return Polynomial([self.values[0]]), Polynomial([self.values[-1]])
        return (Polynomial.fit(self.spacings, self.values[:, 0], self.cw_order),
                Polynomial.fit(self.spacings, self.values[:, -1], self.cw_order))

    def _width_function(self, low, high, keep=None):
        values = self.values.reshape(-1, self.widths.size)
        f = (values - low[:, None]) / (high - low)[:, None]
        x = np.broadcast_to(self.x, f.shape)
        if keep is not None:
            f, x = f[keep], x[keep]
        if not np.all(np.isfinite(f)):
            raise ValueError(f"{self.label}: width function data is not finite")
        return fit_width_function(x.ravel(), f.ravel(), self.fs_order)

    def _entry(self):
        entry = {"width_index": self.position[1]}
        if not self.isolated:
            entry["spacing_index"] = self.position[0]
            entry["spacing_um"] = [float(self.spacings[0]), float(self.spacings[-1])]
        entry["width_um"] = [float(self.widths[0]), float(self.widths[-1])]
        entry["grid_points"] = {"width": int(self.widths.size)}
        if not self.isolated:
            entry["grid_points"]["spacing"] = int(self.spacings.size)
        entry["width_independent"] = self.width_independent
        entry["spread_max_fraction"] = self.spread_max
        if self.isolated:
            entry["cw0"] = {"value": float(self.cw0.coef[0])}
            entry["cw1"] = None if self.width_independent else {"value": float(self.cw1.coef[0])}
        else:
            entry["cw0"] = _polynomial_entry(self.cw0)
            entry["cw1"] = None if self.width_independent else _polynomial_entry(self.cw1)
        entry["fs"] = None if self.width_independent else _fs_entry(self.fs)
        return entry

    def leave_one_out(self):
        """Map each local point to the prediction of this subregion refitted without it.

        Cw0 and Cw1 see only the end columns, so a point inside the width range
        changes Fs alone, and an end point changes only its own end curve, whose
        value there is the prediction whatever Fs becomes.
        """
        if self.isolated:
            return self._leave_one_out_isolated()

        n_s, n_w = self.values.shape
        low_all, high_all = self.cw0(self.spacings), self.cw1(self.spacings)
        predictions = {}
        for i in range(n_s):
            s = self.spacings[i]
            low, high = float(self.cw0(s)), float(self.cw1(s))
            for j in range(n_w):
                if j == 0 or (j == n_w - 1 and not self.width_independent):
                    column = self.values[:, j]
                    keep = np.arange(n_s) != i
                    order = min(self.cw_order, keep.sum() - 1)
                    predictions[(i, j)] = float(Polynomial.fit(self.spacings[keep], column[keep], order)(s))
                elif self.width_independent:
                    predictions[(i, j)] = low
                else:
                    keep = np.ones((n_s, n_w), dtype=bool)
                    keep[i, j] = False
                    fs = self._width_function(low_all, high_all, keep)
                    predictions[(i, j)] = low + power.polyval(self.x[j], fs) * (high - low)
        return predictions

    def in_sample(self, i, j):
        if self.isolated:
            low, high = self.values[0], self.values[-1]
        else:
            low, high = float(self.cw0(self.spacings[i])), float(self.cw1(self.spacings[i]))
        if self.width_independent:
            return float(low)
        return float(low + power.polyval(self.x[j], self.fs) * (high - low))

    def _leave_one_out_isolated(self):
        n_w = self.widths.size
        low, high = self.values[0], self.values[-1]
        predictions = {}
        for j in range(n_w):
            if self.width_independent:
                # without its W0 point the flat model has only the W1 level, which lies within the spread
                predictions[(0, j)] = float(high if j == 0 else low)
            elif j in (0, n_w - 1):
                predictions[(0, j)] = self._free_end(j)
            else:
                keep = np.arange(n_w) != j
                fs = self._width_function(np.array([low]), np.array([high]), keep[None, :])
                predictions[(0, j)] = float(low + power.polyval(self.x[j], fs) * (high - low))
        return predictions

    def _free_end(self, missing):
        # with one end value gone the model is a polynomial of the same order
        # through the other end, fitted to the points left
        held = self.widths.size - 1 - missing
        inside = (np.arange(self.widths.size) != missing) & (np.arange(self.widths.size) != held)
        x = self.x[inside]
        y = self.values[inside] - self.values[held]
        order = min(self.fs_order, int(inside.sum()))
        design = np.stack([(x - self.x[held]) * x ** k for k in range(order)], axis=1)
        solution, *_ = np.linalg.lstsq(design, y, rcond=None)
        at = self.x[missing]
        return float(self.values[held] + (at - self.x[held]) * power.polyval(at, solution))


def _label(layer, name, position, split, spacings, widths):
    i, j = position
    if name == ISOLATED_PART:
        return (f"{layer} {name} subregion W{j + 1}/{split[1]} "
                f"(width {widths[0]!r} to {widths[-1]!r} um)")
    return (f"{layer} {name} subregion S{i + 1}/{split[0]} W{j + 1}/{split[1]} "
            f"(spacing {spacings[0]!r} to {spacings[-1]!r} um, width {widths[0]!r} to {widths[-1]!r} um)")


def _fit_blocks(layer, spacings, widths, tables, split, settings):
    spacing_cuts = boundary_indices(spacings.size, split[0])
    width_cuts = boundary_indices(widths.size, split[1])
    blocks = {}
    for name, table in tables.items():
        rows = []
        isolated = name == ISOLATED_PART
        spacing_spans = [None] if isolated else list(zip(spacing_cuts, spacing_cuts[1:]))
        for i, span in enumerate(spacing_spans):
            for j, (w0, w1) in enumerate(zip(width_cuts, width_cuts[1:])):
                sub_widths = widths[w0:w1 + 1]
                if isolated:
                    sub_spacings, values, origin = None, table[w0:w1 + 1], (0, w0)
                else:
                    s0, s1 = span
                    sub_spacings, values, origin = spacings[s0:s1 + 1], table[s0:s1 + 1, w0:w1 + 1], (s0, w0)
                label = _label(layer, name, (i, j), split, sub_spacings, sub_widths)
                rows.append(_Block(label, sub_spacings, sub_widths, values, (i, j), origin, settings))
        blocks[name] = rows
    return blocks, spacing_cuts, width_cuts


def _percent(model, truth):
    return 100.0 * (model - truth) / truth


def _split_score(blocks, tables, split):
    predictions = {}
    for name, rows in blocks.items():
        by_point = {}
        for block in rows:
            last_spacing = 0 if block.isolated else block.spacings.size - 1
            last_width = block.widths.size - 1
            for (i, j), value in block.leave_one_out().items():
                # left out, a corner of the subregion (an end of the isolated line's width
                # range) is predicted by extrapolation, which no query of the model does,
                # so it is scored by the full fit's own error there
                if j in (0, last_width) and (block.isolated or i in (0, last_spacing)):
                    value = block.in_sample(i, j)
                point = (block.origin[0] + i, block.origin[1] + j)
                by_point.setdefault(point, {})[block.position] = value
        predictions[name] = by_point

    worst = {}
    location = {}

    def record(quantity, error, point, subregion):
        if quantity not in worst or abs(error) > abs(worst[quantity]):
            worst[quantity] = error
            location[quantity] = {"point_index": list(point), "subregion": list(subregion)}

    for point, by_subregion in predictions["cg"].items():
        inner_truth = tables["cg"][point] + 2.0 * tables["cc"][point]
        edge_truth = tables["cge"][point] + tables["cc"][point]
        for subregion, cg in by_subregion.items():
            cc = predictions["cc"][point][subregion]
            cge = predictions["cge"][point][subregion]
            record("inner_total", _percent(cg + 2.0 * cc, inner_truth), point, subregion)
            record("edge_total", _percent(cge + cc, edge_truth), point, subregion)
    if ISOLATED_PART in predictions:
        for point, by_subregion in predictions[ISOLATED_PART].items():
            for subregion, value in by_subregion.items():
                record(ISOLATED_PART, _percent(value, tables[ISOLATED_PART][point[1]]), point, subregion)

    quantities = {quantity: float(error) for quantity, error in worst.items()}
    return {
        "split": list(split),
        "worst_pct": max(abs(error) for error in quantities.values()),
        "worst_by_quantity_pct": quantities,
        "worst_location": location,
    }


def cross_validate(layer, spacings_um, widths_um, parts, settings):
    """Leave-one-out score of every configured split on the fit grid alone."""
    spacings, widths, tables = _tables(spacings_um, widths_um, parts)
    scores = []
    for split in settings.splits:
        blocks, _, _ = _fit_blocks(layer, spacings, widths, tables, split, settings)
        score = _split_score(blocks, tables, split)
        score["meets_bound"] = score["worst_pct"] <= settings.holdout_bound_pct
        scores.append(score)
    return scores


def split_size(split):
    spacing_parts, width_parts = split
    return (spacing_parts * width_parts, spacing_parts, width_parts)


def choose_split(scores, bound_pct):
    """Smallest split whose score meets the bound, else the one with the least score.

    Splits are ranked by their number of subregions, then by spacing parts, so the
    order of the configured list never decides.
    """
    if not scores:
        raise ValueError("no split scores to choose from")
    for score in scores:
        if not math.isfinite(score["worst_pct"]):
            raise ValueError(f"split {score['split']} has a non-finite score")
    ranked = sorted(scores, key=lambda score: split_size(tuple(score["split"])))
    for score in ranked:
        if score["worst_pct"] <= bound_pct:
            return tuple(score["split"]), True
    least = min(ranked, key=lambda score: score["worst_pct"])
    return tuple(least["split"]), False


def fit_split(layer, spacings_um, widths_um, parts, settings, split):
    """Fit every part on one given split; returns the document without selection, keys or run."""
    spacings, widths, tables = _tables(spacings_um, widths_um, parts)
    blocks, spacing_cuts, width_cuts = _fit_blocks(layer, spacings, widths, tables, tuple(split), settings)
    return {
        "format": FORMAT,
        "format_version": FORMAT_VERSION,
        "layer": layer,
        "form": FORM,
        "units": {"spacing": "um", "width": "um", "length": "um", "capacitance_per_length": "aF/um"},
        "ranges": {
            "spacing_um": [float(spacings[0]), float(spacings[-1])],
            "width_um": [float(widths[0]), float(widths[-1])],
        },
        "settings": {key: (list(map(list, value)) if key == "splits" else value)
                     for key, value in asdict(settings).items()},
        "split": {
            "spacing_parts": int(split[0]),
            "width_parts": int(split[1]),
            "spacing_boundaries_um": [float(spacings[k]) for k in spacing_cuts],
            "width_boundaries_um": [float(widths[k]) for k in width_cuts],
            "spacing_boundary_indices": spacing_cuts,
            "width_boundary_indices": width_cuts,
            "point_on_inner_boundary": "evaluated in the lower subregion",
        },
        "parts": {
            name: {
                "axes": ["width_um"] if name == ISOLATED_PART else ["spacing_um", "width_um"],
                "subregions": [block.entry for block in rows],
            }
            for name, rows in blocks.items()
        },
        "fit_points": {
            "spacing_um": [float(v) for v in spacings],
            "width_um": [float(v) for v in widths],
        },
    }


def fit_layer(layer, spacings_um, widths_um, parts, settings):
    """Choose the split by leave-one-out on the fit grid and fit it."""
    scores = cross_validate(layer, spacings_um, widths_um, parts, settings)
    split, met = choose_split(scores, settings.holdout_bound_pct)
    for score in scores:
        score["chosen"] = tuple(score["split"]) == split
    document = fit_split(layer, spacings_um, widths_um, parts, settings, split)
    document["split"]["met_bound"] = met
    document["split"]["selection"] = ("smallest split (fewest subregions, then fewest spacing parts) whose "
                                      "leave-one-out worst meets holdout_bound_pct, else the least worst")
    document["cross_validation"] = {
        "method": ("leave-one-out on the fit grid, each point predicted by every subregion that holds it;"
                   " a corner of a subregion, which left out only extrapolation reaches, is scored"
                   " by the full fit's error there"),
        "measure": "worst absolute percent error of inner_total (cg + 2 cc), edge_total (cge + cc) and ciso",
        "reference": "sum of the left-out point's own parts",
        "bound_pct": settings.holdout_bound_pct,
        "scores": scores,
    }
    return document


def _key_table(keys, rows, columns, name):
    if hasattr(keys, "tolist"):
        keys = keys.tolist()
    if not isinstance(keys, (list, tuple)) or len(keys) != rows:
        raise ValueError(f"{name} must have {rows} rows")
    table = []
    for row in keys:
        if not isinstance(row, (list, tuple)) or len(row) != columns:
            raise ValueError(f"{name} must have {columns} columns in every row")
        table.append([_key(entry, name) for entry in row])
    return table


def _key(entry, name):
    if isinstance(entry, str) and entry:
        return entry
    if isinstance(entry, (list, tuple)) and entry and all(isinstance(k, str) and k for k in entry):
        return list(entry)
    raise ValueError(f"{name} holds an empty or non-text key {entry!r}")


def write_model(path, document, deck_keys, run, isolated_deck_keys=None):
    """Add the fit points' deck keys and the run record, then write and reload the model file."""
    if "cross_validation" not in document or "met_bound" not in document["split"]:
        raise ValueError("model document has no split selection; build it with fit_layer")
    if not isinstance(run, dict) or not run:
        raise ValueError("run record must be a non-empty mapping")
    points = document["fit_points"]
    rows, columns = len(points["spacing_um"]), len(points["width_um"])
    complete = dict(document)
    complete["fit_points"] = dict(points)
    complete["fit_points"]["deck_keys"] = _key_table(deck_keys, rows, columns, "deck_keys")
    complete["fit_points"]["deck_keys_layout"] = "rows follow spacing_um, columns follow width_um"
    if ISOLATED_PART in document["parts"]:
        if isolated_deck_keys is None:
            raise ValueError("model has ciso but no isolated_deck_keys")
        complete["fit_points"]["isolated_deck_keys"] = _key_table([isolated_deck_keys], 1, columns,
                                                                  "isolated_deck_keys")[0]
    elif isolated_deck_keys is not None:
        raise ValueError("isolated_deck_keys given for a model without ciso")
    complete["run"] = run

    path = Path(path)
    text = json.dumps(complete, indent=1, allow_nan=False) + "\n"
    WireModel(json.loads(text), source=path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return WireModel.load(path)
