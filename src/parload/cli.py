import argparse
import sys
from pathlib import Path

from parload.config import ROOT


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="parload")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="build the wire model, the driver tables, the char tables, the load "
                                          "limits, the Liberty and their reports")
    run.add_argument("--sample", action="store_true",
                     help="the CI sample: the wire model, the driver tables that the cellwire bench reads, and "
                          "the char and limits stages on the committed grid without the midpoint study")
    run.add_argument("--stage", choices=["wire", "driver", "char", "limits", "all"], default="all",
                     help="wire: the wire model; driver: the driver tables and, in the full build, the cellwire "
                          "comparisons; char: the char tables alone, which writes no Liberty; limits: the char stage "
                          "from its cache, the load limits and the Liberty; all: every stage and the Liberty")
    run.add_argument("--layer", action="append", help="layer to build (default: every layer of config/wire.toml)")
    run.add_argument("--fit-only", action="store_true", help="refit from the store; a structure missing from it is an error")
    run.add_argument("--build", type=Path, default=ROOT / "build")

    bench = commands.add_parser("bench", help="a sign-off bench command")
    bench.add_argument("name", choices=["wire", "cellwire", "em"])
    bench.add_argument("--cell", help="the cell of the cellwire or em bench")
    bench.add_argument("--build", type=Path, default=ROOT / "build")

    pending = commands.add_parser("pending", help="print signoff/pending and fail on an accuracy row")
    pending.add_argument("--path", type=Path, default=ROOT / "signoff" / "pending")

    median = commands.add_parser("median", help="the kit median per cell and corner from the sign-off's report")
    median.add_argument("--config", type=Path, default=ROOT / "signoff" / "parload.toml",
                        help="the sign-off configuration, whose name and corners with a lib are judged")
    median.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    median.add_argument("--report", type=Path, default=ROOT / "build" / "char" / "kit_median.md")

    cause = commands.add_parser("cause", help="the cause study of a cell's difference from the kit: its tables on the "
                                              "CDL, the C-only and the RC extraction and other models, its device sizes, "
                                              "its internal nodes and a buffer-shaped input")
    cause.add_argument("--cell", action="append", help="full cell name (default: both xor2_1 cells)")
    cause.add_argument("--corner", action="append", help="corner (default: every corner of config/cells.toml)")
    cause.add_argument("--build", type=Path, default=ROOT / "build")

    samples = commands.add_parser("samples", help="copy the built views that samples/ holds over the committed ones")
    samples.add_argument("--build", type=Path, default=ROOT / "build")

    arguments = parser.parse_args(argv)

    if arguments.command == "run":
        from parload import flow
        return flow.run(arguments.build, arguments.sample, arguments.stage, arguments.layer, arguments.fit_only)

    if arguments.command == "cause":
        from parload.char import cause
        from parload.config import load_cell_config
        cells = arguments.cell or load_cell_config().full_names(("xor2_1",))
        corners = arguments.corner or list(load_cell_config().corners)
        cause.run(cells, corners, arguments.build)
        return 0

    if arguments.command == "bench":
        if arguments.name in ("cellwire", "em") and not arguments.cell:
            parser.error(f"bench {arguments.name} needs --cell")
        if arguments.name == "cellwire":
            from parload.benches import cellwire
            return cellwire.bench(arguments.cell, arguments.build)
        if arguments.name == "em":
            from parload.benches import em
            return em.bench(arguments.cell, arguments.build)
        from parload.benches import wire
        return wire.main(arguments.build)

    if arguments.command == "pending":
        return print_pending(arguments.path)

    if arguments.command == "median":
        return median_check(arguments.config, arguments.pending, arguments.report)

    if arguments.command == "samples":
        from parload.char.samples import copy_samples
        for path in copy_samples(arguments.build):
            print(f"wrote {path}")
        return 0

    return 2


def print_pending(path: Path) -> int:
    from parload.pending import accuracy_rows, read_pending

    rows = read_pending(path)
    print(f"signoff/pending: {len(rows)} rows")
    for row in rows:
        print(f"  {row.key}  {row.reason}")
    accuracy = accuracy_rows(rows)
    for row in accuracy:
        print(f"error: accuracy row on the pending list: {row.key} (line {row.line})", file=sys.stderr)
    return 1 if accuracy else 0


def median_check(config_path: Path, pending_path: Path, report_path: Path) -> int:
    import json
    import tomllib

    from parload.char.median import check, report_markdown
    from parload.config import load_cell_config
    from parload.pending import read_pending

    # the configuration's own corners with a lib; its locked include holds no lib
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    name = config.get("name", config_path.stem)
    judged = {corner["name"] for corner in config.get("corner", []) if corner.get("lib")}
    corners = list(load_cell_config().corners)
    unjudged = tuple(corner for corner in corners if corner not in judged)
    signoff_dir = ROOT / "build" / "signoff" / name
    summary_path = ROOT / "build" / "char" / "summary.json"
    summary = json.loads(summary_path.read_text()) if summary_path.is_file() else None
    report = check(signoff_dir, corners, read_pending(pending_path), name, unjudged=unjudged, char_summary=summary)
    text = report_markdown(report)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(text)
    print(text)
    for problem in report.problems:
        print(f"error: {problem}", file=sys.stderr)
    return 0 if report.ok else 1


if __name__ == "__main__":
    sys.exit(main())
