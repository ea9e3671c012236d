from parload.limits.rules import PATH_LAYERS, LimitsError, is_number


def _load(value, what: str) -> float:
    if not is_number(value) or value <= 0:
        raise LimitsError(f"{what} {value!r} F is not a finite, positive load")
    return float(value)


def max_capacitance(slew_limited_f: float, em_limited_f: dict[str, float | None]) -> tuple[float, str]:
    slew = _load(slew_limited_f, "slew-limited load")
    if not isinstance(em_limited_f, dict) or set(em_limited_f) != set(PATH_LAYERS):
        given = ", ".join(map(str, em_limited_f)) if isinstance(em_limited_f, dict) else repr(em_limited_f)
        raise LimitsError(f"EM-limited loads are given for {given or 'no path'}, "
                          f"not for every path of {', '.join(PATH_LAYERS)}")

    candidates = [(slew, "slew")]
    for layer in PATH_LAYERS:
        if em_limited_f[layer] is None:
            continue
        candidates.append((_load(em_limited_f[layer], f"EM-limited load of path {layer}"), f"em {layer}"))

    # the slew-limited load comes first, so that it binds on a tie
    return min(candidates, key=lambda candidate: candidate[0])
