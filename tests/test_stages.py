import re
from pathlib import Path

import numpy as np
import pytest

from parload import devices, netlists, spice
from parload.config import load_cell_config
from parload.driver import stages
from parload.driver import build as driver_build
from parload.driver.runs import Setting, instance, number
from parload.driver.twostage import CAP_BAND, simulate_stage, simulate_stage_caps

CASES = Path(__file__).parent / "cases" / "stages"
MUX = {"sky130_fd_sc_hdll": "xb", "sky130_fd_sc_hd": "a_79_21"}

ngspice = pytest.mark.ngspice


def cdl(name: str) -> devices.Netlist:
    return devices.read(CASES / f"{name}.cdl", name, extracted=False)


# the stage-count rule

def test_buffer_is_two_stage_through_its_internal_node():
    assert stages.internal_nodes(cdl("nokit_buf"), "X", ("A",)) == {"A": "mid"}


def test_nand_is_single_stage():
    assert stages.internal_nodes(cdl("nokit_nand"), "Y", ("A", "B")) == {"A": None, "B": None}


def test_xor_whose_inputs_gate_the_output_stage_is_single_stage():
    # the nor node gates the output stage too, but A and B gate it directly
    netlist = cdl("nokit_xor")
    gates = {device.gate for device in stages.output_stage(netlist, "X")}
    assert gates == {"A", "B", "inor"}
    assert stages.internal_nodes(netlist, "X", ("A", "B")) == {"A": None, "B": None}


def test_input_through_two_internal_nodes_fails():
    with pytest.raises(stages.StageError, match=r"nokit_fork: input A reaches the output stage's gates through m1, m2"):
        stages.internal_nodes(cdl("nokit_fork"), "X", ("A",))


def test_output_without_a_channel_fails():
    with pytest.raises(stages.StageError, match=r"no transistor channel reaches the output Z"):
        stages.output_stage(cdl("nokit_buf"), "Z")


def test_node_found_in_extraction_by_the_cdl():
    found = stages.find("nokit_buf", CASES / "nokit_buf_rc.spice", CASES / "nokit_buf.cdl", "X", ("A",))
    assert found == {"A": "mid"}


def test_extraction_without_the_node_fails_naming_cell_and_node():
    with pytest.raises(stages.StageError) as caught:
        stages.find("nokit_buf", CASES / "nokit_buf_gated.spice", CASES / "nokit_buf.cdl", "X", ("A",))
    message = str(caught.value)
    assert message.startswith("nokit_buf: ")
    assert "internal node mid" in message


def test_missing_cdl_fails():
    with pytest.raises(stages.StageError, match="nokit_buf"):
        stages.find("nokit_buf", CASES / "nokit_buf_rc.spice", CASES / "nokit_none.cdl", "X", ("A",))


# the netlist with the node as one port

def test_held_netlist_joins_the_pieces():
    text = stages.held_text(netlists.subckt_text(CASES / "nokit_buf_rc.spice", "nokit_buf"), "nokit_buf", "mid")
    lines = text.splitlines()
    assert lines[0] == ".subckt nokit_buf A VGND VNB VPB VPWR X mid"
    assert lines[-1] == ".ends"
    cards = {line.split()[0]: line for line in lines[1:-1]}
    # the resistors and the capacitor between pieces are gone, every other card names the one node
    assert sorted(cards) == ["C1", "C2", "X0", "X1", "X2", "X3"]
    assert cards["X0"].split()[1] == "mid"
    assert cards["X2"].split()[2] == "mid"
    assert cards["C2"] == "C2 X mid 0.5f"
    assert not re.search(r"mid__t\d", text)


def test_held_netlist_of_an_absent_node_fails():
    with pytest.raises(stages.StageError, match="no card of the subcircuit touches the node nokit_node"):
        stages.held_text(netlists.subckt_text(CASES / "nokit_buf_rc.spice", "nokit_buf"), "nokit_buf", "nokit_node")


def test_held_netlist_of_a_port_fails():
    with pytest.raises(stages.StageError, match="X is a port already"):
        stages.held_text(netlists.subckt_text(CASES / "nokit_buf_rc.spice", "nokit_buf"), "nokit_buf", "X")


# both mux2_8 extractions

@pytest.fixture(scope="module")
def mux_netlists(tmp_path_factory):
    build = tmp_path_factory.mktemp("mux_build")
    cells = [f"{library}__mux2_8" for library in MUX]
    return netlists.extract(cells, netlists.FULL_CONFIG, build)


@pytest.mark.parametrize("library", sorted(MUX))
def test_mux2_8_internal_node_in_both_extractions(mux_netlists, library, tmp_path):
    cell = f"{library}__mux2_8"
    found = stages.find(cell, mux_netlists[cell], load_cell_config().cdl_path(library), "X", ("A0", "A1", "S"))
    assert found == {pin: MUX[library] for pin in ("A0", "A1", "S")}
    path, _ = stages.write_held(mux_netlists[cell], cell, MUX[library], tmp_path / "held.spice")
    held = devices.read(path, cell, extracted=True)
    assert held.ports[-1] == MUX[library]
    stage = stages.output_stage(held, "X")
    # the eight fingers of each output device, all gated by the one node
    assert len(stage) == 16
    assert {device.gate for device in stage} == {MUX[library]}


# the Miller capacitance against a second simulation

def step_coupling(held: Setting, node: str, levels: dict[str, int], stepped: str, folder: Path) -> float:
    """Charge into the held node's source while the other node ramps once through the capacitance band, over
    the swing: a one-way step with the source's resting current taken off, where the product differences an up
    and a down sweep, and with the output stage's dc current at each voltage of the node taken off where the
    output is held. stepped is "output" or "node"; the held one rests at ground."""
    vdd = held.vdd
    start, ramp = 100e-12, 100e-12
    sides = {pin: ("vpwr" if level else "0") for pin, level in levels.items()}
    nodes = {node: "held", held.output: "stepped"} if stepped == "output" else {node: "stepped", held.output: "held"}
    copy = instance(held, "dut", {**sides, **nodes})
    deck = folder / f"step_{stepped}.sp"
    deck.write_text((CASES / "miller_step.sp").read_text().format(
        cell=held.cell, node=node, held_v=0, output=held.output, corner=held.corner,
        header=Path(held.header).resolve(), netlist=Path(held.netlist).resolve(), vdd=number(vdd),
        start_s=number(start), end_s=number(start + ramp), copy=copy, step_s=number(0.25e-12),
        stop_s=number(start + ramp + 50e-12)).replace("step.data", f"step_{stepped}.data"))
    spice.run_ngspice(deck, f"{held.cell} coupling step {held.corner}")
    wave = spice.read_data(folder / f"step_{stepped}.data", ["stepped"], ["vheld"])
    current = wave.current("vheld")
    moved = wave.voltage("stepped")
    if stepped == "output":
        # the held node's resting current is the first stage's, which the output's step does not move
        resting = np.full_like(current, np.mean(current[wave.time_s < start]))
    else:
        # the held output carries the output stage's dc current, which follows the node's voltage
        stage = simulate_stage(held, node, levels)
        resting = np.array([stage.current(volts, 0.0)[0] for volts in moved])
    band = (moved >= CAP_BAND[0] * vdd) & (moved <= CAP_BAND[1] * vdd) & (wave.time_s > start)
    charge = float(np.trapezoid(current[band] - resting[band], wave.time_s[band]))
    swing = float(moved[band][-1] - moved[band][0])
    return charge / swing


@ngspice
@pytest.mark.parametrize("stepped, reading", [("output", "miller_f"), ("node", "miller_internal_swept_f")])
def test_miller_capacitance_against_a_step(mux_netlists, tmp_path, stepped, reading):
    library = "sky130_fd_sc_hdll"
    cell = f"{library}__mux2_8"
    corner = load_cell_config().corner("tt")
    node = MUX[library]
    netlist, digest = stages.write_held(mux_netlists[cell], cell, node, tmp_path / "held.spice")
    ports = tuple(netlists.ports(mux_netlists[cell], cell)) + (node,)
    held = Setting(cell, netlist, digest, driver_build.header(tmp_path, corner), "tt", corner.vdd, ports,
                   ("A0", "A1", "S"), "X", tmp_path)
    levels = {"A0": 1, "A1": 0, "S": 0}
    _, readings = simulate_stage_caps(held, node, [levels])
    # the first reading of each: the other node held at ground
    product = readings[reading][0]
    second = step_coupling(held, node, levels, stepped, tmp_path)
    print(f"{cell} tt coupling with the {stepped} stepped: sweep {product * 1e15:.3f} fF, step {second * 1e15:.3f} fF")
    assert second == pytest.approx(product, rel=0.05, abs=0)


@pytest.mark.parametrize("cell, inputs", [("sky130_fd_sc_hdll__nand2_8", ("A", "B")),
                                          ("sky130_fd_sc_hdll__xor2_1", ("A", "B")),
                                          ("sky130_fd_sc_hd__nand2_8", ("A", "B"))])
def test_sample_cells_keep_one_stage(tmp_path, cell, inputs):
    library = cell.split("__")[0]
    netlist = netlists.extract([cell], netlists.SAMPLE_CONFIG, tmp_path)[cell]
    output = "Y" if "nand2" in cell else "X"
    found = stages.find(cell, netlist, load_cell_config().cdl_path(library), output, inputs)
    assert found == {pin: None for pin in inputs}


def test_net_coupling_sums_every_piece():
    text = netlists.subckt_text(CASES / "nokit_buf_rc.spice", "nokit_buf")
    # C0 lies between two pieces of mid, C1 from mid to VGND, C2 from mid__t2 to X
    assert stages.net_coupling(text, "nokit_buf", "mid") == pytest.approx({"VGND": 1e-15, "X": 0.5e-15},
                                                                          rel=1e-12, abs=0)
    assert stages.net_coupling(text, "nokit_buf", "X") == pytest.approx({"mid": 0.5e-15}, rel=1e-12, abs=0)
