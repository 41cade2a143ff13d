import os
import shutil

import pytest

from conftest import ROOT
from model.runs import SimulationError, failures, run_deck


@pytest.fixture
def environment(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    monkeypatch.chdir(ROOT)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "PATH": os.environ["PATH"]}


def test_direct_operating_point_gives_its_figure(tmp_path, environment):
    found = run_deck("tests/cases/direct_operating_point.spice", tmp_path / "run", ["level"], environment)
    assert found["level"] == pytest.approx(0.5)


def test_transient_fallback_fails(tmp_path, environment):
    with pytest.raises(SimulationError, match="Transient op started"):
        run_deck("tests/cases/transient_fallback.spice", tmp_path / "run", ["level"], environment)


def test_missing_figure_fails(tmp_path, environment):
    with pytest.raises(SimulationError, match="absent not printed"):
        run_deck("tests/cases/direct_operating_point.spice", tmp_path / "run", ["level", "absent"], environment)


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Error: measure vout_end failed",
    "doAnalyses: TRAN:  Timestep too small; time = 4.003e-06, timestep = 1.25e-22: trouble with node \"dvdd\"",
    "tran simulation(s) aborted",
])
def test_log_lines_that_void_a_run(line):
    assert failures(f"Circuit: deck\n{line}\nlevel = 1\n") == [line]


def test_gmin_stepping_alone_is_no_failure():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nlevel = 1\n"
    assert failures(log) == []
