import re
import subprocess
import sys

from conftest import ROOT, figures

CASE = "rails_known.spice"
TOOL = ROOT / "tools" / "gen_rails.py"


def generate(folder, deck_text, *extra):
    output = folder / "benches" / "include" / "rails.spice"
    output.parent.mkdir(parents=True)
    deck = folder / "case.spice"
    deck.write_text(deck_text)
    command = [sys.executable, str(TOOL), str(output), "--deck", str(deck), "--instance", "xtop", "--netlists", *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def measure(run_deck, tmp_path, edit=lambda text: text):
    """Figures and peak lines of the case, with the measure typed out from the same edited deck."""
    copy = tmp_path / "copy"
    assert generate(copy, edit((ROOT / "tests" / "cases" / CASE).read_text())).returncode == 0
    output = run_deck(CASE, root=copy, edit=edit)[1]
    peaks = dict(re.findall(r"^(\w+) peaks at (\S+), ", output, re.MULTILINE))
    return figures(output), peaks


def bumps_swapped(text):
    return (text.replace("pwl(0 0 4u 0 4.001u 0.5 6u 0.5 6.001u 0)", "pwl(0 0 4u 0 4.001u 0.3 6u 0.3 6.001u 0)")
            .replace("pwl(0 0 8u 0 8.001u 0.3 8.4u 0.3 8.401u 0)", "pwl(0 0 8u 0 8.001u 0.5 8.4u 0.5 8.401u 0)"))


def test_known_answer(run_deck, tmp_path):
    found, peaks = measure(run_deck, tmp_path)
    assert abs(found["above_vin_mv"] - 500) < 1
    assert abs(found["above_vin_ns"] - 2400) < 5
    assert abs(found["above_dvdd_mv"] - 200) < 1
    assert abs(found["above_dvdd_ns"] - 300) < 5
    assert abs(found["below_ground_mv"] - 250) < 1
    # 500.2 ns for n, and 2*10*(1 - 0.1/0.24) ns for k
    assert abs(found["below_ground_ns"] - 511.9) < 0.5
    assert peaks == {"above_vin": "xtop.xlifted.p", "above_dvdd": "xtop.m", "below_ground": "xtop.n",
                     "above_vin_on": "xtop.xlifted.p", "above_dvdd_on": "none", "below_ground_on": "xtop.n"}
    # with VIN on: p from 4.75 us, r whole, m not at all, n and k whole
    assert abs(found["above_vin_on_mv"] - 500) < 1
    assert abs(found["above_vin_on_ns"] - 1650) < 5
    assert found["above_dvdd_on_mv"] == 0 and found["above_dvdd_on_ns"] == 0
    assert abs(found["below_ground_on_mv"] - 250) < 1
    assert abs(found["below_ground_on_ns"] - 511.9) < 0.5


def test_worst_node_in_either_order(run_deck, tmp_path):
    found, peaks = measure(run_deck, tmp_path, bumps_swapped)
    assert abs(found["above_vin_mv"] - 500) < 1
    assert abs(found["above_vin_ns"] - 2400) < 5
    assert peaks["above_vin"] == "xtop.xlifted.r"


def test_missing_node_fails(run_deck, tmp_path):
    copy = tmp_path / "copy"
    assert generate(copy, (ROOT / "tests" / "cases" / CASE).read_text()).returncode == 0
    code, output = run_deck(CASE, root=copy, edit=lambda text: text.replace("vm m dvdd", "vm m_moved dvdd")
                            .replace("xmm m gnd", "xmm m_moved gnd"))
    assert not {"above_vin_mv", "above_dvdd_mv", "below_ground_mv"} & set(figures(output))
    assert "Error: rail excursion read 18 of 22 nodes" in output


def test_garbled_netlists_fail(tmp_path):
    text = (ROOT / "tests" / "cases" / CASE).read_text()
    garbled = {
        "three nodes": text.replace("xmp p gnd vin vin sg13_hv_pmos", "xmp p gnd vin sg13_hv_pmos"),
        "unknown cell": text.replace("xlifted vin gnd lifted", "xlifted vin gnd lift"),
        "wrong port count": text.replace("xlifted vin gnd lifted", "xlifted vin lifted"),
        "no top instance": text.replace("xtop vin dvdd 0 cell", "xother vin dvdd 0 cell"),
        "element it cannot place": text.replace("xmn n gnd gnd gnd sg13_hv_nmos", "dn gnd n dmodel"),
        "n-well on ground": text.replace("xmm m gnd dvdd dvdd sg13_lv_pmos", "xmm m gnd dvdd gnd sg13_lv_pmos"),
        "nmos off the substrate": text.replace("xmn n gnd gnd gnd sg13_hv_nmos", "xmn n gnd gnd vin sg13_hv_nmos"),
        "no p+ diffusion": text.replace("xmp p gnd vin vin sg13_hv_pmos\n", "").replace(
            "xmr r gnd vin vin sg13_hv_pmos\n", "").replace("xmm m gnd dvdd dvdd sg13_lv_pmos\n", ""),
    }
    for reason, deck in garbled.items():
        result = generate(tmp_path / reason.replace(" ", "_"), deck)
        assert result.returncode != 0, reason
        assert "gen_rails:" in result.stderr, reason


def test_missing_netlist_fails(tmp_path):
    result = generate(tmp_path, (ROOT / "tests" / "cases" / CASE).read_text(), str(tmp_path / "absent.spice"))
    assert result.returncode != 0


def test_drawn_cell_replaces_its_schematic(tmp_path):
    deck = (ROOT / "tests" / "cases" / CASE).read_text()
    drawn = ROOT / "tests" / "cases" / "rails_drawn_lifted.spice"
    assert generate(tmp_path, deck, "--drawn", f"lifted={drawn}").returncode == 0
    text = (tmp_path / "benches" / "include" / "rails.spice").read_text()
    assert "xtop.xlifted.floating_net" in text
    assert "every one of the 9 nodes" in text
    assert generate(tmp_path / "absent", deck, "--drawn", f"cell={drawn}").returncode != 0
