import math

from scipy.optimize import brentq

from conftest import figures


def two_pole(gain, f1, f2):
    magnitude = lambda f: gain / math.hypot(1, f / f1) / math.hypot(1, f / f2)
    ugf = brentq(lambda f: magnitude(f) - 1, f1, 100 * f2)
    margin = 180 - math.degrees(math.atan(ugf / f1)) - math.degrees(math.atan(ugf / f2))
    return ugf, margin


def test_known_two_pole_loop(run_deck):
    code, output = run_deck("tian_two_pole.spice")
    found = figures(output)
    ugf, margin = two_pole(1000, 1e3, 1e6)
    assert code == 0
    assert abs(found["ugf_hz"] / ugf - 1) < 0.02
    assert abs(found["pm_deg"] - margin) < 1
    # two poles never reach -180 degrees, which reads as 300 dB
    assert found["gain_margin_db"] == 300


def test_margin_is_not_its_complement(run_deck):
    found = figures(run_deck("tian_two_pole.spice")[1])
    ugf, margin = two_pole(1000, 1e3, 1e6)
    assert abs(found["pm_deg"] - (180 - margin)) > 10


def test_missing_current_probe_fails(run_deck):
    code, output = run_deck("tian_no_current_probe.spice")
    assert "pm_deg" not in figures(output) or "rror" in output


def test_known_gain_margin(run_deck):
    poles = (1e3, 1e6, 1e7)
    phase = lambda f: sum(math.degrees(math.atan(f / pole)) for pole in poles)
    magnitude = lambda f: 1000 / math.prod(math.hypot(1, f / pole) for pole in poles)
    f180 = brentq(lambda f: phase(f) - 180, 1e5, 1e9)
    ugf = brentq(lambda f: magnitude(f) - 1, 1e3, 1e9)
    code, output = run_deck("tian_three_pole.spice")
    found = figures(output)
    assert code == 0
    assert abs(found["gain_margin_db"] + 20 * math.log10(magnitude(f180))) < 0.5
    assert abs(found["pm_deg"] - (180 - phase(ugf))) < 1
