import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge, RisingEdge, SimTimeoutError, ValueChange, with_timeout
from cocotb.utils import get_sim_time

from tarmix.im2 import LinearIm2
from tarmix.tester import Settings, Tester

CLOCK_PS = 16276
JOB_VARIABLE = "TARMIX_SEARCH_JOB"
MID = 16
STEPS = 5


class SearchTimeout(RuntimeError):
    pass


def step_clocks(settings):
    """Clocks of one search step: settle, accumulate, and three state changes."""
    return (settings.settle_count + settings.sample_count) * (settings.sample_gap + 1) + 3


def search_clocks(settings):
    return STEPS * step_clocks(settings)


class Harness:
    """Drives the trim search RTL from the tester, one sample a clock.

    Inputs are written without delay at the falling edge, half a clock ahead of
    the edge that samples them, and the clock is the simulator's own. With
    cocotb's Python clock and its default writes, which wait for a ReadWrite
    phase, a clock took about 50 us of CPU time in place of 17 us. The trim
    codes are followed by value changes, since reading both every clock costs
    about 9 us more.
    """

    def __init__(self, dut, tester):
        self.dut = dut
        self.tester = tester
        self.settings = tester.settings
        self.code_i = MID
        self.code_q = MID

    def write(self, name, value):
        getattr(self.dut, name).value = Immediate(value)

    async def begin(self):
        dut = self.dut
        Clock(dut.clk, CLOCK_PS, unit="ps", impl="gpi").start()
        idle = {"rst_n": 0, "start": 0, "paths": 0, "load": 0, "load_i": MID, "load_q": MID,
                "sample_count": self.settings.sample_count, "settle_count": self.settings.settle_count,
                "sample_valid": 0, "sample_i": 0, "sample_q": 0, "envelope": 0}
        for name, value in idle.items():
            self.write(name, value)
        for _ in range(2):
            await FallingEdge(dut.clk)
        self.write("rst_n", 1)
        self.code_i, self.code_q = self.codes()
        cocotb.start_soon(self._follow("trim_i", "code_i"))
        cocotb.start_soon(self._follow("trim_q", "code_q"))
        cocotb.start_soon(self._drive())
        await FallingEdge(dut.clk)

    def codes(self):
        return self.dut.trim_i.value.to_unsigned(), self.dut.trim_q.value.to_unsigned()

    async def _follow(self, name, attribute):
        handle = getattr(self.dut, name)
        while True:
            await ValueChange(handle)
            setattr(self, attribute, handle.value.to_unsigned())

    async def _drive(self):
        dut = self.dut
        edge = FallingEdge(dut.clk)
        gap = self.settings.sample_gap
        sample_i, sample_q = dut.sample_i, dut.sample_q
        envelope_now = valid_now = None
        phase = 0
        while True:
            await edge
            envelope, value_i, value_q = self.tester.step(self.code_i, self.code_q)
            sample_i.value = Immediate(value_i)
            sample_q.value = Immediate(value_q)
            if envelope != envelope_now:
                envelope_now = envelope
                self.write("envelope", envelope)
            valid = 1 if phase == 0 else 0
            if valid != valid_now:
                valid_now = valid
                self.write("sample_valid", valid)
            phase = 0 if phase == gap else phase + 1

    async def pulse(self, *names):
        """Raise inputs for one clock; returns the time of the rising edge that samples them."""
        await FallingEdge(self.dut.clk)
        for name in names:
            self.write(name, 1)
        sampled = get_sim_time("ps") + CLOCK_PS // 2
        await FallingEdge(self.dut.clk)
        for name in names:
            self.write(name, 0)
        return sampled

    async def load(self, code_i, code_q):
        self.write("load_i", code_i)
        self.write("load_q", code_q)
        await self.pulse("load")

    async def start(self, paths):
        self.write("paths", paths)
        return await self.pulse("start")

    async def wait_done(self, started, limit):
        """Clocks from the edge at started to the edge that raises done, raising past limit clocks."""
        if self.dut.done.value != 1:
            try:
                await with_timeout(RisingEdge(self.dut.done), limit * CLOCK_PS, "ps")
            except SimTimeoutError:
                raise SearchTimeout(f"the search did not end within {limit} clocks") from None
        return round((get_sim_time("ps") - started) / CLOCK_PS)

    async def search(self, paths):
        started = await self.start(paths)
        clocks = await self.wait_done(started, 2 * search_clocks(self.settings) + 16)
        code_i, code_q = self.codes()
        return {"paths": paths, "code_i": code_i, "code_q": code_q, "clocks": clocks}


@cocotb.test()
async def search(dut):
    with open(os.environ[JOB_VARIABLE]) as handle:
        job = json.load(handle)
    tester = Tester(LinearIm2(**job["map"]), Settings.from_dict(job["settings"]))
    harness = Harness(dut, tester)
    await harness.begin()

    if job["load"] is not None:
        await harness.load(*job["load"])
    passes = []
    for paths in job["passes"]:
        passes.append(await harness.search(paths))

    result = {"code_i": passes[-1]["code_i"], "code_q": passes[-1]["code_q"],
              "clocks": sum(one["clocks"] for one in passes), "passes": passes}
    with open(job["result"], "w") as handle:
        json.dump(result, handle, indent=1)
