# ==============================================================================
# rtlsim.py    Icarus runs of the logic's own testbenches
# ==============================================================================

import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTBENCHES = ROOT / "tests" / "rtl"


class SimulationError(RuntimeError):
    pass


def sources(rtl=RTL):
    files = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not files:
        raise SimulationError(f"no RTL under {rtl}")
    return [str(path) for path in files]


# ------------------------------------------------------------------------------
# Icarus include
# ------------------------------------------------------------------------------

# Icarus 13 has no unpacked array parameters, so its runs include a copy of
# the generated constants with each table declared as an initialised variable
# of the same shape. The RTL itself, Verilator and the synthesis read the
# generated file as it is.
TABLE_PARAMETER = re.compile(r"^localparam\s+(logic\s*\[\d+:\d+\]\s+\w+\s*\[\d+:\d+\]\s*=\s*'\{)",
                             re.MULTILINE)


def icarus_include(workdir, rtl=RTL):
    """Folder holding the Icarus copy of every header under rtl."""
    headers = sorted(pathlib.Path(rtl).glob("*.svh"))
    folder = pathlib.Path(workdir) / "icarus_include"
    folder.mkdir(parents=True, exist_ok=True)
    for header in headers:
        text = header.read_text()
        (folder / header.name).write_text(TABLE_PARAMETER.sub(r"\1", text))
    return folder


def figure(text, name):
    """The integer printed as 'name = N', which must appear exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"'{name} = N' printed {len(found)} times")
    return int(found[0])


def run_testbench(top, workdir, timeout=900, rtl=RTL):
    """Compiles tests/rtl/TOP.sv with the RTL and returns vvp's output. The
    testbench goes first so its timescale covers the RTL."""
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        raise SimulationError("iverilog and vvp are needed on PATH")
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{top}.vvp"
    include = icarus_include(workdir, rtl)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(include), "-s", top, "-o", str(image),
         str(TESTBENCHES / f"{top}.sv")] + sources(rtl),
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed on {top}:\n{compiled.stdout}")

    # Limit by time, never a result: a hung run fails.
    try:
        run = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, cwd=workdir, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"vvp did not finish {top}") from None
    (workdir / f"{top}.log").write_text(run.stdout)
    if run.returncode != 0:
        raise SimulationError(f"vvp exited with {run.returncode} on {top}:\n{run.stdout[-3000:]}")
    return run.stdout


def run_reset_test(workdir, rtl=RTL):
    """Output-bit-cycles left unknown after reset, over every round."""
    text = run_testbench("tb_reset", workdir, rtl=rtl)
    if figure(text, "rounds") < 1 or figure(text, "checked_cycles") < 1:
        raise SimulationError("the reset test checked nothing")
    return figure(text, "unknown_outputs")


def main():
    workdir = ROOT / "build" / "rtlsim"
    try:
        unknown = run_reset_test(workdir)
    except SimulationError as error:
        print(f"reset test cannot run: {error}", file=sys.stderr)
        return 2
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
