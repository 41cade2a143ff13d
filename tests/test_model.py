import importlib.util
import json
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT

from model.corner import read_corner
from model.equations import Balance, Die, ModelInputError, compare, predict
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


def test_balance_of_the_nominal_die():
    # differences of +94 and -94 mV at codes 26 and 27 put the balance half way, where e is 0
    even = Balance(26, 94.0, -94.0, -0.5 * LSB, 0.5 * LSB)
    assert even.systematic_mv == pytest.approx(0.0, abs=1e-12)
    assert even.gain == pytest.approx(188.0 / LSB)
    # unequal differences: a quarter of the way from code 26
    quarter = Balance(26, 47.0, -141.0, -0.5 * LSB, 0.5 * LSB)
    assert quarter.systematic_mv == pytest.approx(-0.25 * LSB)
    swapped = Balance(26, 141.0, -47.0, -0.5 * LSB, 0.5 * LSB)
    assert swapped.systematic_mv == pytest.approx(0.25 * LSB)


@pytest.mark.parametrize("above, below", [(-1.0, -5.0), (5.0, 1.0)])
def test_unbracketed_balance_fails(above, below):
    with pytest.raises(ModelInputError, match="bracket"):
        Balance(26, above, below, 0.0, LSB)


def test_balance_at_full_scale_fails():
    with pytest.raises(ModelInputError, match="no code above"):
        Balance(63, 5.0, -5.0, 0.0, LSB)


def test_falling_error_fails():
    with pytest.raises(ModelInputError, match="does not rise"):
        Balance(26, 5.0, -5.0, LSB, 0.0)


def test_prediction_takes_the_nominal_terms():
    nominal = Balance(31, 94.0, -94.0, -0.2, 0.2)
    predicted = predict(5.5 * LSB, BINARY, nominal, 0.0)
    assert predicted.systematic_mv == pytest.approx(0.0, abs=1e-12)
    assert predicted.gain == pytest.approx(470.0)
    assert predicted.search() == 26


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
    assert corner.comparator_mv == (200.0,)
    # the die's own comparator, 200 mV or one LSB at the input, would end the search on 25
    assert only.comparator_mv == 0.0
    assert only.search() == 26
    assert only.trimmed_error_mv() == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("absent.json", "cannot be read"),
    ("truncated.json", "not JSON"),
    ("missing_key.json", "missing below_mv"),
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
    # the nominal die balances half way between codes 31 and 32 at zero error, so the systematic term is 0
    records = [{"seed": seed, "untrimmed_mv": offset * LSB, "bit_mv": list(BINARY), "comparator_mv": 0.0}
               for seed, offset in zip(seeds, offsets_lsb)]
    nominal = {"cal_code": 31, "above_mv": 94.0, "below_mv": -94.0, "low_mv": -0.5 * LSB, "high_mv": 0.5 * LSB,
               "comparator_mv": 0.0}
    path.write_text(json.dumps({"corner": "slow", "vdd": vdd, "temp": -40, "source": "typed in",
                                "noise_uvrms": 88.0, "nominal": nominal, "dies": records}))
    return read_corner(path)


def test_yield_same_in_either_order(tmp_path):
    low = corner_file(tmp_path / "low.json", 2.5, (4.5, 6.5), (1, 2))
    high = corner_file(tmp_path / "high.json", 3.6, (1.5, 3.5), (1, 2))
    supplies = [2.5, 3.05, 3.6]
    forward = model_errors([low, high], supplies, 2000, 7)
    backward = model_errors([high, low], supplies, 2000, 7)
    assert np.array_equal(forward, backward)
    # with the comparator at zero for every die the trim leaves every model die between -1 and 0 LSB at every supply
    assert forward.min() >= -LSB - 1e-9 and forward.max() <= 1e-9
    assert yield_within(forward, 4.0) == 1.0
    assert yield_within(forward, 0.04) < 0.5


def test_yield_needs_two_supplies(tmp_path):
    low = corner_file(tmp_path / "low.json", 2.5, (4.5, 6.5), (1, 2))
    with pytest.raises(ModelInputError, match="two corner files"):
        model_errors([low], [2.5], 10, 1)
    with pytest.raises(ModelInputError, match="outside"):
        model_errors([low, corner_file(tmp_path / "high.json", 3.6, (1.5, 3.5), (1, 2))], [4.0], 10, 1)


# a population of known answer: binary weights of 0.4 mV, and a nominal die whose balance lies half way between
# codes 32 and 33 at zero error before trim, so that the systematic term is +0.5 LSB. an offset of k + f LSB ends on
# code 32 - k with f LSB left when f < 0.5, and on 31 - k with f - 1 LSB left when f > 0.5
NOMINAL = Balance(32, 94.0, -94.0, 0.0, LSB)
POPULATION = [  # offset, error after trim (LSB), code
    (-6.35, -0.35, 38), (-5.8, 0.2, 38), (-4.9, 0.1, 37), (-4.45, -0.45, 36), (-3.2, -0.2, 35),
    (-2.6, 0.4, 35), (-1.95, 0.05, 34), (-1.3, -0.3, 33), (-0.7, 0.3, 33), (-0.15, -0.15, 32),
    (0.1, 0.1, 32), (0.45, 0.45, 32), (0.8, -0.2, 31), (1.35, 0.35, 31), (2.2, 0.2, 30),
    (2.85, -0.15, 29), (3.4, 0.4, 29), (4.05, 0.05, 28), (4.7, -0.3, 27), (5.9, -0.1, 26),
]
SLIPS = "tests/cases/model_slips"


def population_rows(equations):
    """Mean code_match and mean error difference over the population, as the model bench's rows take them."""
    figures = [equations.compare(equations.predict(offset * LSB, BINARY, NOMINAL, 0.0), code, error * LSB)
               for offset, error, code in POPULATION]
    return (np.mean([figure["code_match"] for figure in figures]),
            np.mean([figure["error_difference_mv"] for figure in figures]))


def slipped(tmp_path, name):
    copy = tmp_path / "model"
    shutil.copytree(f"{ROOT}/model", copy)
    subprocess.run(["patch", "-p1", "-i", f"{ROOT}/{SLIPS}/{name}.patch"], cwd=tmp_path, check=True,
                   capture_output=True)
    spec = importlib.util.spec_from_file_location(f"slipped_{name}", copy / "equations.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_population_of_known_answer():
    import model.equations as equations
    match, difference = population_rows(equations)
    assert match == 1.0
    assert difference == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name", ["systematic_doubled", "systematic_sign", "systematic_missing"])
def test_planted_slip_fails_a_row(tmp_path, name):
    match, difference = population_rows(slipped(tmp_path, name))
    assert match < 0.7 or abs(difference) > 0.15
