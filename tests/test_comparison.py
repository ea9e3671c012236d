from pathlib import Path

import pytest

from parload import spice
from parload.solver import read_deck, simulate
from parload.solver.compare import compare, figures, table

CASES = Path(__file__).parent / "cases" / "rc"
DECKS = ["lumped_rc", "stiff", "sharp_corner", "met1_short", "met1_long", "met2_short", "met2_load", "met2_long",
         "met3_short", "met3_long"]
# the adaptive mode runs once under the deck's maximum step, as ngspice does, and once with
# no cap, where its own error estimate alone sets the step
MODES = {"fixed": dict(mode="fixed"), "adaptive": dict(mode="adaptive"), "uncapped": dict(mode="adaptive", max_step_s=1e-9)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = {}
    for name in DECKS:
        circuit = read_deck(CASES / f"{name}.sp")
        sources = [element.name for element in circuit.elements if element.kind == "v"]
        reference = spice.run_deck(circuit.path, tmp_path_factory.mktemp(name), circuit.nodes(), sources)
        expected = figures(reference.waveform, circuit)
        for mode, settings in MODES.items():
            result = simulate(circuit, **settings)
            found[name, mode] = (compare(name, mode, figures(result.waveform, circuit), expected), result, reference)
    return found


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("name", DECKS)
def test_solver_matches_ngspice(runs, name, mode):
    rows, _, _ = runs[name, mode]
    misses = [f"{row.kind} {row.item}: {row.solver:.5g} against {row.reference:.5g} ({row.error_pct:+.2f}%)"
              for row in rows if not row.passed]
    assert not misses, f"{name} in {mode} mode: " + "; ".join(misses)


def test_worst_errors(runs, capsys):
    rows = [row for key in runs for row in runs[key][0]]
    text = table(rows, MODES)
    steps = "\n".join(f"{name:<13} steps: fixed {runs[name, 'fixed'][1].steps:>5}, adaptive "
                      f"{runs[name, 'adaptive'][1].steps:>5}, uncapped {runs[name, 'uncapped'][1].steps:>5} "
                      f"({runs[name, 'uncapped'][1].rejected} rejected); ngspice {runs[name, 'fixed'][2].timepoints:>5} "
                      f"time points" for name in DECKS)
    with capsys.disabled():
        print("\nsolver against ngspice, worst error per figure\n" + text + "\n" + steps)
    assert len(text.splitlines()) == 1 + 5 * len(MODES)


def test_adaptive_takes_fewer_steps_at_equal_accuracy(runs):
    # met1_long at twice its deck step in fixed mode, against the adaptive mode with no cap on the step
    circuit = read_deck(CASES / "met1_long.sp")
    expected = figures(runs["met1_long", "fixed"][2].waveform, circuit)
    fixed = simulate(circuit, mode="fixed", step_s=10e-12, max_step_s=10e-12)
    adaptive = simulate(circuit, mode="adaptive", max_step_s=1e-9)
    worst = {}
    for mode, result in (("fixed", fixed), ("adaptive", adaptive)):
        rows = compare("met1_long", mode, figures(result.waveform, circuit), expected)
        worst[mode] = max(row.share for row in rows)
    print(f"\nmet1_long: fixed 10 ps {fixed.steps} steps, worst {worst['fixed']:.3f} of its bound; adaptive "
          f"{adaptive.steps} steps, worst {worst['adaptive']:.3f}")
    assert worst["adaptive"] <= worst["fixed"] <= 1.0
    assert adaptive.steps < fixed.steps
