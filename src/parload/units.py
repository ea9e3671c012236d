import math


def _check_derate(derate: float) -> None:
    if not (math.isfinite(derate) and 0.0 < derate <= 1.0):
        raise ValueError(f"slew derate {derate!r} is outside (0, 1]")


def _check_time(name: str, time_s: float) -> None:
    if not (math.isfinite(time_s) and time_s >= 0.0):
        raise ValueError(f"{name} {time_s!r} s is not a finite time of zero or more")


def library_transition(measured_s: float, derate: float) -> float:
    _check_derate(derate)
    _check_time("measured transition", measured_s)
    return measured_s / derate


def measured_transition(library_s: float, derate: float) -> float:
    _check_derate(derate)
    _check_time("library transition", library_s)
    return library_s * derate


def ramp_full_swing(library_s: float, derate: float, lower_pct: float, upper_pct: float) -> float:
    if not (math.isfinite(lower_pct) and math.isfinite(upper_pct) and 0.0 <= lower_pct < upper_pct <= 100.0):
        raise ValueError(f"slew thresholds {lower_pct!r} to {upper_pct!r} % are not 0 <= lower < upper <= 100")
    return measured_transition(library_s, derate) * 100.0 / (upper_pct - lower_pct)
