import json
import os

import pytest

from tarmix import blocker_step, two_tone
from tarmix.blocker_step import PAIRS, StepRun
from tarmix.im2 import Im2MapError, LinearIm2
from tarmix.search import SearchRunError
from tarmix.two_tone import TwoToneError

CASE = os.path.join(os.path.dirname(__file__), "cases", "blocker_step_run.log")
SPANS = blocker_step.windows(800, 400, 100)


def case_log():
    with open(CASE) as log:
        return log.read()


def timed(folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.time"), "w") as out:
        json.dump({"wall_s": 1260.0, "cpu_s": 1205.0}, out)
    return str(folder)


def stepped(step, settle=(0.0, 0.0), drift=(0.0, 0.0), operating=None):
    # a run whose outputs sit at 100 uV without the blocker, with these steps, settling and drift in uV
    off = (100.0, 100.0)
    return StepRun(tuple(o - d for o, d in zip(off, drift)), off,
                   tuple(o + s - e for o, s, e in zip(off, step, settle)), tuple(o + s for o, s in zip(off, step)),
                   operating or {})


def truth_steps(truth):
    power = blocker_step.power_mw()
    return {pair: tuple(1e6 * value for value in truth.shift(*pair, power)) for pair in PAIRS}


# steps and windows

def test_step_settling_and_drift_known_answer():
    run = StepRun((5.0, -3.0), (5.5, -3.25), (24.0, -43.5), (25.5, -43.25), {})
    assert run.step() == pytest.approx((20.0, -40.0))
    assert run.settling() == pytest.approx((1.5, 0.25))
    assert run.drift() == pytest.approx((0.5, -0.25))


def test_windows_and_deck_parameters():
    assert SPANS == {"off_early": (200, 300), "off": (300, 400), "on_early": (600, 700), "on": (700, 800)}
    params = blocker_step.deck_params(24, 16, 800, 400, 100)
    assert params["ton1"] == "400n" and params["tsave"] == "200n" and params["twin"] == "100n"
    assert params["tone2"] == 0 and params["off1"] == "190meg" and params["dbm1"] == -20
    assert (params["code_i"], params["code_q"]) == (24, 16)


@pytest.mark.parametrize("times", [(800, 400, 50), (800, 400, 150), (800, 150, 100), (700, 500, 100),
                                   (800, 400, 0), (800, float("nan"), 100)])
def test_bad_windows_fail(times):
    with pytest.raises(TwoToneError):
        blocker_step.windows(*times)


def test_sampled_deck_switches_tone_one_on(tmp_path):
    two_tone.write_sampled(str(tmp_path), blocker_step.deck_params(16, 24, 800, 400, 100), "/h.spice", "/n.spice")
    deck = (tmp_path / "run.sp").read_text()
    assert ".param ton1=400n tramp1={1/off1}" in deck and ".param tsave=200n" in deck
    assert ".param off1=190meg off2=195meg dbm1=-20.0 dbm2=-30 tone2=0" in deck


def test_default_deck_keeps_its_tone_from_time_zero():
    _, body = two_tone.read_deck()
    lines = body.split("\n")
    assert ".param ton1=0 tramp1={1/off1}" in lines and ".param tsave={tstop-2*twin}" in lines
    taken = lines[lines.index(".if (ton1 == 0)") + 1]
    assert taken == "vsrc src 0 dc 0 sin(0 {emf1} {f1})"


# run logs

def test_parse_the_case_log():
    run = blocker_step.parse_step(case_log(), SPANS)
    assert run.step() == pytest.approx((40.0, 55.0))
    assert run.settling() == pytest.approx((0.25, 0.25))
    assert run.drift() == pytest.approx((0.25, -0.25))
    assert run.operating["dac_q_mv"] == pytest.approx(-0.04561565165)


@pytest.mark.parametrize("name", ["off_early_i_uv", "off_q_uv", "on_early_q_uv", "dc_i_uv", "tia_q_offset_mv"])
def test_missing_figure_fails(name):
    with pytest.raises(TwoToneError):
        blocker_step.parse_step(case_log().replace(name + " =", name + "x ="), SPANS)


@pytest.mark.parametrize("old, new", [("off_i_uv = 8.127500e+02", "off_i_uv = nan"),
                                      ("on_early_q_uv = -5.855000e+02", "on_early_q_uv = -5.85.5"),
                                      ("from=  3.000000e-07 to=  4.000031e-07", "from=  3.000000e-07 to=  x"),
                                      ("on_early_i          =", "on_early_i  garbled")])
def test_garbled_line_fails(old, new):
    assert old in case_log()
    with pytest.raises(TwoToneError):
        blocker_step.parse_step(case_log().replace(old, new, 1), SPANS)


def test_window_cut_short_fails():
    # a run saved from 250 ns reads the first window from 200 ns up to its first saved point
    text = case_log().replace("off_early_i         =  8.125000e-04 from=  2.000000e-07 to=  3.000028e-07",
                              "off_early_i         =  8.125000e-04 from=  2.000000e-07 to=  2.500028e-07")
    with pytest.raises(TwoToneError):
        blocker_step.parse_step(text, SPANS)
    with pytest.raises(TwoToneError):
        blocker_step.parse_step(case_log(), blocker_step.windows(800, 300, 100))


def test_missing_log_fails(tmp_path):
    with pytest.raises(TwoToneError):
        blocker_step.read_step(str(tmp_path), SPANS)
    with pytest.raises(TwoToneError):
        blocker_step.parse_step("", SPANS)


# map, zeros and codes

def test_zeros_of_both_signs_are_recovered():
    truth = LinearIm2(own_i=2.2e-3, own_q=1.9e-3, cross_iq=0.2e-3, cross_qi=-0.15e-3, zero_i=21.7, zero_q=9.4)
    steps = truth_steps(truth)
    # at mid-scale path I lies below its zero and path Q above
    assert steps[(16, 16)][0] < 0 < steps[(16, 16)][1]
    fitted = blocker_step.step_map(steps)
    for name in LinearIm2.FIELDS:
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-9)
    # 2.2e-3 V/mW a code at -20 dBm is 22 uV a code
    assert blocker_step.per_code_uv(fitted.own_i) == pytest.approx(22.0)
    outside = LinearIm2(own_i=2.4e-3, own_q=2.1e-3, cross_iq=-0.1e-3, cross_qi=0.3e-3, zero_i=-2.5, zero_q=35.6)
    fitted = blocker_step.step_map(truth_steps(outside))
    assert (fitted.zero_i, fitted.zero_q) == pytest.approx((-2.5, 35.6), rel=1e-9)


def test_swapped_sign_or_doubled_step_is_caught():
    truth = LinearIm2(own_i=2.2e-3, own_q=1.9e-3, cross_iq=0.2e-3, cross_qi=-0.15e-3, zero_i=21.7, zero_q=9.4)
    steps = truth_steps(truth)
    flipped = blocker_step.step_map({pair: tuple(-value for value in step) for pair, step in steps.items()})
    assert blocker_step.per_code_uv(flipped.own_i) == pytest.approx(-22.0)
    doubled = dict(steps)
    doubled[(16, 16)] = tuple(2 * value for value in steps[(16, 16)])
    fitted = blocker_step.step_map(doubled)
    assert abs(fitted.zero_i - 21.7) > 1 and abs(fitted.zero_q - 9.4) > 1
    swapped = dict(steps)
    swapped[(24, 16)], swapped[(16, 24)] = steps[(16, 24)], steps[(24, 16)]
    assert abs(blocker_step.step_map(swapped).zero_i - 21.7) > 1


def test_a_missing_pair_fails():
    steps = truth_steps(LinearIm2(2e-3, 2e-3, 0.0, 0.0, 16.5, 16.5))
    del steps[(16, 24)]
    with pytest.raises(Im2MapError):
        blocker_step.step_map(steps)


# checks

@pytest.mark.parametrize("figure", ["settle", "drift"])
def test_checks_name_the_worse_run_in_both_orders(figure):
    small, large = {figure: (0.2, -0.3)}, {figure: (0.1, 0.45)}
    for first, second, where in ((small, large, "seed 2 at codes 24, 16, path Q"),
                                 (large, small, "seed 1 at codes 16, 16, path Q")):
        results = {(1, 16, 16): stepped((10.0, 10.0), **first), (2, 24, 16): stepped((10.0, 10.0), **second)}
        text, held = blocker_step.check_lines(results)
        assert held and "0.450 uV (" + where in text[0]


def test_checks_fail_over_their_limits():
    text, held = blocker_step.check_lines({(1, 16, 16): stepped((10.0, 10.0), settle=(-2.5, 0.2))})
    assert not held and "settling reads 2.500 uV at seed 1 at codes 16, 16, path I" in text[0]
    text, held = blocker_step.check_lines({(1, 16, 16): stepped((10.0, 10.0), drift=(0.1, 0.6)),
                                           (1, 24, 16): "ngspice exited with 1"})
    assert not held and "drift without the blocker reads 0.600 uV" in text[0]
    assert blocker_step.check_lines({(1, 16, 16): "no run log"}) == (
        ["No run was read, so neither settling nor drift was checked.", ""], False)


# arguments

def test_arguments_in_both_spellings():
    assert blocker_step.parse_seeds("1 2,4") == [1, 2, 4]
    assert blocker_step.parse_pairs("16:16 24:16,16:24") == list(PAIRS)
    assert blocker_step.parse_model_zeros("1:15.2:23.4 4:-1.5:35.6", [1, 4]) == {1: (15.2, 23.4), 4: (-1.5, 35.6)}
    assert blocker_step.parse_model_zeros("", [1]) == {}


@pytest.mark.parametrize("call", [lambda: blocker_step.parse_seeds(""), lambda: blocker_step.parse_seeds("11"),
                                  lambda: blocker_step.parse_seeds("1 1"), lambda: blocker_step.parse_pairs("16"),
                                  lambda: blocker_step.parse_pairs("16:32"),
                                  lambda: blocker_step.parse_pairs("16:16 16:16"),
                                  lambda: blocker_step.parse_model_zeros("2:15:16", [1]),
                                  lambda: blocker_step.parse_model_zeros("1:15", [1]),
                                  lambda: blocker_step.parse_model_zeros("1:a:16", [1]),
                                  lambda: blocker_step.parse_model_zeros("1:15:16 1:15:16", [1])])
def test_bad_arguments_fail(call):
    with pytest.raises(TwoToneError):
        call()


def test_sample_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(TwoToneError):
        blocker_step.sample("1:16:16", 800, 400, 100)


# record sections

def section_case(tmp_path, failed=None, models=None):
    truth = LinearIm2(own_i=2.2e-3, own_q=1.9e-3, cross_iq=0.2e-3, cross_qi=-0.15e-3, zero_i=21.7, zero_q=9.4)
    steps = truth_steps(truth)
    operating = {"tia_i_offset_mv": 0.4, "tia_q_offset_mv": -0.2, "dac_i_mv": 0.01, "dac_q_mv": -0.02}
    draws = {1: {"tia_i_offset_mv": 0.4, "tia_q_offset_mv": -0.2}}
    draws[1].update({f"dac_{dac}_code_{code}_mv": {"i": 0.01, "q": -0.02}[dac] for dac in "iq" for code in range(32)})
    results = {(1, *pair): stepped(steps[pair], operating=operating) for pair in PAIRS}
    if failed:
        results[(1, *failed)] = "ngspice exited with 1 in codes_24_16"
    folders = {run: timed(tmp_path / f"codes_{run[1]}_{run[2]}") for run in results}
    maps, searched = blocker_step.seed_maps([1], list(PAIRS), results, str(tmp_path))
    return blocker_step.section("t", "r", SPANS, [1], list(PAIRS), results, folders, draws, maps, searched,
                                models or {})


def test_section_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(blocker_step, "searched_codes", lambda im2, workdir: (21, 9))
    text, failed = section_case(tmp_path, models={1: (20.2, 10.4)})
    assert not failed
    assert "switched on at 400 ns by a 5.26 ns ramp" in text and "and 700 to 800 ns, on" in text
    assert "| 1 | 24 | 16 | +40.700 | +130.000 | +0.000, +0.000 | +0.000, +0.000 | 21 min 00 s | 20 min 05 s |" in text
    assert "| 1 | +22.000, +19.000 | -1.500, +2.000 | 21.70 | 9.40 | 21 | 9 | 20.20 | 10.40 | +1.50, -1.00 |" in text
    assert "each seed drew the sign-off's mismatch" in text


def test_section_without_model_zeros(tmp_path, monkeypatch):
    monkeypatch.setattr(blocker_step, "searched_codes", lambda im2, workdir: (21, 9))
    text, failed = section_case(tmp_path)
    assert not failed and "| 21 | 9 | not given | not given |  |" in text


def test_section_with_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(blocker_step, "searched_codes", lambda im2, workdir: pytest.fail("searched without a map"))
    text, failed = section_case(tmp_path, failed=(24, 16))
    assert failed
    assert "| 1 | 24 | 16 | failed: ngspice exited with 1 in codes_24_16 | | | | | |" in text
    assert "| 1 | no map: the run at codes 24, 16 failed |" in text


def test_section_with_a_failed_search(tmp_path, monkeypatch):
    def fail(im2, workdir):
        raise SearchRunError("Icarus or cocotb failed")

    monkeypatch.setattr(blocker_step, "searched_codes", fail)
    text, failed = section_case(tmp_path)
    assert failed and "search failed: Icarus or cocotb failed" in text


def test_model_zero_log_is_read_and_a_missing_or_garbled_one_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("zero_i_code = 9.3175\nzero_q_code = 18.1702\nown_i_uv_per_code = 30.7\n"
                   "own_q_uv_per_code = 32.0\n")
    found = blocker_step.read_zero(str(log))
    assert (found["zero_i_code"], found["zero_q_code"]) == (9.3175, 18.1702)
    with pytest.raises(TwoToneError):
        blocker_step.read_zero(str(tmp_path / "none.log"))
    log.write_text("zero_i_code = 9.3175\nzero_q_code = nine\nown_i_uv_per_code = 30.7\nown_q_uv_per_code = 32.0\n")
    with pytest.raises(TwoToneError):
        blocker_step.read_zero(str(log))


def test_zero_section_lists_a_failed_seed():
    corner = two_tone.RecordCorner("tt_m30c_1v08", -30, 1.08)
    found = {4: {"zero_i_code": 6.861, "zero_q_code": 17.2, "own_i_uv_per_code": 28.0, "own_q_uv_per_code": 29.5},
             3: "no model_zero log"}
    text, failed = blocker_step.zero_section("tag", "abc1234", corner, [4, 3], found)
    assert failed
    assert "| 4 | 6.86 | 17.20 | +28.000, +29.500 |" in text
    assert "| 3 | failed: no model_zero log | | |" in text
    assert "-30 C, 1.08 V" in text
    _, failed = blocker_step.zero_section("tag", "abc1234", two_tone.TYPICAL, [4], {4: found[4]})
    assert not failed
