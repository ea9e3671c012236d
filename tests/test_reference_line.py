import re

import pytest

from parload import config, kitfiles, rcline, spice
from parload.measure import delay_s
from parload.solver import read_deck, simulate
from parload.wire.deck import Structure, structure_key
from parload.wire.extract import tool_versions
from parload.wire.parts import five_line_parts, isolated_part
from parload.wire.store import Store

LENGTH_UM = 1000.0
SEGMENTS = 50
DRIVER_OHM = 1000.0
VDD = 1.8
DRIVE = rcline.Drive(VDD, 20e-12, DRIVER_OHM, 0.0, 20e-12, 3.0e-9, 6.1e-9, 0.5e-12)

# the wire's own delay, with and without the line's resistance, must agree within 5%
WIRE_PCT = 5.0

# layer, neighbour case: minimum width, and minimum spacing where there are neighbours
CASES = [("met1", "isolated"), ("met2", "two_sides"), ("met3", "one_side")]


def sheet_ohm(layer):
    # the nominal resist line of the magic tech file, read here and not through the package
    text = kitfiles.magic_tech().read_text()
    number = {"met1": 1, "met2": 2, "met3": 3}[layer]
    found = re.search(rf"^\s*resist\s+\(allm{number}\)/metal{number}\s+(\d+)\s*$", text, re.MULTILINE)
    assert found, f"no resist line for metal{number} in {kitfiles.magic_tech()}"
    return float(found.group(1)) / 1000.0


def stored_af_per_um(layer, neighbours, width_um, spacing_um):
    # the extractions themselves, found by their own decks and tool versions
    grid = config.load_wire_config()["grid"]
    short_um, long_um = (float(value) for value in grid["lengths_um"])
    versions = tool_versions()
    caps = []
    with Store(config.ROOT / "build" / "store" / "parasitics.sqlite") as store:
        for length in (short_um, long_um):
            structure = (Structure(layer, width_um, 0.0, length, 1) if neighbours == "isolated"
                         else Structure(layer, width_um, spacing_um, length, 5))
            row = store.get(structure_key(structure.deck(), versions["magic"], versions["extraction_sha256"]))
            assert row is not None, f"{structure.cell_name()} is not in the store; run 'parload run' first"
            caps.append(row["caps_ff"])
    if neighbours == "isolated":
        return isolated_part(caps[0], caps[1], short_um, long_um)
    parts = five_line_parts(caps[0], caps[1], short_um, long_um)
    return parts.inner_total if neighbours == "two_sides" else parts.edge_total


def hand_deck(path, segment_ohm, segment_f):
    nodes = ["in"] + [f"m{k}" for k in range(1, SEGMENTS)] + ["far"]
    cards = [f"* reference line: {LENGTH_UM:g} um, {SEGMENTS} segments by hand",
             "vsrc src 0 pwl(0 0 20p 0 40p 1.8 3.04n 1.8 3.06n 0)",
             f"rdrv src in {DRIVER_OHM}"]
    cards += [f"r{k} {nodes[k - 1]} {nodes[k]} {segment_ohm:.9e}" for k in range(1, SEGMENTS + 1)]
    cards += [f"c{k} {node} 0 {(0.5 if k in (0, SEGMENTS) else 1.0) * segment_f:.9e}" for k, node in enumerate(nodes)]
    cards += [".tran 0.5p 6.1n 0 0.5p", ".end"]
    path.write_text("\n".join(cards) + "\n")


@pytest.mark.parametrize("layer, neighbours", CASES)
def test_reference_line_delay(tmp_path, layer, neighbours):
    settings = config.layer(config.load_wire_config(), layer)
    width_um = settings.width_um[0]
    spacing_um = None if neighbours == "isolated" else settings.spacing_um[0]
    af_per_um = stored_af_per_um(layer, neighbours, width_um, spacing_um)
    segment_ohm = sheet_ohm(layer) * (LENGTH_UM / SEGMENTS) / width_um
    segment_f = af_per_um * 1e-18 * LENGTH_UM / SEGMENTS

    # the reference in ngspice, and once more with a thousandth of its resistance for the driver's share
    delays = {}
    for name, scale in (("line", 1.0), ("no_wire_r", 1e-3)):
        hand_deck(tmp_path / f"{name}.sp", scale * segment_ohm, segment_f)
        run = spice.run_deck(tmp_path / f"{name}.sp", tmp_path / f"ngspice_{name}", ["src", "far"], [])
        delays[name] = {edge: delay_s(run.waveform, "src", "far", edge, VDD) for edge in ("rise", "fall")}

    # the line under test, from rcline and the model, in the solver
    wire = rcline.line(rcline.load_layer(layer), LENGTH_UM, width_um, neighbours, spacing_um, segments=SEGMENTS)
    bench = rcline.write_bench(tmp_path / "rcline", wire, DRIVE)
    result = simulate(read_deck(bench), mode="adaptive", save=["src", "far"])
    print(f"\n{layer} {neighbours}: R {segment_ohm * SEGMENTS:.1f} ohm by hand, {wire.resistance_ohm:.1f} ohm in "
          f"rcline; C {af_per_um * LENGTH_UM / 1000:.2f} fF extracted, {wire.capacitance_f * 1e15:.2f} fF modelled")

    misses = []
    for edge in ("rise", "fall"):
        expected = delays["line"][edge]
        found = delay_s(result.waveform, "src", "far", edge, VDD)
        wire_share = expected - delays["no_wire_r"][edge]
        error_pct = 100.0 * (found - expected) / wire_share
        print(f"far-end {edge} delay: rcline {found * 1e12:.2f} ps, reference {expected * 1e12:.2f} ps, "
              f"wire share {wire_share * 1e12:.2f} ps, error {error_pct:+.2f}% of the share")
        if abs(error_pct) > WIRE_PCT:
            misses.append(f"far-end {edge} delay of the rcline line is {found * 1e12:.2f} ps against "
                          f"{expected * 1e12:.2f} ps of the reference line, {error_pct:+.1f}% of the wire's "
                          f"{wire_share * 1e12:.2f} ps")
    assert not misses, f"{layer} {neighbours}: " + "; ".join(misses)
