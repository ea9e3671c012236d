import hashlib
import json
import math
import sys
import threading
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from parload import marking, spice
from parload.char import study
from parload.char.stage import kit_grid
from parload.config import load_cell_config
from parload.driver import table as driver_table
from parload.driver.runs import Arc, simulate_caps
from parload.driver.stage import em_pair, prepare, tables_for
from parload.limits import em, pick, rules, search, slew
from parload.limits.em import SolverCount, ToggleCase

EM_TEMPLATES = (em.TOGGLE_TEMPLATE,)

# picks at three slews, the tables of both edges and the capacitances
DRIVER_PROCESSES = 6


class LimitsStageError(RuntimeError):
    pass


@dataclass
class LimitsResult:
    cells: dict[tuple[str, str], dict] = field(default_factory=dict)
    max_capacitance_f: dict[tuple[str, str], dict[str, float]] = field(default_factory=dict)
    incomplete: dict[tuple[str, str], str] = field(default_factory=dict)
    counts: list[dict] = field(default_factory=list)
    extensions: dict[tuple[str, str], dict] = field(default_factory=dict)
    extensions_changed: bool = False
    extensions_stale: bool = False


def extension_for(plan_, slew_limited_f: float, committed: tuple[float, ...]) -> dict | None:
    """The load point past the kit's index that the NLDM tables need to hold the slew-limited load, or None
    where the kit's index holds it; a committed point that still holds it is kept."""
    kit_last = min(kit_grid(plan_.kit, plan_.kit_cell, group.pin, group.related_pin).loads_f[-1]
                   for group in plan_.groups)
    if slew_limited_f <= kit_last:
        return None
    if committed and max(committed) >= slew_limited_f:
        return {"loads_f": list(committed), "slew_limited_f": slew_limited_f}
    return {"loads_f": [study.extension_load(slew_limited_f)], "slew_limited_f": slew_limited_f}


def stale(extensions: dict[tuple[str, str], dict], recorded: dict[tuple[str, str], float]) -> bool:
    """Whether the grid file records other slew-limited loads than this run found, to the digits it holds."""
    found = {key: f"{entry['slew_limited_f']:.9g}" for key, entry in extensions.items()}
    return found != {key: f"{value:.9g}" for key, value in recorded.items()}


def toggle_case(cell: str, netlist: Path, header: Path, corner, build: Path, settings: dict,
                count: spice.RunCount | None = None) -> tuple[ToggleCase, object]:
    """The pin's EM driver: the tables of both edges of the pair that toggles the most current, at the
    smallest kit slew, and the output capacitance in its two final states."""
    driver = prepare(cell, netlist, header, corner, build, count)
    related, state = em_pair(driver)
    tables = tables_for(driver, related, state, [0], count)
    arcs = [Arc(cell, driver.setting.output, related, state, edge) for edge in ("rise", "fall")]
    outputs_f, _ = simulate_caps(driver.setting, arcs, [(related, dict(state.levels))], count)
    cout = sum(outputs_f[arc.label] for arc in arcs) / 2.0
    case = ToggleCase(cell, corner.name, corner.vdd, related, state, {edge: found[0] for edge, found in tables.items()},
                      cout, settings["toggle_rail_share"], settings["period_repeat"], settings["max_periods"])
    return case, driver.setting


def case_digest(case: ToggleCase) -> str:
    digest = hashlib.sha256()
    for edge in sorted(case.tables):
        table = case.tables[edge]
        for array in (table.time_s, table.volts, table.current_a):
            digest.update(array.tobytes())
        digest.update(f"{edge} {table.ramp_s!r} {table.slew_s!r}".encode())
    digest.update(f"{case.cout_f!r} {case.vdd!r} {case.related_pin} {case.state.label()}".encode())
    return digest.hexdigest()


def em_key(case: ToggleCase, slew_limited_f: float, paths: dict, settings: dict) -> str:
    text = json.dumps({
        "case": case_digest(case), "slew": repr(slew_limited_f),
        "paths": {layer: [(element.name, element.average_a, element.rms_a) for element in path.elements]
                  for layer, path in paths.items()},
        "settings": {key: settings[key] for key in ("rates_mt_s", "load_tolerance", "period_repeat", "max_periods",
                                                    "max_bisections", "toggle_rail_share")},
        "method": [em.START_S, em.FIRST_PERIODS, em.STEPS_PER_EDGE, em.MIN_STEP_S, search.SCAN_HALVINGS,
                   search.TOGGLE_DOUBLINGS, driver_table.SETTLED_SHARE],
        "templates": [hashlib.sha256(path.read_bytes()).hexdigest() for path in EM_TEMPLATES],
        "code": [hashlib.sha256(Path(module.__file__).read_bytes()).hexdigest()
                 for module in (em, search, driver_table)],
    }, sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def em_search(case: ToggleCase, slew_limited_f: float, paths: dict, settings: dict, folder: Path) -> dict:
    """EM-limited loads of every path and toggle limits at every rate, in the solver; runs in a worker process."""
    count = SolverCount()
    runner = search.Runner(lambda load, rate: em.solver_toggle(case, load, rate, folder, count))
    tolerance = settings["load_tolerance"]
    rounds = settings["max_bisections"]
    found = {"paths": [], "toggle": [], "unmodelled": []}
    for rate in settings["rates_mt_s"]:
        # edges closer than the tables' settling are past what the driver model holds, so nothing is run there
        refused = em.unsettled(case, rate)
        if refused:
            found["unmodelled"].append({"rate_mt_s": rate, "settle_s": em.settle_s(case),
                                        "half_period_s": em.half_period_s(rate), "reason": refused})
            continue
        for layer, path in paths.items():
            found["paths"].append(search.path_limit(runner, path, rate, slew_limited_f, tolerance, rounds).as_dict())
        found["toggle"].append(search.toggle_limit(runner, rate, slew_limited_f, tolerance, rounds).as_dict())
    found["runs"] = [toggle.as_dict() for toggle in runner.found.values()]
    found["solver_runs"] = count.runs
    found["solver_core_seconds"] = count.core_seconds
    return found


def cached_em_search(case: ToggleCase, slew_limited_f: float, paths: dict, settings: dict, build: Path) -> dict:
    key = em_key(case, slew_limited_f, paths, settings)
    path = Path(build) / "limits" / case.corner / case.cell / f"em-{key}.json"
    if path.is_file():
        stored = json.loads(path.read_text())
        stored["cached"] = True
        return stored
    found = em_search(case, slew_limited_f, paths, settings, path.parent / f"runs-{key}")
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(json.dumps(found))
    temporary.replace(path)
    found["cached"] = False
    return found


def em_loads_at(found: dict, rate_mt_s: float) -> dict[str, float | None]:
    return {entry["layer"]: entry["load_f"] for entry in found["paths"] if entry["rate_mt_s"] == rate_mt_s}


def kit_max_capacitance(plan_, pin: str) -> float | None:
    """The kit's own value, read for comparison only."""
    value = plan_.kit_cell.pins[pin].max_capacitance
    return None if value is None else value * plan_.kit.capacitance_unit_f


def modelled_rate(stated_mt_s: float, rates_mt_s: list[float], unmodelled: list[dict]) -> float | None:
    """The stated rate of max_capacitance, or the highest rate below it at which the EM driver holds; None
    where it holds at none of them."""
    refused = {entry["rate_mt_s"] for entry in unmodelled}
    held = [rate for rate in rates_mt_s if rate <= stated_mt_s and rate not in refused]
    return max(held) if held else None


def cell_record(cell: str, corner, slew_limit, nldm: dict, case: ToggleCase, found: dict, settings: dict,
                counts: dict, kit_value_f: float | None = None) -> dict:
    stated = settings["max_capacitance_rate_mt_s"]
    unmodelled = found.get("unmodelled", [])
    rate = modelled_rate(stated, settings.get("rates_mt_s", [stated]), unmodelled)
    if rate is None:
        value, binding = None, f"nothing: the EM driver holds at no rate up to {stated:g} MT/s"
    else:
        value, binding = pick.max_capacitance(slew_limit.load_f, em_loads_at(found, rate))
    return {"kit_max_capacitance_f": kit_value_f,
        "cell": cell, "corner": corner.name, "temp_c": corner.temp, "vdd": corner.vdd, "pin": slew_limit.pin,
        "marks": marking.em_marks(corner), "corner_marks": marking.corner_marks(corner),
        "slew": slew_limit.as_dict(), "nldm_check": nldm,
        "em_driver": {"arc": case.label, "ramp_s": case.ramp_s(), "cout_f": case.cout_f},
        "em": found["paths"], "toggle": found["toggle"],
        "max_capacitance_f": value, "binding": binding, "rate_mt_s": rate, "stated_rate_mt_s": stated,
        "unmodelled": unmodelled, "counts": counts,
    }


def unmodelled_text(record: dict) -> str | None:
    """Why the record's max_capacitance does not cover its stated rate, or None where it does."""
    if record["rate_mt_s"] == record["stated_rate_mt_s"]:
        return None
    refused = [entry for entry in record["unmodelled"] if entry["rate_mt_s"] <= record["stated_rate_mt_s"]]
    rates = ", ".join(f"{entry['rate_mt_s']:g}" for entry in refused)
    fastest = max(refused, key=lambda entry: entry["rate_mt_s"])
    held = ("max_capacitance takes no EM limit" if record["rate_mt_s"] is None
            else f"max_capacitance takes the limits at {record['rate_mt_s']:g} MT/s")
    return (f"the EM driver {record['em_driver']['arc']} settles {fastest['settle_s'] * 1e12:.0f} ps after its edge, "
            f"past the {fastest['half_period_s'] * 1e12:.0f} ps between edges at {fastest['rate_mt_s']:g} MT/s, so no "
            f"EM figure is computed at {rates} MT/s and {held}")


def _share(value: float) -> str:
    return f"{100.0 * value:.1f}%"


def _ff(value: float | None) -> str:
    return "-" if value is None else f"{value * 1e15:.2f}"


def report_markdown(record: dict, entries: list[dict]) -> str:
    lines = [f"# Load limits of {record['cell']} pin {record['pin']} at {record['corner']}", ""]
    lines += [mark for mark in record["marks"]] + ([""] if record["marks"] else [])
    slew_limit = record["slew"]
    rate = "no rate" if record["rate_mt_s"] is None else f"{record['rate_mt_s']:g} MT/s"
    lines += [f"max_capacitance: {_ff(record['max_capacitance_f'])} fF, bound by {record['binding']} "
              f"(least of the slew-limited load and the met1, met2 and met3 paths at {rate}). "
              f"The kit's own value, read for comparison only: {_ff(record['kit_max_capacitance_f'])} fF.",
              ""]
    unmodelled = unmodelled_text(record)
    if unmodelled:
        lines += [f"This value is not written into the Liberty: {unmodelled}.", ""]
    lines += ["| edge | slew-limited load (fF) | arc | transition (ps) | rounds |", "|---|---|---|---|---|"]
    for edge, entry in slew_limit["edges"].items():
        lines.append(f"| {edge} | {_ff(entry['load_f'])} | {entry['arc']} | {entry['transition_s'] * 1e12:.1f} | "
                     f"{entry['rounds']} |")
    nldm = record["nldm_check"]
    lines += ["", f"Binding edge {slew_limit['binding_edge']} at input slew {slew_limit['slew_s'] * 1e12:.1f} ps "
                  f"and max_transition {slew_limit['max_transition_s'] * 1e12:.1f} ps. The NLDM tables give "
                  f"{nldm['transition_s'] * 1e12:.1f} ps ({nldm['edge']}, {nldm['group']}) at that load, "
                  f"{nldm['error_pct']:+.2f}% of max_transition.", ""]
    lines += [f"EM driver: {record['em_driver']['arc']}, output capacitance "
              f"{record['em_driver']['cout_f'] * 1e15:.2f} fF. The average limit is applied to the mean magnitude "
              "of the bidirectional current with no recovery credit; li1 has no current entry and lies outside "
              "the check.", "",
              "| rate (MT/s) | path | EM-limited load (fF) | binding element | average share | RMS share |",
              "|---|---|---|---|---|---|"]
    for entry in record.get("unmodelled", []):
        lines.append(f"| {entry['rate_mt_s']:g} | every path | not computed: the EM driver settles "
                     f"{entry['settle_s'] * 1e12:.0f} ps after its edge, past the {entry['half_period_s'] * 1e12:.0f} "
                     f"ps between edges | - | - | - |")
    for entry in record["em"]:
        load = "not EM-limited below the slew limit" if entry["load_f"] is None else _ff(entry["load_f"])
        lines.append(f"| {entry['rate_mt_s']:g} | {entry['layer']} | {load} | {entry['binding']} | "
                     f"{_share(entry['average_share'])} | {_share(entry['rms_share'])} |")
    lines += ["", "| rate (MT/s) | toggle limit (fF) |", "|---|---|"]
    for entry in record.get("unmodelled", []):
        lines.append(f"| {entry['rate_mt_s']:g} | not computed |")
    for entry in record["toggle"]:
        text = _ff(entry["load_f"]) if entry["load_f"] is not None else f"not reached up to {_ff(entry['below_f'])}"
        lines.append(f"| {entry['rate_mt_s']:g} | {text} |")
    lines += ["", "LEF entries read:", "", "| element | entry | limit (mA) | basis | cited |", "|---|---|---|---|---|"]
    for row in entries:
        lines.append(f"| {row['element']} | {row['entry']} | {row['limit_ma']:.4g} | {row['basis']} | "
                     f"{row['cite']} |")
    counts = record["counts"]
    lines += ["", f"Runs: {counts['ngspice_runs']} ngspice runs in {counts['ngspice_processes']} processes "
                  f"({counts['ngspice_core_seconds']:.1f} core-s), {counts['solver_runs']} solver runs "
                  f"({counts['solver_core_seconds']:.1f} core-s).", ""]
    return "\n".join(lines)


def file(result: LimitsResult, key: tuple[str, str], record: dict) -> None:
    """A record whose max_capacitance leaves out its stated rate gives the Liberty writer no value."""
    result.cells[key] = record
    unmodelled = unmodelled_text(record)
    if unmodelled:
        result.incomplete[key] = unmodelled
    else:
        result.max_capacitance_f[key] = {record["pin"]: record["max_capacitance_f"]}


def run(build: Path, sample: bool, char) -> LimitsResult:
    build = Path(build)
    config = load_cell_config()
    settings = rules.load_limits_config()
    paths = rules.read_paths()
    entries = rules.entries_report(paths)
    keys = sorted(char.models, key=lambda key: (list(config.corners).index(key[1]), key[0]))
    corners = sorted({corner for _, corner in keys}, key=list(config.corners).index)
    counts = {(cell, corner): spice.RunCount("limits", corner) for cell, corner in keys}

    # slew searches and EM driver tables, one ngspice thread each; the budget is the count limit
    most = len(keys) * (settings["max_bisections"] + 1 + DRIVER_PROCESSES)
    print(f"limits: budget at most {most} ngspice processes for {len(keys)} cells and corners (slew searches of "
          f"at most {settings['max_bisections'] + 1} rounds, {DRIVER_PROCESSES} driver processes each), then "
          f"{len(settings['rates_mt_s'])} rates on {len(paths)} paths in the solver", flush=True)

    lock = threading.Lock()
    done = []

    def ngspice_part(key):
        cell, corner_name = key
        corner = config.corner(corner_name)
        model = char.models[key]
        found = slew.search(char.plans[key], model, counts[key])
        case, setting = toggle_case(cell, char.netlists[cell], char.headers[corner_name], corner, build, settings,
                                    counts[key])
        with lock:
            done.append(key)
            processes = sum(count.processes for count in counts.values())
            runs = sum(count.runs for count in counts.values())
            print(f"limits {corner_name}: {cell} slew-limited load {found.load_f * 1e15:.2f} fF "
                  f"({found.binding_edge}); {len(done)} of {len(keys)} cells and corners, {processes} of at most "
                  f"{most} processes, {runs} runs", flush=True)
        return found, case

    parts = dict(zip(keys, spice.run_all([lambda key=key: ngspice_part(key) for key in keys])))

    # em searches in the solver, one process each
    jobs = {}
    with ProcessPoolExecutor(max_workers=max(1, min(spice.workers(), len(keys)))) as pool:
        for key in keys:
            found, case = parts[key]
            jobs[key] = pool.submit(cached_em_search, case, found.load_f, paths, settings, build)
        results = {}
        for index, key in enumerate(keys):
            results[key] = jobs[key].result()
            print(f"limits {key[1]}: {key[0]} em search done, {results[key]['solver_runs']} solver runs"
                  f"{' (cached)' if results[key]['cached'] else ''}; {index + 1} of {len(keys)}", flush=True)

    result = LimitsResult()
    committed = study.read_extensions()
    for key in keys:
        wanted = extension_for(char.plans[key], parts[key][0].load_f, committed.get(key, ()))
        if wanted is not None:
            result.extensions[key] = wanted
    result.extensions_changed = ({key: tuple(entry["loads_f"]) for key, entry in result.extensions.items()}
                                 != committed)
    result.extensions_stale = stale(result.extensions, study.recorded_loads())
    folder = build / "limits"
    for key in keys:
        cell, corner_name = key
        corner = config.corner(corner_name)
        found, case = parts[key]
        model = char.models[key]
        try:
            nldm = slew.nldm_check(model, found.pin, found.load_f)
        except slew.LimitError as error:
            nldm = {"error": str(error), "transition_s": math.nan, "edge": "-", "group": "-", "error_pct": math.nan,
                    "max_transition_s": found.max_transition_s}
        counted = counts[key].as_dict()
        record_counts = {"cell": cell, "corner": corner_name, "ngspice_processes": counted["processes"],
                         "ngspice_runs": counted["runs"], "ngspice_core_seconds": counted["core_seconds"],
                         "solver_runs": results[key]["solver_runs"],
                         "solver_core_seconds": results[key]["solver_core_seconds"]}
        record = cell_record(cell, corner, found, nldm, case, results[key], settings, record_counts,
                             kit_max_capacitance(char.plans[key], found.pin))
        file(result, key, record)
        result.counts.append(record_counts)
        (folder / corner_name).mkdir(parents=True, exist_ok=True)
        (folder / corner_name / f"{cell}.json").write_text(json.dumps(record, indent=1, default=str))
        (folder / corner_name / f"{cell}.md").write_text(report_markdown(record, entries))
        print(f"limits {corner_name}: {cell} {found.pin} max_capacitance {_ff(record['max_capacitance_f'])} fF "
              f"bound by {record['binding']}", flush=True)
        if key in result.incomplete:
            print(f"limits {corner_name}: {cell}: {result.incomplete[key]}", flush=True)
        if "error" in nldm:
            print(f"error: limits {corner_name}: {cell}: {nldm['error']}", file=sys.stderr)

    for corner_name in corners:
        total = [entry for entry in result.counts if entry["corner"] == corner_name]
        print(f"limits {corner_name}: {sum(entry['ngspice_runs'] for entry in total)} ngspice runs in "
              f"{sum(entry['ngspice_processes'] for entry in total)} processes, "
              f"{sum(entry['ngspice_core_seconds'] for entry in total):.1f} core-s; "
              f"{sum(entry['solver_runs'] for entry in total)} solver runs, "
              f"{sum(entry['solver_core_seconds'] for entry in total):.1f} core-s", flush=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "summary.json").write_text(json.dumps({"sample": sample, "counts": result.counts,
                                                     "entries": entries}, indent=1, default=str))
    if result.extensions_changed:
        listing = "; ".join(f"{cell} at {corner}: slew-limited load {entry['slew_limited_f'] * 1e15:.2f} fF past "
                            f"the kit's last load, point at {entry['loads_f'][-1] * 1e15:.4g} fF"
                            for (cell, corner), entry in sorted(result.extensions.items()))
        message = (f"{study.EXTENSION_FILE.name} does not hold the load points that the slew-limited loads need "
                   f"({listing or 'it holds points that no load needs'})")
        if sample:
            raise LimitsStageError(f"{message}; run the full build (parload run)")
        print(f"limits: {message}", flush=True)
    return result
