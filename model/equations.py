"""Trim of one die: closed-loop error against code, the calibration point and the search.

Every voltage is in mV. The closed-loop error at 1 mA rises with the code, by the weight of each bit that is
set, from its value at mid-scale (code 32, no trim):

    e(c) = u + sum_i (b_i(c) - b_i(32)) * w_i

At the calibration point (hold asserted, both inputs at VREF) the comparator sees the amplifier output against
the diode node, which falls as the code rises:

    d(c) = a * (s - e(c))

where a is the gain from the input to that difference and s, the systematic term, is the closed-loop error of the
code at which the two nodes balance. Both come from the nominal die at the same corner, and u and the bit weights
w_i from the die's own staircase. The search keeps a bit while d(c) > v_cmp, the comparator's own offset, so it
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


@dataclass(frozen=True)
class Balance:
    """The nominal die at the calibration point, from the nominal deck.

    During hold the difference is above_mv at the code and below_mv at the code above it, so the balance lies
    between the two, where the closed loop's error runs from low_mv to high_mv. The systematic term is the error
    at the balance, and the gain is the rise of the difference against the fall of the error across the step.
    """

    code: int
    above_mv: float
    below_mv: float
    low_mv: float
    high_mv: float

    def __post_init__(self):
        if not 0 <= self.code < FULL_SCALE:
            raise ModelInputError(f"calibration code {self.code} leaves no code above it, so the balance is not "
                                  f"bracketed")
        if self.above_mv < 0 or self.below_mv >= 0:
            raise ModelInputError(f"differences {self.above_mv} and {self.below_mv} mV do not bracket the balance")
        if self.high_mv <= self.low_mv:
            raise ModelInputError(f"error does not rise from code {self.code} to {self.code + 1}")

    @property
    def systematic_mv(self):
        fraction = self.above_mv/(self.above_mv - self.below_mv)
        return self.low_mv + fraction*(self.high_mv - self.low_mv)

    @property
    def gain(self):
        return (self.above_mv - self.below_mv)/(self.high_mv - self.low_mv)


def predict(untrimmed_mv, bit_mv, balance, comparator_mv):
    """A die from its own staircase, with the nominal die's balance and comparator."""
    return Die(untrimmed_mv, tuple(float(weight) for weight in bit_mv), balance.systematic_mv, balance.gain,
               comparator_mv)


def compare(model, code, error_mv):
    """The model's code and error beside the transistors' code and error after trim."""
    model_code = model.search()
    model_error = model.trimmed_error_mv()
    return {"model_code": model_code, "code_match": int(model_code == code), "model_error_mv": model_error,
            "error_difference_mv": model_error - error_mv, "agreement_mv": abs(model_error - error_mv)}
