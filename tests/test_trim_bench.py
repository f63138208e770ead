import numpy as np
import pytest

from tarmix import model, trim_bench

GAIN = 10 ** (30.6 / 20)
# per code, e^{+j} parts at 5 MHz
OWN_I = 2e-6 * np.exp(0.3j)
OWN_Q = -1.8e-6 * np.exp(-1.1j)


class LinearFigures:
    """Stands in for model.Figures with a 5 MHz product linear in both codes."""

    cross = 0.0

    def __init__(self, receiver, code_i, code_q):
        if not (0 <= code_i <= 31 and 0 <= code_q <= 31):
            raise model.ModelError("a code lies outside 0 to 31")
        self.codes = (code_i, code_q)

    def im2_phasor(self, power_dbm):
        code_i, code_q = self.codes
        # 1.5 codes above each zero, with 3 uV and -1 uV across the own sensitivity
        path_i = OWN_I * (code_i - 18.5) + 3e-6j * OWN_I / abs(OWN_I) + self.cross * (code_q - 16)
        path_q = OWN_Q * (code_q - 26.5) - 1e-6j * OWN_Q / abs(OWN_Q) + self.cross * (code_i - 16)
        return np.array([path_i, path_q])

    def referred(self, amplitude, offset):
        assert offset == 5e6
        return model.dbm(2 * np.asarray(amplitude) / GAIN)


class CoupledFigures(LinearFigures):
    cross = 0.4e-6 * (1 + 1j)


def test_split_of_a_known_product(monkeypatch):
    monkeypatch.setattr(model, "Figures", LinearFigures)
    # q at 28 takes its sensitivity 8 codes down, i 8 codes up
    split = trim_bench.quadrature_split(None, 20, 28)
    assert split["inphase"][0] == pytest.approx([2 * 1.5 * 2e-6, 2 * 1.5 * 1.8e-6], rel=1e-9)
    assert split["quadrature"][0] == pytest.approx([6e-6, -2e-6], rel=1e-9)
    limits = [-30.0 + (-30.0 - model.dbm(2 * value / GAIN)) for value in (6e-6, 2e-6)]
    assert split["quadrature"][1] == pytest.approx(limits, abs=1e-9)
    assert split["quadrature"][1][1] - split["quadrature"][1][0] == pytest.approx(20 * np.log10(3), abs=1e-9)


def test_split_ignores_the_other_code(monkeypatch):
    monkeypatch.setattr(model, "Figures", CoupledFigures)
    split = trim_bench.quadrature_split(None, 20, 28)
    phasor = CoupledFigures(None, 20, 28).im2_phasor(-30.0)
    for path, own in enumerate((OWN_I, OWN_Q)):
        turned = phasor[path] * np.conj(own) / abs(own)
        assert split["inphase"][0][path] == pytest.approx(2 * turned.real, rel=1e-9)
        assert split["quadrature"][0][path] == pytest.approx(2 * turned.imag, rel=1e-9)
