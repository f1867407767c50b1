# ==============================================================================
# settle.py    Settling run with the logic in co-simulation
# ==============================================================================
"""PFD, pump, bias, retiming flop and DAC are transistors, and the logic runs
in d_cosim. The oscillator and dividers are behavioural, fitted to the
oscillator bench at this corner, because the whole transistor loop takes far
longer than a corner's budget (see the timing run in the README).

The logic counts fb from its own copy of the behavioural fb, a quarter of a
cycle later than the fb that drives the PFD and the retiming flop. A bridge
on fb itself stopped the run with a time step too small once the loop came
near lock, where fb's edges meet ref's. The quarter cycle keeps the bridged
edges clear of ref's while the counts per cycle stay the same."""

import csv
import os
import subprocess
from pathlib import Path

import numpy as np

import rtlsim
import spicerun
import tran10
from meas import waveform
from model.loop import icp_select

TITLE = "satloop settling run"
T_REF = 40e-9
RREF = 200
EDGE_SHARPNESS = 80
REF_FIRST = 10e-9
LIVE = 3e-9
COUNT_LAG = 0.25

# A run that stops with a time step too small is run again with the next
# method. Each has stopped where the other passed: damped trapezoidal at
# 52 ns at tt, plain trapezoidal at 71 ns at ff.
METHODS = [".option method=trap xmu=0.45", ".option method=trap"]

# ------------------------------------------------------------------------------
# Stop rule
# ------------------------------------------------------------------------------
# The run is cut into windows of WINDOW cycles. The code has settled once the
# fine code has left its preset by at least one LSB and the mean codes of the
# last WINDOWS_STILL windows lie within SPREAD_LSB. The phase has settled once
# every ref edge of a window finds fb within LOCK_ERROR. With both, the run
# goes on for HOLD_WINDOWS more windows, so the end of the run shows the lock
# held, and stops. CAP_CYCLES bounds it by count. ngspice reports the first
# pause as "Too many iterations without convergence", but the resumed run
# matches an uninterrupted one.
WINDOW        = 16
WINDOWS_STILL = 4
SPREAD_LSB    = 0.5
LOCK_ERROR    = 100e-12
HOLD_WINDOWS  = 4

# Window means are multiples of 1/WINDOW, so a spread of exactly SPREAD_LSB
# is common. Both rules compare against half a sample below it, because
# ngspice's average carries rounding that let a spread of 0.5 pass there
# and fail here.
SPREAD_LIMIT  = SPREAD_LSB - 0.5 / WINDOW
CAP_CYCLES    = 480
PRESET_OFFSET = 5

# ------------------------------------------------------------------------------
# d_cosim vectors, least significant bit first
# ------------------------------------------------------------------------------
OPEN_LOOP = ["pfd_hold", "force_up", "force_down", "vint_fast"]
IN_BITS = (["ref", "rst_n", "early", "fb", "reg_we"] +
           ["reg_addr%d" % k for k in range(3)] + ["reg_wdata%d" % k for k in range(8)] +
           ["preset_en"] + ["pband%d" % k for k in range(3)] +
           ["pcoarse%d" % k for k in range(6)] + ["pfine%d" % k for k in range(8)] + ["pre_count"] +
           ["pgain%d" % k for k in range(9)])
OUT_BITS = (["f%d" % k for k in range(8)] + ["c%d" % k for k in range(6)] +
            ["band%d" % k for k in range(3)] + ["isel%d" % k for k in range(3)] +
            ["p%d" % k for k in range(4)] + ["s", "gate_en", "locked"] +
            ["stage%d" % k for k in range(3)] + OPEN_LOOP)
DRIVEN = (["f%d" % k for k in range(8)] + ["c%d" % k for k in range(6)] + ["isel%d" % k for k in range(3)] +
          OPEN_LOOP)
WATCHED = ["locked"] + ["stage%d" % k for k in range(3)]
TOP_DRIVEN = [b for b in OUT_BITS if b not in WATCHED]
RECORD = (["v(ref)", "v(fb)", "v(vp)", "v(vint)", "v(pdev)"] +
          ["v(%s)" % b for b in ["f%d" % k for k in range(8)] + WATCHED])


# ------------------------------------------------------------------------------
# logic build
# ------------------------------------------------------------------------------

def build_logic(folder, root):
    # the adapter goes first, so its timescale covers the other files
    adapter = Path(root) / "benches" / "satloop_cosim_ivl.sv"
    wrapper = Path(root) / "rtl" / "satloop_cosim.sv"
    if not wrapper.is_file():
        raise spicerun.SimulationError("no RTL under rtl/")
    sources = [str(adapter)] + sorted(str(p) for p in (Path(root) / "rtl").glob("*.sv"))
    target = Path(folder) / "satloop_cosim.vvp"
    include = rtlsim.icarus_include(folder, Path(root) / "rtl")
    result = subprocess.run(["iverilog", "-g2012", "-I", str(include), "-s", "satloop_cosim_ivl",
                             "-o", str(target)] + sources,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise spicerun.SimulationError("iverilog failed:\n" + result.stdout)
    return target


def constant_bits(codes, fine):
    """Preset and register-port inputs. The register port stays idle, so N
    and the STEP stages keep their reset values (N = 20, stages as in the
    register block)."""
    value = {"reg_we": 0}
    value.update({"reg_addr%d" % k: 0 for k in range(3)})
    value.update({"reg_wdata%d" % k: 0 for k in range(8)})
    value.update({"pband%d" % k: (codes["band"] >> k) & 1 for k in range(3)})
    value.update({"pcoarse%d" % k: (codes["coarse"] >> k) & 1 for k in range(6)})
    value.update({"pfine%d" % k: (fine >> k) & 1 for k in range(8)})
    value.update({"pgain%d" % k: (gain_count(codes) >> k) & 1 for k in range(9)})
    value["preset_en"] = 1
    return value


def gain_count(codes):
    """The gain count D the preset carries, the one the logic would have
    measured at this corner."""
    if "gain" not in codes:
        raise spicerun.SimulationError("the codes carry no gain count, so no pump setting can be chosen")
    return int(codes["gain"])


def preset_outputs(codes, fine, n):
    isel = icp_select(n, codes["band"], gain_count(codes))
    bits = {"f%d" % k: (fine >> k) & 1 for k in range(8)}
    bits.update({"c%d" % k: (codes["coarse"] >> k) & 1 for k in range(6)})
    bits.update({"band%d" % k: (codes["band"] >> k) & 1 for k in range(3)})
    bits.update({"isel%d" % k: (isel >> k) & 1 for k in range(3)})
    bits.update({"p%d" % k: ((n // 2) >> k) & 1 for k in range(4)})
    bits.update({"s": n % 2, "gate_en": 0, "locked": 0})
    bits.update({"stage%d" % k: 0 for k in range(3)})
    bits.update({name: 0 for name in OPEN_LOOP})
    return bits


def logic_lines(vdd, vvp, constants, preset, driven=DRIVEN, watched=WATCHED, fb="fb", count="pre_count"):
    lines = [".model tobit adc_bridge(in_low=%g in_high=%g rise_delay=10p fall_delay=10p)" % (vdd / 2, vdd / 2),
             ".model tovolt dac_bridge(out_low=0 out_high=%g out_undef=0 input_load=1f t_rise=50p t_fall=50p)" % vdd,
             ".model one d_pullup(load=1f)",
             ".model zero d_pulldown(load=1f)",
             ".model hold_high d_or(rise_delay=1p fall_delay=1p input_load=1f)",
             ".model hold_low d_and(rise_delay=1p fall_delay=1p input_load=1f)",
             ".model flip d_inverter(rise_delay=1p fall_delay=1p input_load=1f)",
             ".model logic d_cosim(simulation=\"ivlng\" sim_args=[\"%s\"] delay=100p)" % vvp,
             "vrstn rst_n 0 pwl(0 %g 1n %g 1.1n 0 5n 0 5.1n %g)" % (vdd, vdd, vdd),
             "vlive live 0 pwl(0 0 %.6gn 0 %.6gn %g)" % (LIVE * 1e9, LIVE * 1e9 + 0.05, vdd),
             "abridge [ref rst_n early live] [d_ref d_rst_n d_early d_live] tobit",
             "abridge_fb [%s] [d_fb] tobit" % fb,
             "abridge_count [%s] [d_pre_count] tobit" % count,
             "ahold d_live d_hold flip"]
    for bit, value in constants.items():
        lines.append("a_%s d_%s %s" % (bit, bit, "one" if value else "zero"))
    # d_cosim takes the first node of a vector as its most significant bit
    lines.append("alogic [%s] [%s] logic" % (" ".join("d_" + b for b in reversed(IN_BITS)),
                                             " ".join("d_" + b for b in reversed(OUT_BITS))))

    # d_cosim gives no output at the operating point, so each driven code line
    # holds its preset until LIVE, when the logic drives the same preset.
    # Without it the DAC starts at code 0 and kicks vint before the first edge.
    for bit in driven:
        if preset[bit]:
            lines.append("aset_%s [d_%s d_hold] d_%s_out hold_high" % (bit, bit, bit))
        else:
            lines.append("aset_%s [d_%s d_live] d_%s_out hold_low" % (bit, bit, bit))
    lines.append("abits [%s] [%s] tovolt" % (" ".join("d_%s_out" % b for b in driven), " ".join(driven)))
    if watched:
        lines.append("awatch [%s] [%s] tovolt" % (" ".join("d_" + b for b in watched), " ".join(watched)))
    return lines


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

def window_error_lines(vdd):
    """Largest |fb - ref| over WINDOW ref edges, into worst_error.

    fb's edge for a ref edge is its first rise after half a period before
    it, so a slipped fb reads as half a period or more. The edges judged run
    from the last of the window before to the one before the window's last,
    because a failed measurement stops the run, and the last ref edge's fb
    may still lie beyond the window's end.
    """
    half = vdd / 2
    return ["  let worst_error = 0",
            "  let edge = 0",
            "  while edge < %d" % WINDOW,
            "    let ref_from = window_start + (edge - 1) * %g - %g" % (T_REF, T_REF / 4),
            "    let ref_edge = -1",
            "    meas tran ref_edge when v(ref)=%g rise=1 td=$&ref_from" % half,
            "    if ref_edge < 0",
            "      echo \"error: ref edge not measured after $&ref_from\"",
            "      quit 1",
            "    end",
            "    let fb_from = ref_edge - %g" % (T_REF / 2),
            "    let fb_edge = -1",
            "    meas tran fb_edge when v(fb)=%g rise=1 td=$&fb_from" % half,
            "    let edge_error = abs(fb_edge - ref_edge)",
            "    if edge_error > worst_error",
            "      let worst_error = edge_error",
            "    end",
            "    let edge = edge + 1",
            "  end"]


def stop_rule_lines(vdd, fine_preset, cap):
    code = " + ".join("%d * v(f%d)" % (1 << k, k) for k in range(8))
    return ["let window_time = %d * %g" % (WINDOW, T_REF),
            "let window_end = %g + window_time" % REF_FIRST,
            "let cycles = 0",
            "let moved = 0",
            "let settled = 0",
            "let phase_settled = 0",
            "let hold_left = %d" % HOLD_WINDOWS,
            "let mean1 = -100",
            "let mean2 = -100",
            "let mean3 = -100",
            "let mean4 = -100",
            "stop when time > $&window_end",
            "tran 20p %.6gn 0 200p" % ((REF_FIRST + (cap + 0.5) * T_REF) * 1e9),
            "while cycles < %d" % cap,
            "  let cycles = cycles + %d" % WINDOW,
            "  let window_start = window_end - window_time",
            "  if time[length(time) - 1] < window_end",
            "    echo \"error: the run stopped short of $&window_end\"",
            "    quit 1",
            "  end",
            "  let code = (%s) / %g" % (code, vdd),
            "  let window_mean = -1",
            "  meas tran window_mean avg code from=$&window_start to=$&window_end",
            "  if window_mean < 0",
            "    echo \"error: window mean of the fine code not measured at cycle $&cycles\"",
            "    quit 1",
            "  end",
            *window_error_lines(vdd),
            "  echo \"window $&cycles $&window_mean $&worst_error\"",
            "  let mean1 = mean2",
            "  let mean2 = mean3",
            "  let mean3 = mean4",
            "  let mean4 = window_mean",
            "  if abs(window_mean - %d) >= 1" % fine_preset,
            "    let moved = 1",
            "  end",
            "  let high = mean1",
            "  let low = mean1",
            "  if mean2 > high",
            "    let high = mean2",
            "  end",
            "  if mean3 > high",
            "    let high = mean3",
            "  end",
            "  if mean4 > high",
            "    let high = mean4",
            "  end",
            "  if mean2 < low",
            "    let low = mean2",
            "  end",
            "  if mean3 < low",
            "    let low = mean3",
            "  end",
            "  if mean4 < low",
            "    let low = mean4",
            "  end",
            "  if settled > 0",
            "    let hold_left = hold_left - 1",
            "  end",
            "  if settled = 0",
            "    if moved > 0",
            "      if mean1 >= 0",
            "        if high - low < %g" % SPREAD_LIMIT,
            "          if worst_error <= %g" % LOCK_ERROR,
            "            let settled = 1",
            "          end",
            "        end",
            "      end",
            "    end",
            "  end",
            "  if hold_left = 0",
            "    break",
            "  end",
            "  if cycles < %d" % cap,
            "    let window_end = window_end + window_time",
            "    delete all",
            "    stop when time > $&window_end",
            "    resume",
            "  end",
            "end",
            "echo \"run_cycles = $&cycles\"",
            "echo \"loop_settled = $&settled\""]


def deck(env, vvp, codes, fit, n, phase_error, fine_preset, cap, name, method=0):
    vdd = env["vdd"]
    fref = 1 / T_REF
    fnom = n * fref
    # fb's first rising edge lands phase_error after ref's
    theta0 = -((REF_FIRST + phase_error) * fref) % 1.0
    lines = ["vsup vdd 0 {vdd}",
             "vref refsrc 0 pulse(0 %g %.6gn 100p 100p %.6gn %.6gn)"
             % (vdd, REF_FIRST * 1e9, (T_REF / 2 - 100e-12) * 1e9, T_REF * 1e9),
             "rref refsrc ref %d" % RREF,
             "",
             "* transistor blocks",
             "xbias iref_pump iref_dac vbp vdd 0 bias",
             "xpfd ref fb pfd_hold force_up force_down up upb dn dnb vdd 0 pfd",
             "xpump up upb dn dnb isel0 isel1 isel2 iref_pump vbp vp vdd 0 pump",
             "xret ref fb fbb early early_b vdd 0 retime",
             "xdac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 vint_fast iref_dac vint vdd 0 dac",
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
             "bfbcount fbcountsrc 0 v = %g * (1 + tanh(%d * sin(2 * pi * (%.9f + (%.9g * time + v(pdev)) / %d))))"
             " / 2" % (vdd, EDGE_SHARPNESS, theta0 - COUNT_LAG, fnom, n),
             "rfbcount fbcountsrc fbcount %d" % RREF,
             "cfbcount_load fbcount 0 5f",
             "* The run starts from presets and never searches, and the logic reads",
             "* its prescaler count only in a search, so pre_count is held low: a",
             "* 250 MHz waveform here slowed the run.",
             "vprecount pre_count 0 0",
             ".ic v(pdev)=0",

             tran10.pfd_idle("", vdd),
             "",
             "* logic"]
    lines += logic_lines(vdd, vvp, constant_bits(codes, fine_preset), preset_outputs(codes, fine_preset, n),
                         fb="fbcount")
    lines += [METHODS[method],
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames"]
    lines += stop_rule_lines(vdd, fine_preset, cap)
    lines += ["rusage all",
              "wrdata %s.dat %s" % (name, " ".join(RECORD)),
              "quit",
              ".endc"]
    return spicerun.compose(TITLE, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))


# ------------------------------------------------------------------------------
# trajectory
# ------------------------------------------------------------------------------

def trajectory(t, v, vdd):
    """One row for each reference cycle: phase error at its rising edge, and
    fine code, stage and locked sampled at its falling edge."""
    half = vdd / 2
    ref_rise = waveform.edges(t, v["v(ref)"], half, "rise")
    ref_fall = waveform.edges(t, v["v(ref)"], half, "fall")
    fb_rise = waveform.edges(t, v["v(fb)"], half, "rise")
    errors = waveform.phase_errors(ref_rise, fb_rise, end=t[-1])
    cycles = min(errors.size, np.count_nonzero(ref_fall > ref_rise[0]))
    falls = ref_fall[ref_fall > ref_rise[0]][:cycles]

    def level(name, at):
        return np.interp(at, t, v[name]) > half

    code = sum((1 << k) * level("v(f%d)" % k, falls) for k in range(8))
    stage = sum((1 << k) * level("v(stage%d)" % k, falls) for k in range(3))
    return dict(time=ref_rise[:cycles], error=errors[:cycles], code=code.astype(int), stage=stage.astype(int),
                locked=level("v(locked)", falls).astype(int), vint=np.interp(ref_rise[:cycles], t, v["v(vint)"]),
                vp=np.interp(ref_rise[:cycles], t, v["v(vp)"]))


def window_means(code):
    code = np.asarray(code, dtype=float)
    count = code.size // WINDOW
    return code[:count * WINDOW].reshape(count, WINDOW).mean(axis=1)


def settled_cycle(code, preset):
    """First cycle at which the stop rule holds on the sampled code, or None."""
    means = window_means(code)
    moved = False
    for k, mean in enumerate(means):
        moved = moved or abs(mean - preset) >= 1
        last = means[max(0, k - WINDOWS_STILL + 1):k + 1]
        if moved and last.size == WINDOWS_STILL and last.max() - last.min() < SPREAD_LIMIT:
            return (k + 1) * WINDOW
    return None


def closing_cycle(stage, stage_first):
    """Edge whose decision is the first the accumulator takes.

    The stage output leaves 0 at the edge that loads the accumulator. The
    step after the load uses the decision latched one edge before it, which
    the falling-edge capture and the retiming flop have carried forward.
    """
    if stage_first < 1:
        raise spicerun.SimulationError("a first stage of 0 leaves the accumulator's load unseen")
    loaded = np.nonzero(np.asarray(stage) != 0)[0]
    if loaded.size == 0:
        raise spicerun.SimulationError("the logic never loaded its accumulator")
    return max(int(loaded[0]) - 1, 0)


def start_drift(t, vint, until):
    """Largest move of vint from its first value before time until."""
    inside = t <= until
    return float(np.max(np.abs(vint[inside] - vint[0])))


def write_trajectory(path, rows, model_errors=None):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cycle", "time_ns", "error_ps", "model_error_ps", "fine", "stage", "locked", "vint_v", "vp_v"])
        for k in range(rows["error"].size):
            model = "" if model_errors is None else "%.3f" % (model_errors[k] * 1e12)
            out.writerow([k, "%.4f" % (rows["time"][k] * 1e9), "%.3f" % (rows["error"][k] * 1e12), model,
                          rows["code"][k], rows["stage"][k], rows["locked"][k],
                          "%.6f" % rows["vint"][k], "%.6f" % rows["vp"][k]])


# ------------------------------------------------------------------------------
# run and measure
# ------------------------------------------------------------------------------

def run(env, codes, fit, n=20, phase_error=2e-9, offset=PRESET_OFFSET, cap=CAP_CYCLES):
    """offset > 0 presets the fine code above the found one, so the ring starts slow."""
    if n != 20:
        raise spicerun.SimulationError("the settling run uses the NDIV reset value, N = 20")
    folder = env["SIGNOFF_DIR"]
    vvp = build_logic(folder, env["ROOT"])
    name = "settle_n%d" % n
    fine_preset = codes["fine"] + offset
    if not 0 <= fine_preset <= 255:
        raise spicerun.SimulationError("preset fine code %d is outside the DAC" % fine_preset)
    cpu_s = 0.0
    for method in range(len(METHODS)):
        text = deck(env, vvp.name, codes, fit, n, phase_error, fine_preset, cap, name, method)
        try:
            figures = spicerun.run(text, folder, name)
            cpu_s += spicerun.CPU[name]
            break
        except spicerun.SimulationError as error:
            cpu_s += spicerun.CPU.get(name, 0.0)
            log = Path(folder, name + ".log")
            if method + 1 == len(METHODS) or "timestep too small" not in log.read_text().lower():
                raise
            spicerun.progress("%s: %s, run again with %s" % (name, error, METHODS[method + 1]))
    run_cycles, settled = spicerun.require(figures, ["run_cycles", "loop_settled"], name)
    log = Path(folder, name + ".log").read_text()
    stats = spicerun.statistics(log)
    t, v = waveform.read_wrdata(os.path.join(folder, name + ".dat"), RECORD)

    rows = trajectory(t, v, env["vdd"])
    errors = waveform.require_pairs(rows["error"], name)
    moved = np.nonzero(rows["code"] != fine_preset)[0]
    if moved.size == 0:
        raise spicerun.SimulationError("%s: the fine code never left its preset" % name)
    first_move = rows["time"][moved[0]]
    return dict(t=t, v=v, rows=rows, errors=errors, stats=stats, fine_preset=fine_preset,
                run_cycles=int(run_cycles), settled=bool(settled),
                settled_cycle=settled_cycle(rows["code"], fine_preset),
                lock_cycles=waveform.lock_cycles(errors, 100e-12),
                vint_drift=start_drift(t, v["v(vint)"], first_move), first_move=first_move,
                cpu_s=cpu_s, method=method, name=name)
