# ==============================================================================
# test_plot_relock.py    Relock plot from the walks of three corners
# ==============================================================================
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import plot_relock  # noqa: E402
from meas.relock import ordered_steps  # noqa: E402


def walk(folder, name, missed=()):
    steps = []
    for index, (a, b) in enumerate(ordered_steps(range(12, 21))):
        step = {"step": "%d-%d" % (a, b), "from": a, "to": b}
        if (a, b) in missed:
            step.update(missed="no lock within 5000 cycles of the N write", restored=True)
        else:
            step["relock_us"] = 10.0 + a + 0.1 * b
        steps.append(step)
    path = folder / name
    path.write_text(json.dumps(steps))
    return path


def test_grid_holds_each_step_in_its_place(tmp_path):
    grid, worst, missed = plot_relock.read_walk(walk(tmp_path, "tt.json", missed=[(16, 13)]))
    assert np.isnan(grid[16 - 12, 13 - 12])
    assert grid[13 - 12, 16 - 12] == pytest.approx(10 + 13 + 1.6)
    assert np.isnan(np.diag(grid)).all()
    assert (worst["from"], worst["to"]) == (20, 19) and missed == 1


def test_plot_is_drawn(tmp_path):
    sources = [str(walk(tmp_path, corner + ".json")) for corner in ("tt", "ss", "ff")]
    target = tmp_path / "relock_steps.png"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_relock.py"), *sources, str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("text", ["", "[]", "{}", '[{"from": 12, "to": 20, "relock_us": 9.0}]'])
def test_garbled_or_short_walk_fails(tmp_path, text):
    path = tmp_path / "walk.json"
    path.write_text(text)
    with pytest.raises(plot_relock.WalkError):
        plot_relock.read_walk(path)


def test_missing_walk_says_so_in_one_line(tmp_path):
    sources = [str(tmp_path / (corner + ".json")) for corner in ("tt", "ss", "ff")]
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_relock.py"), *sources,
                             str(tmp_path / "out.png")], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [
        "plot_relock: no walk at %s, the relock run did not finish" % sources[0]]
