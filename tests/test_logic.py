import json

import pytest

from tarmix import logic
from tarmix.logic import LogicBenchError, case_names, count_failures, parse_unknown_outputs
from tarmix.search import SearchRunError, read_results

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="trim_bench" errors="0" failures="1" skipped="1" tests="4">
<testcase classname="trim_bench" name="case/case=edge_low" time="4.9"><properties /></testcase>
<testcase classname="trim_bench" name="case/case=restart" time="8.2"><failure message="codes (10, 9)" /></testcase>
<testcase classname="trim_bench" name="case/case=load" time="0.1"><skipped /></testcase>
<testcase classname="trim_bench" name="case/case=reset_during_search" time="0.1"><error message="crash" /></testcase>
</testsuite></testsuites>
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_known_results(tmp_path):
    outcomes = read_results(write(tmp_path, "results.xml", RESULTS))
    assert outcomes == [("case/case=edge_low", True), ("case/case=restart", False),
                        ("case/case=load", False), ("case/case=reset_during_search", False)]
    failed = count_failures(outcomes, ["reset_during_search", "load", "restart", "edge_low"])
    assert failed == ["load", "reset_during_search", "restart"]


def test_all_passed(tmp_path):
    text = RESULTS.replace('<failure message="codes (10, 9)" />', "").replace("<skipped />", "")
    text = text.replace('<error message="crash" />', "")
    outcomes = read_results(write(tmp_path, "results.xml", text))
    assert count_failures(outcomes, ["edge_low", "restart", "load", "reset_during_search"]) == []


@pytest.mark.parametrize("expected", [["edge_low", "restart", "load"],
                                      ["edge_low", "restart", "load", "reset_during_search", "sample_gaps"]])
def test_missing_or_unknown_case_fails(tmp_path, expected):
    outcomes = read_results(write(tmp_path, "results.xml", RESULTS))
    with pytest.raises(LogicBenchError):
        count_failures(outcomes, expected)


def test_repeated_or_foreign_case_fails():
    with pytest.raises(LogicBenchError):
        count_failures([("case/case=load", True), ("case/case=load", True)], ["load"])
    with pytest.raises(LogicBenchError):
        count_failures([("search", True)], ["load"])


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "not xml at all",
                                  "<testsuites><testsuite name='x' /></testsuites>",
                                  "<testsuites><testsuite><testcase /></testsuite></testsuites>"])
def test_garbled_results_fail(tmp_path, text):
    with pytest.raises(SearchRunError):
        read_results(write(tmp_path, "results.xml", text))


def test_missing_results_fail(tmp_path):
    with pytest.raises(SearchRunError):
        read_results(str(tmp_path / "results.xml"))


def test_unknown_outputs_line():
    assert parse_unknown_outputs("unknown_outputs = 3\nreset_tb.sv:86: $finish called\n") == 3
    assert parse_unknown_outputs("VCD info\nunknown_outputs = 0\n") == 0
    for text in ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 2\n", "unknown = 0\n"]:
        with pytest.raises(LogicBenchError):
            parse_unknown_outputs(text)


def test_case_names_by_rising(tmp_path):
    write(tmp_path, "first.json", json.dumps({"map": {}}))
    write(tmp_path, "second.json", json.dumps({"rising": 0}))
    write(tmp_path, "third.json", json.dumps({"rising": 1}))
    assert case_names(str(tmp_path)) == {1: ["first", "third"], 0: ["second"]}
    write(tmp_path, "fourth.json", "{")
    with pytest.raises(LogicBenchError):
        case_names(str(tmp_path))


def test_cases_of_the_bench_are_readable():
    names = case_names()
    assert len(names[1]) >= 10 and names[0]


def test_missing_iverilog_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out
