#!/usr/bin/env python3
# ==============================================================================
# relock.py    Relock figure at clk_out from fitted parameters
# ==============================================================================

import argparse
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import cpu_seconds, simulate  # noqa: E402
from meas.relock import worst  # noqa: E402

MODULE = "benches.logicbench.relock_runs"


def run_relock(params_json, workdir, every_step=False):
    """Relock from N = 12 to 20 (or every ordered N step) with the RTL in Icarus
    and the plant at the corner. Returns the worst result with its breakdown,
    in microseconds, and the list of all results."""
    params_json = pathlib.Path(params_json).resolve()
    if not params_json.is_file():
        raise FileNotFoundError(f"{params_json}: no fitted parameters")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / "relock.json"
    output.unlink(missing_ok=True)
    case = "relock_all_steps" if every_step else "relock_12_to_20"
    env = {"SATLOOP_PARAMS": str(params_json), "RELOCK_OUT": str(output),
           "RELOCK_ALL": "1" if every_step else "0"}
    checks, _ = simulate(workdir, [case], env, module=MODULE)
    if any(checks.values()) or not output.is_file():
        raise RuntimeError(f"the relock run failed, see {workdir / 'sim.log'}")
    results = json.loads(output.read_text())
    return worst(results), results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="fitted-parameters JSON of the corner")
    parser.add_argument("--all", action="store_true", help="every ordered N step")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/relock"))
    arguments = parser.parse_args()
    try:
        result, results = run_relock(arguments.params, arguments.workdir, arguments.all)
    except Exception as error:
        print(f"relock run failed: {error}", file=sys.stderr)
        return 2
    if arguments.all:
        for entry in results:
            print(f"relock_{entry['step'].replace('-', '_')}_us = {entry['relock_us']:.3f}")
        print(f"worst_step = {result['step']}")
    for name, value in result.items():
        if name != "step":
            print(f"{name} = {value:.3f}")
    print(f"relock_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
