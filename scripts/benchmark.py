import argparse
import json
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def child_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def wire_stage(corner: str) -> int:
    rows = []

    with tempfile.TemporaryDirectory(prefix="parload-bench-") as scratch:
        build = Path(scratch) / "build"
        before = child_seconds()
        subprocess.run([sys.executable, "-m", "parload", "run", "--build", str(build)], cwd=ROOT, check=True)
        total = child_seconds() - before
        for summary_path in sorted((build / "wire" / "report").glob("*_summary.json")):
            summary = json.loads(summary_path.read_text())
            layer = summary["layer"]
            rows.append((f"{layer} extraction", f"{summary['magic_runs']} Magic runs, "
                         f"{summary['structures_extracted']} structures", summary["core_seconds"]["extract"]))
            rows.append((f"{layer} fit", "leave-one-out over every split", summary["core_seconds"]["fit"]))
            rows.append((f"{layer} subregion study", f"{len(summary['splits'])} splits",
                         summary["core_seconds"]["study"]))
        rows.append(("whole build", "", total))

    # the playback runs against the build in the checkout, as the sign-off does
    before = child_seconds()
    result = subprocess.run(["signoff", "sim", "signoff/parload.toml", "wire", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    seconds = child_seconds() - before
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        return 1
    runs = re.findall(r"(\w+)_playback_ngspice_runs\s*=\s*(\d+)", result.stdout)
    count = ", ".join(f"{layer} {number} ngspice runs" for layer, number in runs) or "ngspice run count not printed"
    rows.append((f"playback at {corner} (signoff sim)", count, seconds))

    width = max(len(row[0]) for row in rows)
    for stage, count, seconds in rows:
        print(f"{stage:<{width}}  {seconds:8.1f} core-s  {count}")
    return 0


def solver_stage() -> int:
    from parload import rcline, spice
    from parload.solver import read_deck, simulate

    # 2 mm of minimum met1 between quiet neighbours, behind 100 ohm
    layer = rcline.load_layer("met1")
    drive = rcline.Drive(1.8, 20e-12, 100.0, 0.0, 20e-12, 3e-9, 6.1e-9, 1e-12)
    print(f"{'line':<14} {'run':<24} {'steps':>8} {'factorizations':>15} {'core-s':>8} {'steps / ngspice':>16} "
          f"{'core-s / ngspice':>17}")
    with tempfile.TemporaryDirectory(prefix="parload-bench-") as scratch:
        for segments in (100, 1000):
            wire = rcline.line(layer, 2000.0, 0.14, "two_sides", 0.14, segments)
            bench = rcline.write_bench(Path(scratch) / f"n{segments}", wire, drive)
            label = f"{segments} segments"

            # the deck caps every step at 1 ps for both tools; the second pair of runs
            # lifts it to a fiftieth of the span, where each tool's own error control sets the step
            free = bench.with_name("bench_free.sp")
            free.write_text(bench.read_text().replace(f" 0 {drive.step_s:.6e}\n", f" 0 {drive.stop_s / 50.0:.6e}\n"))
            pairs = [(bench, "", None), (free, ", no cap", None)]
            for path, cap, max_step in pairs:
                reference = spice.run_deck(path, path.parent / f"ngspice{cap.replace(', no cap', '_free')}",
                                           ["far"], ["vsense"])
                print(f"{label:<14} {'ngspice' + cap:<24} {reference.timepoints:>8} {'':>15} "
                      f"{reference.core_seconds:>8.2f}")
                for mode in ("fixed", "adaptive") if not cap else ("adaptive",):
                    result = simulate(read_deck(path), mode=mode, max_step_s=max_step, save=["far"])
                    print(f"{label:<14} {'solver, ' + mode + cap:<24} {result.steps:>8} {result.factorizations:>15} "
                          f"{result.core_seconds:>8.2f} {result.steps / reference.timepoints:>16.2f} "
                          f"{result.core_seconds / reference.core_seconds:>17.2f}")
    return 0


def driver_stage(sample: bool) -> int:
    # a fresh build folder, so that no table comes from the cache; the wire model is the checkout's
    wire = ROOT / "build" / "wire"
    if not (wire / "sky130_met1.json").is_file():
        print(f"{wire} holds no wire model; run parload run --stage wire first", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory(prefix="parload-bench-") as scratch:
        build = Path(scratch) / "build"
        build.mkdir()
        (build / "wire").symlink_to(wire)
        command = [sys.executable, "-m", "parload", "run", "--stage", "driver", "--build", str(build)]
        before = child_seconds()
        # a cell left out by the cellwire gate ends the run with status 1 after its summary is written
        status = subprocess.run(command + (["--sample"] if sample else []), cwd=ROOT).returncode
        total = child_seconds() - before
        summary_path = build / "driver" / "summary.json"
        if status not in (0, 1) or not summary_path.is_file():
            print(f"the driver stage ended with status {status} and no summary", file=sys.stderr)
            return 1
        summary = json.loads(summary_path.read_text())
    print(f"{'corner':<8} {'ngspice runs':>12} {'transients':>11} {'processes':>10} {'ngspice core-s':>15}")
    for corner, entry in summary["corners"].items():
        count = entry["count"]
        print(f"{corner:<8} {count['runs']:>12} {count['transients']:>11} {count['processes']:>10} "
              f"{count['core_seconds']:>15.1f}")
    print(f"whole driver stage, {'sample' if sample else 'full build'}: {total:.1f} core-s with the kit parse")
    for miss in summary.get("left_out", []):
        print(f"left out: {miss['cell']} at {miss['corner']}, cellwire worst {miss['worst_pct']:.2f}%")
    return status


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stage", choices=("wire", "solver", "driver", "all"), default="all")
    parser.add_argument("--sample", action="store_true", help="the driver stage of the CI sample")
    arguments = parser.parse_args()
    if arguments.stage in ("wire", "all") and wire_stage(arguments.corner):
        return 1
    if arguments.stage in ("solver", "all") and solver_stage():
        return 1
    if arguments.stage in ("driver", "all"):
        return driver_stage(arguments.sample)
    return 0


if __name__ == "__main__":
    sys.exit(main())
