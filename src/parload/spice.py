import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from parload.measure import Waveform

RUN_DECK = "run.sp"
RUN_LOG = "run.log"
RUN_DATA = "run.data"

# one thread per ngspice process, as the cores are shared between runs
SPICEINIT = "set num_threads=1\n"

RELTOL = 1e-4

LOG_FAILURES = re.compile(r"\berror\b|warning.*(singular|ignored)|timestep too small|aborted", re.IGNORECASE)
ACCEPTED = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)\s*$")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class SpiceRun:
    waveform: Waveform
    log_path: Path
    core_seconds: float
    timepoints: int


def run_deck(deck: Path, run_dir: Path, nodes: list[str], sources: list[str]) -> SpiceRun:
    deck = Path(deck).resolve()
    run_dir = Path(run_dir)
    log_path = run_dir / RUN_LOG

    def fail(reason: str) -> SpiceError:
        return SpiceError(f"ngspice on {deck}: {reason} (log {log_path})")

    if not deck.is_file():
        raise SpiceError(f"ngspice on {deck}: the deck is missing")
    # ngspice parses the first line of an included file as a card, not as a title
    first = deck.read_text().split("\n", 1)[0].strip()
    if first and not first.startswith("*"):
        raise SpiceError(f"ngspice on {deck}: the title line {first!r} must begin with '*' to be included")

    nodes = [node.lower() for node in nodes]
    sources = [source.lower() for source in sources]
    vectors = [f"v({node})" for node in nodes] + [f"i({source})" for source in sources]
    if not vectors:
        raise ValueError("no node or source asked for")
    if len(set(vectors)) != len(vectors):
        raise ValueError(f"a vector is asked for twice: {' '.join(vectors)}")

    # run file
    run_dir.mkdir(parents=True, exist_ok=True)
    data_path = run_dir / RUN_DATA
    data_path.unlink(missing_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / RUN_DECK).write_text(
        f"* parload ngspice run of {deck.name}\n"
        f'.include "{deck}"\n'
        f".option reltol={RELTOL:g}\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "set numdgt=15\n"
        "run\n"
        "rusage accept\n"
        f"wrdata {RUN_DATA} {' '.join(vectors)}\n"
        ".endc\n"
        ".end\n")

    # ngspice
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", RUN_DECK], cwd=run_dir, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise fail("ngspice is not on PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # log
    counts = []
    lines = log_path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, start=1):
        if LOG_FAILURES.search(line):
            # ngspice gives the card that failed on the line after a colon
            detail = lines[number].strip() if line.rstrip().endswith(":") and number < len(lines) else ""
            raise fail(f"log line {number}: {line.strip()} {detail}".rstrip())
        match = ACCEPTED.match(line)
        if match:
            counts.append(int(match.group(1)))
    if result.returncode != 0:
        raise fail(f"exit status {result.returncode}")
    if len(counts) != 1:
        raise fail(f"{len(counts)} counts of accepted time points in the log, not one")

    try:
        waveform = read_data(data_path, nodes, sources)
    except SpiceError as error:
        raise fail(str(error)) from None
    return SpiceRun(waveform=waveform, log_path=log_path, core_seconds=core_seconds, timepoints=counts[0])


def read_data(path: Path, nodes: list[str], sources: list[str]) -> Waveform:
    if not path.is_file():
        raise SpiceError(f"no output file {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SpiceError(f"output file {path.name} is empty")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise SpiceError(f"output header {lines[0].strip()!r} does not begin with time")
    columns = {name: index for index, name in enumerate(header)}
    wanted = [f"v({node})" for node in nodes] + [f"i({source})" for source in sources]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise SpiceError(f"output header lacks {' '.join(missing)}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path.name} line {number} does not parse: {line.strip()!r}") from None
        if len(row) != len(header):
            raise SpiceError(f"{path.name} line {number} has {len(row)} values for {len(header)} columns")
        if not all(math.isfinite(value) for value in row):
            raise SpiceError(f"{path.name} line {number} holds a value that is not finite: {line.strip()!r}")
        if rows and row[0] <= rows[-1][0]:
            # an exact copy of the row before, as at a breakpoint, is dropped
            if row == rows[-1]:
                continue
            raise SpiceError(f"{path.name} line {number}: time {row[0]!r} does not follow {rows[-1][0]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise SpiceError(f"output file {path.name} holds {len(rows)} time points")

    table = np.array(rows)
    return Waveform(
        time_s=table[:, 0],
        voltages={node: table[:, columns[f"v({node})"]] for node in nodes},
        currents={source: table[:, columns[f"i({source})"]] for source in sources},
    )
