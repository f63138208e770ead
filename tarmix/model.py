"""Behavioural model of the receiver: gain, baseband pole, IM3 and IM2.

The mixer is a linear periodically time-varying network. Its eight switches
are conductances that follow their gate waveforms, and the LNTA and the two
TIAs are linear multi-ports taken from AC runs of the receiver with the LO
static (Khatri, Interference Mitigation Techniques for SAW-less CDMA
Receivers, chapter 4, for the current-driven passive mixer and its
translated load). The network is solved in the frequency domain on a 5 MHz
grid, one set of LO sidebands per base offset.

Distortion is found by harmonic balance. Every nonlinear device adds the
part of its quasi-static current that its small-signal model leaves out:

    r = f(x0 + x) - f(x0) - f'(x0) x

from DC sweeps at the same corner: the LNTA drain current against its
gate-source and drain voltages (the power series of the transconductor
into the mixer's translated load), each switch's channel current against its
gate, drain and source voltages, the TIA input pairs against both inputs and
the TIA output stages against their gate and output. The residual currents
are injected where the AC runs placed their test sources, and the solution
is iterated to a fixed point. Products are read at the outputs, and
intercepts are extrapolated from levels where their slope is shown.

Only switch i1 is swept in full. Every switch k is i1 with its current
scaled by a current factor b_k and its gate shifted by a threshold t_k,

    g_k(vg) = (1 + b_k) g_1(vg - t_k)
    i_k(vg, vd, vs) = (1 + b_k) i_1(vg - t_k, vd, vs)

with b_k and t_k fitted by least squares to the switch's conductance over
gates from 1.0 to 1.7 V. The two are kept apart because they make IM2 of
different size and sign: a threshold moves the switching instants and a
current factor does not. A fit whose residual exceeds 1% of the curve's
largest conductance anywhere is refused, since the two numbers would then
not describe the switch.

Each switch also carries its channel's charge. With r the switch's RF
terminal and b its baseband terminal, v_r and v_b their voltages from the
common mode v0, the charge at r is, to second order,

    Q_r(vg, v_r, v_b) = Q_0(vg) + F_1(vg) v_r + F_2(vg) v_b
                        + F_11(vg) v_r^2 / 2 + F_12(vg) v_r v_b + F_22(vg) v_b^2 / 2
    Q_b(vg, v_r, v_b) = Q_r(vg, v_b, v_r)

(the channel is symmetric, so the two terminals swap roles), with F_1 =
c_rr and F_2 = -c_rb the kit model's intrinsic capacitances of switch i1
at v_r = v_b = 0, and F_11, F_12, F_22 their slopes with v_r (F_22 from
-c_br), all from one sweep of i1's gate and RF terminal on the receiver.
Switch k is i1 with its charge scaled by a charge factor c_k and its gate
shifted by a charge threshold u_k,

    Q_k(vg, ...) = (1 + c_k) Q_1(vg - u_k, ...)

with c_k and u_k fitted as b_k and t_k are, to the switch's intrinsic gate
capacitance over 1.0 to 1.7 V. The charge's threshold is not the
conductance's: a length draw moves the conductance's fitted threshold by its
mobility and series resistance as well, and with t_k in place of u_k the
capacitance departed up to 1.6% from its fit at -30 C and 1.32 V. A length
draw moves c_k against b_k: a shorter switch has less charge and more
conductance. The
AC runs already hold each switch's capacitances at the static gate vg_s
(the DAC's output with the LO static), so the harmonic balance adds at
each terminal the current

    i_r = d/dt [Q_r(vg(t), v_r, v_b) - Q_0(vg(t)) - F_1(vg_s) v_r - F_2(vg_s) v_b]

and the same at b: the charge's change with the LO and its second-order
part. Q_0, the charge that the gate's own swing moves with no signal, is
left out, as the model solves only the signal about the static op.

The gate of each switch is not a stiff source either: the AC runs read each
gate node's voltage, which the signal reaches through the static network
(the switches' capacitances, Cc and the LO driver), and each switch's
channel current is taken at its LO waveform plus that voltage.
"""

import os
import re

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

from tarmix import frozen, spice
from tarmix.im2 import LinearIm2

F_LO = 2.14e9
F_GRID = 5e6
LO_BINS = 428
SIDEBANDS = 10
TOP_BIN = LO_BINS * SIDEBANDS + LO_BINS // 2
N_TIME = 16384
SOURCE_OHMS = 50.0

PORTS = ("rf_p", "rf_n", "bb_i_p", "bb_i_n", "bb_q_p", "bb_q_n")
INJECTIONS = ("lna", "i_d1_p", "i_d1_n", "i_o2_p", "i_o2_n", "q_d1_p", "q_d1_n", "q_o2_p", "q_o2_n")
OBSERVED = ("lna_vgs", "lna_vdr", "out_i", "out_q",
            "v(xtop.xtia_i.d1_p)", "v(xtop.xtia_i.d1_n)", "v(xtop.xtia_i.o2_p)", "v(xtop.xtia_i.o2_n)",
            "v(xtop.xtia_q.d1_p)", "v(xtop.xtia_q.d1_n)", "v(xtop.xtia_q.o2_p)", "v(xtop.xtia_q.o2_n)",
            "v(xtop.xcore.gate_i1)", "v(xtop.xcore.gate_i2)", "v(xtop.xcore.gate_i3)", "v(xtop.xcore.gate_i4)",
            "v(xtop.xcore.gate_q1)", "v(xtop.xcore.gate_q2)", "v(xtop.xcore.gate_q3)", "v(xtop.xcore.gate_q4)")
# switch: rf port, baseband port, dac half (p feeds s1 and s4)
SWITCHES = {
    "i1": ("rf_p", "bb_i_p", "ip"), "i2": ("rf_n", "bb_i_n", "in"),
    "i3": ("rf_p", "bb_i_n", "in"), "i4": ("rf_n", "bb_i_p", "ip"),
    "q1": ("rf_p", "bb_q_p", "qp"), "q2": ("rf_n", "bb_q_n", "qn"),
    "q3": ("rf_p", "bb_q_n", "qn"), "q4": ("rf_n", "bb_q_p", "qp"),
}
GROUPS = ("lnta", "switches", "tia_pairs", "tia_outputs")
TIA_NODES = ("in_p", "in_n", "d1_p", "d1_n", "o2_p", "o2_n")
# gate window, least points and largest residual of the switch mismatch fit
FIT_GATES = (1.0, 1.7)
FIT_POINTS = 8
FIT_LIMIT = 0.01
# how far a shifted gate may lie beyond the reference curve, where the curve's spline extrapolates. The points of a
# fit are chosen once: chosen at each step, a threshold within microvolts of zero swapped an end point in and out
# of the fit at each step, and the fit never settled
FIT_EDGE = 1e-3
# how far a chosen point may lie beyond the reference curve once the fit has settled, a quarter of the sweep's step
FIT_REACH = 5e-3
# the charge sweep of switch i1: its gate (V) and its RF terminal about the common mode (V), and the gates of
# every switch's intrinsic gate capacitance, the charge factor's fit window
CHARGE_GATES = (0.1, 1.7, 0.05)
CHARGE_SPAN = (0.15, 0.05)
CHARGE_FIT_GATES = (1.0, 1.7, 0.05)
# the channel's two terminals must agree on their own capacitance where the two lie at the same voltage
CHARGE_SYMMETRY = 0.02


class ModelError(RuntimeError):
    pass


def dbm(emf):
    """Available power of a 50-ohm source of this EMF amplitude, in dBm."""
    return 10.0 * np.log10(emf ** 2 / (8.0 * SOURCE_OHMS) / 1e-3)


def emf_of(power_dbm):
    return np.sqrt(8.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (power_dbm / 10.0))


def grid_bin(frequency):
    value = frequency / F_GRID
    if abs(value - round(value)) > 1e-6:
        raise ModelError(f"{frequency:g} Hz is not on the 5 MHz grid")
    return int(round(value))


# block runs

class BlockRuns:
    """Everything the model takes from simulation at one corner and seed.

    The DAC's gate bias is read only at the codes asked for, each from its own
    op, and codes asked for later are run then, so a build that holds one
    code does not pay for all 32.
    """

    OP_NAMES = ["vcm", "v_rf_p", "v_rf_n", "v_lna_gate", "v_lna_drain", "offset_i", "offset_q"] + [f"v_{tia}_{node}" for tia in "iq" for node in TIA_NODES]
    HALVES = ("ip", "in", "qp", "qn")
    # the decks after the op and the DAC, in the order they run, and those of them that are DC sweeps of the
    # devices whose distortion the model adds
    DECKS = ("switch", "lnta", "tia", "ac", "gate")
    DEVICES = ("lnta", "tia")

    def __init__(self, corner, folder):
        self.corner, self.folder = corner, folder
        self.dac = {half: {} for half in self.HALVES}
        self.decks = ()
        os.makedirs(folder, exist_ok=True)

    def run(self, codes=(16,), distortion=True):
        """Op, the DAC at the codes, then the DC, AC and transient block runs, in this order.

        Without distortion the DC sweeps of the LNTA and TIA are left out,
        and the model then solves only its linear network.
        """
        params = {"code_i": 16, "code_q": 16}
        self.read_op(spice.run("benches/model/op.sp", self.folder, self.corner, params, name="op"))
        self.add_codes(codes)
        params.update({name: self.op[name] for name in self.OP_NAMES if name.startswith("v_")})
        params.update({"v_chan": self.op["vcm"], "ac_points": TOP_BIN + 1, "ac_top": TOP_BIN * F_GRID, "flo": F_LO})
        decks = tuple(deck for deck in self.DECKS if distortion or deck not in self.DEVICES)
        self.write_charge_sweeps(params["v_chan"])
        for deck in decks:
            spice.run(f"benches/model/{deck}.sp", self.folder, self.corner, params, name=deck)
        self.decks = decks
        return self

    @classmethod
    def kept(cls, folder):
        """The block runs that an earlier build left in folder, read without simulating."""
        runs = cls(spice.Corner("kept", "", ""), folder)
        try:
            runs.read_op(open(runs.path("op.log")).read())
            for name in runs.dac_logs():
                text = open(runs.path(name)).read()
                runs.read_dac(text, sorted(set(int(code) for code in re.findall(r"^vg_ip_(\d+)\s*=", text, re.M))))
        except OSError as error:
            raise ModelError(f"no block runs in {folder}: {error}") from None
        runs.decks = tuple(deck for deck in cls.DECKS if os.path.exists(runs.path(f"{deck}.log")))
        return runs

    def write_charge_sweeps(self, v_chan):
        """The switch deck's second control block, beside it: the switches' intrinsic capacitances."""
        with open(self.corner.netlist) as source:
            terminals = switch_terminals(source.read())
        with open(self.path("switch_charge.spice"), "w") as out:
            out.write(charge_control(terminals, v_chan))

    def dac_logs(self):
        """Names of the DAC runs' logs in the folder, in the order they were made (dac_0.log, dac_1.log, ...)."""
        names = [entry for entry in os.listdir(self.folder) if entry.startswith("dac_") and entry.endswith(".log")]
        return sorted(names, key=lambda entry: int(entry[4:-4]))

    def add_codes(self, codes):
        """The DAC's gate bias at every code asked for that has not been run yet."""
        missing = sorted(set(int(code) for code in codes) - set(self.dac["ip"]))
        if not missing:
            return self
        if any(code not in range(32) for code in missing):
            raise ModelError(f"a trim code of {missing} lies outside 0 to 31")
        if not self.corner.header:
            raise ModelError(f"the kept block runs in {self.folder} hold no DAC run at codes {missing}")
        mask = sum(1 << code for code in missing)
        name = f"dac_{len(self.dac_logs())}"
        self.read_dac(spice.run("benches/model/dac.sp", self.folder, self.corner, {"code_i": 16, "code_q": 16, "code_mask": mask}, name=name), missing)
        return self

    def read_op(self, text):
        """Operating point, from the op run's log."""
        self.op = spice.values(text, self.OP_NAMES)
        return self

    def read_dac(self, text, codes):
        """Both DACs' outputs at the codes, from a DAC run's log."""
        found = spice.values(text, [f"vg_{half}_{code}" for half in self.HALVES for code in codes])
        for half in self.HALVES:
            for code in codes:
                self.dac[half][code] = found[f"vg_{half}_{code}"]
        return self

    def path(self, name):
        return os.path.join(self.folder, name)


# the switches' charge sweeps

def switch_terminals(netlist_text):
    """Each switch's device in the receiver: its probe prefix and the device terminal (d or s) on the RF side.

    The extracted core names a switch by its gate net, gate_i1 to gate_q4;
    the schematic core holds s1 to s4 in mixers xmix_i and xmix_q.
    """
    try:
        devices, _ = frozen.walk(frozen.receiver(netlist_text))
    except frozen.FrozenError as error:
        raise ModelError(f"the switches cannot be found in the netlist: {error}") from None
    found = {}
    for device in devices:
        if device.kind != "mos" or not device.is_switch():
            continue
        gate = re.fullmatch(r"gate_([iq][1-4])", device.nodes[1])
        mixer = re.search(r"\.xmix_([iq])\.xs([1-4])$", device.path)
        if gate:
            name = gate[1]
        elif mixer:
            name = mixer[1] + mixer[2]
        else:
            raise ModelError(f"{device.path} is a switch that names no gate_i1 to gate_q4 and lies in no mixer")
        drain, source = device.nodes[0], device.nodes[2]
        if drain.startswith("rf_") == source.startswith("rf_"):
            raise ModelError(f"switch {name} ({device.path}) has not exactly one terminal on an RF net")
        if name in found:
            raise ModelError(f"switch {name} is found twice in the netlist")
        found[name] = (f"@n.{device.path}.n{device.cell}", "d" if drain.startswith("rf_") else "s")
    missing = sorted(set(SWITCHES) - set(found))
    if missing:
        raise ModelError(f"the netlist holds no switch {missing[0]}")
    return found


def charge_control(terminals, v_chan):
    """The control block that sweeps switch i1's capacitances against its gate and RF terminal, and every
    switch's intrinsic gate capacitance against its gate; the switch deck's sources are named vf_*."""
    other = {"d": "s", "s": "d"}
    low, high, step = CHARGE_GATES
    span, span_step = CHARGE_SPAN
    fit_low, fit_high, fit_step = CHARGE_FIT_GATES
    lines = ["* written by tarmix/model.py: the switches' intrinsic capacitances, from the kit model's operating-point"
             " outputs", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"alter vf_{port} = {v_chan!r}" for port in PORTS] + [f"alter vf_{name} = 0" for name in SWITCHES]
    probe, rf = terminals["i1"]
    bb = other[rf]
    rf_port = SWITCHES["i1"][0]

    def cap(a, b):
        return f"{probe}[c{a}{b}]"

    lines += [f"save v(xtop.{rf_port}) {cap(rf, rf)} {cap(rf, bb)} {cap(bb, rf)} {cap(bb, bb)}",
              f"dc vf_i1 {low:g} {high:g} {step:g} vf_{rf_port} {v_chan - span!r} {v_chan + span!r} {span_step:g}",
              f"let c_rr = {cap(rf, rf)}", f"let c_rb = {cap(rf, bb)}", f"let c_br = {cap(bb, rf)}",
              f"let c_bb = {cap(bb, bb)}", f"let v_rf = v(xtop.{rf_port})",
              "wrdata charge_table.txt c_rr c_rb c_br c_bb v_rf"]
    for name in SWITCHES:
        probe, _ = terminals[name]
        lines += [f"save {probe}[cgg]", f"dc vf_{name} {fit_low:g} {fit_high:g} {fit_step:g}",
                  f"let cgg = {probe}[cgg]", f"wrdata charge_{name}.txt cgg", f"alter vf_{name} = 0"]
    return "\n".join(lines + [".endc", ""])


class SwitchCharge:
    """Second-order charge of switch i1's RF terminal about the common mode, as coefficients against its gate.

    From the sweep of its gate and RF terminal with the baseband terminal at
    the common mode: F_1 = c_rr and F_2 = -c_rb at the common mode, and
    F_11 = d c_rr / d v_r, F_12 = -d c_rb / d v_r and F_22 = -d c_br / d v_r
    there (the last through the channel's symmetry). Q_0 is left out: it
    carries no signal.
    """

    NAMES = ("f1", "f2", "f11", "f12", "f22")

    def __init__(self, gates, v_rf, c_rr, c_rb, c_br, c_bb, v0):
        columns = [np.asarray(column, float) for column in (gates, v_rf, c_rr, c_rb, c_br, c_bb)]
        if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1:
            raise ModelError("the charge sweep's columns differ in length")
        if not all(np.all(np.isfinite(column)) for column in columns):
            raise ModelError("the charge sweep holds a value that is not finite")
        gates, v_rf = columns[0], columns[1]
        xs, ys = np.unique(gates), np.unique(v_rf)
        if len(xs) < 4 or len(ys) < 4 or len(xs) * len(ys) != len(gates):
            raise ModelError("the charge sweep does not fill its grid of gates and RF voltages")
        if not ys[0] < v0 < ys[-1]:
            raise ModelError("the charge sweep does not reach across the common mode")
        order = np.lexsort((v_rf, gates))

        def surface(column):
            return RectBivariateSpline(xs, ys, column[order].reshape(len(xs), len(ys)), kx=3, ky=3)

        rr, rb, br, bb = (surface(column) for column in columns[2:])
        scale = np.max(np.abs(rr.ev(xs, v0)))
        if scale <= 0:
            raise ModelError("switch i1's capacitance is zero at every gate")
        # the two terminals' own capacitances at the common mode, one the other's mirror
        if np.max(np.abs(rr.ev(xs, v0) - bb.ev(xs, v0))) > CHARGE_SYMMETRY * scale:
            raise ModelError("switch i1's two terminals differ in their own capacitance at the common mode, so its"
                             " channel is not the symmetric one that the charge model takes")
        self.gates = (xs[0], xs[-1])
        self.splines = {
            "f1": CubicSpline(xs, rr.ev(xs, v0)),
            "f2": CubicSpline(xs, -rb.ev(xs, v0)),
            "f11": CubicSpline(xs, rr.ev(xs, v0, dy=1)),
            "f12": CubicSpline(xs, -rb.ev(xs, v0, dy=1)),
            "f22": CubicSpline(xs, -br.ev(xs, v0, dy=1)),
        }

    def coefficients(self, gate):
        gate = np.asarray(gate, float)
        if gate.min() < self.gates[0] - FIT_EDGE or gate.max() > self.gates[1] + FIT_EDGE:
            raise ModelError("a gate left the range of the charge sweep")
        return {name: self.splines[name](gate) for name in self.NAMES}


def charge_residual(coefficients, static, v_r, v_b):
    """Each terminal's charge less the part that the linear network holds, (at r, at b), in coulombs.

    coefficients are the F terms at the switch's gate over time, already
    scaled by its charge factor; static holds F_1 and F_2 at the static gate.
    """
    c = coefficients
    d1, d2 = c["f1"] - static["f1"], c["f2"] - static["f2"]
    cross = c["f12"] * v_r * v_b
    at_r = d1 * v_r + d2 * v_b + 0.5 * c["f11"] * v_r ** 2 + cross + 0.5 * c["f22"] * v_b ** 2
    at_b = d1 * v_b + d2 * v_r + 0.5 * c["f11"] * v_b ** 2 + cross + 0.5 * c["f22"] * v_r ** 2
    return at_r, at_b


# nonlinear devices

class Residual2d:
    """Current against two voltages on a grid, less its value and slope at the operating point."""

    def __init__(self, x, y, current, x0, y0):
        xs, ys = np.unique(x), np.unique(y)
        if len(xs) * len(ys) != len(current):
            raise ModelError("a DC sweep does not fill its grid")
        order = np.lexsort((y, x))
        grid = current[order].reshape(len(xs), len(ys))
        self.spline = RectBivariateSpline(xs, ys, grid, kx=3, ky=3)
        self.x0, self.y0 = x0, y0
        self.f0 = self.spline.ev(x0, y0)
        self.fx = self.spline.ev(x0, y0, dx=1)
        self.fy = self.spline.ev(x0, y0, dy=1)
        self.bounds = (xs[0], xs[-1], ys[0], ys[-1])

    def __call__(self, dx, dy):
        x, y = self.x0 + dx, self.y0 + dy
        low_x, high_x, low_y, high_y = self.bounds
        if x.min() < low_x or x.max() > high_x or y.min() < low_y or y.max() > high_y:
            raise ModelError("a signal left the range of its DC sweep")
        return self.spline.ev(x, y) - self.f0 - self.fx * dx - self.fy * dy


class ResidualPoly:
    """Current against two scattered voltages, a polynomial fit, less value and slope."""

    def __init__(self, x, y, current, x0, y0, order=7):
        self.x0, self.y0 = x0, y0
        self.sx, self.sy = np.ptp(x) / 2, np.ptp(y) / 2
        self.terms = [(a, b) for a in range(order + 1) for b in range(order + 1 - a)]
        u, v = (x - x0) / self.sx, (y - y0) / self.sy
        basis = np.stack([u ** a * v ** b for a, b in self.terms], axis=1)
        self.coef, *_ = np.linalg.lstsq(basis, current, rcond=None)
        fit = basis @ self.coef
        self.fit_error = np.max(np.abs(fit - current)) / np.max(np.abs(current))
        self.range = (x.min(), x.max(), y.min(), y.max())

    def __call__(self, dx, dy):
        x, y = self.x0 + dx, self.y0 + dy
        if x.min() < self.range[0] or x.max() > self.range[1] or y.min() < self.range[2] or y.max() > self.range[3]:
            raise ModelError("the LNTA's signal left the range of its DC sweep")
        u, v = dx / self.sx, dy / self.sy
        total = np.zeros_like(u)
        for (a, b), c in zip(self.terms, self.coef):
            if a + b >= 2:
                total = total + c * u ** a * v ** b
        return total


class Switch:
    """Channel current of one switch: i = (1 + b) (f(vg - t, vd) - f(vg - t, vs)), f swept at a fixed source."""

    def __init__(self, table, v_ref, b=0.0, t=0.0):
        self.table, self.v_ref = table, v_ref
        self.b, self.t = b, t

    def conductance(self, gate):
        return (1.0 + self.b) * self.table.ev(gate - self.t, self.v_ref, dy=1)

    def current(self, gate, v_drain, v_source):
        gate = gate - self.t
        return (1.0 + self.b) * (self.table.ev(gate, v_drain) - self.table.ev(gate, v_source))


def _fit_window(gates, conductance, what):
    gates, conductance = np.asarray(gates, float), np.asarray(conductance, float)
    if gates.shape != conductance.shape or gates.ndim != 1:
        raise ModelError(f"the conductance curve of {what} is not one column of gates and one of values")
    if not (np.all(np.isfinite(gates)) and np.all(np.isfinite(conductance))):
        raise ModelError(f"the conductance curve of {what} holds a value that is not finite")
    low, high = FIT_GATES
    inside = (gates >= low - 1e-6) & (gates <= high + 1e-6)
    gates, conductance = gates[inside], conductance[inside]
    reach = 0.05 * (high - low)
    if len(gates) < FIT_POINTS or gates.min() > low + reach or gates.max() < high - reach:
        raise ModelError(f"the conductance curve of {what} does not cover {low} to {high} V"
                         f" with {FIT_POINTS} points or more")
    if np.any(np.diff(gates) <= 0):
        raise ModelError(f"the gates of {what}'s conductance curve do not rise")
    return gates, conductance


def fit_mismatch(reference, curve, iterations=30):
    """Current factor b and threshold t of a switch against the reference switch, and the fit's residual.

    reference and curve are (gates, conductance) pairs; the fit makes
    curve(vg) = (1 + b) reference(vg - t) over the fit window by Gauss-Newton,
    started from the linearised form (1 + b) (g_1 - t g_1'). The residual is
    the largest misfit over the curve's largest conductance.
    """
    gates_ref, values_ref = _fit_window(*reference, "the reference switch")
    gates, values = _fit_window(*curve, "a switch")
    spline = CubicSpline(gates_ref, values_ref, extrapolate=True)
    slope = spline.derivative()
    scale = np.max(np.abs(values))
    if scale == 0:
        raise ModelError("a switch's conductance curve is zero throughout")

    def solve(columns, target):
        solution, _, rank, _ = np.linalg.lstsq(columns / scale, target / scale, rcond=None)
        if rank < 2:
            raise ModelError("the reference conductance does not move with its gate, so a threshold"
                             " cannot be told from a current factor")
        return solution

    # shifted gates more than FIT_EDGE outside the reference curve are left out
    def within(shifted):
        return (shifted >= gates_ref[0] - FIT_EDGE) & (shifted <= gates_ref[-1] + FIT_EDGE)

    inside = within(gates)
    a, c = solve(np.stack([spline(gates[inside]), -slope(gates[inside])], axis=1), values[inside])
    if a <= 0:
        raise ModelError("a switch's conductance does not follow the reference switch's")
    b, t = a - 1.0, c / a
    # the points are chosen once, at the linearised threshold, so that none goes in and out while the fit settles
    inside = within(gates - t)
    if inside.sum() < FIT_POINTS:
        raise ModelError(f"a switch's threshold of {t * 1e3:.1f} mV leaves too few points in the fit window")
    for _ in range(iterations):
        shifted = gates - t
        level, rise = spline(shifted[inside]), slope(shifted[inside])
        misfit = (1.0 + b) * level - values[inside]
        step_b, step_t = solve(np.stack([level, -(1.0 + b) * rise], axis=1), -misfit)
        b, t = b + step_b, t + step_t
        if abs(step_b) < 1e-10 and abs(step_t) < 1e-10:
            break
    else:
        raise ModelError("the switch mismatch fit did not settle")
    shifted = gates - t
    reach = shifted[inside]
    if reach.min() < gates_ref[0] - FIT_REACH or reach.max() > gates_ref[-1] + FIT_REACH:
        raise ModelError(f"a switch's threshold settled at {t * 1e3:.1f} mV, too far from where its fit began")
    residual = np.max(np.abs((1.0 + b) * spline(shifted[inside]) - values[inside])) / scale
    if residual > FIT_LIMIT:
        raise ModelError(f"a switch's conductance departs {100 * residual:.2f}% from its fit, more than"
                         f" {100 * FIT_LIMIT:g}%")
    return float(b), float(t), float(residual)


# the network

class Receiver:
    """The model at one corner and seed, from its block runs."""

    def __init__(self, runs):
        self.runs = runs
        self.vcm = runs.op["vcm"]
        self._ac()
        self._switches()
        self.devices = set(runs.DEVICES) <= set(runs.decks)
        if self.devices:
            self._devices()
        self._gates()

    def _ac(self):
        sources = ["vsrc"] + [f"vp_{port}" for port in PORTS] + [f"iinj_{name}" for name in INJECTIONS]
        data = {}
        for source in sources:
            grid = spice.complex_table(self.runs.path(f"ac_{source}.txt"))
            frequency = grid["frequency"]
            if len(frequency) < TOP_BIN + 1 or frequency[0] != 0 or abs(frequency[1] - F_GRID) > 1:
                raise ModelError(f"the AC grid of {source} is not dc to {TOP_BIN * F_GRID:g} Hz in 5 MHz steps")
            data[source] = {name: grid[name][:TOP_BIN + 1] for name in grid if name != "frequency"}
        bins = TOP_BIN + 1
        currents = [f"i_{port}" for port in PORTS]
        self.y = np.zeros((bins, 6, 6), complex)
        self.n_emf = np.zeros((bins, 6), complex)
        self.n_inj = np.zeros((bins, 6, len(INJECTIONS)), complex)
        self.a = np.zeros((bins, len(OBSERVED), 6), complex)
        self.b = np.zeros((bins, len(OBSERVED)), complex)
        self.c = np.zeros((bins, len(OBSERVED), len(INJECTIONS)), complex)
        for col, port in enumerate(PORTS):
            for row, name in enumerate(currents):
                self.y[:, row, col] = data[f"vp_{port}"][name]
            for row, name in enumerate(OBSERVED):
                self.a[:, row, col] = data[f"vp_{port}"][name]
        for row, name in enumerate(currents):
            self.n_emf[:, row] = data["vsrc"][name]
            for col, injection in enumerate(INJECTIONS):
                self.n_inj[:, row, col] = data[f"iinj_{injection}"][name]
        for row, name in enumerate(OBSERVED):
            self.b[:, row] = data["vsrc"][name]
            for col, injection in enumerate(INJECTIONS):
                self.c[:, row, col] = data[f"iinj_{injection}"][name]

    def _switches(self):
        data = spice.table(self.runs.path("switch_table.txt"), ["v-sweep", "v_drain", "i_sw"])
        gates, drains = np.unique(data["v-sweep"]), np.unique(data["v_drain"])
        if len(gates) * len(drains) != len(data["i_sw"]):
            raise ModelError("the switch sweep does not fill its grid")
        order = np.lexsort((data["v_drain"], data["v-sweep"]))
        grid = data["i_sw"][order].reshape(len(gates), len(drains))
        table = RectBivariateSpline(gates, drains, grid, kx=3, ky=3)
        self.switch = Switch(table, self.vcm)

        # each switch's current factor and threshold against s1 of mixer i
        curves = {}
        for name, (rf, _, _) in SWITCHES.items():
            curve = spice.table(self.runs.path(f"switch_{name}.txt"), ["v-sweep", f"i_{rf}"])
            curves[name] = (curve["v-sweep"], curve[f"i_{rf}"] / 0.005)
        self.mismatch, self.fit_error, self.switches = {}, 0.0, {}
        for name in SWITCHES:
            b, t, residual = fit_mismatch(curves["i1"], curves[name])
            self.mismatch[name] = (b, t)
            self.fit_error = max(self.fit_error, residual)
            self.switches[name] = Switch(table, self.vcm, b, t)

        # the channel's charge: switch i1 in full, every switch by its charge factor and charge threshold
        names = ["v-sweep", "v_rf", "c_rr", "c_rb", "c_br", "c_bb"]
        sweep = spice.table(self.runs.path("charge_table.txt"), names)
        self.charge = SwitchCharge(*(sweep[name] for name in names), self.vcm)
        gate_caps = {}
        for name in SWITCHES:
            curve = spice.table(self.runs.path(f"charge_{name}.txt"), ["v-sweep", "cgg"])
            gate_caps[name] = (curve["v-sweep"], curve["cgg"])
        # each switch's charge factor and charge threshold, the same fit as the conductance's
        self.charge_mismatch, self.charge_fit_error = {}, 0.0
        for name in SWITCHES:
            factor, threshold, residual = fit_mismatch(gate_caps["i1"], gate_caps[name])
            self.charge_mismatch[name] = (factor, threshold)
            self.charge_fit_error = max(self.charge_fit_error, residual)

        # the split into terminal currents, checked with the source 0.1 V up
        check = spice.table(self.runs.path("switch_check.txt"), ["v-sweep", "v_drain", "v_source", "i_sw"])
        on = check["v-sweep"] > 0.9
        predicted = self.switch.current(check["v-sweep"][on], check["v_drain"][on], check["v_source"][on])
        self.split_error = np.max(np.abs(predicted - check["i_sw"][on])) / np.max(np.abs(check["i_sw"][on]))

    def _devices(self):
        op = self.runs.op
        lnta = spice.table(self.runs.path("lnta_table.txt"), ["v-sweep", "v_gs", "v_drain", "i_drain"])
        nearest = np.argmin(np.abs(lnta["v-sweep"] - op["v_lna_gate"]) + np.abs(lnta["v_drain"] - op["v_lna_drain"]))
        self.lnta = ResidualPoly(lnta["v_gs"], lnta["v_drain"], lnta["i_drain"],
                                 lnta["v_gs"][nearest], lnta["v_drain"][nearest])
        self.pairs, self.outputs = {}, {}
        for tia in "iq":
            pair = spice.table(self.runs.path(f"tia_{tia}_pair.txt"), ["v_in_p", "v_in_n", "i_d1_p", "i_d1_n"])
            for side in "pn":
                self.pairs[f"{tia}_{side}"] = Residual2d(pair["v_in_p"], pair["v_in_n"], pair[f"i_d1_{side}"],
                                                         op[f"v_{tia}_in_p"], op[f"v_{tia}_in_n"])
                out = spice.table(self.runs.path(f"tia_{tia}_out_{side}.txt"), ["v_o2", "v_d1", "i_o2"])
                self.outputs[f"{tia}_{side}"] = Residual2d(out["v_o2"], out["v_d1"], out["i_o2"],
                                                           op[f"v_{tia}_o2_{side}"], op[f"v_{tia}_d1_{side}"])

    def _gates(self):
        data = spice.table(self.runs.path("gate.txt"), ["time"] + [f"v(xtop.xcore.gate_{name})" for name in SWITCHES])
        period = 1.0 / F_LO
        end = data["time"][-1]
        if end - data["time"][0] < 2 * period:
            raise ModelError("the gate run holds less than two LO periods")
        self.period_phase = np.linspace(0.0, period, 512, endpoint=False)
        start = end - period
        times = start + np.mod(self.period_phase - start, period)
        self.shapes = {}
        for name in SWITCHES:
            trace = data[f"v(xtop.xcore.gate_{name})"]
            wave = np.interp(times, data["time"], trace)
            earlier = np.interp(times - period, data["time"], trace)
            # the mean still settles with rb and cc, so its drift over the period is taken out
            drift = (wave.mean() - earlier.mean()) / period
            self.shapes[name] = wave - wave.mean() - drift * (times - times.mean())

    def dac_gate(self, half, code):
        """The DAC half's gate bias at a code, which must have been run."""
        if code not in self.runs.dac[half]:
            raise ModelError(f"the DAC was not run at code {code}")
        return self.runs.dac[half][code]

    def vg_shape(self, name, code_i, code_q, phase=None):
        half = SWITCHES[name][2]
        shape = self.shapes[name]
        if phase is not None:
            shape = np.interp(np.mod(phase, 1.0 / F_LO), self.period_phase, shape, period=1.0 / F_LO)
        return shape + self.dac_gate(half, code_i if half[0] == "i" else code_q)

    # linear algebra over bins

    def _lti(self, m):
        """Block data at signed grid bins m; negative frequencies are conjugates."""
        index = np.abs(m)
        if index.max() > TOP_BIN:
            raise ModelError("a bin lies above the AC grid")
        flip = (m < 0)[:, None]

        def pick(array):
            chosen = array[index]
            shape = (len(m),) + (1,) * (chosen.ndim - 1)
            return np.where(flip.reshape(shape), np.conj(chosen), chosen)
        return pick(self.y), pick(self.n_emf), pick(self.n_inj), pick(self.a), pick(self.b), pick(self.c)

    def prepare(self, code_i, code_q):
        """Factor the LPTV network for a pair of trim codes."""
        if self.runs.corner.header:
            self.runs.add_codes((code_i, code_q, 16))
        sidebands = np.arange(-SIDEBANDS, SIDEBANDS + 1)
        bases = np.arange(-(LO_BINS // 2), LO_BINS // 2)
        self.bins = bases[:, None] + LO_BINS * sidebands[None, :]
        flat = self.bins.ravel()
        y, self.n_emf_b, self.n_inj_b, self.a_b, self.b_b, self.c_b = self._lti(flat)
        nb, nk = self.bins.shape
        size = 6 * nk
        matrix = np.zeros((nb, size, size), complex)
        y = y.reshape(nb, nk, 6, 6)
        for k in range(nk):
            for row in range(6):
                matrix[:, row * nk + k, k::nk] = y[:, k, row, :]

        # switches: conductance harmonics over one lo period
        harmonics = {}
        for name in SWITCHES:
            g = self.switches[name].conductance(self.vg_shape(name, code_i, code_q))
            spectrum = np.fft.fft(g) / len(g)
            coef = {q: spectrum[q % len(g)] for q in range(-2 * SIDEBANDS, 2 * SIDEBANDS + 1)}
            harmonics[name] = coef
        for name, (rf, bb, _) in SWITCHES.items():
            d, s = PORTS.index(rf), PORTS.index(bb)
            toeplitz = np.array([[harmonics[name][k - l] for l in range(nk)] for k in range(nk)])
            for row, col, sign in ((d, d, 1), (d, s, -1), (s, d, -1), (s, s, 1)):
                matrix[:, row * nk:(row + 1) * nk, col * nk:(col + 1) * nk] += sign * toeplitz[None]
        self.inverse = np.linalg.inv(matrix)

        # time grid of one 200 ns period
        self.time = np.arange(N_TIME) / (N_TIME * F_GRID)
        self.gate_time = {name: self.vg_shape(name, code_i, code_q, self.time) for name in SWITCHES}
        self.charge_time, self.charge_static = {}, {}
        for name, (_, _, half) in SWITCHES.items():
            factor, threshold = self.charge_mismatch[name]
            factor += 1.0
            over_time = self.charge.coefficients(self.gate_time[name] - threshold)
            self.charge_time[name] = {key: factor * value for key, value in over_time.items()}
            # the AC runs' static gate: the DAC's output at their codes, 16 and 16
            static = self.charge.coefficients(np.array([self.dac_gate(half, 16) - threshold]))
            self.charge_static[name] = {key: factor * float(static[key][0]) for key in ("f1", "f2")}
        self.omega = 2j * np.pi * F_GRID * self.bins
        lo_harmonics = {q: np.exp(2j * np.pi * q * F_LO * self.time) for q in harmonics["i1"]}
        self.g_time = {name: np.real(sum(c * lo_harmonics[q] for q, c in coef.items())) for name, coef in harmonics.items()}

    def _to_bins(self, series):
        """Spectrum of time series (rows) on the solved bins, shape (rows, nb, nk)."""
        spectrum = np.fft.fft(series, axis=-1) / N_TIME
        return spectrum[..., self.bins % N_TIME]

    def _to_time(self, values):
        """Time series from values on the solved bins (rows, nb, nk)."""
        spectrum = np.zeros(values.shape[:-2] + (N_TIME,), complex)
        spectrum[..., self.bins % N_TIME] = values
        return np.real(np.fft.ifft(spectrum, axis=-1) * N_TIME)

    def solve(self, tones, groups=GROUPS, iterations=60, tolerance=1e-9):
        """Harmonic balance for EMF tones {bin: complex amplitude of the e^{+j} part}.

        Returns the outputs (out_i, out_q) as spectra on the solved bins.
        """
        if groups and not self.devices and set(groups) & {"lnta", "tia_pairs", "tia_outputs"}:
            raise ModelError("the model was built without the DC sweeps of the LNTA and TIA, so it has no distortion")
        nb, nk = self.bins.shape
        emf = np.zeros((nb, nk), complex)
        for m, amplitude in tones.items():
            for sign, value in ((1, amplitude), (-1, np.conj(amplitude))):
                hit = np.argwhere(self.bins == sign * m)
                if len(hit) != 1:
                    raise ModelError(f"tone bin {m} is not solved")
                emf[tuple(hit[0])] += value
        injections = np.zeros((len(INJECTIONS), N_TIME))
        switch_residual = {name: np.zeros(N_TIME) for name in SWITCHES}
        charge = {}
        previous = None
        for _ in range(iterations):
            inj_bins = self._to_bins(injections)
            rhs = -(self.n_emf_b.reshape(nb, nk, 6) * emf[..., None])
            rhs -= np.einsum("bkpj,jbk->bkp", self.n_inj_b.reshape(nb, nk, 6, len(INJECTIONS)), inj_bins)
            for name, (rf, bb, _) in SWITCHES.items():
                if not np.any(switch_residual[name]):
                    continue
                r = self._to_bins(switch_residual[name][None])[0]
                rhs[..., PORTS.index(rf)] -= r
                rhs[..., PORTS.index(bb)] += r
            for name, (at_r, at_b) in charge.items():
                rf, bb, _ = SWITCHES[name]
                flows = self._to_bins(np.stack([at_r, at_b])) * self.omega
                rhs[..., PORTS.index(rf)] -= flows[0]
                rhs[..., PORTS.index(bb)] -= flows[1]
            vector = np.transpose(rhs, (0, 2, 1)).reshape(nb, 6 * nk)
            ports = np.einsum("bij,bj->bi", self.inverse, vector).reshape(nb, 6, nk)
            ports = np.transpose(ports, (0, 2, 1))
            observed = (np.einsum("bkop,bkp->bko", self.a_b.reshape(nb, nk, len(OBSERVED), 6), ports)
                        + self.b_b.reshape(nb, nk, len(OBSERVED)) * emf[..., None]
                        + np.einsum("bkoj,jbk->bko", self.c_b.reshape(nb, nk, len(OBSERVED), len(INJECTIONS)), inj_bins))
            outputs = observed[..., [OBSERVED.index("out_i"), OBSERVED.index("out_q")]]
            if not groups:
                return outputs
            if previous is not None:
                change = np.max(np.abs(outputs - previous))
                if change <= tolerance * max(np.max(np.abs(outputs)), 1e-30):
                    return outputs
            previous = outputs
            v_time = self._to_time(np.transpose(ports, (2, 0, 1)))
            o_time = self._to_time(np.transpose(observed, (2, 0, 1)))
            injections, switch_residual, charge = self._residuals(v_time, o_time, groups)
        raise ModelError("harmonic balance did not settle")

    def _residuals(self, v_time, o_time, groups):
        injections = np.zeros((len(INJECTIONS), N_TIME))
        switch_residual = {name: np.zeros(N_TIME) for name in SWITCHES}
        charge = {}
        port = {name: v_time[i] for i, name in enumerate(PORTS)}
        obs = {name: o_time[i] for i, name in enumerate(OBSERVED)}
        if "lnta" in groups:
            injections[0] = self.lnta(obs["lna_vgs"], obs["lna_vdr"])
        if "switches" in groups:
            for name, (rf, bb, _) in SWITCHES.items():
                gate = self.gate_time[name] + obs[f"v(xtop.xcore.gate_{name})"]
                full = self.switches[name].current(gate, self.vcm + port[rf], self.vcm + port[bb])
                switch_residual[name] = full - self.g_time[name] * (port[rf] - port[bb])
                charge[name] = charge_residual(self.charge_time[name], self.charge_static[name], port[rf], port[bb])
        for tia in "iq":
            for side in "pn":
                if "tia_pairs" in groups:
                    injections[INJECTIONS.index(f"{tia}_d1_{side}")] = self.pairs[f"{tia}_{side}"](
                        port[f"bb_{tia}_p"], port[f"bb_{tia}_n"])
                if "tia_outputs" in groups:
                    injections[INJECTIONS.index(f"{tia}_o2_{side}")] = self.outputs[f"{tia}_{side}"](
                        obs[f"v(xtop.xtia_{tia}.o2_{side})"], obs[f"v(xtop.xtia_{tia}.d1_{side})"])
        return injections, switch_residual, charge

    def output_at(self, outputs, m):
        """Complex amplitude of the e^{+j} part of each output at signed bin m."""
        hit = np.argwhere(self.bins == m)
        if len(hit) != 1:
            raise ModelError(f"bin {m} is not solved")
        return outputs[tuple(hit[0])]


def build(corner, folder, codes=(16,), distortion=True):
    """The model at a corner, from block runs made now in folder, with the DAC run at the codes."""
    return Receiver(BlockRuns(corner, folder).run(codes, distortion))


# figures

def tone(frequency, emf, phase=0.0):
    return grid_bin(frequency), emf / 2.0 * np.exp(1j * phase)


class Figures:
    """The datasheet's figures of one Receiver, at a pair of trim codes."""

    def __init__(self, receiver, code_i=16, code_q=16):
        self.rx = receiver
        receiver.prepare(code_i, code_q)

    def gain_db(self):
        """Settled I/Q magnitude for a tone at the LO frequency, from EMF/2, as the gain bench reads it."""
        emf = 1e-3
        m, amplitude = tone(F_LO, emf, phase=-np.pi / 2)
        out = self.rx.solve({m: amplitude}, groups=())
        dc = np.real(self.rx.output_at(out, 0))
        return 20 * np.log10(np.hypot(*dc) / (emf / 2))

    def inband_gain(self, offset=-5e6):
        """Output amplitude per EMF/2 of each path for a tone offset from the LO."""
        emf = 1e-3
        m, amplitude = tone(F_LO + offset, emf)
        out = self.rx.solve({m: amplitude}, groups=())
        value = self.rx.output_at(out, grid_bin(offset))
        return 2 * np.abs(value) / (emf / 2)

    def pole_mhz(self):
        """Offset at which the conversion gain of the worse path is 3 dB below its value at DC."""
        reference = 10 ** (self.gain_db() / 20)
        low, low_gain = 0.0, reference
        for offset in np.arange(5e6, 1e9, 5e6):
            gain = self.inband_gain(-offset).min()
            if gain <= reference / np.sqrt(2):
                if low == 0.0:
                    # below the first grid point: one real pole through the DC gain
                    return offset / np.sqrt((reference / gain) ** 2 - 1) / 1e6
                drop = 20 * np.log10(reference / np.array([low_gain, gain])) - 3.0
                return (low + (offset - low) * drop[0] / (drop[0] - drop[1])) / 1e6
            low, low_gain = offset, gain
        raise ModelError("the conversion gain does not fall 3 dB below 1 GHz")

    def product(self, power_dbm, f1, f2, product_offset, groups=GROUPS):
        """Complex amplitude of the e^{+j} part of each output's product at a baseband offset, for two tones of power_dbm."""
        emf = emf_of(power_dbm)
        out = self.rx.solve(dict([tone(F_LO + f1, emf), tone(F_LO + f2, emf)]), groups=groups)
        return self.rx.output_at(out, grid_bin(product_offset))

    def referred(self, amplitude, product_offset):
        """Input power (dBm) per path of an output amplitude at a baseband offset."""
        # the in-band gain of a tone as far below the lo as the product lies from dc
        gain = self.inband_gain(-abs(product_offset))
        return dbm(2 * np.asarray(amplitude) / gain)

    def _referred(self, power_dbm, f1, f2, product_offset, groups):
        """Input-referred product (dBm) per path at a baseband offset, for two tones of power_dbm."""
        product = 2 * np.abs(self.product(power_dbm, f1, f2, product_offset, groups))
        return self.referred(product, product_offset)

    def im3(self, power_dbm, groups=GROUPS, f1=-100e6, f2=-195e6):
        """Input-referred IM3 (dBm) per path for two tones of power_dbm below the LO, product at 2 f1 - f2."""
        return self._referred(power_dbm, f1, f2, 2 * f1 - f2, groups)

    def im2(self, power_dbm, groups=GROUPS, f1=-190e6, f2=-195e6):
        """Input-referred IM2 (dBm) per path for two tones of power_dbm below the LO, product at f1 - f2."""
        return self._referred(power_dbm, f1, f2, f1 - f2, groups)

    def im2_phasor(self, power_dbm, groups=GROUPS, f1=-190e6, f2=-195e6):
        """IM2 of each output at f1 - f2 as a phasor (V, e^{+j} part), for two tones of power_dbm below the LO."""
        return self.product(power_dbm, f1, f2, f1 - f2, groups)

    def dc_shift(self, power_dbm, f1=-190e6):
        """DC shift (V) of each output for one CW blocker of power_dbm."""
        m, amplitude = tone(F_LO + f1, emf_of(power_dbm))
        out = self.rx.solve({m: amplitude})
        return np.real(self.rx.output_at(out, 0))


def intercept(power_dbm, product_dbm, order):
    """Input intercept of an order-n product referred to the input."""
    return power_dbm + (power_dbm - product_dbm) / (order - 1)


def slope(powers, products):
    """Least-squares slope of product against input power, dB per dB."""
    powers, products = np.asarray(powers, float), np.asarray(products, float)
    if len(powers) < 2 or not np.all(np.isfinite(products)):
        raise ModelError("a slope needs two or more finite products")
    return float(np.polyfit(powers, products, 1)[0])


def split_phasor(phasor, sensitivity):
    """Parts of a phasor along a code's sensitivity and across it, (in-phase, quadrature), signed.

    The in-phase part is what a code can null, positive when the phasor lies
    along the sensitivity. The quadrature part is what no code nulls.
    """
    phasor, sensitivity = complex(phasor), complex(sensitivity)
    if not (np.isfinite(phasor) and np.isfinite(sensitivity)):
        raise ModelError("a phasor or its sensitivity is not finite")
    if sensitivity == 0:
        raise ModelError("a code that does not move the phasor gives it no in-phase part")
    turned = phasor * np.conj(sensitivity) / abs(sensitivity)
    return turned.real, turned.imag


def im2_map(receiver, blocker_dbm=-20.0):
    """Linearised IM2 of both paths against both codes, volts per mW of blocker."""
    power_mw = 10 ** (blocker_dbm / 10)

    def shift(code_i, code_q):
        values = Figures(receiver, code_i, code_q).dc_shift(blocker_dbm)
        return values[0] / power_mw, values[1] / power_mw
    return LinearIm2.from_points(shift)
