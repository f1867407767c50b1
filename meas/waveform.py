# ==============================================================================
# waveform.py    Edges, phase errors and power from ngspice wrdata
# ==============================================================================

import math
import os

import numpy as np

# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def _numbers(line, line_number, path):
    try:
        return [float(token) for token in line.split()]
    except ValueError:
        raise ValueError(f"{path}:{line_number}: not numeric: {line.strip()[:60]!r}") from None


def _check_header(tokens, names, path):
    single = ["time"] + list(names)
    paired = [token for name in names for token in ("time", name)]
    lowered = [token.lower() for token in tokens]
    if lowered not in ([name.lower() for name in single], [name.lower() for name in paired]):
        raise ValueError(f"{path}: header {' '.join(tokens)!r} does not match {list(names)}")


def read_wrdata(path, names):
    """Time and a dict of vectors from an ASCII wrdata file.

    Both layouts are read: a time column before every vector, or a single time
    column first (wr_singlescale). A header of names (wr_vecnames) is checked
    against names. Missing, empty or garbled files raise.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such wrdata file")

    with open(path) as handle:
        lines = handle.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()

    rows = []
    line_numbers = []
    for line_number, line in enumerate(lines, start=1):
        if not line.strip():
            raise ValueError(f"{path}:{line_number}: blank line inside the data")
        if line_number == 1 and line.split()[0][0] not in "+-.0123456789":
            _check_header(line.split(), names, path)
            continue
        rows.append(_numbers(line, line_number, path))
        line_numbers.append(line_number)
    if not rows:
        raise ValueError(f"{path}: no data")

    # layout from the column count
    columns = len(rows[0])
    if columns == 2 * len(names):
        layout = "paired"
    elif columns == 1 + len(names):
        layout = "single"
    else:
        raise ValueError(f"{path}: {columns} columns for {len(names)} vectors")
    for line_number, row in zip(line_numbers, rows):
        if len(row) != columns:
            raise ValueError(f"{path}:{line_number}: {len(row)} columns, expected {columns}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in the data")
    time = data[:, 0]
    if layout == "paired":
        if not np.array_equal(data[:, 0::2], np.repeat(time[:, None], len(names), axis=1)):
            raise ValueError(f"{path}: time columns differ between vectors")
        vectors = data[:, 1::2]
    else:
        vectors = data[:, 1:]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")

    return time, {name: vectors[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------

def edges(t, v, threshold, edge="rise"):
    """Threshold crossing times, interpolated linearly between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size == 0 or v.size == 0:
        raise ValueError("no samples")
    if t.shape != v.shape:
        raise ValueError("time and value lengths differ")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    above = v >= threshold
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def periods(edge_times):
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise ValueError(f"{edge_times.size} edges, a period needs 2")
    return np.diff(edge_times)


def frequency(edge_times):
    """Mean frequency over the whole span of the edges."""
    edge_times = np.asarray(edge_times, dtype=float)
    span = periods(edge_times)
    return span.size / (edge_times[-1] - edge_times[0])


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges, end=None):
    """fb edge minus ref edge, one value for every ref edge.

    Positive means fb is late. A ref edge with no fb edge within Tref/2 gets
    nan, which lock_cycles counts as a miss. Tref is the median of the ref
    periods, so at least two ref edges are needed. With end given (the last
    time simulated), ref edges closer than Tref/2 to it are left out, because
    their fb edge may lie beyond the run.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2:
        raise ValueError("phase errors need at least two ref edges")
    half_period = 0.5 * np.median(periods(ref_edges))
    if end is not None:
        ref_edges = ref_edges[ref_edges + half_period <= end]
    if fb_edges.size == 0:
        return np.full(ref_edges.size, np.nan)

    following = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.clip(following - 1, 0, fb_edges.size - 1)] - ref_edges
    after = fb_edges[np.clip(following, 0, fb_edges.size - 1)] - ref_edges
    error = np.where(np.abs(before) < np.abs(after), before, after)
    return np.where(np.abs(error) < half_period, error, np.nan)


def missing_pairs(errors):
    """Indices of ref edges that found no fb edge."""
    return np.nonzero(np.isnan(np.asarray(errors, dtype=float)))[0]


def require_pairs(errors, what):
    """The errors, or ValueError naming the first unmatched ref edge."""
    errors = np.asarray(errors, dtype=float)
    missing = missing_pairs(errors)
    if errors.size == 0:
        raise ValueError(f"{what}: no phase errors")
    if missing.size:
        raise ValueError(f"{what}: {missing.size} ref edges without an fb edge, first at cycle {missing[0]}")
    return errors


def lock_cycles(errors, limit=100e-12):
    """Cycles at the end of the run with |error| <= limit, counted back to the first miss.

    An unmatched edge (nan) is a miss.
    """
    errors = np.asarray(errors, dtype=float)
    outside = np.nonzero(~(np.abs(errors) <= limit))[0]
    if outside.size == 0:
        return int(errors.size)
    return int(errors.size - 1 - outside[-1])


def cycle_counts(ref_edges, clk_edges):
    """clk rising edges in each interval [ref[k], ref[k+1]) between ref rising edges."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    clk_edges = np.asarray(clk_edges, dtype=float)
    if ref_edges.size < 2:
        raise ValueError("cycle counts need at least two ref edges")
    return np.diff(np.searchsorted(clk_edges, ref_edges, side="left"))


def window_mean(t, y, t0, t1):
    """Trapezoidal mean of y over [t0, t1], the window's ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.shape != y.shape:
        raise ValueError("a mean needs matching time and value arrays")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0}, {t1}] lies outside the data [{t[0]}, {t[-1]}]")

    inside = (t > t0) & (t < t1)
    window_t = np.concatenate(([t0], t[inside], [t1]))
    window_y = np.interp(window_t, t, y)
    return float(np.sum(0.5 * (window_y[1:] + window_y[:-1]) * np.diff(window_t)) / (t1 - t0))


def average_power(t, i_supply, vdd, t0, t1):
    """Power delivered by a supply source over [t0, t1], trapezoidal mean.

    ngspice reports a voltage source's own current as flowing from its plus
    node through the source, so it is negative while the source delivers.
    The power is therefore -vdd times the mean of that current.
    """
    return -vdd * window_mean(t, i_supply, t0, t1)


def worst(values, key=abs):
    """The value with the largest key.

    Equal keys (+5 and -5 under abs) go to the larger value, so the answer
    never depends on the order of the values.
    """
    values = list(values)
    if not values:
        raise ValueError("no values to pick a worst from")
    if any(math.isnan(value) for value in values):
        raise ValueError("nan among the values")
    return max(values, key=lambda value: (key(value), value))
