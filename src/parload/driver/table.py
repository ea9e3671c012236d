import math
from dataclasses import dataclass, field

import numpy as np

EDGES = ("rise", "fall")

# a current within this share of the table's peak of its settled value has settled
SETTLED_SHARE = 0.005


class TableError(ValueError):
    pass


@dataclass
class DriverTable:
    """Current from the cell into its output node against time from the input ramp's start and output voltage."""
    arc: str
    output_edge: str
    vdd: float
    slew_s: float
    ramp_s: float
    time_s: np.ndarray
    volts: np.ndarray
    current_a: np.ndarray

    def __post_init__(self):
        self.time_s = np.asarray(self.time_s, dtype=float)
        self.volts = np.asarray(self.volts, dtype=float)
        self.current_a = np.asarray(self.current_a, dtype=float)
        if self.output_edge not in EDGES:
            raise TableError(f"{self.arc}: edge {self.output_edge!r} is neither rise nor fall")
        if self.time_s.ndim != 1 or len(self.time_s) < 2 or not np.all(np.diff(self.time_s) > 0):
            raise TableError(f"{self.arc}: table times must be two or more and strictly rising")
        if self.volts.ndim != 1 or len(self.volts) < 2 or not np.all(np.diff(self.volts) > 0):
            raise TableError(f"{self.arc}: table voltages must be two or more and strictly rising")
        if self.current_a.shape != (len(self.time_s), len(self.volts)):
            raise TableError(f"{self.arc}: currents have shape {self.current_a.shape}, "
                             f"not {len(self.time_s)} times by {len(self.volts)} voltages")
        if not np.all(np.isfinite(self.current_a)):
            raise TableError(f"{self.arc}: a current is not finite")

    def current(self, time_s: float, volts: float) -> tuple[float, float]:
        """Bilinear in time and voltage; the first and last rows hold outside the time span, and the
        outermost voltage intervals extend their slope."""
        times = self.time_s
        if time_s <= times[0]:
            row, share = 0, 0.0
        elif time_s >= times[-1]:
            row, share = len(times) - 2, 1.0
        else:
            row = int(np.searchsorted(times, time_s, side="right")) - 1
            share = (time_s - times[row]) / (times[row + 1] - times[row])
        column = int(np.clip(np.searchsorted(self.volts, volts, side="right") - 1, 0, len(self.volts) - 2))
        low, high = self.volts[column], self.volts[column + 1]
        before = self.current_a[row, column:column + 2]
        after = self.current_a[row + 1, column:column + 2]
        pair = (1.0 - share) * before + share * after
        slope = (pair[1] - pair[0]) / (high - low)
        return float(pair[0] + slope * (volts - low)), float(slope)

    def settled(self, volts: float) -> float:
        return self.current(self.time_s[-1], volts)[0]

    def settled_level(self) -> float:
        """The voltage at which the settled current is zero: where a first-stage table leaves the internal node."""
        return self.level_at(self.time_s[-1], "after")

    def level_at(self, time_s: float, side: str) -> float:
        """The voltage at which the current is zero at a time: the level the node rests at before the edge
        ("before") or after it ("after"); the outermost crossing toward that rail is taken."""
        currents = np.array([self.current(time_s, v)[0] for v in self.volts])
        upper = (self.output_edge == "rise") == (side == "after")
        return zero_crossing(self.volts, currents, upper, self.arc)

    def settle_s(self, share: float = SETTLED_SHARE) -> float:
        """Time after which no held voltage's current moves by more than the share of the table's peak."""
        peak = float(np.max(np.abs(self.current_a)))
        moving = np.nonzero(np.any(np.abs(self.current_a - self.current_a[-1]) > share * peak, axis=1))[0]
        return float(self.time_s[moving[-1] + 1]) if len(moving) else float(self.time_s[0])


def table_difference(reference: DriverTable, other: DriverTable) -> float:
    """Largest difference of the other table's current from the reference's at every time of the reference and
    every held voltage, as a share of the reference's peak; past its last time the other table holds its last
    row, as the solver reads it."""
    if reference.output_edge != other.output_edge or not np.array_equal(reference.volts, other.volts):
        raise TableError(f"{other.arc}: not the edge and held voltages of {reference.arc}")
    if not math.isclose(reference.ramp_s, other.ramp_s, rel_tol=1e-9):
        raise TableError(f"{other.arc}: ramp {other.ramp_s:.6g} s, not the {reference.ramp_s:.6g} s of {reference.arc}")
    peak = float(np.max(np.abs(reference.current_a)))
    if peak == 0.0:
        raise TableError(f"{reference.arc}: every current is zero")
    worst = 0.0
    for row, time_s in enumerate(reference.time_s):
        for column, volts in enumerate(reference.volts):
            worst = max(worst, abs(other.current(time_s, volts)[0] - reference.current_a[row, column]))
    return worst / peak


def zero_crossing(volts: np.ndarray, currents: np.ndarray, upper: bool, what: str) -> float:
    crossings = np.nonzero(np.diff(np.sign(currents)) != 0)[0]
    if len(crossings) == 0:
        raise TableError(f"{what}: the current does not cross zero between {volts[0]:.4g} V and {volts[-1]:.4g} V")
    index = int(crossings[-1] if upper else crossings[0])
    low, high = currents[index], currents[index + 1]
    return float(volts[index] + (0.0 - low) / (high - low) * (volts[index + 1] - volts[index]))


@dataclass
class DriverSource:
    """A driver at one node: each table takes over at its own start time, which is the start of its input ramp,
    and no earlier than the table before it has settled (settle_s)."""
    node: str
    tables: list[tuple[float, DriverTable]]
    corners_s: list[float] = field(default_factory=list)

    def __post_init__(self):
        if not self.tables:
            raise TableError(f"driver at {self.node} has no table")
        starts = [start for start, _ in self.tables]
        if starts != sorted(starts) or len(set(starts)) != len(starts):
            raise TableError(f"driver at {self.node}: table starts {starts} are not strictly rising")
        for (start, table), (following, _) in zip(self.tables, self.tables[1:]):
            # a table's time dependence is that of the cell's internal nodes, because its output is held; once
            # every held voltage's current has settled the internal nodes have too, and the next table may take
            # over from the output wherever it is, settled or not
            if following < start + table.settle_s():
                raise TableError(f"driver at {self.node}: the table starting at {following:.4g} s takes over before "
                                 f"{table.arc} settles at {start + table.settle_s():.4g} s")
        self.corners_s = sorted({float(start) for start in starts}
                                | {float(start + table.ramp_s) for start, table in self.tables})

    def current(self, time_s: float, volts: float) -> tuple[float, float]:
        start, table = self.tables[0]
        for candidate_start, candidate in self.tables:
            if time_s >= candidate_start:
                start, table = candidate_start, candidate
        return table.current(time_s - start, volts)


@dataclass
class OutputStage:
    """DC current from a buffered cell's output stage into its output, against the internal node's voltage
    (rows) and the output's (columns)."""
    label: str
    vdd: float
    gate_volts: np.ndarray
    out_volts: np.ndarray
    current_a: np.ndarray

    def __post_init__(self):
        self.gate_volts = np.asarray(self.gate_volts, dtype=float)
        self.out_volts = np.asarray(self.out_volts, dtype=float)
        self.current_a = np.asarray(self.current_a, dtype=float)
        for name, values in (("gate", self.gate_volts), ("output", self.out_volts)):
            if values.ndim != 1 or len(values) < 2 or not np.all(np.diff(values) > 0):
                raise TableError(f"{self.label}: {name} voltages must be two or more and strictly rising")
        if self.current_a.shape != (len(self.gate_volts), len(self.out_volts)):
            raise TableError(f"{self.label}: currents have shape {self.current_a.shape}, not "
                             f"{len(self.gate_volts)} gate by {len(self.out_volts)} output voltages")
        if not np.all(np.isfinite(self.current_a)):
            raise TableError(f"{self.label}: a current is not finite")

    def current(self, gate_v: float, out_v: float) -> tuple[float, float, float]:
        """Bilinear; the outermost intervals extend their slopes. Returns the current and its derivatives in the
        gate and the output voltage."""
        row = int(np.clip(np.searchsorted(self.gate_volts, gate_v, side="right") - 1, 0, len(self.gate_volts) - 2))
        column = int(np.clip(np.searchsorted(self.out_volts, out_v, side="right") - 1, 0, len(self.out_volts) - 2))
        g_low, g_high = self.gate_volts[row], self.gate_volts[row + 1]
        o_low, o_high = self.out_volts[column], self.out_volts[column + 1]
        u = (gate_v - g_low) / (g_high - g_low)
        w = (out_v - o_low) / (o_high - o_low)
        corner = self.current_a[row:row + 2, column:column + 2]
        low = corner[0, 0] + w * (corner[0, 1] - corner[0, 0])
        high = corner[1, 0] + w * (corner[1, 1] - corner[1, 0])
        by_out_low = (corner[0, 1] - corner[0, 0]) / (o_high - o_low)
        by_out_high = (corner[1, 1] - corner[1, 0]) / (o_high - o_low)
        current = low + u * (high - low)
        by_gate = (high - low) / (g_high - g_low)
        return float(current), float(by_gate), float(by_out_low + u * (by_out_high - by_out_low))

    def inverting(self) -> bool:
        """A low internal node pulls the output up; an error when the stage follows neither sense."""
        half = 0.5 * self.vdd
        low = self.current(0.0, half)[0]
        high = self.current(self.vdd, half)[0]
        if low > 0 > high:
            return True
        if high > 0 > low:
            return False
        raise TableError(f"{self.label}: at half supply the output current is {low:.4g} A with the internal node "
                         f"low and {high:.4g} A with it high, which is no stage")


@dataclass(frozen=True)
class StageCaps:
    """Linear capacitances of a two-stage driver: internal node to ground, internal node to output (Miller, as
    the internal node sees the output move) and output to ground; and the coupling as the output sees the
    internal node move, which is larger in a MOS output stage."""
    internal_f: float
    miller_f: float
    output_f: float
    reverse_miller_f: float | None = None


@dataclass
class TwoStageSource:
    """A buffered cell: the first stage's tables drive the internal node, whose voltage sets the output stage's
    current into the output. Solved as two nonlinear nodes."""
    nodes: tuple[str, str]
    first: DriverSource
    stage: OutputStage
    corners_s: list[float] = field(default_factory=list)
    # the part of the capacitance from the internal node into the output that a capacitor cannot hold, beside
    # the Miller capacitor of the deck: {(output, internal): farads}
    transcapacitance_f: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.nodes) != 2 or self.nodes[0] == self.nodes[1]:
            raise TableError(f"a two-stage driver needs two distinct nodes, not {self.nodes}")
        self.corners_s = list(self.first.corners_s)

    def start_v(self) -> list[float]:
        """The resting voltages of both nodes before the first table's edge, the operating point's first guess:
        without it newton can follow a table's outermost slope to a root far outside the rails."""
        start, table = self.first.tables[0]
        internal = table.level_at(table.time_s[0], "before")
        out = self.stage.out_volts
        currents = np.array([self.stage.current(internal, v)[0] for v in out])
        # a current that falls as the output rises has its zero where the output rests
        return [internal, zero_crossing(out, currents, currents[-1] > currents[0], self.stage.label)]

    def currents(self, time_s: float, volts) -> tuple[np.ndarray, np.ndarray]:
        internal, output = float(volts[0]), float(volts[1])
        first, first_slope = self.first.current(time_s, internal)
        second, by_gate, by_output = self.stage.current(internal, output)
        return np.array([first, second]), np.array([[first_slope, 0.0], [by_gate, by_output]])


@dataclass(frozen=True)
class Thevenin:
    """A ramp from one rail to the other behind a series resistance, fitted to a driver table."""
    resistance_ohm: float
    from_v: float
    to_v: float
    delay_s: float
    ramp_s: float

    def voltage(self, time_s: float) -> float:
        if time_s <= self.delay_s:
            return self.from_v
        if time_s >= self.delay_s + self.ramp_s:
            return self.to_v
        return self.from_v + (self.to_v - self.from_v) * (time_s - self.delay_s) / self.ramp_s

    def pwl(self, start_s: float) -> list[tuple[float, float]]:
        if start_s + self.delay_s <= 0.0:
            raise TableError(f"the ramp would begin at {start_s + self.delay_s:.4g} s, before the deck's start; "
                             f"start it at least {-self.delay_s:.4g} s later")
        return [(0.0, self.from_v), (start_s + self.delay_s, self.from_v),
                (start_s + self.delay_s + self.ramp_s, self.to_v)]


def fit_thevenin(table: DriverTable) -> Thevenin:
    """A ramp behind a resistance. The resistance is the effective one of the settled table from the rail the
    output leaves to half supply, (1 / ln 2) times the integral of dV / I, so that it charges a lumped load to
    half its swing in the time the settled cell takes. The ramp follows the cell's pull at the rail the output
    leaves, where the other network carries no current: the source's share of its swing is that current over
    its settled value, and the ramp runs between the times at which the share crosses 20% and 80%."""
    vdd = table.vdd
    half = 0.5 * vdd
    rising = table.output_edge == "rise"
    from_v, to_v = (0.0, vdd) if rising else (vdd, 0.0)
    volts = np.linspace(from_v, half, 65)
    settled = np.array([table.settled(v) for v in volts])
    if not np.all(np.isfinite(settled)) or np.any(settled == 0.0) or np.any((settled > 0) != rising):
        raise TableError(f"{table.arc}: the settled current from {from_v:g} V to half supply does not pull the "
                         f"output the way of its edge everywhere")
    resistance = float(np.trapezoid(1.0 / np.abs(settled), np.abs(volts - from_v))) / math.log(2.0)
    final = table.settled(from_v)
    if final == 0.0 or (final > 0) != rising:
        raise TableError(f"{table.arc}: the settled current at {from_v:g} V ({final:.4g} A) does not pull "
                         f"the output off that rail")
    share = np.array([table.current(time, from_v)[0] / final for time in table.time_s])

    def first_time(level):
        above = np.nonzero(share >= level)[0]
        if len(above) == 0:
            raise TableError(f"{table.arc}: the fitted source never reaches {level:.0%} of its swing")
        index = int(above[0])
        if index == 0:
            return float(table.time_s[0])
        low, high = share[index - 1], share[index]
        return float(table.time_s[index - 1] + (level - low) / (high - low)
                     * (table.time_s[index] - table.time_s[index - 1]))

    low_time, high_time = first_time(0.2), first_time(0.8)
    ramp = (high_time - low_time) / 0.6
    if ramp <= 0:
        raise TableError(f"{table.arc}: the fitted ramp is not positive")
    return Thevenin(resistance, from_v, to_v, low_time - 0.2 * ramp, ramp)
