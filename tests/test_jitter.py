# ==============================================================================
# test_jitter.py    Known-answer tests of integrated jitter
# ==============================================================================

import math
import pathlib

import numpy as np
import pytest

from meas import jitter

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F_OUT = 500e6


def flat(level_dbc, low=1e3, high=1e8, points=61):
    freq = np.logspace(math.log10(low), math.log10(high), points)
    return freq, np.full(points, float(level_dbc))


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

def test_flat_minus_100_is_15_9_ps():
    assert jitter.jitter_from_dbc(*flat(-100), F_OUT) == pytest.approx(15.90e-12, abs=0.01e-12)


def test_two_point_curve_gives_the_same():
    assert jitter.jitter_from_dbc([1e3, 1e8], [-100, -100], F_OUT) == pytest.approx(15.90e-12, abs=0.01e-12)


def test_six_db_more_is_twice():
    ratio = jitter.jitter_from_dbc(*flat(-94), F_OUT) / jitter.jitter_from_dbc(*flat(-100), F_OUT)
    assert ratio == pytest.approx(10 ** (6 / 20), rel=1e-9)
    assert 1.9 < ratio < 2.1


def test_falling_20_db_a_decade_matches_closed_form():
    # L = -80 dBc/Hz at 10 kHz, falling as 1/f^2: integral = 1e-8 * 1e8 * (1/f_low - 1/f_high)
    freq = np.logspace(3, 8, 11)
    l_dbc = -80 - 20 * np.log10(freq / 1e4)
    expected = math.sqrt(2 * 1.0 * (1 / 10e3 - 1 / 12.5e6)) / (2 * math.pi * F_OUT)
    assert jitter.jitter_from_dbc(freq, l_dbc, F_OUT) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(4.50e-12, abs=0.01e-12)


def test_one_over_f_segment_is_logarithmic():
    freq = np.array([1e3, 1e8])
    s_phi = 1e-6 * 1e3 / freq
    expected = math.sqrt(1e-3 * math.log(12.5e6 / 10e3)) / (2 * math.pi * F_OUT)
    assert jitter.jitter_from_psd(freq, s_phi, F_OUT) == pytest.approx(expected, rel=1e-9)


def test_carrier_scales_inversely():
    at_300 = jitter.jitter_from_dbc(*flat(-100), 300e6)
    at_500 = jitter.jitter_from_dbc(*flat(-100), 500e6)
    assert at_300 / at_500 == pytest.approx(5 / 3, rel=1e-9)


def test_curve_file_reads_and_integrates():
    freq, l_dbc = jitter.read_curve(CASES / "pn_flat_100.txt")
    assert jitter.jitter_from_dbc(freq, l_dbc, F_OUT) == pytest.approx(15.90e-12, abs=0.01e-12)


# ------------------------------------------------------------------------------
# band edges and axis
# ------------------------------------------------------------------------------

def test_wrong_band_edges_give_a_clearly_different_answer():
    right = jitter.jitter_from_dbc(*flat(-100), F_OUT)
    narrow = jitter.jitter_from_dbc(*flat(-100), F_OUT, f_low=10e3, f_high=1.25e6)
    assert narrow < 0.35 * right


def test_band_the_curve_does_not_cover_fails():
    with pytest.raises(ValueError, match="covers"):
        jitter.jitter_from_dbc(*flat(-100, low=20e3), F_OUT)
    with pytest.raises(ValueError, match="covers"):
        jitter.jitter_from_dbc(*flat(-100, high=10e6), F_OUT)


def test_reversed_band_fails():
    with pytest.raises(ValueError, match="empty"):
        jitter.jitter_from_dbc(*flat(-100), F_OUT, f_low=12.5e6, f_high=10e3)


def test_swapped_frequency_axis_fails():
    freq, l_dbc = flat(-100)
    with pytest.raises(ValueError, match="increase"):
        jitter.jitter_from_dbc(freq[::-1], l_dbc, F_OUT)
    with pytest.raises(ValueError, match="increase"):
        jitter.read_curve(CASES / "pn_swapped.txt")


def test_swapped_columns_fail():
    # dBc/Hz read as frequency is negative
    freq, l_dbc = flat(-100)
    with pytest.raises(ValueError):
        jitter.jitter_from_dbc(l_dbc, freq, F_OUT)


# ------------------------------------------------------------------------------
# missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("freq, values", [
    ([], []),
    ([1e3], [-100]),
    ([1e3, 1e8], [-100]),
    ([1e3, 1e8], [-100, float("nan")]),
    ([1e3, 1e3, 1e8], [-100, -100, -100]),
    ([0, 1e8], [-100, -100]),
])
def test_bad_curve_fails(freq, values):
    with pytest.raises(ValueError):
        jitter.jitter_from_dbc(freq, values, F_OUT)


def test_non_positive_psd_fails():
    with pytest.raises(ValueError, match="positive"):
        jitter.jitter_from_psd([1e3, 1e8], [1e-10, 0.0], F_OUT)


def test_zero_carrier_fails():
    with pytest.raises(ValueError, match="carrier"):
        jitter.jitter_from_dbc(*flat(-100), 0.0)


@pytest.mark.parametrize("name", ["pn_empty.txt", "pn_text.txt", "pn_three_columns.txt", "pn_missing.txt"])
def test_bad_curve_file_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        jitter.read_curve(CASES / name)


# ------------------------------------------------------------------------------
# breakdown
# ------------------------------------------------------------------------------

def test_total_is_root_sum_of_squares():
    assert jitter.total({"ring": 3.0, "pump": 4.0}) == pytest.approx(5.0)
    assert jitter.total([7, 3, 3, 3, 2, 1]) == pytest.approx(math.sqrt(81))


@pytest.mark.parametrize("parts", [{}, {"ring": -1.0}, {"ring": float("nan")}])
def test_bad_total_fails(parts):
    with pytest.raises(ValueError):
        jitter.total(parts)


def test_largest_in_both_orders():
    assert jitter.largest({"ring": 7.0, "vint": 4.0}) == "ring"
    assert jitter.largest({"vint": 4.0, "ring": 7.0}) == "ring"
    assert jitter.largest({"ring": 4.0, "vint": 7.0}) == "vint"
    assert jitter.largest({"vint": 7.0, "ring": 4.0}) == "vint"


def test_largest_of_a_tie_or_nothing_fails():
    with pytest.raises(ValueError, match="tie"):
        jitter.largest({"ring": 4.0, "vint": 4.0})
    with pytest.raises(ValueError):
        jitter.largest({})
