import dataclasses
import hashlib
import json
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from parload import devices, kitfiles, netlists, spice
from parload.char import runs, shaped
from parload.char.stage import CellPlan, KitPair, arc_tables, kit_pairs, plan, table_jobs
from parload.char.tables import TABLES, TRANSITION, CharError
from parload.config import ROOT, load_cell_config, split_cell
from parload.driver import build as driver_build
from parload.driver.runs import Setting, instance, number, side_nodes
from parload.measure import MeasureError, crossing_s

NETLISTS = ("rc", "c", "cdl", "ngspice")
NETLIST_TEXT = {"rc": "RC extraction", "c": "C-only extraction", "cdl": "kit CDL",
                "ngspice": "RC extraction on the libs.tech/ngspice models"}
NGSPICE_LIBRARY = Path("sky130A/libs.tech/ngspice/sky130.lib.spice")
NODES_TEMPLATE = ROOT / "decks" / "char" / "nodes.sp"

# the CDL's stress and area entries are dropped, as the extraction gives none, so that the two netlists
# differ by their parasitics alone
CDL_KEPT = ("w", "l", "nf")
CDL_MODELS = {"nfet_01v8", "pfet_01v8", "pfet_01v8_hvt", "nfet_01v8_lvt", "pfet_01v8_lvt"}

NODE_SHARES = (0.2, 0.5, 0.8)
NODE_STEP_DIVISOR = 2000


class CauseError(CharError):
    pass


# netlists

def cdl_spice(text: str, cell: str, where: str) -> str:
    """The cell's CDL subcircuit as an ngspice subcircuit of the kit's device models."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)), None)
    if start is None:
        raise CauseError(f"{where} has no .SUBCKT {cell}")
    out = [f"* {cell}, the kit's CDL as ngspice devices (written by parload cause)", lines[start].replace(".SUBCKT", ".subckt")]
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].upper() == ".ENDS":
            out.append(".ends")
            return "\n".join(out) + "\n"
        if not fields[0].upper().startswith("M") or len(fields) < 6:
            raise CauseError(f"{where}: {cell}: the line {line.strip()!r} is not a transistor")
        name, drain, gate, source, bulk, model = fields[:6]
        if model not in CDL_MODELS:
            raise CauseError(f"{where}: {cell} {name}: model {model} is not a kit transistor")
        values = {}
        for entry in fields[6:]:
            key, _, value = entry.partition("=")
            values[key.lower()] = value
        try:
            for key in ("w", "l"):
                float(values[key])
            count = float(values.get("m", 1)) * float(values.get("mult", 1))
        except (KeyError, ValueError):
            raise CauseError(f"{where}: {cell} {name}: w, l, m or mult is missing or not a number") from None
        kept = [f"{key}={values[key]}" for key in CDL_KEPT if key in values]
        if count != 1:
            kept.append(f"mult={count:g}")
        out.append(f"X{name[1:]} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} {' '.join(kept)}")
    raise CauseError(f"{where}: {cell}: no .ENDS after the .SUBCKT line")


def cdl_netlist(cell: str, build: Path) -> Path:
    library, _ = split_cell(cell)
    source = load_cell_config().cdl_path(library)
    if not source.is_file():
        raise CauseError(f"{cell}: the kit's CDL {source} is missing")
    path = Path(build) / "cause" / "cdl" / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cdl_spice(source.read_text(), cell, str(source)))
    return path


def c_only_netlists(cells: list[str], build: Path) -> dict[str, Path]:
    """C-only extractions by `signoff extract`, from a configuration of its own under the build folder."""
    folder = Path(build) / "cause"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "parload_c.toml"
    listed = ", ".join(f'"{cell}"' for cell in cells)
    config.write_text('# written by parload cause: the C-only extraction of the cause study\n'
                      'include = "signoff/parload.limits.toml"\n\n'
                      f'[library]\ncells = [{listed}]\nparasitics = "c"\n')
    try:
        netlists.run_extract(cells, config.resolve(), (folder / "c").resolve(), (folder / "c_log").resolve())
    except netlists.NetlistError as error:
        raise CauseError(str(error)) from None
    found = {}
    for cell in cells:
        path = folder / "c" / f"{cell}.spice"
        text = netlists.subckt_text(path, cell)
        if netlists.resistor_count(text) or not re.search(r"^\s*c\S*\s", text, re.IGNORECASE | re.MULTILINE):
            raise CauseError(f"{cell}: {path} is not a C-only extraction (resistors, or no capacitor)")
        found[cell] = path
    return found


def ngspice_header(build: Path, corner) -> Path:
    """The corner's header from the kit's libs.tech/ngspice models in place of libs.tech/combined."""
    path = Path(build) / "cause" / f"header_ngspice_{corner.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice.model_header(corner, kitfiles.pdk_root() / NGSPICE_LIBRARY))
    return path


def variant_plan(base: CellPlan, netlist: Path) -> CellPlan:
    """The plan of the RC netlist with another netlist of the same cell in its place."""
    text = netlists.subckt_text(netlist, base.cell)
    ports = netlists.ports(netlist, base.cell)
    if sorted(ports) != sorted(base.setting.ports):
        raise CauseError(f"{base.cell}: {netlist} has the ports {' '.join(ports)}, the extraction "
                         f"{' '.join(base.setting.ports)}")
    setting = dataclasses.replace(base.setting, netlist=Path(netlist), ports=tuple(ports),
                                  netlist_digest=hashlib.sha256(text.encode()).hexdigest())
    return dataclasses.replace(base, setting=setting)


# tables on each netlist

@dataclass
class NetlistMedian:
    cell: str
    corner: str
    netlist: str
    entries: int
    median_pct: float
    ratio_median: float
    tables: dict[str, dict[str, float]]
    worst: dict

    def as_dict(self) -> dict:
        return dataclasses.asdict(self)


def summarise(cell: str, corner: str, netlist: str, pairs: list[KitPair]) -> NetlistMedian:
    if not pairs:
        raise CauseError(f"{cell} at {corner} on the {NETLIST_TEXT[netlist]}: no entry to compare with the kit")
    tables = {}
    for name in TABLES:
        mine = [pair for pair in pairs if pair.table == name]
        tables[name] = {"median_pct": statistics.median(pair.error_pct for pair in mine),
                        "ratio_median": statistics.median(pair.own / pair.kit for pair in mine)}
    worst = max(pairs, key=lambda pair: (pair.error_pct, pair.arc, pair.table, pair.slew, pair.load))
    return NetlistMedian(cell, corner, netlist, len(pairs), statistics.median(pair.error_pct for pair in pairs),
                         statistics.median(pair.own / pair.kit for pair in pairs), tables, dataclasses.asdict(worst))


def kit_grid_tables(plan_: CellPlan, count: spice.RunCount) -> list:
    """The four tables of every group at the kit's own index points, each state and edge one ngspice run."""
    records: list[dict] = []
    jobs = [(group, key, job) for group in plan_.groups
            for key, job in table_jobs(plan_, group, plan_.points(group), count, records)]
    results = spice.run_all([job for _, _, job in jobs])
    arcs = []
    for group in plan_.groups:
        found = {key: result for (own, key, _), result in zip(jobs, results) if own is group}
        arcs.append(arc_tables(plan_, group, found))
    return arcs


# internal nodes

def net_of(node: str) -> str:
    """The net of an extracted node: Magic names a piece of a net NET__PIECE."""
    return node.split("__", 1)[0]


def probe_nodes(netlist: Path, cell: str) -> dict[str, str]:
    """One node of each internal net, a gate terminal where the net has one, by net name."""
    text = netlists.subckt_text(netlist, cell)
    ports = set(netlists.ports(netlist, cell))
    gates: dict[str, str] = {}
    others: dict[str, str] = {}
    for line in text.splitlines()[1:]:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        for position, node in enumerate(fields[1:5]):
            net = net_of(node)
            if net in ports:
                continue
            if position == 1:
                gates.setdefault(net, node)
            others.setdefault(net, node)
    if not others:
        raise CauseError(f"{cell}: {netlist} has no internal net")
    return {net: gates.get(net, node) for net, node in sorted(others.items())}


def node_crossings(time_s: np.ndarray, values: np.ndarray, vdd: float, reference_s: float) -> dict:
    """Where a node starts and ends, and when it crosses 20, 50 and 80% of the supply, from the reference."""
    entry = {"start_v": float(values[0]), "end_v": float(values[-1]), "min_v": float(values.min()),
             "max_v": float(values.max()), "crossings_ps": {}}
    edge = "rise" if values[-1] > values[0] else "fall"
    for share in NODE_SHARES:
        try:
            entry["crossings_ps"][f"{share:g}"] = (crossing_s(time_s, values, share * vdd, edge) - reference_s) * 1e12
        except MeasureError:
            entry["crossings_ps"][f"{share:g}"] = None
    entry["edge"] = edge if abs(values[-1] - values[0]) > 0.5 * vdd else "none"
    return entry


def worst_transition(plan_: CellPlan, arcs: list) -> tuple:
    """The group, state and edge whose output transition at the slowest kit slew and the smallest kit load
    lies furthest above the kit's, by ratio."""
    best = None
    for group, arc in zip(plan_.groups, arcs):
        for edge in ("rise", "fall"):
            name = TRANSITION[edge]
            kit_table = group.kit_arc.tables[name]
            slew = kit_table.index_1[-1] * plan_.kit.time_unit_s
            load = kit_table.index_2[0] * plan_.kit.capacitance_unit_f
            own = arc.tables[name][arc.grid.slews_s.index(slew), arc.grid.loads_f.index(load)]
            ratio = own / (kit_table.values[-1][0] * plan_.kit.time_unit_s)
            if best is None or ratio > best[0]:
                best = (ratio, group, edge, slew, load, float(own), kit_table.values[-1][0] * plan_.kit.time_unit_s)
    return best


def node_waveforms(plan_: CellPlan, arcs: list, count: spice.RunCount) -> dict:
    ratio, group, edge, slew, load, own, kit = worst_transition(plan_, arcs)
    # the slowest state of the group is the one whose transition the table holds
    setting = plan_.setting
    nodes = probe_nodes(setting.netlist, setting.cell)
    point = plan_.points(group, [(slew, load)])[0]
    results = []
    for state in group.states:
        arc = runs.Arc(plan_.cell, group.pin, group.related_pin, state, edge)
        results.append(run_nodes(setting, arc, point, nodes, plan_.kit.slew_derate, count))
    chosen = max(results, key=lambda entry: entry["output_transition_s"])
    return {"cell": plan_.cell, "corner": plan_.corner.name, "group": f"{group.related_pin} to {group.pin} "
            f"{group.timing_sense}" + (f" when {group.when}" if group.when else ""), "edge": edge,
            "slew_s": slew, "load_f": load, "table_s": own, "kit_s": kit, "ratio": ratio, **chosen}


def run_nodes(setting: Setting, arc, point, nodes: dict[str, str], derate: float, count: spice.RunCount) -> dict:
    vdd = setting.vdd
    v_from, v_to = arc.related_levels(vdd)
    sides = side_nodes(setting, dict(arc.state.levels), (arc.related_pin, arc.pin))
    step = point.ramp_s / NODE_STEP_DIVISOR
    stop = runs.START_S + 2.0 * point.ramp_s + 2e-9
    nodes = {net: node.lower() for net, node in nodes.items()}
    saved = " ".join(f"v(xdut.{node})" for node in nodes.values())
    folder = Path(setting.build) / "cause" / "runs" / setting.corner / setting.cell
    folder.mkdir(parents=True, exist_ok=True)
    tag = hashlib.sha256(json.dumps([arc.label, point.ramp_s, point.load_f, str(setting.netlist)]).encode()
                         ).hexdigest()[:12]
    deck = folder / f"nodes-{tag}.sp"
    data = folder / f"nodes-{tag}.data"
    deck.write_text(NODES_TEMPLATE.read_text().format(
        cell=setting.cell, arc=arc.label, corner=setting.corner, header=Path(setting.header).resolve(),
        netlist=Path(setting.netlist).resolve(), vdd=number(vdd), v_from=number(v_from), v_to=number(v_to),
        start_s=number(runs.START_S), ramp_s=number(point.ramp_s), load_f=number(point.load_f),
        instance=instance(setting, "dut", {**sides, arc.related_pin: "related", arc.pin: "out"}),
        reltol=f"{runs.RELTOL:g}", step_s=number(step), stop_s=number(stop), data=data.name, saved=saved))
    if data.is_file():
        data.unlink()
    run = spice.run_ngspice(deck, f"{setting.cell} {arc.label} internal nodes, corner {setting.corner}")
    count.add(processes=1, transients=1, runs=1, core_seconds=run.core_seconds)
    names = ["related", "out"] + [f"xdut.{node}" for node in nodes.values()]
    wave = spice.read_data(data, names, [])
    time_s = wave.time_s
    related = wave.voltage("related")
    out = wave.voltage("out")
    measured = runs.measure(time_s, related, out, arc, vdd, derate)
    reference = crossing_s(time_s, related, 0.5 * vdd, arc.input_edge)
    return {"state": arc.state.label(), "input_edge": arc.input_edge, "output_edge": arc.output_edge,
            "delay_s": measured.delay_s, "output_transition_s": measured.transition_s,
            "input": node_crossings(time_s, related, vdd, reference),
            "output": node_crossings(time_s, out, vdd, reference),
            "nodes": {net: {"node": node, **node_crossings(time_s, wave.voltage(f"xdut.{node}"), vdd, reference)}
                      for net, node in nodes.items()}}


# the study

def shaped_lines(corner: str, cell: str, study: dict) -> list[str]:
    lines = []
    for table, figures in study["summary"].items():
        if not figures["compared"]:
            lines.append(f"cause {corner} {cell} {table}: {study['buffer']} gave none of the {figures['points']} "
                         "points its target, so none is compared")
            continue
        lines.append(f"cause {corner} {cell} {table}: straight ramp {figures['straight_median_pct']:.2f}%, shaped by "
                     f"{study['buffer']} {figures['shaped_median_pct']:.2f}% over {figures['compared']} of "
                     f"{figures['points']} points, shaped over straight {figures['shift_median_pct']:+.2f}%")
    return lines


def run(cells: list[str], corners: list[str], build: Path) -> dict:
    config = load_cell_config()
    build = Path(build)
    rc = netlists.extract(cells, netlists.FULL_CONFIG, build)
    c_only = c_only_netlists(cells, build)
    driver_build.read_kit(build, sorted({(split_cell(cell)[0], name) for cell in cells for name in corners}))
    report = {"netlists": [], "nodes": [], "devices": {}, "waveform": [], "counts": {}}

    # device sizes of the layout against the CDL
    for cell in cells:
        try:
            comparison = devices.compare(config.cdl_path(split_cell(cell)[0]), rc[cell], cell)
        except devices.DeviceError as error:
            raise CauseError(str(error)) from None
        report["devices"][cell] = {"differences": comparison.differences, "lines": comparison.lines()}
        print(comparison.report(), flush=True)
    for name in corners:
        corner = config.corner(name)
        header = driver_build.header(build, corner)
        count = spice.RunCount("cause", name)
        for cell in cells:
            base = plan(cell, rc[cell], header, corner, build, {})
            models = dataclasses.replace(base.setting, header=ngspice_header(build, corner))
            variants = {"rc": base, "c": variant_plan(base, c_only[cell]),
                        "cdl": variant_plan(base, cdl_netlist(cell, build)),
                        "ngspice": dataclasses.replace(base, setting=models)}
            for netlist, plan_ in variants.items():
                arcs = kit_grid_tables(plan_, count)
                summary = summarise(cell, name, netlist, kit_pairs(plan_, arcs))
                report["netlists"].append(summary.as_dict())
                print(f"cause {name} {cell} {NETLIST_TEXT[netlist]}: median {summary.median_pct:.2f}% of "
                      f"{summary.entries} entries, ours over the kit's {summary.ratio_median:.3f}", flush=True)
                if netlist == "rc":
                    report["nodes"].append(node_waveforms(plan_, arcs, count))

            # a buffer of the kit in place of the straight ramp
            study = shaped.study_cell(cell, corner, build, count)
            report["waveform"].append({key: study[key] for key in ("cell", "corner", "buffer", "summary", "left_out",
                                                                   "drives")})
            for line in shaped_lines(name, cell, study):
                print(line, flush=True)
        report["counts"][name] = count.as_dict()
        print(count.line(), flush=True)
    folder = build / "cause"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report, indent=1, default=str))
    return report

