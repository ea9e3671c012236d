import math
from dataclasses import dataclass, field
from typing import Callable

from parload.limits.em import Toggle

# the scan runs from the slew-limited load down by these powers of two, and the toggle limit is looked
# for up to the slew-limited load times 2 to the last of TOGGLE_DOUBLINGS
SCAN_HALVINGS = 4
TOGGLE_DOUBLINGS = 5


class SearchError(RuntimeError):
    pass


@dataclass
class PathLimit:
    """The EM-limited load of one path at one rate, or None where the path meets every limit up to the
    slew-limited load; the shares are those of the load reported (or the largest of the scan)."""
    layer: str
    rate_mt_s: float
    load_f: float | None
    binding: str
    average_share: float
    rms_share: float
    breaking_load_f: float | None = None
    runs: int = 0

    def as_dict(self) -> dict:
        return dict(vars(self))


@dataclass
class ToggleLimit:
    """The load past which the output no longer reaches within the rail share of both rails; None when it
    still does at the largest load looked at (below_f)."""
    rate_mt_s: float
    load_f: float | None
    below_f: float
    failing_load_f: float | None = None

    def as_dict(self) -> dict:
        return dict(vars(self))


@dataclass
class Runner:
    """Toggle runs at (load, rate), each simulated once."""
    simulate: Callable[[float, float], Toggle]
    found: dict[tuple[float, float], Toggle] = field(default_factory=dict)

    def __call__(self, load_f: float, rate_mt_s: float) -> Toggle:
        key = (float(load_f), float(rate_mt_s))
        if key not in self.found:
            self.found[key] = self.simulate(load_f, rate_mt_s)
        return self.found[key]


def scan_loads(slew_limited_f: float) -> list[float]:
    if not (math.isfinite(slew_limited_f) and slew_limited_f > 0):
        raise SearchError(f"slew-limited load {slew_limited_f!r} F is not positive")
    return [slew_limited_f / 2.0 ** power for power in range(SCAN_HALVINGS, -1, -1)]


def bisect(passes: Callable[[float], bool], low_f: float, high_f: float, tolerance: float,
           max_rounds: int, what: str) -> tuple[float, float, int]:
    """Geometric bisection between a passing low and a failing high load until high / low - 1 is at most the
    tolerance; returns the last passing and the first failing load."""
    rounds = 0
    while high_f / low_f - 1.0 > tolerance:
        if rounds >= max_rounds:
            raise SearchError(f"{what}: {low_f:.6g} to {high_f:.6g} F still apart after {max_rounds} bisections")
        middle = math.sqrt(low_f * high_f)
        if passes(middle):
            low_f = middle
        else:
            high_f = middle
        rounds += 1
    return low_f, high_f, rounds


def bracket_below(passes: Callable[[float], bool], high_f: float, max_rounds: int, what: str) -> tuple[float, float]:
    """Halve a failing load until a load passes."""
    for _ in range(max_rounds):
        low = high_f / 2.0
        if passes(low):
            return low, high_f
        high_f = low
    raise SearchError(f"{what}: every load down to {high_f:.6g} F fails")


def path_limit(runner: Runner, path, rate_mt_s: float, slew_limited_f: float, tolerance: float,
               max_rounds: int) -> PathLimit:
    """The least load at which the path breaks a limit, searched up to the slew-limited load; the load reported
    is the last one found to meet every limit."""
    what = f"{path.layer} path at {rate_mt_s:g} MT/s"
    before = len(runner.found)

    def check(load_f):
        toggle = runner(load_f, rate_mt_s)
        return path.check(toggle.average_a, toggle.rms_a)

    loads = scan_loads(slew_limited_f)
    checks = [check(load) for load in loads]
    failing = next((index for index, found in enumerate(checks) if not found.meets), None)
    if failing is None:
        average = max(found.average_share for found in checks)
        rms = max(found.rms_share for found in checks)
        largest = max(checks, key=lambda found: max(found.average_share, found.rms_share))
        return PathLimit(path.layer, rate_mt_s, None, largest.binding, average, rms,
                         runs=len(runner.found) - before)

    if failing == 0:
        low, high = bracket_below(lambda load: check(load).meets, loads[0], max_rounds, what)
    else:
        low, high = loads[failing - 1], loads[failing]
    low, high, _ = bisect(lambda load: check(load).meets, low, high, tolerance, max_rounds, what)
    at_limit = check(low)
    broken = check(high)
    return PathLimit(path.layer, rate_mt_s, low, broken.binding, at_limit.average_share, at_limit.rms_share,
                     breaking_load_f=high, runs=len(runner.found) - before)


def toggle_limit(runner: Runner, rate_mt_s: float, slew_limited_f: float, tolerance: float,
                 max_rounds: int) -> ToggleLimit:
    what = f"toggle limit at {rate_mt_s:g} MT/s"

    def swings(load_f):
        return runner(load_f, rate_mt_s).full_swing

    loads = scan_loads(slew_limited_f) + [slew_limited_f * 2.0 ** power for power in range(1, TOGGLE_DOUBLINGS + 1)]
    failing = None
    for index, load in enumerate(loads):
        if not swings(load):
            failing = index
            break
    if failing is None:
        return ToggleLimit(rate_mt_s, None, loads[-1])
    if failing == 0:
        low, high = bracket_below(swings, loads[0], max_rounds, what)
    else:
        low, high = loads[failing - 1], loads[failing]
    low, high, _ = bisect(swings, low, high, tolerance, max_rounds, what)
    return ToggleLimit(rate_mt_s, low, low, failing_load_f=high)
