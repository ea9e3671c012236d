import math
import time
from dataclasses import dataclass
from typing import Protocol

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu

from parload.measure import Waveform

MAX_STEPS = 1_000_000
MAX_NEWTON = 50
MAX_BACKTRACK = 30
MAX_HALVINGS = 30
NEWTON_TOLERANCE_V = 1e-9

# local truncation error allowed per step at any capacitor node
TOLERANCE_V = 1e-4

# a step grows only when its error is this far under the tolerance, because a doubled
# step has about eight times the error
GROW_MARGIN = 16.0

# dc only, so that a node tied to the rest by capacitors alone still has a solution
GMIN_S = 1e-12

# an initial voltage holds its node through this conductance at the operating point only
CLAMP_S = 1e6

# a step that would end this close before a corner is stretched onto it
SLIVER = 0.01

# the backward-euler step after a corner is this share of the step or of the gap to the
# next corner, whichever is less, because its error is first order
RESTART = 0.1

# corners closer than this share of the stop time count as one
CORNER_MERGE = 1e-9


class SolverError(RuntimeError):
    pass


class Nonlinear(Protocol):
    """A current source at one node; an optional corners_s attribute lists times a step must land on."""
    node: str

    def current(self, time_s: float, volts: float) -> tuple[float, float]:
        """Current into the node from ground, and its derivative in volts."""


class CoupledNonlinear(Protocol):
    """Current sources at several nodes whose currents depend on all their voltages, as a buffered cell's
    internal node and output; corners_s as for Nonlinear."""
    nodes: tuple[str, ...]

    def currents(self, time_s: float, volts: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """Currents into the nodes from ground, and their Jacobian in volts (row: current, column: node)."""


@dataclass
class SolverResult:
    waveform: Waveform
    mode: str
    steps: int
    rejected: int
    factorizations: int
    newton_iterations: int
    core_seconds: float


class _Source:
    def __init__(self, element, row=None):
        self.element = element
        self.row = row
        if element.pwl:
            self.times = np.array([point[0] for point in element.pwl])
            self.values = np.array([point[1] for point in element.pwl])
        else:
            self.times = None

    def value(self, time_s):
        if self.times is None:
            return self.element.value
        return float(np.interp(time_s, self.times, self.values))


class Network:
    """The linear part of a deck in modified nodal form, G x' + C x = b(t)."""

    def __init__(self, deck):
        self.deck = deck
        self.nodes = deck.nodes()
        self.index = {node: number for number, node in enumerate(self.nodes)}
        count = len(self.nodes)

        voltage_sources = [element for element in deck.elements if element.kind == "v"]
        self.branch = {element.name: count + number for number, element in enumerate(voltage_sources)}
        self.size = count + len(voltage_sources)
        if count == 0:
            raise SolverError(f"{deck.path}: the deck has no node besides ground")

        g_rows, g_cols, g_values = [], [], []
        c_rows, c_cols, c_values = [], [], []

        def stamp(rows, cols, values, a, b, value):
            for row, col, sign in ((a, a, 1.0), (b, b, 1.0), (a, b, -1.0), (b, a, -1.0)):
                if row is not None and col is not None:
                    rows.append(row)
                    cols.append(col)
                    values.append(sign * value)

        self.sources = []
        for element in deck.elements:
            a, b = (self.index.get(node) for node in element.nodes)
            if element.kind == "r":
                stamp(g_rows, g_cols, g_values, a, b, 1.0 / element.value)
            elif element.kind == "c":
                stamp(c_rows, c_cols, c_values, a, b, element.value)
            elif element.kind == "v":
                row = self.branch[element.name]
                for node, sign in ((a, 1.0), (b, -1.0)):
                    if node is not None:
                        g_rows += [node, row]
                        g_cols += [row, node]
                        g_values += [sign, sign]
                self.sources.append(_Source(element, row))
            elif element.kind == "i":
                self.sources.append(_Source(element))
            else:
                raise SolverError(f"{element.where}: element kind '{element.kind}' is not linear R, C, V or I")

        shape = (self.size, self.size)
        self.g = sparse.csc_matrix((g_values, (g_rows, g_cols)), shape=shape)
        self.c = sparse.csc_matrix((c_values, (c_rows, c_cols)), shape=shape)
        self.capacitor_nodes = np.flatnonzero(self.c.diagonal()[:count] > 0)

    def add_transcapacitance(self, entries: dict) -> None:
        """Entries of C that no capacitor stamps, {(row node, column node): farads}: the current into the row
        node is C dv/dt of the column node. A device's charge at one node need not answer another node's
        voltage as that node's charge answers the first's, so such entries need not be symmetric."""
        rows, cols, values = [], [], []
        for (row, column), value in entries.items():
            if row not in self.index or column not in self.index or not math.isfinite(value):
                raise SolverError(f"{self.deck.path}: transcapacitance {value} from {column} to {row} is not "
                                  f"between nodes of the deck")
            rows.append(self.index[row])
            cols.append(self.index[column])
            values.append(value)
        self.c = (self.c + sparse.csc_matrix((values, (rows, cols)), shape=self.c.shape)).tocsc()
        self.capacitor_nodes = np.flatnonzero(self.c.diagonal()[:len(self.nodes)] > 0)

    def rhs(self, time_s):
        b = np.zeros(self.size)
        for source in self.sources:
            value = source.value(time_s)
            if source.row is not None:
                b[source.row] += value
                continue

            # spice sense: the current flows from n+ through the source to n-
            plus, minus = (self.index.get(node) for node in source.element.nodes)
            if plus is not None:
                b[plus] -= value
            if minus is not None:
                b[minus] += value
        return b

    def corners(self, stop_s):
        found = set()
        for source in self.sources:
            if source.times is not None:
                found.update(float(t) for t in source.times if 0.0 < t < stop_s)
        return sorted(found)


class _Factors:
    """LU factors of G + C/alpha, one per alpha, with the response to a unit current at the driver node, or a
    column of responses for each node of a coupled driver."""

    def __init__(self, network, driver_row, driver_rows=None):
        self.network = network
        self.driver_row = driver_row
        self.driver_rows = driver_rows
        self.cache = {}
        self.count = 0

    def get(self, alpha):
        if alpha not in self.cache:
            matrix = (self.network.g + self.network.c / alpha).tocsc()
            self.cache[alpha] = self._factor(matrix, f"the step of {2 * alpha:.4g} s")
        return self.cache[alpha]

    def dc(self, clamped=()):
        """G with gmin at every node, and a stiff conductance at each clamped row."""
        count = len(self.network.nodes)
        leak = np.r_[np.full(count, GMIN_S), np.zeros(self.network.size - count)]
        leak[list(clamped)] += CLAMP_S
        return self._factor((self.network.g + sparse.diags(leak)).tocsc(), "the dc operating point")

    def _factor(self, matrix, what):
        try:
            lu = splu(matrix)
        except RuntimeError as error:
            raise SolverError(f"{self.network.deck.path}: the network is singular at {what} ({error})") from error
        self.count += 1
        unit = None
        if self.driver_row is not None:
            e = np.zeros(self.network.size)
            e[self.driver_row] = 1.0
            unit = lu.solve(e)
        elif self.driver_rows is not None:
            e = np.zeros((self.network.size, len(self.driver_rows)))
            e[self.driver_rows, range(len(self.driver_rows))] = 1.0
            unit = lu.solve(e)
        return lu, unit


def _merged(corners, within_s):
    """Corners closer than within_s to the one before are dropped; a corner read back from a deck and the same
    time computed elsewhere differ in the last bits, and a step between them breaks the error estimate."""
    kept = []
    for corner in sorted(corners):
        if kept and corner - kept[-1] <= within_s:
            if corner == corners[-1] or corner == max(corners):
                kept[-1] = corner
            continue
        kept.append(corner)
    return kept


def _divided_difference(times, values):
    table = list(values)
    for order in range(1, len(times)):
        table = [(table[k + 1] - table[k]) / (times[k + order] - times[k]) for k in range(len(table) - 1)]
    return table[0]


def simulate(deck, mode="fixed", step_s=None, stop_s=None, max_step_s=None, tolerance_v=TOLERANCE_V,
             max_steps=MAX_STEPS, max_newton=MAX_NEWTON, nonlinear=None, initial_v=None, save=None):
    """Transient of a deck; initial_v holds chosen nodes at a voltage for the operating point only."""
    started = time.process_time()
    if mode not in ("fixed", "adaptive"):
        raise SolverError(f"mode '{mode}' is neither fixed nor adaptive")
    network = Network(deck)
    coupling = getattr(nonlinear, "transcapacitance_f", None) if nonlinear is not None else None
    if coupling:
        network.add_transcapacitance(coupling)
    tran = deck.tran
    if tran is None and (step_s is None or stop_s is None):
        raise SolverError(f"{deck.path}: no .tran card and no step and stop given")
    step_s = float(step_s if step_s is not None else tran.step_s)
    stop_s = float(stop_s if stop_s is not None else tran.stop_s)
    start_s = tran.start_s if tran is not None and stop_s == tran.stop_s else 0.0
    if max_step_s is None:
        max_step_s = tran.max_step_s if tran is not None and tran.max_step_s else (stop_s - start_s) / 50.0
    if not (step_s > 0 and stop_s > 0 and max_step_s > 0 and tolerance_v > 0):
        raise SolverError(f"{deck.path}: step {step_s}, stop {stop_s}, max step {max_step_s} and tolerance "
                          f"{tolerance_v} must be positive")
    step_s = min(step_s, max_step_s)

    driver_row = None
    driver_rows = None
    coupled = nonlinear is not None and hasattr(nonlinear, "nodes")
    if coupled:
        missing = [node for node in nonlinear.nodes if node not in network.index]
        if missing or len(set(nonlinear.nodes)) != len(nonlinear.nodes):
            raise SolverError(f"{deck.path}: the coupled source's nodes {', '.join(nonlinear.nodes)} are not "
                              f"distinct nodes of the deck")
        driver_rows = [network.index[node] for node in nonlinear.nodes]
    elif nonlinear is not None:
        if nonlinear.node not in network.index:
            raise SolverError(f"{deck.path}: the nonlinear source's node '{nonlinear.node}' is not in the deck")
        driver_row = network.index[nonlinear.node]
    factors = _Factors(network, driver_row, driver_rows)
    newton_total = 0

    def settle_coupled(lu_unit, rhs, time_s, guess):
        # bordering as for one node: the factored network gives the nodes' open-circuit voltages and their
        # responses to a unit current at each, and newton on the small system settles the currents
        nonlocal newton_total
        lu, unit = lu_unit
        open_circuit = lu.solve(rhs)
        impedance = unit[driver_rows, :]
        base = open_circuit[driver_rows]
        names = ", ".join(nonlinear.nodes)

        def residual_at(volts):
            currents, jacobian = nonlinear.currents(time_s, volts)
            return volts - base - impedance @ currents, np.asarray(currents, float), np.asarray(jacobian, float)

        volts = np.array(guess, dtype=float)
        residual, currents, jacobian = residual_at(volts)
        for _ in range(max_newton):
            newton_total += 1
            derivative = np.eye(len(volts)) - impedance @ jacobian
            if not (np.all(np.isfinite(residual)) and np.all(np.isfinite(derivative))):
                raise SolverError(f"{deck.path}: newton at nodes {names} broke down at {time_s:.6g} s")
            try:
                change = np.linalg.solve(derivative, residual)
            except np.linalg.LinAlgError:
                raise SolverError(f"{deck.path}: newton at nodes {names} met a singular Jacobian at "
                                  f"{time_s:.6g} s") from None
            size = float(np.max(np.abs(residual)))
            fraction = 1.0
            for _ in range(MAX_BACKTRACK):
                trial = volts - fraction * change
                trial_residual, trial_currents, trial_jacobian = residual_at(trial)
                small = float(np.max(np.abs(fraction * change))) <= NEWTON_TOLERANCE_V
                if np.all(np.isfinite(trial_residual)) and (float(np.max(np.abs(trial_residual))) <= size or small):
                    break
                fraction /= 2.0
            else:
                raise SolverError(f"{deck.path}: newton at nodes {names} found no step that lowers the residual "
                                  f"at {time_s:.6g} s")
            volts, residual, currents, jacobian = trial, trial_residual, trial_currents, trial_jacobian
            if float(np.max(np.abs(fraction * change))) <= NEWTON_TOLERANCE_V:
                return open_circuit + unit @ currents
        raise SolverError(f"{deck.path}: newton at nodes {names} did not settle in {max_newton} iterations at "
                          f"{time_s:.6g} s")

    def settle(lu_unit, rhs, time_s, guess):
        # bordering: the factored network gives the driver node's open-circuit voltage and its
        # response to a unit current, and a scalar newton settles the current
        nonlocal newton_total
        lu, unit = lu_unit
        open_circuit = lu.solve(rhs)
        if nonlinear is None:
            return open_circuit
        k = driver_row

        def residual_at(volts):
            current, slope = nonlinear.current(time_s, volts)
            return volts - open_circuit[k] - unit[k] * current, current, slope

        volts = guess
        residual, current, slope = residual_at(volts)
        for _ in range(max_newton):
            newton_total += 1
            derivative = 1.0 - unit[k] * slope
            if not (math.isfinite(residual) and math.isfinite(derivative)) or derivative == 0.0:
                raise SolverError(f"{deck.path}: newton at node {nonlinear.node} broke down at {time_s:.6g} s")
            change = residual / derivative

            # the step is halved until the residual no longer grows, so that a kink in a
            # tabulated current cannot make the iteration cycle
            fraction = 1.0
            for _ in range(MAX_BACKTRACK):
                trial = volts - fraction * change
                trial_residual, trial_current, trial_slope = residual_at(trial)
                small = abs(fraction * change) <= NEWTON_TOLERANCE_V
                if math.isfinite(trial_residual) and (abs(trial_residual) <= abs(residual) or small):
                    break
                fraction /= 2.0
            else:
                raise SolverError(f"{deck.path}: newton at node {nonlinear.node} found no step that lowers "
                                  f"the residual at {time_s:.6g} s")
            volts, residual, current, slope = trial, trial_residual, trial_current, trial_slope
            if abs(fraction * change) <= NEWTON_TOLERANCE_V:
                return open_circuit + unit * current
        raise SolverError(f"{deck.path}: newton at node {nonlinear.node} did not settle in {max_newton} "
                          f"iterations at {time_s:.6g} s")

    # operating point
    b = network.rhs(0.0)
    initial_v = initial_v or {}
    for node, volts in initial_v.items():
        if node not in network.index:
            raise SolverError(f"{deck.path}: initial voltage on '{node}', which is not in the deck")
        b[network.index[node]] += CLAMP_S * volts
    if coupled:
        settle = settle_coupled
        start = getattr(nonlinear, "start_v", None)
        guess = start() if start is not None else [0.0] * len(nonlinear.nodes)
        x = settle(factors.dc(network.index[node] for node in initial_v), b, 0.0,
                   [initial_v.get(node, value) for node, value in zip(nonlinear.nodes, guess)])
    else:
        x = settle(factors.dc(network.index[node] for node in initial_v), b, 0.0, 0.0)

    saved = save if save is not None else network.nodes
    missing = [node for node in saved if node not in network.index and node != "0"]
    if missing:
        raise SolverError(f"{deck.path}: no node {', '.join(missing)} to save")
    rows = [network.index.get(node) for node in saved]
    sources = list(network.branch.items())

    times = [0.0]
    samples = [x.copy()]
    corners = network.corners(stop_s)
    if nonlinear is not None:
        corners = sorted(set(corners) | {float(t) for t in getattr(nonlinear, "corners_s", ()) if 0.0 < t < stop_s})
    corners = _merged(corners + [stop_s], CORNER_MERGE * stop_s)
    corner = 0
    t = 0.0
    f = np.zeros(network.size)
    history = [(t, x[network.capacitor_nodes])]
    backward = True
    h = RESTART * min(step_s, corners[0])
    steps = rejected = halvings = 0

    while t < stop_s:
        if steps + rejected >= max_steps:
            raise SolverError(f"{deck.path}: the step limit of {max_steps} was reached at {t:.6g} s of {stop_s:.6g} s")
        target = corners[corner]
        span = h
        landing = False
        if t + h >= target - SLIVER * h:
            span = target - t
            landing = True

            # rounding in t must not cost a factorization of its own
            if abs(span - h) <= 1e-6 * h:
                span = h

        alpha = span if backward else span / 2.0
        lu_unit = factors.get(alpha)
        c_x = network.c @ x
        rhs = network.rhs(t + span) + c_x / alpha
        if not backward:
            rhs += f
        guess = x[driver_rows] if coupled else x[driver_row] if driver_row is not None else 0.0
        x_new = settle(lu_unit, rhs, t + span, guess)

        # local truncation error of the trapezoidal step
        if mode == "adaptive" and not backward and len(history) >= 3:
            points = history[-3:] + [(t + span, x_new[network.capacitor_nodes])]
            third = _divided_difference([p[0] for p in points], [p[1] for p in points])
            error = float(np.max(np.abs(third))) * span ** 3 / 2.0 if third.size else 0.0
            if error > tolerance_v:
                rejected += 1
                halvings += 1
                if halvings > MAX_HALVINGS:
                    raise SolverError(f"{deck.path}: the step was halved {MAX_HALVINGS} times at {t:.6g} s")
                h = span / 2.0
                continue
            halvings = 0
            if error * GROW_MARGIN < tolerance_v:
                h = min(2.0 * h, max_step_s)

        if backward:
            f = network.c @ (x_new - x) / alpha
        else:
            f = (network.c @ x_new - c_x) / alpha - f
        t = target if landing else t + span
        x = x_new
        steps += 1
        times.append(t)
        samples.append(x.copy())
        history = (history + [(t, x[network.capacitor_nodes])])[-3:]
        backward = False

        if landing:
            corner += 1
            if corner < len(corners):
                history = [(t, x[network.capacitor_nodes])]
                backward = True
                h = RESTART * min(step_s, corners[corner] - t)
        elif mode == "fixed":
            # back to the given step by doubling, so that the fast edge after a corner is sampled
            h = min(2.0 * h, step_s)

    time_array = np.array(times)
    stacked = np.array(samples)
    keep = time_array >= start_s
    voltages = {node: (stacked[keep, row] if row is not None else np.zeros(int(keep.sum())))
                for node, row in zip(saved, rows)}
    currents = {name: stacked[keep, row] for name, row in sources}
    return SolverResult(
        waveform=Waveform(time_array[keep], voltages, currents),
        mode=mode,
        steps=steps,
        rejected=rejected,
        factorizations=factors.count,
        newton_iterations=newton_total,
        core_seconds=time.process_time() - started,
    )
