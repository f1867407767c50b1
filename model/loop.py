# ==============================================================================
# loop.py    Split-loop open loop, margins and step response
# ==============================================================================
"""A loop is a plain dict keyed by symbol, with every value in SI units:

    fref     reference frequency (Hz)
    N        division ratio
    Icp      pump current at this N (A)
    Kp       ring gain at vp, at the output (Hz/V)
    Rp       proportional resistor to vbp (ohm)
    Cp2      shunt capacitor from vp to vss (F)
    K_lsb    ring gain of one fine DAC LSB, at the output (Hz/LSB)
    step     integral step (LSB a decision)
    sigma_t  rms timing error at the retiming flop (s)
    f_int    RL CL pole of the vint node (Hz)
    Td       reference sampling delay (s), normally Tref/2

The phase error phi_e is in radians of the reference. Timing errors are fb
minus ref (positive means fb is late), as the waveform measurements give them.
"""

import math

import numpy as np
from scipy import interpolate, optimize, signal

# ------------------------------------------------------------------------------
# Pump current law
# ------------------------------------------------------------------------------

ICP_UNIT = 6e-6


def icp_select(N):
    return min(max((int(N) - 12) // 2, 0), 4)


def icp_for_n(N, Icp_unit=ICP_UNIT):
    return Icp_unit * (6 + icp_select(N))


def at_n(params, N):
    loop = dict(params)
    loop["N"] = N
    loop["Icp"] = icp_for_n(N, params.get("Icp_unit", ICP_UNIT))
    return loop


# ------------------------------------------------------------------------------
# Path gains
# ------------------------------------------------------------------------------

def time_constant(f):
    """1 / (2 pi f), with an infinite pole giving zero."""
    return 1.0 / (2 * math.pi * np.asarray(f, dtype=float))


def integral_gain(params):
    """Ki in Hz per second per rad of phi_e, before the vint pole."""
    bang_bang = math.sqrt(2 / math.pi) / params["sigma_t"]
    return params["K_lsb"] * params["step"] * bang_bang / (2 * math.pi)


def proportional(s, params):
    """Frequency deviation per rad of phi_e from the pump into Rp and Cp2."""
    Z = params["Rp"] / (1 + s * params["Rp"] * params["Cp2"])
    return params["Kp"] * params["Icp"] * Z / (2 * math.pi)


def integral(s, params):
    """Frequency deviation per rad of phi_e from the decisions and DAC."""
    tau_int = time_constant(params["f_int"])
    return integral_gain(params) / (s * (1 + s * tau_int))


def open_loop(s, params):
    """L(s) at complex frequency s, reference sampling delay included."""
    forward = proportional(s, params) + integral(s, params)
    return forward * 2 * math.pi / (params["N"] * s) * np.exp(-s * params["Td"])


def loop_phase_deg(f, params):
    """Phase of L at f without wrapping, so it runs below -180 degrees."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    forward = proportional(s, params) + integral(s, params)

    # Both paths lie in the lower half plane, so the sum's angle never wraps
    return -90 + np.degrees(np.angle(forward)) - 360 * np.asarray(f) * params["Td"]


def integral_zero(params):
    """Frequency where the two paths have equal gain, poles left out."""
    ratio = integral_gain(params) * 2 * math.pi / (params["Kp"] * params["Icp"] * params["Rp"])
    return ratio / (2 * math.pi)


# ------------------------------------------------------------------------------
# Crossover and margin
# ------------------------------------------------------------------------------

def crossovers(params, f_low=1e2, f_high=1e10, points=2001):
    """Every frequency where |L| = 1, found on a log grid and refined."""
    log_f = np.linspace(math.log10(f_low), math.log10(f_high), points)

    def log_gain(x):
        return float(np.log(np.abs(open_loop(2j * math.pi * 10 ** x, params))))

    gain = np.log(np.abs(open_loop(2j * math.pi * 10 ** log_f, params)))
    if not np.all(np.isfinite(gain)):
        raise ValueError("open-loop gain is not finite on the search grid")

    found = []
    for index in np.nonzero(np.sign(gain[:-1]) != np.sign(gain[1:]))[0]:
        x = optimize.brentq(log_gain, log_f[index], log_f[index + 1], xtol=1e-12)
        found.append(10 ** x)
    return found


def crossover(params):
    """Unity-gain frequency of L in Hz, the highest crossing if several."""
    found = crossovers(params)
    if not found:
        raise ValueError("|L| never crosses 1 between 100 Hz and 10 GHz")
    return max(found)


def phase_margin(params):
    """(f_unity, phase margin in degrees), the margin taken at its worst crossing."""
    found = crossovers(params)
    if not found:
        raise ValueError("|L| never crosses 1 between 100 Hz and 10 GHz")
    margin = min(180 + float(loop_phase_deg(f, params)) for f in found)
    return max(found), margin


def reference_ratio(params):
    return params["fref"] / crossover(params)


# ------------------------------------------------------------------------------
# Closed-loop phase-step response
# ------------------------------------------------------------------------------

def pade_delay(delay, order=4):
    """Numerator and denominator of a Pade approximant of exp(-p delay)."""
    if delay == 0:
        return np.array([1.0]), np.array([1.0])
    taylor = [(-delay) ** k / math.factorial(k) for k in range(2 * order + 1)]
    numerator, denominator = interpolate.pade(taylor, order, order)
    return numerator.coeffs, denominator.coeffs


def error_transfer(params, order=4):
    """1 / (1 + L) as polynomials in p = s Tref, delay by a Pade approximant.

    Time is normalised to the reference period to keep the coefficients
    near unity, so a time axis in seconds must be divided by Tref.
    """
    Tref = 1 / params["fref"]
    tau_p = params["Rp"] * params["Cp2"] / Tref
    tau_int = float(time_constant(params["f_int"])) / Tref

    A = params["Kp"] * params["Icp"] * params["Rp"] / (2 * math.pi)
    Ki = integral_gain(params) * Tref
    forward_num = np.polyadd(A * np.array([tau_int, 1.0, 0.0]), Ki * np.array([tau_p, 1.0]))
    forward_den = np.polymul([tau_p, 1.0], [tau_int, 1.0, 0.0])

    delay_num, delay_den = pade_delay(params["Td"] / Tref, order)
    loop_num = np.polymul(forward_num, delay_num) * 2 * math.pi * Tref / params["N"]
    loop_den = np.polymul(np.polymul(forward_den, [1.0, 0.0]), delay_den)

    # Cancel integrators shared by both, since a loop without its integral
    # path would otherwise keep a false closed-loop pole at p = 0.
    loop_num = np.trim_zeros(loop_num, "f")
    loop_den = np.trim_zeros(loop_den, "f")
    while loop_num[-1] == 0 and loop_den[-1] == 0:
        loop_num, loop_den = loop_num[:-1], loop_den[:-1]
    return loop_den, np.polyadd(loop_den, loop_num)


def phase_step_response(params, error0, t, order=4):
    """Timing error (s) after a reference phase step that opens error0 at t = 0."""
    Tref = 1 / params["fref"]
    numerator, denominator = error_transfer(params, order)
    if np.any(np.roots(denominator).real >= 0):
        raise ValueError("closed loop is unstable")

    _, response = signal.step((numerator, denominator), T=np.asarray(t, dtype=float) / Tref)
    return error0 * response


# ------------------------------------------------------------------------------
# Cycle-by-cycle lock run
# ------------------------------------------------------------------------------

def simulate_lock(params, N, phase_error0, code_offset_lsb, cycles, step=None):
    """Noise-free lock, one update a reference cycle, returning the timing error.

    code_offset_lsb is the preset's distance from the locked fine code, counted
    in the direction that raises the output frequency. step overrides the
    integral step (LSB a decision) for runs with their own preset step.
    """
    loop = at_n(params, N)
    if step is None:
        step = loop["step"]
    fref, Icp, Kp, Rp, Cp2 = loop["fref"], loop["Icp"], loop["Kp"], loop["Rp"], loop["Cp2"]
    Tref = 1 / fref
    tau_p = Rp * Cp2
    tau_int = float(time_constant(loop["f_int"]))
    decay = math.exp(-Tref / tau_int) if tau_int > 0 else 0.0

    vp = 0.0
    code = float(code_offset_lsb)
    f_integral = loop["K_lsb"] * code
    error = float(phase_error0)
    errors = np.empty(cycles)

    for cycle in range(cycles):
        errors[cycle] = error

        # pump charge into Rp and Cp2
        charge = Icp * min(max(error, -Tref), Tref)
        if tau_p > 0:
            vp += charge / Cp2
            extra_cycles = Kp * vp * tau_p * (1 - math.exp(-Tref / tau_p))
            vp *= math.exp(-Tref / tau_p)
        else:
            extra_cycles = Kp * Rp * charge

        # decision, accumulator and vint pole
        # A tie is taken as late, because a noise-free run can sit on exactly zero.
        code += step if error >= 0 else -step
        target = loop["K_lsb"] * code
        extra_cycles += target * Tref + (f_integral - target) * tau_int * (1 - decay)
        f_integral = target + (f_integral - target) * decay

        # fb edge moves by the extra output cycles
        error -= extra_cycles / (N * fref)

    return errors
