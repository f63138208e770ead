"""DC step of each baseband output when the tester's CW blocker is switched on, on transistors with mismatch.

Each run is the two-tone deck with tone 1 alone, switched on partway through the run, and is made by
the command bench of benches/records/records.toml through signoff, so that sample N draws the mismatch
of the sign-off's seed N. Three code pairs per seed give the linear IM2 map, its zeros and the codes
that the tester's search stores.
"""

import argparse
import datetime
import math
import os
import re
import sys

from tarmix import model, spice, two_tone
from tarmix.im2 import MID, Im2MapError, LinearIm2
from tarmix.search import SearchRunError, run_search
from tarmix.tester import Settings
from tarmix.trim_bench import PROCEDURE
from tarmix.two_tone import TwoToneError

BENCH = "blocker_step"
SETTINGS = Settings()
LO_MHZ = 2140
OFFSET_MHZ = 190
PAIRS = ((MID, MID), (MID + 8, MID), (MID, MID + 8))

# every product of the lo and the blocker repeats in 100 ns, so a window of whole 100 ns holds no ripple
PERIOD_NS = 1000 / math.gcd(LO_MHZ, OFFSET_MHZ)
STOP_NS = 1400
START_NS = 900
WINDOW_NS = 100
# one period of the beat, the deck's default ramp
RAMP_NS = 1000 / OFFSET_MHZ

SETTLING_LIMIT_UV = 2.0
DRIFT_LIMIT_UV = 0.5

# meas cuts a window short at the first saved point without an error, so each window is read back
WINDOW_TOLERANCE_NS = 0.01
MEASURES = {"off_early": "off_early_{}", "off": "off_{}", "on_early": "on_early_{}", "on": "dc_{}"}
FIGURES = {window: tuple(name.format(path) + "_uv" for path in "iq") for window, name in MEASURES.items()}


class StepRun:
    """Average of each path's differential output (I, Q) in uV in the four windows, and the operating point."""

    def __init__(self, off_early, off, on_early, on, operating):
        self.off_early, self.off, self.on_early, self.on = off_early, off, on_early, on
        self.operating = operating

    def step(self):
        return tuple(on - off for on, off in zip(self.on, self.off))

    def settling(self):
        """Change of each path's step from the window before the last to the last, in uV."""
        return tuple(on - early for on, early in zip(self.on, self.on_early))

    def drift(self):
        """Change of each path's output without the blocker between its two windows, in uV."""
        return tuple(off - early for off, early in zip(self.off, self.off_early))


# windows and decks

def windows(stop_ns, start_ns, width_ns, ramp_ns=RAMP_NS):
    """Start and end in ns of the windows before the blocker (off_early, off) and at the end (on_early, on)."""
    if any(not math.isfinite(value) for value in (stop_ns, start_ns, width_ns, ramp_ns)):
        raise TwoToneError("the run's times must be numbers")
    periods = width_ns / PERIOD_NS
    if width_ns <= 0 or abs(periods - round(periods)) > 1e-9:
        raise TwoToneError(f"a window of {width_ns:g} ns is not a whole number of {PERIOD_NS:g} ns periods")
    if start_ns - 2 * width_ns < 0:
        raise TwoToneError("the two windows without the blocker must end by its start")
    if start_ns + ramp_ns > stop_ns - 2 * width_ns:
        raise TwoToneError("the blocker must be fully on before the window before the last")
    return {"off_early": (start_ns - 2 * width_ns, start_ns - width_ns), "off": (start_ns - width_ns, start_ns),
            "on_early": (stop_ns - 2 * width_ns, stop_ns - width_ns), "on": (stop_ns - width_ns, stop_ns)}


def deck_params(code_i, code_q, stop_ns, start_ns, width_ns):
    return {"off1": f"{OFFSET_MHZ}meg", "tone2": 0, "dbm1": SETTINGS.blocker_dbm, "ton1": f"{start_ns:g}n",
            "twin": f"{width_ns:g}n", "tstop": f"{stop_ns:g}n",
            "tsave": f"{start_ns - 2 * width_ns:g}n", "code_i": code_i, "code_q": code_q}


# run logs

def check_windows(text, spans):
    for window, (start, end) in spans.items():
        for path in "iq":
            name = MEASURES[window].format(path)
            found = re.findall(r"^" + name + r"\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$", text, re.M)
            if len(found) != 1:
                raise TwoToneError(f"the window of {name} is missing or repeated in the run log")
            try:
                low, high = (1e9 * float(value) for value in found[0])
            except ValueError:
                raise TwoToneError(f"the window of {name} is not a pair of times") from None
            if abs(low - start) > WINDOW_TOLERANCE_NS or abs(high - end) > WINDOW_TOLERANCE_NS:
                raise TwoToneError(f"{name} was read from {low:g} to {high:g} ns in place of {start:g} to {end:g} ns")


def parse_step(text, spans):
    names = [name for pair in FIGURES.values() for name in pair]
    values = two_tone.read_figures(text, names + list(two_tone.OPERATING))
    check_windows(text, spans)
    pairs = {window: (values[i], values[q]) for window, (i, q) in FIGURES.items()}
    return StepRun(**pairs, operating={name: values[name] for name in two_tone.OPERATING})


def read_step(folder, spans):
    try:
        with open(os.path.join(folder, "run.log")) as log:
            return parse_step(log.read(), spans)
    except OSError as error:
        raise TwoToneError(f"no run log in {folder}: {error.strerror}") from None


# map, zeros and codes

def power_mw():
    return 10 ** (SETTINGS.blocker_dbm / 10)


def step_map(steps):
    """The linear IM2 map in volts per mW from each path's step in uV, keyed by the code pairs of PAIRS."""
    def shift(code_i, code_q):
        if (code_i, code_q) not in steps:
            raise Im2MapError(f"no step was measured at codes {code_i}, {code_q}")
        return tuple(1e-6 * value / power_mw() for value in steps[(code_i, code_q)])

    return LinearIm2.from_points(shift)


def per_code_uv(value):
    """Step per code in uV at the blocker's power, from a coefficient of the map."""
    return 1e6 * value * power_mw()


def searched_codes(im2, workdir):
    """The codes that the tester stores: the RTL searched around the map in the trim procedure's order."""
    found = run_search(im2, SETTINGS, workdir, paths=PROCEDURE, rising=True)
    return int(found["code_i"]), int(found["code_q"])


# arguments

def parse_seeds(text):
    seeds = []
    for word in re.split(r"[\s,]+", text.strip()):
        if not word:
            continue
        if not re.fullmatch(r"\d+", word) or int(word) not in two_tone.SEEDS:
            raise TwoToneError(f"seed {word!r} is not one of the sign-off's samples 1 to {two_tone.SEEDS[-1]}")
        if int(word) in seeds:
            raise TwoToneError(f"seed {word} is given twice")
        seeds.append(int(word))
    if not seeds:
        raise TwoToneError("no seed is given")
    return seeds


def parse_pairs(text):
    words = [word for word in re.split(r"[\s,]+", text.strip()) if word]
    if not words or any(not re.fullmatch(r"\d+:\d+", word) for word in words):
        raise TwoToneError(f"{text!r} is not a list of CODE_I:CODE_Q pairs")
    return [run[1:] for run in two_tone.parse_runs(" ".join(f"1:{word}" for word in words))]


def parse_model_zeros(text, seeds):
    zeros = {}
    for word in re.split(r"[\s,]+", (text or "").strip()):
        if not word:
            continue
        number = two_tone.NUMBER
        found = re.fullmatch(rf"(\d+):({number}):({number})", word)
        if not found:
            raise TwoToneError(f"{word!r} is not SEED:ZERO_I:ZERO_Q")
        seed = int(found[1])
        if seed not in seeds:
            raise TwoToneError(f"a model zero is given for seed {seed}, which is not run")
        if seed in zeros:
            raise TwoToneError(f"the model zeros of seed {seed} are given twice")
        zeros[seed] = (float(found[2]), float(found[3]))
    return zeros


# record text

def window_text(spans):
    def span(name):
        return f"{spans[name][0]:g} to {spans[name][1]:g} ns"
    return (f"windows without the blocker from {span('off_early')} and {span('off')}, and with it from"
            f" {span('on_early')} and {span('on')}")


def check_lines(results):
    """The verdict of the settling and drift checks over every read run, and whether both held."""
    read = {run: result for run, result in results.items() if not isinstance(result, str)}
    if not read:
        return ["No run was read, so neither settling nor drift was checked.", ""], False
    lines, held = [], True
    for figure, limit, name in ((StepRun.settling, SETTLING_LIMIT_UV, "settling"),
                                (StepRun.drift, DRIFT_LIMIT_UV, "drift without the blocker")):
        value, run, path = max((abs(v), run, path) for run, result in read.items()
                               for path, v in zip(two_tone.PATHS, figure(result)))
        where = f"seed {run[0]} at codes {run[1]}, {run[2]}, path {path}"
        if value > limit:
            held = False
            lines.append(f"The {name} reads {value:.3f} uV at {where}, more than {limit:g} uV.")
        else:
            lines.append(f"The largest {name} is {value:.3f} uV ({where}), inside {limit:g} uV.")
    return [" ".join(lines), ""], held


def code_cells(zero, model):
    if model is None:
        return "not given", "not given", ""
    return f"{model[0]:.2f}", f"{model[1]:.2f}", f"{zero[0] - model[0]:+.2f}, {zero[1] - model[1]:+.2f}"


def section(tag, revision, spans, seeds, pairs, results, folders, draws, maps, searched, models,
            corner=two_tone.TYPICAL):
    """The record's section and whether anything in it failed."""
    runs = list(results)
    pair_text = ", ".join(f"({i}, {q})" for i, q in pairs)
    lines = [
        f"### {tag}, seeds {' '.join(str(seed) for seed in seeds)}{corner.heading()}",
        "",
        f"Generated by `make blocker_step` (tarmix/blocker_step.py) from the cells of revision {revision} with the"
        f" core from its extraction, {corner.text()} with the sign-off's mismatch at each seed, a CW blocker at"
        f" {SETTINGS.blocker_dbm:g} dBm {OFFSET_MHZ} MHz below the LO switched on at {spans['off'][1]:g} ns by a"
        f" {RAMP_NS:.2f} ns ramp, code pairs {pair_text}, {window_text(spans)}, on {datetime.date.today().isoformat()}.",
        "",
        "| seed | code I | code Q | step at I (uV) | step at Q (uV) | settling I, Q (uV) | drift without blocker"
        " I, Q (uV) | wall | CPU |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        result = results[run]
        if isinstance(result, str):
            lines.append(f"| {run[0]} | {run[1]} | {run[2]} | failed: {result} | | | | | |")
            continue
        wall, cpu = two_tone.read_time(folders[run])
        step, settle, drift = result.step(), result.settling(), result.drift()
        lines.append(f"| {run[0]} | {run[1]} | {run[2]} | {step[0]:+.3f} | {step[1]:+.3f}"
                     f" | {settle[0]:+.3f}, {settle[1]:+.3f} | {drift[0]:+.3f}, {drift[1]:+.3f}"
                     f" | {two_tone.seconds(wall)} | {two_tone.seconds(cpu)} |")
    lines.append("")
    check_text, held = check_lines(results)
    lines += check_text

    draw_text, matched = two_tone.draw_lines(runs, results, draws)
    lines += draw_text

    lines += ["| seed | own effect I, Q (uV/code) | cross effect on I, on Q (uV/code) | zero I | zero Q"
              " | searched code I | searched code Q | model zero I | model zero Q | transistors less model I, Q"
              " (codes) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    complete = True
    for seed in seeds:
        im2 = maps[seed]
        if isinstance(im2, str):
            complete = False
            lines.append(f"| {seed} | no map: {im2} | | | | | | | | |")
            continue
        zero = (im2.zero_i, im2.zero_q)
        codes = searched[seed]
        if isinstance(codes, str):
            complete = False
            code_text = [f"search failed: {codes}", ""]
        else:
            code_text = [str(code) for code in codes]
        model_i, model_q, difference = code_cells(zero, models.get(seed))
        lines.append(f"| {seed} | {per_code_uv(im2.own_i):+.3f}, {per_code_uv(im2.own_q):+.3f}"
                     f" | {per_code_uv(im2.cross_qi):+.3f}, {per_code_uv(im2.cross_iq):+.3f}"
                     f" | {zero[0]:.2f} | {zero[1]:.2f} | {code_text[0]} | {code_text[1]}"
                     f" | {model_i} | {model_q} | {difference} |")
    lines.append("")
    failed = any(isinstance(results[run], str) for run in runs) or not held or not matched or not complete
    return "\n".join(lines), failed


# runs

def seed_maps(seeds, pairs, results, workdir):
    """Each seed's map and searched codes, or the reason that there are none."""
    maps, searched = {}, {}
    for seed in seeds:
        failed = [pair for pair in pairs if isinstance(results[(seed, *pair)], str)]
        if failed:
            maps[seed] = f"the run at codes {failed[0][0]}, {failed[0][1]} failed"
            continue
        steps = {pair: results[(seed, *pair)].step() for pair in pairs}
        try:
            maps[seed] = step_map(steps)
        except Im2MapError as error:
            maps[seed] = str(error)
            continue
        try:
            searched[seed] = searched_codes(maps[seed], os.path.join(workdir, f"search_seed_{seed}"))
        except SearchRunError as error:
            searched[seed] = str(error)
    return maps, searched


def record(args):
    two_tone.check_core(args.core)
    seeds = parse_seeds(args.seeds)
    pairs = parse_pairs(args.pairs)
    models = parse_model_zeros(args.model_zeros, seeds)
    spans = windows(args.stop, args.start, args.window)
    corner = two_tone.record_corner(args.corner)
    runs = two_tone.parse_runs(" ".join(f"{seed}:{i}:{q}" for seed in seeds for i, q in pairs))
    revision = two_tone.git_revision()
    base = corner.folder(os.path.join(two_tone.RECORDS, BENCH, args.tag))
    os.makedirs(base, exist_ok=True)

    draws = two_tone.mismatch_draws(base, args.jobs, seeds, corner.name)
    out = os.path.join(base, "signoff")
    try:
        two_tone.signoff_sim([two_tone.CONFIG, BENCH, "--corner", corner.name, "--samples", str(max(2, max(seeds))),
                              "-j", str(args.jobs), "--out", out,
                              "-D", "runs=" + ",".join(f"{s}:{i}:{q}" for s, i, q in runs),
                              "-D", f"step_stop={args.stop:g}", "-D", f"step_start={args.start:g}",
                              "-D", f"step_window={args.window:g}"],
                             os.path.join(base, "signoff.log"))
    except TwoToneError as error:
        print(error, file=sys.stderr)

    folders = {run: two_tone.run_folder(out, *run, bench=BENCH, corner=corner.name) for run in runs}
    results = {}
    for run, folder in folders.items():
        try:
            results[run] = read_step(folder, spans)
            two_tone.read_time(folder)
        except TwoToneError as error:
            results[run] = str(error)
    maps, searched = seed_maps(seeds, pairs, results, base)
    text, failed = section(args.tag, revision, spans, seeds, pairs, results, folders, draws, maps, searched,
                           models, corner)
    two_tone.append(args.record, text)
    return 1 if failed else 0


def sample(runs_text, stop_ns, start_ns, width_ns):
    """The command of the records configuration's blocker_step bench."""
    spans = windows(stop_ns, start_ns, width_ns)

    def report(result):
        step = result.step()
        print(f"step_i_uv = {step[0]:.6g}")
        print(f"step_q_uv = {step[1]:.6g}")

    return two_tone.sample_runs(runs_text, lambda code_i, code_q: deck_params(code_i, code_q, stop_ns, start_ns,
                                                                              width_ns),
                                lambda folder: read_step(folder, spans), report)


# the model's zeros at a corner and seed

ZERO_BENCH = "model_zero"


def model_zero(seeds_text=""):
    """The command of the records configuration's model_zero bench: the model built at signoff's corner and
    sample, and the zeros of its map at the tester's blocker; a sample not among the seeds runs nothing."""
    corner = spice.Corner.from_environment()
    if corner.seed is None:
        raise TwoToneError("the model's zeros are read at one mismatch seed")
    if seeds_text.strip() and corner.seed not in parse_seeds(seeds_text):
        print(f"seed {corner.seed} is not asked for, so nothing runs")
        return 0
    receiver = model.build(corner, os.path.join(os.environ["SIGNOFF_DIR"], "model"), (MID, MID + 8))
    im2 = model.im2_map(receiver, SETTINGS.blocker_dbm)
    print(f"zero_i_code = {im2.zero_i:.4f}")
    print(f"zero_q_code = {im2.zero_q:.4f}")
    print(f"own_i_uv_per_code = {per_code_uv(im2.own_i):.4f}")
    print(f"own_q_uv_per_code = {per_code_uv(im2.own_q):.4f}")
    return 0


def read_zero(path):
    """Zeros and own effects of one model_zero sample's command log, by name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise TwoToneError(f"no model_zero log at {path}: {error.strerror}") from None
    try:
        return spice.values(text, ["zero_i_code", "zero_q_code", "own_i_uv_per_code", "own_q_uv_per_code"])
    except spice.SpiceError as error:
        raise TwoToneError(f"{path}: {error}") from None


def zero_section(tag, revision, corner, seeds, found):
    """The record's section of the model's zeros, and whether a seed gave none."""
    lines = [f"### {tag}, model zeros, seeds {' '.join(map(str, seeds))}{corner.heading()}", "",
             f"Generated by `make model_zeros` (tarmix/blocker_step.py) from revision {revision}: the model built at"
             f" the {corner.text()} with the sign-off's mismatch at each seed, its map at codes ({MID}, {MID}),"
             f" ({MID + 8}, {MID}) and ({MID}, {MID + 8}) and the tester's blocker at {SETTINGS.blocker_dbm:g} dBm,"
             f" on {datetime.date.today().isoformat()}.", "",
             "| seed | model zero I | model zero Q | own effect I, Q (uV/code) |", "|---|---|---|---|"]
    failed = False
    for seed in seeds:
        result = found[seed]
        if isinstance(result, str):
            failed = True
            lines.append(f"| {seed} | failed: {result} | | |")
            continue
        lines.append(f"| {seed} | {result['zero_i_code']:.2f} | {result['zero_q_code']:.2f}"
                     f" | {result['own_i_uv_per_code']:+.3f}, {result['own_q_uv_per_code']:+.3f} |")
    return "\n".join(lines + [""]), failed


def zeros(args):
    seeds = parse_seeds(args.seeds)
    corner = two_tone.record_corner(args.corner)
    base = os.path.join(two_tone.RECORDS, ZERO_BENCH, args.tag, corner.name)
    os.makedirs(base, exist_ok=True)
    out = os.path.join(base, "signoff")
    try:
        two_tone.signoff_sim([two_tone.CONFIG, ZERO_BENCH, "--corner", corner.name, "--samples",
                              str(max(2, max(seeds))), "-j", str(args.jobs), "--out", out,
                              "-D", "zero_seeds=" + ",".join(map(str, seeds))], os.path.join(base, "signoff.log"))
    except TwoToneError as error:
        print(error, file=sys.stderr)
    found = {}
    for seed in seeds:
        try:
            found[seed] = read_zero(os.path.join(out, "spec", ZERO_BENCH, f"{corner.name}_sample_{seed}",
                                                 "command.log"))
        except TwoToneError as error:
            found[seed] = str(error)
    text, failed = zero_section(args.tag, two_tone.git_revision(), corner, seeds, found)
    two_tone.append(args.record, text)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("record", "sample"):
        command = commands.add_parser(name)
        command.add_argument("--stop", type=float, default=STOP_NS, help="end of the run, ns")
        command.add_argument("--start", type=float, default=START_NS, help="start of the blocker's ramp, ns")
        command.add_argument("--window", type=float, default=WINDOW_NS, help="length of each window, ns")
    command = commands.choices["record"]
    command.add_argument("--tag", required=True)
    command.add_argument("--core", required=True, help="the extracted core, which make layout writes")
    command.add_argument("--seeds", required=True, help="seeds of the sign-off's mismatch, e.g. '1 2 4'")
    command.add_argument("--pairs", default=" ".join(f"{i}:{q}" for i, q in PAIRS), help="CODE_I:CODE_Q words")
    command.add_argument("--model-zeros", default="", help="SEED:ZERO_I:ZERO_Q words")
    command.add_argument("--corner", default="tt", help="tt, or a corner of the records configuration"
                         " at the typical process")
    command.add_argument("--record", help="markdown file to append the section to")
    command.add_argument("--jobs", type=int, default=two_tone.MOST_JOBS)
    commands.choices["sample"].add_argument("--runs", required=True)
    command = commands.add_parser("model", help="the model_zero bench's command, under signoff")
    command.add_argument("--seeds", default="", help="seeds to run, others run nothing")
    command = commands.add_parser("zeros", help="the model's zeros at seeds and a corner, through signoff")
    command.add_argument("--tag", required=True)
    command.add_argument("--seeds", required=True)
    command.add_argument("--corner", default="tt")
    command.add_argument("--record", help="markdown file to append the section to")
    command.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        if args.command == "sample":
            return sample(args.runs, args.stop, args.start, args.window)
        if args.command == "model":
            return model_zero(args.seeds)
        if args.command == "zeros":
            return zeros(args)
        return record(args)
    except (TwoToneError, Im2MapError, model.ModelError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
