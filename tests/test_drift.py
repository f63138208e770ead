import pytest

from tarmix import drift

PROCESSES = ["tt", "ss"]


def sample_text(worst_tt, worst_ss, rails=0):
    lines = []
    for process, worst in (("tt", worst_tt), ("ss", worst_ss)):
        lines += [f"{process}_walk_moves = 0", f"{process}_code_i = 12", f"{process}_code_q = 20",
                  f"{process}_pass_rule = 1", f"{process}_iip2_trim_dbm = 70.0"]
        for temp, vdd in drift.EXTREMES:
            lines.append(f"iip2_{drift.extreme_name(process, temp, vdd)}_dbm = {worst + (temp > 0) + (vdd > 1.2):.3f}")
        lines.append(f"{process}_worst_dbm = {worst:.3f}")
    lines += [f"rail_codes = {rails}", "pass_rule_misses = 0", f"drift_worst_dbm = {min(worst_tt, worst_ss):.3f}"]
    return "\n".join(lines) + "\n"


def test_extreme_names():
    assert drift.extreme_name("ss", -30, 1.08) == "ss_m30c_1v08"
    assert drift.extreme_name("ff", 85, 1.32) == "ff_85c_1v32"


def test_read_sample_and_refuse_a_missing_or_garbled_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(sample_text(55.5, 52.25))
    values = drift.read_sample(str(path), PROCESSES)
    assert values["drift_worst_dbm"] == pytest.approx(52.25)
    assert values["iip2_ss_85c_1v32_dbm"] == pytest.approx(54.25)
    with pytest.raises(drift.DriftError):
        drift.read_sample(str(tmp_path / "none.log"), PROCESSES)
    path.write_text(sample_text(55.5, 52.25).replace("ss_worst_dbm = 52.250", "ss_worst_dbm = n/a"))
    with pytest.raises(drift.DriftError):
        drift.read_sample(str(path), PROCESSES)


@pytest.mark.parametrize("first, second", [(51.0, 58.0), (58.0, 51.0)])
def test_section_takes_the_worst_seed_in_either_order(tmp_path, first, second):
    results = {}
    for seed, worst in ((1, first), (2, second)):
        path = tmp_path / f"{seed}.log"
        path.write_text(sample_text(60.0, worst, rails=seed - 1))
        results[seed] = drift.read_sample(str(path), PROCESSES)
    text, failed = drift.section("t", "abc1234", [1, 2], PROCESSES, results, 12.0)
    assert not failed
    assert "Worst over seeds, processes and extremes: 51.00 dBm" in text
    assert "(dies the procedure rejects): 1." in text
    assert text.count("| 1 | ") == 2 and text.count("| 2 | ") == 2


def test_section_lists_a_failed_seed():
    text, failed = drift.section("t", "abc1234", [1, 2], PROCESSES, {1: "no log", 2: "no log"}, 1.0)
    assert failed
    assert "Seeds without figures: 1 2" in text
    assert "Worst over seeds" not in text


def test_seeds_are_parsed_and_garbled_ones_refused():
    assert drift.parse_seeds("7 5,5") == [5, 7]
    for text in ("", "0 1", "five"):
        with pytest.raises(drift.DriftError):
            drift.parse_seeds(text)
