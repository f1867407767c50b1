#!/usr/bin/env python3
# ==============================================================================
# satloop.py    Command bench: blocks, model, loop, tran10 and tuning
# ==============================================================================
"""Run by the sign-off tool once for each corner as

    python3 benches/satloop.py blocks | model | loop | tran10 | tuning

and prints figures as `name = number`. It exits non-zero on any failed
simulation, so a figure is never a left-over or a default."""

import csv
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import divider       # noqa: E402
import fit           # noqa: E402
import fullloop      # noqa: E402
import netcheck      # noqa: E402
import noise         # noqa: E402
import oscillator    # noqa: E402
import powerup       # noqa: E402
import relock        # noqa: E402
import ripple        # noqa: E402
import sensitivity   # noqa: E402
import settle        # noqa: E402
import spicerun      # noqa: E402
import tran10        # noqa: E402
from meas import response, startup, waveform  # noqa: E402
from model import loop as model_loop  # noqa: E402

LEAF_CELLS = ["bias", "pfd", "pump", "ring", "lvlshift", "buffer", "prescaler", "counter", "retime", "dac"]
F_REF_MHZ = 25.0
FULL_CYCLES = 100


def say(name, value):
    print("%s = %.6g" % (name, value), flush=True)


def environment():
    env = spicerun.signoff_env()
    netcheck.check_inputs(env, LEAF_CELLS, netcheck.drawn_cells(ROOT / "signoff" / "satloop.toml"))
    env["ROOT"] = str(ROOT)
    env["TOP"] = str(ROOT / "spice" / "satloop.sp")
    return env


# ------------------------------------------------------------------------------
# blocks
# ------------------------------------------------------------------------------

def range_figures(env):
    fast = oscillator.measure(env, [dict(coarse=0, fine=0, band=0)], "range_fast")[0]
    ends = [fast] + oscillator.measure(env, [dict(coarse=63, fine=0, band=0), dict(coarse=0, fine=255, band=0)],
                                       "range_ends", need_frequency=False)
    for point in ends:
        tag = "c%d_f%d" % (point["coarse"], point["fine"])
        say("vint_%s_v" % tag, point["vint_v"])
        say("vring_%s_v" % tag, point["vring_v"])

    # the ring may stop at the slowest codes, so the coarse level steps back
    # until it runs; the lowest frequency is then the one at that level
    for coarse in (63, 56, 48, 40, 32, 24, 16, 8, 0):
        try:
            slow = oscillator.measure(env, [dict(coarse=coarse, fine=255, band=7)], "range_slow_c%d" % coarse)[0]
            break
        except spicerun.SimulationError as error:
            if "fewer than 4 spine cycles" not in str(error):
                raise
    else:
        raise spicerun.SimulationError("band 7 does not run at fine code 255 at any coarse level")
    say("vint_c%d_f255_v" % slow["coarse"], slow["vint_v"])
    say("vring_c%d_f255_v" % slow["coarse"], slow["vring_v"])
    say("slow_coarse", slow["coarse"])
    say("f_b0_fast_mhz", fast["f_mhz"])
    say("f_b7_slow_mhz", slow["f_mhz"])
    say("f_max_mhz", fast["f_mhz"])
    say("f_min_mhz", slow["f_mhz"])

    # the same two points on the ring's schematic, against its extraction
    schematic = oscillator.with_schematic_ring(env, ROOT / "spice" / "ring.sp")
    for tag, point in (("b0", fast), ("b7", slow)):
        bare = oscillator.ring_point(schematic, point["band"], point["vint_v"], point["vp_v"], "range_schematic_" + tag)
        say("f_%s_schematic_mhz" % tag, bare["f_mhz"])
        say("ring_extracted_ratio_%s" % tag, point["f_mhz"] / bare["f_mhz"])
    return fast


def coarse_level(env, full_ladder=True):
    level = oscillator.find_coarse(env, full_ladder=full_ladder)
    say("coarse", level["coarse"])
    for band, point in enumerate(level["ladder"]):
        if point is not None:
            say("band%d_mhz" % band, point["f_mhz"])
    return level


def codes_for(env, n, level, check=True):
    codes = oscillator.find_codes(env, n * F_REF_MHZ, level, check)
    say("n%d_band" % n, codes["band"])
    say("n%d_fine" % n, codes["fine"])
    say("n%d_fine_lsb_mhz" % n, codes["lsb_mhz"])
    say("n%d_fine_ratio" % n, codes["fine_ratio"])
    return codes


def bias_figures(env):
    deck = spicerun.deck_file(ROOT / "benches" / "bias.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    figures = spicerun.run(deck, env["SIGNOFF_DIR"], "bias")
    for name in ("iref_pump_ua", "iref_dac_ua", "vbp_v", "bias_release_us", "dac_release_us"):
        say(name, spicerun.require(figures, [name], "bias")[0])

    # Both releases must fall inside the run, so that its last point shows
    # the filters back in circuit.
    last = max(figures["bias_release_us"], figures["dac_release_us"])
    if not 0 < last < 11:
        raise spicerun.SimulationError("bias: bypass released at %.3g us, outside the 12 us run" % last)

    try:
        at_start = startup.shares(figures, moment="startup")
        released = startup.shares(figures, moment="released")
    except ValueError as error:
        raise spicerun.SimulationError("bias: %s" % error) from None
    for name in startup.QUANTITIES:
        say("bias_%s_op" % name, figures["%s_op" % name])
        say("bias_%s_startup" % name, figures["%s_startup" % name])
        say("bias_%s_startup_pct" % name, at_start[name])
        say("bias_%s_released_pct" % name, released[name])
    worst, share = startup.farthest(at_start)
    print("note: bias_startup_pct is %s, 2 us after the ramp" % worst, flush=True)
    say("bias_startup_pct", share)
    say("bias_released_pct", startup.farthest(released)[1])


def divider_figures(env, fast):
    result = divider.headroom(env, fast["f_mhz"], fast["vring_v"])
    say("divider_top_mhz", result["top_mhz"])
    say("divider_headroom_pct", result["headroom_pct"])
    say("divider_runs", result["runs"])
    say("divider_cpu_s", result["cpu_s"])


def band_overlap(env, level):
    """Smallest overlap of adjacent bands over the fine range, as a share of the narrower band."""
    spans = [(low["f_mhz"], high["f_mhz"]) for low, high in oscillator.band_ends(env, level)]
    for band, span in enumerate(spans):
        say("band%d_low_mhz" % band, min(span))
        say("band%d_high_mhz" % band, max(span))
    say("band_overlap_pct", oscillator.overlap_pct(spans))


def figure_at_n(name, n):
    """jitter_ring_ps at N = 12 as jitter_ring_n12_ps."""
    head, _, unit = name.rpartition("_")
    return "%s_n%d_%s" % (head, n, unit) if unit in ("ps", "dbc", "s") else "%s_n%d" % (name, n)


def jitter_figures(env, params, codes):
    """Jitter at N = 12 and 20, a model estimate from the ring's ISF and .noise.
    The row reads jitter_ps, the figure at 500 MHz."""
    print("note: jitter_ps is a model estimate from simulated sensitivities and device noise", flush=True)
    names = ["jitter_ps", "jitter_ring_ps", "jitter_pump_ps", "jitter_vint_ps", "jitter_switch_ps",
             "jitter_modulator_ps", "jitter_modulator_white_ps", "modulator_worst_fraction", "jitter_bangbang_ps",
             "jitter_divider_ps", "jitter_ref_ps", "flop_sigma_ps", "ring_pn_1mhz_dbc"]
    for n in (12, 20):
        result = noise.jitter_figures(env, params, codes[n], n)
        for name in names:
            say(figure_at_n(name, n), result[name])
        say("noise_isel_n%d" % n, result["isel"])
        say("noise_kp_n%d_mhz_per_v" % n, result["kp_hz_per_v"] / 1e6)
        say("noise_kint_n%d_mhz_per_v" % n, result["kint_hz_per_v"] / 1e6)
        say("isf_rms_n%d_rad_per_fc" % n, result["isf_rms_per_fc"])
        say("jitter_n%d_cpu_s" % n, result["cpu_s"])

    # the row's figures at 500 MHz
    for name in names:
        say(name, result[name])
    say("noise_kp_mhz_per_v", result["kp_hz_per_v"] / 1e6)
    say("switch_ron_ohm", result["switch_ron"])
    say("switch_leakage_na", result["switch_leakage"] * 1e9)
    say("switch_simulated", int(result["switch_simulated"]))


def relock_figures(env):
    """Relock over every ordered N step, recovery from loss of lock and a
    temperature ramp, the RTL around the plant fitted here.

    A case that did not finish prints none of its figures, so a row that
    reads them fails as not measured, while the bench's other figures stand.
    """
    folder = Path(env["SIGNOFF_DIR"])
    try:
        results, broken = relock.run_cases(folder / "fit.json", folder / "relock", relock.MODEL)
        relock.report(results, say)
    except (RuntimeError, ValueError, KeyError) as error:
        print("relock: %s" % error, file=sys.stderr, flush=True)
        return
    if broken:
        print("relock: %s did not finish, see %s" % (", ".join(broken), folder / "relock" / "sim.log"),
              file=sys.stderr, flush=True)


def blocks(env):
    bias_figures(env)
    fast = range_figures(env)
    divider_figures(env, fast)
    level = coarse_level(env)
    band_overlap(env, level)
    ripple.report(env, codes_for(env, 20, level), say)


# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------

def tracking_figures(params):
    """Time the tracking stage takes to clear half an LSB, with the logic's raise rule."""
    schedule = step_schedule()
    for n in (12, 20):
        loop = model_loop.at_n(params, n)
        clear, held = model_loop.tracking_time(loop, n, schedule["last"], schedule["run_limit"],
                                               schedule["gate_stage"])
        if clear is None or held is None:
            raise spicerun.SimulationError("the tracking stage does not clear half an LSB at N = %d" % n)
        say("track_clear_n%d_cycles" % n, clear)
        say("track_clear_n%d_us" % n, clear / (F_REF_MHZ * 1e6) * 1e6)
        say("track_held_n%d_cycles" % n, held)


def model(env):
    # The search is repeated here rather than read from the blocks bench,
    # because a fault or an extra temperature reruns one bench alone.
    level = coarse_level(env)
    codes = {n: codes_for(env, n, level) for n in (12, 20)}
    params = fit.run(env, level, codes, say)
    sensitivity.run(env, codes, level, say)
    tracking_figures(params)
    relock_figures(env)
    jitter_figures(env, params, codes)


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

def rtl_parameter(name, file_name):
    path = ROOT / "rtl" / file_name
    match = re.search(r"\bparameter\s+int\s+%s\s*=\s*(\d+)" % name, path.read_text())
    if not match:
        raise spicerun.SimulationError("no parameter %s in %s" % (name, file_name))
    return int(match.group(1))


def step_schedule():
    """The integral step as the logic runs it from reset: the STEP register's
    reset stages, clamped as the accumulator clamps them, the midpoint
    restarts below the gate stage and the raise after a run of one sign."""
    rtl = ROOT / "rtl"
    registers = (rtl / "registers.sv").read_text()
    accumulator = (rtl / "integral.sv").read_text()
    first = min(fit.rtl_constant(registers, "FIRST_RESET", "registers.sv"),
                fit.rtl_constant(accumulator, "FIRST_MAX", "integral.sv"))
    last = min(fit.rtl_constant(registers, "LAST_RESET", "registers.sv"),
               fit.rtl_constant(accumulator, "STAGE_MAX", "integral.sv"))
    gate = rtl_parameter("GATE_STAGE", "satloop_logic.sv")
    return dict(first=first, last=max(first, last), midpoint_until=gate - 1, gate_stage=gate,
                run_limit=rtl_parameter("RUN_LIMIT", "sequencer.sv"))


def model_errors(env, codes, gains, result, n=20):
    """The fitted model's settling run from the transistor run's own state.

    Pump, Rp, Cp2, vbp and the vint node come from the small-signal fit at
    the lock code, Kp and Kint from the loop bench's ring runs. The model
    starts with the run's phase error and preset offset and follows the
    logic's own step schedule from the edge where the run's logic closed
    the loop.
    """
    schedule = step_schedule()
    close_cycle = settle.closing_cycle(result["rows"]["stage"], schedule["first"])
    small = fit.small_signal(env, codes)
    k_lsb = -gains["kint"] * small["vint_per_lsb"]
    fnom = n * F_REF_MHZ * 1e6
    vint_preset = float(result["v"]["v(vint)"][0])
    f_preset = gains["f0"] + gains["kint"] * (vint_preset - gains["vint0"])
    params = dict(fref=F_REF_MHZ * 1e6, Icp_unit=small["Icp_unit"], Kp=gains["kp"], Rp=small["Rp"],
                  Cp2=small["Cp2"], Rvbp=small["Rvbp"], Cvbp=small["Cvbp"], K_lsb=k_lsb,
                  f_int=1 / (2 * math.pi * small["RL"] * small["CL"]), Td=0.5 / (F_REF_MHZ * 1e6),
                  isel=model_loop.icp_select(n, codes["band"], codes["gain"]),
                  sigma_t=3e-12, step=4.0 ** -schedule["last"])
    errors, _ = model_loop.settle(params, n, result["errors"][0], (fnom - f_preset) / k_lsb,
                                  schedule["first"], schedule["last"], result["errors"].size,
                                  midpoint_until=schedule["midpoint_until"], run_limit=schedule["run_limit"],
                                  close_cycle=close_cycle)
    return errors, k_lsb, small, close_cycle


def loop(env):
    # the settling run finds the lock code itself, so the search needs no check run
    level = coarse_level(env, full_ladder=False)
    codes = codes_for(env, 20, level, check=False)
    gains = oscillator.fit_gains(env, codes)
    say("kp_mhz_per_v", gains["kp"] / 1e6)
    say("kint_mhz_per_v", gains["kint"] / 1e6)

    # lock code from the ring runs, so the preset lands its full offset away
    volts_per_code = (codes["ends"][0]["vint_v"] - codes["ends"][1]["vint_v"]) / 255
    lock_code = codes["fine"] + (gains["f0"] - 20 * F_REF_MHZ * 1e6) / (gains["kint"] * volts_per_code)
    say("fine_interpolated", codes["fine"])
    say("fine_lock_estimate", lock_code)
    codes = dict(codes, fine=int(round(lock_code)), gain=fit.measured_count(env, level, codes))
    say("gain_count", codes["gain"])
    result = settle.run(env, codes, gains, n=20)
    rows = result["rows"]
    errors = result["errors"]
    model, k_lsb, small, close_cycle = model_errors(env, codes, gains, result)
    settle.write_trajectory(Path(env["SIGNOFF_DIR"]) / (result["name"] + ".csv"), rows, model)

    say("settle_cpu_s", result["cpu_s"])
    say("settle_method", result["method"])
    say("settle_points", result["stats"]["accepted"])
    say("k_lsb_mhz", k_lsb / 1e6)
    say("icp_unit_ua", small["Icp_unit"] * 1e6)
    say("rp_kohm", small["Rp"] / 1e3)
    say("cp2_pf", small["Cp2"] * 1e12)
    say("fine_preset", result["fine_preset"])
    say("run_cycles", result["run_cycles"])
    say("loop_settled", int(result["settled"]))
    say("code_settled_cycle", result["settled_cycle"] if result["settled_cycle"] is not None else -1)
    tail = rows["code"][-settle.WINDOW:]
    say("code_final", float(np.mean(tail)))
    say("code_min", int(rows["code"].min()))
    say("code_max", int(rows["code"].max()))
    say("stage_final", int(rows["stage"][-1]))
    say("locked_final", int(rows["locked"][-1]))
    say("vint_start_drift_uv", result["vint_drift"] * 1e6)
    say("first_code_move_ns", result["first_move"] * 1e9)
    say("model_close_cycle", close_cycle)
    say("first_error_ps", errors[0] * 1e12)
    say("final_error_ps", errors[-1] * 1e12)
    say("lock_cycles", result["lock_cycles"])
    say("agreement_pct", response.agreement_pct(errors, model))
    if not result["settled"] or result["settled_cycle"] is None:
        raise spicerun.SimulationError("the loop had not settled after %d cycles" % result["run_cycles"])


# ------------------------------------------------------------------------------
# tran10
# ------------------------------------------------------------------------------

def ten_cycles(env):
    level = coarse_level(env, full_ladder=False)
    codes = {n: codes_for(env, n, level) for n in (12, 20)}
    gain = fit.measured_count(env, level, codes[20])
    say("gain_count", gain)
    codes = {n: dict(codes[n], gain=gain) for n in (12, 20)}

    # the two long runs in lock go first, so the short ones fill in beside them
    cases = [(n, 0.0) for n in (12, 20)]
    cases += [(n, sign * size) for n in (12, 20) for size in (15e-9, 100e-12, 20e-12) for sign in (1, -1)]

    # Three single-threaded runs at a time. The run in lock at N = 20 takes a
    # third of the bench's CPU time, so a third worker brings the bench's wall
    # time down to about that run's.
    with ThreadPoolExecutor(max_workers=3) as pool:
        states = dict(zip((12, 20), pool.map(lambda n: tran10.start_state(env, codes[n], n), (12, 20))))
        fb_first = dict(zip((12, 20), pool.map(lambda n: tran10.first_fb_edge(env, codes[n], n, states[n]),
                                               (12, 20))))
        results = list(pool.map(lambda case: tran10.run_case(env, codes[case[0]], case[0], case[1],
                                                              fb_first[case[0]], states[case[0]]), cases))

    count_errors = 0
    sign_errors = 0
    for (n, offset), result in zip(cases, results):
        tag = tran10.case_name(n, offset)
        say("%s_cpu_s" % tag, spicerun.CPU["t10_" + tag])
        say("%s_offset_ps" % tag, result["offset"] * 1e12)
        if offset == 0:
            say("%s_count_errors" % tag, result["count_errors"])
            say("%s_power_mw" % tag, result["power_mw"])
            for block, value in sorted(result["blocks_mw"].items()):
                say("%s_power_%s_mw" % (tag, block), value)
            count_errors += result["count_errors"]
            continue
        say("%s_charge_mv" % tag, result["charge_v"] * 1e3)
        say("%s_early" % tag, int(result["early"]))
        say("%s_sign_error" % tag, result["sign_error"])
        sign_errors += result["sign_error"]
    for n in (12, 20):
        say("n%d_start_cpu_s" % n, spicerun.CPU["t10_start_n%d" % n])
        say("n%d_pre_cpu_s" % n, spicerun.CPU["t10_pre_n%d" % n])
    say("power_mw", results[cases.index((20, 0.0))]["power_mw"])
    say("count_errors", count_errors)
    say("sign_errors", sign_errors)


# ------------------------------------------------------------------------------
# tuning curves
# ------------------------------------------------------------------------------

TUNING_CODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]
TUNING_COLUMNS = ["corner", "coarse", "band", "fine", "vint_v", "vbp_v", "vring_v", "f_mhz"]


def write_tuning(path, corner, points):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(TUNING_COLUMNS)
        for point in points:
            out.writerow([corner, point["coarse"], point["band"], point["fine"], "%.6f" % point["vint_v"],
                          "%.6f" % point["vbp_v"], "%.6f" % point["vring_v"], "%.4f" % point["f_mhz"]])


def tuning(env):
    # Every band at a code shares one vint, so the levels are found once a
    # code. An operating-point deck of many points also lets a gmin note split
    # a printed figure in the run's log, which then reads as missing.
    coarse = coarse_level(env, full_ladder=False)["coarse"]
    levels = oscillator.dac_levels(env, [(coarse, fine) for fine in TUNING_CODES], "tuning_dac")
    jobs = [(band, fine, level) for band in range(8) for fine, level in zip(TUNING_CODES, levels)]

    def one(job):
        index, (band, fine, level) = job
        point = oscillator.ring_point(env, band, level["vint"], level["vbp"], "tuning_%d" % index,
                                      span=oscillator.SEARCH_WINDOW)
        point.update(coarse=coarse, fine=fine, vbp_v=level["vbp"])
        return point

    results = oscillator.run_points(one, list(enumerate(jobs)))
    write_tuning(Path(env["SIGNOFF_DIR"]) / "tuning.csv", env["SIGNOFF_CORNER"], results)
    for band in range(8):
        curve = [point["f_mhz"] for point in results if point["band"] == band]
        say("tuning_band%d_low_mhz" % band, min(curve))
        say("tuning_band%d_high_mhz" % band, max(curve))
    say("tuning_points", len(results))


# ------------------------------------------------------------------------------
# whole transistor loop: timing run and settling run
# ------------------------------------------------------------------------------

def timing(env):
    codes = codes_for(env, 20, coarse_level(env))
    result = fullloop.run(env, codes, 20, 2e-9, 5, "timing_n20")
    stats = result["stats"]
    per_us = stats["seconds"] / (5 * tran10.T_REF * 1e6)
    say("timing_span_ns", 5 * tran10.T_REF * 1e9)
    say("timing_points", stats["accepted"])
    say("timing_cpu_s", stats["seconds"])
    say("timing_cpu_s_per_us", per_us)
    say("full_run_estimate_min", per_us * FULL_CYCLES * tran10.T_REF * 1e6 / 60)


def loop_full(env):
    codes = codes_for(env, 20, coarse_level(env))
    wall = time.time()
    result = fullloop.run(env, codes, 20, 2e-9, FULL_CYCLES, "full_n20")
    say("full_wall_s", time.time() - wall)
    say("full_cpu_s", result["stats"]["seconds"])
    half = env["vdd"] / 2
    errors = waveform.phase_errors(waveform.edges(result["t"], result["v"]["v(ref)"], half, "rise"),
                                   waveform.edges(result["t"], result["v"]["v(fb)"], half, "rise"),
                                   end=result["t"][-1])
    errors = waveform.require_pairs(errors, "full_n20")
    say("full_cycles", len(errors))
    say("full_final_error_ps", errors[-1] * 1e12)
    say("full_lock_cycles", waveform.lock_cycles(errors, 100e-12))


def power_up(env):
    powerup.run(env, say)


MODES = {"blocks": blocks, "model": model, "loop": loop, "tran10": ten_cycles, "tuning": tuning, "timing": timing,
         "loop_full": loop_full, "powerup": power_up}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print("usage: satloop.py %s" % "|".join(MODES), file=sys.stderr)
        return 2
    env = environment()
    try:
        MODES[argv[1]](env)
    finally:
        say("bench_cpu_s", spicerun.bench_cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spicerun.SimulationError, netcheck.NetlistError, ValueError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
