import gzip
import json
import shutil
from pathlib import Path

import pytest

from parload import kitlib
from parload.config import ROOT, load_cell_config

CASES = Path(__file__).parent / "cases" / "kitlib"
SMALL_CELLS = ["nokit__inv_1", "nokit__xor2_1"]
HDLL = "sky130_fd_sc_hdll"
HD = "sky130_fd_sc_hd"


# real kit headers, read once for the module

@pytest.fixture(scope="module")
def kits():
    return {library: kitlib.read(library, "tt", build=ROOT / "build") for library in (HDLL, HD)}


def test_real_headers(kits):
    corner = load_cell_config().corner("tt")
    assert kits[HDLL].slew_derate == 0.75
    assert kits[HD].slew_derate == 1.0
    for kit in kits.values():
        assert kit.time_unit_s == 1e-9
        assert kit.capacitance_unit_f == 1e-12
        assert kit.voltage_unit_v == 1.0
        assert kit.default_max_transition == 1.5
        assert kit.thresholds["slew_lower_threshold_pct_fall"] == 20.0
        assert kit.thresholds["slew_upper_threshold_pct_rise"] == 80.0
        assert kit.operating_conditions == {"name": "tt_025C_1v80", "process": 1.0, "voltage": corner.vdd, "temperature": corner.temp}
        assert kit.nominal == {"nom_process": 1.0, "nom_voltage": 1.8, "nom_temperature": 25.0}
        assert kit.voltage_map["VPWR"] == 1.8 and kit.voltage_map["VGND"] == 0.0


def test_real_ramps_from_one_library_transition(kits):
    assert kits[HDLL].ramp_s(1.5) == 1.875e-9
    assert kits[HD].ramp_s(1.5) == 2.5e-9
    assert kits[HDLL].library_transition_s(1.125e-9) == pytest.approx(1.5e-9, rel=1e-15, abs=0)
    assert kits[HD].library_transition_s(1.5e-9) == 1.5e-9


def test_real_hdll_xor2_when_states(kits):
    xor2 = kits[HDLL].cell("sky130_fd_sc_hdll__xor2_1")
    assert sorted(arc.when for arc in xor2.arcs_of("X", "A")) == ["(!B)", "(B)"]
    index = xor2.index_1("X", "A")
    assert len(index) == 7 and index[0] == 0.01 and index[-1] == 1.5
    assert xor2.pins["A"].direction == "input" and xor2.pins["X"].function == "(A&!B) | (!A&B)"


def test_real_nand2_8_when_states(kits):
    # the hd tables carry no when, the hdll tables name the side input that sensitises the arc
    hd = kits[HD].cell("sky130_fd_sc_hd__nand2_8")
    assert [arc.when for arc in hd.arcs_of("Y")] == [None, None]
    hdll = kits[HDLL].cell("sky130_fd_sc_hdll__nand2_8")
    assert [(arc.related_pin, arc.when) for arc in hdll.arcs_of("Y")] == [("A", "(B)"), ("B", "(A)")]


def test_real_header_as_written(kits):
    for kit in kits.values():
        assert kit.unit_text == {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
                                 "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1nW"}
        assert kit.capacitive_load_unit == (1.0, "pf")
        assert kit.delay_model == "table_lookup"
        assert kit.in_place_swap_mode == "match_footprint"
    assert list(kits[HDLL].voltage_map) == ["VPWR", "VGND", "VNB", "VPB"]
    assert len(kits[HD].voltage_map) == 8 and kits[HD].voltage_map["KAPWR"] == 1.8


def test_real_nand2_8_supply_pins(kits):
    for library, kit in kits.items():
        cell = kit.cell(f"{library}__nand2_8")
        assert cell.pg_pins == (
            kitlib.KitPgPin("VGND", "primary_ground", "VGND", related_bias_pin="VNB"),
            kitlib.KitPgPin("VNB", "pwell", "VNB", physical_connection="device_layer"),
            kitlib.KitPgPin("VPB", "nwell", "VPB", physical_connection="device_layer"),
            kitlib.KitPgPin("VPWR", "primary_power", "VPWR", related_bias_pin="VPB"),
        )
        for pin in ("A", "B", "Y"):
            assert (cell.pins[pin].related_power_pin, cell.pins[pin].related_ground_pin) == ("VPWR", "VGND")


def test_real_cell_set_has_one_slew_axis_per_arc(kits):
    config = load_cell_config()
    for library, kit in kits.items():
        assert sorted(kit.cells) == sorted(f"{library}__{cell}" for cell in config.cells)
        for cell in kit.cells.values():
            pairs = {(arc.pin, arc.related_pin) for arc in cell.arcs}
            assert pairs, cell.name
            for pin, related_pin in pairs:
                index = cell.index_1(pin, related_pin)
                assert (len(index), index[0], index[-1]) == (7, 0.01, 1.5), (cell.name, pin, related_pin)


# small hand-written library

def read_case(path, cells=SMALL_CELLS, build=None, tmp_path=None):
    return kitlib.read("nokit", "tt", cells=cells, build=build or tmp_path / "build", path=path)


def test_small_library(tmp_path):
    kit = read_case(CASES / "good.lib", tmp_path=tmp_path)
    assert (kit.time_unit_s, kit.capacitance_unit_f, kit.current_unit_a) == (1e-9, 1e-12, 1e-3)
    assert (kit.resistance_unit_ohm, kit.leakage_power_unit_w) == (1e3, 1e-9)
    assert kit.operating_conditions == {"name": "tt_025C_1v80", "process": 1.0, "voltage": 1.8, "temperature": 25.0}
    assert kit.voltage_map == {"VPWR": 1.8, "VGND": 0.0}
    assert kit.ramp_s(1.5) == 1.25e-9

    xor2 = kit.cell("nokit__xor2_1")
    assert xor2.area == 10.0
    assert xor2.pins["A"] == kitlib.KitPin("A", "input", None, 0.004, 0.005, 0.003, 1.5, None)
    assert xor2.pins["X"].max_capacitance == 0.05 and xor2.pins["X"].capacitance is None
    assert [arc.timing_type for arc in xor2.arcs] == ["combinational"] * 4

    first = xor2.arcs_of("X", "A")[0]
    assert first.when == "(!B)" and first.timing_sense == "positive_unate"
    assert first.tables["cell_fall"].index_2 == (0.01, 0.1)
    assert first.tables["cell_fall"].values == ((0.11, 0.12), (0.13, 0.14))
    assert first.tables["cell_rise"].index_2 == (0.01, 0.02, 0.04)
    assert first.tables["rise_transition"] == kitlib.KitTable((), (), (), ((0.0,),))
    assert xor2.index_1("X", "A") == (0.1, 1.0)


def test_small_library_supplies_and_header(tmp_path):
    kit = read_case(CASES / "good.lib", tmp_path=tmp_path)
    assert kit.unit_text["pulling_resistance_unit"] == "1kohm" and kit.unit_text["current_unit"] == "1mA"
    assert kit.capacitive_load_unit == (1.0, "pf")
    assert kit.delay_model == "table_lookup"
    assert kit.in_place_swap_mode is None

    xor2 = kit.cell("nokit__xor2_1")
    assert [pg_pin.name for pg_pin in xor2.pg_pins] == ["VPWR", "VGND", "VNB"]
    assert xor2.pg_pins[0] == kitlib.KitPgPin("VPWR", "primary_power", "VPWR")
    assert xor2.pg_pins[1] == kitlib.KitPgPin("VGND", "primary_ground", "VGND", related_bias_pin="VNB")
    assert xor2.pg_pins[2] == kitlib.KitPgPin("VNB", "pwell", "VGND", physical_connection="device_layer")
    assert (xor2.pins["X"].related_power_pin, xor2.pins["X"].related_ground_pin) == ("VPWR", "VGND")
    assert (xor2.pins["B"].related_power_pin, xor2.pins["B"].related_ground_pin) == (None, None)
    assert kit.cell("nokit__inv_1").pg_pins == ()


def test_index_1_that_differs_between_when_states_fails(tmp_path):
    xor2 = read_case(CASES / "good.lib", tmp_path=tmp_path).cell("nokit__xor2_1")
    with pytest.raises(kitlib.KitLibError, match=r"from B to X differ in index_1 .*when \(!A\): 0.1, 1.0; .*when \(A\): 0.2, 1.0"):
        xor2.index_1("X", "B")


def test_unknown_pin_arc_and_cell_fail(tmp_path):
    kit = read_case(CASES / "good.lib", tmp_path=tmp_path)
    with pytest.raises(kitlib.KitLibError, match="has no pin Z"):
        kit.cell("nokit__xor2_1").arcs_of("Z")
    with pytest.raises(kitlib.KitLibError, match="no timing arc from B to Y"):
        kit.cell("nokit__inv_1").index_1("Y", "B")
    with pytest.raises(kitlib.KitLibError, match="cell nokit__nand2_1 was not read"):
        kit.cell("nokit__nand2_1")


def test_gzip_file(tmp_path):
    packed = tmp_path / "good.lib.gz"
    packed.write_bytes(gzip.compress((CASES / "good.lib").read_bytes()))
    kit = read_case(packed, tmp_path=tmp_path)
    assert kit.cells == read_case(CASES / "good.lib", tmp_path=tmp_path).cells

    broken = tmp_path / "broken.lib.gz"
    broken.write_bytes((CASES / "good.lib").read_bytes())
    with pytest.raises(kitlib.KitLibError, match="broken.lib.gz: not a readable gzip file"):
        read_case(broken, tmp_path=tmp_path)


# faults

def test_missing_kit_liberty(tmp_path):
    with pytest.raises(kitlib.KitLibError, match="kit Liberty .*nokit.lib is missing"):
        read_case(tmp_path / "nokit.lib", tmp_path=tmp_path)


def test_missing_threshold(tmp_path):
    with pytest.raises(kitlib.KitLibError, match="missing_threshold.lib: library: attribute slew_upper_threshold_pct_fall is missing"):
        read_case(CASES / "missing_threshold.lib", ["nokit__inv_1"], tmp_path=tmp_path)


def test_threshold_just_past_20(tmp_path):
    with pytest.raises(kitlib.KitLibError, match="threshold_21.lib: slew_lower_threshold_pct_rise is 21, not the 20 %"):
        read_case(CASES / "threshold_21.lib", ["nokit__inv_1"], tmp_path=tmp_path)


def test_garbled_line(tmp_path):
    with pytest.raises(kitlib.KitLibError, match="garbled.lib line 48: 'area 3.75;' is not understood by liberty-parser"):
        read_case(CASES / "garbled.lib", ["nokit__inv_1"], tmp_path=tmp_path)


def test_library_of_another_name(tmp_path):
    with pytest.raises(kitlib.KitLibError, match="good.lib: the library is nokit__tt_025C_1v80, not one of sky130_fd_sc_hdll"):
        kitlib.read(HDLL, "tt", cells=["nokit__inv_1"], build=tmp_path / "build", path=CASES / "good.lib")


def test_missing_cell(tmp_path):
    with pytest.raises(kitlib.KitLibError, match="good.lib: requested cells missing from the file: nokit__nand2_1"):
        read_case(CASES / "good.lib", ["nokit__inv_1", "nokit__nand2_1"], tmp_path=tmp_path)


FAULTS = [
    ("slew_upper_threshold_pct_rise : 80.0", "slew_upper_threshold_pct_rise : 79.0", "slew_upper_threshold_pct_rise is 79, not the 80 %"),
    ("input_threshold_pct_fall : 50.0", "input_threshold_pct_fall : 51.0", "input_threshold_pct_fall is 51, not the 50 %"),
    ("output_threshold_pct_rise : 50.0", "output_threshold_pct_rise : 49.0", "output_threshold_pct_rise is 49, not the 50 %"),
    ('time_unit : "1ns"', 'time_unit : "1nm"', "time_unit '1nm' is not a unit of s"),
    ('capacitive_load_unit(1.0, "pf")', 'capacitive_load_unit(1.0, "pV")', "capacitive_load_unit '1pV' is not a unit of f"),
    ('current_unit : "1mA"', 'current_unit : "mA"', "current_unit 'mA' is not a unit of a"),
    ("slew_derate_from_library : 0.5", "slew_derate_from_library : 1.01", "slew_derate_from_library 1.01 is outside"),
    ("        area : 10.0;\n", "", "cell nokit__xor2_1: attribute area is missing"),
    ('            capacitance : 0.004;\n            direction : "input";\n        }\n        pin ("X")',
     '            capacitance : 0.004;\n        }\n        pin ("X")', "cell nokit__xor2_1 pin B: attribute direction is missing"),
    ('related_pin : "B";\n                timing_sense : "negative_unate";\n',
     'related_pin : "B";\n', r"cell nokit__xor2_1 pin X timing group 4 \(related_pin B\): attribute timing_sense is missing"),
    ('"0.13, 0.14"', '"0.13"', r"cell_fall: values has rows of 2, 1 numbers, index_1 and index_2 call for 2 rows of 2"),
    ('"0.11, 0.12"', '"0.11, x12"', "cell_fall: values row '0.11, x12' is not a list of numbers"),
    ('cell_fall ("del_2_2")', 'cell_fall ("del_9_9")', "cell_fall: lu_table_template del_9_9 is missing"),
    ('default_operating_conditions : "tt_025C_1v80"', 'default_operating_conditions : "ff_100C_1v95"',
     "default_operating_conditions ff_100C_1v95 names 0 operating_conditions groups"),
    ("    nom_voltage : 1.8;\n", "", "library: attribute nom_voltage is missing"),
    ('    voltage_map("VPWR", 1.8);\n    voltage_map("VGND", 0.0);\n', "", "library: attribute voltage_map is missing"),
    ('physical_connection : "device_layer";\n            voltage_name : "VGND";\n', 'physical_connection : "device_layer";\n',
     "cell nokit__xor2_1 pg_pin VNB: attribute voltage_name is missing"),
    ('pg_pin ("VNB")', 'pg_pin ("B")', "cell nokit__xor2_1 pg_pin B: the pin is given twice"),
]


@pytest.mark.parametrize("old, new, message", FAULTS, ids=[fault[2].split(":")[-1][:40] for fault in FAULTS])
def test_fault_in_small_library(tmp_path, old, new, message):
    text = (CASES / "good.lib").read_text()
    assert text.count(old) == 1
    path = tmp_path / "fault.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(kitlib.KitLibError, match=f"fault.lib.*{message}"):
        read_case(path, tmp_path=tmp_path)


# cache

@pytest.fixture
def counted_parse(monkeypatch):
    calls = []
    parse = kitlib.parse_liberty

    def counting(text):
        calls.append(len(text))
        return parse(text)

    monkeypatch.setattr(kitlib, "parse_liberty", counting)
    return calls


def test_cache_skips_the_parse(tmp_path, monkeypatch, counted_parse):
    path = tmp_path / "good.lib"
    shutil.copy(CASES / "good.lib", path)
    first = read_case(path, tmp_path=tmp_path)
    assert len(counted_parse) == 1
    assert len(list((tmp_path / "build" / "kitlib").glob("good_*.json"))) == 1

    def refuse(text):
        raise AssertionError("parsed again")

    monkeypatch.setattr(kitlib, "parse_liberty", refuse)
    second = read_case(path, tmp_path=tmp_path)
    assert second == first


def test_cache_misses_on_a_changed_file_or_cell_list(tmp_path, counted_parse):
    path = tmp_path / "good.lib"
    shutil.copy(CASES / "good.lib", path)
    read_case(path, tmp_path=tmp_path)
    read_case(path, tmp_path=tmp_path)
    assert len(counted_parse) == 1

    path.write_text(path.read_text() + "/* changed */\n")
    read_case(path, tmp_path=tmp_path)
    assert len(counted_parse) == 2

    kit = read_case(path, ["nokit__inv_1"], tmp_path=tmp_path)
    assert len(counted_parse) == 3 and list(kit.cells) == ["nokit__inv_1"]


def test_cache_entry_with_another_key_is_not_used(tmp_path, counted_parse):
    path = tmp_path / "good.lib"
    shutil.copy(CASES / "good.lib", path)
    read_case(path, tmp_path=tmp_path)
    (cache,) = (tmp_path / "build" / "kitlib").glob("good_*.json")

    record = json.loads(cache.read_text())
    record["sha256"] = "0" * 64
    record["slew_derate"] = 0.9
    cache.write_text(json.dumps(record))
    assert read_case(path, tmp_path=tmp_path).slew_derate == 0.5
    assert len(counted_parse) == 2

    cache.write_text(cache.read_text()[:100])
    assert read_case(path, tmp_path=tmp_path).slew_derate == 0.5
    assert len(counted_parse) == 3
