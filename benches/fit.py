# ==============================================================================
# fit.py    Loop model fitted to the blocks at the corner
# ==============================================================================
"""The blocks bench hands over its band ladder and the codes it found for
N = 12 and N = 20, so no search is repeated here. Kp comes from ring runs
with vp stepped over vbp plus and minus Icp Rp at the codes that lock each
N, Icp being the pump setting that N uses. The fine and
coarse slopes from runs the search already made, and the pump, vbp, Rp, Cp2
and vint node from one operating-point and AC deck of the blocks."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import oscillator
import spicerun

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop  # noqa: E402

TITLE = "satloop small-signal fit"
F_REF = 25e6
WINDOW_POINTS = 7
ISEL_VALUES = range(5)
AC_POINTS = (10.0, 1e5, 1e6, 3e6, 1e7)
FINE_PROBE = 8

# The decisions are linearised at the plan's smallest rms timing error over
# corners, which gives the largest integral gain and so the least margin.
SIGMA_T = 3e-12
ACCUMULATOR = Path(__file__).resolve().parent.parent / "rtl" / "integral.sv"
REGISTERS = Path(__file__).resolve().parent.parent / "rtl" / "registers.sv"


# ------------------------------------------------------------------------------
# Operating point and AC deck
# ------------------------------------------------------------------------------

def bit_sources(prefix, value, width, vdd):
    return ["v%s%d %s%d 0 %g" % (prefix, k, prefix, k, vdd if (value >> k) & 1 else 0.0)
            for k in range(width)]


def keep(*names):
    """Hold vectors in shell variables, printed together by kept_lines.

    A figure printed right after an analysis can be split by the solver's
    own notes, which reach the same log unsynchronised, so nothing is
    printed until every analysis has run.
    """
    return ['set kept_%s = "$&%s"' % (name, name) for name in names]


def kept_lines(names):
    return ["echo %s = $kept_%s" % (name, name) for name in names]


def ac_lines(probes):
    """One AC run a frequency, each probed node read from it.

    Every probe source carries its AC current in every run, so a node's
    response is the same whichever node the run is read for.
    """
    lines = []
    for index, f in enumerate(AC_POINTS):
        lines.append("ac lin 1 %g %g" % (f, f))
        for node, tag in probes:
            lines += ["let %s_re_%d = real(v(%s))" % (tag, index, node),
                      "let %s_im_%d = imag(v(%s))" % (tag, index, node)]
            lines += keep("%s_re_%d" % (tag, index), "%s_im_%d" % (tag, index))
    return lines


def small_signal_deck(env, codes):
    """One deck, three independent circuits: pump 1 with vp held at vbp for
    the pump currents and vbp's impedance, pump 2 with vp free for Rp and
    Cp2, and the DAC at the N = 20 code for the vint node."""
    vdd = env["vdd"]
    lines = ["vsup vdd 0 {vdd}",
             "vlow low 0 0",
             "",
             "* pump 1, vp held at vbp through a current probe",
             "xbias1 iref_pump1 iref_dac1 vbp1 vdd 0 bias",
             "xpump1 up upb dn dnb s0 s1 s2 iref_pump1 vbp1 vp1 vdd 0 pump",
             "vhold vp1 vp1_held 0",
             "ehold vp1_held 0 vbp1 0 1",
             "iprobe_vbp 0 vbp1 dc 0 ac 1",
             "vup up 0 0",
             "vupb upb 0 %g" % vdd,
             "vdn dn 0 0",
             "vdnb dnb 0 %g" % vdd,
             "",
             "* pump 2, off, vp free",
             "xbias2 iref_pump2 iref_dac2 vbp2 vdd 0 bias",
             "xpump2 low vdd low vdd s0 s1 s2 iref_pump2 vbp2 vp2 vdd 0 pump",
             "xmload2 iref_dac2 iref_dac2 vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u",
             "iprobe_vp 0 vp2 dc 0 ac 1",
             "",
             "* DAC at the N = 20 code",
             "xdac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 0 iref_dac1 vint vdd 0 dac",
             "iprobe_vint 0 vint dc 0 ac 1"]
    lines += bit_sources("s", 0, 3, vdd)
    lines += bit_sources("c", codes["coarse"], 6, vdd)
    lines += bit_sources("f", codes["fine"], 8, vdd)
    lines += [".option noopiter", ".control", "set num_threads=1"]

    # pump currents per setting
    for isel in ISEL_VALUES:
        lines += oscillator.bit_lines("s", isel, 3, vdd)
        for side, up in (("up", True), ("dn", False)):
            lines += ["alter vup dc = %g" % (vdd if up else 0.0),
                      "alter vupb dc = %g" % (0.0 if up else vdd),
                      "alter vdn dc = %g" % (0.0 if up else vdd),
                      "alter vdnb dc = %g" % (vdd if up else 0.0),
                      "op",
                      "let icp_%s_%d = %si(vhold)" % (side, isel, "" if up else "-"),
                      ] + keep("icp_%s_%d" % (side, isel))
    lines += ["alter vup dc = 0", "alter vupb dc = %g" % vdd, "alter vdn dc = 0", "alter vdnb dc = %g" % vdd]
    lines += oscillator.bit_lines("s", 0, 3, vdd)

    # vint a few codes either side, for the DAC's step on vint
    low, high = probe_codes(codes)
    for tag, fine in (("minus", low), ("plus", high), ("at", codes["fine"])):
        lines += oscillator.bit_lines("f", fine, 8, vdd)
        lines += ["op", "let vint_%s = v(vint)" % tag, "let vbp_at_%s = v(vbp1)" % tag,
                  ] + keep("vint_%s" % tag, "vbp_at_%s" % tag)

    probes = (("vbp1", "zvbp"), ("vp2", "zvp"), ("vint", "zint"))
    lines += ac_lines(probes)
    names = ["icp_%s_%d" % (side, isel) for isel in ISEL_VALUES for side in ("up", "dn")]
    names += ["%s_%s" % (name, tag) for tag in ("minus", "plus", "at") for name in ("vint", "vbp_at")]
    names += ["%s_%s_%d" % (tag, part, index) for index in range(len(AC_POINTS)) for _, tag in probes
              for part in ("re", "im")]
    lines += kept_lines(names) + ["quit", ".endc"]
    return spicerun.compose(TITLE, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))


def probe_codes(codes):
    return max(0, codes["fine"] - FINE_PROBE), min(255, codes["fine"] + FINE_PROBE)


def impedances(figures, tag):
    names = ["%s_%s_%d" % (tag, part, index) for index in range(len(AC_POINTS)) for part in ("re", "im")]
    values = spicerun.require(figures, names, "fit_small")
    return [complex(values[2 * k], values[2 * k + 1]) for k in range(len(AC_POINTS))]


def shunt_capacitance(Z, f):
    return (1 / Z).imag / (2 * math.pi * f)


def small_signal(env, codes):
    figures = spicerun.run(small_signal_deck(env, codes), env["SIGNOFF_DIR"], "fit_small")

    # pump unit current, least squares over the settings and both sides
    icp = {}
    for isel in ISEL_VALUES:
        up, down = spicerun.require(figures, ["icp_up_%d" % isel, "icp_dn_%d" % isel], "fit_small")
        icp[isel] = (up, down)
    units = [6 + isel for isel in ISEL_VALUES]
    Icp_unit = sum(u * (icp[i][0] + icp[i][1]) / 2 for u, i in zip(units, ISEL_VALUES)) / sum(u * u for u in units)
    if Icp_unit <= 0:
        raise spicerun.SimulationError("pump current has the wrong sign: %.3g A" % Icp_unit)

    # vbp alone, then vp through Rp with vbp behind it
    z_vbp = impedances(figures, "zvbp")
    z_vp = impedances(figures, "zvp")
    z_int = impedances(figures, "zint")
    index = AC_POINTS.index(3e6)
    Rvbp = z_vbp[0].real
    Cvbp = shunt_capacitance(z_vbp[index], AC_POINTS[index])
    Rp = z_vp[0].real - Rvbp
    Cp2 = (1 / z_vp[index] - 1 / (Rp + z_vbp[index])).imag / (2 * math.pi * AC_POINTS[index])
    RL = z_int[0].real
    CL = shunt_capacitance(z_int[index], AC_POINTS[index])

    low, high = probe_codes(codes)
    vint_minus, vint_plus, vint_at, vbp = spicerun.require(
        figures, ["vint_minus", "vint_plus", "vint_at", "vbp_at_at"], "fit_small")
    for name, value in (("Rvbp", Rvbp), ("Cvbp", Cvbp), ("Rp", Rp), ("Cp2", Cp2), ("RL", RL), ("CL", CL)):
        if not value > 0:
            raise spicerun.SimulationError("small-signal fit gives %s = %.4g" % (name, value))
    return dict(icp=icp, Icp_unit=Icp_unit, Rvbp=Rvbp, Cvbp=Cvbp, Rp=Rp, Cp2=Cp2, RL=RL, CL=CL,
                vint=vint_at, vbp=vbp, vint_per_lsb=(vint_plus - vint_minus) / (high - low),
                z_vbp=z_vbp, z_vp=z_vp)


# ------------------------------------------------------------------------------
# Slopes from runs the search made
# ------------------------------------------------------------------------------

def fine_slope(codes):
    """d ln f / d fine at the code, from a parabola in ln f through the
    band's runs at fine 0, 128, 255 and the search's check code."""
    points = {0: codes["ends"][0]["f_mhz"], 128: codes["ladder"][codes["band"]]["f_mhz"],
              255: codes["ends"][1]["f_mhz"]}
    points[codes["check"]["fine"]] = codes["check"]["f_mhz"]
    x = sorted(points)
    y = [math.log(points[code]) for code in x]

    a, b, _ = np.polyfit(x, y, 2)
    slope = 2 * a * codes["fine"] + b
    if slope >= 0:
        raise spicerun.SimulationError("fine slope is not negative at code %d" % codes["fine"])
    return float(slope)


def coarse_slope(level):
    """d ln f / d coarse at the chosen level, from the coarse sweep."""
    running = [(p["coarse"], p["f_mhz"]) for p in level["sweep"] if p["f_mhz"]]
    if len(running) < 2:
        raise spicerun.SimulationError("coarse sweep has fewer than two running levels")
    below = [p for p in running if p[0] <= level["coarse"]]
    above = [p for p in running if p[0] > level["coarse"]]
    first = below[-1] if below else running[0]
    second = above[0] if above else running[-1]
    if first[0] == second[0]:
        first, second = running[-2], running[-1]
    return math.log(second[1] / first[1]) / (second[0] - first[0])


# ------------------------------------------------------------------------------
# Kp at the codes that lock each N
# ------------------------------------------------------------------------------

def lock_points(level, codes, n, slope):
    """The found band and code, and the other band bracketing the target if
    its fine range reaches it: the band search may keep either."""
    target = n * F_REF / 1e6
    found = codes[n]
    points = [dict(band=found["band"], fine=found["fine"], source="found")]
    ladder = level["ladder"]
    other = found["band"] + (1 if ladder[found["band"]]["f_mhz"] > target else -1)
    if 0 <= other <= 7:
        fine = int(round(128 + math.log(target / ladder[other]["f_mhz"]) / slope))
        if 0 <= fine <= 255:
            points.append(dict(band=other, fine=fine, source="other"))
    return points


def window_offsets(window, points=WINDOW_POINTS):
    """vp offsets from vbp, evenly spaced over minus to plus window."""
    if not window > 0:
        raise spicerun.SimulationError("the pump's window is not positive: %.4g V" % window)
    return [window * (2 * k / (points - 1) - 1) for k in range(points)]


def window_gains(offsets, freqs):
    """Kp over the window: the slope of each step between adjacent offsets,
    and the slope across the middle step pair as the value at vbp.

    The offsets must rise and be odd in number, so the middle one is vbp.
    """
    if len(offsets) != len(freqs) or len(offsets) < 3 or len(offsets) % 2 == 0:
        raise spicerun.SimulationError("the window needs an odd number of offsets, one frequency each")
    if any(None in pair or b <= a for pair, a, b in zip(zip(freqs, freqs[1:]), offsets, offsets[1:])):
        raise spicerun.SimulationError("window offsets do not rise, or a frequency is missing")
    steps = [(f1 - f0) / (v1 - v0) for f0, f1, v0, v1 in zip(freqs, freqs[1:], offsets, offsets[1:])]
    middle = len(offsets) // 2
    centre = (freqs[middle + 1] - freqs[middle - 1]) / (offsets[middle + 1] - offsets[middle - 1])
    return centre, steps


def window_kp(offsets, freqs):
    """Kp at vbp and over the window, where a frequency of None is a ring that
    stopped at that vp. A stopped point counts as 0 Hz, a step with both ends
    stopped has no gain and is left out, and the value at vbp needs the ring
    running on both sides of vbp."""
    middle = len(offsets) // 2
    if len(offsets) != len(freqs) or freqs[middle - 1] is None or freqs[middle + 1] is None:
        raise spicerun.SimulationError("the ring does not run on both sides of vbp")
    centre, steps = window_gains(offsets, [0.0 if f is None else f for f in freqs])
    running = [step for step, low, high in zip(steps, freqs, freqs[1:]) if low is not None or high is not None]
    return centre, running, sum(f is None for f in freqs)


def kp_runs(env, level, codes, slope, windows):
    """Kp at each lock point over vp = vbp plus and minus its N's window.

    Each lock point gives one record at vbp (its source as found by
    lock_points) and one for each step of the window (source with _window).
    """
    plan = [(n, point) for n in (12, 20) for point in lock_points(level, codes, n, slope)]
    levels = oscillator.dac_levels(env, [(level["coarse"], point["fine"]) for _, point in plan], "fit_kp_dac")
    offsets = {n: window_offsets(windows[n]) for n in (12, 20)}

    def one(job):
        index, step = job
        held = levels[index]
        n, point = plan[index]
        return oscillator.ring_point(env, point["band"], held["vint"], held["vbp"] + offsets[n][step],
                                     "fit_kp_%d_w%d" % (index, step), need_frequency=False)

    jobs = [(index, step) for index in range(len(plan)) for step in range(WINDOW_POINTS)]
    runs = oscillator.run_points(one, jobs)
    results = []
    for index, (n, point) in enumerate(plan):
        freqs = [None if run["f_mhz"] is None else run["f_mhz"] * 1e6
                 for run in runs[index * WINDOW_POINTS:(index + 1) * WINDOW_POINTS]]
        centre, steps, stopped = window_kp(offsets[n], freqs)
        for kp, source in [(centre, point["source"])] + [(value, point["source"] + "_window") for value in steps]:
            if kp <= 0:
                raise spicerun.SimulationError("Kp is not positive at band %d fine %d" % (point["band"], point["fine"]))
            results.append(dict(n=n, band=point["band"], fine=point["fine"], source=source,
                                f=freqs[WINDOW_POINTS // 2], kp=kp, stopped=stopped))
        results[-len(steps) - 1].update(offsets=offsets[n], freqs=freqs)
    return results


# ------------------------------------------------------------------------------
# Parameters and loop figures
# ------------------------------------------------------------------------------

def rtl_constant(text, name, path):
    match = re.search(r"localparam\s+[^;]*?\b%s\s*=\s*(?:\d+'d)?(\d+)\s*;" % name, text)
    if not match:
        raise spicerun.SimulationError("no %s in %s" % (name, path))
    return int(match.group(1))


def tracking_step(path=ACCUMULATOR, registers=REGISTERS):
    """Step the accumulator tracks with (LSB a decision), so the rows follow
    the logic as built: the STEP register's reset last stage where the
    register block exists, otherwise the accumulator's last stage, limited
    by the accumulator's stage limit and fraction width."""
    text = Path(path).read_text()
    fraction = rtl_constant(text, "FRACTION_BITS", path)
    stage = rtl_constant(text, "STAGE_MAX", path)
    if Path(registers).is_file():
        stage = min(stage, rtl_constant(Path(registers).read_text(), "LAST_RESET", registers))
    if 2 * stage > fraction:
        raise spicerun.SimulationError("the tracking stage's step is below the accumulator's fraction")
    return 4.0 ** -stage


def parameters(env, level, codes, small, kp, fine, coarse):
    found = {n: [r for r in kp if r["n"] == n and r["source"] == "found"][0] for n in (12, 20)}
    return {
        "corner":       env["SIGNOFF_CORNER"],
        "fref":         F_REF,
        "vdd":          env["vdd"],
        "coarse0":      level["coarse"],
        "ladder_hz":    [point["f_mhz"] * 1e6 for point in level["ladder"]],
        "coarse_slope": coarse,
        "fine_slope":   fine[20],
        "fine_slope_points": [[n * F_REF, fine[n]] for n in (12, 20)],
        "kp_points":    [[found[n]["f"], found[n]["kp"]] for n in (12, 20)],
        "kp_lock_points": [[r["n"], r["band"], r["fine"], r["f"], r["kp"]] for r in kp
                           if not r["source"].endswith("_window")],
        "kp_windows":   [[r["n"], r["band"], r["fine"], r["offsets"], r["freqs"]] for r in kp if "offsets" in r],
        "Icp_unit":     small["Icp_unit"],
        "Rp":           small["Rp"],
        "Cp2":          small["Cp2"],
        "Rvbp":         small["Rvbp"],
        "Cvbp":         small["Cvbp"],
        "RL":           small["RL"],
        "CL":           small["CL"],
        "f_int":        1 / (2 * math.pi * small["RL"] * small["CL"]),
        "K_lsb":        -fine[20] * 20 * F_REF,
        "vint_per_lsb": small["vint_per_lsb"],
        "Td":           0.5 / F_REF,
        "sigma_t":      SIGMA_T,
        "step":         tracking_step(),
        "codes":        {str(n): {key: codes[n][key] for key in ("coarse", "band", "fine")} for n in (12, 20)},
    }


def model_at(params, n, kp, slope, band):
    """Model loop at N in band with a given Kp and fine slope, at the
    logic's pump setting for that N and band."""
    at = {key: value for key, value in params.items()
          if key not in ("kp_points", "fine_slope", "fine_slope_points")}
    at["Kp"] = kp
    at["K_lsb"] = -slope * n * F_REF
    return loop.at_n(at, n, band)


def bracketing_bands(params, n):
    """The two ladder bands either side of N fref that reach it, or the
    nearest band when N fref lies outside the ladder."""
    f_out = n * F_REF
    ladder = params["ladder_hz"]
    pairs = [(b, b + 1) for b in range(7) if ladder[b] >= f_out >= ladder[b + 1]]
    bands = [b for b in (pairs[0] if pairs else ()) if loop.band_reaches(params, n, b)]
    return bands or [loop.lock_band(params, n)]


def lock_kps(params, kp, n):
    """(band, Kp values) at N: the measured lock points at 12 and 20, every
    value a band has there, otherwise the fitted Kp against frequency and
    place in band."""
    measured = {}
    for r in kp:
        if r["n"] == n:
            measured.setdefault(r["band"], []).append(r["kp"])
    if measured:
        return sorted(measured.items())
    coefficients = loop.kp_fit(params)
    return [(band, [loop.kp_at(params, n * F_REF, band, coefficients)]) for band in bracketing_bands(params, n)]


def loop_figures(params, kp, fine):
    """Worst margin and ratio at every N from 12 to 20 over the lock points
    that N may use, each at its own band's pump setting. Within a band, Kp is
    taken over a log grid spanning its values, so a margin that peaks inside
    the span is still found at its worst."""
    slopes = {n: fine[12] + (fine[20] - fine[12]) * math.log(n / 12) / math.log(20 / 12) for n in loop.N_VALUES}
    result = {}
    for n in loop.N_VALUES:
        worst = None
        for band, values in lock_kps(params, kp, n):
            grid = np.geomspace(min(values), max(values), 5) if len(values) > 1 else values
            for value in grid:
                at = model_at(params, n, float(value), slopes[n], band)
                f_unity, margin, ratio, zero_ratio = loop.loop_margins(at)
                point = dict(kp=float(value), band=band, isel=at["isel"], fc=f_unity, pm=margin, rur=ratio,
                             zero_ratio=zero_ratio)
                if worst is None:
                    worst = dict(point, pm_kp=float(value), pm_band=band, pm_isel=at["isel"],
                                 rur_kp=float(value), rur_band=band, rur_isel=at["isel"])
                    continue
                if margin < worst["pm"]:
                    worst.update(pm=margin, pm_kp=float(value), pm_band=band, pm_isel=at["isel"])
                if ratio < worst["rur"]:
                    worst.update(rur=ratio, fc=f_unity, rur_kp=float(value), rur_band=band, rur_isel=at["isel"])
                if zero_ratio < worst["zero_ratio"]:
                    worst.update(zero_ratio=zero_ratio)
        result[n] = worst
    return result


# ------------------------------------------------------------------------------
# Entry from the blocks bench
# ------------------------------------------------------------------------------

def run(env, level, codes, say):
    cpu = os.times()
    small = small_signal(env, codes[20])
    fine = {n: fine_slope(codes[n]) for n in (12, 20)}
    coarse = coarse_slope(level)
    windows = {n: loop.icp_for_n(n, small["Icp_unit"]) * small["Rp"] for n in (12, 20)}
    kp = kp_runs(env, level, codes, fine[20], windows)
    params = parameters(env, level, codes, small, kp, fine, coarse)

    path = Path(env["SIGNOFF_DIR"]) / "fit.json"
    path.write_text(json.dumps(params, indent=1) + "\n")

    for r in kp:
        if not r["source"].endswith("_window"):
            say("kp_n%d_b%d_f%d_mhz_per_v" % (r["n"], r["band"], r["fine"]), r["kp"] / 1e6)
    for n in (12, 20):
        values = [r["kp"] for r in kp if r["n"] == n]
        say("kp_n%d_min_mhz_per_v" % n, min(values) / 1e6)
        say("kp_n%d_max_mhz_per_v" % n, max(values) / 1e6)
        say("kp_window_n%d_mv" % n, 1e3 * windows[n])
        say("kp_window_n%d_stopped" % n, max(r["stopped"] for r in kp if r["n"] == n))
    for n in (12, 20):
        say("fine_lsb_n%d_pct" % n, -100 * fine[n])
        say("fine_range_n%d" % n, codes[n]["fine_ratio"])
    say("coarse_step_pct", 100 * coarse)
    for isel in ISEL_VALUES:
        say("icp_isel%d_ua" % isel, 1e6 * sum(small["icp"][isel]) / 2)
        say("icp_mismatch_isel%d_pct" % isel, 100 * (small["icp"][isel][0] / small["icp"][isel][1] - 1))
    say("icp_unit_ua", small["Icp_unit"] * 1e6)
    say("rp_kohm", small["Rp"] / 1e3)
    say("cp2_pf", small["Cp2"] * 1e12)
    say("rvbp_kohm", small["Rvbp"] / 1e3)
    say("cvbp_pf", small["Cvbp"] * 1e12)
    say("rl_kohm", small["RL"] / 1e3)
    say("cl_pf", small["CL"] * 1e12)
    say("fint_khz", params["f_int"] / 1e3)
    say("vint_lsb_mv", -1e3 * small["vint_per_lsb"])

    say("vbp_pole_khz", 1e-3 / (2 * math.pi * small["Rvbp"] * small["Cvbp"]))
    say("cp2_pole_mhz", 1e-6 / (2 * math.pi * small["Rp"] * small["Cp2"]))
    say("td_ns", params["Td"] * 1e9)

    figures = loop_figures(params, [r for r in kp if not r["source"].endswith("_window")], fine)
    for n in loop.N_VALUES:
        worst = figures[n]
        say("fc_n%d_mhz" % n, worst["fc"] / 1e6)
        say("pm_n%d_deg" % n, worst["pm"])
        say("rur_n%d" % n, worst["rur"])
        say("zero_ratio_n%d" % n, worst["zero_ratio"])
        say("pm_band_n%d" % n, worst["pm_band"])
        say("pm_isel_n%d" % n, worst["pm_isel"])
        say("rur_band_n%d" % n, worst["rur_band"])
        say("rur_isel_n%d" % n, worst["rur_isel"])

    # The same over every Kp of the pump's full window, for the record.
    swept = loop_figures(params, kp, fine)
    for n in (12, 20):
        say("pm_window_n%d_deg" % n, swept[n]["pm"])
        say("rur_window_n%d" % n, swept[n]["rur"])

    end = os.times()
    say("fit_cpu_s", (end.children_user - cpu.children_user) + (end.children_system - cpu.children_system)
        + (end.user - cpu.user) + (end.system - cpu.system))
    return params
