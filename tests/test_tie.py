# ==============================================================================
# test_tie.py    Known-answer tests of the TIE measurement
# ==============================================================================

import numpy as np
import pytest

from meas import tie

PERIOD = 2e-9
RIPPLE = 10e-9


def reference_edges(count=150, start=5e-9):
    return start + PERIOD * np.arange(count)


def rippled(reference, amplitude, drift=0.0, offset=0.0):
    """Edges moved by a 100 MHz sine of known amplitude, a frequency drift and an offset."""
    phase = 2 * np.pi * (reference - reference[0]) / RIPPLE
    return reference + offset + drift * (reference - reference[0]) + amplitude * np.sin(phase + 0.4)


def squared(reference, amplitude, drift=0.0, offset=0.0):
    """Edges moved by a 100 MHz square, high on the first 3 of every 5 edges
    (the first half of each period) and low on the other 2."""
    high = np.arange(reference.size) % 5 < 3
    return (reference + offset + drift * (reference - reference[0])
            + np.where(high, amplitude, -amplitude))


# Results are compared in ps, because pytest.approx allows 1e-12 absolute by
# default, which is most of a TIE figure in seconds.
def tie_ps(edges, reference):
    return tie.tie_pp(edges, reference, RIPPLE) * 1e12


# 5 edges a period sample the sine at 5 phases, which span 1.853 amplitudes rather than 2
SINE_PP = np.ptp(np.sin(0.4 + 2 * np.pi * np.arange(5) / 5))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_sine_known_answer():
    reference = reference_edges()
    assert tie_ps(rippled(reference, 8e-12), reference) == pytest.approx(8 * SINE_PP, rel=0.005)


def test_mean_frequency_and_offset_are_removed():
    reference = reference_edges()
    edges = rippled(reference, 5e-12, drift=2e-4, offset=30e-12)
    assert tie_ps(edges, reference) == pytest.approx(5 * SINE_PP, rel=0.005)


def test_factor_of_two_is_seen():
    reference = reference_edges()
    small = tie_ps(rippled(reference, 5e-12), reference)
    large = tie_ps(rippled(reference, 10e-12), reference)
    assert large / small == pytest.approx(2.0, rel=0.005)
    assert small == pytest.approx(5 * SINE_PP, rel=0.005)


def test_square_known_answer():
    reference = reference_edges(75)
    edges = squared(reference, 7e-12)
    assert tie_ps(edges, reference) == pytest.approx(14.0, rel=0.005)

    # a line fitted to every edge reads the same square about 9 % high
    times, error = tie.tie(edges, reference)
    slope, offset = np.polyfit(times - times[0], error, 1)
    residual = error - (offset + slope * (times - times[0]))
    assert np.ptp(residual) * 1e12 == pytest.approx(15.24, abs=0.02)


def test_square_with_edges_on_period_boundaries():
    # from a 3.7 ns start some edges fall a rounding error short of their period
    reference = reference_edges(75, 3.7e-9)
    assert tie_ps(squared(reference, 7e-12), reference) == pytest.approx(14.0, rel=0.005)


def test_square_with_drift_and_offset():
    reference = reference_edges(75)
    edges = squared(reference, 7e-12, drift=2e-4, offset=30e-12)
    assert tie_ps(edges, reference) == pytest.approx(14.0, rel=0.005)


def test_edges_past_the_last_whole_period_follow_the_line():
    # 3 high edges after 15 whole periods, with a drift the line must carry on
    reference = reference_edges(78)
    edges = squared(reference, 7e-12, drift=2e-4)
    times, error = tie.tie(edges, reference)
    residual = tie.detrend(times, error, RIPPLE)
    assert np.allclose(residual[-3:], residual[0], rtol=0, atol=1e-15)
    assert tie_ps(edges, reference) == pytest.approx(14.0, rel=0.005)


def test_two_whole_periods_are_enough():
    reference = reference_edges(10)
    assert tie_ps(squared(reference, 7e-12), reference) == pytest.approx(14.0, rel=0.005)


def test_sign_of_tie():
    reference = reference_edges()
    edges = reference.copy()
    edges[60] += 4e-12
    times, error = tie.tie(edges, reference)
    assert error[60] * 1e12 == pytest.approx(4.0)
    assert np.all(np.delete(error, 60) == 0)


def test_clean_run_has_no_tie():
    reference = reference_edges()
    assert tie_ps(reference.copy(), reference) == pytest.approx(0.0, abs=1e-3)


def test_one_extra_edge_at_the_end_is_dropped():
    reference = reference_edges()
    edges = np.append(rippled(reference, 3e-12), reference[-1] + PERIOD)
    assert tie_ps(edges, reference) == pytest.approx(3 * SINE_PP, rel=0.005)


# ------------------------------------------------------------------------------
# Worst of several edge sets, both orders
# ------------------------------------------------------------------------------

def test_worst_picks_larger_in_both_orders():
    reference = reference_edges()
    small = (rippled(reference, 3e-12), reference)
    large = (rippled(reference, 7e-12), reference)
    assert tie.worst_tie_pp([small, large], RIPPLE) * 1e12 == pytest.approx(7 * SINE_PP, rel=0.005)
    assert tie.worst_tie_pp([large, small], RIPPLE) * 1e12 == pytest.approx(7 * SINE_PP, rel=0.005)


def test_unequal_peaks_in_both_orders():
    reference = reference_edges()
    edges = reference.copy()
    edges[40] += 9e-12
    edges[90] -= 3e-12
    mirrored = reference.copy()
    mirrored[40] -= 3e-12
    mirrored[90] += 9e-12
    assert tie_ps(edges, reference) == pytest.approx(12.0, rel=0.02)
    assert tie_ps(mirrored, reference) == pytest.approx(12.0, rel=0.02)


# ------------------------------------------------------------------------------
# Bad input must fail
# ------------------------------------------------------------------------------

def test_swapped_edge_fails():
    reference = reference_edges()
    edges = reference.copy()
    edges[[30, 31]] = edges[[31, 30]]
    with pytest.raises(ValueError):
        tie.tie_pp(edges, reference, RIPPLE)


def test_slipped_edge_fails():
    reference = reference_edges()
    edges = reference.copy()
    edges[70:] += 0.6 * PERIOD
    with pytest.raises(ValueError):
        tie.tie_pp(edges, reference, RIPPLE)


def test_missing_edges_fail():
    reference = reference_edges()
    with pytest.raises(ValueError):
        tie.tie_pp(reference[:-5], reference, RIPPLE)
    with pytest.raises(ValueError):
        tie.tie_pp([], reference, RIPPLE)
    with pytest.raises(ValueError):
        tie.worst_tie_pp([], RIPPLE)


def test_garbled_edges_fail():
    reference = reference_edges()
    edges = reference.copy()
    edges[12] = np.nan
    with pytest.raises(ValueError):
        tie.tie_pp(edges, reference, RIPPLE)
    with pytest.raises(ValueError):
        tie.tie_pp(np.vstack([reference, reference]), reference, RIPPLE)


def test_short_window_fails():
    # 9 edges at 2 ns leave the second period one edge short
    reference = reference_edges(9)
    with pytest.raises(ValueError):
        tie.tie_pp(squared(reference, 7e-12), reference, RIPPLE)


@pytest.mark.parametrize("period", [0.0, -RIPPLE, np.nan, np.inf, 10.0, PERIOD])
def test_bad_ripple_period_fails(period):
    # 10.0 is the period in ns, and one edge spacing is too short to average over
    reference = reference_edges(75)
    with pytest.raises(ValueError, match="ripple period"):
        tie.tie_pp(squared(reference, 7e-12), reference, period)
    with pytest.raises(ValueError, match="ripple period"):
        tie.worst_tie_pp([(squared(reference, 7e-12), reference)], period)


# ------------------------------------------------------------------------------
# Rail ripple from cycle means
# ------------------------------------------------------------------------------

def ring_rail(t, ripple_amplitude):
    """0.75 V rail with a 500 MHz switching ripple and a 100 MHz sine of known amplitude."""
    return (0.75 + 0.02 * np.sin(2 * np.pi * t / PERIOD)
            + ripple_amplitude * np.sin(2 * np.pi * t / RIPPLE))


def test_cycle_means_drop_the_switching():
    t = np.arange(0, 60e-9, 5e-12)
    edges = reference_edges(25, 4e-9)
    means = tie.cycle_means(t, ring_rail(t, 0.0), edges)
    assert np.allclose(means, 0.75, atol=1e-6)


def test_rail_ripple_known_answer():
    t = np.arange(0, 160e-9, 5e-12)
    edges = reference_edges(70, 4e-9)
    quiet = tie.cycle_means(t, ring_rail(t, 0.0), edges)
    small = tie.ripple_pp(tie.cycle_means(t, ring_rail(t, 0.5e-3), edges), quiet)
    large = tie.ripple_pp(tie.cycle_means(t, ring_rail(t, 1.0e-3), edges), quiet)
    # a 2 ns mean of a 10 ns sine keeps sinc(0.2) = 0.935 of it, sampled 5 times a period
    assert small == pytest.approx(2 * 0.5e-3 * 0.935, rel=0.06)
    assert large / small == pytest.approx(2.0, rel=0.01)


def test_rail_ripple_bad_input_fails():
    t = np.arange(0, 60e-9, 5e-12)
    edges = reference_edges(25, 4e-9)
    with pytest.raises(ValueError):
        tie.cycle_means(t, ring_rail(t, 0.0)[:-1], edges)
    with pytest.raises(ValueError):
        tie.cycle_means(t, ring_rail(t, 0.0), edges[::-1])
    with pytest.raises(ValueError):
        tie.cycle_means(t, ring_rail(t, 0.0), reference_edges(40, 4e-9))
    with pytest.raises(ValueError):
        tie.ripple_pp([0.7, 0.71], [0.7])
