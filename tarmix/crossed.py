"""Record of the short benches at the crossed corners, set against the specification's rows."""

import argparse
import csv
import datetime
import math
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMIT_FILES = ("signoff/tarmix.limits.toml", "signoff/tarmix.toml", "signoff/core.toml")
CORNER_FILE = "benches/records/crossed_corners.toml"
NOTES_FILE = "benches/records/crossed_notes.toml"
PENDING_FILE = "signoff/pending"
RECORD = "doc/crossed_corners.md"
HEADER = ["row", "where", "value", "unit", "netlist"]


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
    """Row names listed as NAME:spec:ROW in the pending list."""
    pending = set()
    with open(path) as handle:
        for line in handle:
            parts = line.split(None, 1)[0].split(":") if line.strip() else []
            if len(parts) == 3 and parts[1] == "spec":
                pending.add(parts[2])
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


def margin(row, value):
    """Distance inside the row's nearer limit, negative when missed, None for a printed row."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else None


def limited_at(row, corner):
    return "corners" not in row or corner in row["corners"]


def status(row, corner, value):
    if not limited_at(row, corner):
        return "limited at " + ", ".join(row["corners"]) + " only"
    left = margin(row, value)
    if left is None:
        return "printed"
    if left >= 0:
        return "met"
    return f"missed by {-left:.3g}"


def worst(row, values):
    """The corner of least margin among (corner, value) pairs, or None if none is limited."""
    judged = [(margin(row, value), corner) for corner, value in values if limited_at(row, corner)]
    judged = [(left, corner) for left, corner in judged if left is not None]
    if not judged:
        return None
    return min(judged)[1]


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


def collect(rows, values, benches, corner_names, pending):
    """Bench tables and the values that are missing.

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
        bench = rows[row]["figure"].split(".")[0]
        if bench not in ran or corner not in ran[bench]:
            raise CrossedInputError(f"{row} at {corner} comes from a run that was not asked for")

    tables, missing = [], []
    for bench, corners in benches:
        names = [name for name, row in rows.items() if row["figure"].split(".")[0] == bench]
        names = [name for name in names if not rows[name].get("samples")]
        if not names:
            raise CrossedInputError(f"bench {bench} has no row")
        lines = []
        for name in names:
            found = [(corner, values[(name, corner)]) for corner in corners if (name, corner) in values]
            if not found and name in pending:
                continue
            missing += [(name, corner) for corner in corners if (name, corner) not in values]
            lines.append((name, dict(found), worst(rows[name], found)))
        tables.append((bench, corners, lines))
    return tables, missing


def misses(rows, tables):
    found = []
    for _, corners, lines in tables:
        for name, by_corner, _ in lines:
            for corner in corners:
                if corner in by_corner and status(rows[name], corner, by_corner[corner]).startswith("missed"):
                    found.append((name, corner, by_corner[corner]))
    return found


def finding_for(notes, name, corner):
    for finding in notes.get("finding", []):
        if name in finding.get("rows", []) and corner in finding.get("corners", [corner]):
            return finding
    return None


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossedInputError("git gives no revision")
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", f":!{RECORD}"], cwd=ROOT)
    return head.stdout.strip() + (" with local changes" if changed.returncode else "")


def read_time(path):
    """(wall, cpu) seconds from a line 'wall user system' of /usr/bin/time."""
    try:
        with open(path) as handle:
            words = handle.read().split()
        wall, user, system = (float(word) for word in words[-3:])
    except (OSError, ValueError) as error:
        raise CrossedInputError(f"{path} holds no run time") from error
    return wall, user + system


def flat(text):
    return " ".join(text.split())


def cell(row, corner, by_corner):
    if corner not in by_corner:
        return "no value"
    value = by_corner[corner]
    verdict = status(row, corner, value)
    return f"{value:.4g} {verdict}" if verdict == "met" or verdict.startswith("missed") \
        else f"{value:.4g} ({verdict})"


def render(rows, corners, notes, tables, missing, run):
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
        "ngspice runs at once. Each figure is set against the limit of its row in the "
        "specification, and a missed row gives the amount. This page is written by `make crossed` "
        f"(`tarmix/crossed.py`) from the runs' values, with the corners' reasons and the readings of "
        f"causes from `{NOTES_FILE}`.")
    out += ["", "## Corners", "",
            "| corner | process | supply (V) | temperature (C) | passives | what it stresses |",
            "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = [corner.get(kind, "typ") for kind in ("res", "cap", "hbt")]
        passives = passives[0] if len(set(passives)) == 1 else \
            ", ".join(f"{kind} {value}" for kind, value in zip(("res", "cap", "hbt"), passives))
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} "
                   f"| {passives} | {reasons.get(corner['name'], '')} |")
    headings = notes.get("benches", {})
    out += ["", "## Figures"]
    for bench, bench_corners, lines in tables:
        out += ["", f"### {bench}", ""]
        if bench in headings:
            out += [headings[bench], ""]
        out.append("| row | limit | " + " | ".join(bench_corners) + " | worst |")
        out.append("|---|---|" + "---|" * len(bench_corners) + "---|")
        for name, by_corner, worst_corner in lines:
            cells = [cell(rows[name], corner, by_corner) for corner in bench_corners]
            out.append(f"| {name} | {limit_text(rows[name])} | " + " | ".join(cells)
                       + f" | {worst_corner or ''} |")
    out += ["", "## Failures and misses", ""]
    items = []
    missed = {}
    for name, corner, value in misses(rows, tables):
        missed.setdefault(name, []).append((corner, value))
    for name, found in missed.items():
        row = rows[name]
        unit = f" {row['unit']}" if row.get("unit") else ""
        cases = "; ".join(f"{value:.4g}{unit} at {corner}, {status(row, corner, value)}{unit}"
                          for corner, value in found)
        readings = []
        for corner, _ in found:
            finding = finding_for(notes, name, corner)
            if finding not in readings:
                readings.append(finding)
        text = " ".join(f"Block: {finding['block']}. Cause: {flat(finding['cause'])}" if finding
                        else "Block and cause not read yet." for finding in readings)
        items.append(f"- {name} ({row['figure']}, {limit_text(row)}): {cases}. {text}")
    for name, corner in missing:
        items.append(f"- {name} ({rows[name]['figure']}) at {corner}: the run gave no value.")
    for finding in notes.get("finding", []):
        if not finding.get("rows"):
            items.append(f"- {flat(finding['title'])}. Block: {finding['block']}. {flat(finding['cause'])}")
    out += items if items else ["Every row was met at every crossed corner."]
    trials = [finding for finding in notes.get("finding", []) if finding.get("trial")]
    if trials:
        out += ["", "## Trials in a scratch copy", ""]
        for finding in trials:
            out += [flat(finding["trial"]), ""]
        out.pop()
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarmix.crossed")
    parser.add_argument("--values", nargs="+", required=True, help="values.csv of each signoff sim")
    parser.add_argument("--bench", action="append", required=True,
                        help="a bench that ran, NAME or NAME=CORNER,CORNER when it ran at some corners")
    parser.add_argument("--time", required=True, help="wall, user and system seconds of the runs")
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
        values = {}
        for path in args.values:
            for key, value in read_values(path).items():
                if key in values:
                    raise CrossedInputError(f"{key[0]} at {key[1]} is given by two runs")
                values[key] = value
        notes = read_toml(args.notes)
        tables, missing = collect(rows, values, benches, names, load_pending(args.pending))
        run = {"revision": revision(), "date": datetime.date.today().isoformat(),
               "time": read_time(args.time)}
        text = render(rows, corners, notes, tables, missing, run)
    except (OSError, CrossedInputError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    for name, corner in missing:
        print(f"crossed: {name} at {corner} has no value", file=sys.stderr)
    print(f"wrote {args.out}: {len(misses(rows, tables))} rows missed, {len(missing)} values missing")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
