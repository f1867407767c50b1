# ==============================================================================
# test_make.py    Ring netlist before loop runs, and the lock plot
# ==============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAKEFILE = ROOT / "Makefile"
RING_SOURCES = ["layout/ring.py", "layout/netlist.py", "spice/ring.sp"]
LOOP_TARGETS = ["lock", "signoff", "blocks", "model", "tran10", "timing-run", "loop-full",
                "crossing", "crossings", "range-hot", "block-crossings", "power-up", "noise-plot", "tuning-plot"]
RING_STEPS = ["layout/ring.py", "signoff extract", "layout/netlist.py"]
SIMULATION = re.compile(r"signoff (sim|run) \S*(satloop|extra)\.toml")
HEADER = "cycle,time_ns,error_ps,model_error_ps,fine,stage,locked,vint_v,vp_v\n"


# ------------------------------------------------------------------------------
# dry runs in a scratch tree
# ------------------------------------------------------------------------------
@pytest.fixture
def scratch(tmp_path):
    """A tree with the ring's sources and no build folder."""
    for name in RING_SOURCES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def dry_run(folder, target):
    result = subprocess.run(["make", "-n", "-C", str(folder), "-f", str(MAKEFILE), target],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first_line(lines, pattern):
    return next((index for index, line in enumerate(lines) if re.search(pattern, line)), None)


def phony_targets():
    text = MAKEFILE.read_text()
    return re.search(r"^\.PHONY:(.*)$", text, re.M).group(1).split()


def test_every_simulating_target_is_listed(scratch):
    simulating = [target for target in phony_targets()
                  if any(SIMULATION.search(line) for line in dry_run(scratch, target))]
    assert sorted(simulating) == sorted(LOOP_TARGETS)


@pytest.mark.parametrize("target", LOOP_TARGETS)
def test_fresh_tree_builds_the_ring_before_simulating(scratch, target):
    lines = dry_run(scratch, target)
    steps = [first_line(lines, re.escape(step)) for step in RING_STEPS]
    simulation = first_line(lines, SIMULATION)
    assert None not in steps, "\n".join(lines)
    assert simulation is not None
    assert steps == sorted(steps) and steps[-1] < simulation
    assert not (scratch / "build").exists()


def age(folder, name, seconds):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.touch()
    os.utime(path, (seconds, seconds))


def test_ring_is_kept_while_newer_than_its_sources(scratch):
    for name in RING_SOURCES:
        age(scratch, name, 1000)
    age(scratch, "build/gds/ring.gds", 2000)
    age(scratch, "build/ring/ring.spice", 3000)
    lines = dry_run(scratch, "lock")
    assert all(first_line(lines, re.escape(step)) is None for step in RING_STEPS)

    age(scratch, "layout/netlist.py", 4000)
    lines = dry_run(scratch, "lock")
    assert first_line(lines, re.escape("layout/ring.py")) is None
    assert first_line(lines, "signoff extract") < first_line(lines, SIMULATION)

    age(scratch, "layout/ring.py", 5000)
    lines = dry_run(scratch, "lock")
    assert first_line(lines, re.escape("layout/ring.py")) < first_line(lines, SIMULATION)


# ------------------------------------------------------------------------------
# lock plot
# ------------------------------------------------------------------------------
def plot(tmp_path, trajectory):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "plot_lock.py"), str(trajectory),
                           str(tmp_path / "lock.png"), "tt"], capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("text", [
    None,
    "",
    HEADER,
    "cycle,error_ps\n0,12.5\n",
    HEADER + "0,0.0,2000.0,1990.0,133,0,0,0.903,0.58\n1,40.0,1950.0,1",
    HEADER + "0,0.0,two,1990.0,133,0,0,0.903,0.58\n",
    b"\x00\xff\x10garbage\n",
], ids=["missing", "empty", "header_only", "columns", "truncated", "text", "binary"])
def test_plot_without_a_trajectory_says_so_in_one_line(tmp_path, text):
    trajectory = tmp_path / "settle_n20.csv"
    if isinstance(text, bytes):
        trajectory.write_bytes(text)
    elif text is not None:
        trajectory.write_text(text)
    result = plot(tmp_path, trajectory)
    lines = (result.stdout + result.stderr).splitlines()
    assert result.returncode != 0
    assert len(lines) == 1 and lines[0].startswith("plot_lock: ")
    assert str(trajectory) in lines[0]
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "lock.png").exists()


def test_missing_trajectory_names_the_run(tmp_path):
    result = plot(tmp_path, tmp_path / "settle_n20.csv")
    assert result.stderr.strip() == ("plot_lock: no trajectory at %s, the settling run did not finish"
                                     % (tmp_path / "settle_n20.csv"))


@pytest.mark.parametrize("model", ["1990.0", ""], ids=["with_model", "without_model"])
def test_plot_draws_a_trajectory(tmp_path, model):
    trajectory = tmp_path / "settle_n20.csv"
    rows = ["%d,%.1f,%.1f,%s,%d,1,0,0.903,0.58\n" % (k, 40.0 * k, 2000.0 / (k + 1), model, 133 - k // 8)
            for k in range(40)]
    trajectory.write_text(HEADER + "".join(rows))
    result = plot(tmp_path, trajectory)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "lock.png").stat().st_size > 0
