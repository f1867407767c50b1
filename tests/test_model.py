# ==============================================================================
# test_model.py    Known-answer tests of the phase-domain model
# ==============================================================================

import math

import numpy as np
import pytest

from model import loop, pump_choice, sizing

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
        "isel":    4,
    }
    params.update(changes)
    return params


@pytest.fixture(scope="module")
def sized():
    return sizing.size_loop()


# Loop of the first sizing (Kp held at 1 GHz/V), kept fixed for the
# time-domain tests so they do not follow the sizing search.
@pytest.fixture(scope="module")
def planned():
    return sizing.load_params({"Rp": 2170.0, "Cp2": 14.65e-12, "step": 3.83e-4})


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


# ------------------------------------------------------------------------------
# Pump setting from the gain count
# ------------------------------------------------------------------------------

LADDER = [716.4e6, 618.2e6, 533.7e6, 460.3e6, 397.3e6, 342.7e6, 295.6e6, 255.0e6]


def test_setting_follows_the_rule_from_a_count_or_the_params():
    for count in (40, 70, 100, 160):
        for n, band in ((12, 6), (16, 4), (20, 2)):
            assert loop.icp_select(n, band, count) == pump_choice.choose(count, n, band)
    params = {"fref": FREF, "gain_count": 90, "codes": {"12": {"band": 6}}, "ladder_hz": LADDER}
    assert loop.icp_select(12, None, params) == pump_choice.choose(90, 12, 6)
    assert loop.icp_select(16, None, params) == pump_choice.choose(90, 16, 4)
    assert loop.icp_for_n(12, 6e-6, 6, 90) == pytest.approx(6e-6 * pump_choice.pump_units(pump_choice.choose(90, 12, 6)))


def test_larger_count_never_raises_the_setting():
    settings = [loop.icp_select(20, 3, count) for count in range(20, 500, 7)]
    assert all(b <= a for a, b in zip(settings, settings[1:]))
    assert settings[0] == 7 and settings[-1] == 0


@pytest.mark.parametrize("gain", [None, {"fref": FREF}, True])
def test_setting_without_a_count_fails(gain):
    with pytest.raises(ValueError):
        loop.icp_select(12, 6, gain)


def test_setting_without_a_band_fails():
    with pytest.raises(ValueError):
        loop.icp_select(12, None, 90)
    with pytest.raises(ValueError):
        loop.at_n({"fref": FREF, "Icp_unit": 6e-6, "gain_count": 90}, 12)


def test_at_n_takes_the_chosen_setting_and_band():
    params = {"fref": FREF, "Icp_unit": 7.5e-6, "gain_count": 80, "ladder_hz": LADDER,
              "codes": {"12": {"band": 7}}}
    for n in range(12, 21):
        at = loop.at_n(params, n)
        band = 7 if n == 12 else min(range(8), key=lambda b: abs(math.log(LADDER[b] / (n * FREF))))
        assert at["band"] == band
        assert at["isel"] == pump_choice.choose(80, n, band)
        assert at["Icp"] == pytest.approx(7.5e-6 * pump_choice.pump_units(at["isel"]))

    # a fixed setting in the params wins over the count
    assert loop.at_n(dict(params, isel=2), 12)["Icp"] == pytest.approx(7.5e-6 * 20 / 3)


# ------------------------------------------------------------------------------
# Kp over N and band
# ------------------------------------------------------------------------------

def ring_params(log_k0=math.log(1.6), beta=1.2, points=((12, 6), (12, 7), (20, 3), (20, 2))):
    params = {"fref": FREF, "ladder_hz": LADDER}
    rows = []
    for n, band in points:
        f = n * FREF * (1.003 if band % 2 else 0.998)
        u = math.log(f / LADDER[band])
        rows.append([n, band, 128, f, f * math.exp(log_k0 + beta * u)])
    params["kp_lock_points"] = rows
    return params


@pytest.mark.parametrize("beta", [0.9, 1.25])
def test_kp_fit_recovers_its_ring(beta):
    params = ring_params(beta=beta)
    log_k0, fitted = loop.kp_fit(params)
    assert fitted == pytest.approx(beta, rel=1e-9)
    assert math.exp(log_k0) == pytest.approx(1.6, rel=1e-9)
    assert max(abs(r) for r in loop.kp_residuals(params)) < 1e-9

    # Kp at N = 16 in band 4 is k0 f exp(beta u)
    f = 16 * FREF
    expected = f * 1.6 * math.exp(beta * math.log(f / LADDER[4]))
    assert loop.kp_at(params, f, 4) == pytest.approx(expected, rel=1e-9)
    at = loop.at_n(dict(params, Icp_unit=6e-6, gain_count=80), 16, 4)
    assert at["Kp"] == pytest.approx(expected, rel=1e-9)


def test_kp_fit_takes_the_points_in_either_order():
    params = ring_params()
    params["kp_lock_points"][0][4] *= 1.2
    forward = loop.kp_fit(params)
    params["kp_lock_points"] = params["kp_lock_points"][::-1]
    assert loop.kp_fit(params) == pytest.approx(forward, rel=1e-12)
    assert forward[1] != pytest.approx(1.2, rel=1e-3)


def test_higher_band_at_one_frequency_has_more_gain():
    params = ring_params()
    assert loop.kp_at(params, 300e6, 7) > loop.kp_at(params, 300e6, 6)
    assert loop.kp_at(params, 300e6, 7) / loop.kp_at(params, 300e6, 6) == pytest.approx(
        (LADDER[6] / LADDER[7]) ** 1.2, rel=1e-9)


@pytest.mark.parametrize("points", [((12, 6),), ((12, 6), (12, 6))])
def test_kp_fit_refuses_points_it_cannot_fit(points):
    params = ring_params(points=points)
    with pytest.raises(ValueError):
        loop.kp_fit(params)


def test_kp_fit_refuses_a_point_that_is_not_positive():
    params = ring_params()
    params["kp_lock_points"][2][4] = -1.0
    with pytest.raises(ValueError):
        loop.kp_fit(params)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("N", [12, 20])
def test_sizing_keeps_limits(sized, N):
    assert sized[N]["pm"] >= 45.0
    assert sized[N]["rur"] >= 20.0


def test_sizing_crossover_follows_its_single_kp(sized):
    # The sizing search holds one Kp for both ends of N while the pump
    # setting is flat over N, so N = 20 crosses lower by 12/20.
    assert 0.7e6 < sized[12]["fc"] < 1.25e6
    ratio = sized[20]["icp"] / sized[12]["icp"] * 12 / 20
    assert sized[20]["fc"] == pytest.approx(ratio * sized[12]["fc"], rel=0.1)


def test_sizing_report_lines(sized):
    names = [line.split("=")[0].strip() for line in sizing.report(sized).splitlines()]
    for name in ("icp_n12_ua", "icp_n20_ua", "rp_ohm", "cp2_pf", "step_lsb", "pm_n12_deg",
                 "pm_n20_deg", "rur_n12", "rur_n20", "fc_n12_mhz", "fc_n20_mhz"):
        assert name in names


def test_static_error_and_hold_range():
    params = sizing.load_params({"Rp": 2.0e3})
    icp = loop.at_n(params, 12)["Icp"]
    assert sizing.hold_range(params, 12) == pytest.approx(1.0e9 * icp * 2.0e3)
    assert sizing.static_phase_error(params, 12, 0.1 * 1.0e9 * icp * 2.0e3) == pytest.approx(0.1 * TREF)
    with pytest.raises(ValueError):
        sizing.static_phase_error(params, 12, 1.2e9 * icp * 2.0e3)


# ------------------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------------------

def test_proportional_step_response_is_one_pole():
    params = proportional_only()
    t = np.arange(0, 2e-6, TREF)
    omega_unity = 1.0e9 * 36e-6 * 2.0e3 / 12
    error = loop.phase_step_response(params, 1e-9, t)
    assert error == pytest.approx(1e-9 * np.exp(-omega_unity * t), abs=1e-15)


def test_step_response_starts_and_settles(planned):
    params = loop.at_n(planned, 12)
    t = np.arange(0, 10e-6, TREF)
    error = loop.phase_step_response(params, 2e-9, t)
    assert error[0] == pytest.approx(2e-9, rel=1e-6)
    assert abs(error[-1]) < 1e-12


def test_cycle_model_proportional_decay():
    params = sizing.load_params({"Rp": 2.0e3, "Cp2": 0.0, "step": 0.0})
    errors = loop.simulate_lock(params, 12, 2e-9, 0.0, 6)
    gain = 1.0e9 * loop.at_n(params, 12)["Icp"] * 2.0e3 / (12 * FREF)
    assert errors == pytest.approx(2e-9 * (1 - gain) ** np.arange(6), rel=1e-9)


def test_cycle_model_holds_offset_with_static_error():
    params = sizing.load_params({"Rp": 2.0e3, "Cp2": 10e-12, "step": 0.0})
    errors = loop.simulate_lock(params, 20, 0.0, 1.0, 400)
    expected = sizing.static_phase_error(params, 20, -params["K_lsb"])
    assert expected < 0
    assert errors[-1] == pytest.approx(expected, rel=1e-3)


def test_cycle_model_locks_from_preset(planned):
    errors = loop.simulate_lock(planned, 20, 2e-9, 2.0, 300, step=1 / 50)
    assert np.min(errors) < -100e-12
    assert np.all(np.abs(errors[-50:]) < 20e-12)


# ------------------------------------------------------------------------------
# vbp impedance
# ------------------------------------------------------------------------------

def with_vbp(**changes):
    params = proportional_only(Cp2=7e-12, Rp=4.4e3, Rvbp=1.34e3, Cvbp=72e-12, N=20, Icp=60e-6)
    params.update(changes)
    return params


def test_vbp_adds_its_resistance_at_low_frequency():
    params = with_vbp()
    low = loop.vp_impedance(2j * math.pi * 1.0, params)
    assert low.real == pytest.approx(4.4e3 + 1.34e3, rel=1e-6)
    high = loop.vp_impedance(2j * math.pi * 1e9, params)
    assert abs(high) == pytest.approx(1 / (2 * math.pi * 1e9 * 7e-12), rel=1e-3)


def test_stiff_vbp_reduces_to_rp_and_cp2():
    params = with_vbp(Rvbp=0.0)
    s = 2j * math.pi * 1e6
    assert loop.vp_impedance(s, params) == pytest.approx(4.4e3 / (1 + s * 4.4e3 * 7e-12), rel=1e-12)


def test_vbp_impedance_lowers_ratio():
    stiff = loop.reference_ratio(with_vbp(Rvbp=0.0, Kp=0.5e9))
    soft = loop.reference_ratio(with_vbp(Kp=0.5e9))
    assert soft < 0.95 * stiff


def test_vbp_impedance_of_a_tenth_and_of_one_rp():
    # a loop crossing near 1.15 MHz with vbp stiff, vbp's 110 pF across Rvbp
    base = dict(fref=FREF, N=20, Kp=1.3e9, Icp=75e-6, Rp=1.56e3, Cp2=7e-12, Cvbp=110e-12, K_lsb=0.9e6,
                step=1 / 1024, sigma_t=3e-12, f_int=284e3, Td=TREF / 2)
    figures = {}
    for share in (0.0, 0.1, 1.0):
        f_unity, margin = loop.phase_margin(dict(base, Rvbp=share * base["Rp"]))
        figures[share] = (margin, FREF / f_unity)

    # the lag network raises the gain at crossover and costs phase there
    assert figures[0.0][0] > figures[0.1][0] > figures[1.0][0]
    assert figures[0.0][1] > figures[0.1][1] > figures[1.0][1]
    assert figures[0.0][0] - figures[0.1][0] < 4.0
    assert figures[0.0][0] - figures[1.0][0] > 15.0
    assert figures[1.0][1] < 0.8 * figures[0.0][1]


@pytest.mark.parametrize("f", [3e4, 3e5, 1e6, 3e6])
def test_error_transfer_matches_open_loop(f):
    params = with_vbp(step=1e-3, f_int=280e3, Td=TREF / 2)
    numerator, denominator = loop.error_transfer(params, order=6)
    p = 2j * math.pi * f * TREF
    direct = 1 / (1 + loop.open_loop(2j * math.pi * f, params))
    assert np.polyval(numerator, p) / np.polyval(denominator, p) == pytest.approx(direct, rel=2e-3)


def test_fitted_points_set_kp_and_lsb_at_n():
    params = sizing.load_params({"kp_points": [[500e6, 0.5e9], [300e6, 0.3e9]], "fine_slope": -0.0018})
    params.pop("Kp")
    assert loop.at_n(params, 20)["Kp"] == pytest.approx(0.5e9)
    assert loop.at_n(params, 12)["Kp"] == pytest.approx(0.3e9)
    assert loop.at_n(params, 16)["Kp"] == pytest.approx(0.3e9 + 0.2e9 * math.log(400 / 300) / math.log(500 / 300))
    assert loop.at_n(params, 20)["K_lsb"] == pytest.approx(0.9e6)
    assert loop.at_n(params, 12)["K_lsb"] == pytest.approx(0.54e6)


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def test_settle_proportional_closed_form():
    params = proportional_only(K_lsb=0.0)
    errors, codes = loop.settle(params, 12, 2e-9, 0.0, 5, 5, 8)
    gain = 1.0e9 * loop.at_n(params, 12)["Icp"] * 2.0e3 / (12 * FREF)
    assert errors == pytest.approx(2e-9 * (1 - gain) ** np.arange(8), rel=1e-9)
    assert len(codes) == 8


def test_settle_proportional_with_cp2_matches_its_charge():
    # a long cycle against tau = Rp Cp2 makes the charge's integral Rp Icp e
    params = proportional_only(K_lsb=0.0, Cp2=1e-15)
    errors, _ = loop.settle(params, 12, 2e-9, 0.0, 5, 5, 6)
    gain = 1.0e9 * loop.at_n(params, 12)["Icp"] * 2.0e3 / (12 * FREF)
    assert errors == pytest.approx(2e-9 * (1 - gain) ** np.arange(6), rel=1e-4)


def test_settle_doubled_kp_moves_the_response():
    base, _ = loop.settle(with_vbp(K_lsb=0.0), 20, 2e-9, 0.0, 5, 5, 10)
    double, _ = loop.settle(with_vbp(K_lsb=0.0, Kp=2.0e9), 20, 2e-9, 0.0, 5, 5, 10)
    assert abs(double[3] - base[3]) > 0.1 * base[3]


def test_settle_vbp_impedance_moves_the_response():
    stiff, _ = loop.settle(with_vbp(K_lsb=0.0, Rvbp=0.0), 20, 2e-9, 0.0, 5, 5, 10)
    soft, _ = loop.settle(with_vbp(K_lsb=0.0), 20, 2e-9, 0.0, 5, 5, 10)
    assert abs(soft[5] - stiff[5]) > 0.05 * abs(stiff[5])


def test_settle_code_walks_back_and_step_shrinks():
    params = with_vbp(K_lsb=0.9e6, f_int=280e3, Td=TREF / 2)
    errors, codes = loop.settle(params, 20, 0.0, 4.0, 0, 3, 400)

    # a slow start makes fb late, so the code first falls by whole LSB
    assert errors[5] > 0
    assert codes[1] - codes[0] == pytest.approx(-1.0)
    steps = np.abs(np.diff(codes))
    assert steps[-1] == pytest.approx(4.0 ** -3)
    assert abs(codes[-1]) < 0.5
    assert np.all(np.abs(errors[-50:]) < 100e-12)


def test_settle_halved_lsb_moves_the_code_run():
    params = with_vbp(K_lsb=0.9e6, f_int=280e3, Td=TREF / 2)
    full, _ = loop.settle(params, 20, 0.0, 4.0, 1, 3, 200)
    half, _ = loop.settle(dict(params, K_lsb=0.45e6), 20, 0.0, 4.0, 1, 3, 200)
    assert np.max(np.abs(half[:60])) < 0.7 * np.max(np.abs(full[:60]))


def test_settle_decision_sense():
    # fb early (ring fast) must raise the code, which slows the ring
    params = with_vbp(K_lsb=0.9e6, f_int=280e3)
    _, codes = loop.settle(params, 20, -1e-9, 0.0, 2, 2, 3)
    assert codes[1] > codes[0]
    _, codes = loop.settle(params, 20, 1e-9, 0.0, 2, 2, 3)
    assert codes[1] < codes[0]


def test_settle_code_holds_until_the_loop_closes():
    params = proportional_only(K_lsb=0.0)
    _, codes = loop.settle(params, 12, 2e-9, 0.0, 1, 4, 6, close_cycle=2)
    assert codes == pytest.approx([0.0, 0.0, 0.0, -0.25, -0.5, -0.75])

    # the code held for two edges reaches the phase two edges later
    params = with_vbp(K_lsb=0.9e6, f_int=280e3)
    open_start, _ = loop.settle(params, 20, 2e-9, 4.0, 1, 4, 12)
    closed_late, _ = loop.settle(params, 20, 2e-9, 4.0, 1, 4, 12, close_cycle=2)
    assert closed_late[:4] == pytest.approx(open_start[:4], rel=1e-12)
    assert closed_late[8] > open_start[8] + 10e-12


def test_settle_midpoint_restart_at_reductions_into_stage_two():
    # a loop gain of 1.5 flips the decision every cycle, and K_lsb = 0 keeps
    # the code out of the phase
    params = proportional_only(K_lsb=0.0, Kp=6.25e9)
    errors, codes = loop.settle(params, 12, 2e-9, 0.0, 1, 4, 6, midpoint_until=2)
    assert np.all(np.sign(errors) == [1, -1, 1, -1, 1, -1])
    assert codes[:6] == pytest.approx([0.0, -0.25, 0.0, -0.125, -0.0625, -0.078125])

    _, plain = loop.settle(params, 12, 2e-9, 0.0, 1, 4, 6)
    assert plain[3] == pytest.approx(-0.0625)


def test_settle_run_of_one_sign_raises_the_step():
    params = proportional_only(K_lsb=0.0)
    errors, codes = loop.settle(params, 12, 2e-9, 0.0, 1, 4, 8, run_limit=4)
    assert np.all(errors > 0)
    assert codes == pytest.approx([0.0, -0.25, -0.5, -0.75, -1.75, -2.75, -3.75, -4.75])

    _, plain = loop.settle(params, 12, 2e-9, 0.0, 1, 4, 8)
    assert plain[4] == pytest.approx(-1.0)


def test_settle_raise_stops_at_the_floor():
    params = proportional_only(K_lsb=0.0)
    _, codes = loop.settle(params, 12, 2e-9, 0.0, 1, 4, 8, run_limit=4, stage_floor=1)
    assert codes == pytest.approx([0.0, -0.25, -0.5, -0.75, -1.0, -1.25, -1.5, -1.75])


# ------------------------------------------------------------------------------
# Tracking stage
# ------------------------------------------------------------------------------

def tracking_loop():
    return proportional_only(Cp2=8e-12, f_int=280e3, Td=TREF / 2, step=1 / 4096)


@pytest.mark.parametrize("stage, clear", [(3, 21), (4, 81)])
def test_tracking_walks_half_an_lsb_at_its_step(stage, clear):
    # one step a cycle from 0.5 LSB down to 0.5/e LSB, without a raise
    assert loop.tracking_time(tracking_loop(), 12, stage, None, 0, cycles=400)[0] == clear
    assert clear == math.ceil((0.5 - 0.5 / math.e) * 4 ** stage)


def test_tracking_offset_of_either_sign_clears_alike():
    # a decision at zero error reads late, which costs the lower offset two cycles
    params = tracking_loop()
    above = loop.tracking_time(params, 12, 4, None, 0, cycles=400)[0]
    below = loop.tracking_time(params, 12, 4, None, 0, offset_lsb=-0.5, cycles=400)[0]
    assert abs(above - below) <= 2


def test_tracking_raise_shortens_the_walk():
    params = tracking_loop()
    slow = loop.tracking_time(params, 12, 6, 128, 3, cycles=600)[0]
    fast = loop.tracking_time(params, 12, 6, 32, 3, cycles=600)[0]
    # 128 decisions at 1/4096 and 128 at 1/1024, then 1/256 a cycle
    assert slow == 128 + 128 + math.ceil((0.5 - 0.5 / math.e - 128 / 4096 - 128 / 1024) * 256) - 1
    assert fast < slow / 2


def test_tracking_phase_settling_reads_the_limit():
    # a weaker proportional path holds the offset as a larger phase error
    params = tracking_loop()
    params["Kp"] = 0.3e9
    assert loop.tracking_time(params, 12, 6, 128, 3, cycles=1000)[1] > 296
    assert loop.tracking_time(params, 12, 6, 128, 3, limit=1e-9, cycles=1000)[1] == 0
    params["Kp"] = 0.1e9
    assert loop.tracking_time(params, 12, 6, 128, 3, cycles=1000)[1] is None


# ------------------------------------------------------------------------------
# Sizing over fitted corners
# ------------------------------------------------------------------------------

def corner_fit(corner, gain, spread):
    return {"corner": corner, "fref": FREF, "Icp_unit": 7.5e-6 * spread, "Rp": 1.94e3 / spread,
            "Cp2": 11e-12, "Rvbp": 1.34e3, "Cvbp": 72e-12, "f_int": 284e3, "Td": TREF / 2,
            "sigma_t": 3e-12, "step": 1 / 4096, "fine_slope": -0.0015 * gain, "K_lsb": 0.75e6 * gain,
            "kp_lock_points": [[12, 6, 110, 300e6, 0.30e9 * gain], [20, 2, 166, 500e6, 0.53e9 * gain]]}


@pytest.fixture(scope="module")
def corners_sized():
    original = sizing.RP_SCALES, sizing.CP2_SCALES
    sizing.RP_SCALES, sizing.CP2_SCALES = np.geomspace(0.3, 1.6, 30), np.geomspace(0.25, 4.0, 20)
    try:
        fits = [corner_fit("tt", 1.0, 1.0), corner_fit("ss", 0.7, 0.85), corner_fit("ff", 1.2, 1.15)]
        yield sizing.size_corners(fits)
    finally:
        sizing.RP_SCALES, sizing.CP2_SCALES = original


def test_corner_sizing_keeps_every_target(corners_sized):
    chosen, table = corners_sized
    assert chosen["feasible"]
    assert min(row["rur"] for row in table) >= sizing.CORNER_RUR_MIN
    assert min(row["pm"] for row in table) >= sizing.CORNER_PM_MIN
    typical = [row for row in table if row["corner"] == "tt"]
    assert min(row["pm"] for row in typical) >= sizing.PM_TARGET_DEG
    assert min(row["rur"] for row in typical) >= sizing.RUR_TARGET


def test_corner_sizing_limits_on_the_fastest_corner(corners_sized):
    _, table = corners_sized
    worst = min(table, key=lambda row: row["rur"])
    assert (worst["corner"], worst["N"]) == ("ff", 20)


# ------------------------------------------------------------------------------
# Kp over the pump window
# ------------------------------------------------------------------------------

OFFSETS = np.linspace(-0.2, 0.2, 13)


def quadratic_ring(offsets):
    # slope 500 MHz/V at vbp, falling 2000 MHz/V2 with vp
    return 400e6 + 500e6 * offsets - 1000e6 * offsets ** 2


def test_window_kp_of_a_quadratic_ring():
    values = sizing.window_kp(OFFSETS, quadratic_ring(OFFSETS), 0.2)
    assert values[0] == pytest.approx(500e6, rel=1e-9)
    grid = np.linspace(-0.2, 0.2, 7)
    midpoints = (grid[1:] + grid[:-1]) / 2
    assert values[1:] == pytest.approx(500e6 - 2000e6 * midpoints, rel=1e-9)


def test_smaller_window_narrows_the_spread():
    wide = sizing.window_kp(OFFSETS, quadratic_ring(OFFSETS), 0.2)
    narrow = sizing.window_kp(OFFSETS, quadratic_ring(OFFSETS), 0.05)
    assert max(narrow) / min(narrow) < 0.5 * max(wide) / min(wide)


@pytest.mark.parametrize("offsets, window", [(OFFSETS, 0.3), (OFFSETS, 0.0), (OFFSETS[::-1], 0.1),
                                             (OFFSETS[:2], 0.05)])
def test_window_kp_refuses_a_window_it_cannot_read(offsets, window):
    with pytest.raises(ValueError):
        sizing.window_kp(offsets, quadratic_ring(np.asarray(offsets)), window)


def test_corner_cases_follow_the_window_scale():
    fit = corner_fit("tt", 1.0, 1.0)
    window = fit["Icp_unit"] * pump_choice.pump_units(sizing.SIZING_SETTING) * fit["Rp"]
    offsets = np.linspace(-window, window, 7)
    fit["kp_windows"] = [[12, 6, 110, list(offsets), list(quadratic_ring(offsets))]]
    wide = [at["Kp"] for at in sizing.corner_cases(fit, 12, 1.0)]
    narrow = [at["Kp"] for at in sizing.corner_cases(fit, 12, 0.25)]
    assert max(narrow) / min(narrow) < max(wide) / min(wide)
    assert min(narrow) > min(wide) and max(narrow) < max(wide)


def test_window_kp_counts_a_stopped_ring_as_zero():
    offsets = [-0.2, -0.1, 0.0, 0.1, 0.2]
    freqs = [None, 100e6, 200e6, 300e6, 400e6]
    values = sizing.window_kp(offsets, freqs, 0.2, points=5)
    assert values[0] == pytest.approx(1e9, rel=1e-9)
    assert values[1:] == pytest.approx([1e9, 1e9, 1e9, 1e9], rel=1e-9)
    stopped_high = sizing.window_kp(offsets, [0.0, 100e6, 200e6, 300e6, None], 0.2, points=5)
    assert stopped_high[-1] == pytest.approx(-3e9, rel=1e-9)
