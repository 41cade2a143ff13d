import array
import math
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, figures

sys.path.insert(0, str(ROOT / "tools"))
import noise_check  # noqa: E402

# thermal noise of the case at 27 C over 1 kHz to 1 MHz
FOUR_KT = 4 * 1.380649e-23 * 300.15
BAND = 1e6 - 1e3


@pytest.fixture
def run_case(tmp_path):
    """Runs tests/cases/noise_check.spice as run.sp in a fresh folder, after edit; returns the folder."""

    def run(edit=lambda text: text):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        (tmp_path / "run.sp").write_text(edit((ROOT / "tests" / "cases" / "noise_check.spice").read_text()))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run


def expected_uv(resistance, parallel):
    """rms output noise of one resistor of a parallel group, in uV."""
    return math.sqrt(FOUR_KT / resistance * parallel ** 2 * BAND) * 1e6


def parallel(*resistors):
    return 1 / sum(1 / resistor for resistor in resistors)


def contributors(folder):
    lines = (folder / "noise_contributors.txt").read_text().splitlines()[1:]
    return [(line.split()[0], float(line.split()[1])) for line in lines]


def set_value(path, name, point, value):
    """Rewrites one value of a binary raw file."""
    names, rows = noise_check.read_raw(path)
    rows[point][names.index(name)] = value
    data = path.read_bytes()
    head = data[:data.index(b"\nBinary:\n") + len(b"\nBinary:\n")]
    path.write_bytes(head + array.array("d", [entry for row in rows for entry in row]).tobytes())


def test_counts_and_known_noise(run_case):
    folder = run_case()
    found, silent, negative = noise_check.check(folder)
    assert found == {"rppd_count": 4, "rppd_shorted": 1, "rppd_silent": 1, "negative_noise": 0}
    assert silent == ["xquiet"]
    assert negative == []
    group = parallel(10e3, 40e3, 1e6)
    ranked = contributors(folder)
    assert ranked[0][0] == "r.xstage.xr.r1"
    assert abs(ranked[0][1] / expected_uv(10e3, group) - 1) < 0.01
    assert ranked[1][0] == "r.xwide.r1"
    assert abs(ranked[1][1] / expected_uv(40e3, group) - 1) < 0.01


def test_ranking_with_the_values_swapped(run_case):
    folder = run_case(lambda text: text.replace("xr a b b rppd r=10k", "xr a b b rppd r=40k")
                      .replace("xwide out 0 0 rppd r=40k", "xwide out 0 0 rppd r=10k"))
    noise_check.check(folder)
    group = parallel(10e3, 40e3, 1e6)
    ranked = contributors(folder)
    assert [name for name, _ in ranked[:2]] == ["r.xwide.r1", "r.xstage.xr.r1"]
    assert abs(ranked[0][1] / expected_uv(10e3, group) - 1) < 0.01


def test_negative_source_is_counted(run_case):
    folder = run_case()
    set_value(folder / "noise_total.raw", "onoise_total_r.xwide.r1_thermal", 0, -1e-12)
    found, _, negative = noise_check.check(folder)
    assert found["negative_noise"] == 1
    assert negative == ["r.xwide.r1"]


def test_nan_density_is_counted(run_case):
    folder = run_case()
    set_value(folder / "noise_density.raw", "onoise_r.xstage.xr.r1_thermal", 3, math.nan)
    found, _, negative = noise_check.check(folder)
    assert found["negative_noise"] == 1
    assert negative == ["r.xstage.xr.r1"]


def test_rppd_missing_from_the_noise_plots_is_silent(run_case):
    folder = run_case()
    netlist = folder / "run.sp"
    netlist.write_text(netlist.read_text().replace("xquiet", "xextra out 0 0 rppd r=20k\nxquiet"))
    found, silent, _ = noise_check.check(folder)
    assert found["rppd_silent"] == 2
    assert silent == ["xextra", "xquiet"]


@pytest.mark.parametrize("name", ["run.sp", "noise_total.raw", "noise_density.raw"])
def test_missing_file_fails(run_case, name):
    folder = run_case()
    (folder / name).unlink()
    with pytest.raises(noise_check.NoiseCheckError):
        noise_check.check(folder)


def test_truncated_raw_fails(run_case):
    folder = run_case()
    path = folder / "noise_density.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(noise_check.NoiseCheckError):
        noise_check.check(folder)


def test_sources_that_do_not_add_up_fail(run_case):
    folder = run_case()
    names, rows = noise_check.read_raw(folder / "noise_total.raw")
    doubled = 2 * rows[0][names.index("onoise_total_r.xwide.r1_thermal")]
    set_value(folder / "noise_total.raw", "onoise_total_r.xwide.r1_thermal", 0, doubled)
    with pytest.raises(noise_check.NoiseCheckError):
        noise_check.check(folder)


def test_netlist_without_rppd_fails(run_case):
    folder = run_case()
    netlist = folder / "run.sp"
    netlist.write_text(netlist.read_text().replace("rppd", "resistor"))
    with pytest.raises(noise_check.NoiseCheckError):
        noise_check.check(folder)


def test_command_prints_figures(run_case):
    folder = run_case()
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_check.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["rppd_silent"] == 1
    assert found["negative_noise"] == 0


def test_command_without_a_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_check.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "rppd_silent" not in result.stdout


def test_garbled_folder_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\nxr a 0 0 rppd r=1k\n.end\n")
    (tmp_path / "noise_total.raw").write_text("Title: garbled\nNo. Variables: 2\nVariables:\n\t0\tonoise_total\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_check.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "rppd_silent" not in result.stdout


def test_library_sections_and_control_blocks_are_skipped(run_case):
    folder = run_case()
    netlist = folder / "run.sp"
    text = netlist.read_text()
    section = ".lib spare\nxspare out 0 0 rppd r=20k\n.endl spare\n"
    control = ".control\nxscript out 0 0 rppd\n.endc\n"
    netlist.write_text(text.replace(".control", section + control + ".control", 1))
    found, _, _ = noise_check.check(folder)
    assert found["rppd_count"] == 4
