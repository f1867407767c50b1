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
from model import pump_choice  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
HEADERS = sorted((ROOT / "rtl").glob("*.svh"))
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

    # the setting the logic drives after each relock is the rule's
    settings = re.findall(r"^pump setting gain (\d+) n (\d+) band (\d+) isel (\d+)$", text, re.MULTILINE)
    assert settings
    for gain, n, band, isel in settings:
        assert int(isel) == pump_choice.choose(max(int(gain), 1), int(n), int(band))


def pump_choices(text):
    """{(gain, N, band): isel} from the pump setting testbench's lines."""
    rows = re.findall(r"^choice gain (\d+) n (\d+) isel((?: \d){8})$", text, re.MULTILINE)
    return {(int(gain), int(n), band): int(isel)
            for gain, n, settings in rows for band, isel in enumerate(settings.split())}


def test_pump_setting_matches_the_rule(tmp_path):
    text = rtlsim.run_testbench("tb_pump_setting", tmp_path)
    assert rtlsim.figure(text, "unknown_outputs") == 0
    choices = pump_choices(text)
    assert len(choices) == 512 * 11 * 8

    # a count of 0 reads as 1, N outside 12 to 20 as the nearest end
    wrong = [(key, isel) for key, isel in choices.items()
             if isel != pump_choice.choose(max(key[0], 1), key[1], key[2])]
    assert not wrong, f"{len(wrong)} settings differ from the rule, first {wrong[:5]}"
    assert len({isel for isel in choices.values()}) == 8


def test_pump_choices_refuse_a_short_row():
    assert pump_choices("choice gain 3 n 12 isel 1 2 3\n") == {}


def test_reset_test(tmp_path):
    assert rtlsim.run_reset_test(tmp_path) == 0


def test_reset_test_sees_a_flop_without_reset(tmp_path):
    # gate_en left out of the reset branch stays unknown through reset
    copy = tmp_path / "rtl"
    copy.mkdir()
    for path in RTL + HEADERS:
        (copy / path.name).write_text(path.read_text())
    sequencer = copy / "sequencer.sv"
    text = sequencer.read_text()
    line = re.search(r"^\s*gate_en\s+<= 1'b0;\n", text, re.MULTILINE)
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


# ------------------------------------------------------------------------------
# Icarus copy of the generated constants
# ------------------------------------------------------------------------------

def test_icarus_include_declares_tables_as_variables(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "constants.svh").write_text(
        "localparam int SIZE = 3;\n"
        "localparam logic [9:0] OFFSET [12:20] = '{\n    10'd1,\n    10'd2\n};\n")
    text = (rtlsim.icarus_include(tmp_path / "run", rtl=rtl) / "constants.svh").read_text()
    assert "localparam int SIZE = 3;" in text
    assert "logic [9:0] OFFSET [12:20] = '{" in text
    assert "localparam logic [9:0] OFFSET" not in text


def test_icarus_include_copies_the_project_header(tmp_path):
    folder = rtlsim.icarus_include(tmp_path)
    assert (folder / "pump_choice.svh").is_file()
    assert "localparam logic" not in (folder / "pump_choice.svh").read_text()
