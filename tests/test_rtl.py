# ==============================================================================
# test_rtl.py    Integral path testbench and synthesis checks
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "tests" / "rtl" / "tb_integral.sv"


def figure(text, name):
    match = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert match, f"{name} not printed"
    return int(match.group(1))


def test_integral_testbench(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"

    # The testbench goes first so its timescale covers the RTL files
    image = tmp_path / "tb_integral.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_integral", "-o", str(image), str(TESTBENCH)]
        + [str(path) for path in RTL],
        check=True, cwd=ROOT)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=600)
    print(run.stdout)

    assert figure(run.stdout, "failures") == 0
    assert figure(run.stdout, "unknown_outputs") == 0
    assert run.returncode == 0


def test_synthesis_has_no_latch(tmp_path):
    assert shutil.which("yosys"), "yosys is not installed"

    files = " ".join(str(path) for path in RTL)
    script = (f"read_slang {files} --top satloop_logic; "
              "synth -top satloop_logic; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH* t:$_SR_*")
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True,
                         cwd=tmp_path, timeout=600)
    log = run.stdout + run.stderr
    (tmp_path / "yosys.log").write_text(log)

    assert run.returncode == 0, log[-3000:]
    assert not re.search(r"^ERROR", log, re.MULTILINE)
    assert "Latch inferred" not in log
