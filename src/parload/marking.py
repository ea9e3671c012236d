from parload.config import Corner
from parload.config import LimitsError, is_number, load_limits_config


def _temperature(temp_c: float) -> float:
    if not is_number(temp_c):
        raise LimitsError(f"temperature {temp_c!r} C is not a finite number")
    return float(temp_c)


def _text(value: float) -> str:
    return f"{value:g}"


def extrapolated(temp_c: float) -> bool:
    low, high = load_limits_config()["temperature"]["range_c"]
    return not low <= _temperature(temp_c) <= high


def beyond_tj(temp_c: float) -> bool:
    return _temperature(temp_c) > load_limits_config()["temperature"]["lef_tj_c"]


def corner_marks(corner: Corner) -> list[str]:
    if not extrapolated(corner.temp):
        return []
    low, high = load_limits_config()["temperature"]["range_c"]
    return [f"Corner {corner.name} at {_text(corner.temp)} C lies outside {_text(low)} to {_text(high)} C "
            f"and is extrapolated."]


def em_marks(corner: Corner) -> list[str]:
    marks = corner_marks(corner)
    if beyond_tj(corner.temp):
        tj = load_limits_config()["temperature"]["lef_tj_c"]
        marks.append(f"The EM figures of corner {corner.name} at {_text(corner.temp)} C lie beyond the "
                     f"technology LEF's Tj of {_text(tj)} C, at which its current limits are stated.")
    return marks
