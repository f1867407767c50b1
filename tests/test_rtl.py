# ==============================================================================
# test_rtl.py    Logic testbenches, reset test, lint and synthesis
# ==============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rtlsim  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "rtl" / "satloop_cosim.sv"


# ------------------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------------------

def test_integral_testbench(tmp_path):
    text = rtlsim.run_testbench("tb_integral", tmp_path)
    assert rtlsim.figure(text, "failures") == 0
    assert rtlsim.figure(text, "unknown_outputs") == 0


def test_loop_testbench(tmp_path):
    text = rtlsim.run_testbench("tb_loop", tmp_path)
    print(text)
    assert rtlsim.figure(text, "failures") == 0

    # the setting the logic drives after each relock is the table's
    table = loop.read_pump_table()
    settings = re.findall(r"^pump setting n (\d+) band (\d+) isel (\d+)$", text, re.MULTILINE)
    assert settings
    for n, band, isel in settings:
        assert int(isel) == table[(int(n), int(band))]


def test_pump_setting_testbench(tmp_path):
    text = rtlsim.run_testbench("tb_pump_setting", tmp_path)
    assert rtlsim.figure(text, "errors") == 0
    settings = re.findall(r"^setting n (\d+) band (\d+) isel (\d+)$", text, re.MULTILINE)
    assert len(settings) == 72
    assert {(int(n), int(band)): int(isel) for n, band, isel in settings} == loop.read_pump_table()


def test_reset_test(tmp_path):
    assert rtlsim.run_reset_test(tmp_path) == 0


def test_reset_test_sees_a_flop_without_reset(tmp_path):
    # gate_en left out of the reset branch stays unknown through reset
    copy = tmp_path / "rtl"
    copy.mkdir()
    for path in RTL:
        (copy / path.name).write_text(path.read_text())
    sequencer = copy / "sequencer.sv"
    text = sequencer.read_text()
    line = re.search(r"^\s*gate_en <= 1'b0;\n", text, re.MULTILINE)
    assert line, "reset of gate_en not found"
    sequencer.write_text(text[:line.start()] + text[line.end():])
    assert rtlsim.run_reset_test(tmp_path / "run", rtl=copy) > 0


# ------------------------------------------------------------------------------
# Figures from the logs
# ------------------------------------------------------------------------------

def test_figure_reads_one_line():
    assert rtlsim.figure("rounds = 8\nunknown_outputs = 3\n", "unknown_outputs") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs =\n", "unknown_outputs = x3\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n"])
def test_figure_refuses_missing_garbled_or_repeated(text):
    with pytest.raises(rtlsim.SimulationError):
        rtlsim.figure(text, "unknown_outputs")


def test_reset_test_fails_without_rtl(tmp_path):
    with pytest.raises(rtlsim.SimulationError):
        rtlsim.run_reset_test(tmp_path / "run", rtl=tmp_path)


# ------------------------------------------------------------------------------
# Lint and synthesis
# ------------------------------------------------------------------------------

def test_cosim_wrapper_lints_clean():
    assert shutil.which("verilator"), "verilator is not installed"

    # The wrapper goes first, as in the d_cosim builds, so its timescale leads.
    files = [str(WRAPPER)] + [str(path) for path in RTL if path != WRAPPER]
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "-Irtl", "--top-module", "satloop_cosim"] + files,
                         capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "%Warning" not in run.stderr and "%Error" not in run.stderr, run.stderr


def test_synthesis_has_no_latch(tmp_path):
    assert shutil.which("yosys"), "yosys is not installed"

    files = " ".join(str(path) for path in RTL)
    script = (f"read_slang {files} --top satloop_logic; "
              "synth -top satloop_logic; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH* t:$_SR_*; "
              "stat")
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True,
                         cwd=tmp_path, timeout=600)
    log = run.stdout + run.stderr
    (tmp_path / "yosys.log").write_text(log)

    assert run.returncode == 0, log[-3000:]
    assert not re.search(r"^ERROR", log, re.MULTILINE)
    assert "Latch inferred" not in log
