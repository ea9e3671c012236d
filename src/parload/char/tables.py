import math
from dataclasses import dataclass, field

import numpy as np

# the specification's bound between points, and the sign-off's for a table entry
BOUND_PCT = 5.0
BOUND_S = 2e-12

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY = {"rise": "cell_rise", "fall": "cell_fall"}
TRANSITION = {"rise": "rise_transition", "fall": "fall_transition"}


class CharError(RuntimeError):
    pass


def _axis(name: str, values) -> np.ndarray:
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or len(axis) < 2:
        raise CharError(f"{name} needs at least two points, got {list(np.atleast_1d(axis))}")
    if not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
        raise CharError(f"{name} {list(axis)} is not finite and strictly rising")
    return axis


def _bracket(axis: np.ndarray, value: float, name: str) -> tuple[int, float]:
    if not (math.isfinite(value) and axis[0] <= value <= axis[-1]):
        raise CharError(f"{name} {value!r} lies outside the index {axis[0]:.6g} to {axis[-1]:.6g}")
    index = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear interpolation of a table at (x, y), as a timer reads an NLDM table inside its index."""
    first = _axis("index_1", index_1)
    second = _axis("index_2", index_2)
    table = np.asarray(values, dtype=float)
    if table.shape != (len(first), len(second)):
        raise CharError(f"values have shape {table.shape}, the index calls for {(len(first), len(second))}")
    i, u = _bracket(first, x, "index_1 value")
    j, v = _bracket(second, y, "index_2 value")
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def allowed_s(simulated_s: float) -> float:
    return max(BOUND_PCT / 100.0 * abs(simulated_s), BOUND_S)


def misses(simulated_s: float, estimate_s: float) -> bool:
    """True where an estimate is further from the simulated value than 5% or 2 ps, whichever is larger."""
    for name, value in (("simulated", simulated_s), ("estimated", estimate_s)):
        if not math.isfinite(value):
            raise CharError(f"{name} value {value!r} is not a finite time")
    return abs(estimate_s - simulated_s) > allowed_s(simulated_s)


@dataclass(frozen=True)
class Grid:
    """Input transitions (library units, in s) by output loads (F) of one related pin's tables."""
    slews_s: tuple[float, ...]
    loads_f: tuple[float, ...]

    def __post_init__(self):
        _axis("input transitions", self.slews_s)
        _axis("loads", self.loads_f)

    @property
    def points(self) -> list[tuple[float, float]]:
        return [(slew, load) for slew in self.slews_s for load in self.loads_f]

    @property
    def shape(self) -> tuple[int, int]:
        return len(self.slews_s), len(self.loads_f)


@dataclass
class ArcTables:
    """One Liberty timing group: the four NLDM tables of a related pin, in s, on one grid. `states` names the
    side states simulated for it, and `when` is written where the kit writes the arc per state."""
    pin: str
    related_pin: str
    timing_sense: str
    when: str | None
    grid: Grid
    tables: dict[str, np.ndarray]
    states: tuple[str, ...] = ()
    timing_type: str = "combinational"

    def __post_init__(self):
        missing = [name for name in TABLES if name not in self.tables]
        if missing:
            raise CharError(f"{self.related_pin} to {self.pin}: tables {', '.join(missing)} are missing")
        for name in TABLES:
            table = np.asarray(self.tables[name], dtype=float)
            if table.shape != self.grid.shape or not np.all(np.isfinite(table)):
                raise CharError(f"{self.related_pin} to {self.pin} {name}: shape {table.shape} for a grid of "
                                f"{self.grid.shape}, or a value that is not finite")
            self.tables[name] = table

    @property
    def label(self) -> str:
        if not self.when:
            return f"{self.related_pin}-{self.pin}"
        when = self.when if self.when.startswith("(") and self.when.endswith(")") else f"({self.when})"
        return f"{self.related_pin}-{self.pin}@{when}"


@dataclass
class CellModel:
    """What the char stage found for one cell at one corner, in SI units."""
    cell: str
    library: str
    corner: str
    area_um2: float
    area_source: str
    output: str
    function: str
    inputs: tuple[str, ...]
    capacitance_f: dict[str, tuple[float, float]]
    max_transition_s: dict[str, float]
    arcs: list[ArcTables]
    notes: list[str] = field(default_factory=list)
    max_capacitance_f: dict[str, float] = field(default_factory=dict)
