# ==============================================================================
# tie.py    Time interval error against a reference run
# ==============================================================================
"""Edges of a disturbed run are paired by index with the edges of an
undisturbed run of the same deck, which started from the same operating
point. The TIE of edge k is t[k] - t_ref[k]. A straight line in t_ref is
subtracted from the TIE, which removes the constant offset and the mean
frequency shift, because the loop's integral path removes the mean frequency
in use. What is left is judged peak to peak.

The line is fitted by least squares to the TIE's mean over each whole ripple
period, placed at the mean time of that period's edges. A line fitted to every
edge is tilted by the ripple itself, because the ripple's high and low halves
fall at different times inside each period. On a square of 5 edges a period
over 15 periods, that tilt reads about 9 % high."""

import numpy as np


def _edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name}: edge times must be a flat list")
    if edges.size < 3:
        raise ValueError(f"{name}: {edges.size} edges, TIE needs at least 3")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: non-finite edge time")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edge times do not increase")
    return edges


# ------------------------------------------------------------------------------
# TIE
# ------------------------------------------------------------------------------

def tie(edges, reference):
    """TIE of each edge against the reference edge of the same index (s).

    Both runs must hold the same number of edges, give or take one at the end
    of the window, and no edge may move by half a period or more, since that
    would pair an edge with its neighbour.
    """
    edges = _edge_array(edges, "edges")
    reference = _edge_array(reference, "reference")
    if abs(edges.size - reference.size) > 1:
        raise ValueError(f"{edges.size} edges against {reference.size} reference edges")
    count = min(edges.size, reference.size)
    edges, reference = edges[:count], reference[:count]

    error = edges - reference
    half_period = 0.5 * np.median(np.diff(reference))
    if np.any(np.abs(error) >= half_period):
        raise ValueError("an edge moved by half a period or more, so the runs cannot be paired")
    return reference, error


def detrend(times, error, period):
    """error less a straight line in times fitted to its mean over each whole
    ripple period (s). Edges after the last whole period are judged against
    the same line."""
    times = np.asarray(times, dtype=float)
    error = np.asarray(error, dtype=float)
    period = float(period)
    if times.shape != error.shape or times.size < 3:
        raise ValueError("detrend needs matching arrays of at least 3 values")
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"ripple period {period} s is not a positive finite time")
    spacing = np.median(np.diff(times))
    if period < 2 * spacing:
        raise ValueError(f"ripple period {period} s is shorter than two edges")

    # whole periods from the first edge
    elapsed = times - times[0]
    # A guard of 1e-9 period absorbs round-off, so an edge that lies on a
    # period boundary opens the next period.
    index = np.floor(elapsed / period + 1e-9).astype(int)
    whole = int(np.floor((elapsed[-1] + spacing) / period + 1e-9))
    if whole < 2:
        raise ValueError(f"{whole} whole ripple periods in the window, the fit needs at least 2")
    if np.any(np.bincount(index, minlength=whole)[:whole] == 0):
        raise ValueError("a whole ripple period holds no edge")

    # one point a period
    mean_times = np.array([elapsed[index == k].mean() for k in range(whole)])
    means = np.array([error[index == k].mean() for k in range(whole)])
    slope, offset = np.polyfit(mean_times, means, 1)
    return error - (offset + slope * elapsed)


def tie_pp(edges, reference, period):
    """Peak-to-peak TIE with offset and mean frequency removed (s), under a
    ripple of the given period (s)."""
    times, error = tie(edges, reference)
    residual = detrend(times, error, period)
    return float(residual.max() - residual.min())


def worst_tie_pp(pairs, period):
    """Largest peak-to-peak TIE over (edges, reference) pairs, e.g. rising and falling."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no edge sets to judge")
    return max(tie_pp(edges, reference, period) for edges, reference in pairs)


# ------------------------------------------------------------------------------
# rail ripple
# ------------------------------------------------------------------------------

def cycle_means(t, values, edges):
    """Mean of a waveform between each pair of consecutive edges, so a ring's
    own switching drops out and slower ripple stays."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = _edge_array(edges, "edges")
    if t.shape != values.shape or t.size < 2:
        raise ValueError("cycle means need matching time and value arrays")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite value in the waveform")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("edges lie outside the waveform")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(t))))
    at_edges = np.interp(edges, t, integral)
    return np.diff(at_edges) / np.diff(edges)


def ripple_pp(means, reference_means):
    """Peak to peak of the difference of two cycle-mean sequences, cycle by cycle."""
    means = np.asarray(means, dtype=float)
    reference_means = np.asarray(reference_means, dtype=float)
    if means.shape != reference_means.shape or means.size < 2:
        raise ValueError("ripple needs two cycle-mean sequences of equal length")
    difference = means - reference_means
    return float(difference.max() - difference.min())
