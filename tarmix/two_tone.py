"""Two-tone and in-band runs of the chain on transistors, and their intercepts.

Every run is the deck benches/records/two_tone.sp with its parameters set. It
prints the phasor at 5 MHz of each differential output over the last window and
the window before it, and the operating point with the LO static. Runs without
mismatch are written here with the typical models. Runs with mismatch are made
by the command bench of benches/records/records.toml through signoff, so that
sample N draws the mismatch of the sign-off's seed N.
"""

import argparse
import concurrent.futures
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join("benches", "records", "two_tone.sp")
CONFIG = os.path.join("benches", "records", "records.toml")
RECORDS = os.path.join(ROOT, "build", "records")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

PHASORS = ("bb_i_re_uv", "bb_i_im_uv", "bb_q_re_uv", "bb_q_im_uv")
EARLY = ("early_i_re_uv", "early_i_im_uv", "early_q_re_uv", "early_q_im_uv")
OPERATING = ("tia_i_offset_mv", "tia_q_offset_mv", "dac_i_mv", "dac_q_mv")
PATHS = ("I", "Q")

GAIN_TONE = {"off1": "5meg", "tone2": 0}
IIP3_TONES = {"off1": "100meg", "off2": "195meg"}
IIP2_TONES = {"off1": "190meg", "off2": "195meg"}
IIP2_DBM = -30
SLOPE_TOLERANCE = 0.2
SEEDS = range(1, 11)
RUNS_PER_SEED = 4
MOST_JOBS = 3

# the lo's offset at the tia outputs settles with the tia pole after the start, and its slope
# leaks into a one-period phasor, so both windows are kept clear of the first 400 ns
TSTOP = "800n"

# a seed's operating point must agree with the mismatch bench's within this, in mV
DRAW_TOLERANCE_MV = 0.001

TYPICAL_HEADER = """\
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.temp {temp:g}
.param vdd={vdd:g}
"""

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

BLOCKS = ("coil", "balun", "lnta", "mixer", "lo_driver", "tia", "bias", "trim_dac")
DRAWN = ("mixer", "lo_driver")
CORE_SCHEMATIC = ".include $ROOT/cells/core.spice"


class TwoToneError(ValueError):
    pass


class RecordCorner:
    """A corner at which the records run: the typical process at a temperature (C) and supply (V)."""

    def __init__(self, name, temp, vdd):
        self.name, self.temp, self.vdd = name, temp, vdd

    def text(self):
        if self.name == "tt":
            return "typical corner"
        return f"corner {self.name} (typical process, {self.temp:g} C, {self.vdd:g} V)"

    def heading(self):
        """What a record's heading adds for the corner: nothing at tt."""
        return "" if self.name == "tt" else f", {self.name}"

    def folder(self, base):
        """A record's run folder for the corner: base itself at tt, so the typical records keep their place."""
        return base if self.name == "tt" else os.path.join(base, self.name)


TYPICAL = RecordCorner("tt", 27, 1.2)


def record_corner(name, config=None):
    """The corner called name: tt, or one of the records configuration's own corners at the typical process.

    The runs without mismatch are written with the typical models, so a corner
    of another process, or with other passives, is refused.
    """
    if name == "tt":
        return TYPICAL
    try:
        with open(config or os.path.join(ROOT, CONFIG), "rb") as source:
            found = [corner for corner in tomllib.load(source).get("corner", []) if corner.get("name") == name]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TwoToneError(f"cannot read the records' corners: {error}") from None
    if len(found) != 1:
        raise TwoToneError(f"the records configuration names no single corner {name!r}")
    corner = found[0]
    if corner.get("process") != "tt" or any(corner.get(item, "typ") != "typ" for item in ("res", "cap", "hbt")):
        raise TwoToneError(f"corner {name} is not at the typical process with typical passives")
    try:
        return RecordCorner(name, float(corner["temp"]), float(corner["vdd"]))
    except (KeyError, TypeError, ValueError):
        raise TwoToneError(f"corner {name} lacks a temperature or supply") from None


class Run:
    def __init__(self, last, early, operating):
        self.last, self.early, self.operating = last, early, operating

    def settling(self):
        """Change of each path's phasor from the window before the last, as a share of the last."""
        return tuple(abs(last - early) / abs(last) if abs(last) > 0 else math.inf
                     for last, early in zip(self.last, self.early))


# run logs

def read_figures(text, names):
    values = {}
    for name in names:
        found = re.findall(r"^\s*" + name + r"\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise TwoToneError(f"{name} is missing or repeated in the run log")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise TwoToneError(f"{name} reads {found[0]!r}, which is not a number")
        values[name] = float(found[0])
    return values


def phasor_pair(values, names):
    return (complex(values[names[0]], values[names[1]]), complex(values[names[2]], values[names[3]]))


def parse_run(text):
    values = read_figures(text, PHASORS + EARLY + OPERATING)
    return Run(phasor_pair(values, PHASORS), phasor_pair(values, EARLY),
               {name: values[name] for name in OPERATING})


# decks

def set_params(body, values):
    """The deck with the defaults of the named .param entries replaced."""
    lines = body.split("\n")
    for name, value in values.items():
        text = str(value)
        if not text or re.search(r"\s", text):
            raise TwoToneError(f"{name}={text!r} is not a single word")
        pattern = re.compile(r"(?<=\s)" + re.escape(name) + r"=\S+")
        hits = [k for k, line in enumerate(lines) if line.startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise TwoToneError(f"the deck does not define .param {name} exactly once")
        lines[hits[0]] = pattern.sub(lambda match: f"{name}={text}", lines[hits[0]], count=1)
    return "\n".join(lines)


def first_instance(body):
    inside = 0
    for line in body.split("\n"):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside += 1
        elif word == ".ends":
            inside -= 1
        elif not inside and word.startswith("x"):
            return word
    return None


def read_deck():
    with open(os.path.join(ROOT, DECK)) as src:
        title, body = src.read().split("\n", 1)
    if first_instance(body) != "xtop":
        raise TwoToneError("xtop must be the deck's first instance, or a seed draws other mismatch")
    return title, body


def write_typical(folder, params, cells, core=None, corner=TYPICAL):
    """A run without mismatch at the typical process and the corner's temperature and supply, with the core
    from core if given."""
    os.makedirs(folder, exist_ok=True)
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write(SPICEINIT.format(osdi=os.path.join(pdk, "osdi")))
    title, body = read_deck()
    if CORE_SCHEMATIC not in body:
        raise TwoToneError("the deck does not include the core's schematic")
    body = body.replace("$ROOT/cells", cells).replace("$ROOT", ROOT)
    header = TYPICAL_HEADER.format(models=os.path.join(pdk, "models"), temp=corner.temp, vdd=corner.vdd)
    blocks = "".join(f".include {cells}/{name}.spice\n" for name in BLOCKS if not (core and name in DRAWN))
    if core:
        # the extracted core is one flat subcircuit in place of the schematic's three levels
        body = body.replace(f".include {cells}/core.spice", f".include {core}")
    with open(os.path.join(folder, "run.sp"), "w") as out:
        out.write(title + "\n" + header + blocks + set_params(body, params))


def write_sampled(folder, params, header, netlist):
    """A run of one signoff sample: its header, its netlist, then tarmix and the deck."""
    os.makedirs(folder, exist_ok=True)
    title, body = read_deck()
    if CORE_SCHEMATIC + "\n" not in body:
        raise TwoToneError("the deck does not include the core's schematic")
    body = body.replace(CORE_SCHEMATIC + "\n", "", 1).replace("$ROOT", ROOT)
    with open(os.path.join(folder, "run.sp"), "w") as out:
        out.write(f"{title}\n.include {header}\n.include {netlist}\n" + set_params(body, params))


def inputs_digest(folder):
    """Digest of a run's deck and of every file that it includes, as they are now."""
    digest = hashlib.sha256()
    try:
        with open(os.path.join(folder, "run.sp"), "rb") as deck:
            text = deck.read()
        digest.update(text)
        for path in re.findall(rb"^\.include\s+(\S+)", text, re.M):
            with open(os.path.join(folder, path.decode()), "rb") as included:
                digest.update(included.read())
    except OSError as error:
        raise TwoToneError(f"cannot read the inputs of {folder}: {error}") from None
    return digest.hexdigest()


# runs

def run_ngspice(folder, read=None):
    """Runs the folder's deck and returns its figures, read by read(folder), by default as a two-tone run."""
    with open(os.path.join(folder, "run.inputs"), "w") as out:
        out.write(inputs_digest(folder) + "\n")
    start = time.monotonic()
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    timing = {"wall_s": time.monotonic() - start, "cpu_s": usage.ru_utime + usage.ru_stime}
    with open(os.path.join(folder, "run.time"), "w") as out:
        json.dump(timing, out)
    if process.returncode != 0:
        raise TwoToneError(f"ngspice exited with {process.returncode} in {folder}")
    return (read or read_run)(folder)


def read_run(folder):
    try:
        with open(os.path.join(folder, "run.log")) as log:
            return parse_run(log.read())
    except OSError as error:
        raise TwoToneError(f"no run log in {folder}: {error.strerror}") from None


def read_time(folder):
    try:
        with open(os.path.join(folder, "run.time")) as times:
            timing = json.load(times)
        return float(timing["wall_s"]), float(timing["cpu_s"])
    except (OSError, ValueError, KeyError, TypeError):
        raise TwoToneError(f"no readable run time in {folder}") from None


def run_all(folders, jobs):
    """Runs each folder's deck, at most jobs at a time; each result is a Run or the error's text."""
    if not 1 <= jobs <= MOST_JOBS:
        raise TwoToneError(f"jobs must lie between 1 and {MOST_JOBS}")
    return run_side_by_side(folders, jobs)


def run_side_by_side(folders, workers, read=None):
    """Runs each folder's deck, workers at a time; each result is read(folder) or the error's text."""
    def one(folder):
        try:
            return run_ngspice(folder, read)
        except TwoToneError as error:
            return str(error)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(one, folder) for key, folder in folders.items()}
        return {key: future.result() for key, future in futures.items()}


def prepare_gain(tag, dbm, tstop, cells, core, fresh, corner=TYPICAL):
    """The in-band gain run's folder, with the earlier result if it ran the same inputs."""
    folder = os.path.join(RECORDS, "gain", tag if corner.name == "tt" else f"{tag}-{corner.name}")
    write_typical(folder, {**GAIN_TONE, "dbm1": dbm, "tstop": tstop}, cells, core, corner)
    if fresh:
        return folder, None
    try:
        with open(os.path.join(folder, "run.inputs")) as stored:
            if stored.read().strip() != inputs_digest(folder):
                return folder, None
        read_time(folder)
        return folder, read_run(folder)
    except (OSError, TwoToneError):
        return folder, None


# figures

def emf_v(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def gain_db(amplitude_uv, dbm):
    """Output amplitude over EMF/2 of the source, in dB."""
    if not amplitude_uv > 0:
        raise TwoToneError("the in-band run gave no output")
    return 20 * math.log10(amplitude_uv * 1e-6 / (emf_v(dbm) / 2))


def referred_dbm(amplitude_uv, gain):
    """Available power of the in-band tone that gives this output amplitude."""
    if not amplitude_uv > 0:
        raise TwoToneError("a product of zero cannot be referred to the input")
    emf = 2 * amplitude_uv * 1e-6 / 10 ** (gain / 20)
    return 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)


def intercept_dbm(level, product, order):
    return level + (level - product) / (order - 1)


def slopes(levels, products):
    """Slopes between neighbouring levels and the least-squares slope over all, in dB per dB."""
    if len(levels) < 2 or len(levels) != len(products):
        raise TwoToneError("a slope needs a product at two levels or more")
    if any(not math.isfinite(value) for value in list(levels) + list(products)):
        raise TwoToneError("a level or a product is not a number")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise TwoToneError("the levels must rise")
    steps = [(p1 - p0) / (l1 - l0) for l0, l1, p0, p1 in zip(levels, levels[1:], products, products[1:])]
    mean_level = sum(levels) / len(levels)
    mean_product = sum(products) / len(products)
    fit = (sum((l - mean_level) * (p - mean_product) for l, p in zip(levels, products))
           / sum((l - mean_level) ** 2 for l in levels))
    return steps, fit


def extrapolate(levels, products, order, tolerance=SLOPE_TOLERANCE):
    """Intercept of an order-n product from levels and input-referred products in dBm.

    Returns (intercept, steps, fit, per-level intercepts). The intercept is the
    mean of the per-level ones, which is that of the n:1 line fitted to all
    levels. Both are None unless every slope lies within tolerance of n.
    """
    steps, fit = slopes(levels, products)
    if any(abs(slope - order) > tolerance for slope in steps + [fit]):
        return None, steps, fit, None
    per_level = [intercept_dbm(level, product, order) for level, product in zip(levels, products)]
    return sum(per_level) / len(per_level), steps, fit, per_level


def worse(values):
    """The lower intercept and its path, or (None, None) when a path has none."""
    if not values or any(value is None for value in values.values()):
        return None, None
    path = min(values, key=values.get)
    return values[path], path


def model_cell(transistor, model):
    if model is None:
        return "not given", ""
    if transistor is None:
        return f"{model:.2f}", ""
    return f"{model:.2f}", f"{transistor - model:+.2f}"


# record text

def git_revision():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    revision = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "cells", "benches", "layout"):
        revision += " with uncommitted changes"
    return revision


def seconds(value):
    minutes, rest = divmod(round(value), 60)
    return f"{minutes} min {rest:02d} s"


def window_text(tstop, twin=200):
    end = float(str(tstop).rstrip("n"))
    return f"{end - twin:g} to {end:g} ns, settling from {end - 2 * twin:g} to {end - twin:g} ns"


def dbm_name(dbm):
    return "dbm_" + f"{dbm:g}".replace("-", "m")


def gain_lines(folder, run, reused, dbm):
    if isinstance(run, str):
        return [f"In-band gain run failed: {run}", ""], None
    gains = {path: gain_db(abs(value), dbm) for path, value in zip(PATHS, run.last)}
    wall, cpu = read_time(folder)
    settle = run.settling()
    source = "reused from the earlier run of this revision, " if reused else ""
    return [
        f"In-band gain, one tone at {dbm:g} dBm 5 MHz below the LO ({source}"
        f"{seconds(wall)} wall, {seconds(cpu)} CPU): I {gains['I']:.2f} dB, Q {gains['Q']:.2f} dB,"
        f" settled within {100 * settle[0]:.2f}% and {100 * settle[1]:.2f}% between the windows.",
        "",
    ], gains


def run_cells(result, folder):
    """Settling, wall and CPU time of a run, as the last cells of its row."""
    wall, cpu = read_time(folder)
    settle = result.settling()
    return f"{100 * settle[0]:.2f}, {100 * settle[1]:.2f} | {seconds(wall)} | {seconds(cpu)} |"


def section_head(heading, target, revision, setup, tstop, gain, gain_dbm):
    """A section's heading, its provenance and the in-band gain, with the gain per path."""
    lines = [
        f"### {heading}",
        "",
        f"Generated by `make {target}` (tarmix/two_tone.py) from the cells of revision {revision} with the core"
        f" from its extraction, {setup}, window {window_text(tstop)}, on {datetime.date.today().isoformat()}.",
        "",
    ]
    text, gains = gain_lines(*gain, gain_dbm)
    return lines + text, gains


def iip3_section(tag, revision, levels, gain_dbm, tstop, gain, runs, folders, model):
    lines, gains = section_head(tag, "iip3", revision, "typical corner without mismatch, tones 100 and 195 MHz"
                                " below the LO", tstop, gain, gain_dbm)
    failed = {level: result for level, result in runs.items() if isinstance(result, str)}
    lines += ["| level per tone (dBm) | IM3 at I (uV) | IM3 at Q (uV) | referred I (dBm) | referred Q (dBm)"
              " | settling I, Q (%) | wall | CPU |",
              "|---|---|---|---|---|---|---|---|"]
    referred = {path: [] for path in PATHS}
    for level in levels:
        result = runs[level]
        if isinstance(result, str):
            lines.append(f"| {level:g} | failed: {result} | | | | | | |")
            continue
        for path, value in zip(PATHS, result.last):
            if gains:
                referred[path].append(referred_dbm(abs(value), gains[path]))
        ref_text = [f"{referred[path][-1]:.2f}" if gains else "" for path in PATHS]
        lines.append(f"| {level:g} | {abs(result.last[0]):.3f} | {abs(result.last[1]):.3f}"
                     f" | {ref_text[0]} | {ref_text[1]} | {run_cells(result, folders[level])}")
    lines.append("")
    if failed or not gains:
        lines += ["No intercept: a run failed.", ""]
        return "\n".join(lines), None
    intercepts = {}
    lines += ["| path | slopes between levels (dB/dB) | fitted slope | IIP3 at each level (dBm) | IIP3 (dBm) |",
              "|---|---|---|---|---|"]
    for path in PATHS:
        value, steps, fit, per_level = extrapolate(levels, referred[path], 3)
        intercepts[path] = value
        each = ", ".join(f"{v:.2f}" for v in per_level) if per_level else ""
        shown = f"{value:.2f}" if value is not None else "not 3:1, not extrapolated"
        lines.append(f"| {path} | {', '.join(f'{s:.3f}' for s in steps)} | {fit:.3f} | {each} | {shown} |")
    value, path = worse(intercepts)
    model_text, difference = model_cell(value, model)
    lines += [""]
    if value is None:
        lines += [f"The slope is not 3 within {SLOPE_TOLERANCE} on every path, so no IIP3 is extrapolated."
                  " Lower levels are needed.", ""]
    else:
        lines += [f"IIP3 of the worse path ({path}): {value:.2f} dBm.", ""]
    lines += ["| figure | transistors | model | transistors less model |", "|---|---|---|---|",
              f"| IIP3, worse path (dBm) | {'none' if value is None else f'{value:.2f}'} | {model_text}"
              f" | {difference} |", ""]
    return "\n".join(lines), value


# mismatch runs through signoff

def parse_runs(text):
    """(seed, code_i, code_q) triples from 'SEED:CODE_I:CODE_Q' words, spaces or commas between."""
    runs = []
    for word in re.split(r"[\s,]+", text.strip()):
        if not word:
            continue
        found = re.fullmatch(r"(\d+):(\d+):(\d+)", word)
        if not found:
            raise TwoToneError(f"{word!r} is not SEED:CODE_I:CODE_Q")
        seed, code_i, code_q = (int(value) for value in found.groups())
        if seed not in SEEDS:
            raise TwoToneError(f"seed {seed} is not one of the sign-off's samples 1 to {SEEDS[-1]}")
        if not (0 <= code_i <= 31 and 0 <= code_q <= 31):
            raise TwoToneError(f"codes of {word} lie outside 0 to 31")
        if (seed, code_i, code_q) in runs:
            raise TwoToneError(f"{word} is given twice")
        runs.append((seed, code_i, code_q))
    if not runs:
        raise TwoToneError("no run is given")
    for seed in {run[0] for run in runs}:
        if sum(run[0] == seed for run in runs) > RUNS_PER_SEED:
            raise TwoToneError(f"seed {seed} has more than {RUNS_PER_SEED} runs, which run side by side")
    return runs


def parse_models(words):
    models = {}
    for word in words or []:
        found = re.fullmatch(r"(\d+:\d+:\d+)=(" + NUMBER + ")", word.strip())
        if not found:
            raise TwoToneError(f"{word!r} is not SEED:CODE_I:CODE_Q=DBM")
        models[parse_runs(found[1])[0]] = float(found[2])
    return models


def run_folder(base, seed, code_i, code_q, bench="iip2", corner="tt"):
    return os.path.join(base, "spec", bench, f"{corner}_sample_{seed}", f"codes_{code_i}_{code_q}")


def signoff_sim(args, log):
    with open(log, "w") as out:
        done = subprocess.run(["signoff", "sim", *args], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise TwoToneError(f"signoff sim {' '.join(args)} exited with {done.returncode}, see {log}")


def mismatch_draws(base, jobs, seeds, corner="tt"):
    """The mismatch bench's operating-point figures per seed at the corner, from signoff/tarmix.toml at tt and
    from the records configuration, which includes it, at the records' own corners."""
    out = os.path.join(base, "mismatch")
    config = "signoff/tarmix.toml" if corner == "tt" else CONFIG
    signoff_sim([config, "mismatch", "--corner", corner, "-j", str(jobs), "--out", out],
                os.path.join(base, "mismatch.log"))
    draws = {}
    for seed in seeds:
        folder = os.path.join(out, "spec", "mismatch", f"{corner}_sample_{seed}")
        try:
            with open(os.path.join(folder, "run.log")) as log:
                text = log.read()
        except OSError:
            raise TwoToneError(f"the mismatch bench left no log for seed {seed} in {folder}") from None
        names = ["tia_i_offset_mv", "tia_q_offset_mv"]
        names += [f"dac_{dac}_code_{code}_mv" for dac in "iq" for code in range(32)]
        draws[seed] = read_figures(text, names)
    return draws


def draw_check(run, draw, code_i, code_q):
    """Differences of a run's operating point from the mismatch bench's, in mV, keyed by figure.

    The TIA offsets are compared only at mid-scale, where the mismatch bench reads them.
    """
    pairs = {"dac_i_mv": f"dac_i_code_{code_i}_mv", "dac_q_mv": f"dac_q_code_{code_q}_mv"}
    if code_i == 16 and code_q == 16:
        pairs.update(tia_i_offset_mv="tia_i_offset_mv", tia_q_offset_mv="tia_q_offset_mv")
    return {name: (run.operating[name], draw[bench], run.operating[name] - draw[bench])
            for name, bench in pairs.items()}


def iip2_section(tag, revision, tstop, gain_dbm, gain, runs, results, folders, draws, models, corner=TYPICAL):
    heading = f"{tag}, runs {' '.join(f'{s}:{i}:{q}' for s, i, q in runs)}{corner.heading()}"
    lines, gains = section_head(heading, "iip2", revision, f"{corner.text()} with the sign-off's mismatch at each"
                                f" seed, tones 190 and 195 MHz below the LO at {IIP2_DBM} dBm each", tstop, gain,
                                gain_dbm)
    lines += ["| seed | code I | code Q | IM2 at I (uV) | IM2 at Q (uV) | IIP2 I (dBm) | IIP2 Q (dBm)"
              " | IIP2, worse path (dBm) | model (dBm) | transistors less model | settling I, Q (%) | wall | CPU |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    figures = {}
    for run in runs:
        result = results[run]
        if isinstance(result, str):
            lines.append(f"| {run[0]} | {run[1]} | {run[2]} | failed: {result} | | | | | | | | | |")
            continue
        intercepts = {}
        if gains:
            for path, value in zip(PATHS, result.last):
                intercepts[path] = 2 * IIP2_DBM - referred_dbm(abs(value), gains[path])
        value, _ = worse(intercepts)
        figures[run] = value
        model_text, difference = model_cell(value, models.get(run))
        shown = [f"{intercepts[path]:.2f}" if gains else "" for path in PATHS]
        lines.append(f"| {run[0]} | {run[1]} | {run[2]} | {abs(result.last[0]):.3f} | {abs(result.last[1]):.3f}"
                     f" | {shown[0]} | {shown[1]} | {'' if value is None else f'{value:.2f}'}"
                     f" | {model_text} | {difference} | {run_cells(result, folders[run])}")
    draw_text, matched = draw_lines(runs, results, draws)
    lines += [""] + draw_text
    failed = any(isinstance(results[run], str) for run in runs) or not gains or not matched
    return "\n".join(lines), figures, failed


def draw_lines(runs, results, draws):
    """The table of each read run's operating point against the mismatch bench's, its verdict, and whether
    every run drew the sign-off's mismatch."""
    lines = ["| seed | code I | code Q | figure | this run (mV) | mismatch bench (mV) | difference (uV) |",
             "|---|---|---|---|---|---|---|"]
    largest = 0.0
    for run in runs:
        result = results[run]
        if isinstance(result, str):
            continue
        for name, (own, bench, difference) in draw_check(result, draws[run[0]], run[1], run[2]).items():
            largest = max(largest, abs(difference))
            lines.append(f"| {run[0]} | {run[1]} | {run[2]} | {name} | {own:+.5f} | {bench:+.5f}"
                         f" | {1000 * difference:+.2g} |")
    compared = any(not isinstance(results[run], str) for run in runs)
    matched = compared and largest <= DRAW_TOLERANCE_MV
    if not compared:
        verdict = "No run was read, so the draws were not compared with the mismatch bench's."
    elif matched:
        verdict = (f"Every operating-point figure agrees with the mismatch bench's within {1000 * largest:.2g} uV,"
                   f" inside {1000 * DRAW_TOLERANCE_MV:g} uV, so each seed drew the sign-off's mismatch.")
    else:
        verdict = (f"The draws do not match the sign-off's. A figure differs from the mismatch bench's by"
                   f" {1000 * largest:.3g} uV, more than {1000 * DRAW_TOLERANCE_MV:g} uV.")
    return lines + ["", verdict, ""], matched


def sample_runs(runs_text, params, read, report):
    """A command bench's sample under signoff: its own runs, side by side.

    params(code_i, code_q) gives a run's deck parameters, read(folder) its figures, and report(result)
    prints them for signoff.
    """
    try:
        seed = int(os.environ["SIGNOFF_SEED"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        base = os.environ["SIGNOFF_DIR"]
    except (KeyError, ValueError):
        raise TwoToneError("the sample command runs under signoff, which sets SIGNOFF_SEED, _HEADER,"
                           " _NETLIST and _DIR") from None
    mine = [run for run in parse_runs(runs_text) if run[0] == seed]
    folders = {}
    for _, code_i, code_q in mine:
        folder = os.path.join(base, f"codes_{code_i}_{code_q}")
        write_sampled(folder, params(code_i, code_q), header, netlist)
        folders[folder] = folder

    failed = False
    for result in run_side_by_side(folders, max(len(folders), 1), read).values():
        if isinstance(result, str):
            print(result, file=sys.stderr)
            failed = True
        else:
            report(result)
    print(f"runs = {len(mine)}")
    return 1 if failed else 0


def sample(runs_text, tstop):
    """The command of the records configuration's iip2 bench."""
    def params(code_i, code_q):
        return {**IIP2_TONES, "dbm1": IIP2_DBM, "dbm2": IIP2_DBM, "code_i": code_i, "code_q": code_q,
                "tstop": tstop}

    def report(result):
        print(f"im2_i_uv = {abs(result.last[0]):.6g}")
        print(f"im2_q_uv = {abs(result.last[1]):.6g}")

    return sample_runs(runs_text, params, read_run, report)


def append(record, text):
    print(text)
    if record:
        with open(record, "a") as out:
            out.write(text + "\n")


def check_core(core):
    if not os.path.exists(core):
        raise TwoToneError(f"{core} does not exist; make layout writes it")
    return os.path.abspath(core)


def iip3(args):
    core = check_core(args.core)
    levels = sorted(args.levels)
    revision = git_revision()
    gain_folder, _ = prepare_gain(args.tag, args.gain_dbm, args.tstop, args.cells, core, fresh=True)
    base = os.path.join(RECORDS, "iip3", args.tag)
    folders = {"gain": gain_folder}
    for level in levels:
        folders[level] = os.path.join(base, dbm_name(level))
        write_typical(folders[level], {**IIP3_TONES, "dbm1": level, "dbm2": level, "tstop": args.tstop},
                      args.cells, core)
    results = run_all(folders, args.jobs)
    gain = (gain_folder, results["gain"], False)
    text, value = iip3_section(args.tag, revision, levels, args.gain_dbm, args.tstop, gain, results, folders,
                               args.model_iip3_dbm)
    append(args.record, text)
    return 0 if value is not None else 1


def iip2(args):
    core = check_core(args.core)
    runs = parse_runs(args.runs)
    models = parse_models(args.model_iip2)
    unknown = [run for run in models if run not in runs]
    if unknown:
        raise TwoToneError(f"a model figure is given for {unknown[0]}, which is not run")
    revision = git_revision()
    base = os.path.join(RECORDS, "iip2", args.tag)
    os.makedirs(base, exist_ok=True)
    corner = record_corner(args.corner)
    gain_folder, earlier = prepare_gain(args.tag, args.gain_dbm, args.tstop, args.cells, core, fresh=False,
                                        corner=corner)
    if earlier is None:
        gain = (gain_folder, run_all({"gain": gain_folder}, args.jobs)["gain"], False)
    else:
        gain = (gain_folder, earlier, True)
    base = corner.folder(base)
    os.makedirs(base, exist_ok=True)
    draws = mismatch_draws(base, args.jobs, sorted({run[0] for run in runs}), corner.name)
    out = os.path.join(base, "signoff")
    samples = max(2, max(run[0] for run in runs))
    try:
        signoff_sim([CONFIG, "iip2", "--corner", corner.name, "--samples", str(samples), "-j", str(args.jobs),
                     "--out", out, "-D", "runs=" + ",".join(f"{s}:{i}:{q}" for s, i, q in runs),
                     "-D", f"tstop={args.tstop}"], os.path.join(base, "signoff.log"))
    except TwoToneError as error:
        print(error, file=sys.stderr)
    folders = {run: run_folder(out, *run, corner=corner.name) for run in runs}
    results = {}
    for run, folder in folders.items():
        try:
            results[run] = read_run(folder)
            read_time(folder)
        except TwoToneError as error:
            results[run] = str(error)
    text, _, failed = iip2_section(args.tag, revision, args.tstop, args.gain_dbm, gain, runs, results, folders,
                                   draws, models, corner)
    append(args.record, text)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("iip3", "iip2"):
        command = commands.add_parser(name)
        command.add_argument("--tag", required=True)
        command.add_argument("--core", required=True, help="the extracted core, which make layout writes")
        command.add_argument("--cells", default=os.path.join(ROOT, "cells"))
        command.add_argument("--record", help="markdown file to append the section to")
        command.add_argument("--tstop", default=TSTOP)
        command.add_argument("--gain-dbm", type=float, default=-60)
        command.add_argument("--jobs", type=int, default=MOST_JOBS)
        if name == "iip3":
            command.add_argument("--levels", type=float, nargs="+", default=[-35, -30, -25])
            command.add_argument("--model-iip3-dbm", type=float)
        else:
            command.add_argument("--runs", required=True, help="SEED:CODE_I:CODE_Q words")
            command.add_argument("--model-iip2", action="append", help="SEED:CODE_I:CODE_Q=DBM, once per run")
            command.add_argument("--corner", default="tt", help="tt, or a corner of the records configuration"
                                 " at the typical process")
    command = commands.add_parser("sample")
    command.add_argument("--runs", required=True)
    command.add_argument("--tstop", default=TSTOP)
    args = parser.parse_args(argv)
    try:
        if args.command == "sample":
            return sample(args.runs, args.tstop)
        args.cells = os.path.abspath(args.cells)
        return iip3(args) if args.command == "iip3" else iip2(args)
    except TwoToneError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
