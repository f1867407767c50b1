# ==============================================================================
# test_model.py    Known-answer tests of the phase-domain model
# ==============================================================================

import math

import numpy as np
import pytest

from model import loop, sizing

FREF = 25e6
TREF = 1 / FREF


def proportional_only(**changes):
    params = {
        "fref":    FREF,
        "N":       12,
        "Icp":     36e-6,
        "Kp":      1.0e9,
        "Rp":      2.0e3,
        "Cp2":     0.0,
        "K_lsb":   0.56e6,
        "step":    0.0,
        "sigma_t": 3e-12,
        "f_int":   math.inf,
        "Td":      0.0,
    }
    params.update(changes)
    return params


@pytest.fixture(scope="module")
def sized():
    return sizing.size_loop()


# ------------------------------------------------------------------------------
# Open loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("N", [12, 20])
def test_proportional_crossover_and_margin(N):
    params = proportional_only(N=N)
    f_unity, margin = loop.phase_margin(params)
    assert f_unity == pytest.approx(1.0e9 * 36e-6 * 2.0e3 / (2 * math.pi * N), rel=1e-9)
    assert margin == pytest.approx(90.0, abs=1e-6)
    assert loop.reference_ratio(params) == pytest.approx(FREF / f_unity, rel=1e-12)


def test_delay_costs_its_phase():
    f_unity, margin = loop.phase_margin(proportional_only(Td=TREF / 2))
    assert margin == pytest.approx(90.0 - 360 * f_unity * TREF / 2, abs=1.0)
    assert margin < 85.0


def test_double_pump_current_doubles_crossover():
    single = loop.crossover(proportional_only())
    double = loop.crossover(proportional_only(Icp=72e-6))
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_integral_zero_placement():
    params = proportional_only(step=1e-3)
    f_zero = loop.integral_zero(params)
    s = 2j * math.pi * f_zero
    assert abs(loop.integral(s, params)) == pytest.approx(abs(loop.proportional(s, params)), rel=1e-9)


def test_pump_law():
    assert [loop.icp_for_n(N) * 1e6 for N in (12, 13, 14, 18, 19, 20)] == \
        pytest.approx([36, 36, 42, 54, 54, 60])


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("N", [12, 20])
def test_sizing_keeps_limits(sized, N):
    assert sized[N]["pm"] >= 45.0
    assert sized[N]["rur"] >= 20.0
    assert 0.7e6 < sized[N]["fc"] < 1.25e6


def test_sizing_report_lines(sized):
    names = [line.split("=")[0].strip() for line in sizing.report(sized).splitlines()]
    for name in ("icp_n12_ua", "icp_n20_ua", "rp_ohm", "cp2_pf", "step_lsb", "pm_n12_deg",
                 "pm_n20_deg", "rur_n12", "rur_n20", "fc_n12_mhz", "fc_n20_mhz"):
        assert name in names


def test_static_error_and_hold_range():
    params = sizing.load_params({"Rp": 2.0e3})
    assert sizing.hold_range(params, 12) == pytest.approx(1.0e9 * 36e-6 * 2.0e3)
    assert sizing.static_phase_error(params, 12, 7.2e6) == pytest.approx(0.1 * TREF)
    with pytest.raises(ValueError):
        sizing.static_phase_error(params, 12, 80e6)


# ------------------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------------------

def test_proportional_step_response_is_one_pole():
    params = proportional_only()
    t = np.arange(0, 2e-6, TREF)
    omega_unity = 1.0e9 * 36e-6 * 2.0e3 / 12
    error = loop.phase_step_response(params, 1e-9, t)
    assert error == pytest.approx(1e-9 * np.exp(-omega_unity * t), abs=1e-15)


def test_step_response_starts_and_settles(sized):
    params = loop.at_n(sized["params"], 12)
    t = np.arange(0, 10e-6, TREF)
    error = loop.phase_step_response(params, 2e-9, t)
    assert error[0] == pytest.approx(2e-9, rel=1e-6)
    assert abs(error[-1]) < 1e-12


def test_cycle_model_proportional_decay():
    params = sizing.load_params({"Rp": 2.0e3, "Cp2": 0.0, "step": 0.0})
    errors = loop.simulate_lock(params, 12, 2e-9, 0.0, 6)
    gain = 1.0e9 * 36e-6 * 2.0e3 / (12 * FREF)
    assert errors == pytest.approx(2e-9 * (1 - gain) ** np.arange(6), rel=1e-9)


def test_cycle_model_holds_offset_with_static_error():
    params = sizing.load_params({"Rp": 2.0e3, "Cp2": 10e-12, "step": 0.0})
    errors = loop.simulate_lock(params, 20, 0.0, 1.0, 400)
    expected = sizing.static_phase_error(params, 20, -params["K_lsb"])
    assert expected < 0
    assert errors[-1] == pytest.approx(expected, rel=1e-3)


def test_cycle_model_locks_from_preset(sized):
    errors = loop.simulate_lock(sized["params"], 20, 2e-9, 2.0, 300, step=1 / 50)
    assert np.min(errors) < -100e-12
    assert np.all(np.abs(errors[-50:]) < 20e-12)
