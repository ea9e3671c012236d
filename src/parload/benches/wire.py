import json
import math
import os
import sys
from pathlib import Path

from parload.benches.playback import noload_delays, playback
from parload.config import layer as config_layer
from parload.spice import RunCount
from parload.config import load_cell_config, load_wire_config
from parload.wire import report
from parload.wire.deck import Structure, structure_key
from parload.wire.extract import tool_versions
from parload.wire.grid import edge_tables, layer_grids, structures, tables
from parload.wire.model import WireModel
from parload.wire.store import Store

PLAYBACK_LENGTH_UM = 1000.0


class BenchError(RuntimeError):
    pass


def environment() -> dict:
    needed = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"the sign-off environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in needed}


def print_counts(count: RunCount) -> None:
    counted = count.as_dict()
    print(f"ngspice_processes = {counted['processes']}")
    print(f"ngspice_runs = {counted['runs']}")


def signoff_corner(env: dict):
    """The configured corner that the sign-off names, whose supply must be the one it gives."""
    corner = load_cell_config().corner(env["SIGNOFF_CORNER"])
    if not math.isclose(float(env["SIGNOFF_VDD"]), corner.vdd, rel_tol=1e-9):
        raise BenchError(f"SIGNOFF_VDD {env['SIGNOFF_VDD']} is not the {corner.name} supply {corner.vdd}")
    return corner


def stored_caps(store: Store, wanted: list[Structure]) -> dict[Structure, dict]:
    versions = tool_versions()
    caps = {}
    missing = []
    for structure in wanted:
        entry = store.get(structure_key(structure.deck(), versions["magic"], versions["extraction_sha256"]))
        if entry is None:
            missing.append(structure.cell_name())
        else:
            caps[structure] = entry["caps_ff"]
    if missing:
        raise BenchError(f"{len(missing)} structures are not in the store, first {missing[0]}; run parload run")
    return caps


def playback_points(model: WireModel, grids, truth: dict) -> list[dict]:
    points = []
    for index, (spacing, width) in enumerate(zip(grids.held_spacings_um, grids.held_widths_um)):
        points.append({
            "width_um": width,
            "spacing_um": spacing,
            "extracted_af_per_um": float(truth["inner_total"][index, index]),
            "model_af_per_um": model.inner_total(spacing, width),
        })
    return points


def run_layer(build: Path, config: dict, name: str, env: dict, store: Store, noload: dict) -> dict:
    layer = config_layer(config, name)
    grids = layer_grids(layer, config["grid"])
    model = WireModel.load(build / "wire" / f"sky130_{name}.json")

    caps = stored_caps(store, structures(layer, grids))
    measured = tables(layer, grids, caps, held=True)
    truth = {quantity: measured[quantity] for quantity in report.TRUTH_QUANTITIES}
    edges = edge_tables(layer, grids, caps)

    figures, _ = report.holdout_figures(model, grids, truth, edges)
    run_dir = Path(env["SIGNOFF_DIR"]) / f"playback_{name}"
    result = playback(Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_HEADER"]), float(env["SIGNOFF_VDD"]),
                      playback_points(model, grids, truth), layer.rsq_ohm, PLAYBACK_LENGTH_UM, run_dir,
                      noload=noload, corner=env["SIGNOFF_CORNER"])
    (run_dir / "playback.json").write_text(json.dumps(result, indent=1, default=str))
    chosen = [score for score in model.cv_scores if tuple(score["split"]) == model.split]
    if len(chosen) != 1:
        raise BenchError(f"{name}: the model's split {model.split} has no single leave-one-out score")
    figures["split_cv"] = abs(chosen[0]["worst_pct"])
    figures["playback"] = abs(result["worst_pct"])
    figures["segments"] = result["segments"]
    figures["ngspice_runs"] = len(result["runs"])
    return figures


def main(build: Path) -> int:
    try:
        env = environment()
        config = load_wire_config()
        store_path = build / "store" / "parasitics.sqlite"
        if not store_path.is_file():
            raise BenchError(f"{store_path} is missing; run parload run")
        noload_count = RunCount("playback", env["SIGNOFF_CORNER"])
        noload, runs = noload_delays(Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_HEADER"]),
                                     float(env["SIGNOFF_VDD"]), Path(env["SIGNOFF_DIR"]) / "playback_noload",
                                     noload_count)
        print(f"playback_noload_rise_ps = {noload['rise']:.4f}")
        print(f"playback_noload_fall_ps = {noload['fall']:.4f}")
        print(f"playback_noload_ngspice_runs = {len(runs)}")
        with Store(store_path) as store:
            for entry in config["layer"]:
                name = entry["name"]
                figures = run_layer(build, config, name, env, store, noload)
                print(f"{name}_holdout_worst_pct = {figures['worst']:.4f}")
                print(f"{name}_holdout_inner_worst_pct = {figures['inner_total']:.4f}")
                print(f"{name}_holdout_edge_worst_pct = {figures['edge_total']:.4f}")
                print(f"{name}_holdout_isolated_worst_pct = {figures['ciso']:.4f}")
                print(f"{name}_holdout_range_edges_worst_pct = {figures['edges']:.4f}")
                print(f"{name}_holdout_inner_median_pct = {figures['median_inner']:.4f}")
                print(f"{name}_holdout_edge_median_pct = {figures['median_edge']:.4f}")
                print(f"{name}_split_cv_worst_pct = {figures['split_cv']:.4f}")
                print(f"{name}_playback_delay_worst_pct = {figures['playback']:.4f}")
                print(f"{name}_playback_segments = {figures['segments']}")
                print(f"{name}_playback_ngspice_runs = {figures['ngspice_runs']}")
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
