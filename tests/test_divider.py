# ==============================================================================
# test_divider.py    Divider headroom search and count check
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402


# ------------------------------------------------------------------------------
# counts
# ------------------------------------------------------------------------------

def square(f_hz, n, stop, step=5e-12, vdd=1.2):
    """fb of a divider by n clocked at f_hz, sampled every step."""
    t = np.arange(0.0, stop, step)
    phase = (t * f_hz / n) % 1.0
    return t, np.where(phase < 0.5, vdd, 0.0)


def test_a_right_divider_passes_at_its_own_ratio_only():
    t, fb = square(1e9, 20, 120e-9)
    cycles = divider.cycle_counts(t, fb, 1e9, 1.2)
    assert len(cycles) >= divider.PERIODS
    assert cycles[0] == pytest.approx(20.0, abs=0.01)
    assert divider.divides(cycles, 20)
    assert not divider.divides(cycles, 12)


def test_a_divider_at_half_the_ratio_fails():
    t, fb = square(1e9, 10, 120e-9)
    assert not divider.divides(divider.cycle_counts(t, fb, 1e9, 1.2), 20)


def test_one_slipped_period_fails_in_either_position():
    assert not divider.divides([21.0, 20.0, 20.0], 20)
    assert not divider.divides([20.0, 20.0, 19.0], 20)


def test_a_stopped_divider_fails():
    t = np.arange(0.0, 100e-9, 5e-12)
    assert not divider.divides(divider.cycle_counts(t, np.zeros_like(t), 1e9, 1.2), 20)
    assert not divider.divides([], 20)


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        divider.cycle_counts(np.arange(4.0), np.zeros(3), 1e9, 1.2)


# ------------------------------------------------------------------------------
# bisection
# ------------------------------------------------------------------------------

def threshold_check(limit, calls):
    def passes(f_hz):
        calls.append(f_hz)
        return f_hz <= limit
    return passes


def test_top_frequency_above_the_ring_is_found_to_the_step():
    calls = []
    limit = 1.0e9 * (1 + 0.7 * (divider.SPAN - 1))
    top = divider.top_frequency(threshold_check(limit, calls), 1.0e9)
    assert 1.0e9 < top <= limit
    assert top > limit - 1.0e9 * (divider.SPAN - 1) / 2 ** divider.STEPS
    assert len(calls) == 2 + divider.STEPS


def test_top_frequency_below_the_ring_gives_negative_headroom():
    limit = 0.9e9
    top = divider.top_frequency(threshold_check(limit, []), 1.0e9)
    assert 1.0e9 / divider.SPAN <= top <= limit
    assert top > limit - 1.0e9 * (1 - 1 / divider.SPAN) / 2 ** divider.STEPS


def test_top_frequency_beyond_the_span_is_the_span_in_one_check():
    calls = []
    assert divider.top_frequency(threshold_check(5e9, calls), 1.0e9) == pytest.approx(1.0e9 * divider.SPAN)
    assert calls == [pytest.approx(1.0e9 * divider.SPAN)]


def test_no_passing_frequency_gives_zero():
    assert divider.top_frequency(threshold_check(1e6, []), 1.0e9) == 0.0
