"""IIP2 of one mismatch seed, trimmed as on the tester, and its drift.

Production trims each die at its own process at 27 C and 1.2 V and holds its
code over temperature and supply (the trim procedure). For each process of
the specification's corners the code is searched by the RTL around the model
at that process, res, cap and hbt at 27 C and 1.2 V, in the order of the trim
procedure, and the procedure's pass rule is checked at the stored codes. Each
process's code is then held at the corners of that process, and the worst
IIP2 of these is the drift of a trimmed die.

The typical die's code is also held at every other corner, a process change
that never happens to a die, as the row iip2_held. At the typical codes the
5 MHz product of each path is split into the part along its own code's
sensitivity, which a code can null, and the quadrature part, which none can.

One build of the model serves every search and hold made at the same
conditions.
"""

import concurrent.futures
import os
import sys
import tomllib

import numpy as np

from tarmix import model, search, spice
from tarmix.tester import Settings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "tarmix.limits.toml")

# searches of path I, then Q, three times over, so that the other path's code is near its end value. The
# DACs couple the paths by up to 0.6 of their own effect at a fast die's trim condition on the model (0.33
# slow, under 0.01 typical), and each round leaves about 0.37 of the last round's error there
PROCEDURE = (1, 2, 1, 2, 1, 2)
TWO_TONE_DBM = -30.0
PRODUCT_OFFSET = 5e6
# codes between the two phasors of a path's sensitivity to its own code
SENSITIVITY_STEP = 8
# conditions of the trim on the tester
TRIM_TEMP = 27
TRIM_VDD = 1.2
# moves of the tester's walk toward the zeros after the searches
MOST_MOVES = 4
# builds made side by side within one seed, each one ngspice run at a time
BUILD_WORKERS = 2


class TrimBenchError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as source:
        table = tomllib.load(source)
    found = table.get("corner", [])
    if not any(corner.get("name") == "tt" for corner in found):
        raise TrimBenchError("the limits name no typical corner tt")
    return found


def iip2(receiver, code_i, code_q):
    """Worse path's IIP2 (dBm) for two tones 190 and 195 MHz below the channel."""
    product = model.Figures(receiver, code_i, code_q).im2(TWO_TONE_DBM)
    return min(model.intercept(TWO_TONE_DBM, value, 2) for value in product)


def quadrature_split(receiver, code_i, code_q):
    """Each path's 5 MHz IM2 at the codes split against its own code's sensitivity.

    Returns per path the in-phase and quadrature parts as output amplitudes
    (V, signed) and the IIP2 (dBm) that each part alone would leave.
    """
    moved = []
    for path, code in enumerate((code_i, code_q)):
        step = SENSITIVITY_STEP if code + SENSITIVITY_STEP <= 31 else -SENSITIVITY_STEP
        codes = (code_i + step, code_q) if path == 0 else (code_i, code_q + step)
        moved.append((step, model.Figures(receiver, *codes).im2_phasor(TWO_TONE_DBM)[path]))

    # the trimmed figures last, because each one prepares the shared receiver at its codes
    figures = model.Figures(receiver, code_i, code_q)
    phasor = figures.im2_phasor(TWO_TONE_DBM)
    parts = []
    for path, (step, value) in enumerate(moved):
        sensitivity = (value - phasor[path]) / step
        parts.append([2 * part for part in model.split_phasor(phasor[path], sensitivity)])
    parts = np.array(parts)
    limits = [model.intercept(TWO_TONE_DBM, figures.referred(np.abs(parts[:, column]), PRODUCT_OFFSET), 2)
              for column in range(2)]
    return {"inphase": (parts[:, 0], limits[0]), "quadrature": (parts[:, 1], limits[1])}


def trim_conditions(found):
    """Each process of the corners with its trim condition and the corners that hold its code.

    Corners that share process, res, cap and hbt share one search. The trim
    condition is named after the corner that lies at 27 C and 1.2 V where
    there is one, so its build serves both; otherwise it is trim_<process>.
    Returns a list of (condition, corner names), the condition a dict like a corner.
    """
    groups = {}
    for corner in found:
        if not {"name", "process", "vdd", "temp"} <= set(corner):
            raise TrimBenchError(f"a corner lacks its name, process, vdd or temp: {corner}")
        key = tuple(corner.get(item, "typ") for item in ("res", "cap", "hbt"))
        groups.setdefault((corner["process"],) + key, []).append(corner)
    conditions = []
    for (process, res, cap, hbt), members in groups.items():
        at_trim = [corner for corner in members if corner["temp"] == TRIM_TEMP and corner["vdd"] == TRIM_VDD]
        name = at_trim[0]["name"] if at_trim else f"trim_{process}"
        if any(corner["name"] == name for corner in found if corner not in members):
            raise TrimBenchError(f"the trim condition {name} clashes with a corner of another process")
        condition = {"name": name, "process": process, "vdd": TRIM_VDD, "temp": TRIM_TEMP,
                     "res": res, "cap": cap, "hbt": hbt}
        conditions.append((condition, [corner["name"] for corner in members]))
    return conditions


def steps_toward_zero(receiver, codes, blocker_dbm, rising=True):
    """Each path's residual DC step at the stored codes and at the next code toward its zero.

    The next code is one up where the step says the zero lies above (a step
    below zero when IM2 rises with the code) and one down otherwise. Returns
    per path (step at the code, next code, step at the next code), in volts;
    the next code is None where it would leave 0 to 31.
    """
    stored = model.Figures(receiver, *codes).dc_shift(blocker_dbm)
    result = []
    for path in range(2):
        up = (stored[path] < 0) == rising
        code = codes[path] + (1 if up else -1)
        if not 0 <= code <= 31:
            result.append((float(stored[path]), None, None))
            continue
        moved = list(codes)
        moved[path] = code
        result.append((float(stored[path]), code, float(model.Figures(receiver, *moved).dc_shift(blocker_dbm)[path])))
    return result


def passes(steps, codes):
    """The trim procedure's pass rule: both codes in 1 to 30, each path's zero bracketed by its code and the next."""
    if any(not 1 <= code <= 30 for code in codes):
        return False
    for step, code, next_step in steps:
        if code is None:
            return False
        if step * next_step > 0:
            return False
    return True


def walk(receiver, codes, blocker_dbm, rising=True, most=MOST_MOVES):
    """The tester's walk after the searches, until each path's zero lies between its code and the next.

    Where a path's steps at its code and at the next code toward its zero
    share a sign, that path moves to the next code and both are measured
    again, the path with the larger step first, at most `most` moves. The
    searches leave a path off by more than a code where the DACs couple the
    paths strongly (each search is made with the other path's code where its
    last search left it) or where the linear map's zero lies off the receiver's.
    Returns the codes, their steps (as steps_toward_zero) and the moves made.
    """
    codes, moves = tuple(codes), 0
    while True:
        steps = steps_toward_zero(receiver, codes, blocker_dbm, rising)
        unbracketed = [path for path, (step, code, next_step) in enumerate(steps)
                       if code is not None and step * next_step > 0]
        if passes(steps, codes) or moves >= most or not unbracketed or any(code in (0, 31) for code in codes):
            return codes, steps, moves
        path = max(unbracketed, key=lambda index: abs(steps[index][0]))
        moved = list(codes)
        moved[path] = steps[path][1]
        codes, moves = tuple(moved), moves + 1


def trim(receiver, settings, folder):
    """The trim procedure's searches on the RTL around the model; the codes, the map and the search's figures."""
    im2 = model.im2_map(receiver, settings.blocker_dbm)
    found = search.run_search(im2, settings, folder, paths=PROCEDURE, rising=True)
    codes = (int(found["code_i"]), int(found["code_q"]))
    # a zero outside the range leaves the rail as the best code, which the search must still reach
    best = [min(max(zero, 0.0), 31.0) for zero in (im2.zero_i, im2.zero_q)]
    return {"codes": codes, "map": im2, "clocks": int(found["clocks"]),
            "error": max(abs(code - target) for code, target in zip(codes, best))}


def trim_die(receiver, seed, folder):
    """The trim procedure on one die: the searches, the tester's walk and the pass rule.

    Returns trim()'s result with the searched codes under "searched", and the
    stored codes, their steps, the walk's moves, the pass rule ("passes") and
    whether a code ends at a rail ("rail").
    """
    settings = Settings(offset_i_v=receiver.runs.op["offset_i"], offset_q_v=receiver.runs.op["offset_q"], seed=seed)
    result = trim(receiver, settings, folder)
    codes, steps, moves = walk(receiver, result["codes"], settings.blocker_dbm)
    result.update(searched=result["codes"], codes=codes, steps=steps, moves=moves, passes=passes(steps, codes),
                  rail=any(code in (0, 31) for code in codes), blocker_dbm=settings.blocker_dbm)
    return result


def main():
    corner = spice.Corner.from_environment()
    if corner.name != "tt" or corner.seed is None:
        raise TrimBenchError("the search runs on one mismatch seed at the typical corner")
    folder = os.environ["SIGNOFF_DIR"]
    locked = corners()
    conditions = trim_conditions(locked)
    if not any(condition["name"] == "tt" for condition, _ in conditions):
        raise TrimBenchError("the typical corner does not lie at the trim's 27 C and 1.2 V")

    def moved(other):
        return corner.moved_to(other["name"], other["process"], other["vdd"], other["temp"],
                               other.get("res", "typ"), other.get("cap", "typ"), other.get("hbt", "typ"))

    # every other build side by side with the typical one; a map needs codes 16 and 24
    others = [condition for condition, _ in conditions if condition["name"] != "tt"]
    others += [other for other in locked if other["name"] != "tt"]
    with concurrent.futures.ThreadPoolExecutor(BUILD_WORKERS) as pool:
        pending = {other["name"]: pool.submit(model.build, moved(other), os.path.join(folder, other["name"]),
                                              (16, 24) if other["name"].startswith("trim_") else (16,))
                   for other in others}
        # the typical build keeps all 32 codes, for the datasheet's plot of IIP2 against code
        typical = model.build(corner, os.path.join(folder, "tt"), codes=range(32))
        builds = {"tt": typical}
        builds.update({name: job.result() for name, job in pending.items()})

    # the searches at each process's trim condition, the walk, and the pass rule at the stored codes
    trimmed, rails, misses = {}, 0, 0
    for condition, members in conditions:
        name = condition["name"]
        result = trim_die(builds[name], corner.seed, os.path.join(folder, "search" if name == "tt" else f"search_{name}"))
        trimmed[name] = result
        im2, power = result["map"], 10 ** (result["blocker_dbm"] / 10)
        label = "" if name == "tt" else f"{condition['process']}_"
        print(f"{label}code_i = {result['searched'][0]}")
        print(f"{label}code_q = {result['searched'][1]}")
        print(f"{label}zero_i_code = {im2.zero_i:.3f}")
        print(f"{label}zero_q_code = {im2.zero_q:.3f}")
        print(f"search_error_{condition['process']}_codes = {result['error']:.3f}")
        print(f"{label}own_i_uv_per_code = {1e6 * im2.own_i * power:.4f}")
        print(f"{label}own_q_uv_per_code = {1e6 * im2.own_q * power:.4f}")
        print(f"{label}walk_moves = {result['moves']}")
        print(f"{label}stored_code_i = {result['codes'][0]}")
        print(f"{label}stored_code_q = {result['codes'][1]}")
        for path, (step, _, next_step) in zip("iq", result["steps"]):
            print(f"{label}residual_{path}_uv = {1e6 * step:.4f}")
            if next_step is not None:
                print(f"{label}residual_{path}_next_uv = {1e6 * next_step:.4f}")
        rails += result["rail"]
        misses += not result["passes"] and not result["rail"]
        print(f"{label}pass_rule = {int(result['passes'])}")
        if name == "tt":
            inside = [min(zero - 0.0, 31.0 - zero) for zero in (im2.zero_i, im2.zero_q)]
            print(f"zero_margin_codes = {min(inside):.3f}")
            print(f"coupling_ratio = {im2.coupling_ratio():.4f}")
            print(f"search_clocks = {result['clocks']}")
    print(f"search_error_codes = {max(result['error'] for result in trimmed.values()):.3f}")
    print(f"drift_rail_codes = {rails}")
    print(f"pass_rule_misses = {misses}")

    # IIP2 once per build and pair of codes, which the held and drift figures share where codes agree
    found = {}

    def iip2_at(name, codes):
        if (name, codes) not in found:
            found[name, codes] = iip2(builds[name], *codes)
        return found[name, codes]

    # figures at typical, trimmed and at mid-scale
    code_i, code_q = trimmed["tt"]["codes"]
    held = {"tt": iip2_at("tt", (code_i, code_q))}
    print(f"iip2_dbm = {held['tt']:.3f}")
    print(f"iip2_untrimmed_dbm = {iip2(typical, 16, 16):.3f}")
    print(f"switch_fit_error_pct = {100 * typical.fit_error:.4f}")

    # the 5 MHz product at the codes, what a code can null and what it cannot
    for part, (amplitudes, limits) in quadrature_split(typical, code_i, code_q).items():
        for path, amplitude, limit in zip("iq", amplitudes, limits):
            print(f"im2_{path}_{part}_uv = {1e6 * amplitude:.4f}")
            print(f"iip2_{path}_{part}_limit_dbm = {limit:.3f}")

    # the typical die's code at every other corner
    for other in locked:
        if other["name"] == "tt":
            continue
        held[other["name"]] = iip2_at(other["name"], (code_i, code_q))
        print(f"iip2_{other['name']}_dbm = {held[other['name']]:.3f}")
    print(f"iip2_held_dbm = {min(held.values()):.3f}")

    # each process's own code at the corners of that process
    drift = {}
    for condition, members in conditions:
        for name in members:
            drift[name] = iip2_at(name, trimmed[condition["name"]]["codes"])
            print(f"iip2_drift_{name}_dbm = {drift[name]:.3f}")
    print(f"iip2_drift_dbm = {min(drift.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
