"""Record of the short benches at the crossed corners, with signoff's verdicts on each run."""

import argparse
import csv
import datetime
import math
import os
import re
import sys
import tomllib

LIMIT_FILES = ("signoff/tarmix.limits.toml", "signoff/tarmix.toml", "signoff/core.toml")
CORNER_FILE = "benches/records/crossed_corners.toml"
NOTES_FILE = "benches/records/crossed_notes.toml"
PENDING_FILE = "signoff/pending"
RECORD = "doc/crossed_corners.md"
HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---|---|---|---|---|---|---|---|"
TABLE_FIELDS = ("text", "limit", "worst", "unit", "where", "least", "greatest", "status")
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")


class CrossedInputError(ValueError):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossedInputError(f"{path}: {error}") from error


def load_rows(paths):
    """Every [[spec]] row of the files, by name."""
    rows = {}
    for path in paths:
        for row in read_toml(path).get("spec", []):
            name = row.get("name")
            if not name or "figure" not in row:
                raise CrossedInputError(f"{path}: a row without a name or figure")
            if name in rows and rows[name] != row:
                raise CrossedInputError(f"row {name} is written twice with different limits")
            rows[name] = row
    return rows


def load_corners(path):
    corners = read_toml(path).get("corner", [])
    if not corners:
        raise CrossedInputError(f"{path} names no corner")
    return corners


def load_pending(path):
    """Reasons of the rows listed as NAME:spec:ROW in the pending list, by row."""
    pending = {}
    with open(path) as handle:
        for line in handle:
            words = line.split(None, 1)
            parts = words[0].split(":") if words else []
            if len(parts) == 3 and parts[1] == "spec":
                pending[parts[2]] = words[1].strip() if len(words) > 1 else ""
    return pending


def read_values(path):
    """Values keyed by (row, corner) from one values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CrossedInputError(f"{path}: {error}") from error
    if not lines or lines[0] != HEADER:
        raise CrossedInputError(f"{path} does not start with the header {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise CrossedInputError(f"{path}:{number}: {len(line)} fields, not {len(HEADER)}")
        row, corner, text = line[0], line[1], line[2]
        try:
            value = float(text)
        except ValueError as error:
            raise CrossedInputError(f"{path}:{number}: {text!r} is not a number") from error
        if not math.isfinite(value):
            raise CrossedInputError(f"{path}:{number}: {row} at {corner} is {text}")
        if (row, corner) in values:
            raise CrossedInputError(f"{path}:{number}: {row} at {corner} is given twice")
        values[(row, corner)] = value
    if not values:
        raise CrossedInputError(f"{path} holds no value")
    return values


def read_table(path):
    """The lines of signoff's spec/table.md, and its rows as dicts of the named fields."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CrossedInputError(f"{path}: {error}") from error
    if lines[:2] != [TABLE_HEADER, TABLE_RULE]:
        raise CrossedInputError(f"{path} does not start with signoff's table header")
    entries = []
    for number, line in enumerate(lines[2:], start=3):
        if not (line.startswith("| ") and line.endswith(" |")):
            raise CrossedInputError(f"{path}:{number}: not a table line")
        cells = line[2:-2].split(" | ")
        if len(cells) != len(TABLE_FIELDS):
            raise CrossedInputError(f"{path}:{number}: {len(cells)} cells, not {len(TABLE_FIELDS)}")
        entry = dict(zip(TABLE_FIELDS, cells))
        entry["text"] = entry["text"].replace(r"\|", "|")
        if not STATUS.fullmatch(entry["status"]):
            raise CrossedInputError(f"{path}:{number}: unknown status {entry['status']!r}")

        # a row without values has empty figures, every other row a number and a corner
        if entry["status"].startswith("not measured"):
            if entry["worst"] or entry["where"]:
                raise CrossedInputError(f"{path}:{number}: a row not measured has a worst value")
        else:
            try:
                float(entry["worst"])
            except ValueError as error:
                raise CrossedInputError(f"{path}:{number}: worst {entry['worst']!r} is not a number") from error
            if not entry["where"]:
                raise CrossedInputError(f"{path}:{number}: no corner for the worst value")
        entries.append(entry)
    if not entries:
        raise CrossedInputError(f"{path} holds no row")
    return lines, entries


def name_entries(rows, entries, measured, path):
    """Table rows by specification row name, matched on the row's about text or its name.

    Where two rows share a text, the one with values in the same run is taken.
    """
    named = {}
    for entry in entries:
        names = [name for name, row in rows.items() if (row.get("about") or name) == entry["text"]]
        if len(names) > 1:
            names = [name for name in names if name in measured]
        if not names:
            raise CrossedInputError(f"{path}: {entry['text']!r} has no row in the specification")
        if len(names) > 1:
            raise CrossedInputError(f"{path}: {entry['text']!r} fits the rows {' '.join(names)}")
        if names[0] in named:
            raise CrossedInputError(f"{path}: row {names[0]} is listed twice")
        named[names[0]] = entry
    unlisted = sorted(set(measured) - set(named))
    if unlisted:
        raise CrossedInputError(f"{path} does not list {' '.join(unlisted)}, which has values")
    return named


def read_run(rows, folder):
    """Values, table lines and named table rows of one signoff sim output folder."""
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    for row, corner in values:
        if row not in rows:
            raise CrossedInputError(f"{row} at {corner} has no row in the specification")
    table = os.path.join(folder, "spec", "table.md")
    lines, entries = read_table(table)
    named = name_entries(rows, entries, {row for row, _ in values}, table)
    return {"folder": folder, "values": values, "lines": lines, "entries": named}


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "printed"
    if "corners" in row:
        text += " at " + ", ".join(row["corners"])
    return text


def parse_bench(text, corner_names):
    """NAME or NAME=CORNER,CORNER into (name, corners)."""
    name, _, listed = text.partition("=")
    corners = listed.split(",") if listed else list(corner_names)
    unknown = [corner for corner in corners if corner not in corner_names]
    if not name or unknown:
        raise CrossedInputError(f"bench {text!r} names an unknown corner: {' '.join(unknown)}")
    return name, corners


def bench_of(row):
    return row["figure"].split(".")[0]


def collect(rows, values, benches, corner_names, pending):
    """Bench tables of (row, {corner: value}) and the values that are missing.

    Each value must belong to a row and a crossed corner, and each row of a bench that ran
    must have a value at each of its corners unless it is pending.
    """
    for row, corner in values:
        if row not in rows:
            raise CrossedInputError(f"{row} at {corner} has no row in the specification")
        if corner not in corner_names:
            raise CrossedInputError(f"{row} was run at {corner}, which is not a crossed corner")
    ran = dict(benches)
    for row, corner in values:
        bench = bench_of(rows[row])
        if bench not in ran or corner not in ran[bench]:
            raise CrossedInputError(f"{row} at {corner} comes from a run that was not asked for")

    tables, missing = [], []
    for bench, corners in benches:
        names = [name for name, row in rows.items() if bench_of(row) == bench and not row.get("samples")]
        if not names:
            raise CrossedInputError(f"bench {bench} has no row")
        lines = []
        for name in names:
            found = {corner: values[(name, corner)] for corner in corners if (name, corner) in values}
            if not found and name in pending:
                continue
            missing += [(name, corner) for corner in corners if (name, corner) not in values]
            lines.append((name, found))
        tables.append((bench, corners, lines))
    return tables, missing


def failures(runs):
    """(row, table entry) of every row that signoff's tables give as missed or not measured."""
    return [(name, entry) for run in runs for name, entry in run["entries"].items()
            if entry["status"].startswith(("missed", "not measured"))]


def findings_for(notes, name, corner):
    """Readings that name the row, at the corner when one is given."""
    return [finding for finding in notes.get("finding", [])
            if name in finding.get("rows", []) and (not corner or corner in finding.get("corners", [corner]))]


def read_time(path):
    """(wall, cpu) seconds from a line 'wall user system' of /usr/bin/time."""
    try:
        with open(path) as handle:
            words = handle.read().split()
        wall, user, system = (float(word) for word in words[-3:])
    except (OSError, ValueError) as error:
        raise CrossedInputError(f"{path} holds no run time") from error
    return wall, user + system


def read_stamp(path):
    """(revision, date) from the line 'REVISION [with local changes] YYYY-MM-DD' written before the runs."""
    try:
        with open(path) as handle:
            words = handle.read().split()
        date = datetime.date.fromisoformat(words[-1]).isoformat()
    except (OSError, ValueError, IndexError) as error:
        raise CrossedInputError(f"{path} holds no revision and date") from error
    if len(words) < 2:
        raise CrossedInputError(f"{path} holds no revision")
    return " ".join(words[:-1]), date


def flat(text):
    return " ".join(text.split())


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def render(rows, corners, notes, pending, runs, tables, missing, run):
    names = [corner["name"] for corner in corners]
    everywhere = ", ".join(bench for bench, listed, _ in tables if listed == names)
    partial = "".join(f", and {bench} at {' and '.join(listed)}"
                      for bench, listed, _ in tables if listed != names)
    wall, cpu = run["time"]
    reasons = notes.get("corners", {})
    unused = [name for name in reasons if name not in names]
    if unused:
        raise CrossedInputError("reasons given for corners that were not run: " + " ".join(unused))
    out = ["# Crossed corners", ""]
    out.append(
        "The locked corners pair the slow process with the low supply and the fast process with "
        f"the high supply. The short bench of each block ({everywhere}) was run once, outside CI, at "
        f"the {len(names)} corners below, which cross process, supply, temperature and passives "
        f"inside the specified ranges{partial}, on revision {run['revision']} on {run['date']}. The runs took "
        f"{wall / 60:.0f} minutes of wall time and {cpu / 60:.0f} CPU minutes, with at most three "
        "ngspice runs at once. The verdicts are signoff's own, and the values at each corner are "
        "those of its runs. This page is written by `make crossed_record` (`tarmix/crossed.py`) "
        "from the spec/table.md and spec/values.csv of each run, with the corners' reasons and the "
        f"readings of causes from `{NOTES_FILE}`.")

    # corners
    out += ["", "## Corners", "",
            "| corner | process | supply (V) | temperature (C) | passives | what it stresses |",
            "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = [corner.get(kind, "typ") for kind in ("res", "cap", "hbt")]
        passives = passives[0] if len(set(passives)) == 1 else \
            ", ".join(f"{kind} {value}" for kind, value in zip(("res", "cap", "hbt"), passives))
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                   f"| {passives} | {reasons.get(corner['name'], '')} |")

    # signoff's tables as written
    order = [bench for bench, _, _ in tables]
    out += ["", "## Verdicts", "",
            "Each run was judged by `signoff sim`, which gives every row its worst value over the "
            "corners of the run, the corner where it lies, and the row's status. Its tables are "
            "copied below as it wrote them, with each row named by its description."]
    for run_entry in runs:
        benches = {bench_of(rows[name]) for name in run_entry["entries"]}
        benches = sorted(benches, key=lambda bench: order.index(bench) if bench in order else len(order))
        out += ["", f"### {listing(benches)}", ""]
        out += run_entry["lines"]

    # values at each corner
    headings = notes.get("benches", {})
    out += ["", "## Values at each corner", "",
            "The limit of each row is the specification's, given for reading only."]
    for bench, bench_corners, lines in tables:
        out += ["", f"### {bench}", ""]
        if bench in headings:
            out += [headings[bench], ""]
        out.append("| row | limit | " + " | ".join(bench_corners) + " |")
        out.append("|---|---|" + "---|" * len(bench_corners))
        for name, by_corner in lines:
            cells = [f"{by_corner[corner]:.4g}" if corner in by_corner else "no value" for corner in bench_corners]
            out.append(f"| {name} | {limit_text(rows[name])} | " + " | ".join(cells) + " |")

    # failures
    out += ["", "## Failures and misses", ""]
    items = []
    for name, entry in failures(runs):
        row = rows[name]
        head = f"- {name} ({row['figure']}, {limit_text(row)}): {entry['status']} in signoff's table"
        if entry["where"]:
            unit = f" {entry['unit']}" if entry["unit"] else ""
            head += f", worst {entry['worst']}{unit} at {entry['where']}"
        readings = findings_for(notes, name, entry["where"])
        text = " ".join(f"Block: {finding['block']}. Cause: {flat(finding['cause'])}" for finding in readings)
        if not text and name in pending:
            text = f"Pending: {pending[name]}."
        items.append(f"{head}. {text or 'Block and cause not read yet.'}")
    for name, corner in missing:
        items.append(f"- {name} ({rows[name]['figure']}) at {corner}: the run gave no value.")
    for finding in notes.get("finding", []):
        if not finding.get("rows"):
            items.append(f"- {flat(finding['title'])}. Block: {finding['block']}. {flat(finding['cause'])}")
    out += items if items else ["Every row was met in signoff's tables, and every value is present."]

    trials = [finding for finding in notes.get("finding", []) if finding.get("trial")]
    if trials:
        out += ["", "## Trials in a scratch copy", ""]
        for finding in trials:
            out += [flat(finding["trial"]), ""]
        out.pop()
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarmix.crossed")
    parser.add_argument("--runs", nargs="+", required=True,
                        help="output folder of each signoff sim, holding spec/values.csv and spec/table.md")
    parser.add_argument("--bench", action="append", required=True,
                        help="a bench that ran, NAME or NAME=CORNER,CORNER when it ran at some corners")
    parser.add_argument("--time", required=True, help="wall, user and system seconds of the runs")
    parser.add_argument("--stamp", required=True, help="revision and date written before the runs")
    parser.add_argument("--corners", default=CORNER_FILE)
    parser.add_argument("--notes", default=NOTES_FILE)
    parser.add_argument("--limits", nargs="+", default=list(LIMIT_FILES))
    parser.add_argument("--pending", default=PENDING_FILE)
    parser.add_argument("--out", default=RECORD)
    args = parser.parse_args(argv)
    try:
        rows = load_rows(args.limits)
        corners = load_corners(args.corners)
        names = [corner["name"] for corner in corners]
        benches = [parse_bench(text, names) for text in args.bench]
        runs = [read_run(rows, folder) for folder in args.runs]
        values, listed = {}, {}
        for run_entry in runs:
            for key, value in run_entry["values"].items():
                if key in values:
                    raise CrossedInputError(f"{key[0]} at {key[1]} is given by two runs")
                values[key] = value
            for name in run_entry["entries"]:
                if name in listed:
                    raise CrossedInputError(f"row {name} is listed by {listed[name]} and {run_entry['folder']}")
                listed[name] = run_entry["folder"]
        notes = read_toml(args.notes)
        pending = load_pending(args.pending)
        tables, missing = collect(rows, values, benches, names, pending)
        revision, date = read_stamp(args.stamp)
        run = {"revision": revision, "date": date, "time": read_time(args.time)}
        text = render(rows, corners, notes, pending, runs, tables, missing, run)
    except (OSError, CrossedInputError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    for name, corner in missing:
        print(f"crossed: {name} at {corner} has no value", file=sys.stderr)
    print(f"wrote {args.out}: {len(failures(runs))} rows missed or not measured in signoff's tables, "
          f"{len(missing)} values missing")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
