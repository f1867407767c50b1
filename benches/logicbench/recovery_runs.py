# ==============================================================================
# recovery_runs.py    Loss-of-lock recovery and temperature ramp, plant
# ==============================================================================

import json

import cocotb
import numpy as np

from benches.logicbench.cases import lock
from benches.logicbench.harness import LOST, SETTLE_TOLERANCE, Loop, Pulses, corner, locked_now, target_hz
from benches.logicbench.relock_runs import HOLD_CYCLES, LOCK_LIMIT, output_path
from meas import relock
from model.plant import TemperatureMap

N = 20

# A loss of lock shows within a few windows as a count error, or after a run
# of 4096 decisions at the gate stage, so a loop that has not lost lock by
# QUIET_CYCLES never will. RECOVERY_LIMIT bounds the relock that follows.
QUIET_CYCLES = 4500
RECOVERY_LIMIT = 12000

# ref steps later by three quarters of a period. fb's locked edges then lie
# past ref's falling edge, where the counts are sampled, so the window that
# holds the jump counts one edge too many. A jump under half a period is
# pulled in by the proportional path without a slip.
PHASE_JUMP = 0.75

# The supply droops by 5 % of vdd, the width of its tolerance. At the fitted
# supply gain of about 3 per volt that slows the ring by some 17 %, more than
# the proportional path holds with the integral path at the gate stage.
SUPPLY_DROOP = 0.05

RAMP_SECONDS = 1e-3
RAMP_FROM_C = -40.0
RAMP_TO_C = 125.0


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

async def locked_loop(dut, params, temperature=None):
    """Cold start at N = 20 and a hold, or None where the loop does not lock."""
    loop = Loop(dut, params, n=N)
    if temperature is not None:
        loop.plant.set_temperature(temperature)
    watch = Pulses(loop)
    await loop.start()
    await loop.run(20)
    await lock(loop, LOCK_LIMIT)
    if not locked_now(loop):
        return None, watch
    await loop.run(HOLD_CYCLES)
    return loop, watch


async def recover(loop, watch, since):
    """Runs from an upset until the loop is locked again after a loss, or
    past QUIET_CYCLES without one, then holds. Returns the case's result."""
    def done(loop):
        lost = watch.count("lost_event", since) > 0
        quiet = len(loop.records["time"]) - since >= QUIET_CYCLES
        return locked_now(loop) and (lost or quiet)

    await loop.run(RECOVERY_LIMIT, stop=done)
    result = {"lost": bool(np.any(loop.flag(LOST, since)))}
    if not locked_now(loop):
        result["missed"] = f"no lock within {RECOVERY_LIMIT} cycles of the upset"
        return result
    await loop.run(HOLD_CYCLES)
    t_upset = loop.records["time"][since]
    try:
        result["recovery_us"] = loop.settle(target_hz(loop.params, N), t_upset) * 1e6
    except ValueError as error:
        result["missed"] = str(error)
    return result


def cold_miss(**result):
    return dict(result, missed=f"no lock within {LOCK_LIMIT} cycles of the cold start")


def save(case, result):
    output_path(case).write_text(json.dumps(result, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Recovery from loss of lock
# ------------------------------------------------------------------------------

async def upset_case(dut, params, case, upset, **figures):
    """Cold start, lock, upset and recovery, saved under the case's name.
    upset(loop) applies the upset and may return more figures."""
    loop, watch = await locked_loop(dut, params)
    if loop is None:
        return save(case, cold_miss(lost=False, **figures))
    since = len(loop.records["time"])
    more = upset(loop) or {}
    result = await recover(loop, watch, since)
    result.update(figures, **more)
    save(case, result)


@cocotb.test()
async def recovery_phase(dut):
    params = corner("fit")
    jump = PHASE_JUMP / params["fref"]
    await upset_case(dut, params, "recovery_phase", lambda loop: loop.plant.jump_reference(jump),
                     jump_ns=jump * 1e9)


@cocotb.test()
async def recovery_supply(dut):
    params = corner("fit")
    if not params.get("supply_gain", 0) > 0:
        raise RuntimeError("the fitted parameters hold no positive supply_gain")
    step = -SUPPLY_DROOP * params["vdd"]
    await upset_case(dut, params, "recovery_supply", lambda loop: loop.plant.supply_step(loop.plant.time, step),
                     step_mv=step * 1e3)


def flip_band(loop):
    """Bit 0 of the sequencer's band register flipped, one band off."""
    register = loop.dut.control.band_set
    band = int(register.value)
    register.value = band ^ 1
    return dict(band_from=band, band_to=band ^ 1)


@cocotb.test()
async def recovery_band(dut):
    await upset_case(dut, corner("fit"), "recovery_band", flip_band)


# ------------------------------------------------------------------------------
# Temperature ramp
# ------------------------------------------------------------------------------

@cocotb.test()
async def temperature_ramp(dut):
    params = corner("fit")
    thermal = TemperatureMap(params)
    lock_hz = target_hz(params, N)
    fraction = 1 - thermal.ratio(lock_hz, RAMP_TO_C) / thermal.ratio(lock_hz, RAMP_FROM_C)
    loop, watch = await locked_loop(dut, params, RAMP_FROM_C)
    if loop is None:
        return save("temperature_ramp", cold_miss(fraction=fraction))
    since = len(loop.records["time"])
    start = loop.plant.time
    loop.plant.ramp_temperature(start, start + RAMP_SECONDS, RAMP_TO_C)
    cycles = round(RAMP_SECONDS * params["fref"])
    await loop.run(cycles)
    stop = loop.cycle_time()

    edges, gated = loop.spine()
    up, down = relock.coarse_steps(loop.array("coarse")[since - 1:])
    result = {"fraction": fraction,
              "lost_count": watch.count("lost_event", since),
              "carries_up": watch.count("carry_up", since),
              "carries_down": watch.count("carry_down", since),
              "coarse_up": up, "coarse_down": down,
              "gate_closed_cycles": int(np.count_nonzero(loop.array("gate")[since:] == 0))}

    reasons = []
    try:
        result["worst_error"] = relock.gated_error(edges, gated, target_hz(params, N), start, stop)
        if abs(result["worst_error"]) > SETTLE_TOLERANCE:
            reasons.append(f"clk_out {result['worst_error']:+.3%} off while the gate is open")
    except ValueError as error:
        reasons.append(str(error))
    if result["lost_count"]:
        reasons.append(f"{result['lost_count']} loss-of-lock declarations")
    if not locked_now(loop):
        reasons.append("not locked at the end")
    if reasons:
        result["missed"] = ", ".join(reasons)
    save("temperature_ramp", result)
