"""Trim of one die: closed-loop error against code, the calibration point and the search.

Every voltage is in mV. The closed-loop error at 1 mA rises with the code, by the weight of each bit that is
set, from its value at mid-scale (code 32, no trim):

    e(c) = u + sum_i (b_i(c) - b_i(32)) * w_i

At the calibration point (hold asserted, both inputs at VREF) the comparator sees the amplifier output against
the diode node, which falls as the code rises:

    d(c) = a * (s - e(c))

where a is the gain from the input to that difference and s, the systematic term, is the closed-loop error of the
code at which the two nodes balance. The search keeps a bit while d(c) > v_cmp, the comparator's own offset, so it
ends on the highest code with e(c) < s - v_cmp / a, and the error after trim is e of that code.
"""

from dataclasses import dataclass

import numpy as np

BITS = 6
MID_SCALE = 1 << (BITS - 1)
FULL_SCALE = (1 << BITS) - 1


class ModelInputError(ValueError):
    """A parameter that the model cannot use."""


def bit(code, index):
    return (code >> index) & 1


def plain(value):
    """A 0-d result back to a Python number; a die population stays an array."""
    return value.item() if isinstance(value, np.ndarray) and value.ndim == 0 else value


@dataclass(frozen=True)
class Die:
    """One die, or a population when the fields are arrays of equal length."""

    untrimmed_mv: float
    bit_mv: tuple
    systematic_mv: float
    gain: float
    comparator_mv: float = 0.0

    def __post_init__(self):
        if len(self.bit_mv) != BITS:
            raise ModelInputError(f"{len(self.bit_mv)} bit weights, expected {BITS}")
        if np.any(np.asarray(self.gain) <= 0):
            raise ModelInputError(f"calibration gain {self.gain} is not positive")

    def error_mv(self, code):
        """Closed-loop output error at 1 mA with the given code."""
        if np.any(np.asarray(code) < 0) or np.any(np.asarray(code) > FULL_SCALE):
            raise ModelInputError(f"code {code} outside 0 to {FULL_SCALE}")
        trim = sum((bit(code, index) - bit(MID_SCALE, index)) * weight
                   for index, weight in enumerate(self.bit_mv))
        return plain(self.untrimmed_mv + trim)

    def difference_mv(self, code):
        """Amplifier output less the diode node at the calibration point."""
        return self.gain * (self.systematic_mv - self.error_mv(code))

    def decision(self, code):
        """The comparator's decision on a trial code: True keeps the bit."""
        return self.difference_mv(code) > self.comparator_mv

    def search(self):
        """Successive approximation from the MSB, one trial a bit."""
        code = np.zeros(np.shape(self.untrimmed_mv), dtype=int)
        for index in reversed(range(BITS)):
            trial = code | (1 << index)
            code = np.where(self.decision(trial), trial, code)
        return plain(code)

    def trimmed_error_mv(self):
        return self.error_mv(self.search())


def from_figures(untrimmed_mv, bit_mv, cal_code, cal_above_mv, cal_below_mv, comparator_mv=0.0):
    """A die from the offset bench's figures.

    The bench runs the search at the calibration point as operating points and reports the difference at the last
    kept code (at or above zero) and at the code above it (below zero). The balance lies between the two, and its
    closed-loop error is the systematic term.
    """
    bit_mv = tuple(float(weight) for weight in bit_mv)
    if len(bit_mv) != BITS:
        raise ModelInputError(f"{len(bit_mv)} bit weights, expected {BITS}")
    if not 0 <= cal_code < FULL_SCALE:
        raise ModelInputError(f"calibration code {cal_code} leaves no code above it, so the balance is not bracketed")
    if cal_above_mv < 0 or cal_below_mv >= 0:
        raise ModelInputError(f"differences {cal_above_mv} and {cal_below_mv} mV do not bracket the balance")

    bare = Die(untrimmed_mv, bit_mv, 0.0, 1.0)
    low = bare.error_mv(cal_code)
    high = bare.error_mv(cal_code + 1)
    if high <= low:
        raise ModelInputError(f"error does not rise from code {cal_code} to {cal_code + 1}")
    span = cal_above_mv - cal_below_mv
    fraction = cal_above_mv / span
    systematic_mv = low + fraction * (high - low)
    gain = span / (high - low)
    return Die(untrimmed_mv, bit_mv, systematic_mv, gain, comparator_mv)
