import glob
import json
import os

import cocotb
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge, Timer

from tarmix.im2 import CODES, LinearIm2
from tarmix.search_harness import CLOCK_PS, MID, STEPS, Harness, search_clocks
from tarmix.tester import Settings, Tester

CASES_VARIABLE = "TRIM_BENCH_CASES"
RISING_VARIABLE = "TRIM_BENCH_RISING"


def load_cases():
    rising = int(os.environ[RISING_VARIABLE])
    cases = []
    for path in sorted(glob.glob(os.path.join(os.environ[CASES_VARIABLE], "*.json"))):
        with open(path) as handle:
            case = json.load(handle)
        if case.get("rising", 1) == rising:
            name = os.path.splitext(os.path.basename(path))[0]
            cases.append(cocotb.Param(value=case, name=name))
    if not cases:
        raise RuntimeError(f"no logic case for RISING = {rising}")
    return cases


class Checks:
    """Runs the steps of one case and collects the checks that fail."""

    def __init__(self, dut, case):
        self.dut = dut
        self.im2 = LinearIm2(**case["map"])
        self.settings = Settings.from_dict(case.get("settings", {}))
        self.harness = Harness(dut, Tester(self.im2, self.settings))
        self.failed = []

    def check(self, condition, message):
        if not condition:
            self.failed.append(message)
            self.dut._log.error("check failed: %s", message)

    def check_state(self, busy, done, where):
        state = (str(self.dut.busy.value), str(self.dut.done.value))
        self.check(state == (str(busy), str(done)), f"{where}: busy, done read {state}, expected {busy}, {done}")

    def check_codes(self, code_i, code_q, where):
        """Compare the codes on the pins; a code given as None is not compared."""
        codes = self.harness.codes()
        expected = tuple(code if code is not None else now for code, now in zip((code_i, code_q), codes))
        self.check(codes == expected, f"{where}: codes {codes}, expected {code_i}, {code_q}")

    async def search(self, paths):
        result = await self.harness.search(paths)
        expected = search_clocks(self.settings)
        gap = self.settings.sample_gap
        if gap == 0:
            self.check(result["clocks"] == expected,
                       f"search of paths {paths} took {result['clocks']} clocks, expected {expected}")
        else:
            slack = STEPS * (gap + 1)
            self.check(abs(result["clocks"] - expected) <= slack,
                       f"search of paths {paths} took {result['clocks']} clocks, expected {expected} +- {slack}")
        self.dut._log.info("search of paths %d: codes %d, %d in %d clocks",
                           paths, result["code_i"], result["code_q"], result["clocks"])
        await FallingEdge(self.dut.clk)
        self.check_state(0, 1, f"after the search of paths {paths}")

    async def load(self, code_i, code_q):
        await self.harness.load(code_i, code_q)
        self.check_codes(code_i, code_q, "after load")
        self.check_state(0, 0, "after load")

    async def reset(self):
        # assert between edges, since the reset must not wait for the clock
        await FallingEdge(self.dut.clk)
        await Timer(CLOCK_PS // 4, "ps")
        self.harness.write("rst_n", 0)
        await Timer(1, "ps")
        self.check_codes(MID, MID, "in reset")
        self.check_state(0, 0, "in reset")
        for _ in range(3):
            await FallingEdge(self.dut.clk)
        self.harness.write("rst_n", 1)
        for _ in range(4):
            await FallingEdge(self.dut.clk)
        self.check_codes(MID, MID, "after reset")
        self.check_state(0, 0, "after reset")

    def near_zero(self, paths):
        codes = self.harness.codes()
        zeros = (self.im2.zero_i, self.im2.zero_q)
        for bit, name in enumerate("IQ"):
            if paths >> bit & 1:
                target = min(max(zeros[bit], CODES[0]), CODES[-1])
                self.check(abs(codes[bit] - target) <= 1,
                           f"path {name} searched to {codes[bit]}, more than one code from its zero {zeros[bit]}")

    async def run(self, steps):
        await self.harness.begin()
        for step in steps:
            action, *arguments = step
            if action == "search":
                await self.search(*arguments)
            elif action == "start":
                await self.harness.start(*arguments)
            elif action == "wait":
                await Timer(arguments[0] * CLOCK_PS, "ps")
            elif action == "load":
                await self.load(*arguments)
            elif action == "load_and_start":
                code_i, code_q, paths = arguments
                self.harness.write("load_i", code_i)
                self.harness.write("load_q", code_q)
                self.harness.write("paths", paths)
                await self.harness.pulse("load", "start")
            elif action == "reset":
                await self.reset()
            elif action == "codes":
                self.check_codes(*arguments, "step " + json.dumps(step))
            elif action == "state":
                self.check_state(*arguments, "step " + json.dumps(step))
            elif action == "near_zero":
                self.near_zero(*arguments)
            else:
                raise ValueError(f"unknown step {step}")


@cocotb.test()
@cocotb.parametrize(case=load_cases())
async def case(dut, case):
    checks = Checks(dut, case)
    await checks.run(case["steps"])
    assert not checks.failed, "; ".join(checks.failed)
