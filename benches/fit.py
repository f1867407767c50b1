# ==============================================================================
# fit.py    Loop model fitted to the blocks at the corner
# ==============================================================================
"""The search hands over its band ladder and the codes it found for N = 12
and N = 20, so no search is repeated here. The gain count comes from ring
runs at the logic's measuring point, Kp from ring runs at the codes that
lock each N with vp stepped over the window of the setting chosen there.
The fine and coarse slopes come from runs the search already made, and the
pump, vbp, Rp, Cp2 and vint node from one operating-point and AC deck."""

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

from model import loop, pump_choice  # noqa: E402

TITLE = "satloop small-signal fit"
F_REF = 25e6
WINDOW_POINTS = 7
KP_STEP = 0.03
ISEL_VALUES = range(len(pump_choice.PUMP_FINGERS))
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
    units = [pump_choice.pump_units(isel) for isel in ISEL_VALUES]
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
    """Kp at each lock point, at vbp and over vp = vbp plus and minus the
    window of the setting chosen there.

    windows maps (n, band) to (setting, window). Each lock point gives one
    record at vbp (its source as found by lock_points) and one for each step
    of the window (source with _window).
    """
    plan = [(n, point) for n in (12, 20) for point in lock_points(level, codes, n, slope)]
    levels = oscillator.dac_levels(env, [(level["coarse"], point["fine"]) for _, point in plan], "fit_kp_dac")
    offsets = [window_offsets(windows[(n, point["band"])][1]) + [-KP_STEP, KP_STEP] for n, point in plan]

    def one(job):
        index, step = job
        held = levels[index]
        n, point = plan[index]
        return oscillator.ring_point(env, point["band"], held["vint"], held["vbp"] + offsets[index][step],
                                     "fit_kp_%d_w%d" % (index, step), need_frequency=step >= WINDOW_POINTS)

    jobs = [(index, step) for index in range(len(plan)) for step in range(WINDOW_POINTS + 2)]
    runs = oscillator.run_points(one, jobs)
    results = []
    for index, (n, point) in enumerate(plan):
        freqs = [None if run["f_mhz"] is None else run["f_mhz"] * 1e6
                 for run in runs[index * (WINDOW_POINTS + 2):(index + 1) * (WINDOW_POINTS + 2)]]
        window = offsets[index][:WINDOW_POINTS]
        _, steps, stopped = window_kp(window, freqs[:WINDOW_POINTS])
        centre = (freqs[-1] - freqs[-2]) / (2 * KP_STEP)
        isel = windows[(n, point["band"])][0]
        for kp, source in [(centre, point["source"])] + [(value, point["source"] + "_window") for value in steps]:
            if kp <= 0:
                raise spicerun.SimulationError("Kp is not positive at band %d fine %d" % (point["band"], point["fine"]))
            results.append(dict(n=n, band=point["band"], fine=point["fine"], source=source, isel=isel,
                                f=freqs[WINDOW_POINTS // 2], kp=kp, stopped=stopped))
        results[-len(steps) - 1].update(offsets=window, freqs=freqs[:WINDOW_POINTS])
    return results


# ------------------------------------------------------------------------------
# Gain count at the logic's measuring point
# ------------------------------------------------------------------------------

COUNT_RANGE = 2


def gain_offsets(step_up, step_down):
    """vp offsets of the gain runs: the two forced levels, vbp, and KP_STEP
    either side of vbp for the slope there."""
    if not (step_up > KP_STEP and step_down > KP_STEP):
        raise spicerun.SimulationError("the forced steps %.4g and %.4g V do not exceed the slope's %.3g V"
                                       % (step_up, step_down, KP_STEP))
    return [-step_down, -KP_STEP, 0.0, KP_STEP, step_up]


def gain_figures(offsets, freqs, fref=F_REF):
    """Chord gain over the forced levels, Kp at vbp, and the count D the
    logic reads there, each of its counts an integer of prescaler edges."""
    # the forced-down level may stop the ring, where the logic counts no edge
    if (len(offsets) != 5 or len(freqs) != 5 or any(f is None for f in freqs)
            or not freqs[0] >= 0 or any(not f > 0 for f in freqs[1:])):
        raise spicerun.SimulationError("the gain runs need five frequencies, all but the lowest running")
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise spicerun.SimulationError("the gain runs' offsets do not rise")
    f_down, f_low, f_mid, f_high, f_up = freqs
    chord = (f_up - f_down) / (offsets[4] - offsets[0])
    kp = (f_high - f_low) / (offsets[3] - offsets[1])
    if not (chord > 0 and kp > 0):
        raise spicerun.SimulationError("the ring's gain at the measuring point is not positive")
    count = pump_choice.edge_count(f_up, fref) - pump_choice.edge_count(f_down, fref)
    limit = (1 << pump_choice.COUNT_BITS) - 1
    exact = (pump_choice.MEASURE_CYCLES * pump_choice.P_MEASURE * (f_up - f_down)
             / (pump_choice.N_MEASURE * fref))
    return dict(chord=chord, kp=kp, chord_ratio=chord / kp, f=f_mid, count=min(max(count, 1), limit),
                count_exact=exact, count_low=max(count - COUNT_RANGE, 1), count_high=min(count + COUNT_RANGE, limit))


def gain_runs(env, level, small):
    """Ring at band 4, fine 128 and the coarse level found, vp forced up and
    down by the measuring setting's own currents through Rp and vbp."""
    held = oscillator.dac_levels(env, [(level["coarse"], 128)], "fit_gain_dac")[0]
    resistance = small["Rp"] + small["Rvbp"]
    up, down = small["icp"][pump_choice.MEASURE_SETTING]
    offsets = gain_offsets(up * resistance, down * resistance)

    def one(index):
        try:
            return oscillator.ring_point(env, pump_choice.BAND_MEASURE, held["vint"],
                                         held["vbp"] + offsets[index], "fit_gain_%d" % index)
        except spicerun.SimulationError as error:
            # A ring stopped by the forced-down level gives the logic no edge
            # to count, which is what its count then reads.
            if index == 0 and "fewer than 4 spine cycles" in str(error):
                return {"f_mhz": 0.0}
            raise

    runs = oscillator.run_points(one, range(len(offsets)))
    result = gain_figures(offsets, [run["f_mhz"] * 1e6 for run in runs])
    result.update(offsets=offsets, freqs=[run["f_mhz"] * 1e6 for run in runs], coarse=level["coarse"])
    return result


def measured_count(env, level, codes):
    """The count D the logic reads at this corner, for benches that choose
    the pump setting without the whole fit (codes: the N = 20 codes)."""
    return gain_runs(env, level, small_signal(env, codes))["count"]


# ------------------------------------------------------------------------------
# vint pole with the DAC's fast switch
# ------------------------------------------------------------------------------

DAC_SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "dac.sp"
FAST_RATIO = 8.0

# The logic measures the fast-mode shift once at cold start, taken here to be
# at room temperature, and keeps it as the die warms.
CAL_TEMP = 25.0

# A plain resistor reads the deck's own temperature, 1 V plus 1 mV a degree.
THERMOMETER_TC = 1e-3
TEMP_TOLERANCE = 0.1


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise spicerun.SimulationError("no subcircuit %s in %s" % (name, path))


def fast_deck(env, codes, fast=True, temp=None):
    """The DAC alone at the N = 20 code with its fast input high (or low).

    With temp given, the operating point alone is solved at temp, with the
    corner's process, supply and passives, and a thermometer reads the
    temperature it was solved at.
    """
    vdd = env["vdd"]
    lines = ["vsup vdd 0 {vdd}",
             "vlow low 0 0",
             "vfast fast 0 %g" % (vdd if fast else 0.0),
             "xbias iref_pump iref_dac vbp vdd 0 bias",
             "xpump low vdd low vdd low low low iref_pump vbp vp vdd 0 pump",
             "xdac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 fast iref_dac vint vdd 0 dac",
             "iprobe_vint 0 vint dc 0 ac 1"]
    if temp is not None:
        lines += ["* thermometer",
                  "ithermometer 0 thermometer 1m",
                  "rthermometer thermometer 0 1k thermometer",
                  ".model thermometer r tc1=%g tnom=0" % THERMOMETER_TC]
    lines += bit_sources("c", codes["coarse"], 6, vdd)
    lines += bit_sources("f", codes["fine"], 8, vdd)
    lines += [".option noopiter", ".control", "set num_threads=1"]

    # The header's .temp holds the corner, and the option overrides it for
    # every later analysis of this run.
    if temp is not None:
        lines += ["option temp=%g" % temp]
    lines += ["op", "let vint_dc = v(vint)"]
    lines += keep("vint_dc")
    names = ["vint_dc"]
    if temp is None:
        lines += ac_lines((("vint", "zfast"),))
        names += ["zfast_%s_%d" % (part, index) for index in range(len(AC_POINTS)) for part in ("re", "im")]
    else:
        lines += ["let deck_temp = (v(thermometer) - 1) / %g" % THERMOMETER_TC]
        lines += keep("deck_temp")
        names += ["deck_temp"]
    lines += kept_lines(names) + ["quit", ".endc"]
    return spicerun.compose(TITLE, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))


def deck_temperature(figures, temp, name):
    """The temperature the thermometer read, which must be temp."""
    reading = spicerun.require(figures, ["deck_temp"], name)[0]
    if not abs(reading - temp) <= TEMP_TOLERANCE:
        raise spicerun.SimulationError("%s ran at %.2f C, not %.2f C" % (name, reading, temp))
    return reading


RELEASE_AT = 200e-9
RELEASE_READ = 5e-9


def release_deck(env, codes):
    """The DAC alone at the N = 20 code, settled with fast high, then released."""
    vdd = env["vdd"]
    lines = ["vsup vdd 0 {vdd}",
             "vlow low 0 0",
             "vfast fast 0 pwl(0 %g %gn %g %gn 0)" % (vdd, RELEASE_AT * 1e9, vdd, RELEASE_AT * 1e9 + 0.1),
             "xbias iref_pump iref_dac vbp vdd 0 bias",
             "xpump low vdd low vdd low low low iref_pump vbp vp vdd 0 pump",
             "xdac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 fast iref_dac vint vdd 0 dac"]
    lines += bit_sources("c", codes["coarse"], 6, vdd)
    lines += bit_sources("f", codes["fine"], 8, vdd)
    lines += [".control", "set num_threads=1",
              "tran 0.1n %gn 0 0.2n" % ((RELEASE_AT + 4 * RELEASE_READ) * 1e9),
              "meas tran vint_held find v(vint) at=%gn" % (RELEASE_AT * 1e9),
              "meas tran vint_released find v(vint) at=%gn" % ((RELEASE_AT + RELEASE_READ) * 1e9)]
    lines += keep("vint_held", "vint_released")
    lines += kept_lines(["vint_held", "vint_released"]) + ["quit", ".endc"]
    return spicerun.compose(TITLE, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))


def release_kick(figures, vint_per_lsb):
    """vint's step over RELEASE_READ after the release, in fine LSB of the
    code (positive where vint falls, as a rise of the code moves it)."""
    held, released = spicerun.require(figures, ["vint_held", "vint_released"], "fit_release")
    if not vint_per_lsb < 0:
        raise spicerun.SimulationError("vint does not fall with the fine code: %.4g V/LSB" % vint_per_lsb)
    return (released - held) / vint_per_lsb


def fast_shift(fast, tracking, vint_per_lsb):
    """vint's DC move with the fast pole raised, in fine LSB of the code
    (positive where vint falls, as a rise of the code moves it)."""
    held = spicerun.require(fast, ["vint_dc"], "fit_fast")[0]
    free = spicerun.require(tracking, ["vint_dc"], "fit_tracking")[0]
    if not vint_per_lsb < 0:
        raise spicerun.SimulationError("vint does not fall with the fine code: %.4g V/LSB" % vint_per_lsb)
    return (held - free) / vint_per_lsb


def calibration_shift(env, codes, vint_per_lsb):
    """The DC shift in fine LSB at CAL_TEMP and the corner's process, supply
    and passives, converted with the corner's own vint_per_lsb."""
    runs = {}
    for tag, fast in (("fast", True), ("tracking", False)):
        name = "fit_%s_cal" % tag
        runs[tag] = spicerun.run(fast_deck(env, codes, fast=fast, temp=CAL_TEMP), env["SIGNOFF_DIR"], name)
        deck_temperature(runs[tag], CAL_TEMP, name)
    return fast_shift(runs["fast"], runs["tracking"], vint_per_lsb)


def fast_pole(env, codes, small):
    """(f_int_fast, release kick in fine LSB, simulated, DC shift in fine LSB,
    DC shift at CAL_TEMP in fine LSB) from the DAC's AC deck with fast high
    and low and its release, where the DAC has the input. Else FAST_RATIO
    times the tracking pole, no kick and no shift."""
    if "fast" not in subckt_ports(DAC_SCHEMATIC, "dac"):
        return FAST_RATIO / (2 * math.pi * small["RL"] * small["CL"]), None, False, None, None
    figures = spicerun.run(fast_deck(env, codes), env["SIGNOFF_DIR"], "fit_fast")
    tracking = spicerun.run(fast_deck(env, codes, fast=False), env["SIGNOFF_DIR"], "fit_tracking")
    shift = fast_shift(figures, tracking, small["vint_per_lsb"])
    calibrated = calibration_shift(env, codes, small["vint_per_lsb"])
    z_fast = impedances(figures, "zfast")
    index = AC_POINTS.index(3e6)
    RL = z_fast[0].real
    CL = shunt_capacitance(z_fast[index], AC_POINTS[index])
    if not (RL > 0 and CL > 0):
        raise spicerun.SimulationError("the fast vint node gives RL = %.4g and CL = %.4g" % (RL, CL))
    kick = release_kick(spicerun.run(release_deck(env, codes), env["SIGNOFF_DIR"], "fit_release"),
                        small["vint_per_lsb"])
    return 1 / (2 * math.pi * RL * CL), kick, True, shift, calibrated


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


def parameters(env, level, codes, small, kp, fine, coarse, gain, fast):
    found = {n: [r for r in kp if r["n"] == n and r["source"] == "found"][0] for n in (12, 20)}
    f_int = 1 / (2 * math.pi * small["RL"] * small["CL"])
    params = {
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
        "kp_windows":   [[r["n"], r["band"], r["fine"], r["offsets"], r["freqs"], r["isel"], r["kp"]]
                         for r in kp if "offsets" in r],
        "gain_count":   gain["count"],
        "gain_count_range": [gain["count_low"], gain["count_high"]],
        "gain_count_exact": gain["count_exact"],
        "gain_coarse":  gain["coarse"],
        "gain_chord":   gain["chord"],
        "gain_kp":      gain["kp"],
        "gain_f":       gain["f"],
        "gain_offsets": gain["offsets"],
        "gain_freqs":   gain["freqs"],
        "Icp_unit":     small["Icp_unit"],
        "Rp":           small["Rp"],
        "Cp2":          small["Cp2"],
        "Rvbp":         small["Rvbp"],
        "Cvbp":         small["Cvbp"],
        "RL":           small["RL"],
        "CL":           small["CL"],
        "f_int":        f_int,
        "f_int_fast":   fast[0],
        "f_int_fast_simulated": fast[2],
        "K_lsb":        -fine[20] * 20 * F_REF,
        "vint_per_lsb": small["vint_per_lsb"],
        "Td":           0.5 / F_REF,
        "sigma_t":      SIGMA_T,
        "step":         tracking_step(),
        "codes":        {str(n): {key: codes[n][key] for key in ("coarse", "band", "fine")} for n in (12, 20)},
    }
    if fast[1] is not None:
        params["release_kick_lsb"] = fast[1]
    if fast[3] is not None:
        params["fast_shift_lsb"] = fast[3]
    if fast[4] is not None:
        params["fast_shift_cal_lsb"] = fast[4]
    return params


def bracketing_bands(params, n):
    """The two ladder bands either side of N fref that reach it, or the
    nearest band when N fref lies outside the ladder."""
    f_out = n * F_REF
    ladder = params["ladder_hz"]
    pairs = [(b, b + 1) for b in range(7) if ladder[b] >= f_out >= ladder[b + 1]]
    bands = [b for b in (pairs[0] if pairs else ()) if loop.band_reaches(params, n, b)]
    return bands or [loop.lock_band(params, n)]


def lock_bands(params, n):
    """Bands that may lock N: the found one and every bracketing band."""
    found = loop.lock_band(params, n)
    return sorted(set(bracketing_bands(params, n)) | {found})


# Residual frequency error after the fine preset that the proportional path
# must pull in, for a verify count of about 24 reference cycles.
PRESET_RESIDUAL = 0.005


def window_curve(params, n, band):
    """The kp_windows row of the window nearest N fref in frequency, the
    window of the same band taken among those of that N."""
    rows = [row for row in params.get("kp_windows") or [] if row[4][len(row[4]) // 2]]
    if not rows:
        raise ValueError("the fit holds no Kp window")
    f_out = n * params["fref"]

    def distance(row):
        return (round(abs(math.log(row[4][len(row[4]) // 2] / f_out)), 1), row[1] != band)

    return min(rows, key=distance)


def hold_range(params, n, band, isel, coefficients=None):
    """Up-side hold range as a share of N fref: the fitted Kp at the lock
    point times the shape of the measured f(vp) above vbp, taken to vbp plus
    Icp (Rp + Rvbp). Beyond the measured window the last step's slope holds."""
    row = window_curve(params, n, band)
    offsets, freqs = row[3], row[4]
    middle = len(offsets) // 2

    # the shape is scaled by the Kp the fit was made from, else the window's own middle step
    if len(row) > 6:
        centre = row[6]
    else:
        centre = (freqs[middle + 1] - freqs[middle - 1]) / (offsets[middle + 1] - offsets[middle - 1])
    top = pump_choice.pump_units(isel) * params["Icp_unit"] * (params["Rp"] + params.get("Rvbp", 0.0))
    rise = [0.0 if f is None else f - freqs[middle] for f in freqs[middle:]]
    above = offsets[middle:]
    if top <= above[-1]:
        gained = float(np.interp(top, above, rise))
    else:
        gained = rise[-1] + (rise[-1] - rise[-2]) / (above[-1] - above[-2]) * (top - above[-1])
    f_out = n * params["fref"]
    return loop.kp_at(params, f_out, band, coefficients) * gained / centre / f_out


def lock_figures(params, n, band, coefficients=None):
    """Margin, ratio, gain error and hold range at N locked in band, at the
    setting the logic chooses there."""
    at = loop.at_n(dict(params, Kp=loop.kp_at(params, n * F_REF, band, coefficients)), n, band)
    f_unity, margin, ratio, zero_ratio = loop.loop_margins(at)
    resistance = params["Rp"] + params.get("Rvbp", 0.0)
    estimate = pump_choice.gain_estimate(params["gain_count"], n, band, at["isel"], params["fref"])
    hold = hold_range(params, n, band, at["isel"], coefficients)
    return dict(band=band, isel=at["isel"], kp=at["Kp"], fc=f_unity, pm=margin, rur=ratio, zero_ratio=zero_ratio,
                gain_error=estimate / (at["Kp"] * at["Icp"] * resistance) - 1,
                rule_ratio=pump_choice.ratio_estimate(params["gain_count"], n, band, at["isel"], params["fref"]),
                hold=hold, hold_ratio=hold / PRESET_RESIDUAL)


def loop_figures(params):
    """At every N from 12 to 20: the figures in the band that locks it, and
    the worst margin and ratio over every band that may lock it."""
    coefficients = loop.kp_fit(params)
    result = {}
    for n in loop.N_VALUES:
        locked = loop.lock_band(params, n)
        figures = {band: lock_figures(params, n, band, coefficients) for band in lock_bands(params, n)}
        worst_pm = min(figures.values(), key=lambda point: point["pm"])
        worst_rur = min(figures.values(), key=lambda point: point["rur"])
        result[n] = dict(figures[locked], pm=worst_pm["pm"], pm_band=worst_pm["band"], pm_isel=worst_pm["isel"],
                         rur=worst_rur["rur"], fc=worst_rur["fc"], rur_band=worst_rur["band"],
                         rur_isel=worst_rur["isel"],
                         zero_ratio=min(point["zero_ratio"] for point in figures.values()),
                         hold=min(point["hold"] for point in figures.values()),
                         hold_ratio=min(point["hold_ratio"] for point in figures.values()),
                         gain_error_worst=max((point["gain_error"] for point in figures.values()), key=abs))
    return result


def window_figures(params, kp, n):
    """Worst margin and ratio over every Kp of the pump's window at N, each
    lock point at its own setting."""
    worst = None
    for record in kp:
        if record["n"] != n or not record["source"].endswith("_window"):
            continue
        at = loop.loop_at(params, n, record["band"], record["kp"], record["isel"])
        _, margin, ratio, _ = loop.loop_margins(at)
        if worst is None:
            worst = dict(pm=margin, rur=ratio)
        worst = dict(pm=min(worst["pm"], margin), rur=min(worst["rur"], ratio))
    if worst is None:
        raise ValueError("no window Kp at N = %d" % n)
    return worst


def window_steps(params, n, band, isel, coefficients=None, points=WINDOW_POINTS):
    """Kp of each step of vbp plus and minus Icp (Rp + Rvbp) at N and band
    with setting isel, from the nearest measured f(vp) scaled to the fitted
    Kp at vbp. Beyond the measured window the end steps' slopes hold."""
    row = window_curve(params, n, band)
    offsets = np.asarray(row[3], dtype=float)
    freqs = np.asarray([0.0 if f is None else f for f in row[4]], dtype=float)
    middle = len(offsets) // 2
    centre = row[6] if len(row) > 6 else (freqs[middle + 1] - freqs[middle - 1]) / (offsets[middle + 1] - offsets[middle - 1])
    top = pump_choice.pump_units(isel) * params["Icp_unit"] * (params["Rp"] + params.get("Rvbp", 0.0))
    grid = np.linspace(-top, top, points)

    def f_at(v):
        if v < offsets[0]:
            return freqs[0] + (freqs[1] - freqs[0]) / (offsets[1] - offsets[0]) * (v - offsets[0])
        if v > offsets[-1]:
            return freqs[-1] + (freqs[-1] - freqs[-2]) / (offsets[-1] - offsets[-2]) * (v - offsets[-1])
        return float(np.interp(v, offsets, freqs))

    values = np.array([f_at(v) for v in grid])
    scale = loop.kp_at(params, n * params["fref"], band, coefficients) / centre
    return [float(step) * scale for step in np.diff(values) / np.diff(grid)]


def window_figures_at(params, n, coefficients=None):
    """Worst margin and ratio over the window at N, every band that may lock
    it at its own setting, from window_steps."""
    worst = dict(pm=math.inf, rur=math.inf)
    for band in lock_bands(params, n):
        isel = loop.icp_select(n, band, params)
        for kp in window_steps(params, n, band, isel, coefficients):
            if not kp > 0:
                continue
            _, margin, ratio, _ = loop.loop_margins(loop.loop_at(params, n, band, kp, isel))
            worst = dict(pm=min(worst["pm"], margin), rur=min(worst["rur"], ratio))
    if not math.isfinite(worst["pm"]):
        raise ValueError("no window Kp at N = %d" % n)
    return worst


# ------------------------------------------------------------------------------
# Entry from the model bench
# ------------------------------------------------------------------------------

def run(env, level, codes, say):
    cpu = os.times()
    small = small_signal(env, codes[20])
    fine = {n: fine_slope(codes[n]) for n in (12, 20)}
    coarse = coarse_slope(level)
    gain = gain_runs(env, level, small)

    # the window of each lock point follows the setting the logic chooses there
    resistance = small["Rp"] + small["Rvbp"]
    windows = {}
    for n in (12, 20):
        for point in lock_points(level, codes, n, fine[20]):
            isel = pump_choice.choose(gain["count"], n, point["band"])
            windows[(n, point["band"])] = (isel, small["Icp_unit"] * pump_choice.pump_units(isel) * resistance)
    kp = kp_runs(env, level, codes, fine[20], windows)
    fast = fast_pole(env, codes[20], small)
    params = parameters(env, level, codes, small, kp, fine, coarse, gain, fast)

    path = Path(env["SIGNOFF_DIR"]) / "fit.json"
    path.write_text(json.dumps(params, indent=1) + "\n")

    # gain measurement
    say("gain_coarse", gain["coarse"])
    say("gain_f_mhz", gain["f"] / 1e6)
    say("gain_count", gain["count"])
    say("gain_count_exact", gain["count_exact"])
    say("gain_count_low", gain["count_low"])
    say("gain_count_high", gain["count_high"])
    say("gain_chord_mhz_per_v", gain["chord"] / 1e6)
    say("gain_kp_mhz_per_v", gain["kp"] / 1e6)
    say("gain_chord_ratio", gain["chord_ratio"])
    say("gain_step_up_mv", 1e3 * gain["offsets"][-1])
    say("gain_step_down_mv", -1e3 * gain["offsets"][0])

    # Kp at the lock points and its fit
    for r in kp:
        if not r["source"].endswith("_window"):
            say("kp_n%d_b%d_f%d_mhz_per_v" % (r["n"], r["band"], r["fine"]), r["kp"] / 1e6)
    coefficients = loop.kp_fit(params)
    say("kp_k0_per_v", math.exp(coefficients[0]))
    say("kp_beta", coefficients[1])
    say("kp_fit_residual_pct", 100 * max(loop.kp_residuals(params, coefficients), key=abs))
    say("kp_fit_gain_point_pct", 100 * (gain["kp"] / loop.kp_at(params, gain["f"], pump_choice.BAND_MEASURE,
                                                                  coefficients) - 1))
    for n in (12, 20):
        values = [r["kp"] for r in kp if r["n"] == n]
        say("kp_n%d_min_mhz_per_v" % n, min(values) / 1e6)
        say("kp_n%d_max_mhz_per_v" % n, max(values) / 1e6)
        say("kp_window_n%d_mv" % n, 1e3 * max(windows[key][1] for key in windows if key[0] == n))
        say("kp_window_n%d_stopped" % n, max(r["stopped"] for r in kp if r["n"] == n))

    # blocks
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
    say("fint_fast_khz", params["f_int_fast"] / 1e3)
    say("fint_fast_simulated", int(fast[2]))
    if fast[1] is not None:
        say("release_kick_lsb", fast[1])
    if fast[3] is not None:
        say("fast_shift_lsb", fast[3])
    if fast[4] is not None:
        say("fast_shift_cal_lsb", fast[4])
    say("vint_lsb_mv", -1e3 * small["vint_per_lsb"])
    say("vbp_pole_khz", 1e-3 / (2 * math.pi * small["Rvbp"] * small["Cvbp"]))
    say("cp2_pole_mhz", 1e-6 / (2 * math.pi * small["Rp"] * small["Cp2"]))
    say("td_ns", params["Td"] * 1e9)

    # loop at every N with the chosen setting
    figures = loop_figures(params)
    for n in loop.N_VALUES:
        point = figures[n]
        say("band_n%d" % n, point["band"])
        say("isel_n%d" % n, point["isel"])
        say("kp_n%d_mhz_per_v" % n, point["kp"] / 1e6)
        say("fc_n%d_mhz" % n, point["fc"] / 1e6)
        say("pm_n%d_deg" % n, point["pm"])
        say("rur_n%d" % n, point["rur"])
        say("rule_ratio_n%d" % n, point["rule_ratio"])
        say("zero_ratio_n%d" % n, point["zero_ratio"])
        say("pm_band_n%d" % n, point["pm_band"])
        say("pm_isel_n%d" % n, point["pm_isel"])
        say("rur_band_n%d" % n, point["rur_band"])
        say("rur_isel_n%d" % n, point["rur_isel"])
        say("gain_error_n%d_pct" % n, 100 * point["gain_error"])
        say("gain_error_worst_n%d_pct" % n, 100 * point["gain_error_worst"])
        say("hold_up_n%d_pct" % n, 100 * point["hold"])
        say("hold_ratio_n%d" % n, point["hold_ratio"])
    say("rur_min", min(point["rur"] for point in figures.values()))
    say("rur_max", max(point["rur"] for point in figures.values()))
    say("pm_min_deg", min(point["pm"] for point in figures.values()))
    say("hold_ratio_min", min(point["hold_ratio"] for point in figures.values()))
    say("gain_error_max_pct", 100 * max((point["gain_error_worst"] for point in figures.values()), key=abs))
    say("gain_error_count_pct", 100 * COUNT_RANGE / gain["count"])

    # every Kp of the pump's window, each lock point at its own setting: as
    # measured at N = 12 and 20, from the nearest measured curve between them
    for n in loop.N_VALUES:
        swept = window_figures(params, kp, n) if n in (12, 20) else window_figures_at(params, n, coefficients)
        say("pm_window_n%d_deg" % n, swept["pm"])
        say("rur_window_n%d" % n, swept["rur"])

    end = os.times()
    say("fit_cpu_s", (end.children_user - cpu.children_user) + (end.children_system - cpu.children_system)
        + (end.user - cpu.user) + (end.system - cpu.system))
    return params
