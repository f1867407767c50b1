# ==============================================================================
# startup.py    Bias start-up, farthest quantity from its operating value
# ==============================================================================

import math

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
