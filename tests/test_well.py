# ==============================================================================
# test_well.py    Net trace of the follower's isolated well
# ==============================================================================
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT = 60

# Edits a copy of the ring's GDS. The vint landing is the top cell's Metal3
# shape under the vint label.
EDIT = """
import sys
import klayout.db as db

source, target, action = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
label = layout.layer(30, 25)
vint = [shape for shape in top.shapes(label).each(db.Shapes.STexts) if shape.text_string == "vint"][0]

if action == "cut":
    layout.flatten(top.cell_index(), -1, True)
    landing = [shape.box for shape in top.shapes(layout.layer(30, 0)).each(db.Shapes.SBoxes)
               if shape.box.contains(vint.text_pos)][0]
    via1 = top.shapes(layout.layer(19, 0))
    cuts = [shape for shape in via1.each_touching(landing)]
    assert cuts
    for shape in cuts:
        via1.erase(shape)
elif action == "rename":
    vint.text_string = "vbias"
elif action == "second":
    top.shapes(label).insert(db.Text("vdd", vint.text_trans))
layout.write(target)
"""


def python_exe():
    path = os.environ.get("PYTHON_EXE", "")
    assert path and os.access(path, os.X_OK), "PYTHON_EXE must name a Python with the klayout module"
    return path


def run(*args):
    return subprocess.run([python_exe(), *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, timeout=TIMEOUT)


@pytest.fixture(scope="module")
def ring_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("well") / "ring.gds"
    result = run(ROOT / "layout" / "ring.py", path)
    assert result.returncode == 0, result.stderr
    return path


def edited(ring_gds, tmp_path, action):
    path = tmp_path / f"ring_{action}.gds"
    result = run("-c", EDIT, ring_gds, path, action)
    assert result.returncode == 0, result.stderr
    return path


# ------------------------------------------------------------------------------
# drawn ring
# ------------------------------------------------------------------------------

def test_drawn_well_is_on_vint_and_vring(ring_gds):
    result = run(ROOT / "layout" / "well.py", ring_gds)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "well: n-ring on vint" in lines
    assert "well: nBuLay on vint" in lines
    assert "well: p-well on vring" in lines


# ------------------------------------------------------------------------------
# broken copies
# ------------------------------------------------------------------------------

def test_cut_vint_landing_fails(ring_gds, tmp_path):
    result = run(ROOT / "layout" / "well.py", edited(ring_gds, tmp_path, "cut"))
    assert result.returncode != 0
    assert "well: n-ring on no labelled net" in result.stdout.splitlines()
    assert result.stderr.strip().splitlines() == ["well: n-ring is on no labelled net, not vint alone"]


def test_renamed_vint_label_fails(ring_gds, tmp_path):
    result = run(ROOT / "layout" / "well.py", edited(ring_gds, tmp_path, "rename"))
    assert result.returncode != 0
    assert "no vint label" in result.stderr


def test_second_label_on_vint_fails(ring_gds, tmp_path):
    result = run(ROOT / "layout" / "well.py", edited(ring_gds, tmp_path, "second"))
    assert result.returncode != 0
    assert "well: n-ring on vdd and vint" in result.stdout.splitlines()


def test_missing_gds_fails(tmp_path):
    result = run(ROOT / "layout" / "well.py", tmp_path / "none.gds")
    assert result.returncode != 0
    assert "no GDS" in result.stderr
