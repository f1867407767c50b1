# ==============================================================================
# relock.py    Lock time and relock breakdown at clk_out
# ==============================================================================

import math

import numpy as np

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("at least two clk_out edges are needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError("clk_out edges hold a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("clk_out edges are not strictly increasing")
    return edges


def cycle_frequency(edges):
    """Frequency of every whole cycle between consecutive rising edges."""
    return 1.0 / np.diff(_edges(edges))


def settle_time(edges, target, tolerance, start, min_cycles=100):
    """Time from start to the first clk_out edge after which every cycle's
    frequency stays within tolerance (a fraction) of target.

    A gap where the gate held clk_out low counts as one long cycle, so it is
    never inside the tolerance. The run must show at least min_cycles settled
    cycles after that edge, otherwise the settling is not proven and this
    raises.
    """
    if not (target > 0 and tolerance > 0):
        raise ValueError("target and tolerance must be positive")
    edges = _edges(edges)
    frequency = 1.0 / np.diff(edges)
    inside = np.abs(frequency / target - 1) <= tolerance

    # first index from which every later cycle is inside
    outside = np.flatnonzero(~inside)
    first = 0 if outside.size == 0 else outside[-1] + 1
    while first < edges.size - 1 and edges[first] < start:
        first += 1
    settled = edges.size - 1 - first
    if settled < min_cycles:
        raise ValueError(f"clk_out does not stay within {tolerance:.2%} of {target / 1e6:.1f} MHz "
                         f"for {min_cycles} cycles by the end of the run")
    return edges[first] - start


def peak_frequency(edges, gated, after):
    """Highest whole-cycle frequency at clk_out from time after on. Only cycles
    whose start and end edges both passed the gate count."""
    edges = _edges(edges)
    gated = np.asarray(gated, dtype=bool)
    if gated.shape != edges.shape:
        raise ValueError("one gate flag is needed for every edge")
    whole = gated[:-1] & gated[1:] & (edges[:-1] >= after)
    if not np.any(whole):
        raise ValueError("no whole clk_out cycle after the gate opened")
    return float(np.max(1.0 / np.diff(edges)[whole]))


def worst_window_error(edges, gated, after, cycles, target, stop=math.inf):
    """Frequency error, as a signed fraction of target, of the window of
    cycles whole clk_out cycles that is farthest from target, between times
    after and stop.

    Windows follow one another without overlap through each stretch of edges
    that all passed the gate, and a new stretch after a gate gap starts its
    own windows, so no window spans a gap. With cycles equal to N, a window
    is one reference period of the locked loop. Raises where no whole window
    passed the gate."""
    edges = _edges(edges)
    gated = np.asarray(gated, dtype=bool)
    if gated.shape != edges.shape:
        raise ValueError("one gate flag is needed for every edge")
    if not (isinstance(cycles, int) and cycles >= 1):
        raise ValueError("a window holds a whole number of cycles, at least one")
    if not target > 0:
        raise ValueError("target must be positive")
    usable = np.concatenate([[False], gated & (edges >= after) & (edges <= stop), [False]]).astype(int)
    starts = np.flatnonzero(np.diff(usable) == 1)
    stops = np.flatnonzero(np.diff(usable) == -1) - 1
    errors = []
    for start, stop in zip(starts, stops):
        first = np.arange(start, stop - cycles + 1, cycles)
        errors.append(cycles / (edges[first + cycles] - edges[first]) / target - 1)
    errors = np.concatenate(errors) if errors else np.empty(0)
    if errors.size == 0:
        raise ValueError(f"no window of {cycles} whole clk_out cycles passed the gate")
    return float(errors[np.argmax(np.abs(errors))])


# ------------------------------------------------------------------------------
# Relock breakdown
# ------------------------------------------------------------------------------

def breakdown(times, pfd_hold, vint_fast, gate_en, t_write, relock, t_count, t_confirm):
    """Splits a relock into vint wait, search, acquisition and confirming count.

    Per reference cycle: time, pfd_hold, vint_fast and gate_en from the
    logic's ports. The vint wait runs from the N write to t_count, the start
    of the first search count. The search ends when the loop closes for the
    last time before the gate opens (pfd_hold falls), acquisition at
    t_confirm, the start of the confirming count, and the confirming count
    when gate_en rises. The rest, to the settled edge, is the output's own
    settling. Also returned: release_lead, the time from the fast vint pole's
    last release before the confirming count to that count (zero where the
    pole was never raised after the write).
    """
    arrays = [np.asarray(x) for x in (times, pfd_hold, vint_fast, gate_en)]
    lengths = {len(x) for x in arrays}
    if len(lengths) != 1 or lengths == {0}:
        raise ValueError("the per-cycle records must be of one non-zero length")
    times, pfd_hold, vint_fast, gate_en = arrays
    after = times >= t_write
    if not np.any(after):
        raise ValueError("no record after the N write")
    if t_count is None or t_confirm is None:
        raise ValueError("the first count's or the confirming count's start is missing")

    opened = np.flatnonzero((gate_en == 1) & after & (times > t_confirm))
    if opened.size == 0:
        raise ValueError("the relock never shows the gate opening")
    opened = int(opened[0])
    closes = np.flatnonzero((pfd_hold[1:] == 0) & (pfd_hold[:-1] == 1) & after[1:]) + 1
    closes = closes[closes <= opened]
    if closes.size == 0:
        raise ValueError("the relock never shows the loop closing")
    closed = int(closes[-1])
    if not t_write <= t_count <= times[closed] <= t_confirm <= times[opened]:
        raise ValueError("the write, first count, close, confirming count and gate are out of order")

    marks = [t_write, t_count, times[closed], t_confirm, times[opened]]
    parts = dict(zip(("vint_wait", "search", "acquisition", "confirming_count"), np.diff(marks)))
    parts["output_settling"] = t_write + relock - times[opened]
    for name, value in parts.items():
        if not math.isfinite(value) or value < -1e-12:
            raise ValueError(f"relock part {name} is negative or not finite")

    before = after & (times <= t_confirm)
    releases = np.flatnonzero((vint_fast[1:] == 0) & (vint_fast[:-1] == 1) & before[1:]) + 1
    parts["release_lead"] = float(t_confirm - times[releases[-1]]) if releases.size else 0.0
    return {name: float(value) for name, value in parts.items()}


def preset_error(pfd_hold, fine, settled=64):
    """The fine preset less the code held at the end, in LSB: the mean code
    over the 3 cycles after the loop's last close (pfd_hold falls) less the
    mean over the last settled cycles, which averages the modulator's
    dither."""
    pfd_hold, fine = np.asarray(pfd_hold), np.asarray(fine, dtype=float)
    if pfd_hold.shape != fine.shape or fine.ndim != 1:
        raise ValueError("one pfd_hold flag is needed for every fine code")
    closes = np.flatnonzero((pfd_hold[1:] == 0) & (pfd_hold[:-1] == 1)) + 1
    if closes.size == 0:
        raise ValueError("the record never shows the loop closing")
    close = int(closes[-1])
    if fine.size < close + 4 + settled:
        raise ValueError("the record ends too soon after the loop closes")
    return float(np.mean(fine[close + 1:close + 4]) - np.mean(fine[-settled:]))


def first_rise(times, flag, start):
    """Time from start to the first period at or after start whose flag is 1
    (lock declared, the gate opened), or None where it never is. times holds
    one strictly increasing period start for every flag, which is 0 or 1."""
    times, flag = np.asarray(times, dtype=float), np.asarray(flag)
    if times.ndim != 1 or times.shape != flag.shape or times.size == 0:
        raise ValueError("one flag is needed for every period time")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("period times are not finite and strictly increasing")
    if not np.all((flag == 0) | (flag == 1)):
        raise ValueError("a flag is neither 0 nor 1")
    if not times[0] <= start <= times[-1]:
        raise ValueError("start lies outside the record")
    hits = np.flatnonzero((flag == 1) & (times >= start))
    return None if hits.size == 0 else float(times[hits[0]] - start)


def ordered_steps(values):
    """Every ordered pair of distinct values exactly once, as one walk, so a
    sweep of N steps needs a single cold start (Hierholzer)."""
    values = list(values)
    if len(values) < 2 or len(set(values)) != len(values):
        raise ValueError("at least two distinct values are needed")
    remaining = {a: [b for b in values if b != a] for a in values}
    stack, walk = [values[0]], []
    while stack:
        node = stack[-1]
        if remaining[node]:
            stack.append(remaining[node].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return list(zip(walk[:-1], walk[1:]))


# ------------------------------------------------------------------------------
# Sweeps and ramps
# ------------------------------------------------------------------------------

def sweep_summary(results, key="relock_us"):
    """Worst relock of a sweep of N steps and the steps that missed.

    Each result names its step by from and to and holds either a finite key
    or a missed reason, never both. Returns the worst measured result (None
    when every step missed) and the list of missed results in sweep order.
    """
    results = list(results)
    if not results:
        raise ValueError("no relock results")
    measured, missed = [], []
    for result in results:
        if not all(isinstance(result.get(end), int) for end in ("from", "to")):
            raise ValueError("a relock result does not name its step by from and to")
        has_value = key in result
        has_miss = bool(result.get("missed"))
        if has_value == has_miss:
            raise ValueError(f"step {result['from']} to {result['to']} needs either {key} or a miss")
        if has_miss:
            missed.append(result)
        elif not (math.isfinite(result[key]) and result[key] >= 0):
            raise ValueError(f"step {result['from']} to {result['to']} has no finite {key}")
        else:
            measured.append(result)
    return (max(measured, key=lambda result: result[key]) if measured else None), missed


def gated_error(edges, gated, target, start, stop):
    """Largest per-cycle frequency error at clk_out, as a signed fraction of
    target, over whole cycles between start and stop whose edges both passed
    the gate: the worst window of one cycle."""
    return worst_window_error(edges, gated, start, 1, target, stop)


def coarse_steps(coarse):
    """Steps of the coarse level up and down over a per-cycle record."""
    coarse = np.asarray(coarse)
    if coarse.ndim != 1 or coarse.size < 2:
        raise ValueError("at least two coarse levels are needed")
    if not np.issubdtype(coarse.dtype, np.integer):
        raise ValueError("coarse levels must be integers")
    change = np.diff(coarse)
    return int(change[change > 0].sum()), int(-change[change < 0].sum())
