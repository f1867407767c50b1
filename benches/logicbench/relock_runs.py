# ==============================================================================
# relock_runs.py    Relock after N steps, logic in Icarus with the plant
# ==============================================================================

import json
import os

import cocotb

from benches.logicbench.cases import lock
from benches.logicbench.harness import (NDIV, SETTLE_TOLERANCE, Loop, corner,
                                        locked_now, target_hz)
from meas import relock

LOCK_LIMIT = 5000
HOLD_CYCLES = 300

# The vint wait in the breakdown ends where the sequencer (instance control)
# first enters its counting state, read through the hierarchy. Without that
# handle the wait stays inside the search figure.
COUNT_INDEX = 4


def count_started(dut):
    """True while the sequencer counts, when its state can be read."""
    try:
        state = dut.control.state
        return state.value.is_resolvable and int(state.value) == COUNT_INDEX
    except AttributeError:
        return None


async def measure(loop, n_from, n_to, starts):
    loop.write(NDIV, n_to)
    await loop.run(1)
    written = len(loop.records["time"])
    t_write = loop.records["time"][-1] + loop.Tref * 1e-12
    await loop.run(20)
    await lock(loop, LOCK_LIMIT)
    if not locked_now(loop):
        raise RuntimeError(f"no lock after the step from N = {n_from} to {n_to}")
    await loop.run(HOLD_CYCLES)
    t_end = loop.cycle_time()

    edges, gated = loop.spine()
    window = gated & (edges < t_end)
    settle = relock.settle_time(edges[window], target_hz(loop.params, n_to), SETTLE_TOLERANCE,
                                t_write)
    index = slice(written, None)
    t_count = next((loop.records["time"][k] for k in starts if k >= written), None)
    parts = relock.breakdown(loop.array("time")[index], loop.array("band")[index],
                             loop.array("fine")[index], loop.array("stage")[index],
                             loop.array("gate")[index], t_write, settle, t_count)
    result = {"step": f"{n_from}-{n_to}", "relock_us": settle * 1e6}
    result.update({f"{name}_us": value * 1e6 for name, value in parts.items()})
    return result


class CountWatch:
    """Periods where the sequencer entered its counting state."""

    def __init__(self, loop):
        self.loop = loop
        self.starts = []
        self.previous = False
        original = loop.step

        async def step():
            await original()
            now = count_started(loop.dut)
            if now and not self.previous:
                self.starts.append(len(loop.records["time"]) - 1)
            self.previous = bool(now)
        loop.step = step


async def relock_walk(dut, steps):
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
        results.append(await measure(loop, n_from, n_to, watch.starts))
        dut._log.info("relock %s", results[-1])
    with open(os.environ["RELOCK_OUT"], "w") as handle:
        json.dump(results, handle, indent=1)


@cocotb.test()
async def relock_12_to_20(dut):
    await relock_walk(dut, [(12, 20)])


@cocotb.test(skip=os.environ.get("RELOCK_ALL") != "1")
async def relock_all_steps(dut):
    await relock_walk(dut, relock.ordered_steps(list(range(12, 21))))
