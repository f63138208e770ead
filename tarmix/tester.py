"""Production tester stimulus and baseband ADC capture for the trim search."""

import dataclasses
import math

import numpy as np

CLOCK_HZ = 61.44e6
ADC_BITS = 12
FULL_SCALE_V = 0.4
LSB_V = 2 * FULL_SCALE_V / 2**ADC_BITS
ADC_MIN = -(2 ** (ADC_BITS - 1))
ADC_MAX = 2 ** (ADC_BITS - 1) - 1
MAX_SAMPLE_COUNT = 2**20
MAX_SETTLE_COUNT = 2**12
NOISE_BLOCK = 4096


class SettingsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Settings:
    # production run
    blocker_dbm: float = -20.0
    envelope_period: int = 1024
    sample_count: int = 65536
    settle_count: int = 256
    noise_v: float = 100e-6

    # output offset, TIA pole, noise seed, and clocks without sample_valid after each sample
    offset_i_v: float = 0.0
    offset_q_v: float = 0.0
    pole_hz: float = 4e6
    seed: int = 1
    sample_gap: int = 0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SettingsError(f"tester setting {field.name} must be a finite number")
        for name in ("envelope_period", "sample_count", "settle_count", "seed", "sample_gap"):
            if not isinstance(getattr(self, name), int):
                raise SettingsError(f"tester setting {name} must be a whole number")
        if self.envelope_period < 2 or self.envelope_period % 2:
            raise SettingsError("the envelope period must be an even number of samples")
        if not 1 <= self.sample_count <= MAX_SAMPLE_COUNT:
            raise SettingsError(f"the sample count must lie in 1 to {MAX_SAMPLE_COUNT}")
        if not 0 <= self.settle_count <= MAX_SETTLE_COUNT:
            raise SettingsError(f"the settle count must lie in 0 to {MAX_SETTLE_COUNT}")
        if self.noise_v < 0 or self.pole_hz <= 0 or self.sample_gap < 0 or self.seed < 0:
            raise SettingsError("noise, gap and seed must not be negative, and the pole must be positive")

    @classmethod
    def from_dict(cls, values):
        unknown = set(values) - {field.name for field in dataclasses.fields(cls)}
        if unknown:
            raise SettingsError(f"unknown tester settings: {', '.join(sorted(unknown))}")
        return cls(**values)

    def to_dict(self):
        return dataclasses.asdict(self)


def quantise(volts):
    """ADC code of a differential voltage, rounded and clipped to 12 bits."""
    return min(ADC_MAX, max(ADC_MIN, round(volts / LSB_V)))


class Tester:
    """One clock at a time: the envelope bit and both ADC samples for the codes on the trim pins.

    The blocker is on for the first half of each envelope period. The IM2 step
    reaches the ADC through the TIA's baseband pole, one first-order section
    updated once a clock.
    """

    def __init__(self, im2, settings=Settings()):
        self.im2 = im2
        self.settings = settings
        self.power_mw = 10 ** (settings.blocker_dbm / 10)
        self.alpha = 1 - math.exp(-2 * math.pi * settings.pole_hz / CLOCK_HZ)
        self.rng = np.random.default_rng(settings.seed)
        self.clock = 0
        self.filtered = (0.0, 0.0)
        self.noise = []
        self.shifts = {}

    def _shift(self, code_i, code_q):
        key = (code_i, code_q)
        if key not in self.shifts:
            self.shifts[key] = self.im2.shift(code_i, code_q, self.power_mw)
        return self.shifts[key]

    def _noise(self):
        if not self.noise:
            block = self.rng.normal(0.0, self.settings.noise_v, size=(NOISE_BLOCK, 2))
            self.noise = block.tolist()
            self.noise.reverse()
        return self.noise.pop()

    def step(self, code_i, code_q):
        period = self.settings.envelope_period
        envelope = 1 if self.clock % period < period // 2 else 0
        self.clock += 1

        target = self._shift(code_i, code_q) if envelope else (0.0, 0.0)
        filtered = tuple(old + self.alpha * (new - old) for old, new in zip(self.filtered, target))
        self.filtered = filtered

        noise_i, noise_q = self._noise()
        sample_i = quantise(filtered[0] + self.settings.offset_i_v + noise_i)
        sample_q = quantise(filtered[1] + self.settings.offset_q_v + noise_q)
        return envelope, sample_i, sample_q
