import pytest

from parload import rcline
from parload.measure import line_current, resistor_currents, window_s
from parload.solver import read_deck, simulate

VDD = 1.8


@pytest.fixture(scope="module")
def met1():
    return rcline.load_layer("met1")


def test_neighbour_cases_take_their_totals(met1):
    model = met1.model
    spacing, width = 0.3, 0.5
    cases = {
        "isolated": model.part("ciso", 0.0, width),
        "one_side": model.part("cge", spacing, width) + model.part("cc", spacing, width),
        "two_sides": model.part("cg", spacing, width) + 2.0 * model.part("cc", spacing, width),
    }
    values = {name: rcline.capacitance_af_per_um(model, name, width, spacing) for name in cases}
    assert values == pytest.approx(cases, rel=1e-12)
    assert values["isolated"] < values["one_side"] < values["two_sides"]


def test_segment_resistance_by_hand(met1):
    # 1000 um of minimum met1 at 0.125 ohm/sq in 50 segments: 17.857 ohm each, 892.9 ohm in all
    wire = rcline.line(met1, 1000.0, 0.14, "isolated", segments=50)
    assert met1.rsq_ohm == pytest.approx(0.125)
    assert "sky130A.tech" in met1.source
    assert wire.segment_ohm == pytest.approx(0.125 * 20.0 / 0.14)
    assert wire.resistance_ohm == pytest.approx(892.857, rel=1e-5)
    assert wire.segment_f * 50 == pytest.approx(wire.capacitance_f)


def test_written_line_holds_the_whole_r_and_c(met1, tmp_path):
    wire = rcline.line(met1, 400.0, 0.2, "two_sides", 0.2, segments=16)
    path = tmp_path / "line.sp"
    path.write_text(rcline.line_text(wire) + "xline in far rcline\n.end\n")
    deck = read_deck(path)
    resistors = [element.value for element in deck.elements if element.kind == "r"]
    capacitors = [element.value for element in deck.elements if element.kind == "c"]
    assert len(resistors) == 16 and len(capacitors) == 17
    assert sum(resistors) == pytest.approx(wire.resistance_ohm, rel=1e-8)
    assert sum(capacitors) == pytest.approx(wire.capacitance_f, rel=1e-8)
    assert capacitors[0] == pytest.approx(capacitors[1] / 2.0)


def test_refused_lines(met1):
    with pytest.raises(rcline.LineError, match="outside 8 to 1024"):
        rcline.line(met1, 500.0, 0.14, "isolated", segments=7)
    with pytest.raises(rcline.LineError, match="shorter than"):
        rcline.line(met1, met1.shortest_um * 0.99, 0.14, "isolated")
    rcline.line(met1, met1.shortest_um * 1.01, 0.14, "isolated")
    with pytest.raises(rcline.LineError, match="needs a spacing"):
        rcline.line(met1, 500.0, 0.14, "two_sides")
    with pytest.raises(rcline.LineError, match="not one of"):
        rcline.line(met1, 500.0, 0.14, "three_sides", 0.14)
    with pytest.raises(ValueError, match="outside the fitted range"):
        rcline.line(met1, 500.0, 140.0, "isolated")


def test_missing_model_fails(tmp_path):
    with pytest.raises(rcline.LineError, match="sky130_met1.json is missing"):
        rcline.load_layer("met1", build=tmp_path)


def test_segments_double_until_the_delay_settles(met1, tmp_path):
    drive = rcline.Drive(VDD, 20e-12, 100.0, 0.0, 20e-12, 3e-9, 6.1e-9, 1e-12)
    wire, history = rcline.converge(met1, 2000.0, 0.14, "two_sides", 0.14, drive, tmp_path)
    counts = [count for count, _ in history]
    assert counts[0] == 8 and all(b == 2 * a for a, b in zip(counts, counts[1:]))

    figures = dict(history)
    assert set(figures[8]) == {"delay_rise", "delay_fall", "slew_rise", "slew_fall", "rms", "peak"}
    assert rcline.change_pct(figures[wire.segments], figures[2 * wire.segments]) < 0.5
    if wire.segments > 8:
        assert rcline.change_pct(figures[wire.segments // 2], figures[wire.segments]) >= 0.5
    print(f"\n2000 um met1 behind 100 ohm: {wire.segments} segments")


def test_change_is_the_largest_in_both_orders():
    assert rcline.change_pct({"a": 1.0, "b": 1.0}, {"a": 1.004, "b": 0.99}) == pytest.approx(1.0)
    assert rcline.change_pct({"a": 1.0, "b": 1.0}, {"a": 0.99, "b": 1.004}) == pytest.approx(1.0)


def em_bench(tmp_path, met1, segments):
    # a wire-dominated line: 1000 um of met1 behind 50 ohm, no far-end load
    wire = rcline.Line("met1", 1000.0, 0.14, 0.14, "two_sides", met1.rsq_ohm,
                       rcline.capacitance_af_per_um(met1.model, "two_sides", 0.14, 0.14), segments)
    drive = rcline.Drive(VDD, 20e-12, 50.0, 0.0, 20e-12, 2e-9, 4.1e-9, 1e-12)
    folder = tmp_path / f"n{segments}"
    folder.mkdir()
    line_path = folder / "line.sp"
    line_path.write_text(rcline.line_text(wire))
    bench = folder / "bench.sp"
    bench.write_text(rcline.bench_text(line_path.name, drive))
    deck = read_deck(bench)
    wave = simulate(deck, mode="adaptive").waveform
    start, stop = window_s(wave, "far", VDD)
    first = next(element for element in deck.elements if element.name == "xrcline.rn1")
    return wire, wave, start, stop, resistor_currents(wave, [first], start, stop)["xrcline.rn1"]


def test_em_current_against_charge_by_hand(met1, tmp_path):
    # both edges move the whole line charge C V, so the mean of |i| is 2 C V over the window
    wire, wave, start, stop, _ = em_bench(tmp_path, met1, 16)
    hand = 2.0 * wire.capacitance_f * VDD / (stop - start)
    em = line_current(wave, "vsense", start, stop)
    print(f"em average {em.average_a * 1e6:.3f} uA against {hand * 1e6:.3f} uA by hand")
    assert em.average_a == pytest.approx(hand, rel=0.02)


def test_first_segment_reads_low_at_two_segments(met1, tmp_path):
    # the first resistor misses the half segment at the driver node: 0.75 of the charge at N = 2
    wire, wave, start, stop, first = em_bench(tmp_path, met1, 2)
    em = line_current(wave, "vsense", start, stop)
    assert first.average_a / em.average_a == pytest.approx(0.75, rel=0.01)
    assert em.average_a == pytest.approx(2.0 * wire.capacitance_f * VDD / (stop - start), rel=0.02)


def test_missing_summary_fails(tmp_path):
    (tmp_path / "wire").mkdir()
    (tmp_path / "wire" / "sky130_met1.json").write_text("{}")
    with pytest.raises(rcline.LineError, match="met1_summary.json is missing"):
        rcline.load_layer("met1", build=tmp_path)
