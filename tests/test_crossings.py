import shutil
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
PSRR_ROWS = [
    {"name": "psrr", "figure": "psrr.psrr_db", "about": "PSRR at 100 kHz and 1 mA load", "source": "specification"},
    {"name": "psrr_stretch", "figure": "psrr.psrr_db", "about": "PSRR at 100 kHz and 1 mA load, stretch goal",
     "stretch": True, "source": "specification"},
]
STABILITY_ROWS = [{"name": "phase_margin", "figure": "stability.pm_deg", "about": "Phase margin from 0.1 to 10 mA load",
                   "source": "specification"}]
RAN = "psrr slow_hot: psrr_db=25.922, psrr_1k_db=62.706, psrr_1meg_db=7.5822\n"


def results(lines):
    return {(line["figure"], line["limit"].split(", ")[-1]): line["result"] for line in lines}


def test_figures_of_a_run_log():
    found = crossings.parse_figures((CASES / "psrr" / "spec" / "psrr" / "slow_hot" / "run.log").read_text())
    assert found == {"psrr_db": 25.922, "psrr_1k_db": 62.706, "psrr_1meg_db": 7.5822}


def test_met_row_and_missed_stretch_row():
    lines, misses = crossings.collect(CASES / "psrr", "psrr", "slow_hot", {"code": 0, "output": RAN}, PSRR_ROWS, [])
    assert misses == []
    found = results(lines)
    assert found[("psrr_db", "psrr (specification)")] == "met"
    assert found[("psrr_db", "psrr_stretch (specification)")] == "missed, stretch row"
    assert lines[0]["value"] == "25.92 dB"


def test_missed_row_is_a_miss():
    output = RAN.replace("slow_hot", "fast_hot_low").replace("25.922", "23.104")
    lines, misses = crossings.collect(CASES / "psrr_missed", "psrr", "fast_hot_low", {"code": 1, "output": output},
                                      PSRR_ROWS, [])
    assert misses == ["psrr 23.104 dB (at least 25) at fast_hot_low"]
    assert results(lines)[("psrr_db", "psrr (specification)")] == "MISSED"


def test_range_in_both_orders(tmp_path):
    lines, misses = crossings.collect(CASES / "stability", "stability", "slow_hot",
                                      {"code": 0, "output": "stability slow_hot iload=0.0001: pm_deg=65.421\n"},
                                      STABILITY_ROWS, [])
    swapped = tmp_path / "stability"
    shutil.copytree(CASES / "stability", swapped)
    first, second = (swapped / "spec" / "stability" / name / "run.log" for name in
                     ("slow_hot_iload_0.0001", "slow_hot_iload_0.01"))
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)
    swapped_lines, _ = crossings.collect(swapped, "stability", "slow_hot", {"code": 0, "output": ""}, STABILITY_ROWS,
                                         [])
    assert misses == []
    assert lines[0]["value"] == swapped_lines[0]["value"] == "65.42 to 126.3 deg"
    assert "ugf_hz 1.704e+06 to 2.716e+06" in lines[-1]["value"]


@pytest.mark.parametrize("result", [
    {"code": 1, "output": "psrr slow_hot: ngspice: Error: RHS \"v(x)\" invalid; see run.log\n"},
    {"code": None, "output": "no result after 25 minutes"},
    {"code": 1, "output": RAN},
])
def test_run_that_failed_is_a_miss(result):
    lines, misses = crossings.collect(CASES / "psrr", "psrr", "slow_hot", result, PSRR_ROWS, [])
    assert len(misses) == 1
    assert lines[-1]["result"].startswith("MISSED")


def test_reason_names_paths_from_the_project_root():
    output = f"model slow_hot: ngspice: failed; see {crossings.ROOT}/build/crossings/model.slow_hot/run.log\n"
    lines, misses = crossings.collect(CASES / "psrr", "model", "slow_hot", {"code": 1, "output": output}, PSRR_ROWS, [])
    assert misses == ["did not run (model slow_hot: ngspice: failed; see build/crossings/model.slow_hot/run.log)"]
    assert str(crossings.ROOT) not in lines[-1]["result"]


def test_missing_or_garbled_folder_is_a_miss(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    assert crossings.collect(empty, "psrr", "slow_hot", {"code": 0, "output": RAN}, PSRR_ROWS, [])[1]

    garbled = tmp_path / "garbled"
    shutil.copytree(CASES / "psrr", garbled)
    table = garbled / "spec" / "table.md"
    table.write_text(table.read_text().replace("met on the schematic |", "fine |"))
    assert crossings.collect(garbled, "psrr", "slow_hot", {"code": 0, "output": RAN}, PSRR_ROWS, [])[1]

    silent = tmp_path / "silent"
    shutil.copytree(CASES / "psrr", silent)
    log = silent / "spec" / "psrr" / "slow_hot" / "run.log"
    log.write_text(log.read_text().replace("psrr_db             =  2.592200e+01", "psrr_db = nan"))
    assert crossings.collect(silent, "psrr", "slow_hot", {"code": 0, "output": RAN}, PSRR_ROWS, [])[1]


def test_row_with_no_verdict_is_a_miss():
    rows = PSRR_ROWS + [{"name": "psrr_extra", "figure": "psrr.psrr_db", "about": "not in the table",
                         "source": "project"}]
    _, misses = crossings.collect(CASES / "psrr", "psrr", "slow_hot", {"code": 0, "output": RAN}, rows, [])
    assert misses == ["psrr_db has no verdict for row psrr_extra"]


def test_row_for_tt_alone_is_not_judged():
    rows = [dict(PSRR_ROWS[0], name="psrr_typical", corners=["tt"])]
    judged, typical_only = crossings.bench_rows(rows, "psrr")
    lines, misses = crossings.collect(CASES / "psrr_missed", "psrr", "fast_hot_low", {"code": 0, "output": ""},
                                      judged, typical_only)
    assert judged == [] and misses == []
    assert lines[0]["result"] == "not judged, the row holds at tt alone"


def test_rows_keep_their_source():
    config = crossings.read_config("signoff/pheldo.toml")
    sources = {row["name"]: row["source"] for row in config["rows"]}
    assert sources["psrr"] == "specification"
    assert sources["dac_settle"] == "project"


def test_misses_are_listed_in_the_doc():
    lines, misses = crossings.collect(CASES / "psrr_missed", "psrr", "fast_hot_low", {"code": 1, "output": ""},
                                      PSRR_ROWS, [])
    text = crossings.render([("psrr", "fast_hot_low", lines, misses)], [], "make crossings", "abc1234",
                             "2026-12-25 17:00", 60, 120)
    assert "The run has one miss:" in text
    assert "- psrr at fast_hot_low: psrr 23.104 dB (at least 25) at fast_hot_low" in text
    assert "     - MISSED" in text
    assert "Stretch rows, which gate nothing, were missed by psrr at fast_hot_low." in text


def test_figures_of_a_post_script(tmp_path):
    run = tmp_path / "spec" / "noise" / "slow_hot"
    run.mkdir(parents=True)
    (run / "run.log").write_text("noise_uvrms = 91.5\n")
    (run / "post.log").write_text("silent rppd: xcore.x5\nrppd_silent = 1\n")
    assert crossings.figure_ranges(tmp_path / "spec" / "noise") == {"noise_uvrms": (91.5, 91.5),
                                                                      "rppd_silent": (1.0, 1.0)}


def test_kinds_of_bench():
    assert crossings.classify({"name": "offset", "deck": "benches/offset.spice"})[0] == "die"
    assert crossings.classify({"name": "psrr", "deck": "benches/psrr.spice"})[0] == "loop"
    assert crossings.classify({"name": "sleep", "deck": "benches/sleep.spice"})[0] == "system"
    assert crossings.classify({"name": "model", "command": "python3 -m model.bench"})[0] == "command"
    kind, reason = crossings.classify({"name": "logic", "command": "run", "no_corners": "no corner bears on it"})
    assert kind is None and reason == "a command bench, no corner bears on it"


def test_command_bench_reads_its_command_logs():
    rows = [{"name": "code_match", "figure": "model.code_match", "source": "project",
             "about": "Share of the seeds on which the model's code equals the transistors' code"}]
    lines, misses = crossings.collect(CASES / "model", "model", "slow_hot", {"code": 1, "output": ""}, rows, [])
    assert lines[0]["value"] == "0 to 1"
    assert lines[0]["result"] == "MISSED"
    assert misses == ["code_match 0.5  (at least 0.7) at slow_hot, mean of 2 samples"]
    assert "model_code 28 to 31" in lines[-1]["value"]
