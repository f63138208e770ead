"""Routed trim search logic: worst slacks over the slow and fast corners, and route violations."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join("build", "flow")
RESULTS = os.path.join(WORK, "results", "ihp-sg13g2", "trim_search", "base")
REPORTS = os.path.join(WORK, "timing")
CORNERS = ("slow", "fast")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowReportError(ValueError):
    pass


def read_timing(text, corner):
    """Setup and hold slack in ns from the head of a corner's timing report."""
    lines = text.splitlines()
    expected = ("corner " + corner, "setup_slack_ns " + NUMBER, "hold_slack_ns " + NUMBER)
    if len(lines) < len(expected):
        raise FlowReportError(f"{corner} timing report ends after {len(lines)} lines")
    values = []
    for line, pattern in zip(lines, expected):
        match = re.fullmatch(pattern, line.strip())
        if not match:
            raise FlowReportError(f"{corner} timing report: cannot read '{line}'")
        values.extend(float(group) for group in match.groups())
    return tuple(values)


def read_route(text):
    """Violation count of the router's check, which must agree with the markers listed below it."""
    lines = text.splitlines()
    if not lines:
        raise FlowReportError("route report is empty")
    match = re.fullmatch(r"route_violations (\d+)", lines[0].strip())
    if not match:
        raise FlowReportError(f"route report: cannot read '{lines[0]}'")
    count = int(match.group(1))

    listed = 0
    for line in lines[1:]:
        if line.startswith("violation type:"):
            listed += 1
        elif line.startswith("\t") and listed:
            continue
        elif line.strip():
            raise FlowReportError(f"route report: cannot read '{line}'")
    if listed != count:
        raise FlowReportError(f"route report counts {count} violations but lists {listed}")
    return count


def worst(corners):
    """Worst setup and worst hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FlowReportError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def read_file(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowReportError(f"{' '.join(command)} exited with {result.returncode}, see {log}")


def openroad(script, log, **variables):
    env = dict(os.environ, TIMING_RESULTS=RESULTS, **variables)
    run(["openroad", "-no_init", "-exit", "-threads", "2", script], log, env)


def main():
    os.chdir(ROOT)
    os.makedirs("build", exist_ok=True)
    run(["make", "flow"], os.path.join("build", "flow.log"))

    os.makedirs(REPORTS, exist_ok=True)
    slacks = {}
    for corner in CORNERS:
        report = os.path.join(REPORTS, corner + ".rpt")
        if os.path.exists(report):
            os.remove(report)
        openroad("flow/timing.tcl", os.path.join(REPORTS, corner + ".log"), TIMING_CORNER=corner, TIMING_REPORT=report)
        slacks[corner] = read_timing(read_file(report), corner)

    report = os.path.join(REPORTS, "route.rpt")
    if os.path.exists(report):
        os.remove(report)
    openroad("flow/route_check.tcl", os.path.join(REPORTS, "route.log"), ROUTE_REPORT=report)
    violations = read_route(read_file(report))

    setup, hold = worst(slacks)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
