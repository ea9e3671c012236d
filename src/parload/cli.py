import argparse
import sys
from pathlib import Path

from parload.config import ROOT


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="parload")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="build the wire model, the driver tables and their reports")
    run.add_argument("--sample", action="store_true",
                     help="the CI sample: the wire model, and the driver tables that the cellwire bench reads")
    run.add_argument("--stage", choices=["wire", "driver", "all"], default="all")
    run.add_argument("--layer", action="append", help="layer to build (default: every layer of config/wire.toml)")
    run.add_argument("--fit-only", action="store_true", help="refit from the store; a structure missing from it is an error")
    run.add_argument("--build", type=Path, default=ROOT / "build")

    bench = commands.add_parser("bench", help="a sign-off bench command")
    bench.add_argument("name", choices=["wire", "cellwire"])
    bench.add_argument("--cell", help="the cell of the cellwire bench")
    bench.add_argument("--build", type=Path, default=ROOT / "build")

    pending = commands.add_parser("pending", help="print signoff/pending and fail on an accuracy row")
    pending.add_argument("--path", type=Path, default=ROOT / "signoff" / "pending")

    arguments = parser.parse_args(argv)

    if arguments.command == "run":
        if arguments.stage in ("wire", "all"):
            from parload.wire import build
            build.run(arguments.build, arguments.layer, fit_only=arguments.fit_only)
        if arguments.stage in ("driver", "all"):
            from parload.driver import build as driver_build
            from parload.pending import read_pending
            summary = driver_build.run(arguments.build, sample=arguments.sample)
            keys = {row.key for row in read_pending(ROOT / "signoff" / "pending")}
            problems = driver_build.unlisted(summary, keys)
            for problem in problems:
                print(f"error: {problem}", file=sys.stderr)
            return 1 if problems else 0
        return 0

    if arguments.command == "bench":
        if arguments.name == "cellwire":
            if not arguments.cell:
                parser.error("bench cellwire needs --cell")
            from parload import cellwire
            return cellwire.bench(arguments.cell, arguments.build)
        from parload.wire import bench as wire_bench
        return wire_bench.main(arguments.build)

    if arguments.command == "pending":
        return print_pending(arguments.path)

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


if __name__ == "__main__":
    sys.exit(main())
