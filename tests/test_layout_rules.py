import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"

ACTIV, CONT, P_IMPLANT, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}


def draw(path, boxes):
    """Writes one top cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)
    counts = {name: int(value) for name, value in re.findall(r"(?m)^(\S+) = (\d+)$", result.stdout)}
    return result.returncode, counts


def tie(x=0.0, y=0.0):
    return [(ACTIV, x, y, x + 1, y + 1), (P_IMPLANT, x - 0.1, y - 0.1, x + 1.1, y + 1.1), (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


# latch-up tie reach

@pytest.mark.parametrize("far_edge, expected", [(20.9, 0), (21.0, 0), (21.1, 1)])
def test_n_plus_reach_along_an_axis(tmp_path, far_edge, expected):
    gds = draw(tmp_path / "lu.gds", tie() + [(ACTIV, 11.0, 0.0, far_edge, 1.0)])
    code, counts = run(gds)
    assert counts["LU.b"] == expected
    assert code == (1 if expected else 0)


@pytest.mark.parametrize("offset, expected", [(14.1, 0), (14.2, 1)])
def test_n_plus_reach_on_the_diagonal(tmp_path, offset, expected):
    # a corner 14.1 um away on both axes is 19.94 um from the tie, 14.2 is 20.08 um
    corner = 1.0 + offset
    gds = draw(tmp_path / "lu.gds", tie() + [(ACTIV, corner - 0.5, corner - 0.5, corner, corner)])
    assert run(gds)[1]["LU.b"] == expected


def test_n_plus_inside_a_well_needs_no_substrate_tie(tmp_path):
    far = [(ACTIV, 40.0, 0.0, 41.0, 1.0)]
    assert run(draw(tmp_path / "out.gds", tie() + far))[1]["LU.b"] == 1
    assert run(draw(tmp_path / "in.gds", tie() + far + [(NWELL, 39.0, -1.0, 42.0, 2.0)]))[1]["LU.b"] == 0


def test_tie_inside_a_well_or_without_contact_does_not_count(tmp_path):
    near = [(ACTIV, 3.0, 0.0, 4.0, 1.0)]
    in_well = tie() + near + [(NWELL, -0.5, -0.5, 1.5, 1.5)]
    no_contact = [box for box in tie() if box[0] != CONT] + near
    assert run(draw(tmp_path / "well.gds", in_well))[1]["LU.b"] == 1
    assert run(draw(tmp_path / "bare.gds", no_contact))[1]["LU.b"] == 1


# wide-line spacing

def pair(layer, width, space, run_length, other_width=0.2):
    """A line of the width and a narrow one beside it, sharing run_length of parallel edge."""
    return [(layer, 0.0, 0.0, run_length, width), (layer, 0.0, width + space, run_length, width + space + other_width)]


@pytest.mark.parametrize("width, space, run_length, expected", [
    (0.31, 0.22, 2.0, 0),
    (0.31, 0.215, 2.0, 1),
    (0.30, 0.185, 2.0, 0),
    (0.31, 0.185, 1.0, 0),
    (0.31, 0.185, 1.01, 1),
])
def test_metal1_wide_line(tmp_path, width, space, run_length, expected):
    counts = run(draw(tmp_path / "m1.gds", pair(METALS["M1"], width, space, run_length)))[1]
    assert counts["M1.e"] == expected
    assert sum(counts.values()) == expected


@pytest.mark.parametrize("metal", ["M2", "M3", "M4", "M5"])
@pytest.mark.parametrize("width, space, expected", [(0.4, 0.24, 0), (0.4, 0.235, 1), (0.39, 0.215, 0)])
def test_upper_metal_wide_line(tmp_path, metal, width, space, expected):
    code, counts = run(draw(tmp_path / "mx.gds", pair(METALS[metal], width, space, 3.0)))
    assert counts[f"{metal}.e"] == expected
    assert sum(counts.values()) == expected
    assert code == (1 if expected else 0)


@pytest.mark.parametrize("metal", ["M1", "M3"])
@pytest.mark.parametrize("width, run_length, space, expected", [
    (10.01, 10.01, 0.6, 0),
    (10.01, 10.01, 0.595, 1),
    (10.0, 10.01, 0.5, 0),
    (10.01, 10.0, 0.5, 0),
])
def test_very_wide_line(tmp_path, metal, width, run_length, space, expected):
    counts = run(draw(tmp_path / "wide.gds", pair(METALS[metal], width, space, run_length)))[1]
    assert counts[f"{metal}.f"] == expected


@pytest.mark.parametrize("width, run_length, space, expected", [
    (5.01, 50.5, 5.0, 0),
    (5.01, 50.5, 4.99, 1),
    (5.0, 50.5, 4.0, 0),
    (5.01, 50.0, 4.0, 0),
])
def test_top_metal2_wide_line(tmp_path, width, run_length, space, expected):
    counts = run(draw(tmp_path / "tm2.gds", pair(METALS["TM2"], width, space, run_length, other_width=2.0)))[1]
    assert counts["TM2.bR"] == expected


def test_each_neighbour_of_a_wide_line_counts(tmp_path):
    boxes = pair(METALS["M2"], 0.5, 0.22, 3.0) + [(METALS["M2"], 0.0, -0.42, 3.0, -0.22)]
    assert run(draw(tmp_path / "both.gds", boxes))[1]["M2.e"] == 2


# inputs that must fail

def test_missing_file_fails(tmp_path):
    code, counts = run(tmp_path / "absent.gds")
    assert code != 0
    assert counts == {}


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    code, counts = run(garbled)
    assert code != 0
    assert counts == {}


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METALS["M1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    code, counts = run(tmp_path / "two.gds")
    assert code != 0
    assert counts == {}
