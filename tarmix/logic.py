import glob
import json
import os
import re
import subprocess
import sys

from tarmix.search import RTL, ROOT, SearchRunError, read_results, require_iverilog, simulate

CASES = os.path.join(ROOT, "tests", "cases", "logic")
BENCH = os.path.join(ROOT, "tests", "logic")
BENCH_MODULE = "trim_bench"
RESET_BENCH = os.path.join(BENCH, "reset_tb.sv")
TIMEOUT_S = 3600


class LogicBenchError(RuntimeError):
    pass


def case_names(folder=CASES):
    """Case names by the RISING value they are built with."""
    names = {}
    paths = sorted(glob.glob(os.path.join(folder, "*.json")))
    if not paths:
        raise LogicBenchError(f"no logic case in {folder}")
    for path in paths:
        try:
            with open(path) as handle:
                rising = json.load(handle).get("rising", 1)
        except (OSError, json.JSONDecodeError, AttributeError) as error:
            raise LogicBenchError(f"cannot read the case {path}: {error}") from None
        if rising not in (0, 1):
            raise LogicBenchError(f"RISING of the case {path} must be 0 or 1")
        names.setdefault(rising, []).append(os.path.splitext(os.path.basename(path))[0])
    return names


def count_failures(outcomes, expected):
    """Failed cases, given the (name, passed) pairs of one results file and the case names it must hold.

    cocotb names a case case/case=NAME. A case that is missing, repeated or
    unknown makes the results unreadable, since a case that did not run is no pass.
    """
    seen = {}
    for name, passed in outcomes:
        match = re.fullmatch(r"case/case=(\w+)", name.rsplit(".", 1)[-1])
        if match is None:
            raise LogicBenchError(f"unexpected test case {name} in the results")
        case = match.group(1)
        if case in seen:
            raise LogicBenchError(f"the case {case} appears twice in the results")
        seen[case] = passed
    missing = sorted(set(expected) - set(seen))
    unknown = sorted(set(seen) - set(expected))
    if missing or unknown:
        raise LogicBenchError(f"cases missing from the results: {missing}, not among the cases: {unknown}")
    return sorted(case for case, passed in seen.items() if not passed)


def parse_unknown_outputs(text):
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise LogicBenchError("the reset test printed no single unknown_outputs line")
    return int(found[0])


def run_testbench(workdir):
    failed = []
    for rising, names in sorted(case_names().items()):
        label = f"bench_rising{rising}"
        results = simulate(BENCH_MODULE, workdir, rising=bool(rising), label=label, module_dir=BENCH,
                           extra_env={"TRIM_BENCH_CASES": CASES, "TRIM_BENCH_RISING": str(rising)})
        failed += count_failures(read_results(results), names)
    return failed


def run_reset_test(workdir):
    require_iverilog()
    image = os.path.join(workdir, "reset_tb.vvp")
    commands = (["iverilog", "-g2012", "-o", image, RTL, RESET_BENCH], ["vvp", "-n", image])
    for command in commands:
        try:
            run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise LogicBenchError(f"{command[0]} did not end") from None
        if run.returncode != 0:
            raise LogicBenchError(f"{command[0]} failed:\n{run.stdout}{run.stderr}")
    with open(os.path.join(workdir, "reset_tb.log"), "w") as handle:
        handle.write(run.stdout)
    return parse_unknown_outputs(run.stdout)


def main():
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(workdir, exist_ok=True)
    try:
        failed = run_testbench(workdir)
        unknown = run_reset_test(workdir)
    except (LogicBenchError, SearchRunError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for case in failed:
        print(f"failed case: {case}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
