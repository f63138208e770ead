import json
import math
import os

import pytest

from tarmix import two_tone
from tarmix.two_tone import Run, TwoToneError

CASE = os.path.join(os.path.dirname(__file__), "cases", "two_tone_run.log")


def case_log():
    with open(CASE) as log:
        return log.read()


def output_uv(dbm, gain):
    # output amplitude of an in-band tone of this available power through this gain
    return 1e6 * two_tone.emf_v(dbm) / 2 * 10 ** (gain / 20)


def timed(folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.time"), "w") as out:
        json.dump({"wall_s": 600.0, "cpu_s": 590.0}, out)
    return str(folder)


def constant(amplitude_i, amplitude_q):
    return Run((complex(amplitude_i, 0), complex(0, amplitude_q)),
               (complex(amplitude_i, 0), complex(0, amplitude_q)), {})


# run logs

def test_parse_the_case_log():
    run = two_tone.parse_run(case_log())
    assert run.last == (complex(12.34, -2.5), complex(0.3, 4.0))
    assert run.early == (complex(12.4, -2.6), complex(0.3, 4.1))
    assert run.operating["tia_i_offset_mv"] == pytest.approx(-0.6372992043)
    assert run.operating["dac_q_mv"] == pytest.approx(-0.04561565165)
    assert run.settling()[0] == pytest.approx(abs(complex(-0.06, 0.1)) / abs(complex(12.34, -2.5)))


@pytest.mark.parametrize("name", ["bb_q_im_uv", "early_i_re_uv", "dac_i_mv"])
def test_missing_figure_fails(name):
    with pytest.raises(TwoToneError):
        two_tone.parse_run(case_log().replace(name, name + "x"))


@pytest.mark.parametrize("garbage", ["nan", "1.2.3", "inf", "1e999", "-"])
def test_garbled_figure_fails(garbage):
    text = case_log().replace("bb_i_re_uv = 1.234000e+01", f"bb_i_re_uv = {garbage}")
    with pytest.raises(TwoToneError):
        two_tone.parse_run(text)


def test_repeated_figure_and_empty_log_fail():
    with pytest.raises(TwoToneError):
        two_tone.parse_run(case_log() + "bb_q_re_uv = 1.0\n")
    with pytest.raises(TwoToneError):
        two_tone.parse_run("")


def test_missing_log_and_time_fail(tmp_path):
    with pytest.raises(TwoToneError):
        two_tone.read_run(str(tmp_path))
    with pytest.raises(TwoToneError):
        two_tone.read_time(str(tmp_path))
    (tmp_path / "run.time").write_text('{"wall_s": 3}')
    with pytest.raises(TwoToneError):
        two_tone.read_time(str(tmp_path))


def fake_ngspice(tmp_path, monkeypatch, script):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    tool = bin_folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text("title\n.end\n")
    return str(run)


def test_ngspice_run_reads_its_log_and_time(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, f"cat {CASE}\n")
    assert two_tone.run_ngspice(folder).last[1] == complex(0.3, 4.0)
    assert two_tone.read_time(folder)[0] >= 0


def test_ngspice_failure_and_garbled_log_fail(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, f"cat {CASE}\nexit 1\n")
    with pytest.raises(TwoToneError):
        two_tone.run_ngspice(folder)
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\necho 'bb_i_re_uv = garbage'\n")
    with pytest.raises(TwoToneError):
        two_tone.run_ngspice(folder)


def test_a_failed_run_stays_a_failure(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "exit 3\n")
    result = two_tone.run_all({"gain": folder}, 1)["gain"]
    assert isinstance(result, str) and "3" in result


def test_more_than_three_jobs_fail():
    with pytest.raises(TwoToneError):
        two_tone.run_all({}, 4)


# power, gain and referral

def test_gain_and_referral_known_answers():
    # -30 dBm is 20 mV of EMF, so 10 mV out is 0 dB from EMF/2
    assert two_tone.emf_v(-30) == pytest.approx(0.02)
    assert two_tone.gain_db(10000, -30) == pytest.approx(0.0)
    assert two_tone.referred_dbm(10000, 0.0) == pytest.approx(-30.0)
    assert two_tone.gain_db(output_uv(-60, 35.0), -60) == pytest.approx(35.0)
    assert two_tone.referred_dbm(output_uv(-97.5, 34.2), 34.2) == pytest.approx(-97.5)


def test_zero_output_fails():
    with pytest.raises(TwoToneError):
        two_tone.gain_db(0.0, -60)
    with pytest.raises(TwoToneError):
        two_tone.referred_dbm(0.0, 35.0)


# slopes and intercepts

def test_exact_three_to_one_line():
    levels = [-35, -30, -25]
    products = [3 * level - 2 * 5.0 for level in levels]
    value, steps, fit, each = two_tone.extrapolate(levels, products, 3)
    assert value == pytest.approx(5.0)
    assert steps == pytest.approx([3.0, 3.0])
    assert fit == pytest.approx(3.0)
    assert each == pytest.approx([5.0, 5.0, 5.0])


def test_iip2_known_answer():
    assert two_tone.intercept_dbm(-30, -120, 2) == pytest.approx(60.0)
    assert two_tone.intercept_dbm(-30, -100, 3) == pytest.approx(5.0)


def test_bent_slope_is_not_three_to_one():
    levels = [-35, -30, -25]
    bent = [-115.0, -100.0, -82.5]
    value, steps, fit, each = two_tone.extrapolate(levels, bent, 3)
    assert value is None and each is None
    assert steps == pytest.approx([3.0, 3.5])
    shallow = [2.5 * level - 20 for level in levels]
    assert two_tone.extrapolate(levels, shallow, 3)[0] is None
    inside = [3.15 * level - 20 for level in levels]
    assert two_tone.extrapolate(levels, inside, 3)[0] is not None


def test_slope_needs_rising_levels_and_numbers():
    with pytest.raises(TwoToneError):
        two_tone.slopes([-30], [-100])
    with pytest.raises(TwoToneError):
        two_tone.slopes([-30, -35], [-100, -115])
    with pytest.raises(TwoToneError):
        two_tone.slopes([-35, -30], [-115, math.nan])


def test_worse_path_in_either_order():
    assert two_tone.worse({"I": 4.0, "Q": 1.5}) == (1.5, "Q")
    assert two_tone.worse({"I": 1.5, "Q": 4.0}) == (1.5, "I")
    assert two_tone.worse({"I": 1.5, "Q": None}) == (None, None)


# decks

def test_params_replace_defaults_only():
    body = ".param off1=190meg dbm1=-30\n.param emf1={sqrt(0.4*pow(10, dbm1/10))}\n"
    text = two_tone.set_params(body, {"dbm1": -35, "off1": "100meg"})
    assert text.startswith(".param off1=100meg dbm1=-35\n")
    assert "pow(10, dbm1/10)" in text
    with pytest.raises(TwoToneError):
        two_tone.set_params(body, {"dbm2": -30})
    with pytest.raises(TwoToneError):
        two_tone.set_params(body, {"dbm1": "-3 0"})


def test_sampled_deck_order(tmp_path):
    two_tone.write_sampled(str(tmp_path), {"code_i": 23, "code_q": 9, "off1": "190meg"}, "/h.spice", "/n.spice")
    deck = (tmp_path / "run.sp").read_text()
    lines = deck.splitlines()
    assert lines[1:4] == [".include /h.spice", ".include /n.spice", f".include {two_tone.ROOT}/cells/tarmix.spice"]
    assert "cells/core.spice" not in deck
    assert ".param code_i=23 code_q=9" in deck
    assert two_tone.first_instance("\n".join(lines[1:])) == "xtop"


def test_typical_deck_takes_the_extracted_core(tmp_path):
    core = tmp_path / "core.pex.spice"
    two_tone.write_typical(str(tmp_path / "run"), {"off1": "5meg", "tone2": 0}, "/cells", str(core))
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert f".include {core}" in deck and ".include /cells/core.spice" not in deck
    assert ".include /cells/mixer.spice" not in deck and ".include /cells/tia.spice" in deck
    assert "off1=5meg" in deck and "tone2=0" in deck and "mos_tt_mismatch" not in deck


def test_an_instance_before_xtop_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/cells/core.spice\nxpad a pad\nxtop a tarmix\n")
    monkeypatch.setattr(two_tone, "DECK", str(deck))
    with pytest.raises(TwoToneError):
        two_tone.write_sampled(str(tmp_path / "run"), {}, "/h", "/n")


def test_subcircuit_bodies_are_not_instances():
    assert two_tone.first_instance(".subckt a b\nxin b c\n.ends a\nvdd b 0 1\nxtop b a\n") == "xtop"


# runs with mismatch

def test_runs_read_in_both_spellings():
    assert two_tone.parse_runs("1:16:16 1:23:9,2:16:16") == [(1, 16, 16), (1, 23, 9), (2, 16, 16)]
    assert two_tone.parse_models(["1:23:9=61.5"]) == {(1, 23, 9): 61.5}


@pytest.mark.parametrize("text", ["", "1:16", "11:16:16", "0:16:16", "1:32:16", "1:16:16 1:16:16",
                                  "1:0:0 1:1:1 1:2:2 1:3:3 1:4:4", "a:b:c"])
def test_bad_runs_fail(text):
    with pytest.raises(TwoToneError):
        two_tone.parse_runs(text)


def test_bad_model_figure_fails():
    with pytest.raises(TwoToneError):
        two_tone.parse_models(["1:16:16=high"])


def test_draw_check_takes_the_run_codes():
    draw = {"tia_i_offset_mv": 1.0, "tia_q_offset_mv": -0.5}
    draw.update({f"dac_{dac}_code_{code}_mv": 0.5 * (code - 16) + (0.01 if dac == "q" else 0)
                 for dac in "iq" for code in range(32)})
    run = Run(None, None, {"tia_i_offset_mv": 1.0, "tia_q_offset_mv": -0.5, "dac_i_mv": 3.5, "dac_q_mv": -3.0})
    checks = two_tone.draw_check(run, draw, 23, 10)
    assert set(checks) == {"dac_i_mv", "dac_q_mv"}
    assert checks["dac_i_mv"][2] == pytest.approx(0.0)
    assert checks["dac_q_mv"][2] == pytest.approx(-0.01)
    assert set(two_tone.draw_check(run, draw, 16, 16)) == set(two_tone.OPERATING)


def test_sample_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(TwoToneError):
        two_tone.sample("1:16:16", "600n")


# record sections

def iip3_case(tmp_path, products):
    levels = [-35.0, -30.0, -25.0]
    gains = {"I": 35.0, "Q": 34.0}
    folders = {"gain": timed(tmp_path / "gain")}
    results = {"gain": constant(output_uv(-60, gains["I"]), output_uv(-60, gains["Q"]))}
    for level in levels:
        folders[level] = timed(tmp_path / two_tone.dbm_name(level))
        results[level] = constant(*(output_uv(products[path](level), gains[path]) for path in ("I", "Q")))
    gain = (folders["gain"], results["gain"], False)
    return levels, gain, results, folders


def test_iip3_section_known_answer(tmp_path):
    products = {"I": lambda level: 3 * level - 2 * 4.0, "Q": lambda level: 3 * level - 2 * 2.5}
    levels, gain, results, folders = iip3_case(tmp_path, products)
    text, value = two_tone.iip3_section("t", "r", levels, -60, "600n", gain, results, folders, None)
    assert value == pytest.approx(2.5)
    assert "I 35.00 dB, Q 34.00 dB" in text
    assert "| Q | 3.000, 3.000 | 3.000 | 2.50, 2.50, 2.50 | 2.50 |" in text
    assert "| IIP3, worse path (dBm) | 2.50 | not given |  |" in text
    text, _ = two_tone.iip3_section("t", "r", levels, -60, "600n", gain, results, folders, 1.0)
    assert "| IIP3, worse path (dBm) | 2.50 | 1.00 | +1.50 |" in text


def test_iip3_section_refuses_a_bent_slope(tmp_path):
    products = {"I": lambda level: 3 * level - 8.0, "Q": lambda level: 2.5 * level - 20.0}
    levels, gain, results, folders = iip3_case(tmp_path, products)
    text, value = two_tone.iip3_section("t", "r", levels, -60, "600n", gain, results, folders, 1.0)
    assert value is None
    assert "not 3:1, not extrapolated" in text and "no IIP3 is extrapolated" in text


def test_iip3_section_with_a_failed_run(tmp_path):
    products = {"I": lambda level: 3 * level - 8.0, "Q": lambda level: 3 * level - 8.0}
    levels, gain, results, folders = iip3_case(tmp_path, products)
    results[-30.0] = "ngspice exited with 1"
    text, value = two_tone.iip3_section("t", "r", levels, -60, "600n", gain, results, folders, None)
    assert value is None
    assert "failed: ngspice exited with 1" in text


def iip2_case(tmp_path, offset_error_mv):
    gains = {"I": 35.0, "Q": 34.0}
    gain_folder = timed(tmp_path / "gain")
    gain = (gain_folder, constant(output_uv(-60, gains["I"]), output_uv(-60, gains["Q"])), True)
    run = (2, 16, 16)
    operating = {"tia_i_offset_mv": 0.4 + offset_error_mv, "tia_q_offset_mv": -0.2, "dac_i_mv": 0.01,
                 "dac_q_mv": -0.02}
    # IIP2 of 62 dBm at I and 58 dBm at Q
    product = constant(output_uv(2 * -30 - 62, gains["I"]), output_uv(2 * -30 - 58, gains["Q"]))
    results = {run: Run(product.last, product.early, operating)}
    draws = {2: {"tia_i_offset_mv": 0.4, "tia_q_offset_mv": -0.2, "dac_i_code_16_mv": 0.01,
                 "dac_q_code_16_mv": -0.02}}
    return gain, [run], results, {run: timed(tmp_path / "run")}, draws


def test_iip2_section_known_answer(tmp_path):
    gain, runs, results, folders, draws = iip2_case(tmp_path, 0.0)
    text, figures, failed = two_tone.iip2_section("t", "r", "600n", -60, gain, runs, results, folders, draws,
                                                  {(2, 16, 16): 60.0})
    assert figures[(2, 16, 16)] == pytest.approx(58.0)
    assert "| 2 | 16 | 16 |" in text and "| 62.00 | 58.00 | 58.00 | 60.00 | -2.00 |" in text
    assert "reused" in text and not failed


def test_iip2_section_reports_other_draws(tmp_path):
    gain, runs, results, folders, draws = iip2_case(tmp_path, 0.05)
    text, _, failed = two_tone.iip2_section("t", "r", "600n", -60, gain, runs, results, folders, draws, {})
    assert failed
    assert "do not match" in text and "+50 |" in text


def test_iip2_section_with_a_failed_run(tmp_path):
    gain, runs, results, folders, draws = iip2_case(tmp_path, 0.0)
    results[runs[0]] = "no run log"
    text, figures, failed = two_tone.iip2_section("t", "r", "600n", -60, gain, runs, results, folders, draws, {})
    assert failed and not figures
    assert "failed: no run log" in text


def test_gain_run_is_reused_only_with_the_same_inputs(tmp_path, monkeypatch):
    monkeypatch.setattr(two_tone, "RECORDS", str(tmp_path))
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in two_tone.BLOCKS + ("tarmix",):
        (cells / f"{name}.spice").write_text(f"* {name}\n")
    core = tmp_path / "core.pex.spice"
    core.write_text("* core\n")
    folder = fake_ngspice(tmp_path, monkeypatch, f"cat {CASE}\n")
    prepare = lambda fresh: two_tone.prepare_gain("tag", -60, "800n", str(cells), str(core), fresh)
    folder, earlier = prepare(fresh=True)
    assert earlier is None
    two_tone.run_ngspice(folder)
    assert prepare(fresh=False)[1].last[1] == complex(0.3, 4.0)
    (cells / "tia.spice").write_text("* tia, changed\n")
    assert prepare(fresh=False)[1] is None


def test_record_corner_reads_the_cold_corner_and_tt():
    assert (two_tone.TYPICAL.temp, two_tone.TYPICAL.vdd) == (27, 1.2)
    cold = two_tone.record_corner("tt_m30c_1v08")
    assert (cold.name, cold.temp, cold.vdd) == ("tt_m30c_1v08", -30.0, 1.08)
    assert "-30 C, 1.08 V" in cold.text()


def test_record_corner_refuses_an_unknown_name_or_another_process(tmp_path):
    config = tmp_path / "records.toml"
    config.write_text('[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.08\ntemp = -30\n'
                      '[[corner]]\nname = "tt_wcs"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nres = "wcs"\n'
                      '[[corner]]\nname = "tt_bare"\nprocess = "tt"\n')
    for name in ("hot_nowhere", "ss_cold", "tt_wcs", "tt_bare"):
        with pytest.raises(two_tone.TwoToneError):
            two_tone.record_corner(name, str(config))
    config.write_text("[[corner\n")
    with pytest.raises(two_tone.TwoToneError):
        two_tone.record_corner("tt_bare", str(config))


def test_write_typical_sets_the_corners_temperature_and_supply(tmp_path, monkeypatch):
    core = tmp_path / "core.pex.spice"
    core.write_text("* core\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cold = two_tone.RecordCorner("tt_m30c_1v08", -30, 1.08)
    two_tone.write_typical(str(tmp_path / "run"), {"off1": "5meg", "tone2": 0}, "/cells", str(core), cold)
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert ".temp -30\n" in deck and ".param vdd=1.08\n" in deck and ".temp 27" not in deck
