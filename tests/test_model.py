import numpy as np
import pytest

from tarmix import model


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
