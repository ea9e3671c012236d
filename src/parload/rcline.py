import json
import math
from dataclasses import dataclass
from pathlib import Path

from parload import config, kitfiles
from parload.measure import delay_s, line_current, slew_s, window_s
from parload.solver import read_deck, simulate
from parload.wire.model import WireModel

ROOT = Path(__file__).resolve().parents[2]
LINE_TEMPLATE = ROOT / "decks" / "rcline" / "line.sp"
BENCH_TEMPLATE = ROOT / "decks" / "rcline" / "bench.sp"

NEIGHBOURS = ("isolated", "one_side", "two_sides")
MIN_SEGMENTS = 8
MAX_SEGMENTS = 1024
SEGMENT_CHANGE_PCT = 0.5


class LineError(ValueError):
    pass


@dataclass(frozen=True)
class WireLayer:
    name: str
    model: WireModel
    rsq_ohm: float
    source: str
    shortest_um: float


@dataclass(frozen=True)
class Line:
    layer: str
    length_um: float
    width_um: float
    spacing_um: float | None
    neighbours: str
    rsq_ohm: float
    af_per_um: float
    segments: int

    @property
    def resistance_ohm(self):
        return self.rsq_ohm * self.length_um / self.width_um

    @property
    def capacitance_f(self):
        return self.af_per_um * 1e-18 * self.length_um

    @property
    def segment_ohm(self):
        return self.rsq_ohm * (self.length_um / self.segments) / self.width_um

    @property
    def segment_f(self):
        return self.capacitance_f / self.segments


@dataclass(frozen=True)
class Drive:
    """A PWL ramp through a series resistor, high for a while and back, into the line and a far-end load."""
    vdd: float
    ramp_s: float
    driver_ohm: float
    load_f: float
    start_s: float
    high_s: float
    stop_s: float
    step_s: float


def load_layer(name, build=ROOT / "build"):
    build = Path(build)
    wire = config.load_wire_config()
    layer = config.layer(wire, name)
    model_path = build / "wire" / f"sky130_{name}.json"
    summary_path = build / "wire" / "report" / f"{name}_summary.json"
    for path in (model_path, summary_path):
        if not path.is_file():
            raise LineError(f"{path} is missing; the wire model of {name} is built by 'parload run'")
    summary = json.loads(summary_path.read_text())
    try:
        shortest = float(summary["length_check"]["shortest_length_5pct_um_largest"])
    except (KeyError, TypeError, ValueError) as error:
        raise LineError(f"{summary_path}: no length_check.shortest_length_5pct_um_largest") from error
    entry = next(entry for entry in wire["layer"] if entry["name"] == name)
    sheet = kitfiles.magic_resistance(entry["magic_type"])
    return WireLayer(name, WireModel.load(model_path), sheet.value, f"sheet resistance {sheet.cite()}", shortest)


def capacitance_af_per_um(model, neighbours, width_um, spacing_um=None):
    if neighbours == "isolated":
        return model.part("ciso", 0.0, width_um)
    if spacing_um is None:
        raise LineError(f"a line with neighbours on {neighbours.replace('_', ' ')} needs a spacing")
    if neighbours == "one_side":
        return model.edge_total(spacing_um, width_um)
    if neighbours == "two_sides":
        return model.inner_total(spacing_um, width_um)
    raise LineError(f"neighbour case '{neighbours}' is not one of {', '.join(NEIGHBOURS)}")


def line(layer, length_um, width_um, neighbours, spacing_um=None, segments=MIN_SEGMENTS):
    if not (isinstance(segments, int) and MIN_SEGMENTS <= segments <= MAX_SEGMENTS):
        raise LineError(f"{segments} segments is outside {MIN_SEGMENTS} to {MAX_SEGMENTS}")
    if not (math.isfinite(length_um) and length_um > 0):
        raise LineError(f"length {length_um} um is not a positive length")

    # the model is per unit length and leaves out the fringe at the line's two ends
    if length_um < layer.shortest_um:
        raise LineError(f"a {layer.name} line of {length_um} um is shorter than {layer.shortest_um:.1f} um, "
                        f"below which the line-end fringe left out of the model exceeds 5%")
    af_per_um = capacitance_af_per_um(layer.model, neighbours, width_um, spacing_um)
    return Line(layer.name, float(length_um), float(width_um), None if neighbours == "isolated" else spacing_um,
                neighbours, layer.rsq_ohm, af_per_um, segments)


def pi_sections(prefix, first, last, segments, segment_ohm, segment_f):
    """R and C cards of a line; each segment's capacitance is split half to each of its ends."""
    nodes = [first] + [f"{prefix}{k}" for k in range(1, segments)] + [last]
    cards = [f"r{prefix}{k} {nodes[k - 1]} {nodes[k]} {segment_ohm:.9e}" for k in range(1, segments + 1)]
    for k, node in enumerate(nodes):
        share = 0.5 if k in (0, segments) else 1.0
        cards.append(f"c{prefix}{k} {node} 0 {share * segment_f:.9e}")
    return cards


def line_text(wire, name="rcline"):
    spacing = "none" if wire.spacing_um is None else f"{wire.spacing_um:g} um"
    return LINE_TEMPLATE.read_text().format(
        name=name,
        layer=wire.layer,
        length_um=f"{wire.length_um:g}",
        width_um=f"{wire.width_um:g}",
        spacing=spacing,
        neighbours=wire.neighbours.replace("_", " "),
        segments=wire.segments,
        af_per_um=f"{wire.af_per_um:.6g}",
        rsq_ohm=f"{wire.rsq_ohm:g}",
        sections="\n".join(pi_sections("n", "in", "far", wire.segments, wire.segment_ohm, wire.segment_f)),
    )


def bench_text(line_path, drive, name="rcline"):
    rise_end = drive.start_s + drive.ramp_s
    fall_start = rise_end + drive.high_s
    corners = [(0.0, 0.0), (drive.start_s, 0.0), (rise_end, drive.vdd), (fall_start, drive.vdd),
               (fall_start + drive.ramp_s, 0.0)]
    return BENCH_TEMPLATE.read_text().format(
        line=line_path,
        name=name,
        pwl=" ".join(f"{t:.6e} {v:g}" for t, v in corners),
        driver_ohm=f"{drive.driver_ohm:.9e}",
        load=f"cload far 0 {drive.load_f:.9e}" if drive.load_f > 0 else "* no far-end load",
        step_s=f"{drive.step_s:.6e}",
        stop_s=f"{drive.stop_s:.6e}",
    )


def write_bench(folder, wire, drive):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    line_path = folder / "line.sp"
    line_path.write_text(line_text(wire))
    bench_path = folder / "bench.sp"
    bench_path.write_text(bench_text(line_path.name, drive))
    return bench_path


def line_figures(bench_path, vdd, mode="adaptive"):
    """Far-end delay and slew of both edges, and the RMS and peak of the line's current."""
    result = simulate(read_deck(bench_path), mode=mode, save=["src", "far"])
    wave = result.waveform
    figures = {}
    for edge in ("rise", "fall"):
        figures[f"delay_{edge}"] = delay_s(wave, "src", "far", edge, vdd)
        figures[f"slew_{edge}"] = slew_s(wave, "far", edge, vdd)
    current = line_current(wave, "vsense", *window_s(wave, "far", vdd))
    figures["rms"] = current.rms_a
    figures["peak"] = current.peak_a
    return figures


def change_pct(coarse, fine):
    return max(abs(fine[name] - coarse[name]) / coarse[name] * 100.0 for name in coarse)


def converge(layer, length_um, width_um, neighbours, spacing_um, drive, folder):
    """Segments doubled from 8 until no far-end or line-current figure moves by 0.5%."""
    folder = Path(folder)
    segments = MIN_SEGMENTS
    wire = line(layer, length_um, width_um, neighbours, spacing_um, segments)
    figures = line_figures(write_bench(folder / f"n{segments}", wire, drive), drive.vdd)
    history = [(segments, figures)]
    while True:
        if 2 * segments > MAX_SEGMENTS:
            raise LineError(f"the {layer.name} line's figures still move by {SEGMENT_CHANGE_PCT}% or more "
                            f"at {segments} segments")
        segments *= 2
        finer = line(layer, length_um, width_um, neighbours, spacing_um, segments)
        finer_figures = line_figures(write_bench(folder / f"n{segments}", finer, drive), drive.vdd)
        history.append((segments, finer_figures))
        if change_pct(figures, finer_figures) < SEGMENT_CHANGE_PCT:
            return wire, history
        wire, figures = finer, finer_figures
