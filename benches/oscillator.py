# ==============================================================================
# oscillator.py    Oscillator bench, code search and gain fit
# ==============================================================================
"""The ring with its regulator, DAC, bias, level shifter, buffer and divider
load, measured at the spine. Codes are set by DC sources that feed each
block's own input drivers; vp rests at vbp through the idle pump."""

import math

import spicerun

TITLE = "satloop oscillator bench"

NETS = ["iref_pump", "iref_dac", "vbp", "vp", "vint", "ring_out", "vring",
        "clk_int", "mc", "pre_out", "fb", "fbb"]

# ------------------------------------------------------------------------------
# bench circuit
# ------------------------------------------------------------------------------

def circuit(forced_vint=False, forced_vp=False):
    lines = ["vsup vdd 0 {vdd}",
             "vlow low 0 0",
             "xbias iref_pump iref_dac vbp vdd 0 bias"]
    pump_out = "vp_pump" if forced_vp else "vp"
    dac_out = "vint_dac" if forced_vint else "vint"
    lines.append("xpump low vdd low vdd i0 i1 i2 iref_pump vbp %s vdd 0 pump" % pump_out)
    lines.append("xdac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 iref_dac %s vdd 0 dac" % dac_out)
    if forced_vp:
        lines.append("vvp vp 0 0.7")
    if forced_vint:
        lines.append("vvint vint 0 1.0")
    lines += ["xring vint vp b0 b1 b2 ring_out vring vdd 0 ring",
              "xlvl ring_out vring clk_int vdd 0 lvlshift",
              "xbuf clk_int vdd clk_out vdd 0 buffer",
              "xpre clk_int mc pre_out vdd 0 prescaler",
              "xcnt pre_out p0 p1 p2 p3 s vdd mc fb fbb vdd 0 counter",
              "cspine clk_out 0 1p"]
    for net in NETS:
        lines.append("cw_%s %s 0 5f" % (net, net))
    bits = ["c%d" % k for k in range(6)] + ["f%d" % k for k in range(8)] + \
           ["b0", "b1", "b2", "i0", "i1", "i2", "p0", "p1", "p2", "p3", "s"]
    for bit in bits:
        lines.append("v%s %s 0 0" % (bit, bit))
    lines.append(".ic v(ring_out)=0")
    return "\n".join(lines)


def bit_lines(prefix, value, width, vdd):
    return ["alter v%s%d dc = %g" % (prefix, k, vdd if (value >> k) & 1 else 0.0)
            for k in range(width)]


# ------------------------------------------------------------------------------
# one deck, many operating points
# ------------------------------------------------------------------------------

def measure(env, points, name, forced_vint=False, forced_vp=False, cycles=12):
    """Frequency at the spine, vint and vring for each operating point.

    A point is a dict with any of coarse, fine, band, vint, vp; the counter is
    loaded with N = 20 so the prescaler sees its real load.
    """
    vdd = env["vdd"]
    control = [".control",
               "set num_threads=1"]
    control += bit_lines("p", 10, 4, vdd)
    for index, point in enumerate(points):
        control += bit_lines("c", point.get("coarse", 0), 6, vdd)
        control += bit_lines("f", point.get("fine", 0), 8, vdd)
        control += bit_lines("b", point.get("band", 0), 3, vdd)
        if "vint" in point:
            control.append("alter vvint dc = %.6f" % point["vint"])
        if "vp" in point:
            control.append("alter vvp dc = %.6f" % point["vp"])
        stop = 8e-9 + (cycles + 6) / 250e6
        control += ["tran 20p %.3gn 0 20p" % (stop * 1e9),
                    "meas tran p%d_span trig v(clk_out) val=%g rise=4 targ v(clk_out) val=%g rise=%d"
                    % (index, vdd / 2, vdd / 2, 4 + cycles),
                    "meas tran p%d_vint avg v(vint) from=5n to=%.3gn" % (index, stop * 1e9),
                    "meas tran p%d_vring avg v(vring) from=5n to=%.3gn" % (index, stop * 1e9),
                    "meas tran p%d_vp avg v(vp) from=5n to=%.3gn" % (index, stop * 1e9),
                    "meas tran p%d_isup avg i(vsup) from=5n to=%.3gn" % (index, stop * 1e9),
                    "print p%d_span p%d_vint p%d_vring p%d_vp p%d_isup"
                    % (index, index, index, index, index)]
    control += ["quit", ".endc"]
    body = "\n".join([circuit(forced_vint, forced_vp),
                      ".option method=trap",
                      "\n".join(control)])
    deck = spicerun.compose(TITLE, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], body)
    figures = spicerun.run(deck, env["SIGNOFF_DIR"], name)
    results = []
    for index, point in enumerate(points):
        span, vint, vring, vp, isup = spicerun.require(
            figures, ["p%d_%s" % (index, key) for key in ("span", "vint", "vring", "vp", "isup")], name)
        if span <= 0:
            raise spicerun.SimulationError("%s: point %d gave no period" % (name, index))
        result = dict(point)
        result.update(f_mhz=cycles / span / 1e6, vint_v=vint, vring_v=vring, vp_v=vp,
                      power_mw=-isup * vdd * 1e3)
        results.append(result)
    return results


# ------------------------------------------------------------------------------
# code search
# ------------------------------------------------------------------------------

def interpolate_code(codes, freqs, target):
    """Code at which a monotonic frequency curve reaches target (log-linear)."""
    pairs = sorted(zip(codes, freqs))
    for (c0, f0), (c1, f1) in zip(pairs, pairs[1:]):
        low, high = sorted((f0, f1))
        if low <= target <= high:
            return c0 + (c1 - c0) * (math.log(target) - math.log(f0)) / (math.log(f1) - math.log(f0))
    return None


def find_codes(env, target_mhz, centre_mhz=387.0):
    """Coarse level, band and fine code for target_mhz at this corner.

    The coarse level is set so the middle band at mid fine code runs near the
    centre of the range, the band closest at mid fine code is kept, and the
    fine code is interpolated then checked by one more run.
    """
    coarse_grid = [0, 16, 32, 48, 63]
    sweep = measure(env, [dict(coarse=c, fine=128, band=4) for c in coarse_grid], "coarse_sweep")
    coarse = interpolate_code(coarse_grid, [p["f_mhz"] for p in sweep], centre_mhz)
    coarse = 0 if coarse is None and sweep[0]["f_mhz"] < centre_mhz else coarse
    coarse = 63 if coarse is None else int(round(coarse))

    ladder = measure(env, [dict(coarse=coarse, fine=128, band=b) for b in range(8)], "band_ladder")
    band = min(range(8), key=lambda b: abs(math.log(ladder[b]["f_mhz"] / target_mhz)))

    ends = measure(env, [dict(coarse=coarse, fine=f, band=band) for f in (0, 255)], "fine_ends")
    codes = [0, 128, 255]
    freqs = [ends[0]["f_mhz"], ladder[band]["f_mhz"], ends[1]["f_mhz"]]
    fine = interpolate_code(codes, freqs, target_mhz)
    if fine is None:
        raise spicerun.SimulationError("target %.1f MHz outside band %d's fine range %.1f..%.1f MHz"
                                       % (target_mhz, band, min(freqs), max(freqs)))
    fine = int(round(fine))
    check = measure(env, [dict(coarse=coarse, fine=fine, band=band)], "fine_check")[0]
    lsb_mhz = abs(freqs[0] - freqs[2]) / 255.0
    fine = int(round(min(255, max(0, fine + (check["f_mhz"] - target_mhz) / lsb_mhz))))
    return dict(coarse=coarse, band=band, fine=fine, ladder=ladder, sweep=sweep, ends=ends,
                check=check, lsb_mhz=lsb_mhz)


def fit_gains(env, codes, vbp, dv_int=0.004, dv_p=0.03):
    """Ring gains at the chosen band: f = f0 + Kint (vint - vint0) + Kp (vp - vbp)."""
    vint0 = codes["check"]["vint_v"]
    points = [dict(coarse=codes["coarse"], band=codes["band"], vint=vint0 + d, vp=vbp + e)
              for d, e in ((0, 0), (dv_int, 0), (-dv_int, 0), (0, dv_p), (0, -dv_p))]
    runs = measure(env, points, "gain_fit", forced_vint=True, forced_vp=True)
    f = [run["f_mhz"] * 1e6 for run in runs]
    return dict(f0=f[0], vint0=vint0, vp0=vbp,
                kint=(f[1] - f[2]) / (2 * dv_int), kp=(f[3] - f[4]) / (2 * dv_p),
                runs=runs)
