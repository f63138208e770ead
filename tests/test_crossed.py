import pytest

from tarmix import crossed

LIMITS = """\
[[spec]]
name = "gate_peak"
figure = "dcop.peak_gate_v"
max = 1.6
unit = "V"

[[spec]]
name = "headroom"
figure = "dcop.tail_vsd_min_v"
min = 0.1
unit = "V"

[[spec]]
name = "final"
figure = "startup.final_error_pct"
min = -2
max = 2
unit = "%"
"""

CORNERS = """\
[[corner]]
name = "cold_high"
process = "ss"
vdd = 1.32
temp = -30
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
"""

NOTES = """\
[corners]
cold_high = "largest gate swing"

[[finding]]
rows = ["gate_peak"]
corners = ["cold_high"]
block = "LO driver"
cause = "vgb rises with the slow threshold"
"""

HEADER = "row,where,value,unit,netlist\n"


def rows():
    return {row["name"]: row for row in crossed.tomllib.loads(LIMITS)["spec"]}


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def arguments(tmp_path, values, benches):
    args = ["--values", str(tmp_path / "values.csv"),
            "--time", write(tmp_path, "time", "600.5 1500.0 30.0\n"),
            "--corners", write(tmp_path, "corners.toml", CORNERS),
            "--notes", write(tmp_path, "notes.toml", NOTES),
            "--limits", write(tmp_path, "limits.toml", LIMITS),
            "--pending", write(tmp_path, "pending", ""),
            "--out", str(tmp_path / "record.md")]
    if values is not None:
        write(tmp_path, "values.csv", values)
    for bench in benches:
        args += ["--bench", bench]
    return args


def run(tmp_path, values, benches=("dcop", "startup")):
    return crossed.main(arguments(tmp_path, values, benches))


FULL = HEADER + """\
gate_peak,cold_high,1.6857,V,schematic
gate_peak,hot_low,1.40,V,schematic
headroom,cold_high,0.399,V,schematic
headroom,hot_low,0.05,V,schematic
final,cold_high,-0.0001,%,schematic
final,hot_low,0.5,%,schematic
"""


def test_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "revision", lambda: "abc1234")
    assert run(tmp_path, FULL) == 0
    text = (tmp_path / "record.md").read_text()
    assert "| gate_peak | at most 1.6 V | 1.686 missed by 0.0857 | 1.4 met | cold_high |" in text
    assert "| headroom | at least 0.1 V | 0.399 met | 0.05 missed by 0.05 | hot_low |" in text
    assert "| final | -2 to 2 % | -0.0001 met | 0.5 met | hot_low |" in text
    assert "revision abc1234" in text and "10 minutes of wall time and 26 CPU minutes" in text
    assert "- gate_peak (dcop.peak_gate_v, at most 1.6 V): 1.686 V at cold_high, missed by 0.0857 V." in text
    assert "- headroom (dcop.tail_vsd_min_v, at least 0.1 V): 0.05 V at hot_low, missed by 0.05 V. " \
        "Block and cause not read yet." in text
    assert "Block: LO driver. Cause: vgb rises with the slow threshold" in text
    assert "| cold_high | ss | 1.32 | -30 | wcs | largest gate swing |" in text
    assert "| hot_low | ff | 1.08 | 85 | res bcs, cap typ, hbt typ |  |" in text


def test_missed_below_min_and_above_max():
    limits = rows()
    assert crossed.status(limits["headroom"], "any", 0.05) == "missed by 0.05"
    assert crossed.status(limits["headroom"], "any", 0.15) == "met"
    assert crossed.status(limits["gate_peak"], "any", 1.8) == "missed by 0.2"
    assert crossed.status(limits["gate_peak"], "any", 1.4) == "met"
    assert crossed.status(limits["final"], "any", -2.5) == "missed by 0.5"
    assert crossed.status(limits["final"], "any", 3.0) == "missed by 1"


def test_margin_is_signed():
    limits = rows()
    assert crossed.margin(limits["gate_peak"], 1.5) == pytest.approx(0.1)
    assert crossed.margin(limits["gate_peak"], 1.7) == pytest.approx(-0.1)
    assert crossed.margin(limits["headroom"], 0.3) == pytest.approx(0.2)


@pytest.mark.parametrize("name, low, high, expected", [
    ("gate_peak", 1.5, 1.55, "b"),
    ("headroom", 0.3, 0.2, "b"),
    ("final", -1.9, 1.0, "a"),
])
def test_worst_in_either_order(name, low, high, expected):
    row = rows()[name]
    assert crossed.worst(row, [("a", low), ("b", high)]) == expected
    assert crossed.worst(row, [("b", high), ("a", low)]) == expected


def test_corner_outside_a_rows_corners_is_not_judged():
    row = dict(rows()["gate_peak"], corners=["tt"])
    assert crossed.status(row, "cold_high", 9.0) == "limited at tt only"
    assert crossed.worst(row, [("cold_high", 9.0)]) is None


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
    with pytest.raises(crossed.CrossedInputError):
        crossed.read_values(write(tmp_path, "values.csv", text))


def test_figure_without_row_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "revision", lambda: "abc1234")
    assert run(tmp_path, FULL + "gain,cold_high,35.0,dB,schematic\n") == 1
    assert not (tmp_path / "record.md").exists()


def test_value_at_another_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "revision", lambda: "abc1234")
    assert run(tmp_path, FULL + "gate_peak,tt,1.4,V,schematic\n") == 1


def test_missing_value_fails_and_is_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "revision", lambda: "abc1234")
    values = FULL.replace("headroom,hot_low,0.05,V,schematic\n", "")
    assert run(tmp_path, values) == 1
    text = (tmp_path / "record.md").read_text()
    assert "- headroom (dcop.tail_vsd_min_v) at hot_low: the run gave no value." in text


def test_missing_values_file_fails_in_main(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "revision", lambda: "abc1234")
    assert run(tmp_path, None) == 1
    assert not (tmp_path / "record.md").exists()


def test_bench_at_some_corners(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "revision", lambda: "abc1234")
    values = HEADER + "final,cold_high,0.1,%,schematic\n"
    assert run(tmp_path, values, benches=("startup=cold_high",)) == 0
    text = (tmp_path / "record.md").read_text()
    assert "| row | limit | cold_high | worst |" in text
    assert "ranges, and startup at cold_high, on revision" in text
    assert run(tmp_path, values, benches=("startup=nowhere",)) == 1


def test_pending_row_without_value_is_left_out(tmp_path):
    limits = rows()
    tables, missing = crossed.collect(limits, {("gate_peak", "a"): 1.0}, [("dcop", ["a"])], ["a"],
                                      {"headroom"})
    assert missing == []
    assert [name for name, _, _ in tables[0][2]] == ["gate_peak"]
