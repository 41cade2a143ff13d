import re

import pytest

from conftest import ROOT, figures


@pytest.fixture(autouse=True)
def root_variable(monkeypatch):
    # wake_read.spice includes read_code.spice through $ROOT, which ngspice takes from the environment
    monkeypatch.setenv("ROOT", str(ROOT))


def peak(output):
    """The value of the vout_peak_v meas, whose line also carries its time."""
    found = re.search(r"^vout_peak_v\s*=\s*(\S+)", output, re.MULTILINE)
    return float(found.group(1)) if found else None


def clean_run(run_deck, name, edit=None):
    code, output = run_deck(name, edit=edit) if edit else run_deck(name)
    assert code == 0
    assert "Error" not in output
    return figures(output)


# strobe count

def test_nine_strobes(run_deck):
    assert clean_run(run_deck, "count_strobes_nine.spice")["strobes"] == 9


def test_six_narrow_strobes(run_deck):
    assert clean_run(run_deck, "count_strobes_six.spice")["strobes"] == 6


def test_runt_strobes_are_not_counted(run_deck):
    assert clean_run(run_deck, "count_strobes_runt.spice")["strobes"] == 3


def test_missing_strobe_fails(run_deck):
    code, output = run_deck("count_strobes_no_strobe.spice")
    assert "Error" in output
    assert "strobes" not in figures(output)


# wake figures

def test_known_wake(run_deck):
    code, output = run_deck("wake_read_known.spice")
    found = figures(output)
    assert code == 0
    assert "Error" not in output
    assert found["code"] == 29
    assert found["code_before"] == 30
    assert found["code_change"] == -1
    assert abs(found["error_mv"] - 0.6) < 0.006
    assert abs(found["t_wake_us"] - 4.3) < 0.05
    assert abs(found["vout_done_pct"] - 80) < 0.5
    assert abs(peak(output) - 1.2006) < 1e-4


def test_last_excursion_sets_wake(run_deck):
    found = clean_run(run_deck, "wake_read_last_excursion.spice")
    assert abs(found["t_wake_us"] - 11.3) < 0.05


def test_last_excursion_sets_wake_when_largest(run_deck):
    found = clean_run(run_deck, "wake_read_late_excursion.spice")
    assert abs(found["t_wake_us"] - 11.5) < 0.05


def test_unsettled_wake(run_deck):
    assert clean_run(run_deck, "wake_read_unsettled.spice")["t_wake_us"] == 1000


def test_single_done_rise_fails(run_deck):
    code, output = run_deck("wake_read_done_once.spice")
    assert "Error" in output
    assert "vout_done_pct" not in figures(output) or code != 0


def test_missing_error_window_fails(run_deck):
    code, output = run_deck("wake_read_no_error_from.spice")
    found = figures(output)
    assert "Error" in output
    for name in ("error_mv", "t_wake_us", "vout_done_pct"):
        assert name not in found or code != 0


# calibration figures

def test_known_calibration(run_deck):
    found = clean_run(run_deck, "calibration_read_known.spice")
    assert abs(found["error_mv"] - 0.25) < 0.005
    assert abs(found["drift_uv"] - 160) < 3
    assert abs(found["dac_settle_pct"] - 99.0) < 0.05
    assert found["code"] == 30


def test_falling_error_drifts_as_far(run_deck):
    # the error falls from 0.4 mV to 0.2 mV after 15.5 us
    falling = lambda text: text.replace("pwl(0 1.2002 15.5u 1.2002 16u 1.2004)", "pwl(0 1.2004 15.5u 1.2004 16u 1.2002)")
    found = clean_run(run_deck, "calibration_read_known.spice", falling)
    assert abs(found["error_mv"] - 0.35) < 0.005
    assert abs(found["drift_uv"] - 160) < 3


def test_calibration_stopped_in_its_window_fails(run_deck):
    code, output = run_deck("calibration_read_known.spice", edit=lambda text: text.replace("tran 5n 16u", "tran 5n 15.7u"))
    found = figures(output)
    assert "Error" in output
    for name in ("error_mv", "drift_uv", "dac_settle_pct"):
        assert name not in found


# stretched lows

def test_known_stretched_lows(run_deck):
    found = clean_run(run_deck, "stretch_read_known.spice")
    assert abs(found["low_short_us"] - 1.6) < 0.01
    assert abs(found["low_mid_us"] - 1.9) < 0.01
    assert abs(found["low_long_us"] - 3.0) < 0.01
    assert abs(found["low_min_us"] - 1.6) < 0.01


def test_shorter_mid_low_is_the_minimum(run_deck):
    # the first low now ends at 12.2 us, 2.2 us after its fall
    longer_short = lambda text: text.replace("11.6u 0 11.61u 3.3", "12.2u 0 12.21u 3.3")
    found = clean_run(run_deck, "stretch_read_known.spice", longer_short)
    assert abs(found["low_short_us"] - 2.2) < 0.01
    assert abs(found["low_min_us"] - 1.9) < 0.01


def test_unfinished_mid_low_fails(run_deck):
    code, output = run_deck("stretch_read_known.spice", edit=lambda text: text.replace("tran 5n 30u", "tran 5n 17u"))
    found = figures(output)
    assert "Error" in output
    assert "low_mid_us" not in found
    assert "low_min_us" not in found


def test_output_that_never_falls_fails(run_deck):
    stuck_high = lambda text: text.replace("vst ok_st 0 pwl(", "vst ok_st 0 3.3\nvunused unused 0 pwl(")
    code, output = run_deck("stretch_read_known.spice", edit=stuck_high)
    found = figures(output)
    assert "Error" in output
    assert "low_min_us" not in found


# comparator trip search

def test_known_trip(run_deck):
    # six halvings of 160 mV leave a 2.5 mV interval, whose middle is printed
    assert abs(clean_run(run_deck, "trip_search_ideal.spice")["offset_mv"] - 12) <= 1.25


def test_negative_trip(run_deck):
    below = lambda text: text.replace("> 0.012", "> -0.031")
    assert abs(clean_run(run_deck, "trip_search_ideal.spice", below)["offset_mv"] + 31) <= 1.25


def test_missing_decision_fails(run_deck):
    elsewhere = lambda text: text.replace("decision_hv 0", "other 0")
    code, output = run_deck("trip_search_ideal.spice", edit=elsewhere)
    assert "Error" in output
    assert "offset_mv" not in figures(output)
