# ==============================================================================
# startup.py    Bias start-up, farthest quantity from its operating value
# ==============================================================================

import math

import numpy as np

QUANTITIES = ("core", "pump", "dac", "vbp", "vbn")


def shares(figures, quantities=QUANTITIES, moment="startup"):
    """Each quantity at the moment as a share of its settled value, in %.

    The deck prints <quantity>_op and <quantity>_<moment> for every quantity.
    A missing, non-finite or zero settled value raises, so no quantity drops
    out of the comparison unnoticed.
    """
    result = {}
    for name in quantities:
        settled = _value(figures, "%s_op" % name)
        present = _value(figures, "%s_%s" % (name, moment))
        if settled == 0:
            raise ValueError("%s: settled value is zero" % name)
        result[name] = 100.0 * present / settled
    return result


def farthest(percent):
    """Name and share of the quantity farthest from 100 %, of either sign."""
    if not percent:
        raise ValueError("no quantity to judge")
    for name, value in percent.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError("%s: share is not a finite number: %r" % (name, value))
    name = max(percent, key=lambda key: abs(percent[key] - 100.0))
    return name, percent[name]


def _value(figures, key):
    if key not in figures:
        raise ValueError("missing figure %s" % key)
    value = figures[key]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError("figure %s is not a finite number: %r" % (key, value))
    return float(value)


# ------------------------------------------------------------------------------
# Settling after a supply ramp
# ------------------------------------------------------------------------------

def settle_time(times, shares, band):
    """Time after which every quantity stays within band (%) of 100 %, and
    the quantity that left the band last.

    shares maps each name to its share of the operating value (%) at the
    sample times. The crossing into the band is interpolated between the
    last sample outside it and the next. A quantity outside the band at the
    last sample has not been seen to settle, so it raises, as do uneven,
    non-finite or non-increasing samples. With every quantity inside the
    band throughout, the first sample time and no name are returned.
    """
    times = _samples(times, "time")
    if not band > 0:
        raise ValueError("band must be positive: %r" % band)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("times must increase over at least two samples")
    if not shares:
        raise ValueError("no quantity to judge")

    latest, latest_name = float(times[0]), None
    for name, values in shares.items():
        values = _samples(values, name)
        if values.size != times.size:
            raise ValueError("%s: %d samples for %d times" % (name, values.size, times.size))
        error = np.abs(values - 100.0)
        outside = np.nonzero(error > band)[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if last == times.size - 1:
            raise ValueError("%s is outside %g %% at the last sample (%.4g %%)" % (name, band, values[-1]))
        fraction = (error[last] - band) / (error[last] - error[last + 1])
        moment = times[last] + fraction * (times[last + 1] - times[last])
        if latest_name is None or moment > latest:
            latest, latest_name = float(moment), name
    return float(latest), latest_name


def shares_at(times, shares, moment):
    """Every quantity's share at one moment, interpolated, within the samples."""
    times = _samples(times, "time")
    if not times[0] <= moment <= times[-1]:
        raise ValueError("moment %.4g lies outside the samples" % moment)
    return {name: float(np.interp(moment, times, _samples(values, name))) for name, values in shares.items()}


def _samples(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError("%s: samples are not a finite sequence" % name)
    return array
