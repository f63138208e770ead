import pytest

from tarmix.im2 import LinearIm2
from tarmix import tester
from tarmix.tester import LSB_V, Settings, SettingsError, quantise


def quiet(**changes):
    """Settings without noise and with a pole so fast that each sample is settled."""
    return Settings(**{"noise_v": 0.0, "pole_hz": 1e12, "envelope_period": 8, **changes})


def test_quantise_rounds_and_clips():
    assert LSB_V == pytest.approx(195.3125e-6)
    assert quantise(1e-3) == 5
    assert quantise(-1e-3) == -5
    assert quantise(0.5) == 2047
    assert quantise(-0.5) == -2048


def test_known_samples_follow_the_envelope():
    # -10 dBm: 0.1 mW, so 1 mV per code at I and -2 mV per code at Q
    im2 = LinearIm2(own_i=10e-3, own_q=-20e-3, cross_iq=0.0, cross_qi=0.0, zero_i=10, zero_q=10)
    source = tester.Tester(im2, quiet(blocker_dbm=-10.0, offset_i_v=0.4e-3, offset_q_v=0.0))
    samples = [source.step(14, 14) for _ in range(8)]
    assert [envelope for envelope, _, _ in samples] == [1, 1, 1, 1, 0, 0, 0, 0]
    assert samples[0][1:] == (quantise(4.4e-3), quantise(-8e-3))
    assert samples[0][1:] == (23, -41)
    assert samples[4][1:] == (2, 0)


def test_sample_sign_follows_the_code():
    im2 = LinearIm2(own_i=10e-3, own_q=10e-3, cross_iq=0.0, cross_qi=0.0, zero_i=10, zero_q=20)
    source = tester.Tester(im2, quiet(blocker_dbm=-10.0))
    _, above, below = source.step(12, 18)
    assert above > 0 > below


def test_pole_delays_the_step():
    im2 = LinearIm2(own_i=10e-3, own_q=10e-3, cross_iq=0.0, cross_qi=0.0, zero_i=0, zero_q=0)
    source = tester.Tester(im2, quiet(blocker_dbm=0.0, pole_hz=4e6, envelope_period=1024))
    first = [source.step(10, 10)[1] for _ in range(40)]
    # 0.1 V settled; one sample of a 4 MHz pole at 61.44 MHz reaches 1 - exp(-0.409)
    assert first[0] == quantise(0.1 * 0.3358)
    assert first[-1] == quantise(0.1)


def test_noise_is_seeded():
    im2 = LinearIm2(1e-3, 1e-3, 0.0, 0.0, 16, 16)

    def run(seed):
        source = tester.Tester(im2, Settings(seed=seed))
        return [source.step(16, 16) for _ in range(50)]

    assert run(7) == run(7)
    assert run(7) != run(8)


def test_production_defaults():
    settings = Settings()
    assert (settings.blocker_dbm, settings.envelope_period, settings.sample_count,
            settings.settle_count, settings.noise_v) == (-20.0, 1024, 65536, 256, 100e-6)


@pytest.mark.parametrize("bad", [{"envelope_period": 1023}, {"sample_count": 0}, {"sample_count": 2**20 + 1},
                                 {"settle_count": 4097}, {"noise_v": -1e-6}, {"blocker_dbm": float("nan")},
                                 {"sample_count": 100.5}, {"carrier": 1.0}])
def test_bad_settings_fail(bad):
    with pytest.raises(SettingsError):
        Settings.from_dict(bad)
