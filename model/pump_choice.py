# ==============================================================================
# pump_choice.py    Pump setting from the measured loop gain
# ==============================================================================
"""The logic measures the loop's gain once at cold start and chooses the pump
setting from it at every N and band. This module holds that rule as the logic
computes it, in 1/32 of an octave, and writes the constants the RTL includes:

    python3 -m model.pump_choice > rtl/pump_choice.svh

Measurement. After the coarse search (N = 15, band 4, fine code 128) the loop
is open and the pump is forced up, then down, at setting MEASURE_SETTING, so
vp sits at vbp plus and minus Icp (Rp + Rvbp). Each level is counted on the
prescaler over MEASURE_CYCLES reference cycles, P_MEASURE edges a fb cycle,
and D is the difference of the two counts:

    D = 2 W (P_m / N_m) c Kp_m Icp_m R / fref

where c is the chord of f(vp) over the step against the slope at vbp.

Ring gain at the lock point. Kp / f follows exp(beta u), u being the ring's
position in its band, so against the measuring point

    kappa(N, band) = (N / N_m)^(1 + beta) rho^(beta (band - 4))

with rho the ladder's ratio between bands.

Setting. The reference-to-unity-gain ratio of the proportional path is about
2 pi N fref / (Kp Icp R), times CROSSOVER_FACTOR for the rest of the loop.
The fingers that give RATIO_TARGET are

    log2 F = A(N) - log2 D - beta log2(rho) (band - 4)

and the setting is the one whose fingers lie nearest F in log.
"""

import math
import sys

# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

# Fingers of 2.5 uA in each setting: 12 always on and legs of 4, 8 and 15
PUMP_FINGERS = (12, 16, 20, 24, 27, 31, 35, 39)
FINGERS_PER_UNIT = 3


def pump_units(isel):
    """Pump current of a setting in units of Icp_unit (three fingers)."""
    return PUMP_FINGERS[int(isel)] / FINGERS_PER_UNIT


# ------------------------------------------------------------------------------
# Measurement and ring gain
# ------------------------------------------------------------------------------

MEASURE_SETTING = 3
MEASURE_CYCLES = 32
N_MEASURE = 15
P_MEASURE = 7
BAND_MEASURE = 4

# Calibrated by `python3 -m model.sizing --choice` on the fit.json of the model
# bench at tt, ss and ff on the m-joined extraction, gain count and lock points
# from the fit of commit e0856a2 (D = 108, 57 and 130). CHORD also carries the
# measuring point's offset from N_MEASURE fref (band 4 at fine 128 runs at 408,
# 392 and 389 MHz), so the rule reads the gain at the lock point within 13 %.
BETA             = 1.142    # mean of the corners' fits, 1.288, 1.052 and 1.086
BAND_RATIO       = 1.158    # geometric mean of the ladders' steps
CHORD            = 1.412    # inferred over model gain, geometric mean over N and corners
CROSSOVER_FACTOR = 1.025    # model ratio over the single-pole estimate, geometric mean
RATIO_TARGET     = 25.0

FRACTION = 32            # 1/32 octave
MANTISSA_BITS = 5
COUNT_BITS = 9


def log_count(d):
    """32 log2(d) as the logic computes it: the leading one's position and
    five bits below it, each mantissa read at its interval's middle."""
    d = int(d)
    if d < 1:
        raise ValueError("the gain count must be at least 1")
    if d >= 1 << COUNT_BITS:
        raise ValueError("the gain count must be below %d" % (1 << COUNT_BITS))
    position = d.bit_length() - 1
    normal = d << (COUNT_BITS - 1 - position)
    mantissa = (normal >> (COUNT_BITS - 1 - MANTISSA_BITS)) & ((1 << MANTISSA_BITS) - 1)
    return FRACTION * position + MANTISSA[mantissa]


MANTISSA = tuple(round(FRACTION * math.log2((2 ** MANTISSA_BITS + m + 0.5) / 2 ** MANTISSA_BITS))
                 for m in range(2 ** MANTISSA_BITS))


def offset(n):
    """A(N) in 1/32 octave."""
    fingers = PUMP_FINGERS[MEASURE_SETTING]
    k = (2 * math.pi * 2 * MEASURE_CYCLES * P_MEASURE * CHORD * fingers * CROSSOVER_FACTOR
         / (RATIO_TARGET * N_MEASURE))
    value = math.log2(k * n) - (1 + BETA) * math.log2(n / N_MEASURE)
    return round(FRACTION * value)


BAND_STEP = round(FRACTION * BETA * math.log2(BAND_RATIO))
THRESHOLDS = tuple(round(FRACTION * 0.5 * math.log2(PUMP_FINGERS[i - 1] * PUMP_FINGERS[i]))
                   for i in range(1, len(PUMP_FINGERS)))
N_VALUES = range(12, 21)


def wanted(d, n, band):
    """log2 of the fingers wanted, in 1/32 octave."""
    return offset(n) - log_count(d) - BAND_STEP * (int(band) - BAND_MEASURE)


def choose(d, n, band):
    """Setting for gain count d at N and band, as the logic chooses it."""
    n = min(max(int(n), N_VALUES[0]), N_VALUES[-1])
    f = wanted(d, n, band)
    return sum(1 for threshold in THRESHOLDS if f >= threshold)


def gain_count(kp_chord, icp, resistance, fref=25e6):
    """D the logic would count, unquantised, for a chord gain kp_chord (Hz/V)
    and a step of icp resistance either side of vbp."""
    return 2 * MEASURE_CYCLES * P_MEASURE / N_MEASURE * kp_chord * icp * resistance / fref


def edge_count(f_out, fref=25e6):
    """Prescaler edges counted over MEASURE_CYCLES at an output f_out, the
    count's start taken on an edge."""
    return math.floor(MEASURE_CYCLES * P_MEASURE * f_out / (N_MEASURE * fref))


def kappa(n, band):
    """Ring gain at N and band over the gain at the measuring point."""
    return (n / N_MEASURE) ** (1 + BETA) * BAND_RATIO ** (BETA * (int(band) - BAND_MEASURE))


def gain_estimate(d, n, band, isel, fref=25e6):
    """Kp Icp R (Hz) at N and band with setting isel, as the rule infers it from D."""
    measured = d * fref * N_MEASURE / (2 * MEASURE_CYCLES * P_MEASURE * CHORD)
    return measured * kappa(n, band) * PUMP_FINGERS[int(isel)] / PUMP_FINGERS[MEASURE_SETTING]


def ratio_estimate(d, n, band, isel, fref=25e6):
    """Reference-to-unity-gain ratio the rule expects at N and band with setting isel."""
    return 2 * math.pi * n * fref * CROSSOVER_FACTOR / gain_estimate(d, n, band, isel, fref)


# ------------------------------------------------------------------------------
# RTL constants
# ------------------------------------------------------------------------------

def svh():
    lines = ["// " + "=" * 78,
             "// pump_choice.svh    Pump choice constants, written by model/pump_choice.py",
             "// " + "=" * 78,
             "",
             "// Generated by `python3 -m model.pump_choice`; edit the generator, not this file.",
             "",
             "localparam int GAIN_SETTING = %d;" % MEASURE_SETTING,
             "localparam int GAIN_CYCLES  = %d;" % MEASURE_CYCLES,
             "localparam int BAND_STEP    = %d;" % BAND_STEP,
             ""]
    lines.append("// A(N) for N = 12 to 20, 1/32 octave")
    lines.append("localparam logic [9:0] GAIN_OFFSET [12:20] = '{")
    lines.append(",\n".join("    10'd%d" % offset(n) for n in N_VALUES))
    lines.append("};")
    lines.append("")
    lines.append("// 32 log2 of (32 + m + 1/2) / 32")
    lines.append("localparam logic [5:0] LOG_MANTISSA [0:31] = '{")
    lines.append(",\n".join("    6'd%d" % m for m in MANTISSA))
    lines.append("};")
    lines.append("")
    lines.append("// geometric means of neighbouring settings' fingers, 1/32 octave")
    lines.append("localparam logic [7:0] SETTING_THRESHOLD [1:7] = '{")
    lines.append(",\n".join("    8'd%d" % t for t in THRESHOLDS))
    lines.append("};")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(svh())
