import math
import os
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from parload import kitfiles, spice
from parload.config import Corner
from parload.measure import crossing_s, line_current
from parload.spice import RunCount, SpiceError, model_header, read_data, run_all, run_deck, run_ngspice

CASES = Path(__file__).parent / "cases" / "spice"
RC_LINE = CASES / "rc_line.sp"
SMALL_LIBRARY = CASES / "combined" / "sky130.lib.spice"

# rc_line.sp by hand: 1.8 V ramp of 10 ps from 1 ns into 1 kohm + 1 kohm and 1 pF
VDD = 1.8
START_S = 1e-9
RAMP_S = 10e-12
TAU_S = 2e-9
LOAD_F = 1e-12
TOTAL_OHM = 2e3
STOP_S = 20e-9
# a straight ramp of length T delays the exponential by tau * ln((tau / T) (exp(T / tau) - 1)), about T / 2
RAMP_FACTOR = TAU_S / RAMP_S * math.expm1(RAMP_S / TAU_S)


def far_end_hand(time_s: float) -> float:
    return VDD * (1.0 - RAMP_FACTOR * math.exp(-(time_s - START_S) / TAU_S))


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    return run_deck(RC_LINE, tmp_path_factory.mktemp("rc_line"), ["in", "drv", "XLINE.N1"], ["vsense"])


# rc section against the closed form

def test_far_end_voltages(rc_run):
    waveform = rc_run.waveform
    for time_s in (2e-9, 3e-9, 5e-9, 10e-9):
        assert np.interp(time_s, waveform.time_s, waveform.voltage("xline.n1")) == pytest.approx(
            far_end_hand(time_s), rel=1e-5)


def test_settled_voltage(rc_run):
    waveform = rc_run.waveform
    assert waveform.time_s[-1] == pytest.approx(STOP_S, rel=1e-12)
    assert waveform.voltage("xline.n1")[-1] == pytest.approx(far_end_hand(STOP_S), rel=1e-5)


def test_time_constant(rc_run):
    waveform = rc_run.waveform
    crossing = crossing_s(waveform.time_s, waveform.voltage("xline.n1"), VDD * (1.0 - math.exp(-1.0)), "rise")
    assert crossing - START_S == pytest.approx(TAU_S, rel=0.01)


def test_sense_current(rc_run):
    waveform = rc_run.waveform
    current = waveform.current("vsense")
    charging = waveform.time_s > START_S
    assert np.all(current[charging] > 0)
    expected = (waveform.voltage("in") - waveform.voltage("xline.n1")) / TOTAL_OHM
    assert np.allclose(current, expected, rtol=1e-6, atol=1e-12)
    assert np.allclose(waveform.voltage("drv"), (waveform.voltage("in") + waveform.voltage("xline.n1")) / 2)


def test_line_charge(rc_run):
    waveform = rc_run.waveform
    figures = line_current(waveform, "vsense", 0.0, STOP_S)
    charge_c = LOAD_F * far_end_hand(STOP_S)
    assert figures.average_a * STOP_S == pytest.approx(charge_c, rel=1e-5)
    assert figures.peak_a == pytest.approx((VDD - far_end_hand(START_S + RAMP_S)) / TOTAL_OHM, rel=1e-5)


def test_run_files_and_counts(rc_run):
    run_dir = rc_run.log_path.parent
    assert rc_run.log_path.name == "run.log"
    assert (run_dir / ".spiceinit").read_text() == spice.kit_init() + "set num_threads=1\n"
    assert f'.include "{RC_LINE.resolve()}"' in (run_dir / "run.sp").read_text()
    assert rc_run.timepoints == len(rc_run.waveform.time_s)
    assert rc_run.core_seconds > 0


# failures

def test_rejected_deck(tmp_path):
    with pytest.raises(SpiceError, match=r"rejected\.sp.*Error.*run\.log"):
        run_deck(CASES / "rejected.sp", tmp_path, ["drv"], [])


def test_missing_node_after_good_run(tmp_path):
    run_deck(RC_LINE, tmp_path, ["xline.n1"], [])
    with pytest.raises(SpiceError, match=r"no such vector xline\.n9"):
        run_deck(RC_LINE, tmp_path, ["xline.n9"], [])


def test_missing_source(tmp_path):
    with pytest.raises(SpiceError, match="vdrive"):
        run_deck(RC_LINE, tmp_path, [], ["vdrive"])


def test_singular_matrix(tmp_path):
    with pytest.raises(SpiceError, match="singular"):
        run_deck(CASES / "singular.sp", tmp_path, ["mid"], [])


def test_title_not_a_comment(tmp_path):
    with pytest.raises(SpiceError, match="title line"):
        run_deck(CASES / "bare_title.sp", tmp_path, ["drv"], [])


def test_missing_deck(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        run_deck(CASES / "nodeck.sp", tmp_path, ["drv"], [])


def test_ngspice_not_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        run_deck(RC_LINE, tmp_path, ["drv"], [])


# output file

HEADER = " time                   v(a)                   i(vs)\n"


def data_file(tmp_path, rows: str, header: str = HEADER) -> Path:
    path = tmp_path / "run.data"
    path.write_text(header + rows)
    return path


def test_exact_duplicate_row_dropped(tmp_path):
    path = data_file(tmp_path, " 0 0 0\n 1e-9 0.5 1e-3\n 1e-9 0.5 1e-3\n 2e-9 1 0\n")
    waveform = read_data(path, ["a"], ["vs"])
    assert list(waveform.time_s) == [0.0, 1e-9, 2e-9]
    assert list(waveform.current("vs")) == [0.0, 1e-3, 0.0]


def test_duplicate_time_with_other_values(tmp_path):
    path = data_file(tmp_path, " 0 0 0\n 1e-9 0.5 1e-3\n 1e-9 0.6 1e-3\n 2e-9 1 0\n")
    with pytest.raises(SpiceError, match="line 4: time"):
        read_data(path, ["a"], ["vs"])


def test_falling_time(tmp_path):
    path = data_file(tmp_path, " 0 0 0\n 2e-9 0.5 1e-3\n 1e-9 0.6 1e-3\n")
    with pytest.raises(SpiceError, match="does not follow"):
        read_data(path, ["a"], ["vs"])


@pytest.mark.parametrize("row", [" 1e-9 nan 0\n", " 1e-9 0.5 inf\n"])
def test_non_finite_value(tmp_path, row):
    with pytest.raises(SpiceError, match="not finite"):
        read_data(data_file(tmp_path, " 0 0 0\n" + row), ["a"], ["vs"])


@pytest.mark.parametrize("row", [" 1e-9 0.5x 0\n", " 1e-9 0.5\n", "\n"])
def test_garbled_row(tmp_path, row):
    with pytest.raises(SpiceError, match="line 3"):
        read_data(data_file(tmp_path, " 0 0 0\n" + row + " 2e-9 1 0\n"), ["a"], ["vs"])


def test_header_lacks_vector(tmp_path):
    with pytest.raises(SpiceError, match=r"lacks v\(b\)"):
        read_data(data_file(tmp_path, " 0 0 0\n 1e-9 1 0\n"), ["a", "b"], ["vs"])


def test_header_without_time(tmp_path):
    with pytest.raises(SpiceError, match="begin with time"):
        read_data(data_file(tmp_path, " 0 0 0\n", header=" 0 0 0\n"), ["a"], ["vs"])


def test_empty_and_missing_output(tmp_path):
    with pytest.raises(SpiceError, match="empty"):
        read_data(data_file(tmp_path, "", header=""), ["a"], [])
    with pytest.raises(SpiceError, match="1 time points"):
        read_data(data_file(tmp_path, " 0 0 0\n"), ["a"], [])
    with pytest.raises(SpiceError, match="no output file"):
        read_data(tmp_path / "none.data", ["a"], [])


# corner models

TT = Corner("tt", "tt", 1.8, 25.0, "tt_025C_1v80")

# section .lib tt of the combined sky130A library, read by hand
TT_PARAMS = [
    ".param MC_MM_SWITCH=0",
    ".param MC_PR_SWITCH=0",
    ".param corner_factor=1",
    ".param process_mc_factor=1",
    ".param mismatch_factor=1",
]
TT_INCLUDES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

NFET_DECK = """* nfet pull-down into 10 kohm at the tt corner
.include "{header}"
vdd vdd 0 {{vdd}}
vgate g 0 pwl(0 0 1n 0 1.1n {{vdd}})
rload vdd d 10k
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.tran 10p 3n
.end
"""


def small_corner(process: str) -> Corner:
    return Corner(process, process, 1.8, 25.0, process)


def library_line(card: str, after: str) -> int:
    lines = SMALL_LIBRARY.read_text().splitlines()
    start = lines.index(after)
    return lines.index(card, start) + 1


def test_tt_header_against_section():
    combined = kitfiles.pdk_root() / "sky130A/libs.tech/combined"
    lines = model_header(TT).splitlines()
    assert lines[0].startswith("*")
    assert [line for line in lines if line.startswith(".param")][:-1] == TT_PARAMS
    assert [line for line in lines if line.startswith(".include")] == [
        f'.include "{combined / name}"' for name in TT_INCLUDES]
    assert lines[-2:] == [".temp 25", ".param vdd=1.8"]
    assert len(lines) == 1 + len(TT_PARAMS) + len(TT_INCLUDES) + 2


def test_header_of_other_corner():
    lines = model_header(Corner("ss", "ss", 1.44, -40.0, "ss_n40C_1v44")).splitlines()
    assert '/corners/ss.spice"' in "\n".join(lines)
    assert lines[-2:] == [".temp -40", ".param vdd=1.44"]


def test_tt_header_runs_in_ngspice(tmp_path):
    header = tmp_path / "models_tt.spice"
    header.write_text(model_header(TT))
    deck = tmp_path / "nfet.sp"
    deck.write_text(NFET_DECK.format(header=header))
    run = run_deck(deck, tmp_path / "run", ["d", "g"], ["vdd"], what="nfet pull-down tt")
    waveform = run.waveform
    assert waveform.voltage("g")[-1] == pytest.approx(1.8)
    # the drain sits at vdd with the gate off and is pulled below half of vdd with the gate on
    assert waveform.voltage("d")[0] == pytest.approx(1.8, abs=1e-3)
    assert waveform.voltage("d")[-1] < 0.9
    assert waveform.current("vdd")[-1] < 0


def test_small_library_section():
    combined = SMALL_LIBRARY.parent
    assert model_header(small_corner("good"), SMALL_LIBRARY).splitlines()[1:] == [
        ".param alpha=1",
        ".param beta=2",
        f'.include "{combined / "models/first.spice"}"',
        f'.include "{combined / "models/second.spice"}"',
        ".temp 25",
        ".param vdd=1.8",
    ]


def test_missing_section():
    with pytest.raises(SpiceError, match=r"sky130\.lib\.spice: no section \.lib nokit"):
        model_header(small_corner("nokit"), SMALL_LIBRARY)


def test_unknown_card_in_section():
    number = library_line(".option seed=1", ".lib unknown")
    with pytest.raises(SpiceError, match=rf"sky130\.lib\.spice line {number}: card '\.option seed=1'"):
        model_header(small_corner("unknown"), SMALL_LIBRARY)


def test_missing_included_file():
    number = library_line(".include models/third.spice", ".lib lost")
    with pytest.raises(SpiceError, match=rf"sky130\.lib\.spice line {number}: included file .*third\.spice is missing"):
        model_header(small_corner("lost"), SMALL_LIBRARY)


def test_section_closed_by_another_name():
    number = library_line(".endl good", ".lib crossed")
    with pytest.raises(SpiceError, match=rf"line {number}: '\.endl good' closes section \.lib crossed"):
        model_header(small_corner("crossed"), SMALL_LIBRARY)


def test_section_without_end():
    number = library_line(".lib open", ".lib open")
    with pytest.raises(SpiceError, match=rf"line {number}: section \.lib open has no \.endl"):
        model_header(small_corner("open"), SMALL_LIBRARY)


def test_missing_library_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match=r"combined/sky130\.lib\.spice: the model library is missing"):
        model_header(TT)


def test_library_under_pdk_root(tmp_path, monkeypatch):
    combined = tmp_path / "sky130A" / "libs.tech"
    combined.mkdir(parents=True)
    shutil.copytree(SMALL_LIBRARY.parent, combined / "combined")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert f'.include "{combined / "combined/models/first.spice"}"' in model_header(small_corner("good"))


@pytest.mark.parametrize("vdd, temp", [(0.0, 25.0), (float("nan"), 25.0), (1.8, float("inf"))])
def test_garbled_corner(vdd, temp):
    with pytest.raises(ValueError, match="corner tt"):
        model_header(Corner("tt", "tt", vdd, temp, "tt_025C_1v80"), SMALL_LIBRARY)


# one ngspice process

WHAT = "sky130_fd_sc_hdll__nand2_8 A->Y rise tt"


def deck_copy(tmp_path: Path, name: str) -> Path:
    deck = tmp_path / name
    shutil.copy(CASES / name, deck)
    return deck


def fake_ngspice(tmp_path: Path, monkeypatch, script: str) -> None:
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_clean_deck(tmp_path):
    deck = deck_copy(tmp_path, "rc_measure.sp")
    run = run_ngspice(deck, WHAT)
    assert run.log_path == tmp_path / "rc_measure.log"
    assert run.log == run.log_path.read_text()
    settled = re.search(r"^settled\s*=\s*(\S+)", run.log, re.MULTILINE)
    # rc_measure.sp by hand: tau = 1 ns, the 10 ps ramp ends at 1.01 ns
    ramp_factor = 1e-9 / 10e-12 * math.expm1(10e-12 / 1e-9)
    assert float(settled.group(1)) == pytest.approx(1.8 * (1 - ramp_factor * math.exp(-4.0)), rel=1e-3)
    assert run.core_seconds > 0
    assert (tmp_path / ".spiceinit").read_text() == spice.kit_init() + "set num_threads=1\n"
    assert "Compatibility modes selected: hs a" in run.log


def test_deck_with_error(tmp_path):
    deck = deck_copy(tmp_path, "rejected.sp")
    with pytest.raises(SpiceError) as caught:
        run_ngspice(deck, WHAT)
    message = str(caught.value)
    assert message.startswith(f"{WHAT}: ")
    assert str(deck) in message
    assert str(tmp_path / "rejected.log") in message
    assert "'Error on line 4 or its substitute: q1 drv in 0 nomodel'" in message


def test_failed_measurement_handled_by_caller(tmp_path):
    deck = deck_copy(tmp_path, "late_measure.sp")
    with pytest.raises(SpiceError, match=r"Error: measure\s+late"):
        run_ngspice(deck, WHAT)
    run = run_ngspice(deck, WHAT, handled=re.compile(r"^Error: measure\s"))
    assert "late" in run.log


def test_exit_status_without_log_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo all fine\nexit 3\n")
    deck = deck_copy(tmp_path, "rc_line.sp")
    with pytest.raises(SpiceError, match=rf"^{re.escape(WHAT)}: .*rc_line\.sp: exit status 3 \(log .*rc_line\.log\)"):
        run_ngspice(deck, WHAT)


def test_batch_mode_environment(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f'echo "{MODE_LINE}"\necho "threads $OMP_NUM_THREADS in $(pwd)"\n'
                 'echo "arguments $*"\ncat\n')
    deck = deck_copy(tmp_path, "rc_line.sp")
    run = run_ngspice(deck, WHAT)
    assert run.log.splitlines() == [MODE_LINE, f"threads 1 in {tmp_path}", "arguments -b rc_line.sp"]


# the kit's init

MODE_LINE = "Note: Compatibility modes selected: hs a"
KIT_INIT_TEXT = (
    "* ngspice initialization for sky130\n"
    "* assert BSIM compatibility mode with \"nf\" vs. \"W\"\n"
    "set ngbehavior=hsa\n"
    "* \"nomodcheck\" speeds up loading time\n"
    "set ng_nomodcheck\n")


def kit_root(tmp_path: Path, init: str | None) -> Path:
    root = tmp_path / "pdk"
    folder = root / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    if init is not None:
        (folder / "spinit").write_text(init)
    return root


def test_run_folder_holds_kit_init_then_threads(tmp_path):
    deck = deck_copy(tmp_path, "rc_measure.sp")
    run_ngspice(deck, WHAT)
    init = (kitfiles.pdk_root() / "sky130A/libs.tech/combined/spinit").read_text()
    assert "set ngbehavior=hsa" in init
    written = (tmp_path / ".spiceinit").read_text()
    assert written.startswith(init)
    assert written[len(init):].strip().splitlines() == ["set num_threads=1"]


def test_init_without_newline_gets_one():
    assert spice.spiceinit_text("set ngbehavior=hsa") == "set ngbehavior=hsa\nset num_threads=1\n"


@pytest.mark.parametrize("log", [
    "Note: No compatibility mode selected!\nall fine\n",
    "all fine\n",
    "",
    "Note: Compatibility modes selected: hs\n",
    "Note: Compatibility modes selected: hs a\nNote: Compatibility modes selected: ps\n",
], ids=["no_mode", "no_line", "empty", "other_mode", "second_mode_differs"])
def test_log_without_kit_mode_fails(tmp_path, monkeypatch, log):
    fake_ngspice(tmp_path, monkeypatch, "printf '%s' \"$LOG\"\n")
    monkeypatch.setenv("LOG", log)
    deck = deck_copy(tmp_path, "rc_line.sp")
    with pytest.raises(spice.CompatibilityModeError,
                       match=rf"^{re.escape(WHAT)}: .*rc_line\.sp: the log shows .*ngbehavior=hsa "
                             r"\(log .*rc_line\.log\)"):
        run_ngspice(deck, WHAT)


def test_log_with_kit_mode_passes():
    spice.check_mode(f"\n{MODE_LINE}\noption SCALE: Scale is set to 1e-06\n", "hsa")
    spice.check_mode("Compatibility modes selected: hs a\n", "hsa")


def test_exit_status_before_mode(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Note: No compatibility mode selected!'\nexit 2\n")
    deck = deck_copy(tmp_path, "rc_line.sp")
    with pytest.raises(SpiceError, match="exit status 2"):
        run_ngspice(deck, WHAT)


def test_missing_kit_init(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_root(tmp_path, None)))
    deck = deck_copy(tmp_path, "rc_line.sp")
    with pytest.raises(SpiceError, match=r"libs\.tech/combined/spinit: the kit's ngspice init is missing"):
        run_ngspice(deck, WHAT)
    assert not (tmp_path / ".spiceinit").exists()


def test_init_without_behaviour(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_root(tmp_path, KIT_INIT_TEXT.replace("set ngbehavior=hsa\n", ""))))
    deck = deck_copy(tmp_path, "rc_line.sp")
    with pytest.raises(spice.CompatibilityModeError, match="sets no ngbehavior"):
        run_ngspice(deck, WHAT)


# the device that shows the two modes apart: hdll's pfet_01v8_hvt of l = 0.18 um (xor2_1's) at ss and -40 C

SS = Corner("ss", "ss", 1.44, -40.0, "ss_n40C_1v44")
CURRENT = re.compile(r"^i\(vd\)\s*=\s*(\S+)\s*$", re.MULTILINE)


def pfet_current(folder: Path, length_um: float, command: list[str] | None = None) -> tuple[float, str]:
    folder.mkdir(parents=True)
    header = folder / "models_ss.spice"
    header.write_text(model_header(SS))
    deck = folder / "pfet.sp"
    deck.write_text((CASES / "pfet_hvt_current.sp").read_text().format(header=header, length=length_um, vdd=1.44))
    if command is None:
        log = run_ngspice(deck, f"pfet_01v8_hvt l={length_um:g} ss").log
    else:
        # no .spiceinit in the folder and none in an empty HOME, so the mode comes from the command line alone
        home = folder / "home"
        home.mkdir()
        result = subprocess.run(command + ["-b", deck.name], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, HOME=str(home)))
        assert result.returncode == 0, result.stdout + result.stderr
        assert not (folder / ".spiceinit").exists()
        log = result.stdout + result.stderr
    found = CURRENT.findall(log)
    assert len(found) == 1, log
    return float(found[0]), log


@pytest.mark.ngspice
def test_kit_mode_against_ngspice_started_in_it(tmp_path):
    current_a, log = pfet_current(tmp_path / "init", 0.18)
    started_a, started_log = pfet_current(tmp_path / "started", 0.18, ["ngspice", "-D", "ngbehavior=hsa"])
    shorter_a, _ = pfet_current(tmp_path / "shorter", 0.15)

    assert "Compatibility modes selected: hs a" in log
    assert "Compatibility modes selected: hs a" in started_log
    assert current_a == pytest.approx(started_a, rel=1e-3, abs=0.0)
    # without the init the 0.18 um device conducts more than the 0.15 um one (35.70 against 35.21 uA here)
    assert 0 < current_a < shorter_a


def test_init_mode_last_setting_counts():
    assert spice.init_mode(KIT_INIT_TEXT) == "hsa"
    assert spice.init_mode("set ngbehavior=ps\nset ngbehavior = HSA\n") == "hsa"
    assert spice.init_mode("set ngbehavior=hsa\nset ngbehavior=ps\n") == "ps"


def test_missing_deck_and_ngspice(tmp_path, monkeypatch):
    with pytest.raises(SpiceError, match=rf"^{re.escape(WHAT)}: .*nodeck\.sp: the deck is missing"):
        run_ngspice(tmp_path / "nodeck.sp", WHAT)
    deck = deck_copy(tmp_path, "rc_line.sp")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match=rf"^{re.escape(WHAT)}: .*not on PATH"):
        run_ngspice(deck, WHAT)


# pool

def test_workers_follow_affinity():
    assert spice.workers() == len(os.sched_getaffinity(0))


def test_results_in_job_order():
    finished = []

    def job(index: int, delay_s: float):
        def run():
            time.sleep(delay_s)
            finished.append(index)
            return index * 10
        return run

    assert run_all([job(0, 0.3), job(1, 0.2), job(2, 0.1), job(3, 0.0)], workers=4) == [0, 10, 20, 30]
    assert finished == [3, 2, 1, 0]


def test_ngspice_jobs_in_own_folders(tmp_path):
    decks = []
    for index in range(3):
        (tmp_path / str(index)).mkdir()
        decks.append(deck_copy(tmp_path / str(index), "rc_measure.sp"))
    runs = run_all([lambda deck=deck: run_ngspice(deck, f"rc line {deck.parent.name}") for deck in decks], workers=3)
    assert [run.log_path for run in runs] == [deck.with_suffix(".log") for deck in decks]
    assert all(run.core_seconds > 0 for run in runs)


def test_failing_job_raises_after_running_ones_end():
    ended = []
    started = []

    def slow():
        time.sleep(0.3)
        ended.append("slow")
        return 1

    def failing():
        time.sleep(0.05)
        raise SpiceError("nand2_8 A->Y rise tt: exit status 1")

    def later():
        started.append("later")
        return 3

    with pytest.raises(SpiceError, match="nand2_8 A->Y rise tt"):
        run_all([slow, failing, later, later], workers=2)
    assert ended == ["slow"]
    assert started == []


@pytest.mark.parametrize("first, second, raised", [(0.05, 0.3, "first"), (0.3, 0.05, "second")])
def test_earliest_failure_raised(first, second, raised):
    def failing(name: str, delay_s: float):
        def run():
            time.sleep(delay_s)
            raise RuntimeError(f"{name} failed")
        return run

    with pytest.raises(RuntimeError, match=f"^{raised} failed$"):
        run_all([failing("first", first), failing("second", second)], workers=2)


@pytest.mark.parametrize("workers", [0, -1, 1.5])
def test_bad_worker_count(workers):
    with pytest.raises(ValueError, match="workers"):
        run_all([lambda: 1], workers=workers)


def test_no_jobs():
    assert run_all([], workers=2) == []


# run counts

def test_count_line():
    count = RunCount("driver", "tt")
    count.add(processes=24, transients=168, runs=2184, core_seconds=310.5)
    assert count.line() == "driver tt: 2184 runs in 168 transients, 24 ngspice processes, 310.5 core-s"


def test_count_from_threads():
    count = RunCount("playback", "ss")
    barrier = threading.Barrier(8)

    def add():
        barrier.wait()
        for _ in range(1000):
            count.add(processes=1, transients=2, runs=6, core_seconds=0.25)

    threads = [threading.Thread(target=add) for _ in range(8)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert count.as_dict() == {"stage": "playback", "corner": "ss", "processes": 8000, "transients": 16000,
                               "runs": 48000, "core_seconds": 2000.0}
    assert count.line() == "playback ss: 48000 runs in 16000 transients, 8000 ngspice processes, 2000.0 core-s"


@pytest.mark.parametrize("arguments", [{"processes": -1}, {"runs": 1.0}, {"core_seconds": -0.1},
                                       {"core_seconds": float("nan")}])
def test_bad_count(arguments):
    count = RunCount("driver", "tt")
    with pytest.raises(ValueError):
        count.add(**arguments)
    assert count.line() == "driver tt: 0 runs in 0 transients, 0 ngspice processes, 0.0 core-s"
