# ==============================================================================
# cases.py    Self-checking cases of the logic around the plant
# ==============================================================================

import math

import cocotb
import numpy as np

from benches.logicbench.harness import (BIAS_WAIT, BUSY, CAL_FAIL, CONFIRM_CYCLES, CTRL, GATE_STAGE, LOST,
                                        N_ERROR, NDIV, SETTLE_TOLERANCE, STATUS, STEP,
                                        Checks, Loop, corner, frequency_error,
                                        gate_open_during_search, gate_runts, locked_now, target_hz)
from meas import relock

# cycle limits, all by count
LOCK_LIMIT = 2500
HOLD_CYCLES = 500
RELOCK_LIMIT_US = 10.0


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def preset_codes(params, n, residual=0.0, band=None):
    """Band, coarse and fine that put the ring residual (a fraction) off N fref
    at the ladder's coarse level."""
    target = target_hz(params, n) * (1 + residual)
    best = None
    for b in range(8) if band is None else [band]:
        fine = 128 + math.log(target / params["ladder_hz"][b]) / params["fine_slope"]
        if 0 <= fine <= 255 and (best is None or abs(fine - 128) < abs(best[2] - 128)):
            best = (b, params["coarse0"], round(fine))
    if best is None:
        raise ValueError(f"no band reaches {target / 1e6:.1f} MHz at the ladder's coarse level")
    return best


async def lock(loop, limit=LOCK_LIMIT):
    return await loop.run(limit, stop=locked_now)


def no_flag(loop, bit, since=0):
    return not np.any(loop.flag(bit, since))


async def cold_start(dut, name, n=20, step=None, limit=LOCK_LIMIT, checks=None):
    params = corner(name)
    loop = Loop(dut, params, n=20)
    await loop.start()
    if n != 20:
        loop.write(NDIV, n)
    if step is not None:
        loop.write(STEP, step)
    cycles = await lock(loop, limit)
    if checks is not None:
        checks(locked_now(loop), f"{name} cold start at N = {n} locks within {limit} cycles "
                                 f"(took {cycles})")
    return loop


def opened_at(loop, since=0):
    gate = loop.array("gate")
    rises = np.flatnonzero(gate[since:] == 1)
    return None if rises.size == 0 else since + int(rises[0])


def check_lock_quality(checks, loop, n, since=0, label=""):
    """Gate low in every search, no runt, output within 0.1 %, peak at the spine."""
    checks(gate_open_during_search(loop, since) == 0,
           f"{label}gate_en low whenever the band or coarse level moves")
    checks(gate_runts(loop.array("gate")[since:], entries=[]) == 0, f"{label}no runt on gate_en")
    opened = opened_at(loop, since)
    if not checks(opened is not None, f"{label}gate opens"):
        return
    error = frequency_error(loop, n)
    checks(error <= SETTLE_TOLERANCE, f"{label}clk_out within 0.1 % at the end ({error:.3%})")
    limit = target_hz(loop.params, n) * (1 + SETTLE_TOLERANCE)
    peak = loop.peak_frequency(after=loop.records["time"][opened])
    checks(peak <= limit, f"{label}peak per-cycle frequency at the spine after the gate opens "
                          f"at most {limit / 1e6:.1f} MHz ({peak / 1e6:.2f} MHz)")


# ------------------------------------------------------------------------------
# Cold start (R1, R12, V1)
# ------------------------------------------------------------------------------

async def cold_start_case(dut, name, ladder, n):
    checks = Checks(dut._log, name)
    loop = await cold_start(dut, ladder, n=n, checks=checks)
    await loop.run(HOLD_CYCLES)
    check_lock_quality(checks, loop, n)
    checks(no_flag(loop, LOST) and no_flag(loop, CAL_FAIL), "neither lost nor cal_fail is set")
    checks(loop.unknown == 0, f"outputs known on every cycle ({loop.unknown} unknown)")
    checks.done()


@cocotb.test()
async def cold_start_tt_n20(dut):
    await cold_start_case(dut, "cold_start_tt_n20", "tt", 20)


@cocotb.test()
async def cold_start_ss_n20(dut):
    await cold_start_case(dut, "cold_start_ss_n20", "ss", 20)


@cocotb.test()
async def cold_start_ff_n12(dut):
    await cold_start_case(dut, "cold_start_ff_n12", "ff", 12)


@cocotb.test()
async def cold_start_tt_n12(dut):
    await cold_start_case(dut, "cold_start_tt_n12", "tt", 12)


@cocotb.test()
async def cold_start_ss_n12(dut):
    await cold_start_case(dut, "cold_start_ss_n12", "ss", 12)


@cocotb.test()
async def cold_start_ff_n20(dut):
    await cold_start_case(dut, "cold_start_ff_n20", "ff", 20)


@cocotb.test()
async def cold_start_band0_ss_n20(dut):
    await cold_start_case(dut, "cold_start_band0_ss_n20", "ss_band0", 20)


@cocotb.test()
async def cold_start_band7_ff_n12(dut):
    await cold_start_case(dut, "cold_start_band7_ff_n12", "ff_band7", 12)


# ------------------------------------------------------------------------------
# Sampling away from locked fb edges (R2)
# ------------------------------------------------------------------------------

@cocotb.test()
async def fb_at_ref_edge(dut):
    checks = Checks(dut._log, "fb_at_ref_edge")
    params = corner("tt")
    loop = Loop(dut, params, n=20)
    random = np.random.default_rng(20)
    loop.plant.force_fb(3e-12 * random.choice([-1.0, 1.0], size=LOCK_LIMIT + 2100))
    await loop.start(preset=preset_codes(params, 20))
    cycles = await lock(loop)
    checks(locked_now(loop), f"locks with fb at ref plus or minus 3 ps (took {cycles})")
    since = len(loop.records["time"])
    await loop.run(2000)
    checks(no_flag(loop, LOST, since),
           "lost stays 0 with fb at ref plus or minus 3 ps, 2000 cycles")
    checks(np.all(loop.array("locked")[since:] == 1), "locked holds through the 2000 cycles")
    checks.done()


@cocotb.test()
async def fb_offset_sweep(dut):
    """Closed loop in lock, with fb at the logic's port skewed from the flop's
    own fb, so the count sees edges from -500 to 500 ps about ref's edge."""
    checks = Checks(dut._log, "fb_offset_sweep")
    loop = await cold_start(dut, "tt", checks=checks)
    await loop.run(200)
    since = len(loop.records["time"])
    for skew in (-500e-12, -100e-12, 100e-12, 500e-12):
        loop.fb_skew = skew
        await loop.run(300)
    checks(no_flag(loop, LOST, since), "lost stays 0 with fb offsets of -500 to 500 ps")
    checks(np.all(loop.array("locked")[since:] == 1), "locked holds through the sweep")
    checks.done()


# ------------------------------------------------------------------------------
# Midpoint target with count errors (R3, R9)
# ------------------------------------------------------------------------------

async def midpoint_case(dut, name, sign):
    checks = Checks(dut._log, name)
    for ladder in ("tt_mid", "ss_mid", "ff_mid"):
        params = corner(ladder)
        loop = Loop(dut, params, n=20)

        # One count of 32 against the search while the fine code sits at mid scale
        bias = sign * math.log(1 + 1 / 32)
        loop.bias_rule = (lambda loop, codes:
                          bias if codes.fine == 128 and codes.gate_en == 0 else 0.0)
        await loop.start()
        cycles = await lock(loop)
        label = f"{ladder}: "
        checks(locked_now(loop),
               f"{label}locks with the target between bands 2 and 3 (took {cycles})")
        await loop.run(HOLD_CYCLES)
        checks(no_flag(loop, LOST) and no_flag(loop, CAL_FAIL),
               f"{label}no restart: lost and cal_fail stay 0")
        check_lock_quality(checks, loop, 20, label=label)
    checks.done()


@cocotb.test()
async def midpoint_count_high(dut):
    await midpoint_case(dut, "midpoint_count_high", 1)


@cocotb.test()
async def midpoint_count_low(dut):
    await midpoint_case(dut, "midpoint_count_low", -1)


# ------------------------------------------------------------------------------
# Residuals after the search (R4, R5)
# ------------------------------------------------------------------------------

async def residual_run(dut, checks, residual, name="tt"):
    params = corner(name)
    loop = Loop(dut, params, n=20)
    await loop.start(preset=preset_codes(params, 20, residual))
    cycles = await lock(loop)
    label = f"residual {residual * 500:+.0f} MHz: "
    checks(locked_now(loop), f"{label}locks (took {cycles})")
    since = len(loop.records["time"])
    await loop.run(HOLD_CYCLES)
    checks(np.all(loop.array("locked")[since:] == 1),
           f"{label}locked held for {HOLD_CYCLES} cycles")
    checks(no_flag(loop, LOST), f"{label}lost stays 0")
    error = frequency_error(loop, 20)
    checks(error <= SETTLE_TOLERANCE, f"{label}clk_out within 0.1 % ({error:.3%})")


@cocotb.test()
async def residual_plus_30mhz(dut):
    checks = Checks(dut._log, "residual_plus_30mhz")
    await residual_run(dut, checks, 30e6 / 500e6)
    checks.done()


@cocotb.test()
async def residual_sweep(dut):
    checks = Checks(dut._log, "residual_sweep")
    for residual in (-0.11, -0.055, 0.055, 0.11):
        await residual_run(dut, checks, residual)
    checks.done()


# ------------------------------------------------------------------------------
# Gate stage (V1)
# ------------------------------------------------------------------------------

@cocotb.test()
async def gate_stage_holds(dut):
    """With the loop closed from a residual of 1 or 2 %, every clk_out cycle
    must stay within 0.1 % from a confirming count after the gate stage is
    reached, at every corner."""
    checks = Checks(dut._log, "gate_stage_holds")
    for name in ("tt", "ss", "ff"):
        for residual in (-0.02, -0.01, 0.01, 0.02):
            params = corner(name)
            loop = Loop(dut, params, n=20)
            await loop.start(preset=preset_codes(params, 20, residual))
            await loop.run(800)
            stage = loop.array("stage")
            reached = np.flatnonzero(stage >= GATE_STAGE) + CONFIRM_CYCLES
            label = f"{name}, residual {residual:+.0%}: "
            if not checks(reached.size > 0 and reached[0] < stage.size - 100,
                          f"{label}stage {GATE_STAGE} reached"):
                continue
            edges, _ = loop.spine()
            after = edges >= loop.records["time"][reached[0]]
            frequency = 1 / np.diff(edges[after])
            worst = np.max(np.abs(frequency / 500e6 - 1))
            checks(worst <= SETTLE_TOLERANCE,
                   f"{label}every cycle within 0.1 % from stage {GATE_STAGE} on ({worst:.3%})")
    checks.done()


# ------------------------------------------------------------------------------
# Supply step and carry after lock (S1)
# ------------------------------------------------------------------------------

# The logic recentres the fine code by this many LSB when it carries into the
# coarse level (CARRY_LSB of the logic's top level).
CARRY_LSB = 38


@cocotb.test()
async def supply_step_and_carry(dut):
    checks = Checks(dut._log, "supply_step_and_carry")
    loop = await cold_start(dut, "tt", checks=checks)
    await loop.run(HOLD_CYCLES)
    since = len(loop.records["time"])
    loop.plant.supply_step(loop.cycle_time(), 0.010)
    await loop.run(1500)
    checks(no_flag(loop, LOST, since), "10 mV supply step: lost stays 0")
    checks(np.all(loop.array("gate")[since:] == 1), "10 mV supply step: gate stays open")
    checks(locked_now(loop), "10 mV supply step: locked at the end")
    checks(frequency_error(loop, 20) <= SETTLE_TOLERANCE, "10 mV supply step: clk_out within 0.1 %")
    edges, gated = loop.spine()
    after = gated & (edges >= loop.records["time"][since])
    worst = np.max(np.abs(1 / np.diff(edges[after]) / 500e6 - 1))
    dut._log.info("10 mV supply step: worst clk_out cycle %.3f %% off 500 MHz", 100 * worst)

    # one coarse step is worth 2 fine LSB more or less than the logic assumes,
    # and the ring speeds up until the fine code reaches the carry
    for offset in (2, -2):
        params = corner("tt")
        params["coarse_slope"] = params["fine_slope"] * (CARRY_LSB + offset)
        loop = Loop(dut, params, n=20)
        coarse = params["coarse0"] - 1
        shift = params["coarse_slope"] * (coarse - params["coarse0"])
        fine = round(128 + (math.log(500e6 / params["ladder_hz"][2]) - shift) / params["fine_slope"])
        await loop.start(preset=(2, coarse, fine))
        await lock(loop)
        await loop.run(HOLD_CYCLES)
        since = len(loop.records["time"])
        start = loop.cycle_time()
        loop.plant.warm(start, start + 3000 / params["fref"], -0.10)
        await loop.run(3500)
        label = f"carry {offset:+d} LSB off: "
        moved = np.any(loop.array("coarse")[since:] != loop.array("coarse")[since])
        checks(moved, f"{label}the fine code carries into the coarse level (fine from {fine})")
        checks(no_flag(loop, LOST, since), f"{label}lost stays 0")
        checks(np.all(loop.array("gate")[since:] == 1), f"{label}gate stays open")
        checks(locked_now(loop), f"{label}locked at the end")
    checks.done()


# ------------------------------------------------------------------------------
# Carry at the DAC's own coarse step (S1)
# ------------------------------------------------------------------------------

# One coarse step in fine LSB on the transistor DAC: coarse_lsb_mv over
# fine_lsb_mv of the DAC bench (nominal devices, schematic, commit e7ba187),
# 11.51 / 0.308, 11.01 / 0.293 and 11.76 / 0.318 mV at tt, ss and ff.
DAC_RATIO = {"tt": 37.4, "ss": 37.6, "ff": 37.0}

# The drift moves the fine code's target by DRIFT_LSB over DRIFT_CYCLES
# reference cycles (0.2 LSB a microsecond, half the gate stage's slew), from
# a lock DRIFT_LSB - 40 LSB short of the carry level, so each run carries about
# 40 LSB into the drift and, where the carry lands right, once more about one
# coarse step later.
DRIFT_LSB = 80
DRIFT_CYCLES = 10000


def carry_preset(params, fine):
    """Band, coarse and fine near fine that put the ring at 500 MHz, with the
    coarse level at least four codes from its ends."""
    best = None
    for band in range(8):
        for coarse in range(4, 60):
            shift = params["coarse_slope"] * (coarse - params["coarse0"])
            code = 128 + (math.log(500e6 / params["ladder_hz"][band]) - shift) / params["fine_slope"]
            if best is None or abs(code - fine) < abs(best[2] - fine):
                best = (band, coarse, code)
    band, coarse, code = best
    return band, coarse, round(code)


@cocotb.test()
async def carry_at_dac_ratio(dut):
    """The fitted plants at tt, ss and ff with the DAC's own coarse step; after
    lock the ring drifts slowly through one carry up and, in a second run, one
    carry down. While the gate is open, every reference period of clk_out
    (20 cycles) must stay within 0.1 % of 500 MHz."""
    checks = Checks(dut._log, "carry_at_dac_ratio")
    for name in ("tt", "ss", "ff"):
        for direction, start_fine in ((1, 223 - (DRIFT_LSB - 40)), (-1, 32 + (DRIFT_LSB - 40))):
            params = corner(f"fit_{name}")
            params["coarse_slope"] = params["fine_slope"] * DAC_RATIO[name]
            loop = Loop(dut, params, n=20)
            preset = carry_preset(params, start_fine)
            await loop.start(preset=preset)
            label = f"{name}, carry {'up' if direction > 0 else 'down'} from {preset}: "
            cycles = await lock(loop)
            if not checks(locked_now(loop), f"{label}locks from the preset (took {cycles})"):
                continue
            await loop.run(HOLD_CYCLES)
            since = len(loop.records["time"])
            start = loop.cycle_time()
            # a ring that speeds up raises the fine code towards the upper carry
            shift = direction * DRIFT_LSB * abs(params["fine_slope"])
            loop.plant.warm(start, start + DRIFT_CYCLES / params["fref"], 1 - math.exp(shift))
            await loop.run(DRIFT_CYCLES + HOLD_CYCLES)
            coarse = loop.array("coarse")[since:]
            moved = np.diff(coarse.astype(int))
            checks(np.any(moved == direction) and not np.any(moved == -direction),
                   f"{label}the fine code carries {'up' if direction > 0 else 'down'} "
                   f"(coarse {coarse[0]} to {coarse[-1]})")
            checks(no_flag(loop, LOST, since), f"{label}lost stays 0")
            checks(np.all(loop.array("gate")[since:] == 1), f"{label}gate stays open")
            edges, gated = loop.spine()
            try:
                worst = relock.worst_window_error(edges, gated, start, 20, target_hz(params, 20))
            except ValueError as error:
                checks(False, f"{label}{error}")
                continue
            checks(abs(worst) <= SETTLE_TOLERANCE,
                   f"{label}every reference period of clk_out within 0.1 % while the gate is open "
                   f"({worst:+.3%} at the worst)")
    checks.done()


# ------------------------------------------------------------------------------
# Warming at N = 20, then N = 12 (S2)
# ------------------------------------------------------------------------------

@cocotb.test()
async def warming_then_n12(dut):
    checks = Checks(dut._log, "warming_then_n12")
    loop = await cold_start(dut, "tt", checks=checks)
    await loop.run(HOLD_CYCLES)
    since = len(loop.records["time"])
    start = loop.cycle_time()
    loop.plant.warm(start, start + 4000 / loop.params["fref"], 0.12)
    await loop.run(4200)
    checks(no_flag(loop, LOST, since), "12 % of warming at N = 20: lost stays 0")
    checks(frequency_error(loop, 20) <= SETTLE_TOLERANCE, "12 % of warming: clk_out within 0.1 %")
    loop.write(NDIV, 12)
    since = len(loop.records["time"])
    await loop.run(20)
    cycles = await lock(loop)
    checks(locked_now(loop), f"N = 12 after warming locks (took {cycles})")
    await loop.run(200)
    error = frequency_error(loop, 12)
    checks(error <= SETTLE_TOLERANCE, f"N = 12 after warming reaches 300 MHz ({error:.3%})")
    checks(no_flag(loop, CAL_FAIL, since), "N = 12 after warming: cal_fail stays 0")
    checks.done()


# ------------------------------------------------------------------------------
# Relock at clk_out (S3, V1, V2, R12)
# ------------------------------------------------------------------------------

async def relock_step(loop, n_from, n_to):
    """N write after lock at n_from. Returns relock in seconds from the write
    and the index of the write's period."""
    loop.write(NDIV, n_to)
    await loop.run(1)
    written = len(loop.records["time"])
    t_write = loop.records["time"][-1] + loop.Tref * 1e-12
    await loop.run(20)
    await lock(loop)
    await loop.run(300)
    target = target_hz(loop.params, n_to)
    try:
        return loop.settle(target, t_write), written, t_write
    except ValueError:
        return math.inf, written, t_write


@cocotb.test()
async def relock_n12_to_n20(dut):
    checks = Checks(dut._log, "relock_n12_to_n20")
    loop = await cold_start(dut, "tt", n=12, checks=checks)
    await loop.run(200)
    relock_time, written, t_write = await relock_step(loop, 12, 20)
    checks(relock_time * 1e6 <= RELOCK_LIMIT_US,
           f"relock from N = 12 to 20 at clk_out within 10 us ({relock_time * 1e6:.2f} us)")
    gate = loop.array("gate")
    checks(gate[written + 1] == 0, "gate closes on the N write")
    check_lock_quality(checks, loop, 20, since=written, label="after the N write: ")
    checks.done()


# ------------------------------------------------------------------------------
# Every legal STEP setting (V3)
# ------------------------------------------------------------------------------

FIRST_MAX = 3
STAGE_MAX = 6


@cocotb.test()
async def step_settings_ss(dut):
    checks = Checks(dut._log, "step_settings_ss")
    for first in range(FIRST_MAX + 1):
        for last in range(max(first, GATE_STAGE), STAGE_MAX + 1):
            loop = await cold_start(dut, "ss", step=first | (last << 3), limit=5000)
            label = f"STEP first {first}, last {last}: "
            checks(locked_now(loop), f"{label}locks")
            checks(no_flag(loop, LOST) and no_flag(loop, CAL_FAIL), f"{label}no time-out restart")
            opened = opened_at(loop)
            checks(opened is not None, f"{label}gate opens")
    checks.done()


# ------------------------------------------------------------------------------
# Loss of lock, restart and recalibration (V4)
# ------------------------------------------------------------------------------

@cocotb.test()
async def loss_restart_recalibrate(dut):
    checks = Checks(dut._log, "loss_restart_recalibrate")
    loop = await cold_start(dut, "tt", checks=checks)
    await loop.run(HOLD_CYCLES)

    # recalibrate
    loop.write(CTRL, 0x03)
    await loop.run(2)
    since = len(loop.records["time"])
    await loop.run(3)
    checks(np.all(loop.array("gate")[since:] == 0), "recalibrate closes the gate")
    await loop.run(20)
    await lock(loop)
    await loop.run(HOLD_CYCLES)
    check_lock_quality(checks, loop, 20, since=since, label="recalibrate: ")

    # a jump of 40 % is beyond the proportional hold range
    since = len(loop.records["time"])
    loop.plant.bias = 0.0
    loop.bias_rule = lambda loop, codes: math.log(1.4)
    await loop.run(200, stop=lambda loop: loop.status & LOST)
    checks(loop.status & LOST, "a 40 % jump sets lost")
    lost_at = len(loop.records["time"])
    await loop.run(3)
    checks(np.all(loop.array("gate")[lost_at:] == 0), "loss of lock closes the gate")
    await loop.run(20)
    await lock(loop)
    await loop.run(HOLD_CYCLES)
    checks(locked_now(loop), "relocks after loss of lock")
    check_lock_quality(checks, loop, 20, since=lost_at, label="after loss of lock: ")
    checks.done()


# ------------------------------------------------------------------------------
# Calibration that cannot succeed
# ------------------------------------------------------------------------------

@cocotb.test()
async def cal_fail_cold_crossing(dut):
    checks = Checks(dut._log, "cal_fail_cold_crossing")
    params = corner("ss_cold")
    loop = Loop(dut, params, n=20)
    await loop.start()
    await loop.run(12000, stop=lambda loop: loop.status & CAL_FAIL)
    checks(loop.status & CAL_FAIL, "cal_fail set when band 0 tops out at 470 MHz")
    since = len(loop.records["time"])
    await loop.run(200)
    checks(np.all(loop.array("gate") == 0), "gate_en low from reset to the end")
    edges, gated = loop.spine()
    checks(not np.any(gated), "no clk_out edge")
    band = loop.array("band")[since:]
    coarse = loop.array("coarse")[since:]
    checks(np.all(band == 0) and np.all(coarse == 0),
           "best settings kept: band 0 and coarse 0, the fastest")
    checks(np.all(loop.array("fine")[since:] <= 8), "best settings kept: fine code at its fast end")
    checks(loop.status & CAL_FAIL and not loop.status & 0x01, "locked stays 0")
    checks.done()


# ------------------------------------------------------------------------------
# Refused N writes
# ------------------------------------------------------------------------------

@cocotb.test()
async def refused_n_writes(dut):
    checks = Checks(dut._log, "refused_n_writes")
    loop = await cold_start(dut, "tt", checks=checks)
    await loop.run(100)
    since = len(loop.records["time"])
    for value in (11, 21, 0, 31):
        loop.write(NDIV, value)
        await loop.run(3)
        n = await loop.read(NDIV)
        checks(n == 20, f"N = {value} refused, NDIV reads {n}")
        checks(loop.status & N_ERROR, f"N = {value} sets the N error bit")
        loop.write(STATUS, N_ERROR)
        await loop.run(3)
        checks(not loop.status & N_ERROR, "writing 1 clears the N error bit")
    checks(np.all(loop.array("gate")[since:] == 1), "gate stays open through refused writes")
    checks(np.all(loop.array("n")[since:] == 20), "divider stays at N = 20")
    checks.done()


# ------------------------------------------------------------------------------
# Wait for the bias start-up
# ------------------------------------------------------------------------------

# SETTLE, COUNT and DECIDE in the order of the sequencer's state_t
SEARCH_STATES = (3, 4, 5)


@cocotb.test()
async def bias_wait(dut):
    checks = Checks(dut._log, "bias_wait")
    params = corner("tt")
    loop = Loop(dut, params, n=20)
    await loop.start()
    control = dut.control
    trace = {"state": [], "ready": []}

    def watch(loop):
        trace["state"].append(int(control.state.value))
        trace["ready"].append(int(control.bias_ready.value))
        return False

    await loop.run(BIAS_WAIT + 100, stop=watch)
    state = np.array(trace["state"])
    ready = np.array(trace["ready"])
    released = np.flatnonzero(ready == 1)
    if checks(released.size > 0, "bias_ready rises within BIAS_WAIT + 100 cycles"):
        release = int(released[0])
        # reset leaves the synchroniser three cycles before the trace starts
        checks(abs(release + 3 - BIAS_WAIT) <= 2,
               f"bias_ready rises {BIAS_WAIT} cycles after reset (at {release + 3})")
        waiting = state[:release]
        checks(not np.any(np.isin(waiting, SEARCH_STATES)), "no search count before the release")
        checks(loop.status & BUSY, "busy while the search runs")
        first = np.flatnonzero(np.isin(state, SEARCH_STATES))
        checks(first.size > 0 and first[0] - release <= 2,
               "the coarse search starts within two cycles of the release")
    coarse = loop.array("coarse")[:BIAS_WAIT - 3]
    band = loop.array("band")[:BIAS_WAIT - 3]
    checks(np.all(coarse == 32) and np.all(band == 4), "coarse and band stay at reset while waiting")
    checks(np.all(loop.array("gate")[:BIAS_WAIT] == 0), "gate_en low while waiting")
    cycles = await lock(loop)
    checks(locked_now(loop), f"the sequence completes after the release (locked {cycles} cycles later)")
    await loop.run(HOLD_CYCLES)
    check_lock_quality(checks, loop, 20)
    checks(loop.unknown == 0, f"outputs known on every cycle ({loop.unknown} unknown)")
    checks.done()


# ------------------------------------------------------------------------------
# Reset in the middle of a search
# ------------------------------------------------------------------------------

@cocotb.test()
async def reset_mid_search(dut):
    checks = Checks(dut._log, "reset_mid_search")
    params = corner("tt")
    loop = Loop(dut, params, n=20)
    await loop.start()
    await loop.run(BIAS_WAIT + 80)
    checks(loop.status & BUSY, "search under way 80 cycles after the bias wait")
    since = len(loop.records["time"])
    await loop.reset(3)
    await loop.run(2)
    cycles = await lock(loop)
    checks(locked_now(loop), f"locks after a reset in mid search (took {cycles})")
    await loop.run(HOLD_CYCLES)
    check_lock_quality(checks, loop, 20, since=since)
    checks(loop.unknown == 0, f"outputs known on every cycle ({loop.unknown} unknown)")
    checks.done()


# ------------------------------------------------------------------------------
# Held-band pair (C4)
# ------------------------------------------------------------------------------

# A fine preset within this much of the lock code, in ln f, is a right one
PRESET_TOLERANCE = 0.01


def search_outcome(loop, since):
    """Band and fine code at the loop's last close after since, and the
    settled lock code, from the records."""
    hold = loop.array("pfd_hold")
    closes = [k for k in range(max(since, 1), hold.size) if hold[k] == 0 and hold[k - 1] == 1]
    if not closes:
        return None
    close = closes[-1]
    fine = loop.array("fine")
    preset = int(round(np.mean(fine[close + 1:close + 4])))
    final = float(np.mean(fine[-64:]))
    return int(loop.array("band")[close]), preset, final


@cocotb.test()
async def held_band_pair_ff(dut):
    """Bands 2 (+5.6 %) and 3 (-7.8 %) both lie within the hold range of
    500 MHz. The open-loop search must choose band 2 and preset the fine code
    towards the target."""
    checks = Checks(dut._log, "held_band_pair_ff")
    loop = await cold_start(dut, "ff_held", n=12, checks=checks)
    await loop.run(200)
    relock_time, written, _ = await relock_step(loop, 12, 20)
    checks(relock_time * 1e6 <= RELOCK_LIMIT_US,
           f"relock from N = 12 to 20 within 10 us ({relock_time * 1e6:.2f} us)")
    outcome = search_outcome(loop, written)
    if checks(outcome is not None, "the loop closes after the search"):
        band, preset, final = outcome
        params = loop.params
        coarse = int(loop.array("coarse")[-1])
        offsets = [params["ladder_hz"][b] * math.exp(params["coarse_slope"] * (coarse - params["coarse0"]))
                   / 500e6 - 1 for b in (2, 3)]
        nearer = 2 if abs(math.log(1 + offsets[0])) < abs(math.log(1 + offsets[1])) else 3
        checks(nearer == 2 and offsets[0] > 0 > offsets[1],
               f"at coarse {coarse} both bands lie within 8 % of 500 MHz "
               f"(band 2 {offsets[0]:+.1%}, band 3 {offsets[1]:+.1%})")
        checks(band == nearer, f"the search chooses band {nearer}, the nearer (chose {band})")
        fast = offsets[band - 2] > 0
        checks((preset > 128) == fast,
               f"the preset moves the fine code {'up' if fast else 'down'}, towards 500 MHz (preset {preset})")
        # The preset is the code on the fast pole, and the pole's release
        # moves it by the lift the logic measured at cold start.
        lift = dut.control.lift.value.to_signed()
        error = abs(preset - lift - final) * abs(loop.params["fine_slope"])
        checks(error <= PRESET_TOLERANCE,
               f"preset less the measured lift within 1 % of the lock code ({preset} - {lift} "
               f"against {final:.1f}, {error:.2%})")
    check_lock_quality(checks, loop, 20, since=written, label="after the N write: ")
    checks.done()


# ------------------------------------------------------------------------------
# Fast vint pole against the gate
# ------------------------------------------------------------------------------

# Two tracking time constants of the RL CL pole, in reference cycles
RELEASE_CYCLES = 27
# vint still moving: its lag behind the codes' mean over the last 16 cycles,
# which the modulator's dither leaves out, above a fifth of the gate's 0.1 %
VINT_MOVING = 2e-4
LAG_WINDOW = 16
RELEASE_KICK_LSB = 4


@cocotb.test()
async def vint_release_against_gate(dut):
    """The gate never opens within two tracking time constants of the fast
    pole's release, nor while vint still moves, with a release kick of
    4 fine LSB."""
    checks = Checks(dut._log, "vint_release_against_gate")
    for name in ("tt", "ss", "ff"):
        params = corner(name)
        params["release_kick_lsb"] = RELEASE_KICK_LSB
        loop = Loop(dut, params, n=20)
        await loop.start()
        loop.write(NDIV, 12)
        await loop.run(20)
        await lock(loop)
        await loop.run(200)
        await relock_step(loop, 12, 20)

        fast = loop.array("vint_fast")
        gate = loop.array("gate")
        vint = loop.array("vint")
        target = loop.array("vint_target")
        releases = np.flatnonzero((fast[1:] == 0) & (fast[:-1] == 1)) + 1
        opens = np.flatnonzero((gate[1:] == 1) & (gate[:-1] == 0)) + 1
        label = f"{name}: "
        if not checks(releases.size > 0 and opens.size > 0, f"{label}the pole is released and the gate opens"):
            continue
        soon = [int(k - releases[releases < k].max()) for k in opens if np.any(releases < k)]
        checks(all(gap > RELEASE_CYCLES for gap in soon),
               f"{label}every gate opening more than {RELEASE_CYCLES} cycles after a release "
               f"(gaps {soon})")
        moving = [abs(float(vint[k] - np.mean(target[k - LAG_WINDOW + 1:k + 1]))) for k in opens]
        checks(all(value <= VINT_MOVING for value in moving),
               f"{label}vint within {VINT_MOVING:.2%} of its codes when the gate opens "
               f"(lag {', '.join(f'{value:.4%}' for value in moving)})")
        checks(np.all(fast[gate == 1] == 0), f"{label}the fast pole is never raised with the gate open")
    checks.done()


# ------------------------------------------------------------------------------
# Fast-mode lift measured at cold start
# ------------------------------------------------------------------------------

# The plant's DC shift on the fast pole, in fine LSB (negative where the ring
# runs faster there, as the DAC's follower makes it), from the ff crossings'
# size through the sign the DAC does not show. The logic reads it from two
# 63-cycle counts whose edge is about 2 LSB at tt, so each count's one edge
# of error allows 4.
LIFTS_LSB = (-40.0, -11.0, 0.0, 5.0)
LIFT_TOLERANCE_LSB = 4.0


def release_shifts(loop, since=0):
    """The fine code's move at each release of the fast pole with the loop
    closed: the mean over the 3 cycles after it less the 3 before."""
    fast = loop.array("vint_fast")
    hold = loop.array("pfd_hold")
    fine = loop.array("fine").astype(float)
    releases = [k for k in np.flatnonzero((fast[1:] == 0) & (fast[:-1] == 1)) + 1
                if k >= since + 3 and hold[k] == 0 and k + 4 <= fine.size]
    return [float(np.mean(fine[k + 1:k + 4]) - np.mean(fine[k - 3:k])) for k in releases]


@cocotb.test()
async def fast_lift_measured(dut):
    """At cold start the logic measures the fast pole's DC shift, and the
    pole's release in acquisition moves the code by it, for shifts of either
    sign up to the size seen at ff and 125 C."""
    checks = Checks(dut._log, "fast_lift_measured")
    for shift in LIFTS_LSB:
        params = corner("tt")
        params["fast_shift_lsb"] = shift
        loop = Loop(dut, params, n=20)
        await loop.start()
        cycles = await lock(loop)
        label = f"plant shift {shift:+.0f} LSB: "
        checks(locked_now(loop), f"{label}cold start at N = 20 locks (took {cycles})")
        lift = dut.control.lift.value.to_signed()
        checks(abs(lift + shift) <= LIFT_TOLERANCE_LSB,
               f"{label}lift measured within {LIFT_TOLERANCE_LSB:.0f} LSB of {-shift:+.0f} ({lift:+d})")
        moves = release_shifts(loop)
        checks(len(moves) > 0 and all(abs(move + lift) <= 2.0 for move in moves),
               f"{label}each release in acquisition moves the code by {-lift:+d} within 2 LSB "
               f"({', '.join(f'{move:+.1f}' for move in moves)})")
        await loop.run(HOLD_CYCLES)
        check_lock_quality(checks, loop, 20, label=label)
    checks.done()


# ------------------------------------------------------------------------------
# Interrupted search counts
# ------------------------------------------------------------------------------

COUNT_STATE = 4
VERIFY_MODE = 6


def in_count(dut, mode=None):
    state = int(dut.control.state.value)
    return state == COUNT_STATE and (mode is None or int(dut.control.mode.value) == mode)


@cocotb.test()
async def n_write_during_count(dut):
    """An N write during the relock's first count restarts the search for the
    new N."""
    checks = Checks(dut._log, "n_write_during_count")
    loop = await cold_start(dut, "tt", n=12, checks=checks)
    await loop.run(200)
    loop.write(NDIV, 20)
    written = len(loop.records["time"])
    counted = await loop.run(40, stop=lambda loop: in_count(loop.dut))
    checks(in_count(dut), f"the first count runs {counted} cycles after the write")
    await loop.run(3)
    loop.write(NDIV, 16)
    await loop.run(20)
    cycles = await lock(loop)
    checks(locked_now(loop), f"locks at N = 16 after the second write (took {cycles})")
    await loop.run(HOLD_CYCLES)
    checks(no_flag(loop, CAL_FAIL, written) and no_flag(loop, LOST, written), "neither lost nor cal_fail is set")
    check_lock_quality(checks, loop, 16, since=written, label="N = 16: ")
    checks.done()


@cocotb.test()
async def reset_during_verify_count(dut):
    """A reset during the verify count of a relock: the logic starts cold at
    N = 20 and locks."""
    checks = Checks(dut._log, "reset_during_verify_count")
    loop = await cold_start(dut, "tt", n=12, checks=checks)
    await loop.run(200)
    loop.write(NDIV, 20)
    counted = await loop.run(60, stop=lambda loop: in_count(loop.dut, VERIFY_MODE))
    checks(in_count(dut, VERIFY_MODE), f"the verify count runs {counted} cycles after the write")
    await loop.run(4)
    since = len(loop.records["time"])
    await loop.reset(3)
    cycles = await lock(loop)
    checks(locked_now(loop), f"locks after the reset (took {cycles})")
    await loop.run(HOLD_CYCLES)
    check_lock_quality(checks, loop, 20, since=since, label="after the reset: ")
    checks(loop.unknown == 0, f"outputs known on every cycle ({loop.unknown} unknown)")
    checks.done()


# ------------------------------------------------------------------------------
# Prescaler count sampled on a transition (P5)
# ------------------------------------------------------------------------------

SAMPLE_JITTER_PS = 2


@cocotb.test()
async def prescaler_sampled_on_transition(dut):
    """In lock, a prescaler edge is placed within 2 ps of ref's falling edge
    every cycle, so the prescaler count reads P plus or minus 1. Lock and loss
    of lock must not see it."""
    checks = Checks(dut._log, "prescaler_sampled_on_transition")
    loop = await cold_start(dut, "tt", checks=checks)
    await loop.run(200)
    random = np.random.default_rng(5)

    def on_the_fall(loop, transitions, fall):
        rises = [when for when, level in transitions if level == 1]
        if not rises:
            return transitions
        nearest = min(rises, key=lambda when: abs(when - fall))
        shift = fall - nearest + int(random.integers(-SAMPLE_JITTER_PS, SAMPLE_JITTER_PS + 1))
        return [(when + shift, level) for when, level in transitions]

    readings = []

    def read_count(loop):
        try:
            readings.append(int(loop.dut.prescaler_counter.edge_count.value))
        except ValueError:
            readings.append(-1)
        return False

    loop.pre_rule = on_the_fall
    since = len(loop.records["time"])
    await loop.run(2000, stop=read_count)
    counts = np.array(readings[8:])
    off = int(np.sum(counts != 10))
    checks(off > 0, f"the prescaler count reads other than P = 10 in {off} of {counts.size} cycles")
    checks(np.all(np.abs(counts - 10) <= 1), f"every reading within one edge of P ({sorted(set(counts.tolist()))})")
    checks(no_flag(loop, LOST, since), "lost stays 0")
    checks(np.all(loop.array("locked")[since:] == 1), "locked holds through the 2000 cycles")
    checks(np.all(loop.array("gate")[since:] == 1), "the gate stays open")
    checks.done()


# ------------------------------------------------------------------------------
# Pump choice at the corners and at Q1's supply and temperature
# ------------------------------------------------------------------------------

# The reference-to-unity-gain ratio is the loop model's (model.loop), with
# the setting the logic chose, in the band it locked, and Kp from the fit's
# lock points. The cases run on the model bench's own fits, whose f(vp)
# curves give the gain measurement its chord. The choice must never leave the
# ratio below the rows' 20, must be no more than one setting from the best
# the pump's span allows (nearest 25 in log), and may leave the ratio above
# RATIO_HIGH only at the top setting, where Icp Rp is already at its cap.
RATIO_LOW = 20.0
RATIO_HIGH = 40.0
RATIO_TARGET = 25.0
TOP_SETTING = 7


def loop_ratio(params, n, isel, band):
    from model import loop as model_loop

    return model_loop.reference_ratio(model_loop.at_n(dict(params, isel=isel), n, band))


async def ratio_case(dut, name, ladders):
    checks = Checks(dut._log, name)
    for ladder in ladders:
        for n in (12, 20):
            loop = await cold_start(dut, ladder, n=n, checks=checks)
            gain = int(dut.control.gain.value)
            isel = loop.records["isel"][-1]
            band = loop.records["band"][-1]
            ratios = [loop_ratio(loop.params, n, setting, band) for setting in range(TOP_SETTING + 1)]
            best = min(range(TOP_SETTING + 1), key=lambda setting: abs(math.log(ratios[setting] / RATIO_TARGET)))
            ratio = ratios[isel]
            where = f"{ladder}, N = {n}: ratio {ratio:.1f} at setting {isel} (gain count {gain}, band {band})"
            checks(ratio >= RATIO_LOW, f"{where} at least {RATIO_LOW:.0f}")
            checks(ratio <= RATIO_HIGH or isel == TOP_SETTING,
                   f"{where} at most {RATIO_HIGH:.0f} below the top setting")
            checks(abs(isel - best) <= 1, f"{where} within one setting of the best, {best} ({ratios[best]:.1f})")
    checks.done()


@cocotb.test()
async def pump_choice_corners(dut):
    await ratio_case(dut, "pump_choice_corners", ("fit_tt", "fit_ss", "fit_ff"))


@cocotb.test()
async def pump_choice_supply_temperature(dut):
    await ratio_case(dut, "pump_choice_supply_temperature", ("fit_tt_low", "fit_tt_hot"))
