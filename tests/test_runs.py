import os
import pathlib
import shutil

import pytest

from conftest import ROOT
from model.runs import SimulationError, failures, nominal_header, run_deck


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


MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
SECTIONS = ["cornerMOSlv.lib mos_ss_mismatch", "cornerMOShv.lib mos_ss_mismatch", "cornerRES.lib res_wcs_mismatch",
            "cornerCAP.lib cap_wcs_mismatch", "cornerDIO.lib dio_ss"]


def header_text(seed, models=MODELS):
    lines = [f"* slow sample {seed}"] + [f".lib {models}/{section}" for section in SECTIONS]
    return "\n".join(lines + [f".option seed={seed}", ".temp -40", ".param vdd=2.5"]) + "\n"


def test_nominal_header_drops_mismatch_only():
    text = nominal_header(header_text(3, "/kit"))
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert ".lib /kit/cornerDIO.lib dio_ss\n" in text
    assert "mismatch" not in text
    assert ".option seed=3\n.temp -40\n.param vdd=2.5\n" in text


@pytest.mark.parametrize("text, message", [
    (".lib /kit/cornerMOSlv.lib mos_tt_stat\n", "process spread"),
    ("* a header with no library\n.temp 27\n", "no library section"),
])
def test_nominal_header_refuses(text, message):
    with pytest.raises(SimulationError, match=message):
        nominal_header(text)


def kit_figures(tmp_path, name, text):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    spice = tmp_path / "spice"
    spice.mkdir(exist_ok=True)
    osdi = pathlib.Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (spice / ".spiceinit").write_text("".join(f"osdi {osdi}/{model}.osdi\n" for model in ("psp103", "r3_cmc")))
    header = tmp_path / f"{name}.spice"
    header.write_text(text.replace("$PDK_ROOT", pdk))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "PATH": os.environ["PATH"],
                   "SPICE_USERINIT_DIR": str(spice)}
    return run_deck("tests/cases/kit_mismatch.spice", tmp_path / name, ["supply_ua", "charge_a"], environment)


def test_nominal_die_draws_no_mismatch(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    drawn = [kit_figures(tmp_path, f"drawn_{seed}", header_text(seed)) for seed in (1, 2)]
    nominal = [kit_figures(tmp_path, f"nominal_{seed}", nominal_header(header_text(seed))) for seed in (1, 2)]
    # the seeds draw different dies, and the nominal die is the same at both to the last digit
    assert drawn[0]["supply_ua"] != drawn[1]["supply_ua"]
    assert drawn[0]["charge_a"] != drawn[1]["charge_a"]
    assert nominal[0] == nominal[1]
