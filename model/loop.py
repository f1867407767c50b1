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
    Rvbp     output resistance of vbp (ohm), 0 for a stiff vbp
    Cvbp     capacitance on vbp (F)
    K_lsb    ring gain of one fine DAC LSB, at the output (Hz/LSB)
    step     integral step (LSB a decision)
    sigma_t  rms timing error at the retiming flop (s)
    f_int    RL CL pole of the vint node (Hz)
    Td       reference sampling delay (s), normally Tref/2

A fitted parameter set carries kp_lock_points ([N, band, fine, f, Kp]
rows, from which Kp / f = k0 exp(beta u) is fitted, u being ln f over the
band's mid-code frequency) or kp_points ([f, Kp] pairs) in place of Kp,
fine_slope (d ln f / d fine code, optionally fine_slope_points as [f, slope]
pairs) beside K_lsb, and gain_count, the count D the logic measures at cold
start. at_n then evaluates Kp and K_lsb at the output frequency N fref and
takes the pump setting the logic chooses from D, N and the band.

The phase error phi_e is in radians of the reference. Timing errors are fb
minus ref (positive means fb is late), as the waveform measurements give them.
"""

import math

import numpy as np
from scipy import interpolate, linalg, optimize, signal

from model import pump_choice

# ------------------------------------------------------------------------------
# Pump setting
# ------------------------------------------------------------------------------

ICP_UNIT = 6e-6
N_VALUES = range(12, 21)
BANDS = range(8)


def gain_count(gain):
    """The count D from fitted params (their gain_count) or from D itself."""
    if isinstance(gain, dict):
        if "gain_count" not in gain:
            raise ValueError("the fitted parameters hold no gain_count, so no pump setting can be chosen")
        gain = gain["gain_count"]
    if gain is None or isinstance(gain, bool):
        raise ValueError("no gain count was given, so no pump setting can be chosen")
    return int(gain)


def icp_select(N, band=None, gain=None):
    """The setting the logic chooses at N and band from the gain count, given
    as fitted params or as D. Without a band, the band that locks N in the
    params."""
    count = gain_count(gain)
    if band is None:
        band = lock_band(gain, N) if isinstance(gain, dict) else None
        if band is None:
            raise ValueError("no band is given or found for N = %d" % N)
    return pump_choice.choose(count, N, band)


def icp_for_n(N, Icp_unit=ICP_UNIT, band=None, gain=None):
    return Icp_unit * pump_choice.pump_units(icp_select(N, band, gain))


def lock_band(params, N):
    """Band that locks N: the one the blocks bench found, else the ladder's
    band nearest in ratio, else None."""
    codes = params.get("codes", {}).get(str(N))
    if codes is not None:
        return int(codes["band"])
    if "ladder_hz" in params:
        f_out = N * params["fref"]
        return min(BANDS, key=lambda band: abs(math.log(params["ladder_hz"][band] / f_out)))
    return None


def interpolate_points(points, f):
    """Value at f from [f, value] pairs, linear in ln f, held outside."""
    points = sorted(points)
    log_f = [math.log(point[0]) for point in points]
    return float(np.interp(math.log(f), log_f, [point[1] for point in points]))


def at_n(params, N, band=None, gain=None):
    """Loop at N locked in band, the band from lock_band when not given.

    The pump setting is the params' own isel where they fix one, otherwise
    the logic's choice from the gain count (gain, else the params'). Kp is
    the params' Kp, else the fit over the lock points at N fref in that
    band, else kp_points interpolated in ln f.
    """
    loop = dict(params)
    loop["N"] = N
    band = lock_band(params, N) if band is None else band
    loop["band"] = band
    if "isel" not in params:
        loop["isel"] = icp_select(N, band, params if gain is None else gain)
    loop["Icp"] = params.get("Icp_unit", ICP_UNIT) * pump_choice.pump_units(loop["isel"])
    f_out = N * params["fref"]
    if "Kp" not in params:
        if "kp_lock_points" in params and band is not None:
            loop["Kp"] = kp_at(params, f_out, band)
        elif "kp_points" in params:
            loop["Kp"] = interpolate_points(params["kp_points"], f_out)
    if "fine_slope_points" in params:
        loop["K_lsb"] = -interpolate_points(params["fine_slope_points"], f_out) * f_out
    elif "fine_slope" in params:
        loop["K_lsb"] = -params["fine_slope"] * f_out
    return loop


# ------------------------------------------------------------------------------
# Ring gain over N and band
# ------------------------------------------------------------------------------

def band_position(params, f, band):
    """u = ln of f over the band's mid-code frequency, the ring's place in its band."""
    return math.log(f / params["ladder_hz"][int(band)])


def kp_fit(params):
    """(ln k0, beta) of Kp / f = k0 exp(beta u) over the measured lock points."""
    rows = [(row[3], row[1], row[4]) for row in params.get("kp_lock_points", [])]
    if len(rows) < 2:
        raise ValueError("Kp needs at least two lock points")
    if any(not (f > 0 and kp > 0) for f, _, kp in rows):
        raise ValueError("a lock point has a frequency or Kp that is not positive")
    u = np.array([band_position(params, f, band) for f, band, _ in rows])
    if np.ptp(u) < 1e-3:
        raise ValueError("the lock points sit at one place in their bands, so beta cannot be fitted")
    A = np.column_stack([np.ones_like(u), u])
    y = np.array([math.log(kp / f) for f, _, kp in rows])
    coefficients, *_ = np.linalg.lstsq(A, y, rcond=None)
    return float(coefficients[0]), float(coefficients[1])


def kp_at(params, f, band, coefficients=None):
    log_k0, beta = kp_fit(params) if coefficients is None else coefficients
    return f * math.exp(log_k0 + beta * band_position(params, f, band))


def kp_residuals(params, coefficients=None):
    """Measured over fitted Kp, less one, at each lock point."""
    coefficients = kp_fit(params) if coefficients is None else coefficients
    return [row[4] / kp_at(params, row[3], row[1], coefficients) - 1 for row in params["kp_lock_points"]]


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


def vp_impedance(s, params):
    """vp over pump current: Cp2 across Rp in series with vbp's own impedance."""
    Rvbp = params.get("Rvbp", 0.0)
    Z_vbp = Rvbp / (1 + s * Rvbp * params.get("Cvbp", 0.0))
    return 1 / (s * params["Cp2"] + 1 / (params["Rp"] + Z_vbp))


def vp_polynomials(params, time_unit=1.0):
    """Numerator and denominator of vp_impedance in p = s time_unit."""
    Rp, Rvbp = params["Rp"], params.get("Rvbp", 0.0)
    tau_vbp = Rvbp * params.get("Cvbp", 0.0) / time_unit
    c_p2 = params["Cp2"] / time_unit
    numerator = np.array([Rp * tau_vbp, Rp + Rvbp])
    denominator = np.array([c_p2 * Rp * tau_vbp, tau_vbp + c_p2 * (Rp + Rvbp), 1.0])
    return numerator, denominator


def proportional(s, params):
    """Frequency deviation per rad of phi_e from the pump into vp."""
    return params["Kp"] * params["Icp"] * vp_impedance(s, params) / (2 * math.pi)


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
    resistance = params["Rp"] + params.get("Rvbp", 0.0)
    ratio = integral_gain(params) * 2 * math.pi / (params["Kp"] * params["Icp"] * resistance)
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
# Loop at a lock point
# ------------------------------------------------------------------------------

def band_reaches(params, N, band):
    """True when the band's fine range holds N fref, the fine slope taken at N."""
    f_out = N * params["fref"]
    slope = interpolate_points(params["fine_slope_points"], f_out)
    fine = 128 + band_position(params, f_out, band) / slope
    return 0 <= fine <= 255


def loop_at(params, N, band, Kp, isel):
    """Loop at N in band with a given Kp and pump setting."""
    loop = {key: value for key, value in params.items()
            if key not in ("kp_points", "fine_slope", "fine_slope_points", "Kp")}
    f_out = N * params["fref"]
    loop.update(N=N, band=band, isel=isel, Kp=Kp,
                Icp=params.get("Icp_unit", ICP_UNIT) * pump_choice.pump_units(isel),
                K_lsb=-interpolate_points(params["fine_slope_points"], f_out) * f_out)
    return loop


def loop_margins(loop):
    """(f_unity, phase margin, reference ratio, crossover over integral zero)."""
    f_unity, margin = phase_margin(loop)
    return f_unity, margin, loop["fref"] / f_unity, f_unity / integral_zero(loop)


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
    tau_int = float(time_constant(params["f_int"])) / Tref
    z_num, z_den = vp_polynomials(params, Tref)

    A = params["Kp"] * params["Icp"] / (2 * math.pi)
    Ki = integral_gain(params) * Tref
    forward_num = np.polyadd(A * np.polymul(z_num, [tau_int, 1.0, 0.0]), Ki * z_den)
    forward_den = np.polymul(z_den, [tau_int, 1.0, 0.0])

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


# ------------------------------------------------------------------------------
# Settling run with the staged integral step
# ------------------------------------------------------------------------------

LATENCY_CYCLES = 3


def vp_state_space(params):
    """(A, B, C, D) of the vp network driven by the pump current.

    States are the voltages on the capacitors that exist (Cp2 at vp, Cvbp
    at vbp), so a network without Cp2 or Cvbp keeps its direct path in D.
    """
    Rp, Cp2 = params["Rp"], params["Cp2"]
    Rvbp, Cvbp = params.get("Rvbp", 0.0), params.get("Cvbp", 0.0)
    vbp_node = Rvbp > 0 and Cvbp > 0

    if Cp2 > 0 and vbp_node:
        A = np.array([[-1 / (Rp * Cp2), 1 / (Rp * Cp2)],
                      [1 / (Rp * Cvbp), -1 / (Rp * Cvbp) - 1 / (Rvbp * Cvbp)]])
        return A, np.array([1 / Cp2, 0.0]), np.array([1.0, 0.0]), 0.0
    if Cp2 > 0:
        return (np.array([[-1 / ((Rp + Rvbp) * Cp2)]]), np.array([1 / Cp2]),
                np.array([1.0]), 0.0)
    if vbp_node:
        return (np.array([[-1 / (Rvbp * Cvbp)]]), np.array([1 / Cvbp]),
                np.array([1.0]), Rp)
    return np.zeros((0, 0)), np.zeros(0), np.zeros(0), Rp + Rvbp


def hold_step(network, state, current, duration):
    """Network state after duration at a constant pump current, and the
    integral of vp over that time."""
    A, B, C, D = network
    n = len(state)
    if duration <= 0:
        return state, 0.0
    if n == 0:
        return state, D * current * duration

    # states, input, integral of vp
    M = np.zeros((n + 2, n + 2))
    M[:n, :n] = A
    M[:n, n] = B
    M[n + 1, :n] = C
    M[n + 1, n] = D
    z = linalg.expm(M * duration) @ np.concatenate([state, [current, 0.0]])
    return z[:n], float(z[n + 1])


def settle(params, N, phase_error0, code_offset_lsb, stage_first, stage_last, cycles,
           vint0_offset=0.0, midpoint_until=None, run_limit=None, close_cycle=0, stage_floor=0):
    """Cycle-by-cycle settling run, returning (timing errors, fine codes).

    Both arrays hold one value a reference cycle k. The timing error e_k is
    fb minus ref at ref's rising edge (positive means fb late). The code is
    the fine code less the code that locks (positive means the ring slow),
    as the accumulator holds it with its fraction.

    Proportional path. The PFD drives the pump for |e_k| from ref's edge, at
    +Icp for a late fb, into the network of vp_state_space:

        Cp2 dvp/dt   = i - (vp - vbp)/Rp
        Cvbp dvbp/dt = (vp - vbp)/Rp - vbp/Rvbp

    solved exactly over the pulse and the rest of the cycle. Its share of the
    output cycles gained in cycle k is Kp times the integral of vp.

    Integral path. The decision at edge k is early when e_k < 0 and raises
    the code by the present step, 4**-stage LSB, otherwise lowers it. It
    reaches the DAC LATENCY_CYCLES edges later (falling-edge capture,
    retiming flop, accumulator, modulator). The step falls by 4 after each
    second reversal of the decisions, from stage_first down to stage_last,
    as in the accumulator's own logic. The integral frequency deviation
    f_i relaxes to -K_lsb c through the vint pole tau = RL CL:

        f_i(t) = target + (f_i(0) - target) exp(-t/tau)

    vint0_offset starts vint that many LSB from the level of the preset code.

    With midpoint_until set, a reduction into a stage up to that one
    restarts the code from the midpoint of the pair's two reversals (the
    code held at the first, the code at the second) instead of stepping.
    With run_limit set, that many decisions of one sign raise the step by
    one stage, never above stage_floor, and clear the pending reversal. The
    floor of 0 is the one used before the gate opens, the gate stage the one
    after.

    The first decision taken is the one at edge close_cycle. The logic
    loads its accumulator only after its reset and preset synchronisers,
    so earlier edges move vp alone.

    Phase. With G_k the output cycles gained over cycle k,

        e_(k+1) = e_k - G_k / (N fref)
    """
    loop = at_n(params, N)
    fref, Icp, Kp, K_lsb = loop["fref"], loop["Icp"], loop["Kp"], loop["K_lsb"]
    Tref = 1 / fref
    tau_int = float(time_constant(loop["f_int"]))
    decay = math.exp(-Tref / tau_int) if tau_int > 0 else 0.0
    latency = int(loop.get("latency_cycles", LATENCY_CYCLES))
    network = vp_state_space(loop)

    state = np.zeros(network[0].shape[0])
    error = float(phase_error0)
    code = float(code_offset_lsb)
    f_integral = -K_lsb * (code + vint0_offset)
    applied = [code] * latency
    stage = stage_first
    previous = None
    reversal_pending = False
    reversal_code = code
    run = 1

    errors = np.empty(cycles)
    codes = np.empty(cycles)
    for cycle in range(cycles):
        errors[cycle] = error
        codes[cycle] = code

        # pump pulse, then the rest of the cycle
        width = min(abs(error), Tref)
        current = Icp if error > 0 else -Icp
        state, area_pulse = hold_step(network, state, current, width)
        state, area_rest = hold_step(network, state, 0.0, Tref - width)
        gained = Kp * (area_pulse + area_rest)

        # vint pole towards the code at the DAC
        target = -K_lsb * applied.pop(0) if latency else -K_lsb * code
        gained += target * Tref + (f_integral - target) * tau_int * (1 - decay)
        f_integral = target + (f_integral - target) * decay

        if cycle >= close_cycle:
            # decision, step stage and accumulator
            early = error < 0
            restart = False
            if previous is not None and early != previous:
                if reversal_pending and stage < stage_last:
                    stage += 1
                    restart = midpoint_until is not None and stage <= midpoint_until
                elif not reversal_pending:
                    reversal_code = code
                reversal_pending = not reversal_pending
                run = 1
            elif previous is not None:
                run += 1
            previous = early

            # a full run of one sign
            if run_limit is not None and run >= run_limit and stage > stage_floor:
                stage -= 1
                reversal_pending = False
                run = 1

            step = 4.0 ** -stage
            if restart:
                code = (code + reversal_code) / 2
            else:
                code += step if early else -step
        if latency:
            applied.append(code)

        error -= gained / (N * fref)

    return errors, codes


def tracking_time(params, N, stage, run_limit, stage_floor, offset_lsb=0.5, limit=100e-12, cycles=4000):
    """How the tracking stage clears a code offset left by acquisition.

    The loop starts in phase with the code offset_lsb from the code that
    locks, at the tracking stage with its raise rule. Returns the cycles
    until the code is within offset_lsb/e of the lock code, and the cycle
    after which the phase error stays within limit, each None when the run
    ends first.
    """
    errors, codes = settle(params, N, 0.0, offset_lsb, stage, stage, cycles,
                           run_limit=run_limit, stage_floor=stage_floor)
    inside = np.nonzero(np.abs(codes) <= abs(offset_lsb) / math.e)[0]
    outside = np.nonzero(np.abs(errors) > limit)[0]
    settled = 0 if outside.size == 0 else int(outside[-1]) + 1
    return (int(inside[0]) if inside.size else None), (settled if settled < cycles else None)
