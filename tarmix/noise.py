"""DSB noise figure estimate of the receive chain from frozen-LO runs.

The conversion gain takes the current that the rf side drives into the frozen
mixer. A frozen switch has about twice its running on-resistance, so that gain
reads low, which by itself raises the estimate.
"""

import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0
MIXER_FACTOR = math.sqrt(2.0) / math.pi
TRANSLATION = math.pi ** 2 / 4.0

OPAMP_PREFIX = "onoise_n.xtop.xtia_i."
OPAMP_DEVICES = (".nsg13_lv_nmos", ".nsg13_lv_pmos")

REQUIRED = (
    "nz_f_rf_sim",
    "nz_bb_total",
    "nz_isw_re", "nz_isw_im",
    "nz_zmix_re", "nz_zmix_im",
    "nz_emf",
    "nz_zt_re", "nz_zt_im",
    "nz_ng_re", "nz_ng_im",
    "nz_zrf_re", "nz_zrf_im",
)


class NoiseInputError(ValueError):
    pass


def conversion_gain(isw, emf, zt):
    """Volts at the I output per volt of EMF/2."""
    return abs(isw) / (emf / 2.0) * MIXER_FACTOR * abs(zt)


def short_circuit_current(isw, zmix, zrf):
    """Norton current of the rf side, from the current it drives into the frozen mixer."""
    return isw * (zrf + zmix) / zrf


def running_noise_gain(ng_frozen, zt, zrf):
    # the running tia is loaded by the rf side, translated to baseband by the 25% mixer
    zs_run = TRANSLATION * zrf
    return ng_frozen + zt / zs_run


def combine(f_rf_sim, temp_c, bb_total, bb_opamp, ng_frozen, zt, zrf, isw, emf):
    """Return (noise factor, conversion gain in V/V, running noise gain)."""
    values = (f_rf_sim, temp_c, bb_total, bb_opamp, isw, emf)
    if any(v is None or not math.isfinite(v) for v in values):
        raise NoiseInputError("a noise input is missing or not a number")
    for v in (ng_frozen, zt, zrf):
        if v is None or not (math.isfinite(v.real) and math.isfinite(v.imag)):
            raise NoiseInputError("an impedance or gain is missing or not a number")
    if f_rf_sim < 1.0:
        raise NoiseInputError("rf noise factor below 1")
    if bb_total <= 0.0 or bb_opamp < 0.0 or bb_opamp > bb_total:
        raise NoiseInputError("baseband noise terms are inconsistent")
    if abs(ng_frozen) == 0.0 or abs(zrf) == 0.0 or emf <= 0.0:
        raise NoiseInputError("zero noise gain, rf impedance or emf")

    # source at the corner temperature in the run, at T0 in the definition
    temp_k = temp_c + 273.15
    f_rf = 1.0 + (f_rf_sim - 1.0) * temp_k / T0

    ng_run = running_noise_gain(ng_frozen, zt, zrf)
    scale = abs(ng_run) ** 2 / abs(ng_frozen) ** 2
    bb_run = bb_total - bb_opamp + bb_opamp * scale

    gain = conversion_gain(isw, emf, zt)
    if gain <= 0.0:
        raise NoiseInputError("zero conversion gain")

    # emf/2 noise density is kT0Rs, and both sidebands reach the I output
    source = 2.0 * BOLTZMANN * T0 * SOURCE_OHMS * gain ** 2
    return f_rf + bb_run / source, gain, abs(ng_run)


def printed_values(path, prefix=""):
    """Yield (name, value) for every 'name = number' line whose name starts with prefix."""
    pattern = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if not match or not match.group(1).startswith(prefix):
                continue
            name, text = match.groups()
            try:
                yield name, float(text)
            except ValueError as error:
                raise NoiseInputError(f"{name} is not a number: {text}") from error


def read_log(path):
    found = {}
    for name, value in printed_values(path, "nz_"):
        if name in found and found[name] != value:
            raise NoiseInputError(f"{name} printed twice with different values")
        found[name] = value
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise NoiseInputError("missing from the run: " + " ".join(missing))
    return found


def opamp_noise(path, total):
    """Sum of the I TIA's transistor noise at the output, in V^2/Hz."""
    opamp = 0.0
    devices = 0
    spectrum = None
    for name, value in printed_values(path):
        if name == "onoise_spectrum":
            spectrum = value
        elif name.startswith(OPAMP_PREFIX) and name.endswith(OPAMP_DEVICES):
            opamp += value ** 2
            devices += 1
    if spectrum is None or devices == 0:
        raise NoiseInputError(f"{path} holds no spectrum or no op-amp device")
    if not math.isclose(spectrum ** 2, total, rel_tol=1e-6):
        raise NoiseInputError(f"{path} belongs to another run")
    return opamp


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        print("noise: needs the run folder and SIGNOFF_TEMP", file=sys.stderr)
        return 2
    try:
        v = read_log(os.path.join(folder, "run.log"))
        opamp = opamp_noise(os.path.join(folder, "nz_bb.txt"), v["nz_bb_total"])
        zrf = complex(v["nz_zrf_re"], v["nz_zrf_im"])
        isw = complex(v["nz_isw_re"], v["nz_isw_im"])
        zt = complex(v["nz_zt_re"], v["nz_zt_im"])
        factor, gain, ng_run = combine(
            v["nz_f_rf_sim"], float(temp), v["nz_bb_total"], opamp,
            complex(v["nz_ng_re"], v["nz_ng_im"]), zt, zrf, abs(isw), v["nz_emf"])
        isc = short_circuit_current(isw, complex(v["nz_zmix_re"], v["nz_zmix_im"]), zrf)
        gain_bound = conversion_gain(isc, v["nz_emf"], zt)
    except (OSError, NoiseInputError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {10.0 * math.log10(factor):.4f}")
    print(f"conv_gain_db = {20.0 * math.log10(gain):.4f}")
    print(f"conv_gain_bound_db = {20.0 * math.log10(gain_bound):.4f}")
    print(f"ng_run = {ng_run:.4f}")
    print(f"ng_frozen = {abs(complex(v['nz_ng_re'], v['nz_ng_im'])):.4f}")
    print(f"opamp_share = {opamp / v['nz_bb_total']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
