# ==============================================================================
# test_pump_choice.py    Gain count to pump setting, known answers
# ==============================================================================

import math
from pathlib import Path

import pytest

from model import pump_choice

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Log of the count
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("d, value", [(1, 1), (3, 51), (32, 161), (100, 213), (256, 257), (511, 288)])
def test_log_count_known_values(d, value):
    assert pump_choice.log_count(d) == value


def test_log_count_lies_within_a_step_of_the_exact_log():
    # below 32 the mantissa's middle lies above the exact count
    for d in range(32, 512):
        assert abs(pump_choice.log_count(d) - 32 * math.log2(d)) <= 1.1


def test_log_count_never_falls():
    values = [pump_choice.log_count(d) for d in range(1, 512)]
    assert all(b >= a for a, b in zip(values, values[1:]))


@pytest.mark.parametrize("d", [0, -3, 512, 1000])
def test_log_count_outside_nine_bits_fails(d):
    with pytest.raises(ValueError):
        pump_choice.log_count(d)


def test_missing_count_fails():
    with pytest.raises(TypeError):
        pump_choice.choose(None, 12, 6)


# ------------------------------------------------------------------------------
# Setting
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(60, 120), (120, 60), (45, 300), (300, 45)])
def test_larger_gain_takes_the_smaller_setting_in_either_order(low, high):
    for n in pump_choice.N_VALUES:
        for band in range(8):
            first, second = pump_choice.choose(low, n, band), pump_choice.choose(high, n, band)
            assert (first >= second) if low < high else (first <= second)


def test_twice_the_gain_moves_the_setting():
    assert pump_choice.choose(60, 12, 6) > pump_choice.choose(120, 12, 6)


@pytest.mark.parametrize("n, band", [(12, 6), (16, 4), (20, 2), (20, 3)])
def test_setting_is_the_one_nearest_the_wanted_fingers(n, band):
    for d in range(30, 400, 3):
        wanted = pump_choice.wanted(d, n, band) / 32
        isel = pump_choice.choose(d, n, band)
        distance = [abs(math.log2(f) - wanted) for f in pump_choice.PUMP_FINGERS]
        assert distance[isel] <= min(distance) + 1 / 32


def test_setting_clamps_to_the_ends_of_the_pump():
    assert pump_choice.choose(1, 12, 0) == 7
    assert pump_choice.choose(511, 20, 7) == 0


def test_n_outside_the_range_is_clamped():
    assert pump_choice.choose(90, 9, 6) == pump_choice.choose(90, 12, 6)
    assert pump_choice.choose(90, 25, 2) == pump_choice.choose(90, 20, 2)


def test_rule_holds_its_ratio_target_away_from_the_ends():
    # the setting's ratio lies within half a step of fingers of the target
    for d in (70, 90, 120):
        for n, band in ((12, 6), (16, 4), (20, 2)):
            isel = pump_choice.choose(d, n, band)
            if 0 < isel < 7:
                ratio = pump_choice.ratio_estimate(d, n, band, isel)
                assert 0.85 * pump_choice.RATIO_TARGET < ratio < 1.18 * pump_choice.RATIO_TARGET


def test_higher_band_takes_fewer_fingers():
    assert pump_choice.wanted(90, 12, 7) < pump_choice.wanted(90, 12, 6)
    assert pump_choice.wanted(90, 12, 6) - pump_choice.wanted(90, 12, 7) == pump_choice.BAND_STEP


# ------------------------------------------------------------------------------
# Count and gain estimate
# ------------------------------------------------------------------------------

def test_edge_count_is_whole_prescaler_edges():
    # 375 MHz at N = 15 and P = 7 is 7 edges a reference cycle
    assert pump_choice.edge_count(375e6) == 7 * 32
    assert pump_choice.edge_count(375e6 * (1 - 1e-6)) == 7 * 32 - 1


def test_gain_estimate_inverts_the_count():
    kp, icp, resistance = 600e6, 60e-6, 2.0e3
    d = pump_choice.gain_count(kp * pump_choice.CHORD, icp, resistance)
    estimate = pump_choice.gain_estimate(d, pump_choice.N_MEASURE, pump_choice.BAND_MEASURE,
                                         pump_choice.MEASURE_SETTING)
    assert estimate == pytest.approx(kp * icp * resistance, rel=1e-12)


def test_gain_estimate_follows_n_and_band():
    base = pump_choice.gain_estimate(90, 15, 4, 3)
    assert pump_choice.gain_estimate(90, 20, 4, 3) == pytest.approx(
        base * (20 / 15) ** (1 + pump_choice.BETA), rel=1e-12)
    assert pump_choice.gain_estimate(90, 15, 6, 3) == pytest.approx(
        base * pump_choice.BAND_RATIO ** (2 * pump_choice.BETA), rel=1e-12)
    assert pump_choice.gain_estimate(90, 15, 4, 7) == pytest.approx(base * 39 / 24, rel=1e-12)


# ------------------------------------------------------------------------------
# RTL constants
# ------------------------------------------------------------------------------

def test_committed_header_is_the_generator_output():
    assert (ROOT / "rtl" / "pump_choice.svh").read_text() == pump_choice.svh()


def test_header_holds_every_n_and_threshold():
    text = pump_choice.svh()
    for n in pump_choice.N_VALUES:
        assert "10'd%d" % pump_choice.offset(n) in text
    assert text.count("8'd") == len(pump_choice.PUMP_FINGERS) - 1
    assert "BAND_STEP    = %d;" % pump_choice.BAND_STEP in text
