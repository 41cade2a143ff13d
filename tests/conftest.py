import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture
def run_deck(tmp_path):
    """Runs a deck from tests/cases in batch ngspice with $ROOT set to root, after edit; returns (exit code, output)."""

    def run(name, root=ROOT, edit=lambda text: text):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        deck = tmp_path / name
        deck.write_text(edit((ROOT / "tests" / "cases" / name).read_text()).replace("$ROOT", str(root)))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        return result.returncode, result.stdout + result.stderr

    return run


def figures(output):
    """The 'name = number' lines of a run."""
    found = {}
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            try:
                found[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    return found
