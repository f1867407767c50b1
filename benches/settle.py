# ==============================================================================
# settle.py    Settling run with the logic in co-simulation
# ==============================================================================
"""PFD, pump, bias, retiming flop and DAC are transistors; the logic runs in
d_cosim. The oscillator and dividers are behavioural, fitted to the
oscillator bench at this corner, because the whole transistor loop takes
far longer than a corner's budget (see the timing run in the README)."""

import math
import os
import subprocess
from pathlib import Path

import spicerun
import tran10
from meas import waveform

TITLE = "satloop settling run"
T_REF = 40e-9
RREF = 200
EDGE_SHARPNESS = 80
CYCLES = 100

IN_BITS = (["ref", "rst_n", "early"] + ["n%d" % k for k in range(5)] +
           ["pband%d" % k for k in range(3)] + ["pcoarse%d" % k for k in range(6)] +
           ["pfine%d" % k for k in range(8)] + ["preset_en"] +
           ["stage_start%d" % k for k in range(3)] + ["stage_last%d" % k for k in range(3)])
OUT_BITS = (["f%d" % k for k in range(8)] + ["c%d" % k for k in range(6)] +
            ["band%d" % k for k in range(3)] + ["isel%d" % k for k in range(3)] +
            ["p%d" % k for k in range(4)] + ["s", "gate_en", "tracking"])
DRIVEN = set(["f%d" % k for k in range(8)] + ["c%d" % k for k in range(6)] +
             ["isel%d" % k for k in range(3)])
ALL_DRIVEN = set(OUT_BITS) - {"tracking"}


# ------------------------------------------------------------------------------
# logic build
# ------------------------------------------------------------------------------

def build_logic(folder, root):
    # the wrapper goes first, so its timescale covers the other files
    wrapper = Path(root) / "rtl" / "satloop_cosim.sv"
    sources = [str(wrapper)] + sorted(str(p) for p in (Path(root) / "rtl").glob("*.sv") if p != wrapper)
    if not wrapper.is_file():
        raise spicerun.SimulationError("no RTL under rtl/")
    target = Path(folder) / "satloop_cosim.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "satloop_cosim", "-o", str(target)] + sources,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise spicerun.SimulationError("iverilog failed:\n" + result.stdout)
    return target


def constant_bits(n, codes, stage_start, stage_last):
    value = {"n%d" % k: (n >> k) & 1 for k in range(5)}
    value.update({"pband%d" % k: (codes["band"] >> k) & 1 for k in range(3)})
    value.update({"pcoarse%d" % k: (codes["coarse"] >> k) & 1 for k in range(6)})
    value.update({"pfine%d" % k: (codes["fine"] >> k) & 1 for k in range(8)})
    value.update({"stage_start%d" % k: (stage_start >> k) & 1 for k in range(3)})
    value.update({"stage_last%d" % k: (stage_last >> k) & 1 for k in range(3)})
    value["preset_en"] = 1
    return value


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

def deck(env, vvp, codes, fit, n, phase_error, cycles, stage_start, stage_last, name):
    vdd = env["vdd"]
    fref = 1 / T_REF
    fnom = n * fref
    ref_first = 10e-9
    # fb's first rising edge lands phase_error after ref's
    theta0 = -((ref_first + phase_error) * fref) % 1.0
    stop = ref_first + cycles * T_REF
    lines = ["vsup vdd 0 {vdd}",
             "vref refsrc 0 pulse(0 %g %.6gn 100p 100p %.6gn %.6gn)"
             % (vdd, ref_first * 1e9, (T_REF / 2 - 100e-12) * 1e9, T_REF * 1e9),
             "rref refsrc ref %d" % RREF,
             "vrstn rstn_a 0 pwl(0 %g 1n %g 1.1n 0 5n 0 5.1n %g)" % (vdd, vdd, vdd),
             "",
             "* transistor blocks",
             "xbias iref_pump iref_dac vbp vdd 0 bias",
             "xpfd ref fb up upb dn dnb vdd 0 pfd",
             "xpump up upb dn dnb isel0 isel1 isel2 iref_pump vbp vp vdd 0 pump",
             "xret ref fb fbb early early_b vdd 0 retime",
             "xdac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 iref_dac vint vdd 0 dac",
             "",
             "* behavioural oscillator and divider, fitted at this corner",
             "bfreq 0 pdev i = 1e-9 * (%.6g + %.6g * (v(vint) - %.6f) + %.6g * (v(vp) - %.6f))"
             % (fit["f0"] - fnom, fit["kint"], fit["vint0"], fit["kp"], fit["vp0"]),
             "cpdev pdev 0 1n",
             "bfb fbsrc 0 v = %g * (1 + tanh(%d * sin(2 * pi * (%.9f + (%.9g * time + v(pdev)) / %d)))) / 2"
             % (vdd, EDGE_SHARPNESS, theta0, fnom, n),
             "bfbb fbbsrc 0 v = %g - v(fbsrc)" % vdd,
             "rfb fbsrc fb %d" % RREF,
             "rfbb fbbsrc fbb %d" % RREF,
             "cfb_load fb 0 5f",
             "cfbb_load fbb 0 5f",
             ".ic v(pdev)=0 v(vint)=%.6f v(vp)=%.6f" % (fit["vint0"], fit["vp0"]),
             tran10.pfd_idle("", vdd),
             "",
             "* logic"]
    lines += logic_lines(vdd, vvp, constant_bits(n, codes, stage_start, stage_last))
    # Damped trapezoidal integration: plain trapezoidal stopped with a time
    # step too small at 71 ns in the fast corner's run.
    lines += [".option method=trap xmu=0.45",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "tran 20p %.6gn 0 200p" % (stop * 1e9),
              "rusage all",
              "wrdata %s.dat v(ref) v(fb) v(vp) v(vint) v(pdev)" % name,
              "quit",
              ".endc"]
    return spicerun.compose(TITLE, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))


def logic_lines(vdd, vvp, constants, driven=DRIVEN):
    lines = [".model tobit adc_bridge(in_low=%g in_high=%g rise_delay=10p fall_delay=10p)" % (vdd / 2, vdd / 2),
             ".model tovolt dac_bridge(out_low=0 out_high=%g out_undef=0 input_load=1f t_rise=50p t_fall=50p)" % vdd,
             ".model one d_pullup(load=1f)",
             ".model zero d_pulldown(load=1f)",
             ".model logic d_cosim(simulation=\"ivlng\" sim_args=[\"%s\"] delay=100p)" % vvp,
             "abref [ref rstn_a early] [d_ref d_rst_n d_early] tobit"]
    for bit, value in constants.items():
        lines.append("a_%s d_%s %s" % (bit, bit, "one" if value else "zero"))
    # d_cosim takes the first node of a vector as its most significant bit
    lines.append("alogic [%s] [%s] logic" % (" ".join("d_" + b for b in reversed(IN_BITS)),
                                             " ".join("d_" + b for b in reversed(OUT_BITS))))
    driven = [b for b in OUT_BITS if b in driven]
    lines.append("abits [%s] [%s] tovolt" % (" ".join("d_" + b for b in driven),
                                              " ".join(driven)))
    return lines


# ------------------------------------------------------------------------------
# run and measure
# ------------------------------------------------------------------------------

def run(env, codes, fit, n=20, phase_error=2e-9, cycles=CYCLES, stage_start=3, stage_last=3):
    folder = env["SIGNOFF_DIR"]
    vvp = build_logic(folder, env["ROOT"])
    name = "settle_n%d" % n
    text = deck(env, vvp.name, codes, fit, n, phase_error, cycles, stage_start, stage_last, name)
    spicerun.run(text, folder, name)
    stats = spicerun.statistics(open(os.path.join(folder, name + ".log")).read())
    t, v = waveform.read_wrdata(os.path.join(folder, name + ".dat"), ["v(ref)", "v(fb)", "v(vp)", "v(vint)", "v(pdev)"])
    half = env["vdd"] / 2
    errors = waveform.phase_errors(waveform.edges(t, v["v(ref)"], half, "rise"),
                                   waveform.edges(t, v["v(fb)"], half, "rise"))
    return dict(errors=errors, lock_cycles=waveform.lock_cycles(errors, 100e-12), t=t, v=v, stats=stats)
