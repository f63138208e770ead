import os
import re
import subprocess

import pytest

from tarmix import frozen, spice

TOP = """\
.subckt tarmix rf_p bb_p vdd vss
xcore rf_p bb_p vdd vss core
xtia_i bb_p vdd vss tia
xtia_q bb_p vdd vss tia
xw rf_p vss cparasitic c=10f
.ends tarmix
"""

NETLIST = """\
.subckt core rf_p bb_p vdd vss
X1 bb_p gate_i1 rf_p vss sg13_lv_nmos w=4e-05 l=1.3e-07 ng=20 ad=8.2e-12 pd=5.22e-05
+ as=7.6e-12 ps=4.76e-05 pre_layout=0
X2 gate_i1 freeze vss vss sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 pre_layout=0
X3 gate_i1 drv cap_cmim l=22.3u w=22.3u
X4 vg gate_i1 vss rhigh l=6.1u w=0.5u b=0
.ends core

* a comment line
.subckt tia in vdd vss
xin_p d1 in tail vdd sg13_lv_pmos w=400u l=0.3u ng=40
xtail tail ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=40
xrf in d1 vss rppd w=2u l=7.5u
.ends tia
"""


def cells():
    return frozen.receiver(NETLIST, TOP)


def draws_for(devices):
    """Distinct drawn values per device, so that a swap or a slip shows."""
    draws = {}
    for k, device in enumerate(devices):
        if device.kind == "mos":
            draws[device.path] = {"w": 1.01e-6 * (k + 1), "l": 1.3e-7 + 1e-10 * k,
                                  "delvto": 1e-4 * (k + 1), "factuo": 1 - 1e-3 * (k + 1)}
        elif device.kind == "resistor":
            draws[device.path] = {"nsmm_rsh": 1.5 + k, "nsmm_w": 0.25 + k, "nsmm_l": -0.75 + k}
        else:
            draws[device.path] = {"scale": 1 + 1e-3 * (k + 1)}
    return draws


def test_walk_finds_every_drawn_device_and_its_group():
    devices, blocks = frozen.walk(cells())
    found = {device.path: device for device in devices}
    assert sorted(found) == sorted(["xtop.xcore.x1", "xtop.xcore.x2", "xtop.xcore.x3", "xtop.xcore.x4",
                                    "xtop.xtia_i.xin_p", "xtop.xtia_i.xtail", "xtop.xtia_i.xrf",
                                    "xtop.xtia_q.xin_p", "xtop.xtia_q.xtail", "xtop.xtia_q.xrf"])
    assert blocks == {"xtop.xcore": "core", "xtop.xtia_i": "tia", "xtop.xtia_q": "tia", "xtop": "tarmix"}
    assert found["xtop.xcore.x1"].group("l") == "switch_size"
    assert found["xtop.xcore.x1"].group("delvto") == "switch_vt"
    # the freeze device drives a gate net, but with its drain
    assert found["xtop.xcore.x2"].group("l") == "lo_drivers"
    assert found["xtop.xcore.x3"].group("scale") == "lo_drivers"
    assert found["xtop.xcore.x4"].group("nsmm_rsh") == "lo_drivers"
    assert found["xtop.xtia_q.xin_p"].group("w") == "tia_pairs"
    assert found["xtop.xtia_q.xtail"].group("factuo") == "tia_rest"
    assert found["xtop.xtia_i.xrf"].group("nsmm_l") == "passives"
    assert found["xtop.xcore.x1"].probe("l") == "@n.xtop.xcore.x1.nsg13_lv_nmos[l]"
    assert found["xtop.xtia_i.xin_p"].probe("factuo") == "@n.xtop.xtia_i.xin_p.nsg13_lv_pmos[factuo]"
    assert found["xtop.xtia_i.xrf"].probe("nsmm_w") == "@n.xtop.xtia_i.xrf.nr1[nsmm_w]"
    assert found["xtop.xcore.x3"].probe("scale") == "@c.xtop.xcore.x3.c1[scale]"


def test_a_kit_cell_not_known_to_draw_nothing_fails():
    with pytest.raises(frozen.FrozenError, match="sg13_hv_nmos"):
        frozen.walk(frozen.receiver(NETLIST + ".subckt odd a\nx1 a a a a sg13_hv_nmos w=1u l=1u\n.ends odd\n",
                                    TOP.replace("xw rf_p", "xodd rf_p odd\nxw rf_p")))
    with pytest.raises(frozen.FrozenError, match="neither a block"):
        frozen.walk(frozen.receiver(NETLIST.replace(".subckt tia", ".subckt amp"), TOP))
    with pytest.raises(frozen.FrozenError, match="not defined"):
        frozen.walk(frozen.receiver(NETLIST, TOP.replace("tarmix", "receiver")))


def instances(text):
    return {line.split()[0]: line for line in frozen.logical_lines(text) if line.startswith("x")}


def test_each_draw_is_written_under_its_own_name():
    devices, _ = frozen.walk(cells())
    draws = draws_for(devices)
    body = frozen.frozen_netlist(NETLIST, draws, top_text=TOP).split("* frozen die", 1)[1]
    copies = frozen.subcircuits(body[body.index(".subckt core__"):])
    switch = copies["core__xtop_xcore"][1][0]
    values = draws["xtop.xcore.x1"]
    assert switch.split()[:6] == ["x1", "bb_p", "gate_i1", "rf_p", "vss", "frozen_lv_nmos"]
    for name in ("w", "l", "delvto", "factuo"):
        assert f" {name}_draw={values[name]!r}" in switch
    # the instance keeps its own areas and layout flag
    assert "ad=8.2e-12" in switch and "as=7.6e-12" in switch and "pre_layout=0" in switch
    resistor = instances("\n".join(copies["core__xtop_xcore"][1]))["x4"]
    assert "frozen_rhigh" in resistor and "nsmm_rsh_draw=4.5 nsmm_w_draw=3.25 nsmm_l_draw=2.25" in resistor
    cap = instances("\n".join(copies["core__xtop_xcore"][1]))["x3"]
    assert "frozen_cmim" in cap and f"scale_draw={draws['xtop.xcore.x3']['scale']!r}" in cap
    # each tia instance has its own copy, and the top names them
    top = frozen.subcircuits(body)["tarmix"][1]
    assert "xtia_i bb_p vdd vss tia__xtop_xtia_i" in top and "xtia_q bb_p vdd vss tia__xtop_xtia_q" in top
    assert "xw rf_p vss cparasitic c=10f" in top
    pair_i = instances("\n".join(copies["tia__xtop_xtia_i"][1]))["xin_p"]
    pair_q = instances("\n".join(copies["tia__xtop_xtia_q"][1]))["xin_p"]
    assert f"delvto_draw={draws['xtop.xtia_i.xin_p']['delvto']!r}" in pair_i
    assert f"delvto_draw={draws['xtop.xtia_q.xin_p']['delvto']!r}" in pair_q
    assert "m=40" in instances("\n".join(copies["tia__xtop_xtia_q"][1]))["xtail"]


def test_groups_set_to_nominal_or_kept_alone():
    devices, _ = frozen.walk(cells())
    draws = draws_for(devices)
    values = frozen.chosen_values(devices, draws, nominal=("switch_vt",))
    assert values["xtop.xcore.x1"] == {"w": draws["xtop.xcore.x1"]["w"], "l": draws["xtop.xcore.x1"]["l"],
                                       "delvto": 0.0, "factuo": 1.0}
    assert values["xtop.xtia_i.xin_p"] == draws["xtop.xtia_i.xin_p"]
    alone = frozen.chosen_values(devices, draws, alone="switch_size")
    assert alone["xtop.xcore.x1"] == {"w": draws["xtop.xcore.x1"]["w"], "l": draws["xtop.xcore.x1"]["l"],
                                      "delvto": 0.0, "factuo": 1.0}
    assert alone["xtop.xtia_i.xin_p"] == pytest.approx({"w": 400e-6, "l": 0.3e-6, "delvto": 0.0, "factuo": 1.0})
    assert alone["xtop.xtia_i.xrf"] == {"nsmm_rsh": 1.0, "nsmm_w": 1.0, "nsmm_l": 1.0}
    assert alone["xtop.xcore.x3"] == {"scale": 1.0}
    with pytest.raises(frozen.FrozenError, match="no group"):
        frozen.chosen_values(devices, draws, nominal=("switches",))
    del draws["xtop.xcore.x2"]
    with pytest.raises(frozen.FrozenError, match="no draw"):
        frozen.chosen_values(devices, draws)


def test_draws_log_missing_repeated_or_garbled_fails():
    devices, _ = frozen.walk(cells())
    lines = [f"{device.probe(name)} = {1.5 + k:.6e}" for k, device in enumerate(devices) for name in device.draws()]
    text = "\n".join(lines) + "\n"
    draws = frozen.read_draws(text, devices)
    assert draws["xtop.xcore.x1"]["factuo"] == 1.5
    assert draws["xtop.xtia_q.xrf"]["nsmm_l"] == 1.5 + len(devices) - 1
    with pytest.raises(frozen.FrozenError, match="missing or repeated"):
        frozen.read_draws(text.replace(lines[3] + "\n", ""), devices)
    with pytest.raises(frozen.FrozenError, match="missing or repeated"):
        frozen.read_draws(text + lines[3] + "\n", devices)
    with pytest.raises(frozen.FrozenError, match="missing or repeated"):
        frozen.read_draws(text.replace(lines[0], lines[0].split("=")[0] + "= 1.2.3"), devices)


def test_relative_error_known_answer_and_mismatched_runs():
    assert frozen.relative_error({"a": [1.0, -2.0], "b": [0.0, 0.0]},
                                 {"a": [1.0, -2.002], "b": [0.0, 0.0]}) == pytest.approx(1e-3)
    assert frozen.relative_error({"a": [4.0]}, {"a": [2.0]}) == pytest.approx(0.5)
    assert frozen.relative_error({"b": [0.0]}, {"b": [1e-9]}) == float("inf")
    with pytest.raises(frozen.FrozenError):
        frozen.relative_error({"a": [1.0]}, {"b": [1.0]})
    with pytest.raises(frozen.FrozenError):
        frozen.relative_error({"a": [1.0]}, {"a": [1.0, 2.0]})


def test_shares_add_to_the_span_less_the_residual():
    steps = {"whole": (10.0, -4.0), "nominal": (1.0, 1.0)}
    for k, group in enumerate(frozen.GROUPS):
        steps[f"without_{group}"] = (10.0 - k, -4.0 + 0.5 * k)
    steps["alone_lnta"] = (3.0, 0.0)
    share, total, span, residual, alone = frozen.shares(steps)
    assert share["switch_vt"] == (1.0, -0.5)
    assert total == (28.0, -14.0)
    assert span == (9.0, -5.0)
    assert residual == (-19.0, 9.0)
    assert alone == {"lnta": (2.0, -1.0)}
    del steps["without_passives"]
    with pytest.raises(frozen.FrozenError, match="without_passives"):
        frozen.shares(steps)


# the wrappers on the kit, run in ngspice

DEVICES_TOP = """\
.subckt tarmix a g vdd vss
xlnta a g vdd vss front
.ends tarmix
"""

DEVICES = """\
.subckt front a g vdd vss
xn a g vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp a g vdd vdd sg13_lv_pmos w=3u l=0.2u ng=2 m=2
xr a vss vss rppd w=1u l=5u
xc a vss cap_cmim w=10u l=10u
.ends front
"""


def run_deck(folder, header, netlist, probes=()):
    os.makedirs(folder, exist_ok=True)
    deck = "\n".join(["frozen devices", header, f".include {netlist}", "vdd vdd 0 1.2", "va a 0 0.5", "vg g 0 0.8",
                      "xtop a g vdd 0 tarmix", ".control", "set numdgt=17", "op",
                      "print i(vdd) i(va) @c.xtop.xlnta.xc.c1[capacitance]", *probes, ".endc", ".end", ""])
    with open(os.path.join(folder, "run.sp"), "w") as out:
        out.write(deck)
    spice.spiceinit(folder)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def header(seed):
    models = frozen.kit_models()
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_tt_mismatch", f".lib {models}/cornerRES.lib res_typ_mismatch",
                      f".lib {models}/cornerCAP.lib cap_typ_mismatch", f".option seed={seed}", ".temp 27",
                      ".param vdd=1.2"])


def printed(text, name):
    found = re.findall(r"^" + re.escape(name) + r"\s*=\s*(\S+)$", text, re.M)
    assert len(found) == 1, name
    return float(found[0])


def copy_of(draws):
    return {path: dict(values) for path, values in draws.items()}


def test_frozen_devices_reproduce_the_kits_draws(tmp_path):
    devices, _ = frozen.walk(frozen.receiver(DEVICES, DEVICES_TOP))
    (tmp_path / "top.spice").write_text(DEVICES + DEVICES_TOP)
    probes = [line for line in frozen.probe_control(devices).splitlines() if line.startswith("print")]
    kit = run_deck(tmp_path / "kit", header(5), tmp_path / "top.spice", probes)
    draws = frozen.read_draws(kit, devices)
    # the draws are real: each differs from nominal
    assert draws["xtop.xlnta.xn"]["l"] != pytest.approx(0.13e-6, rel=1e-6)
    assert draws["xtop.xlnta.xp"]["delvto"] != 0.0
    assert draws["xtop.xlnta.xr"]["nsmm_rsh"] != 1.0
    assert draws["xtop.xlnta.xc"]["scale"] != 1.0

    # another seed: the frozen die must not draw again
    netlist = tmp_path / "frozen.spice"
    netlist.write_text(frozen.frozen_netlist(DEVICES, draws, top_text=DEVICES_TOP))
    same = run_deck(tmp_path / "frozen", header(9), netlist)
    for name in ("i(vdd)", "i(va)", "@c.xtop.xlnta.xc.c1[capacitance]"):
        assert printed(same, name) == pytest.approx(printed(kit, name), rel=1e-9, abs=1e-18)

    # one draw at nominal, or two swapped, moves a current
    changes = []
    for path, name, value in (("xtop.xlnta.xn", "delvto", 0.0), ("xtop.xlnta.xp", "factuo", 1.0), ("xtop.xlnta.xr", "nsmm_rsh", 1.0),
                              ("xtop.xlnta.xn", "w", 2e-6)):
        moved = copy_of(draws)
        moved[path][name] = value
        changes.append((f"{path}_{name}", moved))
    swapped = copy_of(draws)
    swapped["xtop.xlnta.xn"]["delvto"], swapped["xtop.xlnta.xp"]["delvto"] = draws["xtop.xlnta.xp"]["delvto"], draws["xtop.xlnta.xn"]["delvto"]
    changes.append(("swapped", swapped))
    for tag, moved in changes:
        netlist.write_text(frozen.frozen_netlist(DEVICES, moved, top_text=DEVICES_TOP))
        other = run_deck(tmp_path / tag, header(5), netlist)
        assert printed(other, "i(va)") != pytest.approx(printed(kit, "i(va)"), rel=1e-7), tag
