"""The drift record: each process's trimmed code held at the four temperature and supply extremes.

For one seed and each process of the specification's corners, the code is
searched as in the trim bench, on the RTL around the model at the process's
trim condition (its res, cap and hbt at 27 C and 1.2 V), walked until each
path's zero lies between its code and the next, and then held at
-30 C and 85 C with 1.08 V and 1.32 V at the same process, res, cap and hbt.
The sample command is the drift bench of benches/records/records.toml, run
through signoff sim so that sample N draws the sign-off's mismatch of seed N;
the record command runs it for the seeds and appends a section to the
record.
"""

import argparse
import concurrent.futures
import os
import resource
import sys
import time

from tarmix import model, spice, trim_bench, two_tone

BENCH = "drift"
# temperature (C) and supply (V) of each extreme
EXTREMES = ((-30, 1.08), (-30, 1.32), (85, 1.08), (85, 1.32))
BUILD_WORKERS = 2


class DriftError(RuntimeError):
    pass


def extreme_name(process, temp, vdd):
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp)}c_{vdd:.2f}".replace(".", "v")


def sample(seeds_text=""):
    """Searches and holds of one seed, printed as figures; a seed not among those asked for runs nothing."""
    corner = spice.Corner.from_environment()
    if corner.name != "tt" or corner.seed is None:
        raise DriftError("the drift record runs one mismatch seed at the typical corner")
    if seeds_text.strip() and corner.seed not in parse_seeds(seeds_text):
        print(f"seed {corner.seed} is not asked for, so nothing runs")
        return 0
    folder = os.environ["SIGNOFF_DIR"]
    conditions = [condition for condition, _ in trim_bench.trim_conditions(trim_bench.corners())]

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(BUILD_WORKERS) as pool:
        for condition in conditions:
            where = (condition["res"], condition["cap"], condition["hbt"])
            name = condition["name"]
            jobs[name] = pool.submit(model.build, corner.moved_to(name, condition["process"], condition["vdd"],
                                                                  condition["temp"], *where),
                                     os.path.join(folder, name), (16, 24))
            for temp, vdd in EXTREMES:
                name = extreme_name(condition["process"], temp, vdd)
                jobs[name] = pool.submit(model.build, corner.moved_to(name, condition["process"], vdd, temp, *where),
                                         os.path.join(folder, name))
        builds = {name: job.result() for name, job in jobs.items()}

    worst, rails, misses = {}, 0, 0
    for condition in conditions:
        process = condition["process"]
        receiver = builds[condition["name"]]
        result = trim_bench.trim_die(receiver, corner.seed, os.path.join(folder, f"search_{process}"))
        codes = result["codes"]
        rails += result["rail"]
        misses += not result["passes"] and not result["rail"]
        print(f"{process}_walk_moves = {result['moves']}")
        print(f"{process}_code_i = {codes[0]}")
        print(f"{process}_code_q = {codes[1]}")
        print(f"{process}_pass_rule = {int(result['passes'])}")
        print(f"{process}_iip2_trim_dbm = {trim_bench.iip2(receiver, *codes):.3f}")
        held = {}
        for temp, vdd in EXTREMES:
            name = extreme_name(process, temp, vdd)
            held[name] = trim_bench.iip2(builds[name], *codes)
            print(f"iip2_{name}_dbm = {held[name]:.3f}")
        worst[process] = min(held.values())
        print(f"{process}_worst_dbm = {worst[process]:.3f}")
    print(f"rail_codes = {rails}")
    print(f"pass_rule_misses = {misses}")
    print(f"drift_worst_dbm = {min(worst.values()):.3f}")
    return 0


def parse_seeds(text):
    try:
        seeds = sorted({int(word) for word in text.replace(",", " ").split()})
    except ValueError:
        raise DriftError(f"seeds must be whole numbers, not {text!r}") from None
    if not seeds or seeds[0] < 1:
        raise DriftError("the record needs seeds of 1 or more, e.g. '1 2 3'")
    return seeds


def read_sample(path, processes):
    """Figures of one sample's command log, by name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise DriftError(f"no drift sample log at {path}: {error}") from None
    names = ["rail_codes", "pass_rule_misses", "drift_worst_dbm"]
    for process in processes:
        names += [f"{process}_code_i", f"{process}_code_q", f"{process}_pass_rule", f"{process}_iip2_trim_dbm",
                  f"{process}_worst_dbm"]
        names += [f"iip2_{extreme_name(process, temp, vdd)}_dbm" for temp, vdd in EXTREMES]
    try:
        return spice.values(text, names)
    except spice.SpiceError as error:
        raise DriftError(f"{path}: {error}") from None


def section(tag, revision, seeds, processes, results, minutes):
    """The record's markdown section; failed seeds are listed, never left out."""
    lines = [f"### {tag}", "",
             f"Revision {revision}, {time.strftime('%Y-%m-%d', time.gmtime())}, seeds {' '.join(map(str, seeds))}, "
             f"`make drift`, {minutes:.0f} CPU minutes. Each process's code is searched on the RTL around the model "
             f"at its trim condition (27 C, 1.2 V) and held at the four extremes, IIP2 of the worse path in dBm, "
             f"tones 190 and 195 MHz below the channel at -30 dBm.", ""]
    head = ["seed", "process", "codes", "pass rule", "at trim"]
    head += [f"{temp} C, {vdd:.2f} V" for temp, vdd in EXTREMES] + ["worst"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    worst, rails, misses, failed = None, 0, 0, []
    for seed in seeds:
        result = results[seed]
        if isinstance(result, str):
            failed.append(seed)
            lines.append(f"| {seed} | failed: {result} |" + " |" * (len(head) - 2))
            continue
        for process in processes:
            row = [str(seed), process, f"({int(result[f'{process}_code_i'])}, {int(result[f'{process}_code_q'])})",
                   "pass" if result[f"{process}_pass_rule"] else "fail", f"{result[f'{process}_iip2_trim_dbm']:.2f}"]
            row += [f"{result[f'iip2_{extreme_name(process, temp, vdd)}_dbm']:.2f}" for temp, vdd in EXTREMES]
            row.append(f"{result[f'{process}_worst_dbm']:.2f}")
            lines.append("| " + " | ".join(row) + " |")
        rails += int(result["rail_codes"])
        misses += int(result["pass_rule_misses"])
        worst = result["drift_worst_dbm"] if worst is None else min(worst, result["drift_worst_dbm"])
    lines.append("")
    if worst is not None:
        lines.append(f"Worst over seeds, processes and extremes: {worst:.2f} dBm, against the specification's +50 dBm. "
                     f"Searches ending at code 0 or 31 (dies the procedure rejects): {rails}. "
                     f"Searches in range that fail the pass rule: {misses}.")
    if failed:
        lines.append(f"Seeds without figures: {' '.join(map(str, failed))}; see the run folders under build/records/drift.")
    return "\n".join(lines) + "\n", bool(failed)


def record(args):
    seeds = parse_seeds(args.seeds)
    processes = [condition["process"] for condition, _ in trim_bench.trim_conditions(trim_bench.corners())]
    base = os.path.join(two_tone.RECORDS, BENCH, args.tag)
    os.makedirs(base, exist_ok=True)
    out = os.path.join(base, "signoff")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        two_tone.signoff_sim([two_tone.CONFIG, BENCH, "--corner", "tt", "--samples", str(max(2, max(seeds))),
                              "-j", str(args.jobs), "--out", out, "-D", "drift_seeds=" + ",".join(map(str, seeds))],
                             os.path.join(base, "signoff.log"))
    except two_tone.TwoToneError as error:
        print(error, file=sys.stderr)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    results = {}
    for seed in seeds:
        try:
            results[seed] = read_sample(os.path.join(out, "spec", BENCH, f"tt_sample_{seed}", "command.log"), processes)
        except DriftError as error:
            results[seed] = str(error)
    text, failed = section(args.tag, two_tone.git_revision(), seeds, processes, results, minutes)
    two_tone.append(args.record, text)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sample").add_argument("--seeds", default="", help="seeds to run, others run nothing")
    command = commands.add_parser("record")
    command.add_argument("--tag", required=True)
    command.add_argument("--seeds", required=True, help="seeds of the sign-off's mismatch, e.g. '1 2 3'")
    command.add_argument("--record", help="markdown file to append the section to")
    command.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        if args.command == "sample":
            return sample(args.seeds)
        return record(args)
    except (DriftError, trim_bench.TrimBenchError, model.ModelError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
