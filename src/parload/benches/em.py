import json
import math
import sys
from pathlib import Path

from parload import spice
from parload.benches.wire import environment, print_counts, signoff_corner
from parload.limits import em, rules
from parload.limits.build import toggle_case

FIGURES = ("rms_a", "peak_a", "average_a")


class EmBenchError(RuntimeError):
    pass


def limits_record(build: Path, cell: str, corner: str) -> dict:
    path = Path(build) / "limits" / corner / f"{cell}.json"
    if not path.is_file():
        raise EmBenchError(f"{path} is missing; the limits stage (parload run) writes it")
    record = json.loads(path.read_text())
    for key in ("max_capacitance_f", "rate_mt_s", "slew", "em"):
        if key not in record:
            raise EmBenchError(f"{path} has no {key}")
    return record


def bench_load(record: dict) -> float:
    """The smaller of the slew-limited load and the EM-limited loads of every path at the rate of
    max_capacitance, which is max_capacitance itself."""
    loads = [record["slew"]["load_f"]] + [entry["load_f"] for entry in record["em"]
                                         if entry["rate_mt_s"] == record["rate_mt_s"] and entry["load_f"] is not None]
    load = min(loads)
    if not (math.isfinite(load) and load > 0):
        raise EmBenchError(f"the bench load {load!r} F is not positive")
    return load


def compare(case, setting, load_f: float, rate_mt_s: float, folder: Path, count: spice.RunCount) -> dict:
    solver = em.solver_toggle(case, load_f, rate_mt_s, folder / "solver")
    periods = max(solver.periods, em.FIRST_PERIODS)
    while True:
        reference = em.reference_toggle(case, setting, load_f, rate_mt_s, periods, folder / f"ngspice_{periods}", count)
        if reference["repeats"]:
            break
        if 2 * periods > case.max_periods:
            raise EmBenchError(f"ngspice of {case.cell} does not repeat a period within {case.repeat:.1%} in "
                               f"{periods} periods")
        periods *= 2
    errors = {name: 100.0 * (getattr(solver, name) - reference[name]) / abs(reference[name]) for name in FIGURES}
    return {"load_f": load_f, "rate_mt_s": rate_mt_s, "arc": case.label, "periods": periods,
            "solver": solver.as_dict(), "reference": reference, "error_pct": errors}


def bench(cell: str, build: Path) -> int:
    """The sign-off bench em of one cell at the corner that the sign-off names."""
    try:
        env = environment()
        corner = signoff_corner(env)
        record = limits_record(build, cell, corner.name)
        if record["rate_mt_s"] is None:
            raise EmBenchError(f"{cell} at {corner.name}: the EM driver holds at no stated rate, so there is no rate "
                               "to toggle at")
        settings = rules.load_limits_config()
        count = spice.RunCount("em", corner.name)
        case, setting = toggle_case(cell, Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_HEADER"]), corner, build,
                                    settings, count)
        folder = Path(env["SIGNOFF_DIR"]) / "em"
        result = compare(case, setting, bench_load(record), record["rate_mt_s"], folder, count)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "result.json").write_text(json.dumps(result, indent=1, default=str))
        print(f"load_ff = {result['load_f'] * 1e15:.4f}")
        print(f"rate_mt_s = {result['rate_mt_s']:g}")
        print(f"periods = {result['periods']}")
        for name in FIGURES:
            print(f"{name.removesuffix('_a')}_pct = {result['error_pct'][name]:.4f}")
        print(f"worst_pct = {max(abs(result['error_pct'][name]) for name in ('rms_a', 'peak_a')):.4f}")
        print_counts(count)
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
