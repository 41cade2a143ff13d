import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def run(capsys, violations="violations.txt", drc="drc_three.lyrdb", slow="slack_setup_worst.txt",
        fast="slack_hold_worst.txt"):
    paths = [CASES / name if isinstance(name, str) else name for name in (violations, drc, slow, fast)]
    code = figures.main([str(path) for path in paths])
    output = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in output.splitlines())


def edited(tmp_path, name, edit):
    path = tmp_path / name
    path.write_text(edit((CASES / name).read_text()))
    return path


def test_known_reports(capsys):
    code, found = run(capsys)
    assert code == 0
    assert found == {"violations": "6", "slack_slow_ns": "-0.3500", "slack_fast_ns": "0.0731"}


def test_worst_slack_in_either_order(capsys):
    _, found = run(capsys, slow="slack_hold_worst.txt", fast="slack_setup_worst.txt")
    assert found["slack_slow_ns"] == "0.0731"
    assert found["slack_fast_ns"] == "-0.3500"


def test_clean_drc_report(capsys):
    _, found = run(capsys, drc="drc_clean.lyrdb")
    assert found["violations"] == "3"


@pytest.mark.parametrize("name, edit", [
    ("slack_setup_worst.txt", lambda text: text.replace("hold_ns = 0.1229\n", "")),
    ("slack_setup_worst.txt", lambda text: text.replace("0.1229", "nan")),
    ("slack_setup_worst.txt", lambda text: text.replace("0.1229", "1e+30")),
    ("slack_setup_worst.txt", lambda text: text.replace("0.1229", "0.12 ns")),
    ("slack_setup_worst.txt", lambda text: text + "worst slack max -0.3500\n"),
    ("slack_setup_worst.txt", lambda text: text + text),
    ("violations.txt", lambda text: text.replace("antenna_nets = 1", "antenna_nets = 1.5")),
    ("violations.txt", lambda text: text.replace("routing_drc = 2\n", "")),
    ("drc_three.lyrdb", lambda text: text[:len(text) // 2]),
    ("drc_three.lyrdb", lambda text: text.replace("items>", "findings>")),
])
def test_garbled_report_fails(capsys, tmp_path, name, edit):
    path = edited(tmp_path, name, edit)
    roles = {"slack_setup_worst.txt": "slow", "violations.txt": "violations", "drc_three.lyrdb": "drc"}
    code, found = run(capsys, **{roles[name]: path})
    assert code == 1
    assert found == {}


def test_missing_report_fails(capsys, tmp_path):
    code, found = run(capsys, fast=tmp_path / "slack_fast.txt")
    assert code == 1
    assert found == {}
