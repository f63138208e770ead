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


LOCKED = [
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
    {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -30, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_cold", "process": "ff", "vdd": 1.32, "temp": -30, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
]


def test_trim_conditions_of_the_locked_corners():
    conditions = {condition["name"]: (condition, members) for condition, members in trim_bench.trim_conditions(LOCKED)}
    assert sorted(conditions) == ["trim_ff", "trim_ss", "tt"]
    # the typical corner lies at the trim's conditions, so its build serves the search
    assert conditions["tt"][1] == ["tt"]
    condition, members = conditions["trim_ss"]
    assert members == ["ss_hot", "ss_cold"]
    assert (condition["process"], condition["res"], condition["temp"], condition["vdd"]) == ("ss", "wcs", 27, 1.2)
    condition, members = conditions["trim_ff"]
    assert members == ["ff_cold"] and condition["hbt"] == "bcs"


def test_trim_conditions_keep_res_apart_and_refuse_a_garbled_corner():
    # a process at two res corners is two dies, so two searches
    split = LOCKED + [{"name": "ss_cold_bcs", "process": "ss", "vdd": 1.08, "temp": -30, "res": "bcs", "cap": "wcs", "hbt": "wcs"}]
    assert len(trim_bench.trim_conditions(split)) == 4
    with pytest.raises(trim_bench.TrimBenchError):
        trim_bench.trim_conditions(LOCKED + [{"name": "odd", "vdd": 1.2, "temp": 27}])


class StepFigures:
    """Stands in for model.Figures with DC steps linear in the codes, zeros at 18.4 and 9.6."""

    slope = (30e-6, 70e-6)

    def __init__(self, receiver, code_i, code_q):
        if not (0 <= code_i <= 31 and 0 <= code_q <= 31):
            raise model.ModelError("a code lies outside 0 to 31")
        self.codes = (code_i, code_q)

    def dc_shift(self, blocker_dbm):
        return np.array([self.slope[0] * (self.codes[0] - 18.4), self.slope[1] * (self.codes[1] - 9.6)])


def test_steps_toward_the_zero(monkeypatch):
    monkeypatch.setattr(model, "Figures", StepFigures)
    # below the zero on I (step below zero, so one up), above it on Q (one down)
    steps = trim_bench.steps_toward_zero(None, (18, 10), -20.0)
    assert steps[0] == (pytest.approx(-0.4 * 30e-6), 19, pytest.approx(0.6 * 30e-6))
    assert steps[1] == (pytest.approx(0.4 * 70e-6), 9, pytest.approx(-0.6 * 70e-6))
    assert trim_bench.passes(steps, (18, 10))


@pytest.mark.parametrize("codes", [(17, 10), (18, 12)])
def test_pass_rule_fails_a_code_two_steps_from_its_zero_on_either_path(monkeypatch, codes):
    monkeypatch.setattr(model, "Figures", StepFigures)
    steps = trim_bench.steps_toward_zero(None, codes, -20.0)
    assert not trim_bench.passes(steps, codes)


def test_pass_rule_holds_for_any_step_size(monkeypatch):
    # a slow die's steps are larger, and the same codes still pass
    monkeypatch.setattr(StepFigures, "slope", (2.2 * 30e-6, 2.2 * 70e-6))
    monkeypatch.setattr(model, "Figures", StepFigures)
    steps = trim_bench.steps_toward_zero(None, (18, 10), -20.0)
    assert abs(steps[1][0]) > 30e-6
    assert trim_bench.passes(steps, (18, 10))


def test_pass_rule_rejects_rails_and_a_missing_next_code():
    bracketed = [(-1e-6, 1, 2e-6), (1e-6, 30, -2e-6)]
    assert trim_bench.passes(bracketed, (1, 30))
    assert not trim_bench.passes(bracketed, (0, 30))
    assert not trim_bench.passes(bracketed, (1, 31))
    assert not trim_bench.passes([(-1e-6, None, None), (1e-6, 9, -2e-6)], (5, 10))


def test_walk_moves_an_unbracketed_path_to_its_zero(monkeypatch):
    monkeypatch.setattr(model, "Figures", StepFigures)
    codes, steps, moves = trim_bench.walk(None, (21, 10), -20.0)
    # 21 and 20 lie above 18.4, so two moves down bring I to 19, bracketed with 18
    assert codes == (19, 10) and moves == 2
    assert trim_bench.passes(steps, codes)
    # a path already bracketed is not moved
    assert trim_bench.walk(None, (18, 10), -20.0)[2] == 0


def test_walk_moves_the_larger_step_first_and_stops_at_its_bound(monkeypatch):
    monkeypatch.setattr(model, "Figures", StepFigures)
    # I is 2.6 codes above its zero at 30 uV a code, Q 2.4 above at 70 uV a code, so Q goes first
    codes, steps, moves = trim_bench.walk(None, (21, 12), -20.0, most=1)
    assert codes == (21, 11) and moves == 1
    assert not trim_bench.passes(steps, codes)
    # the other way round, I's step is the larger
    monkeypatch.setattr(StepFigures, "slope", (70e-6, 30e-6))
    assert trim_bench.walk(None, (21, 12), -20.0, most=1)[0] == (20, 12)


def test_walk_leaves_a_rail_code_for_the_rule_to_reject(monkeypatch):
    monkeypatch.setattr(model, "Figures", StepFigures)
    codes, steps, moves = trim_bench.walk(None, (31, 10), -20.0)
    assert codes == (31, 10) and moves == 0
    assert not trim_bench.passes(steps, codes)


def test_trim_die_walks_from_the_searched_codes(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from tarmix import search
    from tarmix.im2 import LinearIm2

    im2 = LinearIm2(3e-3, 7e-3, 0.0, 0.0, 18.4, 9.6)
    monkeypatch.setattr(model, "Figures", StepFigures)
    monkeypatch.setattr(model, "im2_map", lambda receiver, blocker_dbm: im2)
    # a search that ends two codes above path I's zero, as a strongly coupled die can
    monkeypatch.setattr(search, "run_search", lambda *args, **kwargs: {"code_i": 21, "code_q": 10, "clocks": 5})
    receiver = SimpleNamespace(runs=SimpleNamespace(op={"offset_i": 1e-3, "offset_q": -1e-3}))
    result = trim_bench.trim_die(receiver, 3, str(tmp_path))
    assert result["searched"] == (21, 10) and result["codes"] == (19, 10) and result["moves"] == 2
    assert result["passes"] and not result["rail"]
    assert result["error"] == pytest.approx(2.6)
