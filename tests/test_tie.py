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


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_sine_tie_is_twice_the_amplitude():
    reference = reference_edges()
    measured = tie.tie_pp(rippled(reference, 8e-12), reference)
    assert measured == pytest.approx(16e-12, rel=0.03)


def test_mean_frequency_and_offset_are_removed():
    reference = reference_edges()
    edges = rippled(reference, 5e-12, drift=2e-4, offset=30e-12)
    assert tie.tie_pp(edges, reference) == pytest.approx(10e-12, rel=0.03)


def test_factor_of_two_is_seen():
    reference = reference_edges()
    small = tie.tie_pp(rippled(reference, 5e-12), reference)
    large = tie.tie_pp(rippled(reference, 10e-12), reference)
    assert large / small == pytest.approx(2.0, rel=0.02)
    assert small == pytest.approx(10e-12, rel=0.03)


def test_sign_of_tie():
    reference = reference_edges()
    edges = reference.copy()
    edges[60] += 4e-12
    times, error = tie.tie(edges, reference)
    assert error[60] == pytest.approx(4e-12)
    assert np.all(np.delete(error, 60) == 0)


def test_clean_run_has_no_tie():
    reference = reference_edges()
    assert tie.tie_pp(reference.copy(), reference) == pytest.approx(0.0, abs=1e-15)


def test_one_extra_edge_at_the_end_is_dropped():
    reference = reference_edges()
    edges = np.append(rippled(reference, 3e-12), reference[-1] + PERIOD)
    assert tie.tie_pp(edges, reference) == pytest.approx(6e-12, rel=0.05)


# ------------------------------------------------------------------------------
# Worst of several edge sets, both orders
# ------------------------------------------------------------------------------

def test_worst_picks_larger_in_both_orders():
    reference = reference_edges()
    small = (rippled(reference, 3e-12), reference)
    large = (rippled(reference, 7e-12), reference)
    assert tie.worst_tie_pp([small, large]) == pytest.approx(14e-12, rel=0.03)
    assert tie.worst_tie_pp([large, small]) == pytest.approx(14e-12, rel=0.03)


def test_unequal_peaks_in_both_orders():
    reference = reference_edges()
    edges = reference.copy()
    edges[40] += 9e-12
    edges[90] -= 3e-12
    mirrored = reference.copy()
    mirrored[40] -= 3e-12
    mirrored[90] += 9e-12
    first = tie.tie_pp(edges, reference)
    second = tie.tie_pp(mirrored, reference)
    assert first == pytest.approx(12e-12, rel=0.02)
    assert second == pytest.approx(12e-12, rel=0.02)


# ------------------------------------------------------------------------------
# Bad input must fail
# ------------------------------------------------------------------------------

def test_swapped_edge_fails():
    reference = reference_edges()
    edges = reference.copy()
    edges[[30, 31]] = edges[[31, 30]]
    with pytest.raises(ValueError):
        tie.tie_pp(edges, reference)


def test_slipped_edge_fails():
    reference = reference_edges()
    edges = reference.copy()
    edges[70:] += 0.6 * PERIOD
    with pytest.raises(ValueError):
        tie.tie_pp(edges, reference)


def test_missing_edges_fail():
    reference = reference_edges()
    with pytest.raises(ValueError):
        tie.tie_pp(reference[:-5], reference)
    with pytest.raises(ValueError):
        tie.tie_pp([], reference)
    with pytest.raises(ValueError):
        tie.worst_tie_pp([])


def test_garbled_edges_fail():
    reference = reference_edges()
    edges = reference.copy()
    edges[12] = np.nan
    with pytest.raises(ValueError):
        tie.tie_pp(edges, reference)
    with pytest.raises(ValueError):
        tie.tie_pp(np.vstack([reference, reference]), reference)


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
