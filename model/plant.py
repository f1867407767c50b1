# ==============================================================================
# plant.py    Phase-domain plant around the logic, reference rate
# ==============================================================================
"""Everything outside the logic, advanced one reference cycle at a time.

Symbols follow the fitted-parameters JSON (SI units). With the codes held
over one reference period, the plant integrates

    u' = (g - u) / tau,           g = coarse_slope (coarse - coarse0)
                                      + fine_slope (fine - 128) + supply_gain dv(t)
    fc = ladder_hz[band] exp(u)
    f  = fc r(fc, T) m(t) + Kp(f) vp       or  fc r m exp(w(fc, vp))
    Cp2  vp' = i_pump - (vp - vb) / Rp
    Cvbp vb' = (vp - vb) / Rp - vb / Rvbp
    theta' = f

where vp and vb are the deviations of vp and vbp from their rest level,
tau = 1 / (2 pi f_int) is the RL CL pole (eight times shorter, or
1 / (2 pi f_int_fast), while the codes ask for the fast pole), r(fc, T) is
the ring's change from the corner's temperature to T at the code that gives
fc (1 where no temperature is set), m(t) carries warming and any frequency
bias, and theta counts ring cycles. Where the fit gives kp_windows, w(fc, vp)
is the log of the fitted f(vp) over f(0) at the lock points, interpolated in
vp and in ln fc, so the ring follows the curve's shape instead of a line.

The pump gives i_pump = Icp_unit units(isel) (up - down) from a tri-state
PFD on ref's and fb's rising edges. With pfd_hold the PFD is in reset and
gives no current, unless force drives the pump up (+1) or down (-1)
continuously. On release it starts from reset. With the fast pole raised
the codes' target moves by fast_shift_lsb fine LSB (the DAC's follower
feeds the parked capacitors' leak), and releasing it adds release_kick_lsb
fine LSB to u, which then decays with the tracking pole. The divider puts fb's rising edge at every N-th ring cycle and its
falling edge N/2 cycles later, taking a new N = 2P + S only at a rising
edge. The prescaler's output rises at the start of each of its periods, S
periods of 3 ring cycles and P - S of 2 from fb's rising edge, and falls one
ring cycle later. The retiming flop is a level sample of fb at ref's rising
edge, so early is 1 when fb is high there.
"""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from model import pump_choice

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

REQUIRED = ("fref", "coarse0", "ladder_hz", "coarse_slope", "fine_slope", "kp_points",
            "Icp_unit", "Rp", "Cp2", "Rvbp", "Cvbp", "f_int")

SUBSTEPS = 64


def check_params(params):
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise ValueError(f"plant parameters lack {', '.join(missing)}")
    if len(params["ladder_hz"]) != 8:
        raise ValueError("ladder_hz must hold 8 bands")
    for key in ("fref", "Rp", "Cp2", "Rvbp", "Cvbp", "f_int", "Icp_unit"):
        if not params[key] > 0:
            raise ValueError(f"{key} must be positive")


class TemperatureMap:
    """The ring's change with temperature as it follows the codes.

    temperature_map holds rows [temp, f_corner, f_temp]: one code point's
    frequency at the corner's temperature and at temp, from the same run.
    ln(f_temp / f_corner) is interpolated linearly in ln f_corner between
    the points and held at the end values beyond them. Between measured
    temperatures, and between those and the corner's own, where the ratio is
    1, it is interpolated linearly in temperature.
    """

    def __init__(self, params):
        corner = params.get("temp")
        rows = params.get("temperature_map")
        if not isinstance(corner, (int, float)) or not math.isfinite(corner):
            raise ValueError("the parameters give no corner temperature")
        if not isinstance(rows, list) or not rows:
            raise ValueError("the parameters hold no temperature map")
        by_temp = {}
        for row in rows:
            if (not isinstance(row, list) or len(row) != 3
                    or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in row)):
                raise ValueError(f"temperature map row {row!r} is not [temp, f_corner, f_temp]")
            temp, f_corner, f_temp = (float(x) for x in row)
            if not (f_corner > 0 and f_temp > 0):
                raise ValueError(f"temperature map row {row!r} holds a frequency that is not positive")
            if temp == float(corner):
                raise ValueError("the temperature map repeats the corner's own temperature")
            by_temp.setdefault(temp, {})
            if f_corner in by_temp[temp]:
                raise ValueError(f"the temperature map gives {f_corner:g} Hz twice at {temp:g} C")
            by_temp[temp][f_corner] = f_temp

        corners = sorted(next(iter(by_temp.values())))
        if any(sorted(points) != corners for points in by_temp.values()):
            raise ValueError("the temperature map's temperatures hold different code points")
        if len(corners) < 2:
            raise ValueError("the temperature map holds fewer than 2 code points")
        self.lnf = [math.log(f) for f in corners]
        rows_by_temp = {temp: [math.log(points[f] / f) for f in corners] for temp, points in by_temp.items()}
        rows_by_temp[float(corner)] = [0.0] * len(corners)
        self.temps = sorted(rows_by_temp)
        self.rows = [rows_by_temp[temp] for temp in self.temps]

    def row(self, temp):
        """ln(f_temp / f_corner) at every code point, at temp."""
        if not self.temps[0] <= temp <= self.temps[-1]:
            raise ValueError(f"{temp:g} C lies outside the temperature map's "
                             f"{self.temps[0]:g} to {self.temps[-1]:g} C")
        j = min(bisect.bisect_right(self.temps, temp) - 1, len(self.temps) - 2)
        w = (temp - self.temps[j]) / (self.temps[j + 1] - self.temps[j])
        return [(1 - w) * a + w * b for a, b in zip(self.rows[j], self.rows[j + 1])]

    def log_ratio(self, f_corner, row):
        x = math.log(f_corner)
        lnf = self.lnf
        if x <= lnf[0]:
            return row[0]
        if x >= lnf[-1]:
            return row[-1]
        j = bisect.bisect_right(lnf, x) - 1
        return row[j] + (row[j + 1] - row[j]) * (x - lnf[j]) / (lnf[j + 1] - lnf[j])

    def ratio(self, f_corner, temp):
        """f_temp / f_corner for the code that gives f_corner at the corner."""
        return math.exp(self.log_ratio(f_corner, self.row(temp)))


class WindowShape:
    """ln(f(vp) / f(0)) of the ring from the fit's kp_windows.

    Each row is [N, band, fine, vp offsets, f at each offset]. The rows at
    one N are averaged, the curve is interpolated linearly in vp and carried
    on beyond the ends with the end segments' slopes, and between the lock
    points linearly in ln f(0), held beyond them.
    """

    def __init__(self, rows):
        if not isinstance(rows, list) or not rows:
            raise ValueError("kp_windows holds no row")
        by_n = {}
        for row in rows:
            # rows may carry the setting and Kp at vbp after the five fields
            if not (isinstance(row, list) and len(row) >= 5):
                raise ValueError(f"kp_windows row {row!r} is not [N, band, fine, vp, f]")
            offsets, frequencies = row[3], row[4]
            if (not isinstance(offsets, list) or not isinstance(frequencies, list)
                    or len(offsets) != len(frequencies) or len(offsets) < 2):
                raise ValueError("a kp_windows row needs as many frequencies as vp offsets, at least 2")
            if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in offsets + frequencies):
                raise ValueError("a kp_windows row holds a value that is not a finite number")
            if any(b <= a for a, b in zip(offsets, offsets[1:])):
                raise ValueError("kp_windows offsets must increase")
            if 0.0 not in offsets:
                raise ValueError("a kp_windows row has no point at vp = 0")
            if not all(f > 0 for f in frequencies):
                raise ValueError("a kp_windows row holds a frequency that is not positive")
            by_n.setdefault(row[0], []).append((offsets, frequencies))

        # Rows measured at different pump settings span different windows, so
        # every curve is read on the narrowest row's offsets, where all of
        # them hold measured points.
        span = min(min(-curve[0][0], curve[0][-1]) for curves in by_n.values() for curve in curves)
        grid = sorted({x for curves in by_n.values() for offsets, _ in curves for x in offsets
                       if -span - 1e-12 <= x <= span + 1e-12})
        if not span > 0 or len(grid) < 3:
            raise ValueError("the kp_windows rows share no span of vp either side of vbp")
        self.offsets = grid
        points = []
        for n in sorted(by_n):
            curves = by_n[n]
            logs = [np.interp(grid, offsets, [math.log(f / frequencies[offsets.index(0.0)]) for f in frequencies])
                    for offsets, frequencies in curves]
            lnf0 = sum(math.log(f[offsets.index(0.0)]) for offsets, f in curves) / len(curves)
            shape = [float(sum(values[k] for values in logs) / len(logs)) for k in range(len(grid))]
            points.append((lnf0, shape))
        points.sort()
        self.lnf = [lnf for lnf, _ in points]
        self.shapes = [shape for _, shape in points]

    def shape(self, f0):
        x = math.log(f0)
        lnf = self.lnf
        if len(lnf) == 1 or x <= lnf[0]:
            return self.shapes[0]
        if x >= lnf[-1]:
            return self.shapes[-1]
        j = bisect.bisect_right(lnf, x) - 1
        w = (x - lnf[j]) / (lnf[j + 1] - lnf[j])
        return [(1 - w) * a + w * b for a, b in zip(self.shapes[j], self.shapes[j + 1])]

    def log_ratio(self, f0, vp):
        """ln(f(vp) / f(0)) at the lock point of frequency f0."""
        shape = self.shape(f0)
        offsets = self.offsets
        j = min(max(bisect.bisect_right(offsets, vp) - 1, 0), len(offsets) - 2)
        slope = (shape[j + 1] - shape[j]) / (offsets[j + 1] - offsets[j])
        return shape[j] + slope * (vp - offsets[j])


@dataclass
class Codes:
    band: int
    coarse: int
    fine: int
    isel: int
    p: int
    s: int
    gate_en: int
    pfd_hold: int = 0
    force: int = 0
    fast: int = 0

    @property
    def n(self):
        return 2 * self.p + self.s


# ------------------------------------------------------------------------------
# Proportional network
# ------------------------------------------------------------------------------

class Network:
    """Exact step of the vp, vbp pair under a constant pump current."""

    def __init__(self, Rp, Cp2, Rvbp, Cvbp):
        self.A = np.array([[-1 / (Rp * Cp2), 1 / (Rp * Cp2)],
                           [1 / (Rp * Cvbp), -1 / (Rp * Cvbp) - 1 / (Rvbp * Cvbp)]])
        self.B = np.array([1 / Cp2, 0.0])
        self.eigen, self.vectors = np.linalg.eig(self.A)
        self.inverse = np.linalg.inv(self.vectors)
        self.gain = -np.linalg.solve(self.A, self.B)
        self.cache = {}

    def propagator(self, h):
        key = round(h * 1e15)
        if key not in self.cache:
            E = ((self.vectors * np.exp(self.eigen * h)) @ self.inverse).real
            drive = ((np.eye(2) - E) @ self.gain).real
            if len(self.cache) > 4096:
                self.cache.clear()
            self.cache[key] = tuple(float(x) for x in (*E.ravel(), *drive))
        return self.cache[key]

    def step(self, v, current, h):
        e00, e01, e10, e11, d0, d1 = self.propagator(h)
        return (e00 * v[0] + e01 * v[1] + d0 * current,
                e10 * v[0] + e11 * v[1] + d1 * current)


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

class Plant:

    def __init__(self, params, n=20, fb_phase=0.5):
        check_params(params)
        self.params = params
        self.Tref = 1 / params["fref"]
        self.tau_int = 1 / (2 * math.pi * params["f_int"])
        self.tau_fast = (1 / (2 * math.pi * params["f_int_fast"]) if "f_int_fast" in params
                         else self.tau_int / 8)
        if not self.tau_fast > 0:
            raise ValueError("f_int_fast must be positive")
        self.release_kick = params.get("release_kick_lsb", 0.0) * params["fine_slope"]
        self.fast_shift = params.get("fast_shift_lsb", 0.0) * params["fine_slope"]
        self.window = WindowShape(params["kp_windows"]) if "kp_windows" in params else None
        self.network = Network(params["Rp"], params["Cp2"], params["Rvbp"], params["Cvbp"])
        points = sorted(params["kp_points"])
        self.kp_lnf = [math.log(f) for f, _ in points]
        self.kp_value = [kp for _, kp in points]

        # state
        self.cycle_index = 0
        self.time = 0.0
        self.theta = 0.0
        self.v = (0.0, 0.0)
        self.u = None
        self.up = 0
        self.down = 0
        self.n_active = n
        self.next_rise = fb_phase * n
        self.next_fall = None
        self.fb = 0
        self.held = False
        self.fast = False
        self.pre_pending = []
        self.pre_transitions = []

        # perturbations
        self.supply_steps = []
        self.warming = None
        self.bias = 0.0
        self.thermal = None
        self.thermal_row = None
        self.temperature_ramp = None
        self.fb_forced = None
        self.jump_pending = None

        # records
        self.trace_time = [0.0]
        self.trace_theta = [0.0]
        self.trace_gate = [0]
        self.fb_edges = []

    # --------------------------------------------------------------------------
    # Perturbations
    # --------------------------------------------------------------------------

    def supply_step(self, when, volts):
        self.supply_steps.append((when, volts))

    def set_fast_shift(self, lsb):
        """The fast pole's DC shift from the next period on, in fine LSB."""
        self.fast_shift = lsb * self.params["fine_slope"]

    def warm(self, start, stop, fraction):
        """Ring slows by fraction, linearly from start to stop."""
        self.warming = (start, stop, fraction)

    def set_temperature(self, celsius):
        """The ring at celsius from now on, each code by its own factor."""
        if self.thermal is None:
            self.thermal = TemperatureMap(self.params)
        self.temperature_ramp = None
        self.thermal_row = self.thermal.row(celsius)
        self.temperature = celsius

    def ramp_temperature(self, start, stop, celsius):
        """Temperature moves linearly from the one set to celsius over [start, stop]."""
        if self.thermal is None:
            raise ValueError("a temperature ramp needs a starting temperature")
        self.thermal.row(celsius)
        self.temperature_ramp = (start, stop, self.temperature, celsius)

    def jump_reference(self, seconds):
        """ref's phase steps later by seconds, at fb's next rising edge.

        The divider's following edges move earlier by as many ring cycles at
        the frequency of that moment, so fb moves against ref while the ring
        and clk_out run on without a step. Taking the jump just after a
        rising edge keeps the moved rising edge ahead of the ring's phase for
        any jump shorter than a reference period.
        """
        if not abs(seconds) < self.Tref:
            raise ValueError("a reference phase jump must be shorter than a reference period")
        self.jump_pending = seconds

    def apply_jump(self, band):
        cycles = self.jump_pending * self.frequency(band, self.u, self.v[0], self.time)
        self.jump_pending = None
        self.next_rise -= cycles
        self.next_fall = max(self.next_fall - cycles, self.theta)

    def force_fb(self, offsets):
        """fb's rising edge at ref's edge plus offsets[k], whatever the ring does."""
        self.fb_forced = list(offsets)

    def supply(self, t):
        return sum(volts for when, volts in self.supply_steps if t >= when)

    def multiplier(self, t):
        scale = math.exp(self.bias)
        if self.warming:
            start, stop, fraction = self.warming
            progress = min(max((t - start) / (stop - start), 0.0), 1.0)
            scale *= 1 - fraction * progress
        return scale

    # --------------------------------------------------------------------------
    # Oscillator
    # --------------------------------------------------------------------------

    def code_target(self, codes):
        p = self.params
        return (p["coarse_slope"] * (codes.coarse - p["coarse0"])
                + p["fine_slope"] * (codes.fine - 128)
                + p.get("supply_gain", 0.0) * self.supply(self.time))

    def kp(self, f):
        # np.interp's own formula, written out because a call of it costs more
        # than the rest of a substep
        x = math.log(f)
        lnf, value = self.kp_lnf, self.kp_value
        if x <= lnf[0]:
            return value[0]
        if x >= lnf[-1]:
            return value[-1]
        j = bisect.bisect_right(lnf, x) - 1
        slope = (value[j + 1] - value[j]) / (lnf[j + 1] - lnf[j])
        return slope * (x - lnf[j]) + value[j]

    def frequency(self, band, u, vp, t):
        f0 = self.params["ladder_hz"][band] * math.exp(u)
        if self.thermal_row is not None:
            f0 *= math.exp(self.thermal.log_ratio(f0, self.thermal_row))
        f0 *= self.multiplier(t)
        if self.window is not None:
            return max(f0 * math.exp(self.window.log_ratio(f0, vp)), 1e6)
        return max(f0 + self.kp(f0) * vp, 1e6)

    def follow_temperature(self):
        # The temperature is taken once a reference period, which over the
        # 1 ms ramp is a step of 0.007 C, to keep the substeps cheap.
        start, stop, begin, end = self.temperature_ramp
        middle = self.time + 0.5 * self.Tref
        progress = min(max((middle - start) / (stop - start), 0.0), 1.0)
        self.temperature = begin + (end - begin) * progress
        self.thermal_row = self.thermal.row(self.temperature)

    # --------------------------------------------------------------------------
    # One reference period
    # --------------------------------------------------------------------------

    def cycle(self, codes):
        """Advances over [t_k, t_k+1) with codes held. Returns fb's transitions
        (time, level) in that period and early for ref's next rising edge."""
        if self.u is None:
            self.u = self.code_target(codes)
        icp = self.pump_current(codes)
        if self.temperature_ramp is not None:
            self.follow_temperature()
        self.pending_n = codes.n
        self.transitions = []
        self.pre_transitions = []

        # fast vint pole, and the release's kick
        if self.fast and not codes.fast:
            self.u += self.release_kick
        self.fast = bool(codes.fast)
        self.tau = self.tau_fast if self.fast else self.tau_int

        # ref's rising edge opens the period, and a held PFD stays in reset
        if codes.pfd_hold:
            if codes.force not in (-1, 0, 1):
                raise ValueError("force must be +1, -1 or 0")
            self.held = True
            self.up, self.down = (1, 0) if codes.force > 0 else (0, 1) if codes.force < 0 else (0, 0)
        else:
            if self.held:
                self.held = False
                self.up = self.down = 0
            if self.down:
                self.down = 0
            else:
                self.up = 1

        target = self.code_target(codes) + (self.fast_shift if codes.fast else 0.0)
        h = self.Tref / SUBSTEPS
        end = self.time + self.Tref
        while self.time < end - 1e-15:
            self.advance(codes, icp, target, min(h, end - self.time))
            self.trace_time.append(self.time)
            self.trace_theta.append(self.theta)
            self.trace_gate.append(codes.gate_en)
        self.time = end
        self.cycle_index += 1

        if self.fb_forced is not None:
            return self.forced_cycle()
        self.fb_edges.extend(t for t, level in self.transitions if level)
        return self.transitions, self.fb

    def pump_current(self, codes):
        if codes.isel is None:
            raise ValueError("the codes give no pump setting")
        return self.params["Icp_unit"] * pump_choice.pump_units(codes.isel)

    def advance(self, codes, icp, target, h):
        decay = math.exp(-h / self.tau)
        f_start = self.frequency(codes.band, self.u, self.v[0], self.time)
        u_end = target + (self.u - target) * decay
        v_end = self.network.step(self.v, icp * (self.up - self.down), h)
        f_end = self.frequency(codes.band, u_end, v_end[0], self.time + h)
        theta_end = self.theta + 0.5 * h * (f_start + f_end)

        # split the step at the first divider edge inside it
        edge = self.next_rise if self.next_fall is None else min(self.next_rise, self.next_fall)
        if theta_end >= edge and h > 1e-13:
            fraction = (edge - self.theta) / (theta_end - self.theta)
            first = max(h * fraction, 1e-13)
            if first < h - 1e-13:
                self.advance(codes, icp, target, first)
                self.advance(codes, icp, target, h - first)
                return

        theta_start, time_start = self.theta, self.time
        self.u, self.v, self.theta = u_end, v_end, theta_end
        self.time += h
        while self.pre_pending and self.pre_pending[0][0] <= theta_end:
            position, level = self.pre_pending.pop(0)
            share = (position - theta_start) / (theta_end - theta_start) if theta_end > theta_start else 1.0
            self.pre_transitions.append((time_start + h * min(max(share, 0.0), 1.0), level))
        if self.theta >= self.next_rise - 1e-6:
            self.fb_rise()
            if self.jump_pending is not None:
                self.apply_jump(codes.band)
        elif self.next_fall is not None and self.theta >= self.next_fall - 1e-6:
            self.fb = 0
            self.transitions.append((self.time, 0))
            self.next_fall = None

    def fb_rise(self):
        # the counter loads a new P and S at terminal count only
        self.n_active = self.pending_n
        self.fb = 1
        self.transitions.append((self.time, 1))
        self.prescaler_cycle(self.next_rise)
        self.next_fall = self.next_rise + 0.5 * self.n_active
        self.next_rise += self.n_active
        if self.held:
            return
        if self.up:
            self.up = 0
        else:
            self.down = 1

    def prescaler_cycle(self, start):
        """The prescaler's edges over the fb cycle that starts at ring phase
        start: S periods of 3 ring cycles, then P - S of 2."""
        p, s = divmod(self.n_active, 2)
        self.pre_transitions.append((self.time, 1))
        self.pre_pending.append((start + 1, 0))
        position = start
        for period in range(p - 1):
            position += 3 if period < s else 2
            self.pre_pending.append((position, 1))
            self.pre_pending.append((position + 1, 0))
        self.pre_pending.sort()

    def forced_cycle(self):
        """fb edges placed at ref's edges by the case, rising near t_k and t_k+1."""
        k = self.cycle_index - 1
        start = k * self.Tref
        transitions = []
        for index in (k, k + 1):
            if index >= len(self.fb_forced):
                continue
            offset = self.fb_forced[index]
            rise = index * self.Tref + offset
            if start <= rise < start + self.Tref:
                transitions.append((rise, 1))
            fall = rise + 0.5 * self.Tref
            if start <= fall < start + self.Tref:
                transitions.append((fall, 0))
        transitions.sort()
        following = self.fb_forced[k + 1] if k + 1 < len(self.fb_forced) else 0.0
        early = 1 if following < 0 else 0
        return transitions, early

    # --------------------------------------------------------------------------
    # Spine
    # --------------------------------------------------------------------------

    def spine_edges(self, after=None):
        """Rising edges of the ring at the spine and whether the gate passed each,
        from time after on where it is given. The gate is glitch-free, so a
        ring cycle is passed whole or not at all, decided by gate_en at its
        start."""
        first = 0 if after is None else max(bisect.bisect_left(self.trace_time, after) - 1, 0)
        theta = np.asarray(self.trace_theta[first:])
        times = np.asarray(self.trace_time[first:])
        gate = np.asarray(self.trace_gate[first:])
        cycles = np.arange(math.ceil(theta[0]), math.floor(theta[-1]) + 1)
        edges = np.interp(cycles, theta, times)
        index = np.clip(np.searchsorted(times, edges, side="right"), 0, len(gate) - 1)
        return edges, gate[index] == 1
