import math
from dataclasses import dataclass

from parload.measure import MeasureError, delay_s, line_current, resistor_currents, slew_s, window_s

# far-end timing within 5% or 2 ps, whichever is larger, and currents within 5%
TIMING_PCT = 5.0
TIMING_FLOOR_S = 2e-12
CURRENT_PCT = 5.0

EDGES = ("rise", "fall")
TIMING_KINDS = ("delay", "slew")
CURRENT_KINDS = ("average", "rms", "peak")
KINDS = TIMING_KINDS + CURRENT_KINDS

INPUT_NODE = "src"
FAR_NODE = "far"
SOURCE = "vsrc"
SENSE = "vsense"


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    deck: str
    mode: str
    kind: str
    item: str
    solver: float
    reference: float

    @property
    def error(self):
        return self.solver - self.reference

    @property
    def error_pct(self):
        return 100.0 * self.error / abs(self.reference)

    @property
    def bound(self):
        if self.kind in TIMING_KINDS:
            return max(TIMING_PCT / 100.0 * abs(self.reference), TIMING_FLOOR_S)
        return CURRENT_PCT / 100.0 * abs(self.reference)

    @property
    def share(self):
        """Error over its bound; a row passes at 1 or less."""
        return abs(self.error) / self.bound

    @property
    def passed(self):
        return self.share <= 1.0


def deck_vdd(deck):
    source = next((element for element in deck.elements if element.kind == "v" and element.name == SOURCE), None)
    if source is None or not source.pwl:
        raise CompareError(f"{deck.path}: no pwl source {SOURCE} drives node {INPUT_NODE}")
    return max(value for _, value in source.pwl)


def figures(waveform, deck):
    """Far-end delay and slew of both edges, and each resistor's and the line's currents over the window."""
    vdd = deck_vdd(deck)
    try:
        start, stop = window_s(waveform, FAR_NODE, vdd)
        found = {}
        for edge in EDGES:
            found[("delay", edge)] = delay_s(waveform, INPUT_NODE, FAR_NODE, edge, vdd)
            found[("slew", edge)] = slew_s(waveform, FAR_NODE, edge, vdd)
        resistors = [element for element in deck.elements if element.kind == "r"]
        currents = resistor_currents(waveform, resistors, start, stop)
        currents[SENSE] = line_current(waveform, SENSE, start, stop)
    except MeasureError as error:
        raise CompareError(f"{deck.path}: {error}") from error
    for name, values in currents.items():
        found[("average", name)] = values.average_a
        found[("rms", name)] = values.rms_a
        found[("peak", name)] = values.peak_a
    for key, value in found.items():
        if not math.isfinite(value) or value <= 0.0:
            raise CompareError(f"{deck.path}: {key[0]} of {key[1]} is {value!r}")
    return found


def compare(deck_name, mode, solver_figures, reference_figures):
    missing = sorted(set(reference_figures) ^ set(solver_figures))
    if missing:
        raise CompareError(f"{deck_name}: figures {missing[:3]} are in one run and not the other")
    return [Row(deck_name, mode, kind, item, solver_figures[(kind, item)], value)
            for (kind, item), value in reference_figures.items()]


def worst(rows, kind, mode):
    chosen = [row for row in rows if row.kind == kind and row.mode == mode]
    if not chosen:
        raise CompareError(f"no {kind} figures in {mode} mode")
    return max(chosen, key=lambda row: row.share)


def table(rows, modes):
    lines = [f"{'figure':<8} {'mode':<9} {'worst error':>12} {'bound':>10}  where"]
    for kind in KINDS:
        for mode in modes:
            row = worst(rows, kind, mode)
            if kind in TIMING_KINDS:
                error = f"{row.error * 1e12:+.3f} ps"
                bound = f"{row.bound * 1e12:.2f} ps"
            else:
                error = f"{row.error_pct:+.3f}%"
                bound = f"{CURRENT_PCT:g}%"
            lines.append(f"{kind:<8} {mode:<9} {error:>12} {bound:>10}  {row.deck} {row.item} "
                         f"({row.error_pct:+.2f}% of {row.reference:.4g})")
    return "\n".join(lines)
