# ==============================================================================
# fullloop.py    Whole transistor loop with the logic in co-simulation
# ==============================================================================
"""Every analog block as transistors and the logic in d_cosim. Used for the
timing run that decides the form of the settling run, and for the whole
transistor settling run that is kept as a make target."""

import os

import settle
import spicerun
import tran10
from meas import waveform

TITLE = "satloop whole transistor loop"
T_REF = tran10.T_REF


def deck(env, vvp, codes, n, ref_first, stop, name, record):
    vdd = env["vdd"]
    ports = ("ref clk_out early fb f0 f1 f2 f3 f4 f5 f6 f7 c0 c1 c2 c3 c4 c5 band0 band1 band2 "
             "isel0 isel1 isel2 p0 p1 p2 p3 s gate_en div_rstb "
             "pfd_hold force_up force_down vint_fast pre_count vdd 0")
    lines = ["vsup vdd 0 {vdd}",
             "vref refsrc 0 pulse(0 %g %.6gn 100p 100p %.6gn %.6gn)"
             % (vdd, ref_first * 1e9, (T_REF / 2 - 100e-12) * 1e9, T_REF * 1e9),
             "rref refsrc ref %d" % tran10.RREF,
             "vrst div_rstb 0 pwl(0 0 %.6gn 0 %.6gn %g)"
             % (tran10.RELEASE * 1e9, tran10.RELEASE * 1e9 + 0.1, vdd),
             "xdut %s satloop" % ports,
             "cspine clk_out 0 1p",
             ".ic v(xdut.ring_out)=0",
             tran10.pfd_idle("xdut.", vdd),
             ".include %s" % env["TOP"],
             ".option method=trap"]
    lines += settle.logic_lines(vdd, vvp, settle.constant_bits(codes, codes["fine"]),
                                settle.preset_outputs(codes, codes["fine"], n), driven=settle.TOP_DRIVEN, watched=[])
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "tran %.4gp %.6gn 0 %.4gp" % (tran10.STEP * 1e12, stop * 1e9, tran10.STEP * 1e12),
              "rusage all",
              "wrdata %s.dat %s" % (name, " ".join(record)),
              "quit",
              ".endc"]
    return spicerun.compose(TITLE, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))


def run(env, codes, n, phase_error, stop_cycles, name):
    """fb starts phase_error late against ref; returns the waveforms and run statistics."""
    if n != 20:
        raise spicerun.SimulationError("the whole-loop run uses the NDIV reset value, N = 20")
    folder = env["SIGNOFF_DIR"]
    vvp = settle.build_logic(folder, env["ROOT"])
    ref_first = tran10.first_fb_edge(env, codes, n) - phase_error
    stop = ref_first + stop_cycles * T_REF
    record = ["v(ref)", "v(fb)", "v(xdut.vp)", "v(xdut.vint)"]
    spicerun.run(deck(env, vvp.name, codes, n, ref_first, stop, name, record), folder, name)
    log = open(os.path.join(folder, name + ".log")).read()
    t, v = waveform.read_wrdata(os.path.join(folder, name + ".dat"), record)
    return dict(t=t, v=v, stats=spicerun.statistics(log), stop=stop)
