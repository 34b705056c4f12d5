import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "latchup.py"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x1, x2, y1=0.0, y2=1.0):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def strip(x1, x2, y1=0.0, y2=1.0):
    return [(ACTIV, (x1, y1, x2, y2))]


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def farthest(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^farthest_um = ([-0-9.eE+]+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return float(found[0])


# known distances

def test_strip_tied_at_one_end(tmp_path):
    path = write_gds(tmp_path / "one.gds", tie(-2.0, 0.0) + strip(0.5, 30.0))
    assert farthest(path) == pytest.approx(30.0, abs=0.08)


def test_strip_tied_at_both_ends(tmp_path):
    path = write_gds(tmp_path / "two.gds", tie(-2.0, 0.0) + strip(0.5, 30.0) + tie(30.5, 32.5))
    assert farthest(path) == pytest.approx(15.25, abs=0.08)


def test_strip_beside_a_tie_is_measured_along_the_strip(tmp_path):
    path = write_gds(tmp_path / "beside.gds", tie(0.0, 2.0, 2.0, 3.0) + strip(0.0, 24.0))
    assert farthest(path) == pytest.approx(((24.0 - 2.0) ** 2 + 2.0 ** 2) ** 0.5, abs=0.08)


# worst of two, in both orders

@pytest.mark.parametrize("near_first", [True, False])
@pytest.mark.parametrize("long_side", ["right", "left"])
def test_worse_of_two_strips(tmp_path, near_first, long_side):
    if long_side == "right":
        far, near = strip(0.5, 30.0), strip(-13.0, -1.5)
    else:
        far, near = strip(-31.0, -1.5), strip(0.5, 12.0)
    strips = near + far if near_first else far + near
    path = write_gds(tmp_path / "pair.gds", tie(-1.0, 0.0) + strips)
    assert farthest(path) == pytest.approx(30.0, abs=0.08)


# layers

def test_active_in_nwell_is_not_counted(tmp_path):
    shapes = tie(-2.0, 0.0) + strip(0.5, 10.0) + strip(-40.0, -3.0, 3.0, 4.0)
    shapes.append((NWELL, (-41.0, 2.0, -2.5, 5.0)))
    path = write_gds(tmp_path / "nwell.gds", shapes)
    assert farthest(path) == pytest.approx(10.0, abs=0.08)


def test_active_under_nsd_block_is_not_counted(tmp_path):
    shapes = tie(-2.0, 0.0) + strip(0.5, 10.0) + strip(0.5, 40.0, 3.0, 4.0)
    shapes.append((NSD_BLOCK, (0.0, 2.5, 41.0, 4.5)))
    path = write_gds(tmp_path / "block.gds", shapes)
    assert farthest(path) == pytest.approx(10.0, abs=0.08)


def test_p_active_in_pwell_is_a_tie_not_n_active(tmp_path):
    path = write_gds(tmp_path / "p.gds", tie(-2.0, 0.0) + tie(0.5, 40.0) + strip(0.5, 6.0, 3.0, 4.0))
    assert farthest(path) == pytest.approx(3.0, abs=0.08)


# inputs that must fail

def test_no_tie_fails(tmp_path):
    path = write_gds(tmp_path / "untied.gds", strip(0.5, 30.0))
    result = run(path)
    assert result.returncode != 0
    assert "farthest_um" not in result.stdout


def test_tie_inside_nwell_is_no_tie(tmp_path):
    shapes = tie(-2.0, 0.0) + strip(0.5, 30.0)
    shapes.append((NWELL, (-3.0, -1.0, 0.25, 2.0)))
    result = run(write_gds(tmp_path / "ntie.gds", shapes))
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "farthest_um" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    result = run(path)
    assert result.returncode != 0
    assert "farthest_um" not in result.stdout


def test_empty_layout_fails(tmp_path):
    result = run(write_gds(tmp_path / "empty.gds", []))
    assert result.returncode != 0
    assert "farthest_um" not in result.stdout


# netlist of the same cell

def test_netlist_must_hold_the_top_cell(tmp_path):
    path = write_gds(tmp_path / "one.gds", tie(-2.0, 0.0) + strip(0.5, 30.0))
    right = tmp_path / "right.spice"
    right.write_text(".subckt top a b\n.ends\n")
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt other a b\n.ends\n")
    command = [sys.executable, str(SCRIPT), str(path), "--netlist"]
    assert subprocess.run(command + [str(right)], capture_output=True).returncode == 0
    assert subprocess.run(command + [str(wrong)], capture_output=True).returncode != 0
    assert subprocess.run(command + [str(tmp_path / "absent.spice")], capture_output=True).returncode != 0
