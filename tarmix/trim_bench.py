"""IIP2 of one mismatch seed, trimmed as on the tester.

The code is searched by the RTL around the model at the typical corner, in
the order of the trim procedure, then held while IIP2 is computed at every
corner of the specification with the same seed. At the searched codes the
5 MHz product of each path is also split into the part along its own code's
sensitivity, which a code can null, and the quadrature part, which none can.
"""

import os
import sys
import tomllib

import numpy as np

from tarmix import model, search, spice
from tarmix.tester import Settings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "tarmix.limits.toml")

# searches of path I, then Q, then each again, so that the other path's code is near its end value
PROCEDURE = (1, 2, 1, 2)
TWO_TONE_DBM = -30.0
PRODUCT_OFFSET = 5e6
# codes between the two phasors of a path's sensitivity to its own code
SENSITIVITY_STEP = 8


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


def main():
    corner = spice.Corner.from_environment()
    if corner.name != "tt" or corner.seed is None:
        raise TrimBenchError("the search runs on one mismatch seed at the typical corner")
    folder = os.environ["SIGNOFF_DIR"]

    # search at typical
    typical = model.build(corner, os.path.join(folder, "tt"))
    settings = Settings(offset_i_v=typical.runs.op["offset_i"], offset_q_v=typical.runs.op["offset_q"],
                        seed=corner.seed)
    im2 = model.im2_map(typical, settings.blocker_dbm)
    found = search.run_search(im2, settings, os.path.join(folder, "search"), paths=PROCEDURE, rising=True)
    code_i, code_q = int(found["code_i"]), int(found["code_q"])
    print(f"code_i = {code_i}")
    print(f"code_q = {code_q}")
    print(f"zero_i_code = {im2.zero_i:.3f}")
    print(f"zero_q_code = {im2.zero_q:.3f}")
    # a zero outside the range leaves the rail as the best code, which the search must still reach
    best = [min(max(zero, 0.0), 31.0) for zero in (im2.zero_i, im2.zero_q)]
    print(f"search_error_codes = {max(abs(code_i - best[0]), abs(code_q - best[1])):.3f}")
    inside = [min(zero - 0.0, 31.0 - zero) for zero in (im2.zero_i, im2.zero_q)]
    print(f"zero_margin_codes = {min(inside):.3f}")
    print(f"own_i_uv_per_code = {1e6 * im2.own_i * 10 ** (settings.blocker_dbm / 10):.4f}")
    print(f"own_q_uv_per_code = {1e6 * im2.own_q * 10 ** (settings.blocker_dbm / 10):.4f}")
    print(f"coupling_ratio = {im2.coupling_ratio():.4f}")
    print(f"search_clocks = {int(found['clocks'])}")

    # figures at typical, trimmed and at mid-scale
    held = {"tt": iip2(typical, code_i, code_q)}
    print(f"iip2_dbm = {held['tt']:.3f}")
    print(f"iip2_untrimmed_dbm = {iip2(typical, 16, 16):.3f}")
    print(f"switch_fit_error_pct = {100 * typical.fit_error:.4f}")

    # the 5 MHz product at the codes, what a code can null and what it cannot
    for part, (amplitudes, limits) in quadrature_split(typical, code_i, code_q).items():
        for path, amplitude, limit in zip("iq", amplitudes, limits):
            print(f"im2_{path}_{part}_uv = {1e6 * amplitude:.4f}")
            print(f"iip2_{path}_{part}_limit_dbm = {limit:.3f}")

    # the same code at every other corner
    for other in corners():
        if other["name"] == "tt":
            continue
        moved = corner.moved_to(other["name"], other["process"], other["vdd"], other["temp"],
                                other.get("res", "typ"), other.get("cap", "typ"), other.get("hbt", "typ"))
        receiver = model.build(moved, os.path.join(folder, other["name"]))
        held[other["name"]] = iip2(receiver, code_i, code_q)
        print(f"iip2_{other['name']}_dbm = {held[other['name']]:.3f}")
    print(f"iip2_held_dbm = {min(held.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
