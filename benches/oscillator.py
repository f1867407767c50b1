# ==============================================================================
# oscillator.py    Oscillator bench, code search and gain fit
# ==============================================================================
"""The DAC and bias set vint and vbp, found at their operating points. The
ring with its follower, level shifter, buffer, 1 pF spine and prescaler load
then runs with vint and vp held at those levels. vint is a 300 pF node with a
pole near 300 kHz and vp rests at vbp, so both are quasi-static for the few
tens of nanoseconds a frequency takes."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spicerun
from meas import waveform

TITLE_DAC = "satloop regulator levels"
TITLE_RING = "satloop oscillator bench"
RING_NETS = ["ring_out", "vring", "clk_int", "pre_out"]
WINDOW = 40e-9
SETTLE = 6e-9

# A search run lasts 20 ns, ten spine cycles at 500 MHz, which resolves
# about 0.05 MHz against a fine LSB near 0.9 MHz.
SEARCH_WINDOW = 20e-9
COARSE_GRID = [8, 28, 48]
COARSE_TOP = 63


def bit_lines(prefix, value, width, vdd):
    return ["alter v%s%d dc = %g" % (prefix, k, vdd if (value >> k) & 1 else 0.0)
            for k in range(width)]


# ------------------------------------------------------------------------------
# regulator levels: vint for a code, vbp
# ------------------------------------------------------------------------------

def dac_levels(env, codes, name):
    """vint for each (coarse, fine) pair and vbp, from operating points."""
    vdd = env["vdd"]
    lines = ["vsup vdd 0 {vdd}",
             "vlow low 0 0",
             "xbias iref_pump iref_dac vbp vdd 0 bias",
             "xpump low vdd low vdd low low low iref_pump vbp vp vdd 0 pump",
             "xdac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 0 iref_dac vint vdd 0 dac"]
    lines += ["v%s %s 0 0" % (bit, bit) for bit in ["c%d" % k for k in range(6)] + ["f%d" % k for k in range(8)]]
    lines += [".option noopiter", ".control", "set num_threads=1"]
    for index, (coarse, fine) in enumerate(codes):
        lines += bit_lines("c", coarse, 6, vdd) + bit_lines("f", fine, 8, vdd)
        lines += ["op",
                  "let q%d_vint = v(vint)" % index,
                  "let q%d_vbp = v(vbp)" % index,
                  "print q%d_vint q%d_vbp" % (index, index)]
    lines += ["quit", ".endc"]
    deck = spicerun.compose(TITLE_DAC, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))
    figures = spicerun.run(deck, env["SIGNOFF_DIR"], name)
    levels = []
    for index in range(len(codes)):
        vint, vbp = spicerun.require(figures, ["q%d_vint" % index, "q%d_vbp" % index], name)
        levels.append(dict(vint=vint, vbp=vbp))
    return levels


# ------------------------------------------------------------------------------
# ring path at held vint and vp
# ------------------------------------------------------------------------------

def ring_deck(env, band, vint, vp, name, window=WINDOW, step=20e-12):
    vdd = env["vdd"]
    lines = ["vsup vdd 0 {vdd}",
             "vvint vint 0 %.6f" % vint,
             "vvp vp 0 %.6f" % vp,
             "vlow low 0 0",
             "xring vint vp b0 b1 b2 ring_out vring vdd 0 %s" % env.get("ring_cell", "ring"),
             "xlvl ring_out clk_int vdd 0 lvlshift",
             "xbuf clk_int vdd clk_out vdd 0 buffer",
             "xpre clk_int low pre_out pre_count vdd 0 prescaler",
             "cspine clk_out 0 1p",
             "cpre_load pre_out 0 5f",
             "cpre_count pre_count 0 5f"]
    lines += ["cw_%s %s 0 5f" % (net, net) for net in RING_NETS]
    lines += ["vb%d b%d 0 %g" % (k, k, vdd if (band >> k) & 1 else 0.0) for k in range(3)]
    lines += [".ic v(ring_out)=0",
              ".option method=trap",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "tran %.4gp %.4gn 0 %.4gp" % (step * 1e12, (SETTLE + window) * 1e9, step * 1e12),
              "wrdata %s.dat v(clk_out) v(vring) i(vsup)" % name,
              "quit",
              ".endc"]
    return spicerun.compose(TITLE_RING, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "\n".join(lines))


def ring_point(env, band, vint, vp, name, need_frequency=True, span=WINDOW):
    """Spine frequency, vring and supply power at one held vint and vp.

    Where only vring is wanted, a ring that stops still gives its rail, and
    the frequency is None.
    """
    folder = env["SIGNOFF_DIR"]

    # a slow point is run again over a window ten times longer
    for window, step in ((span, 20e-12), (10 * span, 100e-12)):
        spicerun.run(ring_deck(env, band, vint, vp, name, window, step), folder, name)
        t, v = waveform.read_wrdata(os.path.join(folder, name + ".dat"), ["v(clk_out)", "v(vring)", "i(vsup)"])
        rises = waveform.edges(t, v["v(clk_out)"], env["vdd"] / 2, "rise")
        rises = rises[rises > SETTLE]
        if len(rises) >= 4:
            break
    if len(rises) < 4:
        if not need_frequency:
            return dict(band=band, vint_v=vint, vp_v=vp, f_mhz=None,
                        vring_v=float(v["v(vring)"][t > SETTLE].mean()), power_mw=None)
        raise spicerun.SimulationError("%s: the ring gave fewer than 4 spine cycles in %.0f ns (band %d, vint %.3f V)"
                                       % (name, window * 1e9, band, vint))
    result = ring_figures(t, v, rises, env["vdd"])
    result.update(band=band, vint_v=vint, vp_v=vp)
    if window == span:
        result.update(trace=(t, v), span=span)
    return result


def ring_figures(t, v, rises, vdd):
    t0, t1 = rises[0], rises[-1]
    window = (t >= t0) & (t <= t1)
    return dict(f_mhz=waveform.frequency(rises) / 1e6,
                vring_v=float(v["v(vring)"][window].mean()),
                power_mw=waveform.average_power(t, v["i(vsup)"], vdd, t0, t1) * 1e3)


def first_span(point, span, vdd):
    """A point's figures over the first span of its window, or None.

    The decks differ only in their stop time, so the steps agree and the
    figures match a run of that span to the last digit, except where an edge
    falls within one step of the shorter run's stop. None where the point
    has no trace of its own span or too few edges within the shorter one.
    """
    if "trace" not in point or span > point["span"]:
        return None
    t, v = point["trace"]
    kept = t <= SETTLE + span
    t = t[kept]
    v = {key: vector[kept] for key, vector in v.items()}
    rises = waveform.edges(t, v["v(clk_out)"], vdd / 2, "rise")
    rises = rises[rises > SETTLE]
    if len(rises) < 4:
        return None
    result = ring_figures(t, v, rises, vdd)
    result.update({key: point[key] for key in ("band", "vint_v", "vp_v")})
    return result


def run_points(function, items):
    """function over items, two ngspice runs at a time, results in order."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(function, items))


def measure(env, points, name, need_frequency=True, window=WINDOW):
    """Each point: coarse, fine, band, and optionally vp (else vbp)."""
    levels = dac_levels(env, [(p["coarse"], p["fine"]) for p in points], name + "_dac")

    def one(job):
        index, (point, level) = job
        result = ring_point(env, point["band"], level["vint"], point.get("vp", level["vbp"]),
                            "%s_%d" % (name, index), need_frequency, window)
        result.update(point)
        result["vbp_v"] = level["vbp"]
        return result

    return run_points(one, list(enumerate(zip(points, levels))))


def with_schematic_ring(env, schematic):
    """env with the ring's schematic beside the cells, as cell sch_ring.

    The sign-off netlist holds the drawn ring's extraction under the name
    ring, so the schematic's subcircuits are renamed to sit beside it. The
    follower well's junctions are joined to it, as to the extraction.
    """
    text = Path(schematic).read_text()
    text = re.sub(r"\b(ring(?:_\w+)?)\b(?=\s|$)",
                  lambda m: "sch_" + m.group(1) if m.group(1) in subcircuit_names(text) else m.group(1), text)
    text = re.sub(r"^(\.ends\s+sch_ring)\s*$", "Xwell vring vint vss sch_ring_well\n\\1", text, flags=re.M)
    path = Path(env["SIGNOFF_DIR"]) / "cells_schematic_ring.spice"
    path.write_text(Path(env["SIGNOFF_NETLIST"]).read_text() + "\n" + text)
    return dict(env, SIGNOFF_NETLIST=str(path), ring_cell="sch_ring")


def subcircuit_names(text):
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))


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


def find_coarse(env, centre_mhz=387.0, full_ladder=True):
    """Coarse level that puts the middle band at mid fine code near the centre
    of the range, and the band ladder there.

    Without full_ladder only the DAC levels are found, and find_codes then
    runs just the bands it needs.
    """
    sweep = measure(env, [dict(coarse=c, fine=128, band=4) for c in COARSE_GRID], "coarse",
                    need_frequency=False, window=SEARCH_WINDOW)

    # A ring still fast at the grid's top is run at the DAC's last level as
    # well, which the logic's binary search reaches, so a fast corner is not
    # held at the grid's top.
    if sweep[-1]["f_mhz"] and sweep[-1]["f_mhz"] > centre_mhz:
        sweep += measure(env, [dict(coarse=COARSE_TOP, fine=128, band=4)], "coarse_top",
                         need_frequency=False, window=SEARCH_WINDOW)

    # a level where the ring stops counts as too slow
    running = [(p["coarse"], p["f_mhz"]) for p in sweep if p["f_mhz"]]
    if not running:
        raise spicerun.SimulationError("the ring stops at every coarse level of the sweep")
    coarse = interpolate_code([c for c, _ in running], [f for _, f in running], centre_mhz)
    if coarse is None:
        coarse = 0 if running[0][1] < centre_mhz else running[-1][0]
    coarse = int(round(coarse))

    # one operating point run gives vint at mid code and both ends
    mid, low, high = dac_levels(env, [(coarse, 128), (coarse, 0), (coarse, 255)], "level_dac")
    level = dict(coarse=coarse, sweep=sweep, mid=mid, ends=(low, high), ladder=[None] * 8, band_ends={})
    if full_ladder:
        run_points(lambda band: band_point(env, level, band), range(8))
    return level


def band_point(env, level, band):
    """Spine frequency of one band at mid fine code, run once a level."""
    if level["ladder"][band] is None:
        point = ring_point(env, band, level["mid"]["vint"], level["mid"]["vbp"], "ladder_%d" % band,
                           span=SEARCH_WINDOW)
        point.update(coarse=level["coarse"], fine=128, vbp_v=level["mid"]["vbp"])
        level["ladder"][band] = point
    return level["ladder"][band]


def closest_band(env, level, target_mhz):
    """Band whose mid-code frequency lies closest to target_mhz in ratio.

    The ladder falls with the band number, so a bisection brackets the target
    between two neighbours and the closer one is kept.
    """
    low, high = 0, 7
    if band_point(env, level, low)["f_mhz"] <= target_mhz:
        return low
    if band_point(env, level, high)["f_mhz"] >= target_mhz:
        return high
    while high - low > 1:
        middle = (low + high) // 2
        if band_point(env, level, middle)["f_mhz"] >= target_mhz:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda b: abs(math.log(band_point(env, level, b)["f_mhz"] / target_mhz)))


def band_ends(env, level, span=WINDOW):
    """Every band at fine codes 0 and 255, kept in the level for the code search."""
    jobs = [(band, k) for band in range(8) for k in range(2)]

    def one(job):
        band, k = job
        end = level["ends"][k]
        point = ring_point(env, band, end["vint"], end["vbp"], "bands_%d" % (2 * band + k), span=span)
        point.update(coarse=level["coarse"], fine=(0, 255)[k], vbp_v=end["vbp"])
        return point

    for job, point in zip(jobs, run_points(one, jobs)):
        level["band_ends"][job] = point
    return [(level["band_ends"][(band, 0)], level["band_ends"][(band, 1)]) for band in range(8)]


def search_end(env, level, band, k, tag):
    """A band's run at fine 0 or 255 over the search window, taken from the
    band ends already run where they cover it."""
    kept = level.get("band_ends", {}).get((band, k))
    if kept is not None:
        point = first_span(kept, SEARCH_WINDOW, env["vdd"])
        if point is not None:
            return point
    end = level["ends"][k]
    return ring_point(env, band, end["vint"], end["vbp"], "ends_%d_%d" % (tag, k), span=SEARCH_WINDOW)


def find_codes(env, target_mhz, level, check=True):
    """Band and fine code for target_mhz at the coarse level found.

    The band closest at mid fine code is kept, and the fine code is
    interpolated, then corrected once from a check run if check is set.
    """
    coarse = level["coarse"]
    band = closest_band(env, level, target_mhz)
    tag = int(round(target_mhz))
    ends = [search_end(env, level, band, k, tag) for k in range(2)]
    codes = [0, 128, 255]
    freqs = [ends[0]["f_mhz"], level["ladder"][band]["f_mhz"], ends[1]["f_mhz"]]
    fine = interpolate_code(codes, freqs, target_mhz)
    if fine is None:
        raise spicerun.SimulationError("target %.1f MHz outside band %d's fine range %.1f..%.1f MHz"
                                       % (target_mhz, band, min(freqs), max(freqs)))
    lsb_mhz = abs(freqs[0] - freqs[2]) / 255.0
    checked = None
    if check:
        checked = measure(env, [dict(coarse=coarse, fine=int(round(fine)), band=band)], "check_%d" % tag,
                          window=SEARCH_WINDOW)[0]
        slope = -1 if freqs[2] > freqs[0] else 1
        fine = round(fine) + slope * (checked["f_mhz"] - target_mhz) / lsb_mhz
    fine = int(round(min(255, max(0, fine))))
    return dict(coarse=coarse, band=band, fine=fine, ladder=level["ladder"], ends=ends,
                check=checked, lsb_mhz=lsb_mhz, fine_ratio=max(freqs) / min(freqs))


def overlap_pct(spans):
    """Smallest overlap of adjacent bands, as a share of the narrower band (%).

    spans lists each band's two end frequencies in band order; band k + 1
    must lie below band k. Overlap is negative where two bands leave a gap.
    """
    if len(spans) < 2:
        raise ValueError("need at least two bands")
    ordered = [tuple(sorted(span)) for span in spans]
    worst = None
    for (low, high), (next_low, next_high) in zip(ordered, ordered[1:]):
        if not (next_high < high and next_low < low):
            raise ValueError("bands are not in descending order of frequency")
        narrower = min(high - low, next_high - next_low)
        if narrower <= 0:
            raise ValueError("a band has no width")
        share = 100.0 * (next_high - low) / narrower
        worst = share if worst is None else min(worst, share)
    return worst


def fit_gains(env, codes, dv_int=0.004, dv_p=0.03):
    """Ring gains at the chosen codes: f = f0 + Kint (vint - vint0) + Kp (vp - vbp)."""
    level = dac_levels(env, [(codes["coarse"], codes["fine"])], "fit_dac")[0]
    vint0, vbp = level["vint"], level["vbp"]
    runs = [ring_point(env, codes["band"], vint0 + d, vbp + e, "fit_%d" % index, span=SEARCH_WINDOW)
            for index, (d, e) in enumerate(((0, 0), (dv_int, 0), (-dv_int, 0), (0, dv_p), (0, -dv_p)))]
    f = [run["f_mhz"] * 1e6 for run in runs]
    return dict(f0=f[0], vint0=vint0, vp0=vbp,
                kint=(f[1] - f[2]) / (2 * dv_int), kp=(f[3] - f[4]) / (2 * dv_p), runs=runs)
