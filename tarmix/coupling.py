"""Own and cross trim sensitivities of the IM2 at the I and Q outputs.

Each run is the two-tone deck benches/records/trim_coupling.sp at one pair of
trim codes, on transistors at the typical corner without mismatch. The deck
prints the IM2 phasor at 5 MHz of each output in uV. Sensitivities are central
differences over a step of codes on one DAC at a time.
"""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join("benches", "records", "trim_coupling.sp")
MID = 16
FIGURES = ("im2_i_re_uv", "im2_i_im_uv", "im2_q_re_uv", "im2_q_im_uv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

TYPICAL_HEADER = """\
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.temp 27
.param vdd=1.2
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


class CouplingInputError(ValueError):
    pass


def parse_phasors(text):
    """IM2 phasors (I, Q) in uV from a run log."""
    values = {}
    for name in FIGURES:
        found = re.findall(r"^\s*" + name + r"\s*=\s*(" + NUMBER + r")\s*$", text, re.M)
        if len(found) != 1:
            raise CouplingInputError(f"{name} is missing or repeated in the run log")
        values[name] = float(found[0])
    return (complex(values["im2_i_re_uv"], values["im2_i_im_uv"]),
            complex(values["im2_q_re_uv"], values["im2_q_im_uv"]))


def code_pairs(step):
    if not 1 <= step <= 15:
        raise CouplingInputError("the step must leave both codes inside 0 to 31")
    return [(MID, MID), (MID + step, MID), (MID - step, MID), (MID, MID + step), (MID, MID - step)]


def sensitivities(phasors, step):
    """Per-code sensitivities from phasors keyed by (code_i, code_q).

    Returns a dict of complex uV per code: own_i (I output against DAC I),
    cross_iq (Q output against DAC I), own_q, cross_qi (I output against DAC Q).
    """
    for pair in code_pairs(step):
        if pair not in phasors:
            raise CouplingInputError(f"no run at codes {pair}")
        for value in phasors[pair]:
            if not (abs(value.real) < float("inf") and abs(value.imag) < float("inf")):
                raise CouplingInputError(f"run at codes {pair} is not a number")
    span = 2.0 * step
    i_up, i_down = phasors[(MID + step, MID)], phasors[(MID - step, MID)]
    q_up, q_down = phasors[(MID, MID + step)], phasors[(MID, MID - step)]
    return {
        "own_i": (i_up[0] - i_down[0]) / span,
        "cross_iq": (i_up[1] - i_down[1]) / span,
        "own_q": (q_up[1] - q_down[1]) / span,
        "cross_qi": (q_up[0] - q_down[0]) / span,
    }


def coupling_ratios(sens):
    """Cross over own magnitude, per DAC and per path, and the worst of the four."""
    if abs(sens["own_i"]) == 0 or abs(sens["own_q"]) == 0:
        raise CouplingInputError("a DAC has no own effect, so no ratio can be formed")
    ratios = {
        "dac_i": abs(sens["cross_iq"]) / abs(sens["own_i"]),
        "dac_q": abs(sens["cross_qi"]) / abs(sens["own_q"]),
        "path_i": abs(sens["cross_qi"]) / abs(sens["own_i"]),
        "path_q": abs(sens["cross_iq"]) / abs(sens["own_q"]),
    }
    ratios["worst"] = max(ratios.values())
    return ratios


def alternating_gain(sens):
    """Error left after one pass of an I search followed by a Q search, per unit error.

    On a linear map with own terms a, d and cross terms b, c this is |b c / (a d)|.
    """
    return abs(sens["cross_qi"] * sens["cross_iq"] / (sens["own_i"] * sens["own_q"]))


def write_run(folder, code_i, code_q, tstop, cells, tone=1, core=None):
    os.makedirs(folder, exist_ok=True)
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write(SPICEINIT.format(osdi=os.path.join(pdk, "osdi")))
    with open(os.path.join(ROOT, DECK)) as src:
        title, body = src.read().split("\n", 1)
    body = body.replace("$ROOT/cells", cells).replace("$ROOT", ROOT)
    header = TYPICAL_HEADER.format(models=os.path.join(pdk, "models"))
    blocks = "".join(f".include {cells}/{name}.spice\n" for name in BLOCKS if not (core and name in DRAWN))
    if core:
        # the extracted core is one flat subcircuit in place of the schematic's three levels
        schematic = f".include {cells}/core.spice"
        if schematic not in body:
            raise CouplingInputError("the deck does not include the core's schematic")
        body = body.replace(schematic, f".include {core}")
    params = f".param code_i={code_i} code_q={code_q} tstop={tstop} tone={tone}\n"
    body = re.sub(r"^\.param code_i=.*$", params.strip(), body, count=1, flags=re.M)
    with open(os.path.join(folder, "run.sp"), "w") as out:
        out.write(title + "\n" + header + blocks + body)


def run_one(folder):
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if done.returncode != 0:
        raise CouplingInputError(f"ngspice failed in {folder}")
    return parse_phasors(text)


def measure(tag, step, tstop, jobs, cells, reuse=False, core=None):
    base = os.path.join(ROOT, "build", "records", "trim_coupling", tag)
    folders = {}
    for code_i, code_q in code_pairs(step):
        folder = os.path.join(base, f"codes_{code_i}_{code_q}")
        folders[(code_i, code_q)] = folder
        if reuse:
            continue
        write_run(folder, code_i, code_q, tstop, cells, core=core)
    if reuse:
        phasors = {}
        for pair, folder in folders.items():
            with open(os.path.join(folder, "run.log")) as log:
                phasors[pair] = parse_phasors(log.read())
        return phasors
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pair: pool.submit(run_one, folder) for pair, folder in folders.items()}
        return {pair: future.result() for pair, future in futures.items()}


def window(tstop):
    end = float(tstop.rstrip("n"))
    return f"{end - 200:g} to {end:g} ns"


def git_revision():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    revision = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "cells", "benches", "layout"):
        revision += " with uncommitted changes"
    return revision


def polar(value):
    import cmath
    return f"{abs(value):.3f} uV at {cmath.phase(value) * 180 / cmath.pi:+.1f} deg"


def report(tag, phasors, step, tstop, revision, cells, core=None):
    sens = sensitivities(phasors, step)
    ratios = coupling_ratios(sens)
    lines = [
        f"### {tag}",
        "",
        f"Generated by `make trim_coupling` (tarmix/coupling.py) from the cells of revision {revision}"
        + ("" if cells == os.path.join(ROOT, "cells") else f" with the cells in {os.path.relpath(cells, ROOT)}")
        + ("" if not core else f", the core simulated from its extraction {os.path.relpath(core, ROOT)}")
        + f", typical corner without mismatch, window {window(tstop)}, step {step} codes,"
        + f" on {datetime.date.today().isoformat()}.",
        "",
        "| code I | code Q | IM2 at I (uV) | IM2 at Q (uV) |",
        "|---|---|---|---|",
    ]
    for pair in code_pairs(step):
        i_value, q_value = phasors[pair]
        lines.append(f"| {pair[0]} | {pair[1]} | {i_value.real:+.3f} {i_value.imag:+.3f}j"
                     f" | {q_value.real:+.3f} {q_value.imag:+.3f}j |")
    lines += [
        "",
        "| sensitivity per code | value |",
        "|---|---|",
        f"| I output against DAC I (own) | {polar(sens['own_i'])} |",
        f"| Q output against DAC Q (own) | {polar(sens['own_q'])} |",
        f"| Q output against DAC I (cross) | {polar(sens['cross_iq'])} |",
        f"| I output against DAC Q (cross) | {polar(sens['cross_qi'])} |",
        "",
        f"Cross over own: DAC I {ratios['dac_i']:.3f}, DAC Q {ratios['dac_q']:.3f},"
        f" path I {ratios['path_i']:.3f}, path Q {ratios['path_q']:.3f}, worst {ratios['worst']:.3f}."
        f" One pass of alternating searches leaves {alternating_gain(sens):.3f} of the error.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tag", required=True)
    parser.add_argument("--step", type=int, default=8)
    parser.add_argument("--tstop", default="600n")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"))
    parser.add_argument("--core", help="netlist of the core to simulate in place of its schematic")
    parser.add_argument("--record", help="markdown file to append the result to")
    parser.add_argument("--reuse", action="store_true",
                        help="read the logs of an earlier run of the same tag instead of simulating")
    parser.add_argument("--revision", help="revision whose cells the runs used, with --reuse")
    args = parser.parse_args(argv)

    cells = os.path.abspath(args.cells)
    core = os.path.abspath(args.core) if args.core else None
    if core and not os.path.exists(core):
        raise CouplingInputError(f"{args.core} does not exist; make layout writes it")
    revision = args.revision or git_revision()
    phasors = measure(args.tag, args.step, args.tstop, args.jobs, cells, args.reuse, core)
    text = report(args.tag, phasors, args.step, args.tstop, revision, cells, core)
    print(text)
    if args.record:
        with open(args.record, "a") as out:
            out.write(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
