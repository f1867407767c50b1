# ==============================================================================
# sizing.py    Loop sizing searches, typical and over fitted corners
# ==============================================================================

import json
import math
import sys

import numpy as np

from model import loop, pump_choice

# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

# sigma_t is the smallest rms timing error at the flop over corners, because
# that gives the largest bang-bang gain and so the least phase margin.
DEFAULT_FIGURES = {
    "fref":     25e6,
    "Kp":       1.0e9,
    "K_lsb":    0.56e6,
    "RL":       1.8e3,
    "CL":       300e-12,
    "sigma_t":  3e-12,
    "Icp_unit": 6e-6,
    "isel":     4,
}

# Pump setting of a fit that carries no gain count
SIZING_SETTING = 4

N_ENDS = (12, 20)

# targets, then the specification's limits
PM_TARGET_DEG  = 60.0
RUR_TARGET     = 25.0
PM_LIMIT_DEG   = 45.0
RUR_LIMIT      = 20.0
CP2_POLE_RATIO = 5.0
ZERO_RATIO     = 8.0
F_INT_RATIO    = 2.5

# search grid
RP_GRID   = np.arange(500.0, 6000.0 + 1, 10.0)
CP2_GRID  = np.logspace(math.log10(0.5e-12), math.log10(40e-12), 49)
STEP_GRID = np.logspace(-5, -2, 73)
KP_POINTS = 9


def load_params(figures=None):
    """Loop parameters from block figures, defaults filling what is missing.

    Rp, Cp2 and step are left to the search unless the figures give them.
    """
    params = dict(DEFAULT_FIGURES)
    params.update(figures or {})
    if "f_int" not in params:
        params["f_int"] = 1 / (2 * math.pi * params["RL"] * params["CL"])
    params.setdefault("Td", 0.5 / params["fref"])
    return params


def kp_choices(params):
    low = params.get("Kp_min", params["Kp"])
    high = params.get("Kp_max", params["Kp"])
    if low == high:
        return np.array([float(low)])
    return np.logspace(math.log10(low), math.log10(high), KP_POINTS)


# ------------------------------------------------------------------------------
# Hold range and static error
# ------------------------------------------------------------------------------

def hold_range(params, N):
    """Largest output offset (Hz) the proportional path holds at full duty."""
    at = loop.at_n(params, N)
    return at["Kp"] * at["Icp"] * (at["Rp"] + at.get("Rvbp", 0.0))


def static_phase_error(params, N, offset_hz):
    """Timing error (s) the proportional path needs to hold offset_hz at the output.

    A positive offset means the ring runs slow, so fb is late. Raises when the
    offset lies outside the hold range.
    """
    hold = hold_range(params, N)
    if abs(offset_hz) >= hold:
        raise ValueError(f"offset {offset_hz:.4g} Hz exceeds the hold range {hold:.4g} Hz")
    return offset_hz / hold / params["fref"]


# ------------------------------------------------------------------------------
# Vectorised crossover for the grid
# ------------------------------------------------------------------------------

def grid_figures(params, N, Kp, Rp, Cp2, step, iterations=36):
    """Crossover and margin for arrays of candidates, by bisection on log f.

    |L| falls monotonically for this loop, so one bracket holds one crossing.
    Candidates whose crossing lies outside 10 kHz to 1 GHz come back as nan.
    """
    at = loop.at_n(params, N)
    at.update(Kp=Kp, Rp=Rp, Cp2=Cp2, step=step)
    return bisect_crossover(at, np.broadcast(Kp, Rp, Cp2, step).shape, 9.0, iterations)


def bisect_crossover(at, shape, log_f_high, iterations):
    """Crossover and margin on a grid, by bisection on log f from 10 kHz up."""
    def gain(log_f):
        return np.abs(loop.open_loop(2j * math.pi * 10 ** log_f, at))

    low = np.full(shape, 4.0)
    high = np.full(shape, log_f_high)
    bracketed = (gain(low) > 1) & (gain(high) < 1)
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = gain(middle) > 1
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)

    f_unity = np.where(bracketed, 10 ** (0.5 * (low + high)), np.nan)
    return f_unity, 180 + loop.loop_phase_deg(f_unity, at)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def candidates(params, pm_min, rur_min):
    """Feasible grid points at both ends of N, as a dict of flat arrays."""
    Kp, Rp, Cp2, step = np.meshgrid(kp_choices(params), RP_GRID, CP2_GRID, STEP_GRID,
                                    indexing="ij")
    Kp, Rp, Cp2, step = Kp.ravel(), Rp.ravel(), Cp2.ravel(), step.ravel()

    # Drop points far from a 1 MHz crossover before the exact figures.
    keep = np.ones(Kp.shape, dtype=bool)
    for N in N_ENDS:
        at = loop.at_n(params, N)
        at.update(Kp=Kp, Rp=Rp, step=step)
        estimate = Kp * at["Icp"] * Rp / (2 * math.pi * N)
        keep &= (estimate > 0.6e6) & (estimate < 1.1 * params["fref"] / rur_min)
        keep &= 1 / (2 * math.pi * Rp * Cp2) > 0.8 * CP2_POLE_RATIO * estimate
        keep &= loop.integral_zero(at) < 1.25 * estimate / ZERO_RATIO
    Kp, Rp, Cp2, step = Kp[keep], Rp[keep], Cp2[keep], step[keep]

    feasible = np.ones(Kp.shape, dtype=bool)
    worst_fc = np.full(Kp.shape, np.inf)
    for N in N_ENDS:
        f_unity, margin = grid_figures(params, N, Kp, Rp, Cp2, step)
        at = loop.at_n(params, N)
        at.update(Kp=Kp, Rp=Rp, step=step)
        f_zero = loop.integral_zero(at)
        f_cp2 = 1 / (2 * math.pi * Rp * Cp2)

        with np.errstate(invalid="ignore"):
            feasible &= margin >= pm_min
            feasible &= params["fref"] / f_unity >= rur_min
            feasible &= f_cp2 >= CP2_POLE_RATIO * f_unity
            feasible &= f_zero <= f_unity / ZERO_RATIO
            feasible &= params["f_int"] >= F_INT_RATIO * f_zero
        worst_fc = np.fmin(worst_fc, f_unity)

    return {"Kp": Kp[feasible], "Rp": Rp[feasible], "Cp2": Cp2[feasible],
            "step": step[feasible], "fc": worst_fc[feasible]}


def choose(found):
    """Pick the quietest fast point among the feasible ones.

    Points within 2 % of the fastest crossover count as equal. Among them the
    smallest Kp is kept, because Rp's noise and any ripple on vp reach the
    output through Kp. Then the largest step is kept whose Cp2 is within 20 %
    of the largest Cp2 left, to avoid trading most of the integral gain for a
    slightly larger Cp2, and the largest Cp2 at that step.
    """
    chosen = found["fc"] >= 0.98 * np.max(found["fc"])
    chosen &= found["Kp"] == np.min(found["Kp"][chosen])
    chosen &= found["Cp2"] >= 0.8 * np.max(found["Cp2"][chosen])
    chosen &= found["step"] == np.max(found["step"][chosen])
    chosen &= found["Cp2"] == np.max(found["Cp2"][chosen])
    best = np.nonzero(chosen)[0][np.argmax(found["fc"][chosen])]
    return {name: float(values[best]) for name, values in found.items() if name != "fc"}


def figures_at(params, N):
    at = loop.at_n(params, N)
    f_unity, margin = loop.phase_margin(at)
    return {
        "icp": at["Icp"],
        "pm": margin,
        "rur": params["fref"] / f_unity,
        "fc": f_unity,
        "fz": loop.integral_zero(at),
        "hold": hold_range(params, N),
    }


def size_loop(figures=None):
    """Sized loop and its figures at both ends of N, from block figures."""
    params = load_params(figures)

    meets_target = True
    found = candidates(params, PM_TARGET_DEG, RUR_TARGET)
    if found["Kp"].size == 0:
        meets_target = False
        found = candidates(params, PM_LIMIT_DEG, RUR_LIMIT)
    if found["Kp"].size == 0:
        raise RuntimeError("no grid point keeps the phase margin and ratio limits")

    params.update(choose(found))
    result = {"params": params, "meets_target": meets_target}
    for N in N_ENDS:
        result[N] = figures_at(params, N)
    return result


def report(result):
    params = result["params"]
    lines = [
        ("icp_n12_ua",    result[12]["icp"] * 1e6),
        ("icp_n20_ua",    result[20]["icp"] * 1e6),
        ("rp_ohm",        params["Rp"]),
        ("cp2_pf",        params["Cp2"] * 1e12),
        ("step_lsb",      params["step"]),
        ("kp_mhz_per_v",  params["Kp"] * 1e-6),
        ("pm_n12_deg",    result[12]["pm"]),
        ("pm_n20_deg",    result[20]["pm"]),
        ("rur_n12",       result[12]["rur"]),
        ("rur_n20",       result[20]["rur"]),
        ("fc_n12_mhz",    result[12]["fc"] * 1e-6),
        ("fc_n20_mhz",    result[20]["fc"] * 1e-6),
        ("fz_n12_khz",    result[12]["fz"] * 1e-3),
        ("fz_n20_khz",    result[20]["fz"] * 1e-3),
        ("fcp2_mhz",      1e-6 / (2 * math.pi * params["Rp"] * params["Cp2"])),
        ("fint_khz",      params["f_int"] * 1e-3),
        ("hold_n12_mhz",  result[12]["hold"] * 1e-6),
        ("hold_n20_mhz",  result[20]["hold"] * 1e-6),
        ("meets_target",  int(result["meets_target"])),
    ]
    return "\n".join(f"{name:<14s}= {value:.6g}" for name, value in lines)


# ------------------------------------------------------------------------------
# Search over the fitted corners
# ------------------------------------------------------------------------------

# Rp, Cp2 and the pump unit are scaled from the values each corner was
# fitted with, so the corner's own spread of rppd, cap_cmim and the pump
# reference rides along. The pump unit moves in steps of the reference
# diode's finger count (unit = 3 fingers of 10 uA / fingers).
RP_SCALES      = np.geomspace(0.1, 4.0, 130)
CP2_SCALES     = np.geomspace(0.25, 4.0, 60)
DIODE_FINGERS  = (3, 4, 5, 6)
DIODE_NOW      = 4
CORNER_RUR_MIN = 21.0
CORNER_PM_MIN  = 50.0


def window_kp(offsets, freqs, window, points=7):
    """Kp over vp = vbp plus and minus window, from a ring's f(vp) samples.

    The samples are read piecewise linearly, and the slopes of the steps of
    an evenly spaced grid over the window are returned with the slope at
    vbp. A window wider than the samples cannot be read. A frequency of None
    is a ring that stopped at that vp and counts as 0 Hz, as in the fit.
    """
    offsets = np.asarray(offsets, dtype=float)
    freqs = np.asarray([0.0 if f is None else f for f in freqs], dtype=float)
    if offsets.size < 3 or offsets.size != freqs.size or np.any(np.diff(offsets) <= 0):
        raise ValueError("window samples need rising offsets, one frequency each")
    if not 0 < window <= min(-offsets[0], offsets[-1]) * (1 + 1e-9):
        raise ValueError("window %.4g V lies outside the samples" % window)
    grid = np.linspace(-window, window, points)
    values = np.interp(grid, offsets, freqs)
    steps = np.diff(values) / np.diff(grid)
    centre = (np.interp(window / 10, offsets, freqs) - np.interp(-window / 10, offsets, freqs)) / (window / 5)
    return np.concatenate([[centre], steps])


def corner_cases(fit, N, window_scale=None):
    """Loop parameters at N for each Kp a lock point of N gives at this corner.

    With window_scale and the fit's window samples, Kp is read over the
    window that the scaled Icp Rp gives, so a smaller window narrows the
    spread of Kp. Otherwise the fitted values are taken as they stand.
    """
    if window_scale is not None and fit.get("kp_windows"):
        values = []
        for row in fit["kp_windows"]:
            if row[0] == N:
                isel = row[5] if len(row) > 5 else SIZING_SETTING
                window = fit["Icp_unit"] * pump_choice.pump_units(isel) * fit["Rp"] * window_scale
                values += list(window_kp(row[3], row[4], window))
    else:
        values = [point[4] for point in fit["kp_lock_points"] if point[0] == N]
    cases = []
    for kp in np.geomspace(min(values), max(values), 3) if len(values) > 1 else values:
        at = {key: value for key, value in fit.items()
              if key not in ("kp_points", "kp_lock_points", "kp_windows", "codes")}
        at["Kp"] = float(kp)
        if "gain_count" not in at:
            at.setdefault("isel", SIZING_SETTING)
        cases.append(loop.at_n(at, N))
    return cases


def corner_search(fits, window=False):
    """Worst margin and ratio over corners, N and lock points, on the grid.

    With window set, Kp is read again for each Rp and pump unit from the
    fits' window samples, over the window they give.
    """
    rp, cp2, diode = np.meshgrid(RP_SCALES, CP2_SCALES, DIODE_FINGERS, indexing="ij")
    rp, cp2, diode = rp.ravel(), cp2.ravel(), diode.ravel()
    icp = DIODE_NOW / diode
    shape = rp.shape
    worst = {"pm": np.full(shape, np.inf), "rur": np.full(shape, np.inf),
             "pm_tt": np.full(shape, np.inf), "rur_tt": np.full(shape, np.inf),
             "cp2_ratio": np.full(shape, np.inf), "hold": np.full(shape, np.inf)}

    windowed = window_samples(fits, window)
    groups = np.unique(np.round(rp * icp, 12)) if windowed else [None]
    for scale in groups:
        members = np.nonzero(np.isclose(rp * icp, scale, rtol=1e-9))[0] if windowed else np.arange(rp.size)
        for fit in fits:
            for N in N_ENDS:
                try:
                    cases = corner_cases(fit, N, scale if windowed else None)
                except ValueError:
                    worst["pm"][members] = -np.inf
                    continue
                for at in cases:
                    trial = dict(at)
                    trial.update(Rp=at["Rp"] * rp[members], Cp2=at["Cp2"] * cp2[members],
                                 Icp=at["Icp"] * icp[members])
                    f_unity, margin = grid_figures_at(trial)
                    ratio = at["fref"] / f_unity
                    pole = 1 / (2 * math.pi * trial["Rp"] * trial["Cp2"])
                    hold = trial["Kp"] * trial["Icp"] * (trial["Rp"] + trial.get("Rvbp", 0.0)) / (N * at["fref"])
                    update(worst, members, "hold", hold)
                    with np.errstate(invalid="ignore"):
                        update(worst, members, "pm", np.where(np.isnan(margin), -np.inf, margin))
                        update(worst, members, "rur", np.where(np.isnan(ratio), -np.inf, ratio))
                        update(worst, members, "cp2_ratio", pole / f_unity)
                        if fit["corner"] == "tt":
                            update(worst, members, "pm_tt", margin)
                            update(worst, members, "rur_tt", ratio)
    return dict(worst, rp=rp, cp2=cp2, diode=diode)


def window_samples(fits, window):
    if window and not all(fit.get("kp_windows") for fit in fits):
        raise ValueError("a fit carries no window samples")
    return window


def update(worst, members, name, values):
    worst[name][members] = np.fmin(worst[name][members], values)


def grid_figures_at(at, iterations=40):
    """Crossover and margin of a loop whose Rp, Cp2 and Icp are arrays."""
    return bisect_crossover(at, np.broadcast(at["Rp"], at["Cp2"], at["Icp"]).shape, 8.0, iterations)


def choose_corners(found):
    """The point with the widest hold range that keeps every target.

    Targets: the Cp2 pole at CP2_POLE_RATIO times the crossover everywhere,
    PM_TARGET_DEG and RUR_TARGET at typical, CORNER_PM_MIN and CORNER_RUR_MIN
    at the worst corner, N and lock point. The hold range (as a share of the
    output frequency) decides, because the proportional path alone must pull
    in the search's residual error, and among points within 2 % of the
    widest the largest Cp2 is kept, for the least ripple on vp.

    Where no point keeps the targets, the point with the widest worst-case
    margin that still keeps the ratio is returned, marked infeasible.
    """
    pole_ok = found["cp2_ratio"] >= CP2_POLE_RATIO
    ok = (pole_ok & (found["rur"] >= CORNER_RUR_MIN) & (found["pm"] >= CORNER_PM_MIN)
          & (found["pm_tt"] >= PM_TARGET_DEG) & (found["rur_tt"] >= RUR_TARGET))
    if np.any(ok):
        hold = np.where(ok, found["hold"], -np.inf)
        near = hold >= 0.98 * np.max(hold)
        best = np.nonzero(near)[0][np.argmax(found["cp2"][near])]
    else:
        ok = pole_ok & (found["rur"] >= CORNER_RUR_MIN)
        if not np.any(ok):
            ok = pole_ok & (found["rur"] >= RUR_LIMIT)
        if not np.any(ok):
            raise RuntimeError("no grid point keeps the ratio limit with the Cp2 pole above the crossover")
        best = int(np.argmax(np.where(ok, found["pm"], -np.inf)))
    chosen = {name: float(values[best]) for name, values in found.items()}
    chosen["feasible"] = bool(ok[best] and chosen["pm"] >= CORNER_PM_MIN)
    return chosen


def size_corners(fits, window=False):
    """Rp, Cp2 and pump unit scales against every fitted corner, with the
    figures of the chosen point at each corner and N."""
    chosen = choose_corners(corner_search(fits, window))
    table = []
    windowed = window_samples(fits, window)
    scale = chosen["rp"] * DIODE_NOW / chosen["diode"] if windowed else None
    for fit in fits:
        for N in N_ENDS:
            for at in corner_cases(fit, N, scale):
                at.update(Rp=at["Rp"] * chosen["rp"], Cp2=at["Cp2"] * chosen["cp2"],
                          Icp=at["Icp"] * DIODE_NOW / chosen["diode"])
                f_unity, margin = loop.phase_margin(at)
                table.append(dict(corner=fit["corner"], N=N, Kp=at["Kp"], fc=f_unity, pm=margin,
                                  rur=at["fref"] / f_unity, Rp=at["Rp"], Cp2=at["Cp2"], Icp=at["Icp"],
                                  hold=at["Kp"] * at["Icp"] * (at["Rp"] + at.get("Rvbp", 0.0))))
    return chosen, table


def corner_report(chosen, table):
    lines = ["feasible       = %d" % chosen["feasible"],
             "rp_scale       = %.4g" % chosen["rp"],
             "cp2_scale      = %.4g" % chosen["cp2"],
             "diode_fingers  = %d (now %d)" % (chosen["diode"], DIODE_NOW),
             "",
             "%-6s %3s %9s %8s %7s %7s %8s %8s %8s %9s" % ("corner", "N", "Kp MHz/V", "fc MHz", "pm deg",
                                                          "ratio", "Rp kohm", "Cp2 pF", "Icp uA", "hold MHz")]
    for row in table:
        lines.append("%-6s %3d %9.1f %8.3f %7.2f %7.2f %8.3f %8.2f %8.2f %9.1f" % (
            row["corner"], row["N"], row["Kp"] / 1e6, row["fc"] / 1e6, row["pm"], row["rur"],
            row["Rp"] / 1e3, row["Cp2"] * 1e12, row["Icp"] * 1e6, row["hold"] / 1e6))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Pump choice constants from fitted corners
# ------------------------------------------------------------------------------

def rule_gain(fit, N, band, coefficients):
    """(rule's Kp over the model's, with CHORD = 1) at N in band, and the
    model's ratio over its single-pole estimate at the chosen setting."""
    resistance = fit["Rp"] + fit.get("Rvbp", 0.0)
    kp = loop.kp_at(fit, N * fit["fref"], band, coefficients)
    icp_measure = fit["Icp_unit"] * pump_choice.pump_units(pump_choice.MEASURE_SETTING)
    measured = (fit["gain_count"] * fit["fref"] * pump_choice.N_MEASURE
                / (2 * pump_choice.MEASURE_CYCLES * pump_choice.P_MEASURE * icp_measure * resistance))
    inferred = measured * pump_choice.kappa(N, band)
    at = loop.at_n(dict(fit, Kp=kp), N, band)
    single_pole = 2 * math.pi * N * fit["fref"] / (kp * at["Icp"] * resistance)
    return inferred / kp, loop.reference_ratio(at) / single_pole


def choice_constants(fits, iterations=4):
    """BETA, BAND_RATIO, CHORD and CROSSOVER_FACTOR from fitted corners.

    BETA is the mean of the corners' Kp fits and BAND_RATIO the geometric
    mean of their ladder steps. CHORD is the geometric mean, over every N
    and corner in the band that locks it, of the gain the rule infers from D
    against the model's, so it carries the measuring point's distance from
    N_MEASURE fref as well as the chord. CROSSOVER_FACTOR is the geometric
    mean of the model's ratio over the single-pole estimate at the chosen
    setting, repeated until the settings stop moving.
    """
    betas = [loop.kp_fit(fit)[1] for fit in fits]
    steps = [math.log(a / b) for fit in fits for a, b in zip(fit["ladder_hz"], fit["ladder_hz"][1:])]
    constants = dict(BETA=float(np.mean(betas)), BAND_RATIO=math.exp(float(np.mean(steps))))
    saved = {name: getattr(pump_choice, name) for name in ("BETA", "BAND_RATIO", "CHORD", "CROSSOVER_FACTOR",
                                                          "BAND_STEP")}
    try:
        for name, value in constants.items():
            setattr(pump_choice, name, value)
        pump_choice.BAND_STEP = round(pump_choice.FRACTION * pump_choice.BETA * math.log2(pump_choice.BAND_RATIO))
        for _ in range(iterations):
            gains, factors = [], []
            for fit in fits:
                coefficients = loop.kp_fit(fit)
                for N in loop.N_VALUES:
                    gain, factor = rule_gain(fit, N, loop.lock_band(fit, N), coefficients)
                    gains.append(math.log(gain))
                    factors.append(math.log(factor))
            pump_choice.CHORD = math.exp(float(np.mean(gains)))
            pump_choice.CROSSOVER_FACTOR = math.exp(float(np.mean(factors)))
        constants.update(CHORD=pump_choice.CHORD, CROSSOVER_FACTOR=pump_choice.CROSSOVER_FACTOR,
                         BAND_STEP=pump_choice.BAND_STEP, gain_spread=math.exp(float(np.ptp(gains))),
                         betas=betas)
    finally:
        for name, value in saved.items():
            setattr(pump_choice, name, value)
    return constants


def choice_report(fits):
    constants = choice_constants(fits)
    lines = ["BETA             = %.3f   (%s)" % (constants["BETA"],
                                                ", ".join("%.3f" % beta for beta in constants["betas"])),
             "BAND_RATIO       = %.4f" % constants["BAND_RATIO"],
             "CHORD            = %.3f" % constants["CHORD"],
             "CROSSOVER_FACTOR = %.3f" % constants["CROSSOVER_FACTOR"],
             "BAND_STEP        = %d" % constants["BAND_STEP"],
             "gain spread      = %.3f" % constants["gain_spread"]]
    return "\n".join(lines)


def main(argv):
    if "--choice" in argv:
        fits = []
        for path in [arg for arg in argv[1:] if arg != "--choice"]:
            with open(path) as handle:
                fits.append(json.load(handle))
        print(choice_report(fits))
        return
    window = "--window" in argv
    argv = [arg for arg in argv if arg != "--window"]
    if len(argv) > 2:
        fits = []
        for path in argv[1:]:
            with open(path) as handle:
                fits.append(json.load(handle))
        print(corner_report(*size_corners(fits, window)))
        return
    figures = None
    if len(argv) > 1:
        with open(argv[1]) as handle:
            figures = json.load(handle)
    print(report(size_loop(figures)))


if __name__ == "__main__":
    main(sys.argv)
