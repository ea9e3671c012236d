import math
import re
from dataclasses import dataclass
from pathlib import Path

from parload import rcline
from parload.spice import RunCount, run_ngspice

PROJECT_ROOT = Path(__file__).resolve().parents[3]
TEMPLATE = PROJECT_ROOT / "decks" / "wire" / "playback.sp"

CELL = "sky130_fd_sc_hdll__xor2_1"
CELL_PINS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")
EDGES = ("rise", "fall")

# input ramp, 0 to 100% of vdd, after a quiet start
RAMP_PS = 100.0
START_PS = 100.0

# the default reltol of 1e-3 moves line delays by up to 2.6 ps
RELTOL = 1e-4

# each run takes a fixed count of steps over its window, so a slow corner that needs a
# longer window gets a coarser step; 400 steps over 20 ns keep the line delays within
# 0.7 ps of a 10 ps step, and the cell alone needs the finer step for its fast edges
NOLOAD_WINDOW_PS = 4000.0
NOLOAD_STEPS = 1000
LINE_WINDOW_PS = 20000.0
LINE_STEPS = 400

# a run ends with every far end past half its swing, or it runs again twice as long
DONE_FRACTION = 0.5
MAX_WINDOW_DOUBLINGS = 3

MIN_SEGMENTS = 8
MAX_SEGMENTS = 256
SEGMENT_CHANGE_PCT = 0.5

MEASUREMENTS_START = "Measurements for Transient Analysis"
MEASUREMENTS_END = "Total analysis time"
MEASUREMENT = re.compile(r"^(\w+)\s*=\s*(\S+)(\s+targ=\s*\S+\s+trig=\s*\S+)?\s*$")
FAILED_MEASURE = re.compile(r"^\s*(Error: measure\s+(\w+)\s|\.meas\S*\s+\w+\s+(\w+)\s.*failed!\s*$)", re.IGNORECASE)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)")
HEADER_VDD = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class PlaybackError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    label: str
    width_um: float | None = None
    af_per_um: float | None = None
    segments: int = 0


def playback_error_pct(d_model: float, d_extracted: float, d_noload: float) -> float:
    for name, value in (("model", d_model), ("extracted", d_extracted), ("no-load", d_noload)):
        if not math.isfinite(value):
            raise ValueError(f"{name} delay {value!r} is not a finite number")
    share = d_extracted - d_noload
    if share <= 0:
        raise ValueError(
            f"wire share {share:.6g} (extracted {d_extracted:.6g} less no-load {d_noload:.6g}) is not positive")
    return abs(d_model - d_extracted) / share * 100.0


def parse_measurements(log: str) -> tuple[dict[str, float], set[str]]:
    values = {}
    failed = set()
    section = None
    for number, line in enumerate(log.splitlines(), start=1):
        failure = FAILED_MEASURE.match(line)
        if failure:
            failed.add((failure.group(2) or failure.group(3)).lower())
            continue
        if re.search(r"error|aborted|timestep too small", line, re.IGNORECASE):
            raise PlaybackError(f"ngspice log line {number}: {line.strip()}")

        if MEASUREMENTS_START in line:
            if section is not None:
                raise PlaybackError(f"ngspice log line {number}: a second measurement section")
            section = True
            continue
        if section is not True:
            continue
        if line.startswith(MEASUREMENTS_END):
            section = False
            continue
        if not line.strip():
            continue

        match = MEASUREMENT.match(line.strip())
        if not match:
            raise PlaybackError(f"ngspice log line {number}: unparsed measurement {line.strip()!r}")
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlaybackError(f"ngspice log line {number}: {name} has no number ({match.group(2)!r})") from None
        if not math.isfinite(value):
            raise PlaybackError(f"ngspice log line {number}: {name} = {value}")
        if name in values:
            raise PlaybackError(f"ngspice log line {number}: {name} is measured twice")
        values[name] = value

    if section is None:
        raise PlaybackError("ngspice log has no transient measurement section")
    if section is True:
        raise PlaybackError("ngspice log ends inside the measurement section")
    return values, failed


def require(values: dict[str, float], failed: set[str], names: list[str]) -> dict[str, float]:
    lost = [name for name in names if name in failed]
    if lost:
        raise PlaybackError(f"ngspice measurements failed: {', '.join(lost)}")
    missing = [name for name in names if name not in values]
    if missing:
        raise PlaybackError(f"ngspice measurements missing: {', '.join(missing)}")
    return {name: values[name] for name in names}


def elapsed_seconds(log: str) -> float:
    for line in log.splitlines():
        match = ELAPSED.match(line.strip())
        if match:
            return float(match.group(1))
    raise PlaybackError("ngspice log has no elapsed time line")


def check_cell(netlist: Path) -> None:
    text = Path(netlist).read_text()
    match = re.search(rf"^\s*\.subckt\s+{CELL}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise PlaybackError(f"{netlist}: no .subckt {CELL}")
    pins = tuple(match.group(1).split())
    if tuple(pin.upper() for pin in pins) != CELL_PINS:
        raise PlaybackError(f"{netlist}: {CELL} pins are {' '.join(pins)}, expected {' '.join(CELL_PINS)}")


def check_header(header: Path, vdd: float) -> None:
    text = Path(header).read_text()
    for match in HEADER_VDD.finditer(text):
        if not math.isclose(float(match.group(1)), vdd, rel_tol=1e-9):
            raise PlaybackError(f"{header}: .param vdd={match.group(1)} disagrees with vdd {vdd}")


def stage_text(index: int, stage: Stage, rsq_ohm: float, length_um: float) -> tuple[str, dict[str, str]]:
    lines = [f"* stage {index}: {stage.label}"]
    far = {}
    for edge, source in (("rise", "arise"), ("fall", "afall")):
        node = f"{edge[0]}{index}"
        lines.append(f"x{node} {source} 0 0 0 vpwr vpwr {node}_0 {CELL}")
        far[edge] = f"{node}_{stage.segments}"
        if stage.segments == 0:
            continue

        wire = rcline.Line(stage.label, length_um, stage.width_um, None, "two_sides", rsq_ohm, stage.af_per_um,
                           stage.segments)
        lines += rcline.pi_sections(f"{node}_", f"{node}_0", f"{node}_{stage.segments}", stage.segments,
                                    wire.segment_ohm, wire.segment_f)
    return "\n".join(lines), far


def write_deck(path: Path, stages: list[Stage], netlist: Path, header: Path, vdd: float,
               rsq_ohm: float, length_um: float, window_ps: float, step_ps: float) -> None:
    stop = START_PS + RAMP_PS + window_ps
    half = f"{vdd / 2:.9g}"

    blocks = []
    measures = []
    for index, stage in enumerate(stages):
        text, far = stage_text(index, stage, rsq_ohm, length_um)
        blocks.append(text)
        measures += [
            f".meas tran rise{index} trig v(arise) val={half} rise=1 targ v({far['rise']}) val={half} rise=1",
            f".meas tran fall{index} trig v(afall) val={half} fall=1 targ v({far['fall']}) val={half} fall=1",
            f".meas tran endrise{index} find v({far['rise']}) at={stop:.6g}p",
            f".meas tran endfall{index} find v({far['fall']}) at={stop:.6g}p",
        ]

    deck = TEMPLATE.read_text().format(
        header=Path(header).absolute(),
        netlist=Path(netlist).absolute(),
        vdd=f"{vdd:.9g}",
        start_ps=f"{START_PS:.6g}",
        end_ps=f"{START_PS + RAMP_PS:.6g}",
        stages="\n\n".join(blocks),
        reltol=f"{RELTOL:g}",
        step_ps=f"{step_ps:.6g}",
        stop_ps=f"{stop:.6g}",
        measures="\n".join(measures),
    )
    path.write_text(deck)


def finished(ends: dict[str, float], count: int, vdd: float) -> bool:
    return all(ends[f"endrise{k}"] >= DONE_FRACTION * vdd and ends[f"endfall{k}"] <= (1 - DONE_FRACTION) * vdd
               for k in range(count))


def segment_change_pct(coarse: dict[str, float], fine: dict[str, float]) -> dict[str, float]:
    return {edge: abs(fine[edge] - coarse[edge]) / coarse[edge] * 100.0 for edge in EDGES}


def segments_converged(change: dict[str, float]) -> bool:
    return max(change.values()) < SEGMENT_CHANGE_PCT


def summarize(points: list[dict], noload: dict[str, float], delays: list[dict]) -> tuple[list[dict], dict]:
    results = []
    worst = None
    for index, point in enumerate(points):
        extracted = delays[2 * index]
        model = delays[2 * index + 1]
        errors = {edge: playback_error_pct(model[edge], extracted[edge], noload[edge]) for edge in EDGES}
        results.append(dict(point, extracted_ps=extracted, model_ps=model,
                            wire_ps={edge: extracted[edge] - noload[edge] for edge in EDGES},
                            error_pct=errors))
        for edge in EDGES:
            if worst is None or errors[edge] > worst["error_pct"]:
                worst = {"point": index, "edge": edge, "error_pct": errors[edge]}
    return results, worst


def simulate(stages: list[Stage], netlist: Path, header: Path, vdd: float, rsq_ohm: float, length_um: float,
             run_dir: Path, name: str, window_ps: float, steps: int,
             run_count: RunCount) -> tuple[list[dict], list[dict]]:
    count = len(stages)
    runs = []
    for doubling in range(MAX_WINDOW_DOUBLINGS + 1):
        deck = run_dir / f"{name}_{doubling}.sp"
        write_deck(deck, stages, netlist, header, vdd, rsq_ohm, length_um, window_ps, window_ps / steps)
        # a measurement that fails in a short window is read from the log, and the window doubles
        run = run_ngspice(deck, f"{CELL} playback {name}, {window_ps:g} ps window", handled=FAILED_MEASURE)
        run_count.add(processes=1, transients=1, runs=len(EDGES) * count, core_seconds=run.core_seconds)
        values, failed = parse_measurements(run.log)
        runs.append({"deck": deck.name, "window_ps": window_ps, "seconds": elapsed_seconds(run.log),
                     "core_seconds": run.core_seconds})

        ends = require(values, failed, [f"end{edge}{k}" for k in range(count) for edge in EDGES])
        if finished(ends, count, vdd):
            delays = require(values, failed, [f"{edge}{k}" for k in range(count) for edge in EDGES])
            return [{edge: delays[f"{edge}{k}"] * 1e12 for edge in EDGES} for k in range(count)], runs
        window_ps *= 2

    raise PlaybackError(f"{name}: far ends not past {DONE_FRACTION:.0%} of the swing after {window_ps / 2:.6g} ps")


def check_inputs(netlist, header, vdd, points, rsq_ohm, length_um, segments) -> None:
    for name, value in (("vdd", vdd), ("rsq_ohm", rsq_ohm), ("length_um", length_um)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    if not points:
        raise ValueError("no playback points")
    for index, point in enumerate(points):
        for key in ("width_um", "spacing_um", "extracted_af_per_um", "model_af_per_um"):
            value = point.get(key)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"point {index}: {key} must be a positive number, got {value!r}")
    if segments is not None and not (isinstance(segments, int) and MIN_SEGMENTS <= segments <= MAX_SEGMENTS):
        raise ValueError(f"segments must be an integer from {MIN_SEGMENTS} to {MAX_SEGMENTS}, got {segments!r}")
    check_cell(netlist)
    check_header(header, vdd)


def noload_delays(netlist: Path, header: Path, vdd: float, run_dir: Path,
                  run_count: RunCount | None = None) -> tuple[dict, list[dict]]:
    """Delay of the cell with no line, which every layer's playback at one corner shares."""
    check_cell(netlist)
    check_header(header, vdd)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    run_count = run_count or RunCount("playback", Path(header).stem)
    # a stage with no line reads neither the sheet resistance nor the length
    (noload,), runs = simulate([Stage("no load")], netlist, header, vdd, 1.0, 1.0, run_dir, "noload",
                               NOLOAD_WINDOW_PS, NOLOAD_STEPS, run_count)
    return noload, runs


def playback(netlist: Path, header: Path, vdd: float, points: list[dict], rsq_ohm: float,
             length_um: float, run_dir: Path, segments: int | None = None, noload: dict | None = None,
             corner: str | None = None) -> dict:
    check_inputs(netlist, header, vdd, points, rsq_ohm, length_um, segments)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    run_count = RunCount("playback", corner or Path(header).stem)
    arguments = (netlist, header, vdd, rsq_ohm, length_um, run_dir)

    if noload is None:
        noload, runs = noload_delays(netlist, header, vdd, run_dir, run_count)
    else:
        if set(noload) != set(EDGES) or not all(isinstance(noload[edge], (int, float)) and math.isfinite(noload[edge])
                                                and noload[edge] > 0 for edge in EDGES):
            raise ValueError(f"no-load delays {noload!r} need a positive value for each of {', '.join(EDGES)}")
        runs = []

    # the segment check runs on the line with the largest own rc, where a coarse line errs most
    check = max(range(len(points)), key=lambda i: points[i]["extracted_af_per_um"] / points[i]["width_um"])
    count = segments or MIN_SEGMENTS
    while True:
        stages = []
        for index, point in enumerate(points):
            for kind in ("extracted", "model"):
                stages.append(Stage(
                    f"point {index} {kind}, w {point['width_um']} um, s {point['spacing_um']} um,"
                    f" {point[kind + '_af_per_um']} aF/um, {count} segments",
                    point["width_um"], point[kind + "_af_per_um"], count))
        stages.append(Stage(f"point {check} extracted, {2 * count} segments",
                            points[check]["width_um"], points[check]["extracted_af_per_um"], 2 * count))

        delays, line_runs = simulate(stages, *arguments, f"lines_{count}", LINE_WINDOW_PS, LINE_STEPS, run_count)
        runs += line_runs
        coarse = delays[2 * check]
        fine = delays[-1]
        change = segment_change_pct(coarse, fine)
        if segments_converged(change):
            break
        if segments is not None or 2 * count > MAX_SEGMENTS:
            raise PlaybackError(
                f"far-end delay moves {max(change.values()):.3f}% from {count} to {2 * count} segments")
        count *= 2

    results, worst = summarize(points, noload, delays)
    return {
        "noload_ps": noload,
        "points": results,
        "worst_pct": worst["error_pct"],
        "worst": worst,
        "segments": count,
        "segment_check": {"point": check, "segments": count, "delay_ps": coarse,
                          "doubled_ps": fine, "change_pct": change},
        "ramp_ps": RAMP_PS,
        "runs": runs,
        "count": run_count.as_dict(),
        "count_line": run_count.line(),
    }
