import math
import shutil
import subprocess
import sys

import pytest
from scipy.optimize import brentq

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import plot_datasheet  # noqa: E402
from plot_datasheet import InputError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plot_datasheet"


def two_pole(gain, f1, f2):
    magnitude = lambda f: gain / math.hypot(1, f / f1) / math.hypot(1, f / f2)
    ugf = brentq(lambda f: magnitude(f) - 1, f1, 100 * f2)
    return ugf, 180 - math.degrees(math.atan(ugf / f1)) - math.degrees(math.atan(ugf / f2))


def copy_case(tmp_path, name):
    shutil.copytree(CASES / name, tmp_path / name)
    return tmp_path / name


# loop gain

def test_margins_of_known_two_pole_loops():
    curves = plot_datasheet.read_loop_gain(CASES / "loop")
    assert sorted(curves) == [("tt", 1e-4), ("tt", 1e-2)]
    for key, poles in ((("tt", 1e-4), (1000, 1e3, 1e6)), (("tt", 1e-2), (100, 1e4, 3e6))):
        ugf, margin = plot_datasheet.margins(*curves[key])
        expected_ugf, expected_margin = two_pole(*poles)
        assert abs(ugf / expected_ugf - 1) < 0.005
        assert abs(margin - expected_margin) < 0.3


def test_margin_is_not_its_complement():
    ugf, margin = plot_datasheet.margins(*plot_datasheet.read_loop_gain(CASES / "loop")[("tt", 1e-4)])
    expected_ugf, expected_margin = two_pole(1000, 1e3, 1e6)
    assert abs(margin - (180 - expected_margin)) > 10


def test_loop_that_never_crosses_unity_fails():
    frequency, gain_db, phase_deg = plot_datasheet.read_loop_gain(CASES / "loop")[("tt", 1e-4)]
    with pytest.raises(InputError, match="never falls through 0 dB"):
        plot_datasheet.margins(frequency, gain_db + 200, phase_deg)


def test_loop_folder_without_load_fails(tmp_path):
    run = copy_case(tmp_path, "loop")
    point = run / "spec" / "plot_loop_gain" / "tt_iload_0.01"
    point.rename(point.with_name("tt"))
    with pytest.raises(InputError, match="names no corner and iload"):
        plot_datasheet.read_loop_gain(run)


# psrr

def test_psrr_of_known_curves():
    curves = plot_datasheet.read_psrr(CASES / "psrr")
    for corner, top in (("tt", 60), ("slow", 50)):
        frequency, rejection = curves[corner]
        for target in (100e3, 150e3):
            expected = top - 20 * math.log10(math.hypot(1, target / 1e3))
            assert abs(plot_datasheet.value_at(frequency, rejection, target) - expected) < 0.05


def test_psrr_outside_the_sweep_fails():
    frequency, rejection = plot_datasheet.read_psrr(CASES / "psrr")["tt"]
    with pytest.raises(InputError, match="outside the sweep"):
        plot_datasheet.value_at(frequency, rejection, 100e6)


# load step

def test_known_undershoot_and_overshoot():
    time, vout, step = plot_datasheet.read_load_step(CASES / "step")["tt"]
    undershoot, overshoot = plot_datasheet.step_response(time, vout, step)
    assert undershoot == pytest.approx(0.050, abs=1e-4)
    assert overshoot == pytest.approx(0.020, abs=1e-4)


def test_step_that_stays_high_fails():
    time, vout, step = plot_datasheet.read_load_step(CASES / "step")["tt"]
    held = step.copy()
    held[time > 12e-6] = step.max()
    with pytest.raises(InputError, match="does not rise from zero and come back"):
        plot_datasheet.step_response(time, vout, held)


# output error

def test_errors_by_row_corner_and_sample():
    errors = plot_datasheet.read_errors([CASES / "errors" / "spec" / "values.csv"])
    assert errors == {
        "output_error_trimmed": {"tt": [0.5, -0.25], "slow": [1.25]},
        "output_error_untrimmed": {"tt": [-3.5, 1.5, 2.75], "fast": [-6.25]},
    }


def test_errors_from_two_files(tmp_path):
    lines = (CASES / "errors" / "spec" / "values.csv").read_text().splitlines()
    untrimmed, trimmed = tmp_path / "untrimmed.csv", tmp_path / "trimmed.csv"
    untrimmed.write_text("\n".join([lines[0]] + [line for line in lines if line.startswith("output_error_untrimmed,")]))
    trimmed.write_text("\n".join([lines[0]] + [line for line in lines if line.startswith("output_error_trimmed,")]))
    both = plot_datasheet.read_errors([trimmed, untrimmed])
    assert both == plot_datasheet.read_errors([CASES / "errors" / "spec" / "values.csv"])
    with pytest.raises(InputError, match="no output_error_trimmed row"):
        plot_datasheet.read_errors([untrimmed])


def test_errors_that_disagree_fail(tmp_path):
    text = (CASES / "errors" / "spec" / "values.csv").read_text()
    other = tmp_path / "values.csv"
    other.write_text(text.replace("tt sample 1,-3.5", "tt sample 1,-3.75"))
    with pytest.raises(InputError, match="differs from an earlier file"):
        plot_datasheet.read_errors([CASES / "errors" / "spec" / "values.csv", other])


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row;where;value", "not a values.csv"),
    ("tt sample 3,2.75", "tt sample 3,nan", "cannot read"),
    ("tt sample 3,2.75", "tt sample 3,2.75 mV", "cannot read"),
    ("fast sample 1", "fast", "cannot read"),
    ("fast sample 1,-6.25,mV,schematic", "fast sample 1,-6.25,mV", "4 fields"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    garbled = tmp_path / "values.csv"
    text = (CASES / "errors" / "spec" / "values.csv").read_text()
    assert old in text
    garbled.write_text(text.replace(old, new))
    with pytest.raises(InputError, match=message):
        plot_datasheet.read_errors([garbled])


def test_missing_values_fail(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        plot_datasheet.read_errors([tmp_path / "values.csv"])


# waveform files and netlists

@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "empty"),
    (lambda text: text.splitlines()[0], "1 by 4 numbers"),
    (lambda text: text.replace(" \n", " 1.0 \n"), "201 by 5 numbers"),
    (lambda text: text.replace("e+00", "e+0x", 1), "not a table of numbers"),
    (lambda text: "\n".join(text.splitlines()[::-1]), "scale does not rise"),
])
def test_garbled_waves_fail(tmp_path, edit, message):
    run = copy_case(tmp_path, "step")
    waves = run / "spec" / "plot_load_step" / "tt" / "load_step.txt"
    waves.write_text(edit(waves.read_text()))
    with pytest.raises(InputError, match=message):
        plot_datasheet.read_load_step(run)


def test_missing_waves_fail(tmp_path):
    run = copy_case(tmp_path, "psrr")
    (run / "spec" / "plot_psrr" / "tt" / "psrr.txt").unlink()
    (run / "spec" / "plot_psrr" / "slow" / "psrr.txt").unlink()
    with pytest.raises(InputError, match="no spec/BENCH/POINT/psrr.txt"):
        plot_datasheet.read_psrr(run)


def test_netlist_is_read_from_the_runs(tmp_path):
    run = copy_case(tmp_path, "psrr")
    tt, slow = run / "spec" / "plot_psrr" / "tt", run / "spec" / "plot_psrr" / "slow"
    assert plot_datasheet.netlist_of([tt, slow]) == "schematic blocks, extracted core"
    (slow / "cells.spice").write_text(".subckt ea_core vin gnd\n.ends ea_core\n")
    assert plot_datasheet.netlist_of([slow]) == "schematic blocks, schematic core"
    with pytest.raises(InputError, match="mix the extracted and the schematic core"):
        plot_datasheet.netlist_of([tt, slow])
    (tt / "cells.spice").unlink()
    with pytest.raises(InputError, match="no cells.spice"):
        plot_datasheet.netlist_of([tt])


def test_netlist_of_the_values_comes_from_the_runs_beside_them(tmp_path):
    values = CASES / "errors" / "spec" / "values.csv"
    assert plot_datasheet.errors_netlist([values]) == "schematic blocks, extracted core"
    alone = tmp_path / "values.csv"
    shutil.copy(values, alone)
    with pytest.raises(InputError, match="no model runs beside it"):
        plot_datasheet.errors_netlist([values, alone])


def test_script_stops_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_datasheet.py"), "--psrr", str(tmp_path / "none"),
                             "--out", str(tmp_path / "img")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no spec/BENCH/POINT/psrr.txt" in result.stderr
    assert not (tmp_path / "img").exists()


def test_script_names_the_run_whose_curve_fails(tmp_path):
    run = copy_case(tmp_path, "step")
    waves = run / "spec" / "plot_load_step" / "tt" / "load_step.txt"
    lines = waves.read_text().splitlines()
    waves.write_text("\n".join(line.rsplit(" ", 2)[0] + " 0.0000000000e+00 " for line in lines) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_datasheet.py"), "--load-step", str(run),
                             "--out", str(tmp_path / "img")], capture_output=True, text=True)
    assert result.returncode != 0
    assert f"{run}, tt: the step current never rises" in result.stderr
