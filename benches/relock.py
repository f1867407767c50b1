#!/usr/bin/env python3
# ==============================================================================
# relock.py    Relock, recovery and temperature ramp from fitted parameters
# ==============================================================================

import argparse
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import cpu_seconds, simulate  # noqa: E402
from meas.relock import sweep_summary  # noqa: E402

MODULES = ["benches.logicbench.relock_runs", "benches.logicbench.recovery_runs"]
PARTS = ("vint_wait", "search", "acquisition", "confirming_count", "output_settling", "release_lead")
RECOVERY = (("recovery_phase", "reference phase jump"), ("recovery_supply", "supply step"),
            ("recovery_band", "band register upset"))

SINGLE = ["relock_12_to_20"]
WALK = ["relock_all_steps"]
RECOVERIES = [case for case, _ in RECOVERY]
RAMP = ["temperature_ramp"]
COLD = ["cold_start_n20"]
STATES = ["relock_12_to_20_states"]
WARMED = ["relock_12_to_20_warmed"]
MODEL = WALK + RECOVERIES + RAMP + COLD + STATES + WARMED


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_cases(params_json, workdir, cases):
    """Runs the cases with the RTL in Icarus and the plant at the corner, in
    one simulation. Returns {case: result} and the cases that did not finish,
    and raises where the simulation itself cannot run."""
    params_json = pathlib.Path(params_json).resolve()
    if not params_json.is_file():
        raise FileNotFoundError(f"{params_json}: no fitted parameters")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for case in cases:
        (workdir / f"{case}.json").unlink(missing_ok=True)
    env = {"SATLOOP_PARAMS": str(params_json), "RELOCK_DIR": str(workdir)}
    checks, _ = simulate(workdir, cases, env, module=MODULES)
    results, broken = {}, []
    for case in cases:
        path = workdir / f"{case}.json"
        if checks.get(case) or not path.is_file():
            broken.append(case)
        else:
            results[case] = json.loads(path.read_text())
    return results, broken


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def parts_of(result, prefix, say):
    say(f"{prefix}_us", result["relock_us"])
    for part in PARTS:
        say(f"{prefix}_{part}_us", result[f"{part}_us"])


def report_steps(steps, say, every_step=False):
    """The N = 12 to 20 step as relock_us with its breakdown, and for a sweep
    the worst step, the misses and the resets that followed them."""
    worst, missed = sweep_summary(steps)
    first = steps[0]
    if (first["from"], first["to"]) != (12, 20):
        raise ValueError("the walk does not start with the step from N = 12 to 20")
    for entry in missed:
        print(f"miss: relock {entry['from']} to {entry['to']}: {entry['missed']}", flush=True)
        outcome = "locked again" if entry["restored"] else "did not lock again"
        print(f"note: relock walk: logic reset after the step from N = {entry['from']} to "
              f"{entry['to']}, cold start at N = {entry['to']}, {outcome}", flush=True)
    if "relock_us" in first:
        say("relock_us", first["relock_us"])
        for part in PARTS:
            say(f"{part}_us", first[f"{part}_us"])
    if not every_step:
        return
    say("relock_steps", len(steps))
    say("relock_steps_missed", len(missed))
    if worst is not None:
        say("relock_worst_from", worst["from"])
        say("relock_worst_to", worst["to"])
        parts_of(worst, "relock_worst", say)


def report_recovery(results, say):
    for case, what in RECOVERY:
        result = results[case]
        for key in ("jump_ns", "step_mv", "band_from", "band_to"):
            if key in result:
                say(f"{case}_{key.replace('band_', '')}", result[key])
        say(f"{case}_lost", int(result["lost"]))
        if "missed" in result:
            print(f"miss: recovery after a {what}: {result['missed']}", flush=True)
        else:
            say(f"{case}_us", result["recovery_us"])


def report_ramp(result, say):
    say("ramp_ring_ratio", 1 - result["fraction"])
    if "lost_count" in result:
        say("ramp_lost_count", result["lost_count"])
        say("ramp_carries", result["carries_up"] + result["carries_down"])
        say("ramp_carries_up", result["carries_up"])
        say("ramp_carries_down", result["carries_down"])
        say("ramp_coarse_up", result["coarse_up"])
        say("ramp_coarse_down", result["coarse_down"])
        say("ramp_gate_closed_cycles", result["gate_closed_cycles"])
    if "worst_error" in result:
        say("ramp_worst_error_pct", 100 * result["worst_error"])
    if "missed" in result:
        print(f"miss: temperature ramp: {result['missed']}", flush=True)


def report_cold(result, say):
    """Cold start at N = 20 to declared lock; a start that does not lock
    prints a miss and no lock time, so the row fails as not measured."""
    say("cold_cal_fail_n20", int(result["cal_fail"]))
    say("cold_band_moves_n20", result["band_moves"])
    say("cold_slips_n20", result["slips"])
    if "missed" in result:
        print(f"miss: cold start at N = 20: {result['missed']}", flush=True)
    else:
        say("cold_lock_n20_us", result["lock_us"])
        say("cold_gate_n20_us", result["gate_us"])


def report_states(results, say):
    """The N = 12 to 20 step from each N = 12 state, and the worst of them."""
    worst, missed = sweep_summary(results)
    for entry in results:
        if "relock_us" in entry:
            say(f"relock_state_{entry['dwell_us']}us_us", entry["relock_us"])
    for entry in missed:
        print(f"miss: relock 12 to 20 after {entry['dwell_us']} us at N = 12: {entry['missed']}", flush=True)
    say("relock_states", len(results))
    say("relock_states_missed", len(missed))
    if worst is not None:
        say("relock_states_worst_dwell_us", worst["dwell_us"])
        parts_of(worst, "relock_states_worst", say)


def report_warmed(result, say):
    """The N = 12 to 20 step with the corner's fast-mode lift after a cold
    start at its 25 C figure, and the 20 to 12 step before it. A step that
    misses prints a miss and no time, so a row that reads it fails."""
    if result.get("missed"):
        print(f"miss: relock after warming: {result['missed']}", flush=True)
        return
    _, missed = sweep_summary(result["steps"])
    for entry in missed:
        print(f"miss: relock {entry['from']} to {entry['to']} after warming: {entry['missed']}", flush=True)
    steps = {(entry["from"], entry["to"]): entry for entry in result["steps"]}
    down, up = steps[(20, 12)], steps[(12, 20)]

    # every figure is read before any is printed, so a garbled step prints none
    figures = []
    if "relock_us" in down:
        figures.append(("relock_warmed_down_us", down["relock_us"]))
    if "relock_us" in up:
        parts_of(up, "relock_warmed", lambda name, value: figures.append((name, value)))
    for name, value in figures:
        say(name, value)


def report(results, say):
    if WALK[0] in results:
        report_steps(results[WALK[0]], say, every_step=True)
    elif SINGLE[0] in results:
        report_steps(results[SINGLE[0]], say)
    if all(case in results for case in RECOVERIES):
        report_recovery(results, say)
    if RAMP[0] in results:
        report_ramp(results[RAMP[0]], say)
    if COLD[0] in results:
        report_cold(results[COLD[0]], say)
    if STATES[0] in results:
        report_states(results[STATES[0]], say)
    if WARMED[0] in results:
        report_warmed(results[WARMED[0]], say)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def say(name, value):
    print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="fitted-parameters JSON of the corner")
    parser.add_argument("--all", action="store_true", help="every ordered N step")
    parser.add_argument("--recovery", action="store_true", help="recovery from loss of lock")
    parser.add_argument("--ramp", action="store_true", help="temperature ramp at N = 20")
    parser.add_argument("--cold", action="store_true", help="cold start at N = 20 to declared lock")
    parser.add_argument("--states", action="store_true", help="the N = 12 to 20 step from several states")
    parser.add_argument("--warmed", action="store_true",
                        help="the N = 12 to 20 step after a cold start with the 25 C fast-mode lift")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/relock"))
    arguments = parser.parse_args()
    cases = ((WALK if arguments.all else []) + (RECOVERIES if arguments.recovery else [])
             + (RAMP if arguments.ramp else []) + (COLD if arguments.cold else [])
             + (STATES if arguments.states else []) + (WARMED if arguments.warmed else [])) or SINGLE
    try:
        results, broken = run_cases(arguments.params, arguments.workdir, cases)
        for entry in results.get(WALK[0], []):
            if "relock_us" in entry:
                say(f"relock_{entry['from']}_{entry['to']}_us", entry["relock_us"])
        report(results, say)
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"relock run failed: {error}", file=sys.stderr)
        return 2
    print(f"relock_cpu_s = {cpu_seconds():.1f}")
    if broken:
        print(f"relock run failed: {', '.join(broken)} did not finish, see "
              f"{pathlib.Path(arguments.workdir) / 'sim.log'}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
