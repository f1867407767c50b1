# ==============================================================================
# divider.py    Divider top frequency on its real clock path
# ==============================================================================
"""The level shifter, driven like the ring output at the ring's swing on
vring, clocks the prescaler and counter on clk_int with the buffer and its
1 pF spine beside them. A frequency passes when every fb period after the
level shifter has settled is N input periods, at N = 20 and N = 12."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spicerun           # noqa: E402
from meas import waveform  # noqa: E402

TITLE = "satloop divider headroom"
RATIOS = (20, 12)
SETTLE = 10e-9
PERIODS = 2
TOLERANCE = 0.25
STEPS = 3
SPAN = 1.25


def deck_body(f_hz, vring, n, vdd, name):
    """Deck body for one input frequency and one ratio."""
    period = 1.0 / f_hz
    edge = min(300e-12, 0.2 * period)
    p, s = n // 2, n % 2
    stop = SETTLE + (PERIODS + 1.5) * n * period
    lines = ["vsup vdd 0 {vdd}",
             "vsrc src 0 pulse(0 %.6f 1n %.4g %.4g %.6g %.6g)" % (vring, edge, edge, period / 2 - edge, period),
             "rsrc src ring_out 2k",
             "xlvl ring_out clk_int vdd 0 lvlshift",
             "xbuf clk_int vdd clk_out vdd 0 buffer",
             "cspine clk_out 0 1p",
             "xpre clk_int mc pre_out pre_count vdd 0 prescaler",
             "xcnt pre_out p0 p1 p2 p3 s rstb mc fb fbb vdd 0 counter",
             "vrst rsts 0 pulse(0 {vdd} 3n 100p 100p 1 2)",
             "rrst rsts rstb 1k",
             "cfb fb 0 12f",
             "cfbb fbb 0 3f"]
    lines += ["vp%d p%d 0 %g" % (k, k, vdd if (p >> k) & 1 else 0.0) for k in range(4)]
    lines += ["vs s 0 %g" % (vdd if s else 0.0)]
    lines += ["cw_%s %s 0 5f" % (net, net) for net in ("ring_out", "clk_int", "mc", "pre_out", "pre_count", "fb", "fbb")]
    lines += [".option method=trap",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "tran 20p %.6g" % stop,
              "wrdata %s.dat v(fb)" % name,
              "quit",
              ".endc"]
    return "\n".join(lines)


def cycle_counts(t, fb, f_hz, vdd):
    """Input periods in each fb period after the level shifter has settled."""
    rises = waveform.edges(t, fb, vdd / 2, "rise")
    rises = rises[rises > SETTLE]
    return [(b - a) * f_hz for a, b in zip(rises, rises[1:])]


def divides(cycles, n):
    """True when at least PERIODS fb periods were seen, each n input periods.

    A divider that stops or skips gives too few periods or a wrong count, and
    fails like one that counts wrong."""
    if len(cycles) < PERIODS:
        return False
    return all(abs(c - n) < TOLERANCE for c in cycles)


def top_frequency(passes, f_ring, steps=STEPS, span=SPAN):
    """Highest frequency that passes, by bisection around the ring's top.

    The top of the span, span times the ring's top, is tried first and ends
    the search when it passes, because the bisection already takes a divider
    that passes at one frequency to pass below it. Otherwise the ring's top is
    tried, and the search runs up from it or down to it divided by span.
    Returns the highest frequency found to pass, or 0 when none did."""
    if passes(f_ring * span):
        return f_ring * span
    if passes(f_ring):
        low, high = f_ring, f_ring * span
    else:
        low, high = f_ring / span, f_ring
        if not passes(low):
            return 0.0
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def headroom(env, f_ring_mhz, vring):
    """Top frequency and headroom over the ring's top, and the runs it took."""
    runs = []

    def divides_at(f_hz, n, name):
        deck = spicerun.compose(TITLE, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                deck_body(f_hz, vring, n, env["vdd"], name))
        spicerun.run(deck, env["SIGNOFF_DIR"], name)
        t, v = waveform.read_wrdata(os.path.join(env["SIGNOFF_DIR"], name + ".dat"), ["v(fb)"])
        return divides(cycle_counts(t, v["v(fb)"], f_hz, env["vdd"]), n)

    # both ratios at once, each one single-threaded ngspice
    def passes(f_hz):
        names = ["divider_%d_n%d" % (len(runs) + k, n) for k, n in enumerate(RATIOS)]
        runs.extend(names)
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda job: divides_at(f_hz, *job), zip(RATIOS, names)))
        return all(results)

    top = top_frequency(passes, f_ring_mhz * 1e6)
    seconds = sum(spicerun.CPU[name] for name in runs)
    return dict(top_mhz=top / 1e6, headroom_pct=100.0 * (top / (f_ring_mhz * 1e6) - 1.0),
                runs=len(runs), cpu_s=seconds)


def main(argv):
    """Top frequency alone, for the crossings: ring top (MHz) and vring (V)."""
    env = spicerun.signoff_env()
    result = headroom(env, float(argv[1]), float(argv[2]))
    for name in ("top_mhz", "headroom_pct", "runs", "cpu_s"):
        print("divider_%s = %.6g" % (name, result[name]), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spicerun.SimulationError, ValueError, OSError, IndexError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
