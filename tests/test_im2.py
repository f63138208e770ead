import pytest

from tarmix.im2 import Im2MapError, LinearIm2


def test_known_shift():
    im2 = LinearIm2(own_i=2e-6, own_q=-3e-6, cross_iq=0.5e-6, cross_qi=-0.25e-6, zero_i=10, zero_q=20)
    v_i, v_q = im2.shift(12, 18, power_mw=2.0)
    assert v_i == pytest.approx(2.0 * (2e-6 * 2 + -0.25e-6 * -2))
    assert v_q == pytest.approx(2.0 * (0.5e-6 * 2 + -3e-6 * -2))


def test_fit_recovers_a_linear_map():
    truth = LinearIm2(own_i=2.6e-6, own_q=2.7e-6, cross_iq=-0.25e-6, cross_qi=0.2e-6, zero_i=7.3, zero_q=25.1)
    fitted = LinearIm2.from_points(lambda ci, cq: truth.shift(ci, cq, 1.0))
    for name in LinearIm2.FIELDS:
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-9)


def test_coupling_ratio_takes_the_worse_dac():
    first = LinearIm2(1.0, 2.0, 0.1, 0.6, 16, 16)
    second = LinearIm2(1.0, 2.0, 0.6, 0.1, 16, 16)
    assert first.coupling_ratio() == pytest.approx(0.3)
    assert second.coupling_ratio() == pytest.approx(0.6)


def test_json_round_trip_and_bad_input():
    im2 = LinearIm2(1e-6, 2e-6, 3e-7, 4e-7, 3.5, 28.0)
    again = LinearIm2.from_json(im2.to_json())
    assert again.shift(3, 28, 1.0) == im2.shift(3, 28, 1.0)
    with pytest.raises(Im2MapError):
        LinearIm2.from_json('{"own_i": 1e-6}')
    with pytest.raises(Im2MapError):
        LinearIm2.from_json("own_i = 1e-6")
    with pytest.raises(Im2MapError):
        LinearIm2(float("nan"), 1.0, 0.0, 0.0, 16, 16)


def test_code_out_of_range_fails():
    with pytest.raises(Im2MapError):
        LinearIm2(1.0, 1.0, 0.0, 0.0, 16, 16).shift(32, 16, 1.0)
