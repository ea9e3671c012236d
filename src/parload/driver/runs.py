import hashlib
import json
import math
import re
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from parload import logic, spice
from parload.config import ROOT
from parload.driver.table import SETTLED_SHARE, DriverTable
from parload.measure import MeasureError, Waveform, crossing_s, slew_s

DECKS = ROOT / "decks" / "driver"
TABLE_TEMPLATE = DECKS / "table.sp"
PICK_TEMPLATE = DECKS / "pick.sp"
CAPS_TEMPLATE = DECKS / "caps.sp"

RELTOL = 1e-4

# 13 held voltages from rail to rail, and one a tenth of the supply past each rail so that a
# node that rings past a rail interpolates rather than extrapolates
VOLT_POINTS = 13
PAST_RAIL = 0.1

START_S = 20e-12

# the window after the ramp doubles until every current has settled; it starts at SETTLE_S unless the
# caller gives each slew a window from the cell's own settling, never shorter than MIN_WINDOW_S
SETTLE_S = 1.5e-9
MIN_WINDOW_S = 0.2e-9
SETTLED_TAIL = 0.1
# a short window's last tenth would pass a slow drift, so the test spans the tail of the fixed window at least
SETTLED_TAIL_S = 0.15e-9
MAX_DOUBLINGS = 3
WINDOW_DOUBLINGS = 5

# time resolution: a fortieth of the ramp, within these bounds
MIN_STEP_S = 0.5e-12
MAX_STEP_S = 10e-12

# picks run into the largest kit load too, so their window starts longer; the cases that have not settled
# run again alone, up to a window of 48 ns
PICK_STEP_S = 10e-12
PICK_SETTLE_S = 3e-9
PICK_DOUBLINGS = 4

# capacitance decks: the output sweep and the input ramp take this long each way, and each
# input ramp is followed by a hold in which its charge settles
SWEEP_S = 200e-12
HOLD_S = 1e-9
CAP_BAND = (0.1, 0.9)

POWER = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class DriverError(RuntimeError):
    pass


# runs of one cache key wait for each other, so that two cases needing the same table share one process and
# one run folder
_KEY_LOCKS: dict[str, threading.Lock] = {}
_KEY_GUARD = threading.Lock()


def key_lock(path: Path) -> threading.Lock:
    with _KEY_GUARD:
        return _KEY_LOCKS.setdefault(str(path), threading.Lock())


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    related_pin: str
    state: logic.State
    output_edge: str

    @property
    def input_edge(self) -> str:
        return logic.input_edge(self.state.sense, self.output_edge)

    @property
    def label(self) -> str:
        return f"{self.related_pin} {self.input_edge} to {self.pin} {self.output_edge} ({self.state.label()})"

    def related_levels(self, vdd: float) -> tuple[float, float]:
        return (0.0, vdd) if self.input_edge == "rise" else (vdd, 0.0)

    def final_levels(self) -> dict[str, int]:
        levels = dict(self.state.levels)
        levels[self.related_pin] = 1 if self.input_edge == "rise" else 0
        return levels


@dataclass(frozen=True)
class Setting:
    """Where and how a cell is simulated: the netlist, the model header and the corner."""
    cell: str
    netlist: Path
    netlist_digest: str
    header: Path
    corner: str
    vdd: float
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    output: str
    build: Path

    def what(self, item: str) -> str:
        return f"{self.cell} {item} {self.corner}"


@dataclass(frozen=True)
class Held:
    """The internal node of a two-stage arc, which its first-stage tables hold in place of the output: the cell
    with the node's pieces joined into one port, the node's edge, and the level at which the output is fixed."""
    setting: Setting
    node: str
    edge: str
    output_v: float


def models_key(header_text: str) -> str:
    """The model files, temperature and supply of a header; a seed or an option line does not change a table."""
    kept = []
    for line in header_text.splitlines():
        text = line.strip().lower()
        if text.startswith(".include") or text.startswith(".lib"):
            kept.append(" ".join(text.replace('"', "").split()))
        elif text.startswith(".temp"):
            kept.append(f".temp {float(text.split()[1]):.6g}")
        elif re.match(r"^\.param\s+vdd\s*=", text):
            kept.append(f"vdd {float(text.split('=', 1)[1]):.6g}")
        elif text.startswith(".param"):
            kept.append(" ".join(text.split()))
        elif text.startswith(".option"):
            # the seed of mismatch runs does not move a nominal table; every other option does
            words = [word for word in text.replace("=", " = ").split()[1:]]
            settings = " ".join(words)
            settings = re.sub(r"\bseed\s*=\s*\S+", "", settings).strip()
            if settings:
                kept.append(f".option {' '.join(settings.split())}")
    if not any(line.startswith(".include") or line.startswith(".lib") for line in kept):
        raise DriverError("the model header includes no model file")
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def cache_key(setting: Setting, kind: str, template: Path, parameters: dict) -> str:
    text = json.dumps({
        "kind": kind,
        "netlist": setting.netlist_digest,
        "models": models_key(Path(setting.header).read_text()),
        "init": spice.kit_init(),
        "corner": setting.corner,
        "vdd": setting.vdd,
        "template": hashlib.sha256(template.read_bytes()).hexdigest(),
        "parameters": parameters,
    }, sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def cache_path(setting: Setting, kind: str, key: str, suffix: str) -> Path:
    return Path(setting.build) / "driver" / setting.corner / setting.cell / f"{kind}-{key}{suffix}"


def instance(setting: Setting, name: str, nodes: dict[str, str]) -> str:
    """A copy of the cell, each port on its node; power ports go to the rails."""
    connected = []
    for port in setting.ports:
        upper = port.upper()
        if port in nodes:
            connected.append(nodes[port])
        elif upper in POWER:
            connected.append(POWER[upper])
        else:
            raise DriverError(f"{setting.cell}: port {port} has no connection")
    return f"x{name} {' '.join(connected)} {setting.cell}"


def side_nodes(setting: Setting, levels: dict[str, int], skip: tuple[str, ...]) -> dict[str, str]:
    nodes = {}
    for pin in setting.inputs:
        if pin in skip:
            continue
        if pin not in levels:
            raise DriverError(f"{setting.cell}: input {pin} has no level")
        nodes[pin] = "vpwr" if levels[pin] else "0"
    return nodes


def volt_grid(vdd: float) -> list[float]:
    inside = [vdd * index / (VOLT_POINTS - 1) for index in range(VOLT_POINTS)]
    return [-PAST_RAIL * vdd] + inside + [(1.0 + PAST_RAIL) * vdd]


def max_step(ramp_s: float) -> float:
    return min(MAX_STEP_S, max(MIN_STEP_S, ramp_s / 40.0))


def number(value: float) -> str:
    return f"{value:.9g}"


def _run(setting: Setting, deck: Path, item: str) -> spice.NgspiceRun:
    try:
        return spice.run_ngspice(deck, setting.what(item))
    except spice.SpiceError as error:
        raise DriverError(str(error)) from None


def _read(setting: Setting, path: Path, nodes: list[str], sources: list[str], item: str) -> Waveform:
    try:
        return spice.read_data(path, nodes, sources)
    except spice.SpiceError as error:
        raise DriverError(f"{setting.what(item)}: {error} (deck {path.parent})") from None


# driver tables

def table_deck(setting: Setting, arc: Arc, ramps_s: list[float], settle_s: float | list[float], folder: Path,
               held: Held | None = None) -> tuple[Path, list]:
    volts = volt_grid(setting.vdd)
    v_from, v_to = arc.related_levels(setting.vdd)
    sides = side_nodes(setting, dict(arc.state.levels), (arc.related_pin, arc.pin))
    copies = []
    if held is not None:
        setting = held.setting
        copies.append(f"vfixed fixed 0 {number(held.output_v)}")
    for index, level in enumerate(volts):
        if held is None:
            nodes = {**sides, arc.related_pin: "related", arc.pin: f"out{index}"}
        else:
            nodes = {**sides, arc.related_pin: "related", arc.pin: "fixed", held.node: f"out{index}"}
        copies.append(instance(setting, str(index), nodes))
        copies.append(f"vout{index} out{index} 0 {number(level)}")

    runs = []
    files = []
    windows = settle_s if isinstance(settle_s, list) else [settle_s] * len(ramps_s)
    for slot, (ramp, window) in enumerate(zip(ramps_s, windows, strict=True)):
        stop = START_S + ramp + window
        step = max_step(ramp)
        data = f"slew{slot}.data"
        files.append(data)
        runs += [f"alterparam ramp={number(ramp)}", "reset",
                 f"tran {number(step)} {number(stop)} 0 {number(step)}",
                 f"wrdata {data} v(related) {' '.join(f'i(vout{index})' for index in range(len(volts)))}"]

    text = TABLE_TEMPLATE.read_text().format(
        cell=setting.cell, arc=arc.label, corner=setting.corner, header=Path(setting.header).resolve(),
        netlist=Path(setting.netlist).resolve(), first_ramp_s=number(ramps_s[0]), vdd=number(setting.vdd),
        v_from=number(v_from), v_to=number(v_to), start_s=number(START_S), copies="\n".join(copies),
        reltol=f"{RELTOL:g}", runs="\n".join(runs))
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "table.sp"
    deck.write_text(text)
    return deck, files


def settled(current_a: np.ndarray, time_s: np.ndarray) -> float:
    """Largest move of any held voltage's current over the window's last tenth, and over SETTLED_TAIL_S at
    least, as a share of the peak."""
    peak = float(np.max(np.abs(current_a)))
    if peak == 0.0:
        raise DriverError("every current of the table is zero")
    tail = time_s >= time_s[-1] - max(SETTLED_TAIL * (time_s[-1] - time_s[0]), SETTLED_TAIL_S)
    return float(np.max(np.abs(current_a[tail] - current_a[-1]))) / peak


def check_sense(table: DriverTable, what: str) -> None:
    """At half supply the cell must pull against the edge before it and with the edge after it."""
    half = 0.5 * table.vdd
    before = table.current(table.time_s[0], half)[0]
    after = table.settled(half)
    sign = 1.0 if table.output_edge == "rise" else -1.0
    if not (sign * before < 0 < sign * after):
        raise DriverError(f"{what}: the current at half supply goes from {before:.4g} A to {after:.4g} A, "
                          f"which is not a {table.output_edge} of the output")


def simulate_tables(setting: Setting, arc: Arc, slews_s: list[float], ramps_s: list[float],
                    count: spice.RunCount | None = None, held: Held | None = None,
                    windows_s: list[float] | None = None) -> list[DriverTable]:
    """One ngspice process for every input slew of one arc, state and edge. Each slew's window after its ramp
    starts at windows_s (SETTLE_S when not given), and the slews whose currents have not settled run again in
    one more process with their windows doubled. With held, the tables of a two-stage arc's first stage: the
    current into the held internal node."""
    parameters = {"arc": arc.label, "slews": [number(slew) for slew in slews_s], "ramps": [number(r) for r in ramps_s],
                  "volts": [number(v) for v in volt_grid(setting.vdd)], "reltol": RELTOL, "start": START_S,
                  "settle": SETTLE_S, "share": SETTLED_SHARE}
    if windows_s is not None:
        if len(windows_s) != len(ramps_s) or not all(window > 0 for window in windows_s):
            raise DriverError(f"{setting.what('driver table ' + arc.label)}: {len(windows_s)} windows for "
                              f"{len(ramps_s)} slews, each must be positive")
        parameters["settle"] = [number(max(MIN_WINDOW_S, window)) for window in windows_s]
        parameters["doublings"] = WINDOW_DOUBLINGS
        parameters["tail"] = [SETTLED_TAIL, SETTLED_TAIL_S]
    edge = arc.output_edge
    if held is not None:
        parameters["held"] = {"node": held.node, "edge": held.edge, "output": number(held.output_v)}
        edge = held.edge
    key = cache_key(held.setting if held else setting, "table", TABLE_TEMPLATE, parameters)
    path = cache_path(setting, "table", key, ".npz")
    with key_lock(path):
        if path.is_file():
            return load_tables(path)

        volts = volt_grid(setting.vdd)
        if windows_s is None:
            windows = [SETTLE_S] * len(ramps_s)
            doublings = MAX_DOUBLINGS
        else:
            windows = [max(MIN_WINDOW_S, window) for window in windows_s]
            doublings = WINDOW_DOUBLINGS
        item = f"driver table {arc.label}"
        tables: list[DriverTable | None] = [None] * len(ramps_s)
        pending = list(range(len(ramps_s)))
        for doubling in range(doublings + 1):
            folder = Path(setting.build) / "driver" / "runs" / setting.corner / setting.cell / f"table-{key}-{doubling}"
            deck, files = table_deck(setting, arc, [ramps_s[index] for index in pending],
                                     [windows[index] for index in pending], folder, held)
            run = _run(setting, deck, item)
            if count is not None:
                count.add(processes=1, transients=len(pending), runs=len(pending) * len(volts),
                          core_seconds=run.core_seconds)
            unsettled = []
            worst = 0.0
            for index, data in zip(pending, files):
                wave = _read(setting, folder / data, ["related"], [f"vout{column}" for column in range(len(volts))],
                             item)
                current = np.column_stack([wave.current(f"vout{column}") for column in range(len(volts))])
                keep = wave.time_s >= START_S
                time = wave.time_s[keep] - START_S
                name = f"{setting.cell} {arc.label} {setting.corner}"
                if held is not None:
                    name += f" first stage into {held.node}"
                table = DriverTable(name, edge, setting.vdd, slews_s[index], ramps_s[index], time, np.array(volts),
                                    current[keep])
                # the sense is judged on a settled table only, as a slow cell may not have turned yet
                moved = settled(current[keep], time)
                if moved <= SETTLED_SHARE:
                    check_sense(table, setting.what(item))
                    tables[index] = table
                else:
                    unsettled.append(index)
                    worst = max(worst, moved)
            if not unsettled:
                save_tables(path, tables)
                return tables
            for index in unsettled:
                windows[index] *= 2.0
            pending = unsettled
        raise DriverError(f"{setting.what(item)}: currents still move {worst:.2%} of their peak over the window's "
                          f"last tenth after {doublings} doublings of the window")


def save_tables(path: Path, tables: list[DriverTable]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {}
    meta = []
    for index, table in enumerate(tables):
        arrays[f"time{index}"] = table.time_s
        arrays[f"volts{index}"] = table.volts
        arrays[f"current{index}"] = table.current_a
        meta.append({"arc": table.arc, "output_edge": table.output_edge, "vdd": table.vdd,
                     "slew_s": table.slew_s, "ramp_s": table.ramp_s})
    temporary = path.with_name(path.name + ".part.npz")
    np.savez(temporary, meta=json.dumps(meta), **arrays)
    temporary.replace(path)


def load_tables(path: Path) -> list[DriverTable]:
    with np.load(path) as stored:
        meta = json.loads(str(stored["meta"]))
        return [DriverTable(entry["arc"], entry["output_edge"], entry["vdd"], entry["slew_s"], entry["ramp_s"],
                            stored[f"time{index}"], stored[f"volts{index}"], stored[f"current{index}"])
                for index, entry in enumerate(meta)]


# side-state picks

@dataclass(frozen=True)
class Pick:
    """One arc and state into a lumped load: 50% delay, 20-80% output time as measured, and the peak
    current into the load."""
    arc: Arc
    slew_s: float
    load_f: float
    delay_s: float
    transition_s: float
    peak_a: float


def simulate_picks(setting: Setting, cases: list[tuple[Arc, float, float, float]],
                   count: spice.RunCount | None = None) -> list[Pick]:
    """Delay of every (arc, slew, ramp, load) case into a lumped load, all in one transient; the cases whose
    output has not settled run again in one more process with the window doubled."""
    parameters = {"cases": [(arc.label, number(slew), number(ramp), number(load)) for arc, slew, ramp, load in cases],
                  "figures": ["delay", "transition", "peak"], "reltol": RELTOL, "start": START_S,
                  "settle": PICK_SETTLE_S, "step": PICK_STEP_S, "doublings": PICK_DOUBLINGS, "rerun": "late cases"}
    key = cache_key(setting, "pick", PICK_TEMPLATE, parameters)
    path = cache_path(setting, "pick", key, ".json")
    with key_lock(path):
        if path.is_file():
            stored = json.loads(path.read_text())
            return [Pick(arc, slew, load, *figures)
                    for (arc, slew, _, load), figures in zip(cases, stored["figures"], strict=True)]

        item = "side-state picks"
        settle = PICK_SETTLE_S
        found: list[tuple | None] = [None] * len(cases)
        pending = list(range(len(cases)))
        for doubling in range(PICK_DOUBLINGS + 1):
            copies = []
            for index in pending:
                arc, slew, ramp, load = cases[index]
                v_from, v_to = arc.related_levels(setting.vdd)
                sides = side_nodes(setting, dict(arc.state.levels), (arc.related_pin, arc.pin))
                copies.append(f"vin{index} in{index} 0 pwl(0 {number(v_from)} {number(START_S)} {number(v_from)} "
                              f"{number(START_S + ramp)} {number(v_to)})")
                copies.append(instance(setting, str(index), {**sides, arc.related_pin: f"in{index}",
                                                             arc.pin: f"out{index}"}))
                copies.append(f"cload{index} out{index} 0 {number(load)}")
            stop = START_S + max(cases[index][2] for index in pending) + settle
            # a pick only ranks states, so ngspice's own error control sets the step under a loose cap
            step = PICK_STEP_S
            nodes = [f"in{index}" for index in pending] + [f"out{index}" for index in pending]
            folder = Path(setting.build) / "driver" / "runs" / setting.corner / setting.cell / f"pick-{key}-{doubling}"
            folder.mkdir(parents=True, exist_ok=True)
            deck = folder / "pick.sp"
            deck.write_text(PICK_TEMPLATE.read_text().format(
                cell=setting.cell, corner=setting.corner, header=Path(setting.header).resolve(),
                netlist=Path(setting.netlist).resolve(), vdd=number(setting.vdd), copies="\n".join(copies),
                reltol=f"{RELTOL:g}", step_s=number(step), stop_s=number(stop), max_step_s=number(step),
                data="pick.data", vectors=" ".join(f"v({node})" for node in nodes)))
            run = _run(setting, deck, item)
            if count is not None:
                count.add(processes=1, transients=1, runs=len(pending), core_seconds=run.core_seconds)
            wave = _read(setting, folder / "pick.data", nodes, [], item)

            late = []
            half = 0.5 * setting.vdd
            for index in pending:
                arc, _, _, load = cases[index]
                output = wave.voltage(f"out{index}")
                final = setting.vdd if arc.output_edge == "rise" else 0.0
                if abs(output[-1] - final) > 0.01 * setting.vdd:
                    late.append(index)
                    continue
                try:
                    start = crossing_s(wave.time_s, wave.voltage(f"in{index}"), half, arc.input_edge)
                    # at a large slew a fast cell's output can cross before its input does, so the output's
                    # crossing is sought from the start of the ramp and the delay may be negative
                    delay = crossing_s(wave.time_s, output, half, arc.output_edge, after_s=START_S) - start
                    transition = slew_s(wave, f"out{index}", arc.output_edge, setting.vdd)
                except MeasureError as error:
                    raise DriverError(f"{setting.what(item)}: {arc.label}: {error} (deck {deck})") from None
                peak = load * float(np.max(np.abs(np.gradient(output, wave.time_s))))
                found[index] = (delay, transition, peak)
            if not late:
                path.parent.mkdir(parents=True, exist_ok=True)
                temporary = path.with_name(path.name + ".part")
                temporary.write_text(json.dumps({"figures": found}))
                temporary.replace(path)
                return [Pick(arc, slew, load, *figures) for (arc, slew, _, load), figures in zip(cases, found)]
            pending = late
            settle *= 2.0
        raise DriverError(f"{setting.what(item)}: {', '.join(cases[index][0].label for index in pending)} not "
                          f"settled within 1% of the rail after {PICK_DOUBLINGS} doublings of the window")


# capacitances

def band_capacitance(time_s: np.ndarray, current: np.ndarray, up_s: float, vdd: float, sign: float) -> float:
    """From one up and down sweep of SWEEP_S each starting at up_s: the swept node's own capacitance with sign
    -1 (the source charges it), a held neighbour's coupling with sign +1."""
    rate = vdd / SWEEP_S
    top, down = up_s + SWEEP_S, up_s + 2 * SWEEP_S
    rising = (time_s >= up_s) & (time_s <= top)
    falling = (time_s >= top) & (time_s <= down)
    band = np.linspace(CAP_BAND[0] * vdd, CAP_BAND[1] * vdd, 41)
    up_current = np.interp(band, (time_s[rising] - up_s) * rate, current[rising])
    v_down = vdd - (time_s[falling] - top) * rate
    down_current = np.interp(band, v_down[::-1], current[falling][::-1])
    return float(np.mean(sign * (up_current - down_current) / (2.0 * rate)))


def simulate_caps(setting: Setting, outputs: list[Arc], inputs: list[tuple[str, dict[str, int]]],
                  count: spice.RunCount | None = None) -> tuple[dict[str, float], dict[str, float]]:
    """Output capacitance in the final state of each arc, by an up and down sweep of the held output; input
    capacitance of each pin, rise and fall, by charge over swing with the other pins at the given levels."""
    vdd = setting.vdd
    parameters = {"outputs": [arc.label for arc in outputs], "inputs": [(pin, sorted(levels.items()))
                                                                         for pin, levels in inputs],
                  "reltol": RELTOL, "sweep": SWEEP_S, "hold": HOLD_S, "band": CAP_BAND}
    key = cache_key(setting, "caps", CAPS_TEMPLATE, parameters)
    path = cache_path(setting, "caps", key, ".json")
    with key_lock(path):
        if path.is_file():
            stored = json.loads(path.read_text())
            return stored["outputs_f"], stored["inputs_f"]

        up = START_S + HOLD_S
        top = up + SWEEP_S
        down = top + SWEEP_S
        copies = []
        for index, arc in enumerate(outputs):
            levels = arc.final_levels()
            sides = side_nodes(setting, levels, (arc.pin,))
            copies.append(instance(setting, f"o{index}", {**sides, arc.pin: f"o{index}"}))
            copies.append(f"vo{index} o{index} 0 pwl(0 0 {number(up)} 0 {number(top)} {number(vdd)} "
                          f"{number(down)} 0)")
        rise_at = START_S
        fall_at = START_S + SWEEP_S + HOLD_S
        stop = fall_at + SWEEP_S + HOLD_S
        for index, (pin, levels) in enumerate(inputs):
            sides = side_nodes(setting, levels, (pin,))
            copies.append(instance(setting, f"i{index}", {**sides, pin: f"i{index}", setting.output: f"io{index}"}))
            copies.append(f"vi{index} i{index} 0 pwl(0 0 {number(rise_at)} 0 {number(rise_at + SWEEP_S)} {number(vdd)} "
                          f"{number(fall_at)} {number(vdd)} {number(fall_at + SWEEP_S)} 0)")
        stop = max(stop, down + START_S)
        step = max_step(SWEEP_S)
        sources = [f"vo{index}" for index in range(len(outputs))] + [f"vi{index}" for index in range(len(inputs))]
        folder = Path(setting.build) / "driver" / "runs" / setting.corner / setting.cell / f"caps-{key}"
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "caps.sp"
        deck.write_text(CAPS_TEMPLATE.read_text().format(
            cell=setting.cell, corner=setting.corner, header=Path(setting.header).resolve(),
            netlist=Path(setting.netlist).resolve(), vdd=number(vdd), copies="\n".join(copies), reltol=f"{RELTOL:g}",
            step_s=number(step), stop_s=number(stop), max_step_s=number(step), data="caps.data",
            vectors=" ".join(f"i({source})" for source in sources)))
        item = "capacitances"
        run = _run(setting, deck, item)
        if count is not None:
            count.add(processes=1, transients=1, runs=len(outputs) + 2 * len(inputs), core_seconds=run.core_seconds)
        wave = _read(setting, folder / "caps.data", [], sources, item)

        outputs_f = {}
        for index, arc in enumerate(outputs):
            capacitance = band_capacitance(wave.time_s, wave.current(f"vo{index}"), up, vdd, -1.0)
            if not (math.isfinite(capacitance) and capacitance > 0):
                raise DriverError(f"{setting.what(item)}: output capacitance of {arc.label} is {capacitance:.4g} F")
            outputs_f[arc.label] = capacitance

        inputs_f = {}
        for index, (pin, _) in enumerate(inputs):
            current = wave.current(f"vi{index}")
            for edge, begin, end in (("rise", rise_at, fall_at), ("fall", fall_at, stop)):
                window = (wave.time_s >= begin) & (wave.time_s <= end)
                charge = float(np.trapezoid(current[window], wave.time_s[window]))
                capacitance = abs(charge) / vdd
                if not (math.isfinite(capacitance) and capacitance > 0):
                    raise DriverError(f"{setting.what(item)}: input {pin} {edge} capacitance is {capacitance:.4g} F")
                inputs_f[f"{pin} {edge}"] = capacitance

        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_name(path.name + ".part")
        temporary.write_text(json.dumps({"outputs_f": outputs_f, "inputs_f": inputs_f}, indent=1))
        temporary.replace(path)
        return outputs_f, inputs_f
