import math
from dataclasses import dataclass

EDGE_LINES = ("line0", "line4")
INNER_LINE = "line2"


@dataclass
class Parts:
    cg: float
    cc: float
    cge: float
    inner_total: float
    edge_total: float


def cap(caps: dict, name: str) -> float:
    if name not in caps:
        raise ValueError(f"no capacitance {name} in the extraction")
    value = caps[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"capacitance {name} = {value!r} fF is not a positive number")
    return float(value)


def line_total(caps: dict, line: str) -> float:
    names = [name for name in caps if line in name.split(":")]
    if not names:
        raise ValueError(f"no capacitance of {line} in the extraction")
    return sum(cap(caps, name) for name in names)


def per_um(short_ff: float, long_ff: float, short_um: float, long_um: float) -> float:
    # the difference removes the end fringe, which both lengths share
    return 1000.0 * (long_ff - short_ff) / (long_um - short_um)


def check_lengths(short_um, long_um):
    if not (math.isfinite(short_um) and math.isfinite(long_um) and 0 < short_um < long_um):
        raise ValueError(f"lengths {short_um} and {long_um} um must satisfy 0 < short < long")


def five_line_parts(short: dict, long: dict, short_um: float, long_um: float) -> Parts:
    check_lengths(short_um, long_um)

    def part(name):
        return per_um(cap(short, name), cap(long, name), short_um, long_um)

    def total(line):
        return per_um(line_total(short, line), line_total(long, line), short_um, long_um)

    return Parts(
        cg=part(f"{INNER_LINE}:substrate"),
        cc=(part("line1:line2") + part("line2:line3")) / 2,
        cge=sum(part(f"{line}:substrate") for line in EDGE_LINES) / 2,
        inner_total=total(INNER_LINE),
        edge_total=sum(total(line) for line in EDGE_LINES) / 2,
    )


def isolated_part(short: dict, long: dict, short_um, long_um) -> float:
    check_lengths(short_um, long_um)
    for caps in (short, long):
        if set(caps) != {"line0:substrate"}:
            raise ValueError(f"an isolated line has only line0:substrate, got {sorted(caps)}")
    return per_um(cap(short, "line0:substrate"), cap(long, "line0:substrate"), short_um, long_um)
