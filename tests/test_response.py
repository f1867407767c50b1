# ==============================================================================
# test_response.py    Known answers for model agreement
# ==============================================================================

import math

import numpy as np
import pytest

from meas import response
from model import loop

CYCLES = 200
ERROR0 = 2e-9
OFFSET_LSB = -5.0


def settling_loop(**changes):
    params = {
        "fref":     25e6,
        "Icp_unit": 6e-6,
        "Kp":       0.5e9,
        "Rp":       4.36e3,
        "Cp2":      7.1e-12,
        "K_lsb":    0.9e6,
        "step":     1 / 16,
        "sigma_t":  3e-12,
        "f_int":    1 / (2 * math.pi * 1.8e3 * 300e-12),
        "Td":       20e-9,
        "isel":     4,
    }
    params.update(changes)
    return params


def trajectory(**changes):
    return loop.simulate_lock(settling_loop(**changes), 20, ERROR0, OFFSET_LSB, CYCLES)


def test_same_response_agrees_exactly():
    errors = trajectory()
    assert response.agreement_pct(errors, errors) == 0.0


def test_known_gap():
    measured = np.array([2e-9, 1e-9, 0.0, 0.0])
    model = np.array([2e-9, 1.3e-9, -0.1e-9, 0.0])
    assert response.agreement_pct(measured, model) == pytest.approx(15.0)
    assert response.agreement_pct(model, measured, initial=2e-9) == pytest.approx(15.0)
    assert response.agreement_pct(measured, model, initial=-1e-9) == pytest.approx(30.0)


@pytest.mark.parametrize("gain", ["Kp", "Icp_unit", "Rp", "K_lsb"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_in_a_loop_gain_fails(gain, factor):
    nominal = trajectory()
    changed = trajectory(**{gain: settling_loop()[gain] * factor})
    assert response.agreement_pct(nominal, changed) > 20
    assert response.agreement_pct(changed, nominal, initial=ERROR0) > 20


def test_swapped_sign_fails():
    errors = trajectory()
    assert response.agreement_pct(errors, -errors, initial=ERROR0) > 100


@pytest.mark.parametrize("model", [np.zeros(3), np.array([1e-9, np.nan, 0.0, 0.0]), np.zeros((2, 2))])
def test_garbled_responses_fail(model):
    with pytest.raises(ValueError):
        response.agreement_pct(np.array([1e-9, 0.5e-9, 0.0, 0.0]), model)


def test_zero_step_fails():
    with pytest.raises(ValueError):
        response.agreement_pct(np.zeros(4), np.zeros(4))


def staged_trajectory(**changes):
    return loop.settle(settling_loop(**changes), 20, ERROR0, -OFFSET_LSB, 1, 6, 300,
                       midpoint_until=2, run_limit=128, close_cycle=2)[0]


@pytest.mark.parametrize("gain", ["Kp", "Icp_unit", "Rp", "K_lsb"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails_the_staged_run(gain, factor):
    # the loop bench's own model: staged step, first decision two edges in
    nominal = staged_trajectory()
    changed = staged_trajectory(**{gain: settling_loop()[gain] * factor})
    assert response.agreement_pct(nominal, changed) > 20
    assert response.agreement_pct(changed, nominal, initial=ERROR0) > 20
