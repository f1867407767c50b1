# ==============================================================================
# test_startup.py    Known-answer tests of the bias start-up figure
# ==============================================================================

import math

import numpy as np
import pytest

from meas import startup


def figures(**present):
    """Settled values of 1.0 and the given start-up values, 1.0 by default."""
    result = {}
    for name in startup.QUANTITIES:
        result["%s_op" % name] = 1.0
        result["%s_startup" % name] = present.get(name, 1.0)
    return result


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------

def test_shares_known_answer():
    values = figures(core=1.21, vbn=0.87)
    values["vbp_op"] = 0.5
    values["vbp_startup"] = 0.705
    shares = startup.shares(values)
    assert shares["core"] == pytest.approx(121.0)
    assert shares["vbn"] == pytest.approx(87.0)
    assert shares["vbp"] == pytest.approx(141.0)
    assert shares["pump"] == pytest.approx(100.0)


def test_shares_other_moment():
    values = {"vbp_op": 0.6, "vbp_released": 0.63}
    assert startup.shares(values, ("vbp",), "released")["vbp"] == pytest.approx(105.0)


def test_missing_quantity_fails():
    values = figures()
    del values["vbn_startup"]
    with pytest.raises(ValueError, match="vbn_startup"):
        startup.shares(values)


def test_missing_settled_value_fails():
    values = figures()
    del values["dac_op"]
    with pytest.raises(ValueError, match="dac_op"):
        startup.shares(values)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "0.61", None])
def test_garbled_value_fails(garbled):
    values = figures()
    values["pump_startup"] = garbled
    with pytest.raises(ValueError, match="pump_startup"):
        startup.shares(values)


def test_zero_settled_value_fails():
    values = figures()
    values["core_op"] = 0.0
    with pytest.raises(ValueError, match="core"):
        startup.shares(values)


# ------------------------------------------------------------------------------
# Farthest quantity
# ------------------------------------------------------------------------------

def test_farthest_above_beats_nearer_below():
    assert startup.farthest({"core": 96.0, "vbp": 108.0}) == ("vbp", 108.0)
    assert startup.farthest({"vbp": 108.0, "core": 96.0}) == ("vbp", 108.0)


def test_farthest_below_beats_nearer_above():
    assert startup.farthest({"vbn": 87.0, "core": 111.0}) == ("vbn", 87.0)
    assert startup.farthest({"core": 111.0, "vbn": 87.0}) == ("vbn", 87.0)


def test_farthest_is_not_the_smallest_or_largest_share():
    shares = {"core": 99.7, "pump": 99.9, "dac": 99.97, "vbp": 141.0, "vbn": 99.0}
    assert startup.farthest(shares) == ("vbp", 141.0)
    shares = {"core": 104.0, "pump": 100.1, "dac": 100.0, "vbp": 101.0, "vbn": 94.0}
    assert startup.farthest(shares) == ("vbn", 94.0)


def test_farthest_of_measured_figures():
    shares = startup.shares(figures(core=1.15, vbp=1.41, vbn=0.5))
    assert startup.farthest(shares) == ("vbn", pytest.approx(50.0))


def test_farthest_empty_fails():
    with pytest.raises(ValueError):
        startup.farthest({})


def test_farthest_garbled_fails():
    with pytest.raises(ValueError, match="vbp"):
        startup.farthest({"core": 100.0, "vbp": math.nan})


# ------------------------------------------------------------------------------
# Settling after a ramp
# ------------------------------------------------------------------------------

TIMES = np.linspace(0.0, 400e-6, 40001)


def decay(start, tau, times=TIMES):
    """A share that starts at start % and decays to 100 % with tau."""
    return 100.0 + (start - 100.0) * np.exp(-times / tau)


def test_settle_known_answer():
    # 30 % off with tau 50 us enters 1 % at 50 us ln 30
    moment, name = startup.settle_time(TIMES, {"vbn": decay(70.0, 50e-6)}, 1.0)
    assert name == "vbn"
    assert moment == pytest.approx(50e-6 * math.log(30.0), rel=1e-4)


def test_settle_catches_a_factor_of_two_in_tau():
    fast = startup.settle_time(TIMES, {"vbn": decay(70.0, 25e-6)}, 1.0)[0]
    slow = startup.settle_time(TIMES, {"vbn": decay(70.0, 50e-6)}, 1.0)[0]
    assert slow / fast == pytest.approx(2.0, rel=1e-3)


def test_settle_from_above_and_below_alike():
    above = startup.settle_time(TIMES, {"vbp": decay(130.0, 40e-6)}, 5.0)[0]
    below = startup.settle_time(TIMES, {"vbp": decay(70.0, 40e-6)}, 5.0)[0]
    assert above == pytest.approx(below, rel=1e-6)
    assert above == pytest.approx(40e-6 * math.log(6.0), rel=1e-4)


def test_settle_band_sets_the_time():
    shares = {"vbn": decay(70.0, 50e-6)}
    assert startup.settle_time(TIMES, shares, 5.0)[0] == pytest.approx(50e-6 * math.log(6.0), rel=1e-4)
    assert startup.settle_time(TIMES, shares, 1.0)[0] == pytest.approx(50e-6 * math.log(30.0), rel=1e-4)


def test_settle_takes_the_last_quantity_in_either_order():
    early, late = decay(80.0, 20e-6), decay(115.0, 60e-6)
    expected = 60e-6 * math.log(15.0)
    assert startup.settle_time(TIMES, {"core": early, "vbn": late}, 1.0) == (pytest.approx(expected, rel=1e-4), "vbn")
    assert startup.settle_time(TIMES, {"vbn": late, "core": early}, 1.0) == (pytest.approx(expected, rel=1e-4), "vbn")


def test_settle_counts_a_late_excursion():
    shares = decay(70.0, 10e-6)
    shares[(TIMES > 200e-6) & (TIMES < 210e-6)] = 103.0
    moment, _ = startup.settle_time(TIMES, {"dac": shares}, 1.0)
    assert 209e-6 < moment <= 210e-6


def test_settle_inside_throughout():
    assert startup.settle_time(TIMES, {"core": np.full(TIMES.size, 100.5)}, 1.0) == (0.0, None)


def test_settle_not_reached_in_the_run_fails():
    with pytest.raises(ValueError, match="vbn"):
        startup.settle_time(TIMES, {"vbn": decay(70.0, 500e-6)}, 1.0)


@pytest.mark.parametrize("garbled", [math.nan, math.inf])
def test_settle_garbled_sample_fails(garbled):
    shares = decay(70.0, 50e-6)
    shares[100] = garbled
    with pytest.raises(ValueError, match="vbn"):
        startup.settle_time(TIMES, {"vbn": shares}, 1.0)


def test_settle_uneven_or_missing_input_fails():
    with pytest.raises(ValueError, match="vbn"):
        startup.settle_time(TIMES, {"vbn": decay(70.0, 50e-6)[:-1]}, 1.0)
    with pytest.raises(ValueError):
        startup.settle_time(TIMES, {}, 1.0)
    with pytest.raises(ValueError):
        startup.settle_time(TIMES[::-1], {"vbn": decay(70.0, 50e-6)}, 1.0)
    with pytest.raises(ValueError):
        startup.settle_time(TIMES, {"vbn": decay(70.0, 50e-6)}, 0.0)


def test_shares_at_interpolates():
    shares = startup.shares_at([0.0, 2.0], {"vbp": [90.0, 110.0], "vbn": [100.0, 96.0]}, 0.5)
    assert shares == {"vbp": pytest.approx(95.0), "vbn": pytest.approx(99.0)}


def test_shares_at_outside_the_run_fails():
    with pytest.raises(ValueError):
        startup.shares_at([0.0, 2.0], {"vbp": [90.0, 110.0]}, 2.5)
