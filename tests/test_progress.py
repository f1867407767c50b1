# ==============================================================================
# test_progress.py    Start and end lines of every simulation
# ==============================================================================
import os
import re
import select
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402

DECK = ("divider deck\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\n"
        "let vb = v(b)\necho \"vb_v = $&vb\"\nquit\n.endc\n.end\n")
STARTED = re.compile(r"^\d\d:\d\d:\d\d ngspice (\w+) started$")
ENDED = re.compile(r"^\d\d:\d\d:\d\d ngspice (\w+) ended, exit (\d+), ([\d.]+) CPU s, (\d+) s$")

# A stand-in for the sign-off: it writes progress and a figure into the loop
# bench's command.log as the real one would, then waits for the test to say it
# saw the first line. It records a SIGTERM, and gives up after 20 s of polls.
SIGNOFF = """#!/bin/bash
corner=$5
log=build/signoff/satloop.sim.loop/spec/loop/$corner/command.log
mkdir -p "$(dirname "$log")"
trap 'touch "$MARKS/stopped"; exit 143' TERM
echo "00:00:01 ngspice fit_small started" >> "$log"
for poll in $(seq 200); do
  [ -e "$MARKS/seen" ] && break
  sleep 0.1
done
[ -e "$MARKS/seen" ] || exit 3
[ -e "$MARKS/hold" ] && { for poll in $(seq 200); do sleep 0.1; done; exit 4; }
echo "fit_small_cpu_s = 1.5" >> "$log"
echo "00:00:03 ngspice fit_small ended, exit 0, 1.5 CPU s, 2 s" >> "$log"
echo "row loop_rows, printed by the stand-in"
"""


# ------------------------------------------------------------------------------
# spicerun progress lines
# ------------------------------------------------------------------------------
def test_run_prints_its_start_and_end_on_stderr(tmp_path, capfd):
    figures = spicerun.run(DECK, tmp_path, "divider")
    out, err = capfd.readouterr()
    lines = err.splitlines()
    assert out == ""
    assert len(lines) == 2
    assert STARTED.match(lines[0]).group(1) == "divider"
    name, status, cpu, wall = ENDED.match(lines[1]).groups()
    assert (name, status) == ("divider", "0")
    assert float(cpu) == pytest.approx(spicerun.CPU["divider"], abs=0.05)
    assert float(cpu) < 30 and int(wall) < 60
    assert figures["vb_v"] == pytest.approx(0.9, abs=1e-6)


def test_progress_lines_never_read_as_figures(tmp_path, capfd):
    figures = spicerun.run(DECK, tmp_path, "divider")
    _, err = capfd.readouterr()
    merged = "vb_v = %.9g\n%s" % (figures["vb_v"], err)
    assert spicerun.parse_figures(err) == {}
    assert spicerun.parse_figures(merged) == {"vb_v": figures["vb_v"]}


def test_failing_run_prints_its_exit(tmp_path, capfd):
    deck = "failing deck\nr1 a 0 1k\nx1 a b no_such_cell\n.tran 1n 10n\n.end\n"
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(deck, tmp_path, "failing")
    lines = capfd.readouterr().err.splitlines()
    assert STARTED.match(lines[0]).group(1) == "failing"
    assert ENDED.match(lines[1]).group(1) == "failing"


# ------------------------------------------------------------------------------
# make lock
# ------------------------------------------------------------------------------
def default_interrupt():
    """Ctrl-C's default action in the child, as a terminal would leave it.

    A shell started as a background job ignores SIGINT, every child inherits
    that, and a non-interactive shell cannot trap a signal ignored on entry.
    """
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def start_lock(tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stand_in = bin_folder / "signoff"
    stand_in.write_text(SIGNOFF)
    stand_in.chmod(0o755)
    marks = tmp_path / "marks"
    marks.mkdir()
    env = dict(os.environ, PATH="%s:%s" % (bin_folder, os.environ["PATH"]), MARKS=str(marks))
    # PYTHON=true stands in for the plot, -o skips pip and the ring's netlist
    command = ["make", "-s", "-f", str(ROOT / "Makefile"), "-o", "deps", "-o", "build/ring/ring.spice",
               "lock", "PYTHON=true"]
    make = subprocess.Popen(command, cwd=tmp_path, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, start_new_session=True, preexec_fn=default_interrupt)
    return make, marks


def read_line(stream, polls=200):
    """A line from stream, waiting at most polls times 0.1 s."""
    for _ in range(polls):
        ready, _, _ = select.select([stream], [], [], 0.1)
        if ready:
            return stream.readline()
    raise AssertionError("make lock printed nothing for 20 s")


def test_lock_shows_each_start_while_the_bench_runs(tmp_path):
    make, marks = start_lock(tmp_path)
    first = read_line(make.stdout)
    assert STARTED.match(first.strip()).group(1) == "fit_small"
    (marks / "seen").touch()
    rest = make.stdout.read().splitlines()
    assert make.wait(timeout=60) == 0
    assert [ENDED.match(line).group(1) for line in rest if ENDED.match(line)] == ["fit_small"]
    assert "row loop_rows, printed by the stand-in" in rest
    assert not any("fit_small_cpu_s" in line for line in rest)


def stop_while_held(make, marks, send):
    """make's exit status after send() while the stand-in holds its bench."""
    (marks / "hold").touch()
    assert STARTED.match(read_line(make.stdout).strip())
    (marks / "seen").touch()
    time.sleep(0.5)
    send()
    try:
        make.communicate(timeout=60)
    finally:
        if make.poll() is None:
            os.killpg(make.pid, signal.SIGKILL)
    return make.returncode


@pytest.mark.parametrize("signal_number, to_group", [
    (signal.SIGINT, True),
    (signal.SIGTERM, True),
    (signal.SIGTERM, False),
], ids=["interrupt", "term", "term_to_make"])
def test_interrupted_lock_stops_the_bench(tmp_path, signal_number, to_group):
    make, marks = start_lock(tmp_path)
    if to_group:
        status = stop_while_held(make, marks, lambda: os.killpg(make.pid, signal_number))
    else:
        status = stop_while_held(make, marks, lambda: make.send_signal(signal_number))
    assert (marks / "stopped").exists()
    assert status == -signal_number


def test_interrupt_reaches_the_bench_from_a_background_job(tmp_path):
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        make, marks = start_lock(tmp_path)
    finally:
        signal.signal(signal.SIGINT, previous)
    status = stop_while_held(make, marks, lambda: os.killpg(make.pid, signal.SIGINT))
    assert (marks / "stopped").exists()
    assert status == -signal.SIGINT
