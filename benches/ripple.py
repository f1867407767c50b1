# ==============================================================================
# ripple.py    Oscillator and regulator bench under supply ripple
# ==============================================================================
"""Two transients of the same deck at the N = 20 codes: one on a quiet
supply, one with a 20 mV peak-to-peak, 100 MHz square added to vdd. Every
block on the path is transistors: bias, DAC with RL and CL, pump at rest
(vp on Rp to vbp), ring with follower and rail decap, level shifter, buffer
on the 1 pF spine and the prescaler. The pump's switches are held off with
their gates on the rails, as the PFD holds them between reference edges.

TIE is taken at the spine's rising edges at vdd/2 after the ripple starts,
each edge against the edge of the same index in the quiet run. A straight
line in time is subtracted from that TIE, which takes out the offset and the
mean frequency change, since the loop's integral path removes the mean
frequency in use. The line is fitted by least squares to the TIE's mean over
each whole ripple period, because a line fitted to every edge is tilted by the
square itself. The figure is the peak to peak of what is left. The square
starts in the middle of a high half, so its running integral has zero mean
and the RL CL node gets no DC step from the start."""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import fullloop
import spicerun
from meas import tie, waveform

TITLE = "satloop supply ripple bench"
AMPLITUDE = 0.010
PERIOD = 10e-9
EDGE = 100e-12
START = 30e-9
SPAN = 150e-9
STEP = 20e-12
RECORD = ["v(clk_out)", "v(vring)", "v(vint)", "i(vsup)", "i(vmeter)"]


def bit_nodes(prefix, value, width):
    return ["v%s%d %s%d %s 0" % (prefix, k, prefix, k, "vdd" if (value >> k) & 1 else "0")
            for k in range(width)]


def deck(env, codes, amplitude, name):
    """Both runs use the same sources, with the ripple's amplitude set to 0
    in the quiet run, so the two runs share their breakpoints."""
    vdd = env["vdd"]
    high_half = PERIOD / 2 - EDGE
    lines = ["vsup vdd rip_a {vdd}",
             "vrip_step rip_a rip_b pulse(0 %g %gn %gp %gp 1 2)" % (amplitude, START * 1e9, EDGE * 1e12, EDGE * 1e12),
             "vrip_square rip_b 0 pulse(0 %g %gn %gp %gp %gn %gn)"
             % (-2 * amplitude, (START + PERIOD / 4) * 1e9, EDGE * 1e12, EDGE * 1e12, high_half * 1e9, PERIOD * 1e9),
             "vmeter vdd vdd_ring 0",
             "xbias iref_pump iref_dac vbp vdd 0 bias",
             "xpump 0 vdd 0 vdd 0 0 vdd iref_pump vbp vp vdd 0 pump",
             "xdac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 0 iref_dac vint vdd 0 dac",
             "xring vint vp b0 b1 b2 ring_out vring vdd_ring 0 ring",
             "xlvl ring_out clk_int vdd 0 lvlshift",
             "xbuf clk_int vdd clk_out vdd 0 buffer",
             "xpre clk_int 0 pre_out pre_count vdd 0 prescaler",
             "cspine clk_out 0 1p",
             "cpre_load pre_out 0 5f",
             "cpre_count pre_count 0 5f"]
    lines += ["cw_%s %s 0 5f" % (net, net)
              for net in ["vint", "vp", "vbp", "iref_pump", "iref_dac", "ring_out", "vring", "clk_int", "pre_out"]]
    lines += bit_nodes("c", codes["coarse"], 6) + bit_nodes("f", codes["fine"], 8) + bit_nodes("b", codes["band"], 3)
    lines += [".ic v(ring_out)=0",
              ".option method=trap",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "tran %.4gp %.6gn 0 %.4gp" % (STEP * 1e12, (START + SPAN) * 1e9, STEP * 1e12),
              "rusage all",
              "wrdata %s.dat %s" % (name, " ".join(RECORD)),
              "quit",
              ".endc"]
    return spicerun.compose(TITLE, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))


def transient(env, codes, amplitude, name):
    folder = env["SIGNOFF_DIR"]
    spicerun.run(deck(env, codes, amplitude, name), folder, name)
    stats = spicerun.statistics(open(os.path.join(folder, name + ".log")).read())
    t, v = waveform.read_wrdata(os.path.join(folder, name + ".dat"), RECORD)
    rises = waveform.edges(t, v["v(clk_out)"], env["vdd"] / 2, "rise")
    if rises.size < 20 or rises[-1] < START + 0.8 * SPAN:
        raise spicerun.SimulationError("%s: the spine gave only %d rising edges" % (name, rises.size))
    return dict(t=t, v=v, rises=rises, seconds=stats["seconds"])


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def rail_ripple(quiet, rippled, vector):
    """Peak to peak of the cycle-mean difference after the ripple starts (V)."""
    count = min(quiet["rises"].size, rippled["rises"].size)
    mean_quiet = tie.cycle_means(quiet["t"], quiet["v"][vector], quiet["rises"][:count])
    mean_rippled = tie.cycle_means(rippled["t"], rippled["v"][vector], rippled["rises"][:count])
    after = quiet["rises"][:count - 1] >= START
    return tie.ripple_pp(mean_rippled[after], mean_quiet[after])


def run(env, codes):
    with ThreadPoolExecutor(max_workers=2) as pool:
        quiet, rippled = pool.map(lambda job: transient(env, codes, *job),
                                  ((0.0, "ripple_quiet"), (AMPLITUDE, "ripple_square")))

    # edges before the ripple must agree, or the runs did not start alike
    early_quiet = quiet["rises"][quiet["rises"] < START]
    early_rippled = rippled["rises"][rippled["rises"] < START]
    if early_quiet.size != early_rippled.size or np.max(np.abs(early_quiet - early_rippled)) > 1e-12:
        raise spicerun.SimulationError("the quiet and rippled runs differ before the ripple starts")

    after_quiet = quiet["rises"][quiet["rises"] >= START]
    after_rippled = rippled["rises"][rippled["rises"] >= START]
    first, last = after_quiet[[0, -1]]
    window = (quiet["t"] >= first) & (quiet["t"] <= last)
    ring_mw = env["vdd"] * np.trapezoid(quiet["v"]["i(vmeter)"][window], quiet["t"][window]) / (last - first) * 1e3
    return dict(tie_ps=tie.tie_pp(after_rippled, after_quiet, PERIOD) * 1e12,
                vring_mv=rail_ripple(quiet, rippled, "v(vring)") * 1e3,
                vint_mv=rail_ripple(quiet, rippled, "v(vint)") * 1e3,
                f_mhz=waveform.frequency(after_quiet) / 1e6,
                ring_mw=ring_mw,
                cpu_s=quiet["seconds"] + rippled["seconds"])


def report(env, codes, say):
    result = run(env, codes)
    say("ripple_tie_ps", result["tie_ps"])
    say("ripple_vring_mv", result["vring_mv"])
    say("ripple_vint_mv", result["vint_mv"])
    say("ripple_f_mhz", result["f_mhz"])
    say("ring_power_mw", result["ring_mw"])
    say("ripple_cpu_s", result["cpu_s"])
