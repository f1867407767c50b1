# ==============================================================================
# noise.py    Noise bench: ring ISF, device noise, jitter estimate
# ==============================================================================
"""ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter printed here is a model estimate. The ring's
sensitivity comes from charge kicks in a transient (the impulse sensitivity
function), each device's noise from .noise at operating points, and the loop
shapes every source through model/loop.py."""

import math
import os
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import oscillator
import spicerun
from meas import jitter, waveform
from model.loop import icp_select
from model import noise as noise_model

TITLE_NOISE = "satloop noise bench"

F_OUT       = 500e6
N_OUT       = 20

# Kicks of 2 fC are about 1 % of a ring node's charge swing, and halving them
# moved the ISF's rms by 0.2 % at tt. Three cycles apart, each response has
# died out before the next kick.
KICKS        = 24
KICK_SPACING = 3
KICK_CURRENT = 0.25e-3
KICK_EDGE    = 2e-12
KICK_FLAT    = 6e-12
KICK_START   = 10e-9
ISF_STEP     = 10e-12
RING_NODES   = ["v(xring.n1)", "v(xring.n2)", "v(ring_out)", "v(vring)"]

# operating points over the cycle and the .noise grid
PHASES         = 24
RAIL_TOLERANCE = 0.05
NOISE_GRID     = "dec 10 1k 1g"

# The PFD's reset pulse keeps both pump branches on for 150 to 300 ps a cycle
# in lock, and the top of that range is taken.
PUMP_ON_TIME = 300e-12

KP_STEP_V    = 0.03
DAC_STEP_LSB = 8


# ------------------------------------------------------------------------------
# ngspice ASCII raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vector names and a (points, vectors) array from a real ASCII raw file.

    Names may repeat (the PSP model reports two flicker sources under one
    name), so they come back as a list in file order.
    """
    if not os.path.isfile(path):
        raise spicerun.SimulationError("%s: no such raw file" % path)
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise spicerun.SimulationError("%s: raw header lacks the variable or point count" % path) from None
    if header.get("Flags", "real") != "real":
        raise spicerun.SimulationError("%s: only real raw data is read" % path)

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise spicerun.SimulationError("%s: bad variable line %r" % (path, line))
        names.append(fields[1])
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise spicerun.SimulationError("%s: variable list and Values: line do not match" % path)

    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise spicerun.SimulationError("%s: %d values for %d points of %d vectors"
                                       % (path, len(tokens), points, count))
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise spicerun.SimulationError("%s: non-numeric value" % path) from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise spicerun.SimulationError("%s: point indices out of order" % path)
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise spicerun.SimulationError("%s: non-finite value" % path)
    return names, data


def device_noise(names, data):
    """Per device: (total, flicker) output noise power densities over frequency.

    A device's total is the vector whose name others extend with a suffix,
    and its flicker is the power sum of the suffixes _flicker and _1overf.
    """
    if not names or names[0] != "frequency":
        raise spicerun.SimulationError("noise data does not start with frequency")
    unique = set(names)
    bases = {name.rpartition("_")[0] for name in unique}
    devices = {}
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        base, _, suffix = name.rpartition("_")
        if name in bases:
            devices.setdefault(name, [np.zeros(len(data)), np.zeros(len(data))])[0] += data[:, column] ** 2
        elif suffix in ("flicker", "1overf") and base in unique:
            devices.setdefault(base, [np.zeros(len(data)), np.zeros(len(data))])[1] += data[:, column] ** 2
    if not devices:
        raise spicerun.SimulationError("noise data holds no per-device contributions")
    return data[:, 0], {name: (total, np.minimum(flicker, total)) for name, (total, flicker) in devices.items()}


def output_noise(names, data):
    if "onoise_spectrum" not in names:
        raise spicerun.SimulationError("noise data holds no onoise_spectrum")
    return data[:, names.index("onoise_spectrum")] ** 2


# ------------------------------------------------------------------------------
# ring: impulse sensitivity from staggered kicks
# ------------------------------------------------------------------------------

def kick_period(f_out=F_OUT):
    return (KICK_SPACING + 1.0 / KICKS) / f_out


def isf_deck(env, band, vint, vbp, name, kick, f_out=F_OUT):
    stop = KICK_START + KICKS * kick_period(f_out) - 0.15 / f_out
    deck = oscillator.ring_deck(env, band, vint, vbp, name, stop - oscillator.SETTLE, ISF_STEP)
    lines = deck.splitlines()
    out = []
    for line in lines:
        if line.startswith(".ic "):
            if kick:
                out.append("ikick 0 xring.n1 pulse(0 %g %.6gp %gp %gp %gp %.6gp)"
                           % (KICK_CURRENT, KICK_START * 1e12, KICK_EDGE * 1e12, KICK_EDGE * 1e12,
                              KICK_FLAT * 1e12, kick_period(f_out) * 1e12))
        if line.startswith("wrdata "):
            line = "wrdata %s.dat %s" % (name, " ".join(RING_NODES))
        out.append(line)
    if not any(line.startswith("wrdata %s.dat" % name) for line in out):
        raise spicerun.SimulationError("%s: oscillator deck has no wrdata line to take over" % name)
    return "\n".join(out) + "\n"


def run_ring(env, band, vint, vbp, name, kick, f_out=F_OUT):
    folder = env["SIGNOFF_DIR"]
    spicerun.run(isf_deck(env, band, vint, vbp, name, kick, f_out), folder, name)
    return waveform.read_wrdata(os.path.join(folder, name + ".dat"), RING_NODES)


def isf_from_runs(reference, kicked, f_target=F_OUT):
    """Phase shift per injected charge (rad/C) at each kick's phase on node n1.

    The phase origin is n1's rising crossing of half the rail. The shift of
    each kick is the change of the output edges' delay against the reference
    run across that kick, read just before the next kick.
    """
    t_ref, v_ref = reference
    t_kick, v_kick = kicked
    half = float(np.mean(v_ref["v(vring)"])) / 2
    edges_ref = waveform.edges(t_ref, v_ref["v(ring_out)"], half, "rise")
    edges_kick = waveform.edges(t_kick, v_kick["v(ring_out)"], half, "rise")
    n1_kick = waveform.edges(t_kick, v_kick["v(xring.n1)"], half, "rise")
    count = min(len(edges_ref), len(edges_kick))
    if count < KICKS * KICK_SPACING or abs(len(edges_ref) - len(edges_kick)) > 1:
        raise spicerun.SimulationError("ISF runs gave %d and %d edges" % (len(edges_ref), len(edges_kick)))
    edges_ref, edges_kick = edges_ref[:count], edges_kick[:count]
    delay = edges_kick - edges_ref

    late = edges_ref > KICK_START - 2 / f_target
    period = float(np.mean(np.diff(edges_ref[late])))
    if abs(period * f_target - 1) > 0.05:
        raise spicerun.SimulationError("ring period %.1f ps is not near the target" % (period * 1e12))

    charge = KICK_CURRENT * (KICK_FLAT + KICK_EDGE)
    phases, gains = [], []
    for k in range(KICKS):
        start = KICK_START + k * kick_period(f_target)
        centre = start + KICK_EDGE + KICK_FLAT / 2
        before = np.nonzero(edges_kick < start)[0]
        after = np.nonzero(edges_kick < start + kick_period(f_target))[0]
        origin = n1_kick[n1_kick <= centre]
        if not len(before) or not len(origin) or after[-1] - before[-1] < KICK_SPACING - 1:
            raise spicerun.SimulationError("kick %d has no edges around it" % k)
        shift = delay[after[-1]] - delay[before[-1]]
        phases.append(2 * math.pi * (((centre - origin[-1]) / period) % 1.0))
        gains.append(-2 * math.pi * shift / period / charge)
    order = np.argsort(phases)
    return dict(phase=np.array(phases)[order], gain=np.array(gains)[order], period=period, charge=charge)


def cycle_points(reference, period, count=PHASES):
    """Ring node voltages at count phases of the last whole cycle of n1."""
    t, v = reference
    half = float(np.mean(v["v(vring)"])) / 2
    rises = waveform.edges(t, v["v(xring.n1)"], half, "rise")
    if len(rises) < 3:
        raise spicerun.SimulationError("reference run has no whole n1 cycle")
    start = rises[-2]
    times = start + period * np.arange(count) / count
    return [{node: float(np.interp(when, t, v[node])) for node in RING_NODES} for when in times]


# ------------------------------------------------------------------------------
# ring: device noise at the cycle's operating points
# ------------------------------------------------------------------------------

def ring_noise_deck(env, band, vint, vbp, points, name):
    """The ring with n1, n2 and ring_out held at each point, n1's current sensed.

    vring is left to its follower, so the follower's noise reaches n1.
    """
    vdd = env["vdd"]
    first = points[0]
    lines = ["vsup vdd 0 {vdd}",
             "vvint vint 0 %.6f" % vint,
             "vvp vp 0 %.6f" % vbp,
             "xring vint vp b0 b1 b2 ring_out vring vdd 0 ring",
             "xlvl ring_out clk_int vdd 0 lvlshift",
             "cw_ring_out ring_out 0 5f",
             "cw_vring vring 0 5f",
             "cw_clk_int clk_int 0 5f",
             # .noise wants an input with an AC value, and its gain is not used
             "vforce1 force1 0 dc %.6f ac 1" % first["v(xring.n1)"],
             "vsense1 xring.n1 force1 0",
             "hsense1 sense1 0 vsense1 1",
             "vforce2 xring.n2 0 dc %.6f" % first["v(xring.n2)"],
             "vforce3 ring_out 0 dc %.6f" % first["v(ring_out)"]]
    lines += ["vb%d b%d 0 %g" % (k, k, vdd if (band >> k) & 1 else 0.0) for k in range(3)]

    # The split follower has a second solution with vring below ground, so the
    # rail is steered to its transient level and each point's rail is printed.
    lines += [".nodeset v(vring)=%.6f" % float(np.mean([point["v(vring)"] for point in points]))]
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    for index, point in enumerate(points):
        lines += ["alter vforce1 dc = %.6f" % point["v(xring.n1)"],
                  "alter vforce2 dc = %.6f" % point["v(xring.n2)"],
                  "alter vforce3 dc = %.6f" % point["v(ring_out)"],
                  "noise v(sense1) vforce1 %s 1" % NOISE_GRID,
                  "setplot noise%d" % (2 * index + 1),
                  "write %s_p%d.raw" % (name, index),
                  "setplot const"]

    # operating points after the noise runs, so the noise plots keep their numbers
    for index, point in enumerate(points):
        lines += ["alter vforce1 dc = %.6f" % point["v(xring.n1)"],
                  "alter vforce2 dc = %.6f" % point["v(xring.n2)"],
                  "alter vforce3 dc = %.6f" % point["v(ring_out)"],
                  "op",
                  "let rail = v(vring)",
                  "set rail_p%d = \"$&rail\"" % index,
                  "setplot const"]
    lines += ["echo \"noise_rail_p%d = $rail_p%d\"" % (index, index) for index in range(len(points))]
    lines += ["quit", ".endc"]
    return spicerun.compose(TITLE_NOISE, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))


def check_rail(figures, points, name, tolerance=RAIL_TOLERANCE):
    """Each forced point's operating rail must sit where the transient had it."""
    for index, point in enumerate(points):
        key = "noise_rail_p%d" % index
        if key not in figures:
            raise spicerun.SimulationError("%s printed no %s" % (name, key))
        if abs(figures[key] - point["v(vring)"]) > tolerance:
            raise spicerun.SimulationError("%s: point %d solved vring to %.3f V against %.3f V in the transient"
                                           % (name, index, figures[key], point["v(vring)"]))


def ring_device_noise(env, band, vint, vbp, points, name):
    """Frequency and, per device, (total, flicker) in A^2/Hz at each point."""
    folder = env["SIGNOFF_DIR"]
    for index in range(len(points)):
        path = os.path.join(folder, "%s_p%d.raw" % (name, index))
        if os.path.exists(path):
            os.remove(path)
    figures = spicerun.run(ring_noise_deck(env, band, vint, vbp, points, name), folder, name)
    check_rail(figures, points, name)
    freq, per_point = None, []
    for index in range(len(points)):
        grid, devices = device_noise(*read_raw(os.path.join(folder, "%s_p%d.raw" % (name, index))))
        if freq is not None and not np.array_equal(grid, freq):
            raise spicerun.SimulationError("%s: noise grids differ between points" % name)
        freq = grid
        per_point.append(devices)
    return freq, per_point


# ------------------------------------------------------------------------------
# vp and vint: pump, Rp, vbp, DAC and RL CL
# ------------------------------------------------------------------------------

def control_noise_deck(env, codes, name, isel):
    """Noise at vp (pump off, then both branches on at setting isel) and at vint."""
    vdd = env["vdd"]
    lines = ["vsup vdd 0 {vdd}",
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             "xbias iref_pump iref_dac vbp vdd 0 bias",
             "xpump up upb dn dnb s0 s1 s2 iref_pump vbp vp vdd 0 pump",
             "xdac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 0 iref_dac vint vdd 0 dac",
             "vac acin 0 dc 0 ac 1",
             "racin acin 0 1meg"]
    lines += ["vs%d s%d 0 %g" % (k, k, vdd if (isel >> k) & 1 else 0.0) for k in range(3)]
    lines += ["vc%d c%d 0 %g" % (k, k, vdd if (codes["coarse"] >> k) & 1 else 0.0) for k in range(6)]
    lines += ["vf%d f%d 0 %g" % (k, k, vdd if (codes["fine"] >> k) & 1 else 0.0) for k in range(8)]
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              "noise v(vp) vac %s 1" % NOISE_GRID, "setplot noise1", "write %s_vp_off.raw" % name,
              "noise v(vint) vac %s 1" % NOISE_GRID, "setplot noise3", "write %s_vint.raw" % name,
              "alter vup dc = %g" % vdd, "alter vupb dc = 0", "alter vdn dc = %g" % vdd, "alter vdnb dc = 0",
              "noise v(vp) vac %s 1" % NOISE_GRID, "setplot noise5", "write %s_vp_on.raw" % name]

    # vint's slope over a few fine codes, for Kint from the measured LSB
    for tag, fine in (("lo", codes["fine"] - DAC_STEP_LSB), ("hi", codes["fine"] + DAC_STEP_LSB)):
        lines += oscillator.bit_lines("f", min(max(fine, 0), 255), 8, vdd)
        lines += ["op", "let vint_%s = v(vint)" % tag, "print vint_%s" % tag]
    lines += ["quit", ".endc"]
    return spicerun.compose(TITLE_NOISE, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))


def pump_device_noise(curve):
    """Power sum of the pump's transistors at vp, Rp and Cp2 left out."""
    _, names, data = curve
    _, devices = device_noise(names, data)
    parts = [total for device, (total, _) in devices.items() if ".xpump.xm" in device]
    if not parts:
        raise spicerun.SimulationError("no pump transistor in the vp noise data")
    return np.sum(parts, axis=0)


def control_noise(env, codes, name, isel):
    folder = env["SIGNOFF_DIR"]
    for tag in ("vp_off", "vint", "vp_on"):
        path = os.path.join(folder, "%s_%s.raw" % (name, tag))
        if os.path.exists(path):
            os.remove(path)
    figures = spicerun.run(control_noise_deck(env, codes, name, isel), folder, name)
    vint_lo, vint_hi = spicerun.require(figures, ["vint_lo", "vint_hi"], name)
    span = min(codes["fine"] + DAC_STEP_LSB, 255) - max(codes["fine"] - DAC_STEP_LSB, 0)

    curves = {}
    for tag in ("vp_off", "vint", "vp_on"):
        names, data = read_raw(os.path.join(folder, "%s_%s.raw" % (name, tag)))
        curves[tag] = (data[:, names.index("frequency")], names, data)
    freq = curves["vp_off"][0]
    if not all(np.array_equal(curves[tag][0], freq) for tag in curves):
        raise spicerun.SimulationError("%s: noise grids differ" % name)

    # pump branches count only while the reset pulse holds them on
    pump_on = pump_device_noise(curves["vp_on"])
    pump_off = pump_device_noise(curves["vp_off"])
    return dict(freq=freq,
                vp=output_noise(curves["vp_off"][1], curves["vp_off"][2]),
                vp_pump=np.maximum(pump_on - pump_off, 0.0),
                vint=output_noise(curves["vint"][1], curves["vint"][2]),
                vint_per_lsb=abs(vint_hi - vint_lo) / span)


# ------------------------------------------------------------------------------
# loop gain at vp
# ------------------------------------------------------------------------------

def kp_at(env, codes, vint, vbp, name="noise_kp"):
    """Output frequency gain of vp (Hz/V) at the codes, from two ring runs."""
    runs = [oscillator.ring_point(env, codes["band"], vint, vbp + step, "%s_%d" % (name, index))
            for index, step in enumerate((KP_STEP_V, -KP_STEP_V))]
    return (runs[0]["f_mhz"] - runs[1]["f_mhz"]) * 1e6 / (2 * KP_STEP_V)


# ------------------------------------------------------------------------------
# DAC fast switch
# ------------------------------------------------------------------------------

# The fast switch's on-resistance and the off buffer's leakage into the
# parked capacitors come from the DAC bench at tt (switch_ron_ohm 4.56, a
# 640u/0.13u PMOS switch, and buffer_idle_na 3.5e-5 through the buffer's
# open output switch), taken at every corner until the model bench reads the
# DAC bench's own figures. Both sources lie more than 100 times below RL's
# thermal noise.
SWITCH_RON     = 4.56
SWITCH_LEAKAGE = 35e-15


def switch_figures(params):
    """(Ron, leakage, simulated) of the fast switch: from the DAC bench's
    figures where the fit carries them, else the estimates."""
    if "switch_ron" in params and "switch_leakage" in params:
        return float(params["switch_ron"]), float(params["switch_leakage"]), True
    return SWITCH_RON, SWITCH_LEAKAGE, False


# ------------------------------------------------------------------------------
# entry point
# ------------------------------------------------------------------------------

def jitter_figures(env, params, codes, n=N_OUT, write_curves=True):
    """Jitter at N fref from the bench's device noise and the loop in params.

    params is a loop dict of the fitted-parameter form (Kp or kp_points, Rp,
    Cp2, Icp_unit, f_int, K_lsb, sigma_t, fref, Td, gain_count); codes are
    the codes that lock N. The pump runs at the setting the logic chooses
    there. The result is a model estimate and is printed as one.
    """
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    f_out = n * params["fref"]
    tag = "noise_n%d" % n
    isel = icp_select(n, codes["band"], params)
    level = oscillator.dac_levels(env, [(codes["coarse"], codes["fine"])], tag + "_dac")[0]
    vint, vbp = level["vint"], level["vbp"]

    # ring sensitivity, then ring and control noise side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        reference, kicked = pool.map(lambda job: run_ring(env, codes["band"], vint, vbp, *job, f_out),
                                     ((tag + "_isf_ref", False), (tag + "_isf_kick", True)))
        isf = isf_from_runs(reference, kicked, f_out)
        points = cycle_points(reference, isf["period"])
        control_job = pool.submit(control_noise, env, codes, tag + "_ctl", isel)
        freq, per_point = ring_device_noise(env, codes["band"], vint, vbp, points, tag + "_ring")
        control = control_job.result()
    ring = noise_model.ring_phase_noise(isf["phase"], isf["gain"], freq, per_point, 1 / isf["period"])
    loop = dict(params)
    if "Kp" not in loop and "kp_points" not in loop and "kp_lock_points" not in loop:
        loop["Kp"] = kp_at(env, codes, vint, vbp)
    at = noise_model.loop_at(loop, n, f_out)
    kint = at["K_lsb"] / control["vint_per_lsb"]

    ron, leakage, simulated = switch_figures(params)
    temperature = env["temp"] + 273.15
    switch = noise_model.switch_noise(freq, params["RL"], params["CL"], ron, leakage, temperature)
    sources = noise_model.Sources(freq=freq, ring=ring["total"],
                                  vp=control["vp"], pump_on=control["vp_pump"] * PUMP_ON_TIME * loop["fref"],
                                  vint=control["vint"], kint=kint, temperature=temperature,
                                  vdd=env["vdd"], vint_switch=switch)
    result = noise_model.jitter_breakdown(loop, sources, n, f_out)
    result["isel"] = isel
    result["switch_ron"] = ron
    result["switch_leakage"] = leakage
    result["switch_simulated"] = simulated
    result["kint_hz_per_v"] = kint
    result["kp_hz_per_v"] = at["Kp"]
    result["isf_rms_per_fc"] = float(np.sqrt(np.mean(isf["gain"] ** 2))) * 1e-15
    result["isf_dc_per_fc"] = float(np.mean(isf["gain"])) * 1e-15
    result["ring_period_ps"] = isf["period"] * 1e12
    result["ring_pn_1mhz_dbc"] = float(jitter.dbc_from_psd(noise_model.loglog_interp(1e6, freq, ring["total"])))
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)
    if write_curves:
        noise_model.write_curves(os.path.join(env["SIGNOFF_DIR"], "phase_noise_n%d.txt" % n), result)
    return result
