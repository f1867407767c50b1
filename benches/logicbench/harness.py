# ==============================================================================
# harness.py    Closes the logic's loops around the plant in cocotb
# ==============================================================================

import json
import math
import os
import pathlib

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer
from cocotb.types import Logic

from meas import relock
from model.plant import Codes, Plant

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------

CTRL, NDIV, STEP, BAND, COARSE, STATUS, CODE, BANDNOW = range(8)

LOCKED, LOST, CAL_FAIL, BUSY, N_ERROR = (1 << bit for bit in range(5))

# The output gate must open at integral stage 3 (1/64 LSB a decision), not 2.
# From 32 cycles after stage 2 is reached, pump pulses of a few hundred ps still
# move single clk_out cycles by 0.18 to 0.41 % at tt, ss and ff (residuals of 1
# and 2 %), while from stage 3 every cycle stays within 0.065 %. The gate stage
# case checks this at every corner.
GATE_STAGE = 3
CONFIRM_CYCLES = 32

SETTLE_TOLERANCE = 1e-3

# The first search after reset waits for the bias filters' bypass to be
# released, BIAS_WAIT cycles of ref (the sequencer's parameter).
BIAS_WAIT = 256

# The retiming flop's ref edge leads the logic's clock by the logic's clock-tree
# delay, so a new decision makes early unknown from 200 ps before the logic's
# edge until the SR latch has settled 500 ps after it. A logic flop that
# samples early on ref's rising edge then captures x.
LATCH_CHANGE_PS = -200
LATCH_SETTLED_PS = 500


# A start from presets carries the gain count the logic would have measured:
# the fit's own where it gives one, else the count the RTL holds after reset.
GAIN_RESET = 96


def preset_gain(params):
    return int(round(params.get("gain_count", GAIN_RESET)))


def corner(name):
    path = os.environ.get("SATLOOP_PARAMS") if name == "fit" else CASES / f"ladder_{name}.json"
    if not path or not pathlib.Path(path).is_file():
        raise FileNotFoundError(f"plant parameters for {name} not found")
    return json.loads(pathlib.Path(path).read_text())


def read_int(signal):
    """Value of a port, or None when any bit is x or z."""
    try:
        return int(signal.value)
    except ValueError:
        return None


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

class Loop:
    """One ref edge at a time: drive ref and early, read the logic, advance the
    plant over the period, and drive fb's edges at their times (1 ps)."""

    def __init__(self, dut, params, n=20, fb_phase=0.5):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, n=n, fb_phase=fb_phase)
        self.Tref = round(1e12 / params["fref"])
        self.origin = None
        self.early = 0
        self.early_driven = 0
        self.writes = []
        self.write_active = False
        self.status = 0
        keys = ("time", "band", "coarse", "fine", "stage", "gate", "locked", "status", "n",
                "pfd_hold", "vint_fast", "isel", "vint", "vint_target")
        self.records = {key: [] for key in keys}
        self.unknown = 0
        self.bias_rule = None
        self.fb_skew = 0.0
        self.pre_skew = 0.0
        self.pre_rule = None
        self.pre_always = False

    # --------------------------------------------------------------------------
    # Start and reset
    # --------------------------------------------------------------------------

    async def start(self, preset=None, reset_cycles=4):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.fb.value = 0
        dut.pre_count.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.preset_en.value = 1 if preset else 0
        band, coarse, fine = preset[:3] if preset else (0, 0, 0)
        dut.preset_band.value = band
        dut.preset_coarse.value = coarse
        dut.preset_fine.value = fine
        dut.preset_gain.value = preset[3] if preset and len(preset) > 3 else preset_gain(self.params)
        await Timer(self.Tref // 2, unit="ps")
        self.origin = get_sim_time(unit="ps") + self.Tref // 2
        await Timer(self.Tref // 2, unit="ps")
        for _ in range(reset_cycles):
            await self.step()
        self.dut.rst_n.value = 1

        # registers leave reset two edges later, through the synchroniser
        await self.run(3)

    async def reset(self, cycles):
        """rst_n low for cycles periods, asserted just after a ref edge."""
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        await self.run(3)

    # --------------------------------------------------------------------------
    # Registers
    # --------------------------------------------------------------------------

    def write(self, address, data):
        self.writes.append((address, data))

    async def read(self, address):
        """Combinational read between ref edges."""
        self.dut.reg_addr.value = address
        await Timer(1, unit="ps")
        value = read_int(self.dut.reg_rdata)
        self.dut.reg_addr.value = STATUS
        await Timer(1, unit="ps")
        return value

    # --------------------------------------------------------------------------
    # Cycles
    # --------------------------------------------------------------------------

    def now(self):
        return get_sim_time(unit="ps")

    async def until(self, when):
        delay = round(when - self.now())
        if delay > 0:
            await Timer(delay, unit="ps")

    def codes(self):
        dut = self.dut
        values = [read_int(getattr(dut, name)) for name in
                  ("band", "coarse", "fine", "isel", "p", "s", "gate_en", "locked", "stage",
                   "pfd_hold", "force_up", "force_down", "vint_fast")]
        if any(value is None for value in values):
            self.unknown += 1
            values = [0 if value is None else value for value in values]
        band, coarse, fine, isel, p, s, gate, locked, stage, hold, up, down, fast = values
        # the divider never sees a P outside 6..10
        p = min(max(p, 6), 10)
        force = (up - down) if hold else 0
        return Codes(band, coarse, fine, isel, p, s, gate, hold, force, fast), locked, stage

    async def step(self):
        dut = self.dut
        k = self.plant.cycle_index
        edge = self.origin + k * self.Tref
        changing = self.early != self.early_driven
        if changing:
            await self.until(edge + LATCH_CHANGE_PS)
            dut.early.value = Logic("X")
        await self.until(edge)
        dut.ref_clk.value = 1

        await self.until(edge + LATCH_SETTLED_PS)
        dut.early.value = self.early
        self.early_driven = self.early
        await self.until(edge + 1000)
        codes, locked, stage = self.codes()
        if not self.write_active:
            status = read_int(dut.reg_rdata)
            self.status = 0xff if status is None else status

        if self.bias_rule is not None:
            self.plant.bias = self.bias_rule(self, codes)
        transitions, self.early = self.plant.cycle(codes)

        record = self.records
        record["time"].append(k * self.Tref * 1e-12)
        record["band"].append(codes.band)
        record["coarse"].append(codes.coarse)
        record["fine"].append(codes.fine)
        record["stage"].append(stage)
        record["gate"].append(codes.gate_en)
        record["locked"].append(locked)
        record["status"].append(self.status)
        record["n"].append(codes.n)
        record["pfd_hold"].append(codes.pfd_hold)
        record["vint_fast"].append(codes.fast)
        record["isel"].append(codes.isel)
        record["vint"].append(self.plant.u)
        record["vint_target"].append(self.plant.code_target(codes))

        # fb and prescaler edges and ref's falling edge, in time order
        events = [(max(round((t + self.fb_skew) * 1e12) + self.origin, edge + 1001), "fb", level)
                  for t, level in transitions]
        # The logic reads its prescaler count only while the loop is open, so
        # the edges are driven then (and always for a case that watches them),
        # which halves the simulation's events in lock.
        drive_prescaler = codes.pfd_hold or self.pre_always or self.pre_rule is not None
        prescaler = [(round((t + self.pre_skew) * 1e12) + self.origin, level)
                     for t, level in self.plant.pre_transitions] if drive_prescaler else []
        if self.pre_rule is not None:
            prescaler = self.pre_rule(self, prescaler, edge + self.Tref // 2)
        events += [(max(when, edge + 1001), "pre", level) for when, level in prescaler]
        events.append((edge + self.Tref // 2, "ref", 0))
        events.sort(key=lambda event: event[0])
        last = edge + 1000
        for when, name, level in events:
            # two changes in one picosecond would merge into one
            when = max(when, last + 1) if name != "ref" else when
            last = when
            await self.until(when)
            if name == "fb":
                dut.fb.value = level
            elif name == "pre":
                dut.pre_count.value = level
            else:
                dut.ref_clk.value = 0
                self.falling_edge()

    def falling_edge(self):
        """Register port changes half a period from the edge that takes them."""
        dut = self.dut
        if self.write_active:
            dut.reg_we.value = 0
            dut.reg_addr.value = STATUS
            self.write_active = False
        elif self.writes:
            address, data = self.writes.pop(0)
            dut.reg_we.value = 1
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            self.write_active = True

    async def run(self, cycles, stop=None):
        """Runs up to cycles periods, or until stop(self) is true. Returns the
        number of periods run."""
        for count in range(1, cycles + 1):
            await self.step()
            if stop is not None and stop(self):
                return count
        return cycles

    # --------------------------------------------------------------------------
    # Records
    # --------------------------------------------------------------------------

    def array(self, key):
        return np.asarray(self.records[key])

    def cycle_time(self):
        return self.plant.cycle_index * self.Tref * 1e-12

    def flag(self, bit, since=0):
        return (self.array("status")[since:] & bit) != 0

    def spine(self, after=None):
        return self.plant.spine_edges(after)

    def peak_frequency(self, after):
        edges, gated = self.spine()
        return relock.peak_frequency(edges, gated, after)

    def settle(self, target, start, min_cycles=100):
        edges, gated = self.spine()
        return relock.settle_time(edges[gated], target, SETTLE_TOLERANCE, start, min_cycles)


# ------------------------------------------------------------------------------
# Pulses read through the hierarchy
# ------------------------------------------------------------------------------

class Pulses:
    """Cycles where the sequencer's outputs or signals (instance control)
    named here were high, read through the hierarchy after every period: by
    default loss of lock and the carries into the coarse level."""

    NAMES = ("lost_event", "carry_up", "carry_down")

    def __init__(self, loop, names=NAMES):
        self.names = tuple(names)
        self.cycles = {name: [] for name in self.names}
        original = loop.step

        async def step():
            await original()
            for name in self.names:
                value = getattr(loop.dut.control, name).value
                if not value.is_resolvable:
                    raise RuntimeError(f"the sequencer's {name} is unknown")
                if int(value):
                    self.cycles[name].append(len(loop.records["time"]) - 1)
        loop.step = step

    def count(self, name, since=0):
        return sum(k >= since for k in self.cycles[name])


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

class Checks:
    """Collects a case's failed checks, so one case reports all of them."""

    def __init__(self, log, name):
        self.log = log
        self.name = name
        self.failed = []

    def __call__(self, condition, text):
        if condition:
            self.log.info("pass: %s", text)
        else:
            self.log.error("FAIL: %s", text)
            self.failed.append(text)
        return bool(condition)

    def done(self):
        result = pathlib.Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))
        with result.open("a") as handle:
            handle.write(json.dumps({"case": self.name, "failed": self.failed}) + "\n")
        assert not self.failed, f"{len(self.failed)} failed checks: " + "; ".join(self.failed)


def target_hz(params, n):
    return params["fref"] * n


def locked_now(loop):
    return loop.records["locked"] and loop.records["locked"][-1] == 1


def gate_runts(gate, entries, minimum=32):
    """gate_en pulses shorter than minimum periods that were not ended by a
    search entry. entries holds the period indexes where a search began."""
    gate = np.asarray(gate)
    rises = np.flatnonzero((gate[1:] == 1) & (gate[:-1] == 0)) + 1
    falls = np.flatnonzero((gate[1:] == 0) & (gate[:-1] == 1)) + 1
    runts = 0
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] - rise < minimum:
            if not any(rise < entry <= later[0] + 1 for entry in entries):
                runts += 1
    return runts


def gate_open_during_search(loop, since=0):
    """Periods where the band or coarse level changed while gate_en was high."""
    band = loop.array("band")[since:]
    coarse = loop.array("coarse")[since:]
    gate = loop.array("gate")[since:]
    moved = np.zeros(band.size, dtype=bool)
    moved[1:] = (band[1:] != band[:-1]) | (coarse[1:] != coarse[:-1])
    return int(np.sum(moved & (gate == 1)))


def frequency_error(loop, n, cycles=100):
    """Mean clk_out frequency error over the last cycles ring periods, gate aside."""
    edges, _ = loop.spine()
    if edges.size < cycles + 1:
        return math.inf
    return abs((cycles / (edges[-1] - edges[-1 - cycles])) / target_hz(loop.params, n) - 1)
