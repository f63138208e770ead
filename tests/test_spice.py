import pytest

from tarmix import spice

HEADER = """\
* tt
.lib /pdk/models/cornerMOSlv.lib mos_tt_mismatch
.lib /pdk/models/cornerMOShv.lib mos_tt_mismatch
.lib /pdk/models/cornerRES.lib res_typ_mismatch
.lib /pdk/models/cornerCAP.lib cap_typ_mismatch
.lib /pdk/models/cornerHBT.lib hbt_typ_mismatch
.lib /pdk/models/cornerDIO.lib dio_tt
.include /pdk/models/sg13g2_bondpad.lib
.option seed=7
.temp 27
.param vdd=1.2
"""


def test_values_known_and_missing():
    text = "Note: x\ngain_db = 3.5e+01\npower_mw   = 19.7\n"
    assert spice.values(text, ["gain_db", "power_mw"]) == {"gain_db": 35.0, "power_mw": 19.7}
    with pytest.raises(spice.SpiceError):
        spice.values(text, ["nf_db"])
    with pytest.raises(spice.SpiceError):
        spice.values(text + "gain_db = 1\n", ["gain_db"])
    with pytest.raises(spice.SpiceError):
        spice.values("gain_db = 3.5.1\n", ["gain_db"])


def test_corner_moved_keeps_the_seed_and_mismatch():
    typical = spice.Corner("tt", HEADER, "cells.spice", seed=7)
    assert typical.vdd() == 1.2
    hot = typical.moved_to("ss_hot", "ss", 1.08, 85, "wcs", "wcs", "wcs")
    assert ".lib /pdk/models/cornerMOSlv.lib mos_ss_mismatch" in hot.header
    assert ".lib /pdk/models/cornerRES.lib res_wcs_mismatch" in hot.header
    assert ".lib /pdk/models/cornerDIO.lib dio_ss" in hot.header
    assert ".temp 85" in hot.header and ".param vdd=1.08" in hot.header
    assert ".option seed=7" in hot.header
    assert hot.vdd() == 1.08 and hot.seed == 7


def test_corner_moved_from_a_header_without_the_lines_fails():
    broken = spice.Corner("tt", HEADER.replace(".temp 27\n", ""), "cells.spice")
    with pytest.raises(spice.SpiceError):
        broken.moved_to("ss_hot", "ss", 1.08, 85, "wcs", "wcs", "wcs")


def test_failure_lines_are_found():
    assert spice.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert spice.FAILURE.search("Error: no such vector v_step")
    assert spice.FAILURE.search("simulation(s) aborted")
    assert not spice.FAILURE.search("Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed")


def test_table_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" v-sweep i_sw v_drain\n 0.1 1e-3 0.4\n 0.2 2e-3 0.4\n")
    data = spice.table(str(path), ["i_sw", "v-sweep"])
    assert list(data["i_sw"]) == [1e-3, 2e-3]
    with pytest.raises(spice.SpiceError):
        spice.table(str(path), ["v_source"])
    bad = tmp_path / "bad.txt"
    bad.write_text(" a b\n 1.0\n")
    with pytest.raises(spice.SpiceError):
        spice.table(str(bad), ["a"])


def test_complex_columns_and_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency a a b b\n 5e6 1.0 2.0 3.0 -4.0\n 1e7 0.5 0.0 1.0 1.0\n")
    data = spice.complex_table(str(good))
    assert data["a"][0] == complex(1.0, 2.0)
    assert data["b"][1] == complex(1.0, 1.0)
    half = tmp_path / "half.txt"
    half.write_text(" frequency a a b\n 5e6 1.0 2.0 3.0\n")
    with pytest.raises(spice.SpiceError):
        spice.complex_table(str(half))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency a a\n 5e6 1.0 nan\n")
    with pytest.raises(spice.SpiceError):
        spice.complex_table(str(garbled))
    with pytest.raises(spice.SpiceError):
        spice.complex_table(str(tmp_path / "missing.txt"))
