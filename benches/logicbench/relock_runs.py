# ==============================================================================
# relock_runs.py    Relock after N steps, logic in Icarus with the plant
# ==============================================================================

import json
import os
import pathlib

import cocotb
import numpy as np

from benches.logicbench.cases import lock
from benches.logicbench.harness import (CAL_FAIL, NDIV, SETTLE_TOLERANCE, Loop, Pulses, corner,
                                        locked_now, target_hz)
from meas import relock

LOCK_LIMIT = 5000
HOLD_CYCLES = 300
RESET_CYCLES = 4

# A cold start runs 10000 cycles (400 us), room for the logic's own bounds:
# two acquisitions of at most 4096 cycles each with their searches, after
# which the logic either holds lock or has set cal_fail.
COLD_CYCLES = 10000

# The N = 12 to 20 step is taken from several N = 12 states: after a cold
# start at N = 20, N = 12 is held for each of these times before N = 20 is
# written, so the accumulator, the modulator and the plant start elsewhere.
DWELLS_US = (20, 30, 40, 50)

# The warmed case calibrates the fast-mode lift at its 25 C figure, takes the
# corner's once lock is held WARM_AT_US after rst_n's release, and steps to
# N = 12 WARM_HOLD_US later and back after DOWN_HOLD_US.
WARM_AT_US = 100
WARM_HOLD_US = 20
DOWN_HOLD_US = 40

# The vint wait in the breakdown ends where the sequencer (instance control)
# first enters its counting state, and acquisition where its confirming
# count starts (gate_ready rises), both read through the hierarchy. Without
# that handle the breakdown cannot be made and the step is a miss.
COUNT_INDEX = 4


class Miss(Exception):
    pass


def count_started(dut):
    """True while the sequencer counts, when its state can be read."""
    try:
        state = dut.control.state
        return state.value.is_resolvable and int(state.value) == COUNT_INDEX
    except AttributeError:
        return None


def confirming(dut):
    """True while the sequencer's confirming count may run."""
    try:
        return int(dut.control.gate_ready.value) == 1
    except AttributeError:
        return None
    except ValueError:
        return False


def output_path(case):
    return pathlib.Path(os.environ["RELOCK_DIR"]) / f"{case}.json"


# ------------------------------------------------------------------------------
# One step
# ------------------------------------------------------------------------------

async def measure(loop, n_from, n_to, watch):
    """Relock from the N write to n_to, with its breakdown. Raises Miss where
    the logic does not lock or clk_out does not settle."""
    loop.write(NDIV, n_to)
    await loop.run(1)
    written = len(loop.records["time"])
    t_write = loop.records["time"][-1] + loop.Tref * 1e-12
    await loop.run(20)
    await lock(loop, LOCK_LIMIT)
    if not locked_now(loop):
        raise Miss(f"no lock within {LOCK_LIMIT} cycles of the N write")
    await loop.run(HOLD_CYCLES)
    t_end = loop.cycle_time()

    # The spine from one period before the write is enough for the settling
    # edge, and reading the whole walk's trace at every step would cost more
    # than the step itself.
    edges, gated = loop.spine(after=t_write - loop.Tref * 1e-12)
    window = gated & (edges < t_end)
    index = slice(written, None)
    times = loop.records["time"]
    t_count = next((times[k] for k in watch.starts if k >= written), None)
    gate = loop.array("gate")
    opened = next((k for k in range(written + 1, gate.size) if gate[k] == 1 and gate[k - 1] == 0), None)
    t_confirm = (None if opened is None else
                 next((times[k] for k in reversed(watch.confirms) if written <= k <= opened), None))
    try:
        settle = relock.settle_time(edges[window], target_hz(loop.params, n_to), SETTLE_TOLERANCE,
                                    t_write)
        parts = relock.breakdown(loop.array("time")[index], loop.array("pfd_hold")[index],
                                 loop.array("vint_fast")[index], gate[index], t_write, settle,
                                 t_count, t_confirm)
    except ValueError as error:
        raise Miss(str(error)) from None
    result = {"step": f"{n_from}-{n_to}", "from": n_from, "to": n_to, "relock_us": settle * 1e6}
    result.update({f"{name}_us": value * 1e6 for name, value in parts.items()})
    try:
        result["preset_lsb"] = relock.preset_error(loop.array("pfd_hold")[index], loop.array("fine")[index])
    except ValueError:
        result["preset_lsb"] = None
    return result


async def restore(loop, n):
    """Logic reset and a cold start at n, so the next step starts from lock."""
    await loop.reset(RESET_CYCLES)
    loop.write(NDIV, n)
    await loop.run(20)
    await lock(loop, LOCK_LIMIT)
    if not locked_now(loop):
        return False
    await loop.run(HOLD_CYCLES)
    return True


class CountWatch:
    """Periods where the sequencer entered its counting state, and where its
    confirming count could start."""

    def __init__(self, loop):
        self.loop = loop
        self.starts = []
        self.confirms = []
        self.previous = False
        self.ready = False
        original = loop.step

        async def step():
            await original()
            now = count_started(loop.dut)
            ready = confirming(loop.dut)
            if now and not self.previous:
                self.starts.append(len(loop.records["time"]) - 1)
            if ready and not self.ready:
                self.confirms.append(len(loop.records["time"]) - 1)
            self.previous = bool(now)
            self.ready = bool(ready)
        loop.step = step


# ------------------------------------------------------------------------------
# Walk
# ------------------------------------------------------------------------------

async def relock_walk(dut, steps, case):
    """Every step in order from one cold start. A step that misses is kept
    with its reason, and the logic is reset and locked at the step's N before
    the walk goes on."""
    params = corner("fit")
    loop = Loop(dut, params, n=20)
    watch = CountWatch(loop)
    await loop.start()
    first = steps[0][0]
    if first != 20:
        loop.write(NDIV, first)
    await loop.run(20)
    await lock(loop, LOCK_LIMIT)
    if not locked_now(loop):
        raise RuntimeError(f"no lock at cold start, N = {first}")
    await loop.run(HOLD_CYCLES)

    results = []
    for n_from, n_to in steps:
        try:
            results.append(await measure(loop, n_from, n_to, watch))
        except Miss as miss:
            entry = {"step": f"{n_from}-{n_to}", "from": n_from, "to": n_to, "missed": str(miss)}
            entry["restored"] = await restore(loop, n_to)
            results.append(entry)
        dut._log.info("relock %s", results[-1])
    output_path(case).write_text(json.dumps(results, indent=1) + "\n")


@cocotb.test()
async def relock_12_to_20(dut):
    await relock_walk(dut, [(12, 20)], "relock_12_to_20")


@cocotb.test()
async def relock_all_steps(dut):
    await relock_walk(dut, relock.ordered_steps(list(range(12, 21))), "relock_all_steps")


# ------------------------------------------------------------------------------
# Cold start and the step from several states
# ------------------------------------------------------------------------------

@cocotb.test()
async def cold_start_n20(dut):
    """Cold start with NDIV at its reset value of 20, from rst_n's release to
    declared lock, for COLD_CYCLES with the logic's own time-outs, and the
    slips its acquisitions saw. A start that does not lock is kept as a miss
    with cal_fail and the band moves."""
    params = corner("fit")
    loop = Loop(dut, params, n=20)
    # each slip in acquisition steps the band, jumps the fine code or fails
    watch = Pulses(loop, ("slip",))
    await loop.start(reset_cycles=RESET_CYCLES)
    released = RESET_CYCLES * loop.Tref * 1e-12
    await loop.run(COLD_CYCLES)
    times = loop.array("time")
    band = loop.array("band")
    result = {"n": 20, "cal_fail": bool(np.any(loop.flag(CAL_FAIL))),
              "band_moves": int(np.sum(band[1:] != band[:-1])), "slips": watch.count("slip")}
    locked = relock.first_rise(times, loop.array("locked"), released)
    opened = relock.first_rise(times, loop.array("gate"), released)
    if locked is None:
        result["missed"] = (f"no lock within {COLD_CYCLES} cycles of rst_n's release "
                            f"(cal_fail {'set' if result['cal_fail'] else 'not set'}, "
                            f"{result['band_moves']} band moves)")
    else:
        result["lock_us"] = locked * 1e6
        result["gate_us"] = opened * 1e6
    dut._log.info("cold start %s", result)
    output_path("cold_start_n20").write_text(json.dumps(result, indent=1) + "\n")


@cocotb.test()
async def relock_12_to_20_states(dut):
    """The N = 12 to 20 step after N = 12 was held for each of DWELLS_US,
    from one cold start at N = 20."""
    params = corner("fit")
    loop = Loop(dut, params, n=20)
    watch = CountWatch(loop)
    await loop.start()
    await loop.run(20)
    await lock(loop, LOCK_LIMIT)
    if not locked_now(loop):
        raise RuntimeError("no lock at cold start, N = 20")
    await loop.run(HOLD_CYCLES)

    results = []
    for dwell in DWELLS_US:
        loop.write(NDIV, 12)
        await loop.run(round(dwell * 1e-6 * params["fref"]))
        held = bool(locked_now(loop))
        try:
            entry = await measure(loop, 12, 20, watch)
        except Miss as miss:
            entry = {"step": "12-20", "from": 12, "to": 20, "missed": str(miss)}
            entry["restored"] = await restore(loop, 20)
        entry.update({"dwell_us": dwell, "locked_at_12": held})
        results.append(entry)
        dut._log.info("relock from state %s", entry)
    output_path("relock_12_to_20_states").write_text(json.dumps(results, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Relock after the die has warmed
# ------------------------------------------------------------------------------

def settled_since(loop, n, t_write, t_end):
    """Settling time of clk_out to N fref from t_write over the edges before
    t_end, or None where it has not settled by then."""
    edges, gated = loop.spine(after=t_write - loop.Tref * 1e-12)
    window = gated & (edges < t_end)
    try:
        return relock.settle_time(edges[window], target_hz(loop.params, n), SETTLE_TOLERANCE, t_write)
    except ValueError:
        return None


def measured_lift(dut):
    """The lift the sequencer measured at cold start in fine LSB, or None
    where it cannot be read through the hierarchy."""
    try:
        value = dut.control.lift.value
    except AttributeError:
        return None
    return value.to_signed() if value.is_resolvable else None


@cocotb.test()
async def relock_12_to_20_warmed(dut):
    """Cold start at N = 20 with the fast-mode lift at its 25 C figure, the
    corner's lift from WARM_AT_US after rst_n's release, then N = 12 for
    DOWN_HOLD_US and the step back to 20."""
    params = corner("fit")
    missing = [key for key in ("fast_shift_cal_lsb", "fast_shift_lsb") if key not in params]
    if missing:
        raise KeyError(f"the fit gives no {' or '.join(missing)}")
    loop = Loop(dut, params, n=20)
    loop.plant.set_fast_shift(params["fast_shift_cal_lsb"])
    watch = CountWatch(loop)
    await loop.start(reset_cycles=RESET_CYCLES)
    released = RESET_CYCLES * loop.Tref * 1e-12
    result = {"fast_shift_cal_lsb": params["fast_shift_cal_lsb"], "fast_shift_lsb": params["fast_shift_lsb"],
              "warm_at_us": WARM_AT_US, "steps": []}

    # lock held at the calibration's lift
    warm_at = round((released + WARM_AT_US * 1e-6) * params["fref"])
    await loop.run(warm_at - loop.plant.cycle_index)
    if not locked_now(loop):
        result["missed"] = f"no declared lock {WARM_AT_US} us after rst_n's release"
        dut._log.info("relock after warming %s", result)
        output_path("relock_12_to_20_warmed").write_text(json.dumps(result, indent=1) + "\n")
        return

    # the die warms
    result["lift_measured_lsb"] = measured_lift(dut)
    loop.plant.set_fast_shift(params["fast_shift_lsb"])
    await loop.run(round(WARM_HOLD_US * 1e-6 * params["fref"]))

    # down to N = 12, the next write DOWN_HOLD_US after this one
    loop.write(NDIV, 12)
    await loop.run(1)
    t_down = loop.records["time"][-1] + loop.Tref * 1e-12
    await loop.run(round(DOWN_HOLD_US * 1e-6 * params["fref"]) - 1)

    # back to N = 20
    try:
        up = await measure(loop, 12, 20, watch)
    except Miss as miss:
        up = {"step": "12-20", "from": 12, "to": 20, "missed": str(miss)}

    # settling at N = 12 up to the write of 20
    down = {"step": "20-12", "from": 20, "to": 12}
    settled = settled_since(loop, 12, t_down, t_down + DOWN_HOLD_US * 1e-6)
    if settled is None:
        down["missed"] = f"clk_out does not settle within {DOWN_HOLD_US} us of the N write"
    else:
        down["relock_us"] = settled * 1e6
    result["steps"] += [down, up]
    dut._log.info("relock after warming %s", result)
    output_path("relock_12_to_20_warmed").write_text(json.dumps(result, indent=1) + "\n")
