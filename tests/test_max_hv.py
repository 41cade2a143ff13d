import subprocess
import sys

from conftest import ROOT, figures

CASE = "max_hv_devices.spice"
TOOL = ROOT / "tools" / "gen_max_hv.py"


def generate(folder, deck_text, *extra):
    output = folder / "benches" / "include" / "max_hv.spice"
    output.parent.mkdir(parents=True)
    deck = folder / "case.spice"
    deck.write_text(deck_text)
    command = [sys.executable, str(TOOL), str(output), "--deck", str(deck), "--instance", "xtop", "--netlists", *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def measure(run_deck, tmp_path, edit=lambda text: text):
    """max_hv_volts of the case, with the measure typed out from the same edited deck."""
    copy = tmp_path / "copy"
    assert generate(copy, edit((ROOT / "tests" / "cases" / CASE).read_text())).returncode == 0
    return figures(run_deck(CASE, root=copy, edit=edit)[1]).get("max_hv_volts")


def negated(text):
    return text.replace(".param sign=1", ".param sign=-1")


def without_pair(text):
    return text.replace("xpair q lifted pair\n", "")


def pair_first(text):
    return text.replace("xm1 p q r 0 sg13_hv_nmos w=1u l=1u\nxpair q lifted pair\n",
                        "xpair q lifted pair\nxm1 p q r 0 sg13_hv_nmos w=1u l=1u\n")


def test_known_answer(run_deck, tmp_path):
    assert abs(measure(run_deck, tmp_path) - 3.6) < 1e-3


def test_negated_waveforms(run_deck, tmp_path):
    assert abs(measure(run_deck, tmp_path, negated) - 3.6) < 1e-3


def test_devices_in_other_order(run_deck, tmp_path):
    assert abs(measure(run_deck, tmp_path, pair_first) - 3.6) < 1e-3


def test_terminals_read_at_the_same_time(run_deck, tmp_path):
    # the nodes of xm1 span -1 to 3 V, but never at once
    assert abs(measure(run_deck, tmp_path, without_pair) - 3.0) < 1e-3


def test_missing_node_fails(run_deck, tmp_path):
    copy = tmp_path / "copy"
    assert generate(copy, (ROOT / "tests" / "cases" / CASE).read_text()).returncode == 0
    code, output = run_deck(CASE, root=copy, edit=lambda text: text.replace("vlift lifted r {1.6*sign}\n", ""))
    assert "max_hv_volts" not in figures(output)
    assert "Error: max_hv_volts read 6 of 7" in output


def test_garbled_netlists_fail(tmp_path):
    text = (ROOT / "tests" / "cases" / CASE).read_text()
    garbled = {
        "three nodes": text.replace("xm1 p q r 0 sg13_hv_nmos", "xm1 p q r sg13_hv_nmos"),
        "unknown cell": text.replace("xpair q lifted pair", "xpair q lifted pairs"),
        "wrong port count": text.replace("xpair q lifted pair", "xpair q pair"),
        "no top instance": text.replace("xtop a b c cell", "xother a b c cell"),
        "no hv device": text.replace("xm1 p q r 0 sg13_hv_nmos w=1u l=1u\n", "").replace("xpair q lifted pair\n", ""),
    }
    for reason, deck in garbled.items():
        result = generate(tmp_path / reason.replace(" ", "_"), deck)
        assert result.returncode != 0, reason
        assert "gen_max_hv:" in result.stderr, reason


def test_missing_netlist_fails(tmp_path):
    result = generate(tmp_path, (ROOT / "tests" / "cases" / CASE).read_text(), str(tmp_path / "absent.spice"))
    assert result.returncode != 0


def test_drawn_cell_replaces_its_schematic(tmp_path):
    deck = (ROOT / "tests" / "cases" / CASE).read_text()
    drawn = ROOT / "tests" / "cases" / "max_hv_drawn_pair.spice"
    assert generate(tmp_path, deck, "--drawn", f"pair={drawn}").returncode == 0
    text = (tmp_path / "benches" / "include" / "max_hv.spice").read_text()
    assert "xtop.xpair.inner_net" in text
    assert "of the 3 sg13_hv devices" in text


def test_drawn_file_without_the_cell_fails(tmp_path):
    deck = (ROOT / "tests" / "cases" / CASE).read_text()
    drawn = ROOT / "tests" / "cases" / "max_hv_drawn_pair.spice"
    assert generate(tmp_path, deck, "--drawn", f"cell={drawn}").returncode != 0
    assert generate(tmp_path / "absent", deck, "--drawn", f"pair={tmp_path / 'absent.spice'}").returncode != 0
