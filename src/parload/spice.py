import math
import os
import re
import subprocess
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, TypeVar

import numpy as np

from parload import kitfiles
from parload.config import Corner
from parload.measure import Waveform

RUN_DECK = "run.sp"
RUN_LOG = "run.log"
RUN_DATA = "run.data"

# the kit's ngspice init, as the sign-off runs it; then one thread per process, as the cores are shared
KIT_INIT = Path("sky130A/libs.tech/combined/spinit")
THREADS = "set num_threads=1\n"

RELTOL = 1e-4

LOG_FAILURES = re.compile(r"\berror\b|warning.*(singular|ignored)|timestep too small|aborted", re.IGNORECASE)
ACCEPTED = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)\s*$")
BEHAVIOUR = re.compile(r"^\s*set\s+ngbehavior\s*=\s*(\S+)\s*$", re.IGNORECASE)
MODES = re.compile(r"^\s*(?:Note:\s*)?Compatibility modes selected:\s*(.*?)\s*$")

COMBINED_LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")

Result = TypeVar("Result")


class SpiceError(RuntimeError):
    pass


class CompatibilityModeError(SpiceError):
    pass


@dataclass(frozen=True)
class SpiceRun:
    waveform: Waveform
    log_path: Path
    core_seconds: float
    timepoints: int


@dataclass(frozen=True)
class NgspiceRun:
    log_path: Path
    log: str
    core_seconds: float


# ngspice init

def kit_init() -> str:
    path = kitfiles.pdk_root() / KIT_INIT
    if not path.is_file():
        raise SpiceError(f"{path}: the kit's ngspice init is missing")
    return path.read_text()


def spiceinit_text(init: str | None = None) -> str:
    init = kit_init() if init is None else init
    return init + ("" if init.endswith("\n") else "\n") + THREADS


def init_mode(init: str) -> str:
    """The compatibility mode that an init sets, as ngspice's log spells it without spaces."""
    modes = [match.group(1).lower() for match in map(BEHAVIOUR.match, init.splitlines()) if match]
    if not modes:
        raise CompatibilityModeError("the kit's ngspice init sets no ngbehavior")
    return modes[-1]


def check_mode(log: str, expected: str) -> None:
    selected = [match.group(1) for match in map(MODES.match, log.splitlines()) if match]
    if not selected:
        raise CompatibilityModeError(f"the log shows no compatibility mode, where the kit's init sets "
                                     f"ngbehavior={expected}")
    for modes in selected:
        if "".join(modes.split()).lower() != expected:
            raise CompatibilityModeError(f"the log shows compatibility modes {modes!r}, where the kit's init sets "
                                         f"ngbehavior={expected}")


# corner models

def model_header(corner: Corner, library: Path | None = None) -> str:
    library = Path(library) if library else kitfiles.pdk_root() / COMBINED_LIBRARY
    for name, value in (("vdd", corner.vdd), ("temp", corner.temp)):
        if not math.isfinite(value):
            raise ValueError(f"corner {corner.name}: {name} {value!r} is not a finite number")
    if corner.vdd <= 0:
        raise ValueError(f"corner {corner.name}: vdd {corner.vdd!r} is not positive")
    if not library.is_file():
        raise SpiceError(f"{library}: the model library is missing")
    lines = library.read_text(errors="replace").splitlines()

    # section
    starts = [number for number, line in enumerate(lines, start=1)
              if [word.lower() for word in line.split()] == [".lib", corner.process.lower()]]
    if not starts:
        raise SpiceError(f"{library}: no section .lib {corner.process}")
    if len(starts) > 1:
        raise SpiceError(f"{library} lines {', '.join(map(str, starts))}: section .lib {corner.process} is given twice")
    start = starts[0]
    end = next((number for number, line in enumerate(lines[start:], start=start + 1)
                if line.split()[:1] and line.split()[0].lower() == ".endl"), None)
    if end is None:
        raise SpiceError(f"{library} line {start}: section .lib {corner.process} has no .endl")
    closing = lines[end - 1].split()[1:]
    if closing and closing[0].lower() != corner.process.lower():
        raise SpiceError(f"{library} line {end}: {lines[end - 1].strip()!r} closes section .lib {corner.process}")

    # cards
    header = [f"* sky130A models, process {corner.process}, {corner.temp:g} C, vdd {corner.vdd:.9g} V"]
    for number in range(start + 1, end):
        line = lines[number - 1].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        card = words[0].lower()
        if card == ".param":
            header.append(line)
        elif card in (".include", ".inc"):
            if len(words) != 2:
                raise SpiceError(f"{library} line {number}: {line!r} does not name exactly one file")
            included = library.parent / words[1].strip("\"'")
            if not included.is_file():
                raise SpiceError(f"{library} line {number}: included file {included} is missing")
            header.append(f'.include "{os.path.abspath(included)}"')
        else:
            raise SpiceError(f"{library} line {number}: card {line!r} in section .lib {corner.process} "
                             "is neither .param nor .include")
    header += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:.9g}"]
    return "\n".join(header) + "\n"


# one ngspice process

def run_ngspice(deck: Path, what: str, handled: re.Pattern | None = None) -> NgspiceRun:
    deck = Path(deck).resolve()
    log_path = deck.with_suffix(".log")

    def fail(reason: str) -> SpiceError:
        return SpiceError(f"{what}: ngspice on {deck}: {reason} (log {log_path})")

    if not deck.is_file():
        raise SpiceError(f"{what}: ngspice on {deck}: the deck is missing")
    init = kit_init()
    expected = init_mode(init)
    (deck.parent / ".spiceinit").write_text(spiceinit_text(init))
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # wait4 gives the rusage of this child alone, as other threads run ngspice at the same time
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
            try:
                _, status, usage = os.wait4(process.pid, 0)
            except BaseException:
                process.kill()
                process.wait()
                raise
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise fail("ngspice is not on PATH") from None
    core_seconds = usage.ru_utime + usage.ru_stime

    text = log_path.read_text(errors="replace")
    lines = text.splitlines()
    for number, line in enumerate(lines, start=1):
        if LOG_FAILURES.search(line) and not (handled and handled.search(line)):
            # ngspice gives the card that failed on the line after a colon
            detail = lines[number].strip() if line.rstrip().endswith(":") and number < len(lines) else ""
            raise fail(f"log line {number}: {(line.strip() + ' ' + detail).strip()!r}")
    if process.returncode != 0:
        raise fail(f"exit status {process.returncode}")
    try:
        check_mode(text, expected)
    except CompatibilityModeError as error:
        raise CompatibilityModeError(f"{what}: ngspice on {deck}: {error} (log {log_path})") from None
    return NgspiceRun(log_path=log_path, log=text, core_seconds=core_seconds)


# pool

def workers() -> int:
    return len(os.sched_getaffinity(0))


# run_all has an argument of the same name
affinity_workers = workers


def run_all(jobs: list[Callable[[], Result]], workers: int | None = None) -> list[Result]:
    jobs = list(jobs)
    size = affinity_workers() if workers is None else workers
    if not (isinstance(size, int) and size > 0):
        raise ValueError(f"workers must be a positive integer, got {size!r}")

    # after the first failure no job starts, and the running ones end before the error is raised
    failures = []
    lock = threading.Lock()

    def guarded(job: Callable[[], Result]) -> Callable[[], Result | None]:
        def run():
            if failures:
                return None
            try:
                return job()
            except BaseException as error:
                with lock:
                    failures.append(error)
                raise
        return run

    pool = ThreadPoolExecutor(max_workers=size)
    try:
        futures = [pool.submit(guarded(job)) for job in jobs]
        wait(futures, return_when=FIRST_EXCEPTION)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    if failures:
        raise failures[0]
    return [future.result() for future in futures]


# run counts

class RunCount:
    def __init__(self, stage: str, corner: str):
        self.stage = stage
        self.corner = corner
        self.processes = 0
        self.transients = 0
        self.runs = 0
        self.core_seconds = 0.0
        self.budget: tuple[int, int] | None = None
        self._tenth = 0
        self._lock = threading.Lock()

    def set_budget(self, processes: int, runs: int) -> None:
        for name, value in (("processes", processes), ("runs", runs)):
            if not (isinstance(value, int) and not isinstance(value, bool) and value > 0):
                raise ValueError(f"{self.stage} {self.corner}: a budget of {value!r} {name} is not a whole number "
                                 "above 0")
        with self._lock:
            self.budget = (processes, runs)
            self._tenth = self.processes * 10 // processes

    def add(self, processes: int = 0, transients: int = 0, runs: int = 0, core_seconds: float = 0.0) -> None:
        for name, value in (("processes", processes), ("transients", transients), ("runs", runs)):
            if not (isinstance(value, int) and value >= 0):
                raise ValueError(f"{name} must be a whole number not below 0, got {value!r}")
        if not (isinstance(core_seconds, (int, float)) and math.isfinite(core_seconds) and core_seconds >= 0):
            raise ValueError(f"core_seconds must be a finite number not below 0, got {core_seconds!r}")
        with self._lock:
            self.processes += processes
            self.transients += transients
            self.runs += runs
            self.core_seconds += core_seconds
            line = self._progress()
        if line:
            print(line, flush=True)

    def _progress(self) -> str | None:
        """A line each time the processes done cross another tenth of the budget, and none without one."""
        if self.budget is None:
            return None
        processes, runs = self.budget
        tenth = self.processes * 10 // processes
        if tenth <= self._tenth:
            return None
        self._tenth = tenth
        line = (f"{self.stage} {self.corner}: {self.processes} of {processes} processes, {self.runs} of {runs} runs, "
                f"{self.core_seconds:.0f} core-s")
        if self.processes > processes or self.runs > runs:
            line += ", past the budget"
        return line

    def as_dict(self) -> dict:
        with self._lock:
            return {"stage": self.stage, "corner": self.corner, "processes": self.processes,
                    "transients": self.transients, "runs": self.runs, "core_seconds": self.core_seconds}

    def line(self) -> str:
        count = self.as_dict()
        return (f"{self.stage} {self.corner}: {count['runs']} runs in {count['transients']} transients, "
                f"{count['processes']} ngspice processes, {count['core_seconds']:.1f} core-s")


def run_deck(deck: Path, run_dir: Path, nodes: list[str], sources: list[str], what: str | None = None) -> SpiceRun:
    deck = Path(deck).resolve()
    run_dir = Path(run_dir)
    log_path = run_dir / RUN_LOG
    what = what or deck.name

    def fail(reason: str) -> SpiceError:
        return SpiceError(f"{what}: ngspice on {deck}: {reason} (log {log_path})")

    if not deck.is_file():
        raise SpiceError(f"{what}: ngspice on {deck}: the deck is missing")
    # ngspice parses the first line of an included file as a card, not as a title
    first = deck.read_text().split("\n", 1)[0].strip()
    if first and not first.startswith("*"):
        raise SpiceError(f"{what}: ngspice on {deck}: the title line {first!r} must begin with '*' to be included")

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
    run = run_ngspice(run_dir / RUN_DECK, what)

    # log
    counts = [int(match.group(1)) for match in map(ACCEPTED.match, run.log.splitlines()) if match]
    if len(counts) != 1:
        raise fail(f"{len(counts)} counts of accepted time points in the log, not one")

    try:
        waveform = read_data(data_path, nodes, sources)
    except SpiceError as error:
        raise fail(str(error)) from None
    return SpiceRun(waveform=waveform, log_path=run.log_path, core_seconds=run.core_seconds, timepoints=counts[0])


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
