import math

import pytest

from parload import kitfiles
from parload.config import layer, load_wire_config, log_grid, midpoints

LEF = """LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;                     # Met1 1
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14
     WIDTH 3 0.28 ;
  EDGECAPACITANCE 40.567E-6 ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um
END met1
"""


def test_met1_from_the_kit_files():
    met1 = layer(load_wire_config(), "met1")
    assert met1.width_um == (0.14, 3.0)
    assert met1.spacing_um == (0.14, 3.0)
    assert met1.gds == (68, 20)
    assert met1.label == (68, 5)
    assert met1.rsq_ohm == pytest.approx(0.125)
    assert "nom.tlef line" in met1.source


def test_unknown_layer_fails():
    with pytest.raises(ValueError, match="nokit_met9"):
        layer(load_wire_config(), "nokit_met9")


def test_grid_and_its_midpoints():
    values = log_grid(0.14, 3.0, 13, 0.005)
    assert values[0] == 0.14 and values[-1] == 3.0 and len(values) == 13
    middle = midpoints(values, 0.005)
    assert len(middle) == 12
    assert all(low < mid < high for low, mid, high in zip(values, middle, values[1:]))
    assert middle[6] == pytest.approx(math.sqrt(values[6] * values[7]), abs=0.0025)


def test_grid_that_collapses_fails():
    with pytest.raises(ValueError, match="collapses"):
        log_grid(0.14, 0.16, 13, 0.005)


def test_lef_entries_with_lines(tmp_path):
    path = tmp_path / "nokit.tlef"
    path.write_text(LEF)
    entries = kitfiles.lef_layer("met1", path)
    assert entries["WIDTH"].value == 0.14 and entries["WIDTH"].line == 3
    assert entries["SPACING"].value == 0.14 and entries["SPACING"].line == 6
    assert entries["DCCURRENTDENSITY"].value == 2.8
    with pytest.raises(kitfiles.KitFileError, match="ACCURRENTDENSITY"):
        kitfiles.lef_entry("met1", "ACCURRENTDENSITY", path)


def test_lef_without_the_layer_or_its_end_fails(tmp_path):
    path = tmp_path / "nokit.tlef"
    path.write_text(LEF)
    with pytest.raises(kitfiles.KitFileError, match="LAYER met2 is missing"):
        kitfiles.lef_layer("met2", path)
    path.write_text(LEF.replace("END met1\n", ""))
    with pytest.raises(kitfiles.KitFileError, match="no END"):
        kitfiles.lef_layer("met1", path)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitfiles.KitFileError, match="PDK_ROOT"):
        kitfiles.technology_lef()


def test_magic_entries_missing_fail(tmp_path):
    path = tmp_path / "nokit.tech"
    path.write_text("style gdsii\n layer MET1 allm1\n  calma 68 20\nend\nextract\n resist (allm2)/metal2 125\nend\n")
    with pytest.raises(kitfiles.KitFileError, match="MET1TXT"):
        kitfiles.magic_gds_layer("MET1", path)
    with pytest.raises(kitfiles.KitFileError, match="allm1"):
        kitfiles.magic_resistance("allm1", path)


def test_kit_files_of_the_cell_configuration(tmp_path):
    from parload.config import CONFIG_DIR, load_cell_config

    config = load_cell_config()
    assert config.cdl_path("sky130_fd_sc_hd").name == "sky130_fd_sc_hd.cdl"
    assert config.lef_path("sky130_fd_sc_hdll").name == "sky130_fd_sc_hdll_merged.lef"
    with pytest.raises(ValueError, match="'nokit' is not in the cell configuration"):
        config.cdl_path("nokit")
    text = (CONFIG_DIR / "cells.toml").read_text()
    path = tmp_path / "cells.toml"
    path.write_text(text.replace('cdl = "$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"\n', ""))
    with pytest.raises(ValueError, match="sky130_fd_sc_hdll' has no cdl entry"):
        load_cell_config(path).cdl_path("sky130_fd_sc_hdll")
