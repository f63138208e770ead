"""A die of the sign-off's mismatch frozen into a netlist, and the groups of its draws.

One operating point of the whole receiver at a sample prints every drawn value:
each MOS's w, l, delvto and factuo, each rhigh and rppd resistor's three
mismatch numbers (nsmm_rsh, nsmm_w, nsmm_l) and each MIM capacitor's scale. The
frozen netlist then instantiates each device through a local copy of the kit's
subcircuit whose draws are parameters, with every other parameter the
instance's own, and gives each instance of a block its own copy of the block.
Node and device paths stay those of the kit's die, so every bench probes the
frozen die as it probes the sampled one.

A group's draws can be set to nominal with every other kept, or kept alone with
every other nominal. Nominal is the kit's value with mismatch off: the
instance's own w and l, no delvto, factuo 1, the resistors' numbers at 1 and
the scale at 1.
"""

import json
import os
import re

from tarmix import pex, spice

ROOT = spice.ROOT

MOS = {"sg13_lv_nmos": "frozen_lv_nmos", "sg13_lv_pmos": "frozen_lv_pmos"}
RESISTORS = {"rhigh": "frozen_rhigh", "rppd": "frozen_rppd"}
CAPACITORS = {"cap_cmim": "frozen_cmim"}
# kit cells that draw nothing and stay as they are
UNDRAWN = ("cparasitic", "bondpad", "diodevdd_2kv", "diodevss_2kv")

MOS_DRAWS = ("w", "l", "delvto", "factuo")
RESISTOR_DRAWS = ("nsmm_rsh", "nsmm_w", "nsmm_l")
CAPACITOR_DRAWS = ("scale",)

GROUPS = ("switch_size", "switch_vt", "lo_drivers", "tia_pairs", "tia_rest", "dac_bias", "lnta", "passives")
GROUP_TEXT = {
    "switch_size": "the switches' lengths and widths",
    "switch_vt": "the switches' delvto and factuo",
    "lo_drivers": "the LO drivers (inverters, freeze devices, dummies, Cc, Rb)",
    "tia_pairs": "the TIA input pairs",
    "tia_rest": "the other MOS of each TIA",
    "dac_bias": "the MOS of the DACs and the bias",
    "lnta": "the MOS of the LNTA",
    "passives": "the resistors and capacitors outside the LO drivers",
}

TOP = "tarmix"
SIGN_OFF = "sign_off"
TOP_PATH = "xtop"
TOLERANCE_V = 1e-6
TOLERANCE_RELATIVE = 1e-6

class FrozenError(RuntimeError):
    pass


# netlist

def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case as ngspice reads them."""
    lines = []
    for raw in text.lower().split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FrozenError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Each subcircuit's header words and body lines, by name."""
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if name is not None:
                raise FrozenError(f"subcircuit {words[1]} starts inside {name}")
            name = words[1]
            cells[name] = (words, [])
        elif words[0] == ".ends":
            if name is None:
                raise FrozenError("an .ends closes no subcircuit")
            name = None
        elif name is not None:
            cells[name][1].append(line)
    if name is not None:
        raise FrozenError(f"subcircuit {name} has no .ends")
    return cells


def split_instance(line):
    """Name, nodes, cell and parameter words of an X line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [k for k, word in enumerate(words) if "=" not in word]
    cell_at = plain[-1]
    return words[0], words[1:cell_at], words[cell_at], words[cell_at + 1:]


class Device:
    def __init__(self, path, kind, cell, nodes, params):
        self.path, self.kind, self.cell, self.nodes = path, kind, cell, nodes
        self.params = dict(word.split("=", 1) for word in params)

    def draws(self):
        return {"mos": MOS_DRAWS, "resistor": RESISTOR_DRAWS, "capacitor": CAPACITOR_DRAWS}[self.kind]

    def probe(self, name):
        if self.kind == "mos":
            return f"@n.{self.path}.n{self.cell}[{name}]"
        if self.kind == "resistor":
            return f"@n.{self.path}.nr1[{name}]"
        return f"@c.{self.path}.c1[{name}]"

    def nominal(self, name):
        if name in ("w", "l"):
            if name not in self.params:
                raise FrozenError(f"{self.path} gives no {name}, so its nominal value is not known")
            try:
                return pex.number(self.params[name])
            except pex.NetlistError as error:
                raise FrozenError(f"{self.path}: {error}") from None
        return 0.0 if name == "delvto" else 1.0

    def group(self, name):
        """The group that holds this device's draw of name."""
        parts = self.path.split(".")
        block = parts[1] if len(parts) > 1 else ""
        if block == "xcore":
            if self.kind == "mos" and self.is_switch():
                return "switch_size" if name in ("w", "l") else "switch_vt"
            return "lo_drivers"
        if self.kind != "mos":
            return "passives"
        if block.startswith("xtia_"):
            return "tia_pairs" if parts[-1] in ("xin_p", "xin_n") else "tia_rest"
        if block in ("xbias", "xdac_i", "xdac_q"):
            return "dac_bias"
        if block == "xlnta":
            return "lnta"
        raise FrozenError(f"{self.path} belongs to no group")

    def is_switch(self):
        # extracted core: gate on a switch gate net and no freeze device; schematic core: inside a mixer
        if any(part.startswith("xmix_") for part in self.path.split(".")):
            return True
        return (self.cell == "sg13_lv_nmos" and re.fullmatch(r"gate_[iq][1-4]", self.nodes[1]) is not None
                and self.nodes[0] != self.nodes[1])


def walk(cells, name=TOP, path=TOP_PATH):
    """Every drawn device below the instance path of cell name, and the blocks that hold one."""
    if name not in cells:
        raise FrozenError(f"subcircuit {name} is not defined")
    devices, blocks = [], {}
    for line in cells[name][1]:
        if not line.startswith("x"):
            continue
        instance, nodes, cell, params = split_instance(line)
        where = f"{path}.{instance}"
        if cell in MOS:
            devices.append(Device(where, "mos", cell, nodes, params))
        elif cell in RESISTORS:
            devices.append(Device(where, "resistor", cell, nodes, params))
        elif cell in CAPACITORS:
            devices.append(Device(where, "capacitor", cell, nodes, params))
        elif cell in cells:
            below, inner = walk(cells, cell, where)
            devices += below
            blocks.update(inner)
        elif cell not in UNDRAWN:
            raise FrozenError(f"{where} is a {cell}, which is neither a block nor a kit cell known to draw nothing")
    if devices:
        blocks[path] = name
    return devices, blocks


def receiver(netlist_text, top_text=None):
    """The subcircuits of a sample's netlist with the top level, by default that of cells/tarmix.spice."""
    if top_text is None:
        with open(os.path.join(ROOT, "cells", "tarmix.spice")) as source:
            top_text = source.read()
    return subcircuits(netlist_text + "\n" + top_text)


# draws

def probe_control(devices):
    """The .control block that prints every drawn value after an op."""
    lines = [".control", "set numdgt=17", "op"]
    for device in devices:
        lines.append("print " + " ".join(device.probe(name) for name in device.draws()))
    return "\n".join(lines + [".endc", ""])


def read_draws(text, devices):
    """Each device's drawn values, by path, from the log of the draws deck."""
    draws = {}
    for device in devices:
        draws[device.path] = {}
        for name in device.draws():
            probe = re.escape(device.probe(name))
            found = re.findall(r"^" + probe + r"\s*=\s*(" + spice.NUMBER + r")\s*$", text, re.M | re.I)
            if len(found) != 1:
                raise FrozenError(f"{device.probe(name)} is missing or repeated in the draws log")
            draws[device.path][name] = float(found[0])
    return draws


def sample_draws(corner, folder):
    """The draws of the corner's sample, read by one op of the whole receiver."""
    with open(corner.netlist) as source:
        cells = receiver(source.read())
    devices, _ = walk(cells)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "draws_probe.spice"), "w") as out:
        out.write(probe_control(devices))
    text = spice.run("benches/records/draws.sp", folder, corner, {"code_i": 16, "code_q": 16}, name="draws")
    return read_draws(text, devices)


# the kit's subcircuits with their draws as parameters

def kit_models():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")


def kit_subcircuit(path, name):
    with open(path) as source:
        text = source.read()
    found = re.search(r"^\.subckt " + name + r"\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise FrozenError(f"{path} defines no subcircuit {name}")
    return found[0]


def replace_all(text, pattern, replacement, what):
    result, count = re.subn(pattern, replacement, text)
    if count == 0:
        raise FrozenError(f"the kit's {what} no longer reads as expected")
    return result


def wrappers():
    """Copies of the kit's lv MOS, rhigh, rppd and cmim subcircuits whose draws are parameters."""
    models = kit_models()
    parts = []
    for kit, own in MOS.items():
        text = kit_subcircuit(os.path.join(models, "sg13g2_moslv_mod_mismatch.lib"), kit)
        kind = kit.split("_")[-1]
        text = replace_all(text, r"^\.subckt " + kit + r"( d g s b)\n(\+[^\n]*)",
                           rf".subckt {own}\1\n\2\n+ w_draw=0.35u l_draw=0.34u delvto_draw=0 factuo_draw=1",
                           f"{kit} header")
        text = replace_all(text, r"w='agauss\(w, sg13g2_lv_" + kind + r"_dw_mm[^']*'", "w='w_draw'", f"{kit} w")
        text = replace_all(text, r"l='agauss\(l, sg13g2_lv_" + kind + r"_dl_mm[^']*'", "l='l_draw'", f"{kit} l")
        text = replace_all(text, r"delvto='agauss\([^']*'", "delvto='delvto_draw'", f"{kit} delvto")
        text = replace_all(text, r"factuo='agauss\([^']*'", "factuo='factuo_draw'", f"{kit} factuo")
        text = replace_all(text, r"\.include sg13g2_moslv_parm\.lib",
                           f".include {os.path.join(models, 'sg13g2_moslv_parm.lib')}", f"{kit} parameters")
        parts.append(text)
    for kit, own in RESISTORS.items():
        text = kit_subcircuit(os.path.join(models, "resistors_mod_mismatch.lib"), kit)
        text = replace_all(text, r"^\.subckt " + kit + r"( 1 2 bn)\n(\.param [^\n]*)",
                           rf".subckt {own}\1\n\2 nsmm_rsh_draw=1 nsmm_w_draw=1 nsmm_l_draw=1", f"{kit} header")
        for name in RESISTOR_DRAWS:
            text = replace_all(text, name + r"='gauss\([^']*'", f"{name}={name}_draw", f"{kit} {name}")
        parts.append(text)
    for kit, own in CAPACITORS.items():
        text = kit_subcircuit(os.path.join(models, "capacitors_mod_mismatch.lib"), kit)
        text = replace_all(text, r"^\.subckt " + kit + r"( PLUS MINUS)[^\n]*\n", rf".subckt {own}\1\n.param scale_draw=1\n",
                           f"{kit} header")
        text = replace_all(text, r"\.param cap_carea_mm='agauss\([^']*'\n", "", f"{kit} draw")
        text = replace_all(text, r"scale='[^']*'", "scale=scale_draw", f"{kit} scale")
        parts.append(text)
    text = "\n\n".join(parts)
    if "gauss" in text:
        raise FrozenError("a wrapper of the kit's subcircuits still draws")
    return text + "\n"


# the frozen netlist

def chosen_values(devices, draws, nominal=(), alone=None):
    """Each device's values, with the draws of the groups in nominal at nominal, or only those of alone kept."""
    unknown = set(nominal) - set(GROUPS) | ({alone} - set(GROUPS) if alone else set())
    if unknown:
        raise FrozenError(f"no group is called {sorted(unknown)[0]}")
    values = {}
    for device in devices:
        if device.path not in draws:
            raise FrozenError(f"no draw was read for {device.path}")
        values[device.path] = {}
        for name in device.draws():
            group = device.group(name)
            keep = group == alone if alone else group not in nominal
            values[device.path][name] = draws[device.path][name] if keep else device.nominal(name)
    return values


def frozen_line(line, device, values):
    instance, nodes, cell, params = split_instance(line)
    own = {**MOS, **RESISTORS, **CAPACITORS}[cell]
    drawn = " ".join(f"{name}_draw={values[name]!r}" for name in device.draws())
    return " ".join([instance, *nodes, own, *params, drawn])


def frozen_netlist(netlist_text, draws, nominal=(), alone=None, top_text=None):
    """The sample's netlist with a frozen tarmix: each block instance its own copy, each device its drawn values."""
    cells = receiver(netlist_text, top_text)
    devices, blocks = walk(cells)
    by_path = {device.path: device for device in devices}
    values = chosen_values(devices, draws, nominal, alone)

    def own_name(path):
        return TOP if path == TOP_PATH else f"{blocks[path]}__{path.replace('.', '_')}"

    copies = []
    for path, name in blocks.items():
        header, body = cells[name]
        lines = [" ".join([".subckt", own_name(path)] + header[2:])]
        for line in body:
            if line.startswith("x"):
                instance, _, cell, _ = split_instance(line)
                inner = f"{path}.{instance}"
                if inner in by_path:
                    line = frozen_line(line, by_path[inner], values[inner])
                elif inner in blocks:
                    line = re.sub(r"(?<=\s)" + re.escape(cell) + r"(?=\s|$)", own_name(inner), line, count=1)
            lines.append(line)
        copies.append("\n".join(lines + [f".ends {own_name(path)}"]))
    return "\n".join(["* frozen die, written by tarmix/frozen.py", netlist_text, wrappers(), *copies, ""])


def write_variant(folder, netlist_path, draws, name, nominal=(), alone=None):
    with open(netlist_path) as source:
        text = frozen_netlist(source.read(), draws, nominal, alone)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.spice")
    with open(path, "w") as out:
        out.write(text)
    return path


def save_draws(path, draws):
    with open(path, "w") as out:
        json.dump(draws, out, indent=1, sort_keys=True)


def load_draws(path):
    try:
        with open(path) as source:
            draws = json.load(source)
    except (OSError, ValueError) as error:
        raise FrozenError(f"{path} holds no draws: {error}") from None
    if not isinstance(draws, dict) or not all(isinstance(values, dict) for values in draws.values()):
        raise FrozenError(f"{path} is not a table of draws by device")
    return draws


# variants of one die

def variants(alone=()):
    """Name, groups at nominal and the group kept alone of each variant: the whole die, all nominal, each
    group at nominal, and each group of alone kept by itself."""
    chosen = [("whole", (), None), ("nominal", GROUPS, None)]
    chosen += [(f"without_{group}", (group,), None) for group in GROUPS]
    for group in alone:
        if group not in GROUPS:
            raise FrozenError(f"no group is called {group}")
        chosen.append((f"alone_{group}", (), group))
    return chosen


def sample_corner(folder):
    """The sign-off's header of a sample and its own netlist, as the frozen bench left them in folder."""
    try:
        with open(os.path.join(folder, "header.spice")) as source:
            header = source.read()
    except OSError:
        raise FrozenError(f"{folder} holds no header of the sample; the frozen bench writes it") from None
    return header, os.path.join(folder, "netlist.spice")


def write_step(folder, header_path, netlist_path, params):
    """A blocker-step run of the two-tone deck on a frozen netlist, which holds its own tarmix."""
    from tarmix import two_tone

    os.makedirs(folder, exist_ok=True)
    title, body = two_tone.read_deck()
    for line in (two_tone.CORE_SCHEMATIC, ".include $ROOT/cells/tarmix.spice"):
        if line + "\n" not in body:
            raise FrozenError(f"the two-tone deck no longer reads {line}")
        body = body.replace(line + "\n", "", 1)
    body = body.replace("$ROOT", ROOT)
    with open(os.path.join(folder, "run.sp"), "w") as out:
        out.write(f"{title}\n.include {header_path}\n.include {netlist_path}\n" + two_tone.set_params(body, params))
    spice.spiceinit(folder)


def transistor_steps(base, names, jobs, code_i=16, code_q=16):
    """Blocker step of each variant's netlist in base on transistors, side by side, each a StepRun or the error."""
    from tarmix import blocker_step, two_tone

    spans = blocker_step.windows(blocker_step.STOP_NS, blocker_step.START_NS, blocker_step.WINDOW_NS)
    params = blocker_step.deck_params(code_i, code_q, blocker_step.STOP_NS, blocker_step.START_NS,
                                      blocker_step.WINDOW_NS)
    folders = {}
    for name in names:
        folder = os.path.join(base, "transistors", name)
        header = os.path.join(base, "header.spice")
        if name == SIGN_OFF:
            # the sign-off's own die: its header and netlist with the mismatch drawn by the kit
            two_tone.write_sampled(folder, params, header, os.path.join(base, "netlist.spice"))
            spice.spiceinit(folder)
        else:
            write_step(folder, header, os.path.join(base, "variants", f"{name}.spice"), params)
        folders[name] = folder
    return two_tone.run_side_by_side(folders, jobs, lambda folder: blocker_step.read_step(folder, spans)), folders


def model_step(base, name, code_i=16, code_q=16):
    """The model's blocker step (uV per path) at the codes, built from the variant's netlist."""
    from tarmix import model
    from tarmix.tester import Settings

    header, netlist = sample_corner(base)
    if name == SIGN_OFF:
        corner = spice.Corner("tt", header, netlist)
    else:
        corner = spice.Corner("tt", header, os.path.join(base, "variants", f"{name}.spice"), own_top=True)
    receiver = model.build(corner, os.path.join(base, "model", name), codes=(code_i, code_q))
    shift = model.Figures(receiver, code_i, code_q).dc_shift(Settings().blocker_dbm)
    return tuple(1e6 * float(value) for value in shift)



# the decomposition of one die's blocker step

STEP_TOLERANCE_UV = 1.0


def read_model_steps(base):
    """The model's step of each variant (uV per path), the last one written for each."""
    steps = {}
    try:
        with open(os.path.join(base, "model_steps.json")) as source:
            for line in source:
                entry = json.loads(line)
                steps[entry["name"]] = tuple(float(value) for value in entry["step_uv"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FrozenError(f"the model's steps in {base} cannot be read: {error}") from None
    return steps


def read_transistor_steps(base, names):
    """Each variant's StepRun from its run in base, or the reason that there is none."""
    from tarmix import blocker_step, two_tone

    spans = blocker_step.windows(blocker_step.STOP_NS, blocker_step.START_NS, blocker_step.WINDOW_NS)
    found = {}
    for name in names:
        folder = os.path.join(base, "transistors", name)
        try:
            found[name] = (blocker_step.read_step(folder, spans), two_tone.read_time(folder))
        except two_tone.TwoToneError as error:
            found[name] = str(error)
    return found


def shares(steps):
    """Each group's share of the whole die's step (whole less the die without it), their sum, the whole die's
    step over the nominal die's and the residual of the sum, per path, from steps by variant name."""
    for name in ("whole", "nominal", *(f"without_{group}" for group in GROUPS)):
        if name not in steps:
            raise FrozenError(f"no step of {name}")
    whole, nominal = steps["whole"], steps["nominal"]
    share = {group: tuple(w - o for w, o in zip(whole, steps[f"without_{group}"])) for group in GROUPS}
    total = tuple(sum(share[group][path] for group in GROUPS) for path in range(2))
    span = tuple(w - n for w, n in zip(whole, nominal))
    alone = {group: tuple(a - n for a, n in zip(steps[f"alone_{group}"], nominal))
             for group in GROUPS if f"alone_{group}" in steps}
    return share, total, span, tuple(s - t for s, t in zip(span, total)), alone


def pair(values, per_code=None):
    if per_code:
        return f"{values[0] / per_code[0]:+.2f}, {values[1] / per_code[1]:+.2f}"
    return f"{values[0]:+.3f}, {values[1]:+.3f}"


def decomposition_section(tag, revision, seed, base, names, per_code, source, command="`make decompose`"):
    """The record's section from the runs in base, and whether anything in it failed; command names what
    wrote it."""
    from tarmix import two_tone

    transistors = read_transistor_steps(base, names)
    model_steps = read_model_steps(base)
    lines = [f"### {tag}, seed {seed}", "",
             f"Generated by {command} (tarmix/frozen.py) from the cells of revision {revision} with the core"
             f" from its extraction, typical corner, the sign-off's die of seed {seed} frozen, blocker step at codes"
             " (16, 16) with the windows of the blocker-step record, on transistors and on the model built from"
             " the same netlist.", "",
             "| die | transistors I, Q (uV) | settling I, Q (uV) | drift I, Q (uV) | wall | CPU | model I, Q (uV) |",
             "|---|---|---|---|---|---|---|"]
    failed, steps_t = False, {}
    for name in names:
        model_text = pair(model_steps[name]) if name in model_steps else "not built"
        failed |= name not in model_steps
        result = transistors[name]
        if isinstance(result, str):
            failed = True
            lines.append(f"| {name} | failed: {result} | | | | | {model_text} |")
            continue
        run, (wall, cpu) = result
        steps_t[name] = run.step()
        bad = (max(abs(v) for v in run.settling()) > 2.0) or (max(abs(v) for v in run.drift()) > 0.5)
        failed |= bad
        lines.append(f"| {name} | {pair(run.step())} | {pair(run.settling())} | {pair(run.drift())}"
                     f" | {two_tone.seconds(wall)} | {two_tone.seconds(cpu)} | {model_text} |")
    lines.append("")
    if SIGN_OFF in steps_t and "whole" in steps_t:
        gap = max(abs(a - b) for a, b in zip(steps_t["whole"], steps_t[SIGN_OFF]))
        failed |= gap > STEP_TOLERANCE_UV
        lines += [f"The frozen die's step differs from the sign-off's die's by {gap:.3f} uV at most, against"
                  f" {STEP_TOLERANCE_UV:g} uV.", ""]
    try:
        share_t, total_t, span_t, residual_t, alone_t = shares(steps_t)
        share_m, total_m, span_m, residual_m, alone_m = shares(model_steps)
    except FrozenError as error:
        return "\n".join(lines + [f"No decomposition: {error}.", ""]), True
    lines += [f"Shares in codes, at {per_code[0]:g} and {per_code[1]:g} uV per code on paths I and Q ({source}).", "",
              "| group | share on transistors I, Q | share on model I, Q | transistors less model I, Q"
              " | alone on transistors I, Q | alone on model I, Q |",
              "|---|---|---|---|---|---|"]
    for group in GROUPS:
        difference = tuple(a - b for a, b in zip(share_t[group], share_m[group]))
        alone_text = [pair(alone[group], per_code) if group in alone else "not run" for alone in (alone_t, alone_m)]
        lines.append(f"| {GROUP_TEXT[group]} | {pair(share_t[group], per_code)} | {pair(share_m[group], per_code)}"
                     f" | {pair(difference, per_code)} | {alone_text[0]} | {alone_text[1]} |")
    lines += ["", "| | transistors I, Q | model I, Q |", "|---|---|---|",
              f"| whole die less all-nominal die | {pair(span_t, per_code)} | {pair(span_m, per_code)} |",
              f"| sum of the shares | {pair(total_t, per_code)} | {pair(total_m, per_code)} |",
              f"| residual | {pair(residual_t, per_code)} | {pair(residual_m, per_code)} |",
              f"| all-nominal die, step (uV) | {pair(steps_t['nominal'])} | {pair(model_steps['nominal'])} |", ""]
    return "\n".join(lines), failed


# the frozen die against the sign-off's die

OP_FIGURES = ("vcm", "vgb", "v_rf_p", "v_rf_n", "v_lna_gate", "v_lna_drain", "offset_i", "offset_q")
CURRENT_FIGURES = ("i_lna_drain",)
CHECK_CODES = (0, 8, 16, 24, 31)


def relative_error(kit, frozen):
    """Largest difference of two tables of columns over each column's largest magnitude, worst column."""
    import numpy as np

    if set(kit) != set(frozen):
        raise FrozenError("the two runs wrote different columns")
    worst = 0.0
    for name in kit:
        a, b = np.asarray(kit[name]), np.asarray(frozen[name])
        if a.shape != b.shape:
            raise FrozenError(f"column {name} has {a.size} points on one die and {b.size} on the other")
        scale = np.max(np.abs(a))
        if scale > 0:
            worst = max(worst, float(np.max(np.abs(a - b)) / scale))
        elif np.any(b != 0):
            return float("inf")
    return worst


def compare(kit_corner, frozen_corner, folder):
    """Differences of the frozen die from the sign-off's die on the model's op, DAC, gate and AC runs."""
    from tarmix import model

    logs = {}
    for tag, corner in (("kit", kit_corner), ("frozen", frozen_corner)):
        where = os.path.join(folder, tag)
        runs = model.BlockRuns(corner, where)
        params = {"code_i": 16, "code_q": 16}
        op = spice.run("benches/model/op.sp", where, corner, params, name="op")
        mask = sum(1 << code for code in CHECK_CODES)
        dac = spice.run("benches/model/dac.sp", where, corner, {**params, "code_mask": mask}, name="dac_0")
        runs.read_op(op)
        params.update({name: runs.op[name] for name in runs.OP_NAMES if name.startswith("v_")})
        params.update({"v_chan": runs.op["vcm"], "ac_points": model.TOP_BIN + 1,
                       "ac_top": model.TOP_BIN * model.F_GRID, "flo": model.F_LO})
        for deck in ("ac", "gate"):
            spice.run(f"benches/model/{deck}.sp", where, corner, params, name=deck)
        logs[tag] = (where, op, dac)

    (kit_dir, kit_op, kit_dac), (frozen_dir, frozen_op, frozen_dac) = logs["kit"], logs["frozen"]
    dac_names = [f"vg_{half}_{code}" for half in ("ip", "in", "qp", "qn") for code in CHECK_CODES]
    voltages = [spice.values(text, OP_FIGURES) | spice.values(dac, dac_names)
                for text, dac in ((kit_op, kit_dac), (frozen_op, frozen_dac))]
    currents = [spice.values(text, CURRENT_FIGURES) for text in (kit_op, frozen_op)]
    figures = {
        "op_error_uv": max(1e6 * abs(voltages[1][name] - voltages[0][name]) for name in voltages[0]),
        "current_error": max(abs(currents[1][name] / currents[0][name] - 1) for name in CURRENT_FIGURES),
    }
    gate_columns = ["time"] + [f"v(xtop.xcore.gate_{name})" for name in model.SWITCHES]
    figures["gate_error"] = relative_error(*(spice.table(os.path.join(where, "gate.txt"), gate_columns)
                                             for where in (kit_dir, frozen_dir)))
    worst = 0.0
    for source in sorted(entry for entry in os.listdir(kit_dir) if entry.startswith("ac_") and entry.endswith(".txt")):
        tables = [spice.complex_table(os.path.join(where, source)) for where in (kit_dir, frozen_dir)]
        worst = max(worst, relative_error(*tables))
    if worst == 0.0 and not os.path.exists(os.path.join(kit_dir, "ac_vsrc.txt")):
        raise FrozenError("the AC run wrote no transfer")
    figures["ac_error"] = worst
    return figures


def parse_seeds(text):
    seeds = sorted({int(word) for word in re.split(r"[\s,]+", (text or "").strip()) if word})
    if any(seed < 1 for seed in seeds):
        raise FrozenError("a seed is a sample number from 1")
    return seeds


def sample(seeds_text, check):
    """The command of the records configuration's frozen bench: the sample's draws, its frozen netlist and
    its comparison with the sign-off's die."""
    corner = spice.Corner.from_environment()
    folder = os.environ["SIGNOFF_DIR"]
    seeds = parse_seeds(seeds_text)
    with open(corner.netlist) as source:
        text = source.read()
    if seeds and corner.seed not in seeds:
        print("draws = 0")
        return 0
    with open(os.path.join(folder, "header.spice"), "w") as out:
        out.write(corner.header)
    with open(os.path.join(folder, "netlist.spice"), "w") as out:
        out.write(text)
    netlist = os.path.join(folder, "netlist.spice")
    draws = sample_draws(spice.Corner(corner.name, corner.header, netlist, corner.seed), os.path.join(folder, "draws"))
    save_draws(os.path.join(folder, "draws.json"), draws)
    whole = write_variant(os.path.join(folder, "variants"), netlist, draws, "whole")
    print(f"draws = {sum(len(values) for values in draws.values())}")
    print(f"devices = {len(draws)}")
    if check:
        kit = spice.Corner(corner.name, corner.header, netlist, corner.seed)
        frozen = spice.Corner(corner.name, corner.header, whole, corner.seed, own_top=True)
        for name, value in compare(kit, frozen, os.path.join(folder, "compare")).items():
            print(f"{name} = {value:.6g}")
    return 0


CHECK_LIMITS = {"op_error_uv": 1.0, "current_error": TOLERANCE_RELATIVE, "gate_error": TOLERANCE_RELATIVE,
                "ac_error": TOLERANCE_RELATIVE}


def signoff_frozen(out, seeds, check, log):
    from tarmix import two_tone

    two_tone.signoff_sim([two_tone.CONFIG, "frozen", "--corner", "tt", "--samples", str(max(2, max(seeds))),
                          "-j", str(min(len(seeds), two_tone.MOST_JOBS)), "--out", out,
                          "-D", "frozen_seeds=" + ",".join(str(seed) for seed in seeds),
                          "-D", "frozen_check=" + ("--check" if check else "")], log)
    return {seed: os.path.join(out, "spec", "frozen", f"tt_sample_{seed}") for seed in seeds}


def check_section(tag, revision, folders):
    """The record's section of the comparison at each seed, and whether any figure missed its limit."""
    import datetime
    from tarmix import two_tone

    lines = [f"### {tag}, seeds {' '.join(str(seed) for seed in folders)}", "",
             f"Generated by `make frozen` (tarmix/frozen.py) from the cells of revision {revision} with the core from"
             f" its extraction, typical corner, on {datetime.date.today().isoformat()}.", "",
             "| seed | devices | drawn values | op and DAC, largest difference (uV) | LNTA current, relative"
             " | gate waveforms, relative | AC transfers, relative |", "|---|---|---|---|---|---|---|"]
    failed = False
    for seed, folder in folders.items():
        try:
            with open(os.path.join(folder, "command.log")) as log:
                figures = two_tone.read_figures(log.read(), ["devices", "draws", *CHECK_LIMITS])
        except (OSError, two_tone.TwoToneError) as error:
            failed = True
            lines.append(f"| {seed} | failed: {error} | | | | | |")
            continue
        failed |= any(figures[name] > limit for name, limit in CHECK_LIMITS.items())
        lines.append(f"| {seed} | {figures['devices']:g} | {figures['draws']:g} | {figures['op_error_uv']:.3g}"
                     f" | {figures['current_error']:.2g} | {figures['gate_error']:.2g} | {figures['ac_error']:.2g} |")
    limits = ", ".join(f"{name} {limit:g}" for name, limit in CHECK_LIMITS.items())
    lines += ["", f"Limits: {limits}. " + ("A figure misses its limit." if failed else "Every figure is inside its limit."),
              ""]
    return "\n".join(lines), failed


def main(argv=None):
    import argparse
    import shutil
    import sys
    from tarmix import two_tone

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("sample")
    command.add_argument("--seeds", default="", help="samples to freeze, all when empty")
    command.add_argument("--check", action="store_true", help="compare the frozen die with the sign-off's")
    command = commands.add_parser("record")
    command.add_argument("--tag", required=True)
    command.add_argument("--seeds", required=True)
    command.add_argument("--record")
    command = commands.add_parser("decompose")
    command.add_argument("--tag", required=True)
    command.add_argument("--seed", type=int, required=True)
    command.add_argument("--alone", default="", help="groups to keep alone, comma-separated")
    command.add_argument("--jobs", type=int, required=True)
    command.add_argument("--record")
    command = commands.add_parser("variants")
    command.add_argument("--base", required=True, help="a frozen bench's sample folder")
    command.add_argument("--alone", default="", help="groups to keep alone, comma-separated")
    for name in ("transistors", "model", "table"):
        command = commands.add_parser(name)
        command.add_argument("--base", required=True)
        command.add_argument("--names", required=True, help="variants, comma-separated")
        if name == "table":
            command.add_argument("--tag", required=True)
            command.add_argument("--seed", type=int, required=True)
            command.add_argument("--record")
        else:
            command.add_argument("--jobs", type=int, required=True)
    for name in ("decompose", "table"):
        commands.choices[name].add_argument("--per-code", default="30.631,31.753",
                                            help="transistors' step per code in uV on I and Q")
        commands.choices[name].add_argument("--per-code-source", default="the own effects of seed 4 in the"
                                            " blocker-step record of revision d967c31")
    args = parser.parse_args(argv)
    if hasattr(args, "base"):
        args.base = os.path.abspath(args.base)
    try:
        if args.command == "sample":
            return sample(args.seeds, args.check)
        if args.command == "record":
            seeds = parse_seeds(args.seeds)
            base = os.path.join(two_tone.RECORDS, "frozen", args.tag)
            os.makedirs(base, exist_ok=True)
            try:
                folders = signoff_frozen(os.path.join(base, "signoff"), seeds, True, os.path.join(base, "signoff.log"))
            except two_tone.TwoToneError as error:
                print(error, file=sys.stderr)
                folders = {seed: os.path.join(base, "signoff", "spec", "frozen", f"tt_sample_{seed}") for seed in seeds}
            text, failed = check_section(args.tag, two_tone.git_revision(), folders)
            two_tone.append(args.record, text)
            return 1 if failed else 0
        if args.command == "variants":
            draws = load_draws(os.path.join(args.base, "draws.json"))
            _, netlist = sample_corner(args.base)
            for name, nominal, alone in variants([word for word in args.alone.split(",") if word]):
                write_variant(os.path.join(args.base, "variants"), netlist, draws, name, nominal, alone)
                print(name)
            return 0
        if args.command == "decompose":
            base = os.path.join(two_tone.RECORDS, "decompose", args.tag)
            os.makedirs(base, exist_ok=True)
            folder = signoff_frozen(os.path.join(base, "signoff"), [args.seed], False,
                                    os.path.join(base, "signoff.log"))[args.seed]
            for name in ("header.spice", "netlist.spice", "draws.json"):
                shutil.copy(os.path.join(folder, name), base)
            chosen = variants([word for word in args.alone.split(",") if word])
            draws = load_draws(os.path.join(base, "draws.json"))
            for name, nominal, alone in chosen:
                write_variant(os.path.join(base, "variants"), os.path.join(base, "netlist.spice"), draws, name,
                              nominal, alone)
            names = [SIGN_OFF] + [name for name, _, _ in chosen]
            model_steps(base, names, min(2, args.jobs))
            transistor_steps(base, names, args.jobs)
            return write_table(args, base, names)
        names = [word for word in args.names.split(",") if word]
        if args.command == "table":
            return write_table(args, args.base, names)
        if args.command == "transistors":
            results, _ = transistor_steps(args.base, names, args.jobs)
            failed = 0
            for name, result in results.items():
                if isinstance(result, str):
                    print(f"{name}: failed: {result}")
                    failed = 1
                else:
                    print(f"{name}: step {result.step()} settling {result.settling()} drift {result.drift()}")
            return failed
        return model_steps(args.base, names, args.jobs)
    except (FrozenError, spice.SpiceError, two_tone.TwoToneError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def model_steps(base, names, jobs):
    """The model's step of each variant, builds side by side, appended to model_steps.json in base."""
    import concurrent.futures

    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(model_step, base, name) for name in names}
    failed = 0
    with open(os.path.join(base, "model_steps.json"), "a") as out:
        for name, future in futures.items():
            try:
                step = future.result()
            except Exception as error:
                print(f"{name}: failed: {error}")
                failed = 1
                continue
            print(f"{name}: step {step}")
            out.write(json.dumps({"name": name, "step_uv": step}) + "\n")
    return failed


def write_table(args, base, names):
    from tarmix import two_tone

    try:
        per_code = tuple(float(word) for word in args.per_code.split(","))
    except ValueError:
        raise FrozenError(f"{args.per_code!r} is not two numbers") from None
    if len(per_code) != 2 or min(per_code) <= 0:
        raise FrozenError("the step per code is two positive numbers, I then Q")
    command = ("`make decompose`" if args.command == "decompose" else
               "`python3 -m tarmix.frozen table` over the runs of its `transistors` and `model` commands")
    text, failed = decomposition_section(args.tag, two_tone.git_revision(), args.seed, base, names, per_code,
                                         args.per_code_source, command)
    two_tone.append(args.record, text)
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
