"""ngspice runs for the command benches: a deck at one corner and seed, and its results."""

import glob
import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# lines that void a run's results
FAILURE = re.compile(r"^\s*(error\b|fatal\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|is not a valid .* line|unable to open|"
                     r"^\s*undefined parameter|too (few|many) parameters", re.I | re.M)


class SpiceError(RuntimeError):
    pass


class Corner:
    """Header and netlist of one corner and seed, as signoff hands them to a command."""

    def __init__(self, name, header, netlist, seed=None, own_top=False):
        self.name, self.header, self.netlist, self.seed = name, header, netlist, seed
        # a frozen die's netlist holds its own tarmix
        self.own_top = own_top

    @classmethod
    def from_environment(cls):
        try:
            header = open(os.environ["SIGNOFF_HEADER"]).read()
            netlist = os.environ["SIGNOFF_NETLIST"]
            name = os.environ["SIGNOFF_CORNER"]
        except (KeyError, OSError) as error:
            raise SpiceError(f"no corner from signoff: {error}") from None
        seed = os.environ.get("SIGNOFF_SEED") or None
        return cls(name, header, netlist, int(seed) if seed else None)

    def vdd(self):
        found = re.findall(r"^\.param vdd=(" + NUMBER + r")\s*$", self.header, re.M)
        if len(found) != 1:
            raise SpiceError(f"the header of {self.name} does not give vdd once")
        return float(found[0])

    def moved_to(self, name, process, vdd, temp, res, cap, hbt):
        """The same seed and netlist at another corner, from this header's lines."""
        header = self.header
        swaps = [
            (r"(cornerMOS[lh]v\.lib mos_)[a-z]+", rf"\g<1>{process}"),
            (r"(cornerRES\.lib res_)[a-z]+", rf"\g<1>{res}"),
            (r"(cornerCAP\.lib cap_)[a-z]+", rf"\g<1>{cap}"),
            (r"(cornerHBT\.lib hbt_)[a-z]+", rf"\g<1>{hbt}"),
            (r"(cornerDIO\.lib dio_)[a-z]+", rf"\g<1>{process if process in ('ss', 'ff') else 'tt'}"),
            (r"^\.temp .*$", f".temp {temp}"),
            (r"^\.param vdd=.*$", f".param vdd={vdd}"),
        ]
        for pattern, replacement in swaps:
            header, count = re.subn(pattern, replacement, header, flags=re.M)
            if count == 0:
                raise SpiceError(f"the header of {self.name} has no line for {pattern}")
        return Corner(name, header, self.netlist, self.seed, self.own_top)


def spiceinit(folder):
    """A start-up file beside the deck where signoff has not given one."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    osdi = sorted(glob.glob(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n")


def run(deck, folder, corner, params=None, name="run"):
    """Run a deck of benches/ at a corner in folder and return its log."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, deck)) as source:
        title, body = source.read().split("\n", 1)
    header = os.path.join(folder, f"{name}.header.spice")
    with open(header, "w") as out:
        out.write(corner.header)
    lines = [title, f".include {header}", f".include {corner.netlist}"]
    if not corner.own_top:
        lines.append(f".include {ROOT}/cells/tarmix.spice")
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    with open(os.path.join(folder, f"{name}.sp"), "w") as out:
        out.write("\n".join(lines) + "\n" + body.replace("$ROOT", ROOT))
    spiceinit(folder)
    log_path = os.path.join(folder, f"{name}.log")
    # notes on stderr would otherwise split printed lines
    with open(log_path, "w") as log, open(os.path.join(folder, f"{name}.err"), "w") as notes:
        # included decks name the project as $ROOT, which ngspice takes from the environment
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes,
                              env=dict(os.environ, ROOT=ROOT))
    text = open(log_path).read()
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} in {log_path}")
    failed = FAILURE.search(text) or FAILURE.search(open(os.path.join(folder, f"{name}.err")).read())
    if failed:
        raise SpiceError(f"{log_path}: {failed.group(0).strip()}")
    return text


def values(text, names):
    """Scalars printed as 'name = number', each exactly once."""
    found = {}
    for name in names:
        hits = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(" + NUMBER + r")\s*$", text, re.M | re.I)
        if len(hits) != 1:
            raise SpiceError(f"{name} is missing or repeated in the log")
        found[name] = float(hits[0])
    return found


def _columns(path):
    try:
        with open(path) as data:
            names = data.readline().split()
            rows = np.loadtxt(data, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"{path} cannot be read: {error}") from None
    if rows.shape[1] != len(names) or rows.shape[0] == 0 or not np.all(np.isfinite(rows)):
        raise SpiceError(f"{path} is garbled: {rows.shape[1]} columns under {len(names)} names")
    return names, rows


def table(path, columns):
    """Columns written by wrdata with wr_vecnames and wr_singlescale, by name."""
    names, rows = _columns(path)
    result = {}
    for name in columns:
        if name not in names:
            raise SpiceError(f"{path} has no column {name}")
        result[name] = rows[:, names.index(name)]
    return result


def complex_table(path):
    """Every column of a wrdata file of complex vectors, each written as real and imaginary under one name."""
    names, rows = _columns(path)
    result = {names[0]: rows[:, 0]}
    column = 1
    while column < len(names):
        if column + 1 >= len(names) or names[column + 1] != names[column]:
            raise SpiceError(f"{path}: column {names[column]} is not complex")
        result[names[column]] = rows[:, column] + 1j * rows[:, column + 1]
        column += 2
    return result
