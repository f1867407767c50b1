# ==============================================================================
# test_startup.py    Known-answer tests of the bias start-up figure
# ==============================================================================

import math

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
