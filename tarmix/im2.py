"""Baseband IM2 of both paths against both trim codes, linearised.

A CW blocker of power P at the pin shifts each differential output by an IM2
term proportional to P. Near the trim range the shift is linear in both codes:

    v_i = (P / 1 mW) * (own_i * (code_i - zero_i) + cross_qi * (code_q - zero_q))
    v_q = (P / 1 mW) * (cross_iq * (code_i - zero_i) + own_q * (code_q - zero_q))

in volts, where (zero_i, zero_q) is the pair of real-valued codes at which both
shifts vanish. own_* and cross_* are volts per code at 1 mW. The model builds
this map from its own evaluation at three code pairs; the tester and the
logic testbenches take samples from it.
"""

import json
import math

CODES = range(32)
MID = 16


class Im2MapError(ValueError):
    pass


class LinearIm2:
    FIELDS = ("own_i", "own_q", "cross_iq", "cross_qi", "zero_i", "zero_q")

    def __init__(self, own_i, own_q, cross_iq, cross_qi, zero_i, zero_q):
        values = (own_i, own_q, cross_iq, cross_qi, zero_i, zero_q)
        if any(not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
            raise Im2MapError("every coefficient of the IM2 map must be a finite number")
        if own_i == 0 or own_q == 0:
            raise Im2MapError("a path whose own DAC does not move its IM2 cannot be trimmed")
        self.own_i, self.own_q = float(own_i), float(own_q)
        self.cross_iq, self.cross_qi = float(cross_iq), float(cross_qi)
        self.zero_i, self.zero_q = float(zero_i), float(zero_q)

    def shift(self, code_i, code_q, power_mw):
        """Output shifts (v_i, v_q) in volts for a blocker of power_mw at the pin."""
        for code in (code_i, code_q):
            if code not in CODES:
                raise Im2MapError(f"trim code {code} lies outside 0 to 31")
        di, dq = code_i - self.zero_i, code_q - self.zero_q
        return (power_mw * (self.own_i * di + self.cross_qi * dq),
                power_mw * (self.cross_iq * di + self.own_q * dq))

    def coupling_ratio(self):
        """Worse of the two cross-over-own ratios of the DACs."""
        return max(abs(self.cross_iq / self.own_i), abs(self.cross_qi / self.own_q))

    @classmethod
    def from_points(cls, shift):
        """Fit the map to a function shift(code_i, code_q) -> (v_i, v_q) at 1 mW.

        Three evaluations, at mid-scale and one code up on each DAC, fix the
        six coefficients of a linear map.
        """
        base = shift(MID, MID)
        up_i = shift(MID + 8, MID)
        up_q = shift(MID, MID + 8)
        a = (up_i[0] - base[0]) / 8.0
        c = (up_i[1] - base[1]) / 8.0
        b = (up_q[0] - base[0]) / 8.0
        d = (up_q[1] - base[1]) / 8.0
        det = a * d - b * c
        if det == 0 or not math.isfinite(det):
            raise Im2MapError("the IM2 map is singular, so no pair of codes cancels both paths")
        # solve a di + b dq = -base_i, c di + d dq = -base_q for the offsets from mid-scale
        di = (-base[0] * d + b * base[1]) / det
        dq = (-a * base[1] + c * base[0]) / det
        return cls(a, d, c, b, MID + di, MID + dq)

    def to_json(self):
        return json.dumps({name: getattr(self, name) for name in self.FIELDS})

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise Im2MapError(f"the IM2 map is not JSON: {error}") from None
        missing = [name for name in cls.FIELDS if name not in data]
        if missing:
            raise Im2MapError(f"the IM2 map lacks {', '.join(missing)}")
        return cls(*(data[name] for name in cls.FIELDS))
