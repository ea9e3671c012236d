import math
import re

import pytest

from parload import kitfiles
from parload.config import CONFIG_DIR
from parload.limits.rules import (AVERAGE, RMS, Element, EmPath, LimitsError, PathCheck, entries_report,
                                  load_limits_config, read_paths)

CONFIG = CONFIG_DIR / "limits.toml"


@pytest.fixture(scope="module")
def lef():
    return kitfiles.technology_lef()


@pytest.fixture(scope="module")
def paths():
    return read_paths()


def lef_line(lef, cite):
    match = re.fullmatch(rf"{re.escape(lef.name)} line (\d+)", cite)
    assert match, cite
    return lef.read_text().splitlines()[int(match.group(1)) - 1].split("#", 1)[0].split()


def variant(tmp_path, lef, old, new, name="variant.tlef"):
    text = lef.read_text()
    assert text.count(old) >= 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def config_variant(tmp_path, old, new):
    text = CONFIG.read_text()
    assert old in text, old
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return path


# the kit's entries

def test_paths_follow_the_via_stack(paths):
    assert list(paths) == ["met1", "met2", "met3"]
    assert [element.name for element in paths["met1"].elements] == ["mcon", "met1"]
    assert [element.name for element in paths["met2"].elements] == ["mcon", "via", "met2"]
    assert [element.name for element in paths["met3"].elements] == ["mcon", "via", "via2", "met3"]


def test_limits_from_the_technology_lef(paths, lef):
    limits = {element.name: (element.average_a, element.rms_a)
              for path in paths.values() for element in path.elements}
    assert limits == {
        "mcon": (0.00036, None),
        "via": (0.00029, None),
        "via2": (0.00048, None),
        "met1": (pytest.approx(2.8 * 0.14e-3), pytest.approx(6.1 * 0.14e-3)),
        "met2": (pytest.approx(2.8 * 0.14e-3), pytest.approx(6.1 * 0.14e-3)),
        "met3": (pytest.approx(6.8 * 0.3e-3), pytest.approx(14.9 * 0.3e-3)),
    }


def test_every_limit_cites_its_line(paths, lef):
    for path in paths.values():
        for element in path.elements:
            lines = [lef_line(lef, cite) for cite in element.cites]
            if element.rms_a is None:
                assert lines == [["DCCURRENTDENSITY", "AVERAGE", f"{element.average_a * 1e3:g}", ";"]]
                continue
            average, rms, width = lines
            assert average[:2] == ["DCCURRENTDENSITY", "AVERAGE"] and rms[:2] == ["ACCURRENTDENSITY", "RMS"]
            assert width[0] == "WIDTH"
            assert float(average[2]) * float(width[1]) == pytest.approx(element.average_a * 1e3, rel=1e-12)
            assert float(rms[2]) * float(width[1]) == pytest.approx(element.rms_a * 1e3, rel=1e-12)


def test_entries_report(paths, lef):
    rows = entries_report(paths)
    assert [(row["element"], row["entry"], row["limit_ma"], row["paths"]) for row in rows] == [
        ("mcon", AVERAGE, 0.36, "met1, met2, met3"),
        ("met1", AVERAGE, 0.392, "met1"),
        ("met1", RMS, 0.854, "met1"),
        ("via", AVERAGE, 0.29, "met2, met3"),
        ("met2", AVERAGE, 0.392, "met2"),
        ("met2", RMS, 0.854, "met2"),
        ("via2", AVERAGE, 0.48, "met3"),
        ("met3", AVERAGE, 2.04, "met3"),
        ("met3", RMS, 4.47, "met3"),
    ]
    by_element = {(row["element"], row["entry"]): row for row in rows}
    assert by_element["via", AVERAGE]["basis"] == "0.29 mA per cut"
    assert by_element["met3", RMS]["basis"] == "14.9 mA per um times the minimum width of 0.3 um"
    cite, width = by_element["met3", RMS]["cite"].split("; WIDTH ")
    assert lef_line(lef, cite)[:3] == ["ACCURRENTDENSITY", "RMS", "14.9"]
    assert lef_line(lef, width) == ["WIDTH", "0.3", ";"]


def test_larger_cut_count(tmp_path):
    config = config_variant(tmp_path, "cuts = { mcon = 1, via = 1 }", "cuts = { via = 2, mcon = 1 }")
    met2 = read_paths(config_path=config)["met2"]
    assert [element.name for element in met2.elements] == ["mcon", "via x2", "met2"]
    assert met2.elements[1].average_a == pytest.approx(0.58e-3)
    row = next(row for row in entries_report({"met2": met2}) if row["element"] == "via x2")
    assert (row["limit_ma"], row["basis"]) == (0.58, "0.29 mA per cut times 2 cuts")


# the path check

def test_met3_bound_by_its_via(paths):
    met3 = paths["met3"]
    # C V f at 1000 MT/s and 1.8 V, just inside and just past one via's 0.29 mA
    inside = met3.check(161e-15 * 1.8 * 1e9, 0.0)
    assert inside.meets and inside.binding == "via" and inside.average_share == pytest.approx(0.99931, abs=1e-5)
    past = met3.check(162e-15 * 1.8 * 1e9, 0.0)
    assert not past.meets and past.binding == "via" and past.average_share == pytest.approx(1.00552, abs=1e-5)


def test_share_of_exactly_one_meets_and_just_past_fails():
    wire = Element("met1", 0.4e-3, 0.8e-3, ("nokit.tlef line 1",))
    cut = Element("mcon", 0.5e-3, None, ("nokit.tlef line 2",))
    path = EmPath("met1", (cut, wire))
    assert path.check(0.4e-3, 0.0) == PathCheck(True, "met1", 1.0, 0.0)
    assert not path.check(0.4e-3 * (1 + 1e-9), 0.0).meets
    assert path.check(0.0, 0.8e-3).meets
    assert not path.check(0.0, 0.8e-3 * (1 + 1e-9)).meets


@pytest.mark.parametrize("reverse", [False, True])
def test_binding_element_both_orders(reverse):
    cut = Element("via", 0.29e-3, None, ("nokit.tlef line 1",))
    wire = Element("met2", 0.392e-3, 0.854e-3, ("nokit.tlef line 2",))
    elements = (wire, cut) if reverse else (cut, wire)
    path = EmPath("met2", elements)

    # the cut's average share is the larger
    check = path.check(0.2e-3, 0.3e-3)
    assert check.binding == "via"
    assert (check.average_share, check.rms_share) == (pytest.approx(0.2 / 0.29), pytest.approx(0.3 / 0.854))

    # the wire's RMS share is the larger
    check = path.check(0.2e-3, 0.7e-3)
    assert check.binding == "met2" and check.meets
    assert check.rms_share == pytest.approx(0.7 / 0.854)

    # both over, the wire's RMS the further
    check = path.check(0.3e-3, 0.9e-3)
    assert (check.meets, check.binding) == (False, "met2")


@pytest.mark.parametrize("average, rms", [(-1e-6, 0.0), (0.0, -1e-6), (math.nan, 0.0), (0.0, math.nan),
                                          (None, 0.0), (0.0, None), (math.inf, 0.0), ("1e-4", 0.0)])
def test_garbled_currents_fail(paths, average, rms):
    with pytest.raises(LimitsError, match="path met1: .* current .* is not a finite, non-negative number"):
        paths["met1"].check(average, rms)


def test_garbled_elements_fail():
    with pytest.raises(LimitsError, match="element via: average limit"):
        Element("via", 0.0, None, ())
    with pytest.raises(LimitsError, match="element met1: RMS limit"):
        Element("met1", 0.4e-3, math.nan, ())
    with pytest.raises(LimitsError, match="path met1 has no element with an RMS limit"):
        EmPath("met1", (Element("mcon", 0.36e-3, None, ()),))
    with pytest.raises(LimitsError, match="path met1 has no element"):
        EmPath("met1", ())
    with pytest.raises(LimitsError, match="element mcon of path met1 carries no LEF entry"):
        entries_report({"met1": EmPath("met1", (Element("mcon", 0.36e-3, 1e-3, ()),))})


# faults of the technology LEF

def test_missing_lef_fails(tmp_path, monkeypatch):
    with pytest.raises(kitfiles.KitFileError, match=r"absent.tlef is missing, so LAYER mcon DCCURRENTDENSITY AVERAGE"):
        read_paths(tmp_path / "absent.tlef")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitfiles.KitFileError, match=r"sky130_fd_sc_hd__nom.tlef is missing, so LAYER mcon "
                                                   r"DCCURRENTDENSITY AVERAGE"):
        read_paths()


@pytest.mark.parametrize("old, new, layer, entry", [
    ("  DCCURRENTDENSITY AVERAGE 0.29 ; # mA per via Iavg_max at Tj = 90oC\n", "", "via", AVERAGE),
    ("  ACCURRENTDENSITY RMS 14.9 ; # mA/um Irms_max at Tj = 90oC\n", "", "met3", RMS),
    ("  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um Iavg_max at Tj = 90oC\n  ACCURRENTDENSITY RMS 6.1 ; # mA/um Irms_max "
     "at Tj = 90oC\n  MAXIMUMDENSITY", "  MAXIMUMDENSITY", "met1", AVERAGE),
    ("  WIDTH 0.14 ;                        # Met2 1\n", "", "met2", "WIDTH"),
])
def test_missing_entry_fails(tmp_path, lef, old, new, layer, entry):
    path = variant(tmp_path, lef, old, new)
    with pytest.raises(kitfiles.KitFileError, match=rf"variant.tlef: LAYER {layer} has no {entry} entry"):
        read_paths(path)


@pytest.mark.parametrize("old, new, layer, entry", [
    ("DCCURRENTDENSITY AVERAGE 0.36 ;", "DCCURRENTDENSITY AVERAGE abc ;", "mcon", "DCCURRENTDENSITY"),
    ("DCCURRENTDENSITY AVERAGE 0.48 ;", "DCCURRENTDENSITY AVERAGE 0.4.8 ;", "via2", "DCCURRENTDENSITY"),
    ("DCCURRENTDENSITY AVERAGE 0.29 ;", "DCCURRENTDENSITY AVERAGE 0.29", "via", "DCCURRENTDENSITY"),
    ("DCCURRENTDENSITY AVERAGE 0.29 ;", "DCCURRENTDENSITY 0.29 ;", "via", "DCCURRENTDENSITY"),
    ("ACCURRENTDENSITY RMS 6.1 ;", "ACCURRENTDENSITY RMS\n    FREQUENCY 1 10 ;\n    TABLEENTRIES 6.1 5.2 ;",
     "met1", "ACCURRENTDENSITY"),
    ("ACCURRENTDENSITY RMS 14.9 ;", "ACCURRENTDENSITY RMS 14.9 0.3 ;", "met3", "ACCURRENTDENSITY"),
])
def test_garbled_entry_fails(tmp_path, lef, old, new, layer, entry):
    path = variant(tmp_path, lef, old, new)
    lines = path.read_text().splitlines()
    line = next(number for number, text in enumerate(lines, 1) if text.strip().startswith(new.split("\n")[0]))
    with pytest.raises(kitfiles.KitFileError, match=rf"variant.tlef line {line}: LAYER {layer} {entry} is not"):
        read_paths(path)


@pytest.mark.parametrize("value", ["0", "-0.36"])
def test_non_positive_entry_fails(tmp_path, lef, value):
    path = variant(tmp_path, lef, "DCCURRENTDENSITY AVERAGE 0.36 ;", f"DCCURRENTDENSITY AVERAGE {value} ;")
    with pytest.raises(kitfiles.KitFileError, match=r"variant.tlef line \d+: LAYER mcon DCCURRENTDENSITY AVERAGE "
                                                   r"is -?0(\.36)?, not a positive number"):
        read_paths(path)


def test_garbled_line_in_lef_layer_names_file_line_layer_and_entry(tmp_path):
    path = tmp_path / "nokit.tlef"
    path.write_text("LAYER met1\n  TYPE ROUTING ;\n  WIDTH 0.14 ;\n  ACCURRENTDENSITY RMS abc ; # mA/um\nEND met1\n")
    with pytest.raises(kitfiles.KitFileError,
                       match=r"nokit.tlef line 4: LAYER met1 ACCURRENTDENSITY is not 'ACCURRENTDENSITY KIND number ;'"):
        kitfiles.lef_layer("met1", path)

    # a well-formed entry of another kind is passed over, and only the RMS entry is read
    path.write_text("LAYER met1\n  WIDTH 0.14 ;\n  ACCURRENTDENSITY PEAK 9.9 ;\n  ACCURRENTDENSITY RMS 6.1 ;\nEND met1\n")
    assert kitfiles.lef_layer("met1", path)["ACCURRENTDENSITY"].value == 6.1


# the limits configuration

def test_limits_configuration():
    config = load_limits_config()
    assert config["rates_mt_s"] == [50, 200, 1000]
    assert config["max_capacitance_rate_mt_s"] == 1000
    assert config["temperature"] == {"range_c": [-40.0, 125.0], "lef_tj_c": 90.0}
    assert [config[key] for key in ("load_tolerance", "period_repeat", "max_periods", "max_bisections",
                                    "toggle_rail_share")] == [0.005, 0.005, 40, 24, 0.1]


@pytest.mark.parametrize("old, new, message", [
    ("cuts = { mcon = 1, via = 1 }", "cuts = { mcon = 1 }", "path met2 has the cuts"),
    ("cuts = { mcon = 1, via = 1 }", "cuts = { mcon = 1, via = 0 }", "path met2 has 0 cuts of via"),
    ("cuts = { mcon = 1 }", "cuts = { mcon = 1.5 }", "path met1 has 1.5 cuts of mcon"),
    ('layer = "met3"', 'layer = "met4"', "paths are given for"),
    ("max_capacitance_rate_mt_s = 1000", "max_capacitance_rate_mt_s = 500", "max_capacitance_rate_mt_s 500"),
    ("rates_mt_s = [50, 200, 1000]", "rates_mt_s = [50, -200, 1000]", "rates_mt_s"),
    ("load_tolerance = 0.005", "load_tolerance = 0", "load_tolerance 0 is not a share"),
    ("max_bisections = 24", "max_bisections = 24.5", "max_bisections 24.5 is not a positive whole number"),
    ("range_c = [-40.0, 125.0]", "range_c = [125.0, -40.0]", "range_c"),
    ("lef_tj_c = 90.0", "lef_tj_c = nan", "lef_tj_c nan"),
])
def test_garbled_configuration_fails(tmp_path, old, new, message):
    with pytest.raises(LimitsError, match=re.escape(message)):
        load_limits_config(config_variant(tmp_path, old, new))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(LimitsError, match="limits configuration .*absent.toml is missing"):
        read_paths(config_path=tmp_path / "absent.toml")
