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
# Worst window through the gate
# ------------------------------------------------------------------------------

def test_window_error_known():
    # windows of 20 cycles: one window at 500.6 MHz among windows at 500 MHz
    edges = clock([(500e6, 200), (500.6e6, 20), (500e6, 200)])
    gated = np.ones(edges.size, dtype=bool)
    assert relock.worst_window_error(edges, gated, 0.0, 20, TARGET) == pytest.approx(1.2e-3, rel=1e-6)
    # the same shift spread over two windows reads half as far
    edges = clock([(500e6, 210), (500.6e6, 20), (500e6, 190)])
    assert relock.worst_window_error(edges, gated, 0.0, 20, TARGET) == pytest.approx(0.6e-3, rel=1e-3)


def test_window_error_sign_and_order():
    # a slow window and a faster one by less, in both orders: the slow one is the worst
    for segments in ([(499e6, 20), (500.5e6, 20)], [(500.5e6, 20), (499e6, 20)]):
        edges = clock([(500e6, 40)] + segments + [(500e6, 40)])
        gated = np.ones(edges.size, dtype=bool)
        assert relock.worst_window_error(edges, gated, 0.0, 20, TARGET) == pytest.approx(-2e-3, rel=1e-6)


def test_window_error_skips_gated_and_earlier_cycles():
    # a fast stretch before after, and one the gate held, do not count
    edges = clock([(510e6, 40), (500e6, 40), (520e6, 40), (500e6, 60)])
    gated = np.ones(edges.size, dtype=bool)
    gated[80:121] = False
    after = edges[40]
    assert relock.worst_window_error(edges, gated, after, 20, TARGET) == pytest.approx(0.0, abs=1e-9)
    # with the gate open there the fast stretch is read
    assert relock.worst_window_error(edges, np.ones(edges.size, dtype=bool), after, 20,
                                     TARGET) == pytest.approx(0.04, rel=1e-6)


def test_window_error_never_spans_a_gap():
    # 30 gated cycles, 25 fast ones the gate holds, 30 more gated: windows of
    # 20 never reach across the held cycles
    edges = clock([(500e6, 30), (520e6, 25), (500e6, 30)])
    gated = np.ones(edges.size, dtype=bool)
    gated[31:55] = False
    assert relock.worst_window_error(edges, gated, 0.0, 20, TARGET) == pytest.approx(0.0, abs=1e-9)


def test_window_error_fails_without_a_window():
    edges = clock([(500e6, 30)])
    with pytest.raises(ValueError):
        relock.worst_window_error(edges, np.zeros(edges.size, dtype=bool), 0.0, 20, TARGET)
    with pytest.raises(ValueError):
        relock.worst_window_error(edges, np.ones(edges.size, dtype=bool), 0.0, 40, TARGET)
    with pytest.raises(ValueError):
        relock.worst_window_error(edges, np.ones(3, dtype=bool), 0.0, 20, TARGET)


@pytest.mark.parametrize("edges", [[], [1e-9], [0, 2e-9, 1e-9, 3e-9], [0, np.nan, 4e-9]])
def test_window_error_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        relock.worst_window_error(edges, np.ones(len(edges), dtype=bool), 0.0, 1, TARGET)


def test_window_error_refuses_bad_window():
    edges = clock([(500e6, 60)])
    gated = np.ones(edges.size, dtype=bool)
    for cycles in (0, 2.5):
        with pytest.raises(ValueError):
            relock.worst_window_error(edges, gated, 0.0, cycles, TARGET)


# ------------------------------------------------------------------------------
# Breakdown and worst case
# ------------------------------------------------------------------------------

def record():
    Tref = 40e-9
    cycles = 400
    times = np.arange(cycles) * Tref
    hold = np.zeros(cycles, dtype=int)
    hold[11:101] = 1
    fast = np.zeros(cycles, dtype=int)
    fast[12:160] = 1
    gate = np.zeros(cycles, dtype=int)
    gate[232:] = 1
    return times, hold, fast, gate


def test_breakdown_known():
    times, hold, fast, gate = record()
    parts = relock.breakdown(times, hold, fast, gate, t_write=10 * 40e-9, relock=250 * 40e-9,
                             t_count=40 * 40e-9, t_confirm=199 * 40e-9)
    assert parts["vint_wait"] == pytest.approx(30 * 40e-9)
    assert parts["search"] == pytest.approx(61 * 40e-9)
    assert parts["acquisition"] == pytest.approx(98 * 40e-9)
    assert parts["confirming_count"] == pytest.approx(33 * 40e-9)
    assert parts["output_settling"] == pytest.approx(28 * 40e-9)
    assert parts["release_lead"] == pytest.approx(39 * 40e-9)
    assert sum(value for name, value in parts.items() if name != "release_lead") == pytest.approx(250 * 40e-9)


def test_breakdown_takes_the_last_close():
    # a band step in acquisition opens and closes the loop again
    times, hold, fast, gate = record()
    hold[130:134] = 1
    parts = relock.breakdown(times, hold, fast, gate, t_write=10 * 40e-9, relock=250 * 40e-9,
                             t_count=40 * 40e-9, t_confirm=199 * 40e-9)
    assert parts["search"] == pytest.approx(94 * 40e-9)
    assert parts["acquisition"] == pytest.approx(65 * 40e-9)


def test_breakdown_fails_without_gate_close_or_order():
    times, hold, fast, gate = record()
    args = dict(t_write=0.0, relock=1e-5, t_count=40 * 40e-9, t_confirm=199 * 40e-9)
    with pytest.raises(ValueError):
        relock.breakdown(times, hold, fast, np.zeros_like(gate), **args)
    with pytest.raises(ValueError):
        relock.breakdown(times, np.zeros_like(hold), fast, gate, **args)
    with pytest.raises(ValueError):
        relock.breakdown(times[:-1], hold, fast, gate, **args)
    with pytest.raises(ValueError):
        relock.breakdown(times, hold, fast, gate, **dict(args, relock=1e-6))
    with pytest.raises(ValueError):
        relock.breakdown(times, hold, fast, gate, **dict(args, t_count=150 * 40e-9))
    with pytest.raises(ValueError):
        relock.breakdown(times, hold, fast, gate, **dict(args, t_confirm=None))


def test_preset_error_known():
    hold = np.zeros(300, dtype=int)
    hold[20:50] = 1
    hold[80:90] = 1
    fine = np.full(300, 150.0)
    fine[91:94] = [141, 142, 143]
    fine[-64:] = 146 + np.tile([0, 1], 32)
    assert relock.preset_error(hold, fine) == pytest.approx(142 - 146.5)
    # the earlier close is not the one that counts, and the sign follows the preset
    fine[91:94] = [151, 152, 153]
    assert relock.preset_error(hold, fine) == pytest.approx(152 - 146.5)


def test_preset_error_needs_a_close_and_a_record():
    hold = np.ones(300, dtype=int)
    with pytest.raises(ValueError):
        relock.preset_error(hold, np.full(300, 128.0))
    hold[290:] = 0
    with pytest.raises(ValueError):
        relock.preset_error(hold, np.full(300, 128.0))
    with pytest.raises(ValueError):
        relock.preset_error(hold[:-1], np.full(300, 128.0))


def step(n_from, n_to, value=None, missed=None):
    entry = {"step": f"{n_from}-{n_to}", "from": n_from, "to": n_to}
    if value is not None:
        entry["relock_us"] = value
    if missed is not None:
        entry.update(missed=missed, restored=True)
    return entry


def test_sweep_worst_in_both_orders():
    small = step(12, 20, 8.1)
    large = step(13, 20, 16.2)
    for results in ([small, large], [large, small]):
        worst, missed = relock.sweep_summary(results)
        assert worst is large
        assert missed == []


def test_sweep_keeps_misses_out_of_the_worst():
    # a missed step has no time, so it is listed, never taken as the worst
    first = step(12, 20, 9.7)
    miss = step(16, 13, missed="no lock within 5000 cycles of the N write")
    last = step(13, 12, 4.85)
    worst, missed = relock.sweep_summary([first, miss, last])
    assert worst is first
    assert missed == [miss]
    worst, missed = relock.sweep_summary([miss])
    assert worst is None and missed == [miss]


@pytest.mark.parametrize("results", [
    [],
    [{"relock_us": 1.0}],
    [step(12, 20)],
    [dict(step(12, 20, 3.0), missed="both")],
    [step(12, 20, float("nan"))],
    [step(12, 20, -1.0)],
    [dict(step(12, 20, 3.0), to="20")],
])
def test_sweep_rejects_garbled_results(results):
    with pytest.raises(ValueError):
        relock.sweep_summary(results)


# ------------------------------------------------------------------------------
# Gated error and coarse steps
# ------------------------------------------------------------------------------

def test_gated_error_known_and_signed():
    # one cycle 0.2 % fast and one 0.1 % slow: the fast one is the worst
    edges = clock([(500e6, 100), (501e6, 1), (500e6, 100), (499.5e6, 1), (500e6, 100)])
    gated = np.ones(edges.size, dtype=bool)
    assert relock.gated_error(edges, gated, TARGET, 0.0, edges[-1]) == pytest.approx(2e-3, rel=1e-6)
    slow = clock([(500e6, 100), (499e6, 1), (500e6, 100), (500.5e6, 1), (500e6, 100)])
    assert relock.gated_error(slow, gated, TARGET, 0.0, slow[-1]) == pytest.approx(-2e-3, rel=1e-6)


def test_gated_error_skips_closed_gate_and_window():
    edges = clock([(400e6, 50), (500e6, 100), (500.5e6, 1), (500e6, 100), (600e6, 10)])
    gated = np.ones(edges.size, dtype=bool)
    gated[:50] = False
    stop = edges[251]
    assert relock.gated_error(edges, gated, TARGET, 0.0, stop) == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("gate, size, window", [(False, None, (0.0, 1.0)), (True, 3, (0.0, 1.0)),
                                                 (True, None, (1.0, 2.0))])
def test_gated_error_needs_gated_cycles(gate, size, window):
    edges = clock([(500e6, 100)])
    gated = np.full(edges.size if size is None else size, gate)
    with pytest.raises(ValueError):
        relock.gated_error(edges, gated, TARGET, *window)


def test_gated_error_garbled_edges_fail():
    with pytest.raises(ValueError):
        relock.gated_error([0.0, 2e-9, 1e-9], [True] * 3, TARGET, 0.0, 1.0)


def test_coarse_steps_by_sign():
    assert relock.coarse_steps([20, 20, 21, 21, 22, 21, 23]) == (4, 1)
    assert relock.coarse_steps([23, 21, 22, 21, 21, 20, 20]) == (1, 4)


@pytest.mark.parametrize("coarse", [[], [3], [[1, 2], [3, 4]], [1.5, 2.5]])
def test_coarse_steps_garbled_fail(coarse):
    with pytest.raises(ValueError):
        relock.coarse_steps(coarse)


def test_ordered_steps_cover_every_pair_once():
    steps = relock.ordered_steps(range(12, 21))
    assert len(steps) == 72
    assert len(set(steps)) == 72
    assert all(a != b for a, b in steps)
    assert all(steps[k][1] == steps[k + 1][0] for k in range(71))
    assert (12, 20) in steps and (20, 12) in steps
    with pytest.raises(ValueError):
        relock.ordered_steps([12])


# ------------------------------------------------------------------------------
# First rise of a flag (cold-start lock time)
# ------------------------------------------------------------------------------

def test_first_rise_known():
    times = np.arange(10) * 40e-9
    flag = np.array([0, 0, 0, 0, 0, 1, 1, 0, 1, 1])
    assert relock.first_rise(times, flag, 80e-9) == pytest.approx(120e-9, rel=1e-12)
    # a factor of 2 in the period doubles it
    assert relock.first_rise(2 * times, flag, 160e-9) == pytest.approx(240e-9, rel=1e-12)


def test_first_rise_counts_from_start_and_may_never_come():
    times = np.arange(6) * 40e-9
    assert relock.first_rise(times, np.array([1, 0, 0, 1, 0, 0]), 40e-9) == pytest.approx(80e-9)
    assert relock.first_rise(times, np.array([1, 0, 0, 0, 0, 0]), 40e-9) is None


@pytest.mark.parametrize("times, flag, start", [
    ([], [], 0.0),
    ([0.0, 1.0, 2.0], [0, 1], 0.0),
    ([0.0, 2.0, 1.0], [0, 1, 1], 0.0),
    ([0.0, float("nan"), 2.0], [0, 1, 1], 0.0),
    ([0.0, 1.0, 2.0], [0, 2, 1], 0.0),
    ([0.0, 1.0, 2.0], [0, 1, 1], 3.0),
])
def test_first_rise_garbled_fails(times, flag, start):
    with pytest.raises(ValueError):
        relock.first_rise(np.array(times, dtype=float), np.array(flag), start)
