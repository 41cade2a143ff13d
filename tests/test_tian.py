import math
import shutil
import subprocess

from scipy.optimize import brentq

from conftest import ROOT, figures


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


def two_sided_misses(found):
    """Differences from the two-sided case: 10 mS into 1 kohm (2 kohm on each side), poles at 100 kHz and 2 MHz."""
    gain = 10e-3 * 1e3
    magnitude = lambda f: gain / math.hypot(1, f / 100e3) / math.hypot(1, f / 2e6)
    ugf = brentq(lambda f: magnitude(f) - 1, 1e3, 1e8)
    margin = 180 - math.degrees(math.atan(ugf / 100e3)) - math.degrees(math.atan(ugf / 2e6))
    expected = {"gain_db": (20 * math.log10(gain), 0.05), "ugf_hz": (ugf, 0.01 * ugf), "pm_deg": (margin, 0.5)}
    misses = []
    for name, (value, tolerance) in expected.items():
        if name not in found or abs(found[name] - value) > tolerance:
            misses.append(name)
    return misses


def test_two_sided_loop(run_deck):
    code, output = run_deck("tian_two_sided.spice")
    assert code == 0
    assert two_sided_misses(figures(output)) == []


def test_two_sided_loop_catches_swapped_cross_term(run_deck, tmp_path):
    copy = tmp_path / "copy"
    (copy / "benches" / "include").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "include" / "tian.spice", copy / "benches" / "include")
    patch = ROOT / "tests" / "cases" / "tian_swapped_cross_term.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    found = figures(run_deck("tian_two_sided.spice", root=copy)[1])
    # the swapped term reads a gain of 12 for 10
    assert "gain_db" in two_sided_misses(found)
