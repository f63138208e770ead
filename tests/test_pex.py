import pytest

from tarmix import pex

NETLIST = """\
* core, extracted by Magic
.subckt core a b g vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 a vss b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u pre_layout=0
X4 g a vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=0.13u
X5 b a cap_cmim l=22.3u w=22.3u
Cw0 a b 1.5e-15
.ends core
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def values(words):
    return {key: pex.number(value) for key, value in (word.split("=") for word in words if "=" in word)}


def test_fingers_in_both_orientations_join_with_their_areas():
    merged, groups = pex.merge(NETLIST)
    found = devices(merged)
    assert found["X0"][1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    params = values(found["X0"])
    assert params["ng"] == 3
    assert params["w"] == pytest.approx(6e-6)
    assert params["l"] == pytest.approx(0.13e-6)
    # net a: X0's drain, X1's source, X2's drain; net b: the others
    assert params["ad"] == pytest.approx(0.38e-12 + 0.38e-12 + 0.38e-12)
    assert params["as"] == pytest.approx(0.68e-12 + 0.38e-12 + 0.38e-12)
    assert params["pd"] == pytest.approx(3 * 2.38e-6)
    assert params["ps"] == pytest.approx(4.68e-6 + 2 * 2.38e-6)
    assert "X1" not in found and "X2" not in found
    assert sorted(groups.values()) == [1, 3]


def test_other_gate_and_other_lines_stay_apart():
    merged, _ = pex.merge(NETLIST)
    found = devices(merged)
    assert values(found["X3"])["ng"] == 1
    assert values(found["X3"])["ad"] == pytest.approx(1e-12)
    assert values(found["X3"])["as"] == pytest.approx(2e-12)
    assert "X4 g a vss sg13_lv_nmos" in merged
    assert "X5 b a cap_cmim l=22.3u w=22.3u" in merged
    assert "Cw0 a b 1.5e-15" in merged
    assert merged.index("X3") < merged.index("X5") < merged.index("Cw0")


def test_shorted_device_keeps_its_total_area():
    text = ".subckt d vss\nX0 vss vss vss vss sg13_lv_nmos ad=1p pd=1u as=3p ps=5u w=2u l=0.13u\n.ends d\n"
    params = values(devices(pex.merge(text)[0])["X0"])
    assert params["ad"] + params["as"] == pytest.approx(4e-12)
    assert params["pd"] + params["ps"] == pytest.approx(6e-6)


def test_garbled_size_fails():
    with pytest.raises(pex.NetlistError):
        pex.merge(NETLIST.replace("w=2u l=0.13u pre_layout=0\nX1", "w=2q l=0.13u pre_layout=0\nX1"))


def test_missing_width_fails():
    with pytest.raises(pex.NetlistError):
        pex.merge(".subckt d a g b vss\nX0 a g b vss sg13_lv_nmos l=0.13u\n.ends d\n")


def test_device_with_fingers_already_fails():
    with pytest.raises(pex.NetlistError):
        pex.merge(".subckt d a g b vss\nX0 a g b vss sg13_lv_nmos w=4u l=0.13u ng=2\n.ends d\n")


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(pex.NetlistError):
        pex.main([str(source), str(tmp_path / "out.spice")])
