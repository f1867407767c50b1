#!/usr/bin/env python3
# ==============================================================================
# logic.py    Command bench of the logic around the plant
# ==============================================================================

import argparse
import json
import os
import pathlib
import resource
import shutil
import sys
from xml.etree import ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

TOPLEVEL = "satloop_logic"
MODULE = "benches.logicbench.cases"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def build(workdir):
    from cocotb_tools.runner import get_runner

    if not (shutil.which("iverilog") and shutil.which("vvp")):
        raise RuntimeError("iverilog and vvp are needed on PATH")
    from benches.rtlsim import icarus_include

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOPLEVEL,
                 includes=[icarus_include(workdir)],
                 build_dir=workdir / "sim_build", timescale=("1ps", "1ps"), always=True,
                 log_file=workdir / "build.log")
    return runner


def simulate(workdir, cases=None, extra_env=None, module=MODULE):
    """Runs the cocotb cases and returns {case: [failed checks]}. A case that
    ended without writing its checks counts as one failure."""
    from cocotb_tools.runner import get_results

    runner = build(workdir)
    results = workdir / "checks.jsonl"
    results.unlink(missing_ok=True)
    xml = workdir / "results.xml"
    xml.unlink(missing_ok=True)
    env = {"LOGIC_RESULTS": str(results), "PYTHONPATH": str(ROOT)}
    env.update(extra_env or {})
    runner.test(test_module=module, hdl_toplevel=TOPLEVEL, testcase=cases, extra_env=env,
                build_dir=workdir / "sim_build", test_dir=workdir, results_xml=str(xml),
                timescale=("1ps", "1ps"), log_file=workdir / "sim.log", seed=1)
    if not xml.is_file():
        raise RuntimeError(f"the simulation wrote no results, see {workdir / 'sim.log'}")
    total, _ = get_results(xml)
    if total == 0:
        raise RuntimeError("the simulation ran no case")

    checks = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            checks[entry["case"]] = entry["failed"]

    # a case that raised before writing its checks counts as one failure
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        name = case.get("name")
        if case.find("failure") is not None and not checks.get(name):
            message = case.find("failure").get("message", "raised")
            checks[name] = [f"ended early: {message.strip()[:200]}"]
    return checks, total


def reset_test(workdir):
    try:
        from benches.rtlsim import run_reset_test
    except ImportError as error:
        raise RuntimeError(f"the Icarus reset test is not available ({error})") from None
    return run_reset_test(workdir / "reset")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", help="cocotb case names, all when none")
    parser.add_argument("--fail-on-miss", action="store_true", help="exit 1 when a case misses")
    arguments = parser.parse_args()

    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        checks, total = simulate(workdir, arguments.cases or None)
    except Exception as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        print(f"bench_cpu_s = {cpu_seconds():.1f}")
        return 2

    failures = sum(len(failed) for failed in checks.values())
    for case, failed in checks.items():
        for text in failed:
            print(f"miss: {case}: {text}")
    print(f"cases = {total}")
    print(f"failures = {failures}")

    try:
        unknown = reset_test(workdir)
    except Exception as error:
        print(f"reset test cannot run: {error}", file=sys.stderr)
        print(f"bench_cpu_s = {cpu_seconds():.1f}")
        return 2
    print(f"unknown_outputs = {unknown}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 1 if arguments.fail_on_miss and failures else 0


if __name__ == "__main__":
    sys.exit(main())
