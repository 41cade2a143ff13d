import json

import numpy as np
import pytest

from model.corner import read_corner
from model.equations import Die, ModelInputError, from_figures
from model.population import Spread, model_errors, worst_case, yield_within

LSB = 0.4
BINARY = tuple(LSB * 2**index for index in range(6))
CASES = "tests/cases/model"


def die(offset_lsb, bits=BINARY, systematic=0.0, comparator=0.0):
    return Die(offset_lsb * LSB, bits, systematic, 470.0, comparator)


# e(c) = (c - 32 + 5.5) LSB crosses zero at 26.5, so the search keeps every code up to 26 and ends 0.5 LSB below
def test_offset_of_five_and_a_half_lsb_ends_on_code_26():
    known = die(5.5)
    assert known.search() == 26
    assert known.trimmed_error_mv() == pytest.approx(-0.2, abs=1e-9)


def test_negative_offset_ends_on_code_37():
    known = die(-5.5)
    assert known.search() == 37
    assert known.trimmed_error_mv() == pytest.approx(-0.2, abs=1e-9)


# bit 3 at 16 LSB: trials 32 (+5.5 LSB) and 24 (+5.5) are cleared and 16 (-10.5), 20, 22 and 23 kept, so the
# search stops on 23 with e = -3.5 LSB, where the true weights end on 26 at -0.5 LSB
def test_doubled_bit_weight_moves_code_and_error():
    doubled = list(BINARY)
    doubled[3] *= 2
    faulty = die(5.5, bits=tuple(doubled))
    assert faulty.error_mv(24) == pytest.approx(5.5 * LSB)
    assert faulty.search() == 23
    assert faulty.trimmed_error_mv() == pytest.approx(-3.5 * LSB)


# a search that kept bits on the wrong sense would climb from a negative error: every trial code is checked
def test_calibration_sign():
    known = die(5.5)
    assert known.decision(26) and not known.decision(27)
    assert known.difference_mv(26) == pytest.approx(470.0 * 0.5 * LSB)
    wrong_sign = Die(known.untrimmed_mv, BINARY, 0.0, 470.0)
    assert Die(-known.untrimmed_mv, BINARY, 0.0, 470.0).search() == 37
    assert wrong_sign.search() == 26


def test_systematic_and_comparator_shift_the_balance():
    # s = +1 LSB moves the balance one code up; a comparator offset of gain * 1 LSB moves it one code down
    assert die(5.5, systematic=LSB).search() == 27
    assert die(5.5, comparator=470.0 * LSB).search() == 25


def test_from_figures_brackets_the_balance():
    # differences of +94 and -94 mV at codes 26 and 27 put the balance half way, where e is 0
    built = from_figures(5.5 * LSB, BINARY, 26, 94.0, -94.0)
    assert built.systematic_mv == pytest.approx(0.0, abs=1e-12)
    assert built.gain == pytest.approx(188.0 / LSB)
    # unequal differences: a quarter of the way from code 26
    quarter = from_figures(5.5 * LSB, BINARY, 26, 47.0, -141.0)
    assert quarter.systematic_mv == pytest.approx(-0.5 * LSB + 0.25 * LSB)


@pytest.mark.parametrize("above, below", [(-1.0, -5.0), (5.0, 1.0)])
def test_from_figures_rejects_an_unbracketed_balance(above, below):
    with pytest.raises(ModelInputError, match="bracket"):
        from_figures(0.0, BINARY, 26, above, below)


def test_from_figures_rejects_full_scale():
    with pytest.raises(ModelInputError, match="no code above"):
        from_figures(0.0, BINARY, 63, 5.0, -5.0)


def test_population_equals_single_dies():
    offsets = np.array([5.5, -5.5, 0.3, 9.9]) * LSB
    population = Die(offsets, BINARY, 0.0, 470.0)
    singles = [Die(offset, BINARY, 0.0, 470.0).trimmed_error_mv() for offset in offsets]
    assert population.trimmed_error_mv() == pytest.approx(singles)


def test_known_corner_file():
    corner = read_corner(f"{CASES}/known_die.json")
    (only,) = corner.dies
    assert corner.seeds == (1,)
    assert corner.noise_uvrms == 90.0
    assert only.search() == 26
    assert only.trimmed_error_mv() == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("absent.json", "cannot be read"),
    ("truncated.json", "not JSON"),
    ("missing_key.json", "missing cal_below_mv"),
    ("five_bits.json", "6 weights"),
])
def test_bad_corner_file_fails(name, message):
    with pytest.raises(ModelInputError, match=message):
        read_corner(f"{CASES}/{name}")


def test_non_number_fails(tmp_path):
    data = json.loads(open(f"{CASES}/known_die.json").read())
    data["dies"][0]["untrimmed_mv"] = "2.2"
    path = tmp_path / "text.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelInputError, match="not a finite number"):
        read_corner(path)


def test_worst_case_in_either_order():
    cases = [("slow 2.5 V", -0.61), ("slow 3.6 V", 0.58), ("slow 3.0 V", 0.2)]
    assert worst_case(cases) == ("slow 2.5 V", -0.61)
    assert worst_case(reversed(cases)) == ("slow 2.5 V", -0.61)
    tied = [("b", 0.5), ("a", -0.5)]
    assert worst_case(tied) == worst_case(list(reversed(tied))) == ("a", -0.5)


def corner_file(path, vdd, offsets_lsb, seeds):
    # an offset of k + 0.5 LSB balances half way between codes 31 - k and 32 - k, so the systematic term is 0
    records = []
    for seed, offset in zip(seeds, offsets_lsb):
        records.append({"seed": seed, "untrimmed_mv": offset * LSB, "bit_mv": list(BINARY),
                        "cal_code": int(31 - (offset - 0.5)), "cal_above_mv": 94.0, "cal_below_mv": -94.0,
                        "comparator_mv": 0.0})
    path.write_text(json.dumps({"corner": "slow", "vdd": vdd, "temp": -40, "source": "typed in",
                                "noise_uvrms": 88.0, "dies": records}))
    return read_corner(path)


def test_yield_same_in_either_order(tmp_path):
    low = corner_file(tmp_path / "low.json", 2.5, (4.5, 6.5), (1, 2))
    high = corner_file(tmp_path / "high.json", 3.6, (1.5, 3.5), (1, 2))
    supplies = [2.5, 3.05, 3.6]
    forward = model_errors([low, high], supplies, 2000, 7)
    backward = model_errors([high, low], supplies, 2000, 7)
    assert np.array_equal(forward, backward)
    # with no systematic spread the trim leaves every model die between -1 and 0 LSB at every supply
    assert forward.min() >= -LSB - 1e-9 and forward.max() <= 1e-9
    assert yield_within(forward, 4.0) == 1.0
    assert yield_within(forward, 0.04) < 0.5


def test_yield_needs_two_supplies(tmp_path):
    low = corner_file(tmp_path / "low.json", 2.5, (4.5, 6.5), (1, 2))
    with pytest.raises(ModelInputError, match="two corner files"):
        model_errors([low], [2.5], 10, 1)
    with pytest.raises(ModelInputError, match="outside"):
        model_errors([low, corner_file(tmp_path / "high.json", 3.6, (1.5, 3.5), (1, 2))], [4.0], 10, 1)
