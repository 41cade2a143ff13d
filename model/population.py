"""Spread of the dies at a corner, model dies drawn from it, and their yield over the supply range.

Each model die draws its error before trim, its bit weights and its comparator's offset. The error and weights
follow the mean and sigma of the seeds' staircases, the comparator its nominal offset and the sigma of the seeds'
offsets. The systematic term and gain are the nominal die's. A model die keeps one normal draw for each quantity
across the supply range, because the supply moves each die's offset but not its mismatch. Means and sigmas are
interpolated linearly in VIN between the two ends that were simulated, and the die is calibrated again at every
supply, as it is after each enable.
"""

from dataclasses import dataclass

import numpy as np

from .equations import BITS, Die, ModelInputError


@dataclass(frozen=True)
class Spread:
    vdd: float
    offset_mean: float
    offset_sigma: float
    bit_mean: tuple
    bit_sigma: tuple
    systematic: float
    gain: float
    comparator_mean: float
    comparator_sigma: float
    noise_uvrms: float
    count: int


def sigma(values):
    return float(np.std(values, ddof=1)) if len(values) > 1 else 0.0


def spread(corner):
    dies = corner.dies
    if len(dies) < 2:
        raise ModelInputError(f"{corner.path}: a spread needs at least two dies, found {len(dies)}")
    offsets = [die.untrimmed_mv for die in dies]
    bits = np.array([die.bit_mv for die in dies])
    comparator = corner.comparator_mv
    return Spread(
        vdd=corner.vdd,
        offset_mean=float(np.mean(offsets)),
        offset_sigma=sigma(offsets),
        bit_mean=tuple(float(value) for value in bits.mean(axis=0)),
        bit_sigma=tuple(sigma(bits[:, index]) for index in range(BITS)),
        systematic=corner.balance.systematic_mv,
        gain=corner.balance.gain,
        comparator_mean=corner.nominal_comparator_mv,
        comparator_sigma=sigma(comparator),
        noise_uvrms=corner.noise_uvrms,
        count=len(dies),
    )


def ends(corners):
    """The two supply ends of one corner, lowest VIN first, whatever order they came in."""
    if len(corners) != 2:
        raise ModelInputError(f"the supply range needs two corner files, found {len(corners)}")
    low, high = sorted(corners, key=lambda corner: corner.vdd)
    if low.vdd == high.vdd:
        raise ModelInputError(f"both corner files are at {low.vdd} V")
    if low.corner != high.corner or low.temp != high.temp:
        raise ModelInputError(f"{low.path} and {high.path} are not the same corner at two supplies")
    return spread(low), spread(high)


def at_supply(low, high, vdd, name):
    fraction = (vdd - low.vdd)/(high.vdd - low.vdd)
    start, stop = getattr(low, name), getattr(high, name)
    if isinstance(start, tuple):
        return tuple(a + fraction*(b - a) for a, b in zip(start, stop))
    return start + fraction*(stop - start)


def model_errors(corners, supplies, count, seed):
    """Error after trim of count model dies at each supply; an array of shape (count, len(supplies))."""
    low, high = ends(corners)
    for vdd in supplies:
        if not low.vdd <= vdd <= high.vdd:
            raise ModelInputError(f"supply {vdd} V lies outside the simulated {low.vdd} to {high.vdd} V")
    generator = np.random.default_rng(seed)
    offset_draw = generator.standard_normal(count)
    bit_draw = generator.standard_normal((BITS, count))
    comparator_draw = generator.standard_normal(count)

    errors = np.empty((count, len(supplies)))
    for column, vdd in enumerate(supplies):
        value = lambda name: at_supply(low, high, vdd, name)
        bit_mean, bit_sigma = value("bit_mean"), value("bit_sigma")
        dies = Die(
            untrimmed_mv=value("offset_mean") + value("offset_sigma")*offset_draw,
            bit_mv=tuple(bit_mean[index] + bit_sigma[index]*bit_draw[index] for index in range(BITS)),
            systematic_mv=value("systematic"),
            gain=value("gain"),
            comparator_mv=value("comparator_mean") + value("comparator_sigma")*comparator_draw,
        )
        errors[:, column] = dies.trimmed_error_mv()
    return errors


def yield_within(errors, limit_mv):
    """Share of model dies whose error stays within the limit at every supply."""
    return float(np.mean(np.all(np.abs(errors) <= limit_mv, axis=1)))


def worst_case(cases):
    """The case of largest error magnitude from (label, error_mv) pairs; ties go to the first label in order."""
    cases = list(cases)
    if not cases:
        raise ModelInputError("no cases to choose a worst from")
    return max(sorted(cases), key=lambda case: abs(case[1]))
