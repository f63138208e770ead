import shutil
from pathlib import Path

import pytest

from tarmix import crossed

CASE = Path(__file__).parent / "cases" / "crossed"
HEADER = "row,where,value,unit,netlist\n"
TABLE_TOP = crossed.TABLE_HEADER + "\n" + crossed.TABLE_RULE + "\n"
MET = "| headroom | at least 0.1 | 0.399 | V | cold_high | 0.399 | 0.5 | met |\n"


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def arguments(folder, benches=("dcop", "startup", "gain=cold_high")):
    args = ["--runs", str(folder / "short"), str(folder / "gain"),
            "--time", str(folder / "time"),
            "--stamp", str(folder / "stamp"),
            "--corners", str(folder / "corners.toml"),
            "--notes", str(folder / "notes.toml"),
            "--limits", str(folder / "limits.toml"),
            "--pending", str(folder / "pending"),
            "--out", str(folder / "record.md")]
    for bench in benches:
        args += ["--bench", bench]
    return args


def run(folder, benches=("dcop", "startup", "gain=cold_high")):
    return crossed.main(arguments(folder, benches))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def failure_lines(folder):
    text = (folder / "record.md").read_text()
    return [line for line in text.split("## Failures and misses")[1].splitlines() if line.startswith("- ")]


def test_known_answer(case):
    assert run(case) == 0
    text = (case / "record.md").read_text()
    assert "revision abc1234 on 2026-12-20" in text
    assert "10 minutes of wall time and 26 CPU minutes" in text
    assert "| cold_high | ss | 1.32 | -30 | wcs | largest gate swing |" in text
    assert "| hot_low | ff | 1.08 | 85 | res bcs, cap typ, hbt typ |  |" in text

    # signoff's tables copied as written
    assert "### dcop and startup\n\n" + (case / "short/spec/table.md").read_text() in text
    assert "### gain\n\n" + (case / "gain/spec/table.md").read_text() in text

    # values at each corner, with no verdict
    assert "| row | limit | cold_high | hot_low |\n|---|---|---|---|\n" in text
    assert "| gate_peak | at most 1.6 V | 1.686 | 1.4 |" in text
    assert "| headroom | at least 0.1 V | 0.399 | 0.05 |" in text
    assert "| final | -2 to 2 % | -0.0001 | 0.5 |" in text
    assert "| gain_tt | at least 25 dB at tt | 34.86 |" in text
    assert "| model_gain |" not in text
    for word in ("met |", "missed by", "worst |"):
        assert word not in text.split("## Values at each corner")[1].split("## Failures")[0]

    assert failure_lines(case) == [
        "- gate_peak (dcop.peak_gate_v, at most 1.6 V): missed on the schematic in signoff's table, "
        "worst 1.6857 V at cold_high. Block: LO driver. Cause: vgb rises with the slow threshold",
        "- headroom (dcop.tail_vsd_min_v, at least 0.1 V): missed in signoff's table, "
        "worst 0.05 V at hot_low. Block and cause not read yet.",
        "- model_gain (gain.model_error_db, at most 1 dB): not measured in signoff's table. "
        "Pending: the model is not built yet.",
        "- the restart bench started from its own solution. Block: restart testbench. The held state was dropped.",
    ]


def test_failures_follow_signoffs_status_both_ways(case):
    table = case / "short/spec/table.md"
    edit(table, "| 1.4 | 1.6857 | missed on the schematic |", "| 1.4 | 1.6857 | met on the schematic |")
    edit(table, "| -0.0001 | 0.5 | met |", "| -0.0001 | 0.5 | missed |")
    assert run(case) == 0
    names = [line.split()[1] for line in failure_lines(case)]
    assert names == ["headroom", "final", "model_gain", "the"]
    assert "- final (startup.final_error_pct, -2 to 2 %): missed in signoff's table, worst 0.5 % at hot_low." \
        in failure_lines(case)[1]
    assert "| gate_peak | at most 1.6 V | 1.686 | 1.4 |" in (case / "record.md").read_text()


def test_every_row_met(case):
    (case / "notes.toml").write_text('[corners]\ncold_high = "largest gate swing"\n')
    table = case / "short/spec/table.md"
    edit(table, "missed on the schematic", "met on the schematic")
    edit(table, "| 0.05 | 0.399 | missed |", "| 0.05 | 0.399 | met |")
    edit(case / "gain/spec/table.md", "| at most 1 |  | dB |  |  |  | not measured |",
         "| at most 1 | 0.2 | dB | cold_high | 0.2 | 0.2 | met |")
    edit(case / "gain/spec/values.csv", "schematic\n", "schematic\nmodel_gain,cold_high,0.2,dB,schematic\n")
    assert run(case) == 0
    assert failure_lines(case) == []
    assert "Every row was met in signoff's tables, and every value is present." in (case / "record.md").read_text()


def test_read_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE_TOP + "| a \\| b | at most 1 | 0.5 | V | hot | 0.1 | 0.5 | measured (stretch) |\n"
                    + "| c | at most 1 |  | V |  |  |  | not measured on the schematic |\n")
    lines, entries = crossed.read_table(str(path))
    assert lines[2].startswith("| a \\| b |")
    assert entries[0]["text"] == "a | b"
    assert (entries[0]["worst"], entries[0]["where"], entries[0]["status"]) == ("0.5", "hot", "measured (stretch)")
    assert (entries[1]["text"], entries[1]["worst"], entries[1]["status"]) == ("c", "", "not measured on the schematic")


def test_missing_table_fails(tmp_path):
    with pytest.raises(crossed.CrossedInputError):
        crossed.read_table(str(tmp_path / "table.md"))


@pytest.mark.parametrize("text", [
    "",
    TABLE_TOP,
    crossed.TABLE_HEADER + "\n" + MET,
    TABLE_TOP.replace("Status", "Verdict") + MET,
    TABLE_TOP + MET.replace(" |\n", "\n"),
    TABLE_TOP + MET.replace("| V |", "|"),
    TABLE_TOP + MET.replace("| met |", "| passed |"),
    TABLE_TOP + MET.replace("| 0.399 | V |", "| 0.3g9 | V |"),
    TABLE_TOP + MET.replace("| cold_high |", "|  |"),
    TABLE_TOP + MET.replace("| met |", "| not measured |"),
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(crossed.CrossedInputError):
        crossed.read_table(str(path))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(crossed.CrossedInputError):
        crossed.read_values(str(tmp_path / "values.csv"))


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\ngate_peak,cold_high,1.5\n",
    HEADER + "gate_peak,cold_high,1.5o,V,schematic\n",
    HEADER + "gate_peak,cold_high,nan,V,schematic\n",
    HEADER + "gate_peak,cold_high,1.5,V\n",
    HEADER + "gate_peak,cold_high,1.5,V,schematic\ngate_peak,cold_high,1.5,V,schematic\n",
    HEADER,
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(crossed.CrossedInputError):
        crossed.read_values(str(path))


def test_values_file_known_answer():
    values = crossed.read_values(str(CASE / "short/spec/values.csv"))
    assert len(values) == 6
    assert values[("gate_peak", "cold_high")] == pytest.approx(1.6857)
    assert values[("headroom", "hot_low")] == pytest.approx(0.05)
    assert values[("final", "cold_high")] == pytest.approx(-0.0001)


def test_table_rows_are_named_by_about_or_name():
    rows = crossed.load_rows([str(CASE / "limits.toml")])
    _, entries = crossed.read_table(str(CASE / "short/spec/table.md"))
    named = crossed.name_entries(rows, entries, {"gate_peak", "headroom", "final"}, "table.md")
    assert list(named) == ["gate_peak", "headroom", "final"]
    assert named["headroom"]["worst"] == "0.05"


def test_shared_text_is_named_by_the_measured_row():
    rows = {"one": {"figure": "a.x", "about": "same"}, "two": {"figure": "a.y", "about": "same"}}
    entries = [{"text": "same"}]
    assert list(crossed.name_entries(rows, entries, {"two"}, "table.md")) == ["two"]
    with pytest.raises(crossed.CrossedInputError):
        crossed.name_entries(rows, entries, set(), "table.md")


@pytest.mark.parametrize("old, new", [
    ("| headroom |", "| tail headroom |"),
    ("| headroom | at least 0.1 | 0.05 | V | hot_low | 0.05 | 0.399 | missed |\n", ""),
    ("| headroom | at least 0.1 | 0.05 | V | hot_low | 0.05 | 0.399 | missed |\n",
     "| headroom | at least 0.1 | 0.05 | V | hot_low | 0.05 | 0.399 | missed |\n" * 2),
])
def test_table_that_does_not_fit_its_values_fails(case, old, new):
    edit(case / "short/spec/table.md", old, new)
    assert run(case) == 1
    assert not (case / "record.md").exists()


@pytest.mark.parametrize("name", ["short/spec/table.md", "gain/spec/values.csv", "stamp", "time"])
def test_missing_input_fails_and_writes_nothing(case, name):
    (case / name).unlink()
    assert run(case) == 1
    assert not (case / "record.md").exists()


@pytest.mark.parametrize("name, old, new", [
    ("gain/spec/table.md", "| not measured |", "| unknown |"),
    ("short/spec/values.csv", "final,hot_low", "nf,cold_high,5.0,dB,schematic\nfinal,hot_low"),
    ("short/spec/values.csv", "final,hot_low", "gate_peak,tt,1.4,V,schematic\nfinal,hot_low"),
])
def test_garbled_table_or_stray_figure_fails_and_writes_nothing(case, name, old, new):
    edit(case / name, old, new)
    assert run(case) == 1
    assert not (case / "record.md").exists()


def test_missing_value_fails_and_is_recorded(case):
    edit(case / "short/spec/values.csv", "headroom,hot_low,0.05,V,schematic\n", "")
    assert run(case) == 1
    text = (case / "record.md").read_text()
    assert "| headroom | at least 0.1 V | 0.399 | no value |" in text
    assert "- headroom (dcop.tail_vsd_min_v) at hot_low: the run gave no value." in text


def test_bench_at_some_corners(case):
    assert run(case) == 0
    assert "ranges, and gain at cold_high, on revision" in (case / "record.md").read_text()
    assert run(case, benches=("dcop", "startup", "gain=nowhere")) == 1
    assert run(case, benches=("dcop", "startup")) == 1


def test_pending_row_without_value_is_left_out():
    rows = crossed.load_rows([str(CASE / "limits.toml")])
    tables, missing = crossed.collect(rows, {("gate_peak", "a"): 1.0}, [("dcop", ["a"])], ["a"], {"headroom": ""})
    assert missing == []
    assert tables == [("dcop", ["a"], [("gate_peak", {"a": 1.0})])]


def test_pending_reasons():
    assert crossed.load_pending(str(CASE / "pending")) == {"model_gain": "the model is not built yet"}


@pytest.mark.parametrize("text, expected", [
    ("06fb724 2026-12-20\n", ("06fb724", "2026-12-20")),
    ("06fb724 with local changes 2026-12-20\n", ("06fb724 with local changes", "2026-12-20")),
])
def test_stamp(tmp_path, text, expected):
    path = tmp_path / "stamp"
    path.write_text(text)
    assert crossed.read_stamp(str(path)) == expected


@pytest.mark.parametrize("text", ["", "06fb724\n", "2026-12-20\n", "06fb724 20-12-2026\n"])
def test_garbled_stamp_fails(tmp_path, text):
    path = tmp_path / "stamp"
    path.write_text(text)
    with pytest.raises(crossed.CrossedInputError):
        crossed.read_stamp(str(path))
