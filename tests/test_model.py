import os
import numpy as np
import pytest

from tarmix import model, spice


def test_power_and_emf_known_answer():
    # -30 dBm available from 50 ohm is 1 uW, an EMF of 20 mV
    assert model.emf_of(-30.0) == pytest.approx(0.02, rel=1e-12)
    assert model.dbm(0.02) == pytest.approx(-30.0, abs=1e-12)
    assert model.dbm(0.04) == pytest.approx(-30.0 + 20 * np.log10(2), abs=1e-12)


def test_intercepts_known_answer():
    assert model.intercept(-40.0, -120.0, 3) == pytest.approx(0.0)
    assert model.intercept(-30.0, -130.0, 2) == pytest.approx(70.0)
    # a product 6 dB higher moves the third-order intercept 3 dB down, not 6
    assert model.intercept(-40.0, -114.0, 3) == pytest.approx(-3.0)


def test_slope_of_a_true_and_a_bent_line():
    powers = [-40.0, -35.0, -30.0]
    assert model.slope(powers, [-120.0, -105.0, -90.0]) == pytest.approx(3.0)
    bent = model.slope(powers, [-120.0, -106.0, -94.0])
    assert bent == pytest.approx(2.6)
    with pytest.raises(model.ModelError):
        model.slope(powers, [-120.0, float("nan"), -90.0])
    with pytest.raises(model.ModelError):
        model.slope([-40.0], [-120.0])


def test_grid_bins():
    assert model.grid_bin(model.F_LO) == 428
    assert model.grid_bin(model.F_LO - 195e6) == 389
    assert model.grid_bin(-5e6) == -1
    with pytest.raises(model.ModelError):
        model.grid_bin(2.1412e9)


def test_residual_keeps_only_the_nonlinear_part():
    x = np.linspace(-0.2, 0.2, 41)
    y = np.linspace(0.8, 1.2, 21)
    gx, gy = np.meshgrid(x, y, indexing="ij")
    current = 1e-3 + 0.02 * gx - 0.005 * (gy - 1.0) + 0.3 * gx ** 2 + 0.1 * gx * (gy - 1.0) + 2.0 * gx ** 3
    residual = model.Residual2d(gx.ravel(), gy.ravel(), current.ravel(), 0.0, 1.0)
    dx, dy = np.array([0.0, 0.05, -0.1]), np.array([0.0, 0.02, 0.1])
    expected = 0.3 * dx ** 2 + 0.1 * dx * dy + 2.0 * dx ** 3
    assert residual(dx, dy) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(model.ModelError):
        residual(np.array([0.3]), np.array([0.0]))


def test_polynomial_residual_on_scattered_points():
    rng = np.random.default_rng(3)
    x = rng.uniform(0.4, 0.8, 400)
    y = rng.uniform(0.7, 1.7, 400)
    current = 0.05 * (x - 0.6) + 0.4 * (x - 0.6) ** 2 - 0.7 * (x - 0.6) ** 3 + 1e-3 * (y - 1.2) ** 2
    residual = model.ResidualPoly(x, y, current, 0.6, 1.2)
    dx, dy = np.array([0.05, -0.05]), np.array([0.1, -0.2])
    expected = 0.4 * dx ** 2 - 0.7 * dx ** 3 + 1e-3 * dy ** 2
    assert residual(dx, dy) == pytest.approx(expected, rel=1e-6, abs=1e-12)
    assert residual.fit_error < 1e-8


def test_switch_current_is_odd_in_its_terminals():
    gates = np.linspace(0.0, 1.6, 17)
    channel = np.linspace(0.1, 0.7, 13)
    gg, cc = np.meshgrid(gates, channel, indexing="ij")
    # a triode-like table with its source at 0.4 V
    table = np.maximum(gg - 0.4 - 0.5 * (cc + 0.4), 0.0) * (cc - 0.4)
    from scipy.interpolate import RectBivariateSpline
    switch = model.Switch(RectBivariateSpline(gates, channel, table), 0.4)
    forward = switch.current(np.array([1.4]), np.array([0.45]), np.array([0.38]))
    reverse = switch.current(np.array([1.4]), np.array([0.38]), np.array([0.45]))
    assert forward == pytest.approx(-reverse)
    assert forward[0] > 0


# switch mismatch fit

GATES = np.arange(1.0, 1.7 + 1e-9, 0.02)


def reference_conductance(gate):
    # triode conductance with mobility degradation, near 42 mS at 1.43 V
    overdrive = gate - 0.5
    return 0.06 * overdrive / (1.0 + 0.35 * overdrive)


def mismatched(b, t, gates=GATES):
    return gates, (1.0 + b) * reference_conductance(gates - t)


@pytest.mark.parametrize("b, t", [(0.006, 0.003), (-0.006, -0.003), (0.012, -0.0045), (-0.009, 0.002)])
def test_fit_recovers_current_factor_and_threshold(b, t):
    fitted_b, fitted_t, residual = model.fit_mismatch(mismatched(0.0, 0.0), mismatched(b, t))
    assert fitted_b == pytest.approx(b, rel=0.01, abs=2e-6)
    assert fitted_t == pytest.approx(t, rel=0.01, abs=2e-6)
    assert residual < 1e-4


def test_fit_of_the_reference_is_zero():
    b, t, residual = model.fit_mismatch(mismatched(0.0, 0.0), mismatched(0.0, 0.0))
    assert (b, t, residual) == pytest.approx((0.0, 0.0, 0.0), abs=1e-12)


def test_fit_keeps_current_factor_and_threshold_apart():
    # a 1% current factor taken as a threshold would read about 9 mV here
    b, t, _ = model.fit_mismatch(mismatched(0.0, 0.0), mismatched(0.01, 0.0))
    assert b == pytest.approx(0.01, rel=1e-3)
    assert abs(t) < 2e-6
    b, t, _ = model.fit_mismatch(mismatched(0.0, 0.0), mismatched(0.0, 0.005))
    assert abs(b) < 2e-5
    assert t == pytest.approx(0.005, rel=1e-3)


def test_fit_on_a_gate_grid_other_than_the_reference():
    b, t, _ = model.fit_mismatch(mismatched(0.0, 0.0), mismatched(-0.004, 0.0025, np.linspace(0.98, 1.72, 50)))
    assert b == pytest.approx(-0.004, rel=0.01)
    assert t == pytest.approx(0.0025, rel=0.01)


def test_fit_refuses_short_and_garbled_curves():
    reference = mismatched(0.0, 0.0)
    gates, values = mismatched(0.005, 0.002)
    with pytest.raises(model.ModelError):
        model.fit_mismatch(reference, (gates[:5], values[:5]))
    with pytest.raises(model.ModelError):
        model.fit_mismatch(reference, (gates[gates < 1.4], values[gates < 1.4]))
    with pytest.raises(model.ModelError):
        model.fit_mismatch(reference, (gates, values[:-1]))
    broken = values.copy()
    broken[10] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_mismatch(reference, (gates, broken))
    with pytest.raises(model.ModelError):
        model.fit_mismatch((gates, np.full_like(gates, 0.04)), (gates, values))
    # a 5% step in the middle is no current factor or threshold
    stepped = values * np.where(gates > 1.35, 1.05, 1.0)
    with pytest.raises(model.ModelError):
        model.fit_mismatch(reference, (gates, stepped))
    shuffled = np.random.default_rng(5).permutation(values)
    with pytest.raises(model.ModelError):
        model.fit_mismatch(reference, (gates, shuffled))


def test_fit_just_inside_its_bound():
    gates, values = mismatched(0.003, -0.001)
    # a ripple of 0.5% of the largest conductance is kept, 1.5% is refused
    ripple = np.max(values) * np.sin(40 * gates)
    _, _, residual = model.fit_mismatch(mismatched(0.0, 0.0), (gates, values + 0.005 * ripple))
    assert 0.004 < residual < model.FIT_LIMIT
    with pytest.raises(model.ModelError):
        model.fit_mismatch(mismatched(0.0, 0.0), (gates, values + 0.015 * ripple))


def test_mismatched_switch_conductance_is_the_slope_of_its_current():
    from scipy.interpolate import RectBivariateSpline
    gates = np.linspace(0.9, 1.8, 46)
    channel = np.linspace(0.1, 0.7, 31)
    gg, cc = np.meshgrid(gates, channel, indexing="ij")
    table = 0.06 * (gg - 0.5 - 0.5 * (cc - 0.4)) * (cc - 0.4)
    spline = RectBivariateSpline(gates, channel, table)
    plain = model.Switch(spline, 0.4)
    switch = model.Switch(spline, 0.4, b=0.02, t=0.01)
    gate = np.array([1.2, 1.45])
    step = 1e-4
    slope = switch.current(gate, np.full(2, 0.4 + step), np.full(2, 0.4)) / step
    assert switch.conductance(gate) == pytest.approx(slope, rel=1e-3)
    # both scaled by 1.02 and taken 10 mV lower on the gate
    assert switch.conductance(gate) == pytest.approx(1.02 * plain.conductance(gate - 0.01), rel=1e-9)
    assert switch.conductance(gate)[0] < 1.02 * plain.conductance(gate)[0]


# the 5 MHz product split against a code's sensitivity

def test_split_of_a_known_phasor():
    assert model.split_phasor(3 + 4j, 2.0) == pytest.approx((3.0, 4.0))
    assert model.split_phasor(3 + 4j, -2.0) == pytest.approx((-3.0, -4.0))
    assert model.split_phasor(3 + 4j, 2j) == pytest.approx((4.0, -3.0))
    assert model.split_phasor(4 + 3j, 2j) == pytest.approx((3.0, -4.0))
    assert model.split_phasor(2j, 3 + 0j) == pytest.approx((0.0, 2.0))
    assert model.split_phasor(2.0, 3j) == pytest.approx((0.0, -2.0))


def test_in_phase_part_is_what_a_code_nulls():
    phasor, sensitivity = 5e-6 - 2e-6j, 1.5e-6 + 0.8e-6j
    in_phase, quadrature = model.split_phasor(phasor, sensitivity)
    codes = np.linspace(-10, 10, 20001)
    left = np.abs(phasor + codes * sensitivity)
    assert left.min() == pytest.approx(abs(quadrature), rel=1e-4)
    assert codes[np.argmin(left)] == pytest.approx(-in_phase / abs(sensitivity), abs=2e-3)
    assert np.hypot(in_phase, quadrature) == pytest.approx(abs(phasor))


def test_split_refuses_a_dead_or_garbled_sensitivity():
    with pytest.raises(model.ModelError):
        model.split_phasor(1 + 1j, 0.0)
    with pytest.raises(model.ModelError):
        model.split_phasor(1 + 1j, complex(np.nan, 1.0))
    with pytest.raises(model.ModelError):
        model.split_phasor(complex(np.inf, 0.0), 1.0)


def op_text():
    return "\n".join(f"{name} = {0.4 + 0.001 * index:.6f}" for index, name in enumerate(model.BlockRuns.OP_NAMES)) + "\n"


def dac_text(codes):
    return "".join(f"vg_{half}_{code} = {0.5 + 0.0005 * code + (0.0001 if half.endswith('n') else 0):.6f}\n"
                   for code in codes for half in model.BlockRuns.HALVES)


def test_kept_runs_read_every_dac_log(tmp_path):
    (tmp_path / "op.log").write_text(op_text())
    (tmp_path / "dac_0.log").write_text(dac_text([16, 24]))
    (tmp_path / "dac_1.log").write_text(dac_text([3]))
    for deck in ("switch", "ac", "gate"):
        (tmp_path / f"{deck}.log").write_text("")
    runs = model.BlockRuns.kept(str(tmp_path))
    assert sorted(runs.dac["ip"]) == [3, 16, 24]
    assert runs.dac["in"][24] == pytest.approx(0.5 + 0.012 + 0.0001)
    assert runs.decks == ("switch", "ac", "gate")
    # a kept build runs nothing, and a code its DAC logs lack is refused
    runs.add_codes([16])
    with pytest.raises(model.ModelError):
        runs.add_codes([5])


def test_dac_codes_outside_the_range_and_a_garbled_log_are_refused(tmp_path):
    runs = model.BlockRuns(spice.Corner("tt", "* header", "cells.spice"), str(tmp_path))
    with pytest.raises(model.ModelError):
        runs.add_codes([32])
    with pytest.raises(spice.SpiceError):
        runs.read_dac(dac_text([16]).replace("vg_qn_16", "vg_qx_16"), [16])
    with pytest.raises(model.ModelError):
        model.BlockRuns.kept(str(tmp_path / "none"))


def test_fit_settles_with_a_threshold_at_zero():
    # a run where the threshold sits within microvolts of the reference's (tests/cases/model/README.md)
    folder = os.path.join(os.path.dirname(__file__), "cases", "model")
    reference = spice.table(os.path.join(folder, "fit_edge_i1.txt"), ["v-sweep", "i_rf_p"])
    curve = spice.table(os.path.join(folder, "fit_edge_q2.txt"), ["v-sweep", "i_rf_n"])
    b, t, residual = model.fit_mismatch((reference["v-sweep"], reference["i_rf_p"] / 0.005),
                                        (curve["v-sweep"], curve["i_rf_n"] / 0.005))
    assert abs(t) < 2e-5
    assert b == pytest.approx(-0.00185, abs=1e-4)
    assert residual < 0.001


# the switches' charge

def charge_grid(c_rr, c_rb, c_br, c_bb, v0=0.4):
    """A sweep of gates 0.1 to 1.7 V and RF voltages v0 +- 0.15 V, capacitances given as functions of both."""
    gates, v_rf = np.meshgrid(np.arange(0.1, 1.7001, 0.05), v0 + np.arange(-0.15, 0.1501, 0.05), indexing="ij")
    gates, v_rf = gates.ravel(), v_rf.ravel()
    return gates, v_rf, c_rr(gates, v_rf), c_rb(gates, v_rf), c_br(gates, v_rf), c_bb(gates, v_rf)


def test_charge_coefficients_known_answer():
    # c_rr = 10 fF (1 + vg) (1 + 2 x), c_rb = -4 fF vg (1 - 3 x), c_br = -4 fF vg (1 + 5 x), x = v_rf - v0
    femto = 1e-15
    sweep = charge_grid(lambda g, v: 10 * femto * (1 + g) * (1 + 2 * (v - 0.4)),
                        lambda g, v: -4 * femto * g * (1 - 3 * (v - 0.4)),
                        lambda g, v: -4 * femto * g * (1 + 5 * (v - 0.4)),
                        lambda g, v: 10 * femto * (1 + g) + 0 * v)
    charge = model.SwitchCharge(*sweep, 0.4)
    found = charge.coefficients(np.array([0.5, 1.2]))
    assert found["f1"] == pytest.approx([15 * femto, 22 * femto], rel=1e-6)
    assert found["f2"] == pytest.approx([2 * femto, 4.8 * femto], rel=1e-6)
    assert found["f11"] == pytest.approx([30 * femto, 44 * femto], rel=1e-6)
    assert found["f12"] == pytest.approx([-6 * femto, -14.4 * femto], rel=1e-6)
    assert found["f22"] == pytest.approx([10 * femto, 24 * femto], rel=1e-6)
    with pytest.raises(model.ModelError):
        charge.coefficients(np.array([1.8]))


def test_charge_sweep_refuses_an_asymmetric_channel_and_a_garbled_grid():
    femto = 1e-15
    flat = lambda g, v: femto * (1 + g) + 0 * v
    sweep = charge_grid(flat, flat, flat, lambda g, v: 1.1 * femto * (1 + g) + 0 * v)
    with pytest.raises(model.ModelError):
        model.SwitchCharge(*sweep, 0.4)
    sweep = list(charge_grid(flat, flat, flat, flat))
    with pytest.raises(model.ModelError):
        model.SwitchCharge(*(column[:-1] for column in sweep), 0.4)
    sweep[2] = sweep[2].copy()
    sweep[2][3] = np.nan
    with pytest.raises(model.ModelError):
        model.SwitchCharge(*sweep, 0.4)
    with pytest.raises(model.ModelError):
        model.SwitchCharge(*charge_grid(flat, flat, flat, flat), 0.9)


def test_charge_residual_known_answer_and_terminal_swap():
    c = {"f1": np.array([3.0]), "f2": np.array([1.0]), "f11": np.array([4.0]), "f12": np.array([2.0]),
         "f22": np.array([6.0])}
    static = {"f1": 1.0, "f2": 0.5}
    at_r, at_b = model.charge_residual(c, static, np.array([0.1]), np.array([-0.2]))
    # r: 2 (0.1) + 0.5 (-0.2) + 2 (0.01) + 2 (-0.02) + 3 (0.04) = 0.2
    assert at_r == pytest.approx([0.2])
    # b: 2 (-0.2) + 0.5 (0.1) + 2 (0.04) + 2 (-0.02) + 3 (0.01) = -0.28
    assert at_b == pytest.approx([-0.28])
    swapped_b, swapped_r = model.charge_residual(c, static, np.array([-0.2]), np.array([0.1]))
    assert (float(swapped_r[0]), float(swapped_b[0])) == pytest.approx((0.2, -0.28))


@pytest.mark.parametrize("c, t", [(0.1, 0.0), (-0.17, 0.0085), (0.05, -0.0065)])
def test_charge_factor_and_threshold_of_a_gate_capacitance(c, t):
    # the charge takes the conductance's fit: a capacitance that saturates with the gate, as cgg does
    gates = np.arange(1.0, 1.7001, 0.05)
    cap = lambda g: 1e-14 * (1.0 + np.tanh(4 * (g - 0.9)))
    factor, threshold, residual = model.fit_mismatch((gates, cap(gates)), (gates, (1 + c) * cap(gates - t)))
    assert factor == pytest.approx(c, abs=2e-4)
    assert threshold == pytest.approx(t, abs=2e-5)
    assert residual < 1e-3


EXTRACTED = "\n".join(
    [".subckt core rf_p rf_n bb_i_p bb_i_n bb_q_p bb_q_n vss"]
    + [f"X{k} {bb} gate_{name} {rf} vss sg13_lv_nmos w=4e-05 l=1.3e-07 ng=20"
       for k, (name, (rf, bb, _)) in enumerate(model.SWITCHES.items())]
    + ["X99 gate_i1 vss vss vss sg13_lv_nmos w=1e-06 l=1.3e-07", ".ends core"])
TOP = ".subckt tarmix rf_p rf_n bb_i_p bb_i_n bb_q_p bb_q_n vss\nxcore rf_p rf_n bb_i_p bb_i_n bb_q_p bb_q_n vss core\n.ends tarmix\n"


def test_switch_terminals_of_the_extracted_core(monkeypatch):
    monkeypatch.setattr(model.frozen, "receiver", lambda text: model.frozen.subcircuits(text + "\n" + TOP))
    found = model.switch_terminals(EXTRACTED)
    assert found["i1"] == ("@n.xtop.xcore.x0.nsg13_lv_nmos", "s")
    assert found["q4"] == ("@n.xtop.xcore.x7.nsg13_lv_nmos", "s")
    text = model.charge_control(found, 0.4)
    assert "dc vf_i1 0.1 1.7 0.05 vf_rf_p 0.25 0.55 0.05" in text
    assert "let c_rr = @n.xtop.xcore.x0.nsg13_lv_nmos[css]" in text
    assert "let c_rb = @n.xtop.xcore.x0.nsg13_lv_nmos[csd]" in text
    assert "let cgg = @n.xtop.xcore.x7.nsg13_lv_nmos[cgg]" in text
    missing = EXTRACTED.replace("gate_q3", "gate_x3")
    with pytest.raises(model.ModelError):
        model.switch_terminals(missing)
    twice = EXTRACTED.replace("gate_q3", "gate_q2")
    with pytest.raises(model.ModelError):
        model.switch_terminals(twice)


def test_switch_terminals_of_the_schematic_core(monkeypatch):
    mixer = ".subckt mixer rf_p rf_n bb_p bb_n g1 g2 g3 g4 vss\n" + "\n".join(
        f"xs{k} {rf} g{k} {bb} vss sg13_lv_nmos w=40u l=0.13u ng=20"
        for k, rf, bb in ((1, "rf_p", "bb_p"), (2, "rf_n", "bb_n"), (3, "rf_p", "bb_n"), (4, "rf_n", "bb_p"))) + "\n.ends mixer\n"
    core = (".subckt core rf_p rf_n bb_i_p bb_i_n bb_q_p bb_q_n vss\n"
            "xmix_i rf_p rf_n bb_i_p bb_i_n gate_i1 gate_i2 gate_i3 gate_i4 vss mixer\n"
            "xmix_q rf_p rf_n bb_q_p bb_q_n gate_q1 gate_q2 gate_q3 gate_q4 vss mixer\n.ends core\n")
    monkeypatch.setattr(model.frozen, "receiver", lambda text: model.frozen.subcircuits(text + "\n" + TOP))
    found = model.switch_terminals(mixer + core)
    assert found["i3"] == ("@n.xtop.xcore.xmix_i.xs3.nsg13_lv_nmos", "d")
    assert "let c_rr = @n.xtop.xcore.xmix_i.xs1.nsg13_lv_nmos[cdd]" in model.charge_control(found, 0.4)
