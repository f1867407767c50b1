#!/usr/bin/env python3
# ==============================================================================
# satloop.py    Command bench: blocks, loop and tran10
# ==============================================================================
"""Run by the sign-off tool once for each corner as

    python3 benches/satloop.py blocks | loop | tran10

and prints figures as `name = number`. It exits non-zero on any failed
simulation, so a figure is never a left-over or a default."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import netcheck      # noqa: E402
import oscillator    # noqa: E402
import settle        # noqa: E402
import spicerun      # noqa: E402
import tran10        # noqa: E402

LEAF_CELLS = ["bias", "pfd", "pump", "ring", "lvlshift", "buffer", "prescaler", "counter", "retime", "dac"]
F_REF_MHZ = 25.0


def say(name, value):
    print("%s = %.6g" % (name, value), flush=True)


def environment():
    env = spicerun.signoff_env()
    netcheck.check_inputs(env, LEAF_CELLS)
    env["ROOT"] = str(ROOT)
    env["TOP"] = str(ROOT / "spice" / "satloop.sp")
    return env


# ------------------------------------------------------------------------------
# blocks
# ------------------------------------------------------------------------------

def range_figures(env):
    ends = oscillator.measure(env, [dict(coarse=0, fine=0, band=0),
                                    dict(coarse=63, fine=0, band=0),
                                    dict(coarse=0, fine=255, band=0),
                                    dict(coarse=63, fine=255, band=7)], "range_ends")
    for point in ends:
        tag = "c%d_f%d" % (point["coarse"], point["fine"])
        say("vint_%s_v" % tag, point["vint_v"])
        say("vring_%s_v" % tag, point["vring_v"])
    say("f_b0_fast_mhz", ends[0]["f_mhz"])
    say("f_b7_slow_mhz", ends[3]["f_mhz"])
    say("f_max_mhz", ends[0]["f_mhz"])
    say("f_min_mhz", ends[3]["f_mhz"])


def codes_for(env, n):
    codes = oscillator.find_codes(env, n * F_REF_MHZ)
    for band, point in enumerate(codes["ladder"]):
        say("n%d_band%d_mhz" % (n, band), point["f_mhz"])
    say("n%d_coarse" % n, codes["coarse"])
    say("n%d_band" % n, codes["band"])
    say("n%d_fine" % n, codes["fine"])
    say("n%d_fine_lsb_mhz" % n, codes["lsb_mhz"])
    return codes


def blocks(env):
    range_figures(env)
    for n in (12, 20):
        codes_for(env, n)


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

def loop(env):
    codes = codes_for(env, 20)
    vbp = codes["check"]["vp_v"]
    fit = oscillator.fit_gains(env, codes, vbp)
    say("kp_mhz_per_v", fit["kp"] / 1e6)
    say("kint_mhz_per_v", fit["kint"] / 1e6)
    start = time.process_time()
    wall = time.time()
    result = settle.run(env, codes, fit, n=20)
    say("settle_wall_s", time.time() - wall)
    errors = result["errors"]
    say("settle_cycles", len(errors))
    say("first_error_ps", errors[0] * 1e12)
    say("final_error_ps", errors[-1] * 1e12)
    say("lock_cycles", result["lock_cycles"])


# ------------------------------------------------------------------------------
# tran10
# ------------------------------------------------------------------------------

def ten_cycles(env):
    count_errors = 0
    sign_errors = 0
    for n in (12, 20):
        codes = codes_for(env, n)
        for offset in (15e-9, -15e-9):
            wall = time.time()
            result = tran10.run_case(env, codes, n, offset)
            tag = "n%d_%s" % (n, "late" if offset > 0 else "early")
            say("%s_wall_s" % tag, time.time() - wall)
            say("%s_count_errors" % tag, result["count_errors"])
            say("%s_charge_mv" % tag, result["charge_v"] * 1e3)
            say("%s_early" % tag, int(result["early"]))
            count_errors += result["count_errors"]
            sign_errors += result["sign_error"]
            if n == 20 and offset > 0:
                say("power_mw", result["power_mw"])
    say("count_errors", count_errors)
    say("sign_errors", sign_errors)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "loop", "tran10"):
        print("usage: satloop.py blocks|loop|tran10", file=sys.stderr)
        return 2
    env = environment()
    {"blocks": blocks, "loop": loop, "tran10": ten_cycles}[argv[1]](env)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spicerun.SimulationError, netcheck.NetlistError, ValueError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
