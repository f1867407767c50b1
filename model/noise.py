# ==============================================================================
# noise.py    Phase-noise sources shaped by the closed loop
# ==============================================================================
"""Every spectrum is single-sided: phase in rad^2/Hz, voltage in V^2/Hz,
current in A^2/Hz. The result is a model estimate from simulated
sensitivities and device noise, never a measured jitter."""

import math
from dataclasses import dataclass

import numpy as np

from meas import jitter
from model import loop as loop_model

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# ------------------------------------------------------------------------------
# Fixed figures
# ------------------------------------------------------------------------------

REFERENCE_DBC      = -150.0

# Where the parameters give no step, the accumulator's last stage is taken.
TRACKING_STEP      = 1.0 / 4096

# One LSB of uniform dither, shaped like the quantisation error, doubles the
# white floor. The tones of a held fraction are found from the logic's own
# sequence.
MODULATOR_VARIANCE = 2.0 / 12
FRACTION_BITS      = 12
LFSR_SEED          = 0xACE1
LFSR_TAPS          = 0xB400
LFSR_STEPS         = 12

# Divider, PFD and retiming flop as timing noise on every fb edge: kT/C of
# each switching node over its slope at mid-swing. The fb edge passes about
# 16 gates (prescaler, counter, output latch, PFD and pump switch); 10 fF and
# a 50 ps slope time are taken as the slow corner's worst, not simulated.
EDGE_GATES         = 16
EDGE_NODE_CAP      = 10e-15
EDGE_SLOPE_TIME    = 50e-12

# Three identical stages, each node with its own devices, so the node's
# phase noise counts three times.
RING_STAGES        = 3

BAND_GRID          = 241
FLOP_BAND_LOW_LOG10 = 3.0
SOURCES            = ["ring", "pump", "vint", "bangbang", "divider", "ref"]


# ------------------------------------------------------------------------------
# Ring: impulse sensitivity and cyclostationary device noise
# ------------------------------------------------------------------------------

def periodic_interp(x, xp, fp):
    xp = np.asarray(xp, dtype=float)
    fp = np.asarray(fp, dtype=float)
    return np.interp(np.mod(x, 2 * math.pi), np.concatenate((xp - 2 * math.pi, xp, xp + 2 * math.pi)),
                     np.tile(fp, 3))


def loglog_interp(x, xp, fp):
    fp = np.maximum(np.asarray(fp, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(fp)))


def ring_phase_noise(isf_phase, isf_gain, freq, per_point, f0, stages=RING_STAGES):
    """Free-running phase PSD of the ring (rad^2/Hz) over freq.

    isf_gain is the phase shift per injected charge (rad/C) at isf_phase on
    one node, and per_point holds, at equally spaced phases from the same
    origin, each device's (total, flicker) current noise into that node.
    White noise enters through the mean square of ISF times noise, and each
    device's flicker through the square of the mean, because a slow source
    modulated over the cycle folds down only through the ISF's average.
    """
    freq = np.asarray(freq, dtype=float)
    count = len(per_point)
    if count < 4:
        raise ValueError("need at least 4 operating points over the cycle")
    gain = periodic_interp(2 * math.pi * np.arange(count) / count, isf_phase, isf_gain)

    devices = set(per_point[0])
    if any(set(point) != devices for point in per_point):
        raise ValueError("operating points list different devices")

    white = 0.0
    flicker = np.zeros_like(freq)
    for device in devices:
        totals = np.array([per_point[p][device][0] for p in range(count)])
        flickers = np.array([per_point[p][device][1] for p in range(count)])
        floor = np.array([float(loglog_interp(f0, freq, np.maximum(t - fl, 1e-300)))
                          for t, fl in zip(totals, flickers)])
        white += float(np.mean(gain ** 2 * floor))
        flicker += np.mean(gain[:, None] * np.sqrt(flickers), axis=0) ** 2

    omega = 2 * math.pi * freq
    return dict(total=stages * (white + flicker) / omega ** 2,
                white=stages * white / omega ** 2,
                flicker=stages * flicker / omega ** 2)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def kp_for(params, f_out):
    """Kp at f_out: the given Kp, or kp_points interpolated in ln f and held outside."""
    if "Kp" in params:
        return float(params["Kp"])
    points = sorted(params["kp_points"])
    if not points:
        raise ValueError("kp_points is empty")
    f = np.log([p[0] for p in points])
    return float(np.interp(math.log(f_out), f, [p[1] for p in points]))


def loop_at(params, N, f_out):
    """Loop at N with the setting the logic chooses, Kp from the lock-point
    fit where the params carry one."""
    required = ["fref", "Rp", "Cp2", "K_lsb", "sigma_t", "f_int"]
    missing = [key for key in required if key not in params]
    if missing:
        raise ValueError("loop parameters lack %s" % ", ".join(missing))
    loop = loop_model.at_n(params, N)
    if "Kp" not in loop:
        loop["Kp"] = kp_for(params, f_out)
    loop["K_lsb"] = abs(loop["K_lsb"])
    loop.setdefault("step", TRACKING_STEP)
    loop.setdefault("Td", 0.5 / loop["fref"])
    return loop


# ------------------------------------------------------------------------------
# DAC fast switch in tracking
# ------------------------------------------------------------------------------

FAST_SHARE = 7.0 / 8


def switch_noise(freq, RL, CL, Ron, leakage, temperature, share=FAST_SHARE):
    """vint noise (V^2/Hz) from the fast switch in tracking.

    The closed switch's Ron sits in series with share of CL, the rest of CL
    and RL at vint. Its thermal noise is a series voltage in that branch,
    and the off buffer switch's leakage is a shot-noise current into the
    node between Ron and its capacitor.
    """
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    G = 1 / Ron
    y_node = 1 / RL + s * (1 - share) * CL
    y_cap = s * share * CL
    y_branch = G * y_cap / (G + y_cap)
    thermal = 4 * BOLTZMANN * temperature * Ron * np.abs(y_branch / (y_node + y_branch)) ** 2
    transfer = G / ((y_node + G) * (G + y_cap) - G * G)
    shot = 2 * CHARGE * leakage * np.abs(transfer) ** 2
    return thermal + shot


@dataclass
class Sources:
    """Open-loop spectra over freq: ring phase, vp and vint voltages."""
    freq: np.ndarray
    ring: np.ndarray
    vp: np.ndarray
    pump_on: np.ndarray
    vint: np.ndarray
    kint: float
    temperature: float
    vdd: float
    vint_switch: np.ndarray = None


def output_spectra(loop, sources, N, freq):
    """Each source's phase PSD at the output (rad^2/Hz) over freq."""
    s = 2j * math.pi * freq
    gain = loop_model.open_loop(s, loop)
    error = np.abs(1 / (1 + gain)) ** 2
    tracking = np.abs(gain / (1 + gain)) ** 2
    fref = loop["fref"]
    h_int = np.abs(1 / (1 + s / (2 * math.pi * loop["f_int"]))) ** 2

    def at(values):
        return loglog_interp(freq, sources.freq, values)

    # frequency noise integrates to phase: S_phi = S_f / f^2
    ring = at(sources.ring) * error
    pump = loop["Kp"] ** 2 * (at(sources.vp) + at(sources.pump_on)) / freq ** 2 * error
    vint_devices = sources.kint ** 2 * at(sources.vint) / freq ** 2 * error
    if sources.vint_switch is not None:
        switch = sources.kint ** 2 * at(sources.vint_switch) / freq ** 2 * error
    else:
        switch = np.zeros_like(freq)
    vint_devices = vint_devices + switch
    shaping = (2 * np.sin(math.pi * freq / fref)) ** 2
    modulator = loop["K_lsb"] ** 2 * MODULATOR_VARIANCE * 2 / fref * shaping * h_int / freq ** 2 * error

    # bang-bang decisions: a sign is its linear part plus a white residue of
    # variance 1 - 2/pi, accumulated into the fine code
    residue = (1 - 2 / math.pi) * 2 / fref
    rate = loop["K_lsb"] * loop["step"] * fref
    bangbang = rate ** 2 * residue * h_int / ((2 * math.pi * freq) ** 2 * freq ** 2) * error

    # timing noise on fb and the reference, seen through N L / (1 + L)
    kt = BOLTZMANN * sources.temperature
    edge_variance = EDGE_GATES * kt / EDGE_NODE_CAP / (sources.vdd / EDGE_SLOPE_TIME) ** 2
    divider = N ** 2 * (2 * math.pi * fref) ** 2 * edge_variance * 2 / fref * tracking * np.ones_like(freq)
    ref = N ** 2 * 2 * 10 ** (REFERENCE_DBC / 10) * tracking

    # timing error at the flop: fb moves with the output, ref through 1 / (1 + L)
    f_out = N * fref
    reference_side = (2 * 10 ** (REFERENCE_DBC / 10) + (2 * math.pi * fref) ** 2 * edge_variance * 2 / fref) * error
    flop = ((ring + pump + vint_devices + modulator + bangbang) / (2 * math.pi * f_out) ** 2
            + reference_side / (2 * math.pi * fref) ** 2)

    return dict(ring=ring, pump=pump, vint=vint_devices + modulator, vint_devices=vint_devices,
                vint_switch=switch, modulator=modulator, bangbang=bangbang, divider=divider, ref=ref, flop=flop)


def flop_sigma(loop, sources, N, iterations=60):
    """rms timing error at the flop (s) that the loop's own noise gives.

    The bang-bang gain falls as the timing error grows, and the error grows
    as the integral path weakens, so the two are solved together from the
    given sigma_t, the largest gain, upwards.
    """
    freq = np.logspace(FLOP_BAND_LOW_LOG10, math.log10(loop["fref"] / 2), BAND_GRID)
    sigma = loop["sigma_t"]
    for _ in range(iterations):
        at = dict(loop, sigma_t=sigma)
        spectra = output_spectra(at, sources, N, freq)
        found = math.sqrt(jitter.integrate_psd(freq, spectra["flop"], freq[0], freq[-1]))
        if abs(found / sigma - 1) < 1e-4:
            return found
        sigma = math.sqrt(sigma * found)
    raise ValueError("the timing error at the flop did not settle in %d steps" % iterations)


def jitter_breakdown(params, sources, N, f_out, self_consistent=True):
    """rms jitter (s) by source and in total, 10 kHz to 12.5 MHz at f_out.

    With self_consistent, the bang-bang gain is taken at the timing error the
    noise itself gives at the flop, never at less than the given sigma_t.
    """
    loop = loop_at(params, N, f_out)
    if self_consistent:
        loop["sigma_t"] = max(loop["sigma_t"], flop_sigma(loop, sources, N))
    freq = np.logspace(math.log10(jitter.BAND_LOW), math.log10(jitter.BAND_HIGH), BAND_GRID)
    spectra = output_spectra(loop, sources, N, freq)
    result = {"freq": freq, "spectra": spectra}
    parts = {}
    for name in SOURCES:
        parts[name] = jitter.jitter_from_psd(freq, spectra[name], f_out)

    # A fraction held in lock makes tones that white quantisation misses, so
    # the modulator counts at its worst held fraction where that is larger.
    white = jitter.jitter_from_psd(freq, spectra["modulator"], f_out)
    fraction, held = worst_fraction(loop, N, f_out)
    modulator = max(white, held)
    parts["vint"] = math.hypot(jitter.jitter_from_psd(freq, spectra["vint_devices"], f_out), modulator)

    for name in SOURCES:
        result["jitter_%s_ps" % name] = parts[name] * 1e12
    result["jitter_modulator_ps"] = modulator * 1e12
    if sources.vint_switch is not None:
        result["jitter_switch_ps"] = jitter.jitter_from_psd(freq, spectra["vint_switch"], f_out) * 1e12
    result["jitter_modulator_white_ps"] = white * 1e12
    result["modulator_worst_fraction"] = fraction
    result["jitter_ps"] = jitter.total(parts) * 1e12
    result["largest"] = jitter.largest(parts)
    result["flop_sigma_ps"] = loop["sigma_t"] * 1e12
    result["ring_free"] = loglog_interp(freq, sources.freq, sources.ring)
    return result


# ------------------------------------------------------------------------------
# Modulator held at one fraction
# ------------------------------------------------------------------------------

def dither_sequence(cycles):
    """Twelve LFSR bits a cycle, the Galois LFSR stepped twelve times between values as in the logic."""
    lfsr = LFSR_SEED
    values = np.empty(cycles, dtype=np.int64)
    for n in range(cycles):
        values[n] = lfsr & ((1 << FRACTION_BITS) - 1)
        for _ in range(LFSR_STEPS):
            lfsr = (lfsr >> 1) ^ (LFSR_TAPS if lfsr & 1 else 0)
    return values


def modulator_error(fraction_codes, cycles, dither=None):
    """Output minus input (LSB) of the dithered first-order modulator, cycle by cycle.

    Each dither value is added once and taken off on the next cycle, so the
    accumulator after n cycles holds (n + 1) times the fraction plus the
    latest dither, and each output carry is the step of its integer part.
    One row is returned for each 12-bit fraction code.
    """
    codes = np.atleast_1d(np.asarray(fraction_codes))
    if codes.ndim != 1 or np.any(codes < 0) or np.any(codes >= 1 << FRACTION_BITS):
        raise ValueError("fraction codes must lie in 0..%d" % ((1 << FRACTION_BITS) - 1))
    if dither is None:
        dither = dither_sequence(cycles)
    steps = np.arange(1, cycles + 1, dtype=np.int64)
    held = steps[None, :] * codes[:, None].astype(np.int64) + dither[None, :]
    before = np.concatenate((np.zeros((len(codes), 1), dtype=np.int64), held[:, :-1]), axis=1)
    carries = np.floor_divide(held, 1 << FRACTION_BITS) - np.floor_divide(before, 1 << FRACTION_BITS)
    return carries - codes[:, None] / (1 << FRACTION_BITS)


def modulator_jitter(params, fraction_codes, N, f_out, cycles=1 << 14, dither=None):
    """rms jitter (s) in the band from the modulator held at each fraction code.

    The error's periodogram is summed bin by bin, so a tone counts in full.
    """
    loop = loop_at(params, N, f_out)
    fref = loop["fref"]
    error = modulator_error(fraction_codes, cycles, dither)
    window = np.hanning(cycles)
    spectrum = np.fft.rfft((error - error.mean(axis=1, keepdims=True)) * window, axis=1)
    freq = np.fft.rfftfreq(cycles, 1 / fref)
    psd = 2 * np.abs(spectrum) ** 2 / (fref * np.sum(window ** 2))
    band = (freq >= jitter.BAND_LOW) & (freq <= jitter.BAND_HIGH)
    freq, psd = freq[band], psd[:, band]

    s = 2j * math.pi * freq
    error_gain = np.abs(1 / (1 + loop_model.open_loop(s, loop))) ** 2
    h_int = np.abs(1 / (1 + s / (2 * math.pi * loop["f_int"]))) ** 2
    s_phi = loop["K_lsb"] ** 2 * psd * h_int / freq ** 2 * error_gain
    return np.sqrt(np.sum(s_phi, axis=1) * fref / cycles) / (2 * math.pi * f_out)


def worst_fraction(params, N, f_out, chunk=128):
    """The held fraction code with the most jitter, and that jitter (s)."""
    codes = np.arange(1 << FRACTION_BITS)
    values = np.concatenate([modulator_jitter(params, codes[k:k + chunk], N, f_out)
                             for k in range(0, len(codes), chunk)])
    worst = int(np.argmax(values))
    return worst, float(values[worst])


def write_curves(path, result):
    """Phase noise at the output by source, in dBc/Hz, one row a frequency."""
    names = SOURCES + ["modulator"]
    total = sum(result["spectra"][name] for name in SOURCES)
    columns = [result["freq"]] + [jitter.dbc_from_psd(result["spectra"][name]) for name in names]
    columns += [jitter.dbc_from_psd(total), jitter.dbc_from_psd(result["ring_free"])]
    header = "offset_hz " + " ".join(names) + " total ring_free"
    np.savetxt(path, np.column_stack(columns), fmt="%.6e", header=header)
