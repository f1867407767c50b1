# ==============================================================================
# test_relock.py    Known-answer tests of the relock measurement
# ==============================================================================

import numpy as np
import pytest

from meas import relock

TARGET = 500e6


def clock(segments):
    """Edges of a clock made of (frequency, cycles) segments, starting at 0."""
    periods = np.concatenate([np.full(cycles, 1 / f) for f, cycles in segments])
    return np.concatenate([[0.0], np.cumsum(periods)])


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

def test_settle_after_known_edge():
    # 1000 cycles at 490 MHz, then 2000 at 500.2 MHz
    edges = clock([(490e6, 1000), (500.2e6, 2000)])
    expected = 1000 / 490e6
    measured = relock.settle_time(edges, TARGET, 1e-3, start=0.0)
    assert measured == pytest.approx(expected, rel=1e-9)


def test_settle_counts_from_start():
    edges = clock([(490e6, 1000), (500e6, 2000)])
    start = 0.5e-6
    assert relock.settle_time(edges, TARGET, 1e-3, start) == pytest.approx(
        1000 / 490e6 - start, rel=1e-9)


def test_settle_sees_both_signs():
    fast = clock([(500e6, 500), (501e6, 10), (500e6, 1000)])
    slow = clock([(500e6, 500), (499e6, 10), (500e6, 1000)])
    for edges in (fast, slow):
        assert relock.settle_time(edges, TARGET, 1e-3, 0.0) == pytest.approx(
            edges[510], rel=1e-9)


def test_settle_tolerance_edge_cases():
    # 0.15 % off is inside 0.2 % but outside 0.1 %
    edges = clock([(400e6, 100), (500.75e6, 1000)])
    assert relock.settle_time(edges, TARGET, 2e-3, 0.0) == pytest.approx(100 / 400e6)
    with pytest.raises(ValueError):
        relock.settle_time(edges, TARGET, 1e-3, 0.0)


def test_gate_gap_is_not_settled():
    edges = clock([(500e6, 300)])
    gap_start = edges[-1]
    later = gap_start + 1e-6 + clock([(500e6, 500)])
    edges = np.concatenate([edges, later])
    assert relock.settle_time(edges, TARGET, 1e-3, 0.0) == pytest.approx(later[0], rel=1e-9)


def test_settle_needs_enough_cycles():
    edges = clock([(450e6, 100), (500e6, 50)])
    with pytest.raises(ValueError):
        relock.settle_time(edges, TARGET, 1e-3, 0.0, min_cycles=100)


@pytest.mark.parametrize("edges", [[], [1e-9], [0, 2e-9, 1e-9, 3e-9], [0, np.nan, 4e-9]])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        relock.settle_time(edges, TARGET, 1e-3, 0.0)


def test_swapped_edges_fail():
    edges = clock([(500e6, 200)])[::-1]
    with pytest.raises(ValueError):
        relock.settle_time(edges, TARGET, 1e-3, 0.0)


# ------------------------------------------------------------------------------
# Peak frequency through the gate
# ------------------------------------------------------------------------------

def test_peak_frequency_known():
    edges = clock([(400e6, 100), (500e6, 100), (500.4e6, 1), (500e6, 100)])
    gated = np.ones(edges.size, dtype=bool)
    gated[:100] = False
    assert relock.peak_frequency(edges, gated, after=0.0) == pytest.approx(500.4e6, rel=1e-9)
    # the 400 MHz part is gated, a fast cycle there must not count
    edges = clock([(900e6, 100), (500e6, 200)])
    gated = np.zeros(edges.size, dtype=bool)
    gated[100:] = True
    assert relock.peak_frequency(edges, gated, after=0.0) == pytest.approx(500e6, rel=1e-9)


def test_peak_frequency_needs_open_gate():
    edges = clock([(500e6, 10)])
    with pytest.raises(ValueError):
        relock.peak_frequency(edges, np.zeros(edges.size, dtype=bool), after=0.0)
    with pytest.raises(ValueError):
        relock.peak_frequency(edges, np.ones(3, dtype=bool), after=0.0)


# ------------------------------------------------------------------------------
# Breakdown and worst case
# ------------------------------------------------------------------------------

def record():
    Tref = 40e-9
    cycles = 400
    times = np.arange(cycles) * Tref
    band = np.full(cycles, 6)
    band[60:80], band[80:] = 4, 2
    fine = np.full(cycles, 128)
    fine[100:] = 128 + np.arange(cycles - 100) % 3
    stage = np.zeros(cycles, dtype=int)
    stage[150:], stage[200:] = 1, 2
    gate = np.zeros(cycles, dtype=int)
    gate[232:] = 1
    return times, band, fine, stage, gate


def test_breakdown_known():
    times, band, fine, stage, gate = record()
    parts = relock.breakdown(times, band, fine, stage, gate, t_write=10 * 40e-9,
                             relock=250 * 40e-9, t_count=40 * 40e-9)
    assert parts["vint_wait"] == pytest.approx(30 * 40e-9)
    assert parts["search"] == pytest.approx(61 * 40e-9)
    assert parts["acquisition"] == pytest.approx(99 * 40e-9)
    assert parts["confirming_count"] == pytest.approx(32 * 40e-9)
    assert parts["output_settling"] == pytest.approx(28 * 40e-9)
    assert sum(parts.values()) == pytest.approx(250 * 40e-9)


def test_breakdown_fails_without_gate():
    times, band, fine, stage, gate = record()
    with pytest.raises(ValueError):
        relock.breakdown(times, band, fine, stage, np.zeros_like(gate), 0.0, 1e-5)
    with pytest.raises(ValueError):
        relock.breakdown(times[:-1], band, fine, stage, gate, 0.0, 1e-5)
    with pytest.raises(ValueError):
        relock.breakdown(times, band, fine, stage, gate, 0.0, 1e-6)


def test_worst_in_both_orders():
    small = {"relock_us": 8.1, "step": "12-20"}
    large = {"relock_us": 9.7, "step": "13-20"}
    assert relock.worst([small, large]) is large
    assert relock.worst([large, small]) is large


def test_worst_rejects_missing():
    with pytest.raises(ValueError):
        relock.worst([])
    with pytest.raises(ValueError):
        relock.worst([{"relock_us": 1.0}, {"step": "12-20"}])
    with pytest.raises(ValueError):
        relock.worst([{"relock_us": float("nan")}])


def test_ordered_steps_cover_every_pair_once():
    steps = relock.ordered_steps(range(12, 21))
    assert len(steps) == 72
    assert len(set(steps)) == 72
    assert all(a != b for a, b in steps)
    assert all(steps[k][1] == steps[k + 1][0] for k in range(71))
    assert (12, 20) in steps and (20, 12) in steps
    with pytest.raises(ValueError):
        relock.ordered_steps([12])
