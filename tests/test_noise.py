# ==============================================================================
# test_noise.py    Known-answer tests of the noise bench and model
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
import spicerun  # noqa: E402
from meas import jitter  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model import noise as noise_model  # noqa: E402

CASES = ROOT / "tests" / "cases"

LOOP = {"fref": 25e6, "Icp_unit": 6e-6, "Kp": 0.5e9, "Rp": 4.36e3, "Cp2": 7.1e-12, "K_lsb": 0.9e6,
        "sigma_t": 3e-12, "f_int": 295e3, "Td": 20e-9, "isel": 4}


# ------------------------------------------------------------------------------
# raw files
# ------------------------------------------------------------------------------

def test_raw_file_reads_with_repeated_names():
    names, data = noise.read_raw(CASES / "noise_raw_good.txt")
    assert names.count("onoise_n.x1.xm1.nsg13_lv_nmos_flicker") == 2
    assert data.shape == (2, 7)
    assert data[1, 0] == 1e6


def test_device_total_and_flicker():
    freq, devices = noise.device_noise(*noise.read_raw(CASES / "noise_raw_good.txt"))
    total, flicker = devices["onoise_n.x1.xm1.nsg13_lv_nmos"]
    assert list(freq) == [1e3, 1e6]
    assert total == pytest.approx([25e-24, 3.1e-12 ** 2])
    assert flicker == pytest.approx([16e-24, 0.25e-24])
    assert list(devices) == ["onoise_n.x1.xm1.nsg13_lv_nmos"]


@pytest.mark.parametrize("name", ["noise_raw_short.txt", "noise_raw_text.txt", "noise_raw_header.txt",
                                  "noise_raw_missing.txt"])
def test_bad_raw_file_fails(name):
    with pytest.raises(spicerun.SimulationError):
        noise.read_raw(CASES / name)


def test_noise_without_devices_fails():
    with pytest.raises(spicerun.SimulationError):
        noise.device_noise(["frequency", "onoise_spectrum"], np.ones((2, 2)))


# ------------------------------------------------------------------------------
# ISF from kicked and reference runs
# ------------------------------------------------------------------------------

def synthetic_runs(isf, step=1e-12):
    """A 500 MHz ring whose phase jumps by isf(x) q at each kick."""
    period = 1 / noise.F_OUT
    charge = noise.KICK_CURRENT * (noise.KICK_FLAT + noise.KICK_EDGE)
    stop = noise.KICK_START + noise.KICKS * noise.kick_period()
    t = np.arange(0, stop, step)
    centres = noise.KICK_START + np.arange(noise.KICKS) * noise.kick_period() + noise.KICK_EDGE + noise.KICK_FLAT / 2

    theta = np.zeros_like(t)
    jump = 0.0
    for centre in centres:
        x = (2 * math.pi * centre / period + jump) % (2 * math.pi)
        jump += isf(x) * charge
        theta[t >= centre] = jump

    def nodes(phase):
        v = 0.35 * (1 + np.sin(2 * math.pi * t / period + phase))
        return {"v(xring.n1)": v, "v(xring.n2)": v, "v(ring_out)": 0.35 * (1 + np.sin(2 * math.pi * t / period
                                                                                        + phase - 2.1)),
                "v(vring)": np.full_like(t, 0.7)}

    return (t, nodes(0.0)), (t, nodes(theta))


def test_isf_of_a_known_ring():
    def isf(x):
        return 3e12 * math.cos(x) + 1e12
    reference, kicked = synthetic_runs(isf)
    found = noise.isf_from_runs(reference, kicked)
    expected = np.array([isf(x) for x in found["phase"]])
    assert found["period"] == pytest.approx(2e-9, rel=1e-6)
    assert found["gain"] == pytest.approx(expected, rel=0.02, abs=0.02e12)
    assert np.all(np.diff(found["phase"]) > 0)


def test_isf_sign_follows_the_phase_shift():
    reference, kicked = synthetic_runs(lambda x: -2e12)
    assert np.all(noise.isf_from_runs(reference, kicked)["gain"] == pytest.approx(-2e12, rel=0.02))


def test_isf_of_runs_that_lost_edges_fails():
    reference, (t, kicked) = synthetic_runs(lambda x: 1e12)
    short = t < noise.KICK_START + 10 * noise.kick_period()
    with pytest.raises(spicerun.SimulationError):
        noise.isf_from_runs(reference, (t[short], {k: v[short] for k, v in kicked.items()}))


# ------------------------------------------------------------------------------
# ring phase noise from ISF and device noise
# ------------------------------------------------------------------------------

FREQ = np.logspace(3, 9, 61)


def points(white, flicker, count=8, only_first_half=False):
    result = []
    for p in range(count):
        on = 1.0 if not only_first_half or p < count // 2 else 0.0
        fl = on * flicker * 1e3 / FREQ
        result.append({"m1": (on * white + fl, fl)})
    return result


def test_white_noise_with_flat_isf():
    phase = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    ring = noise_model.ring_phase_noise(phase, np.full(16, 2e12), FREQ, points(1e-22, 0.0), 5e8)
    expected = 3 * (2e12) ** 2 * 1e-22 / (2 * math.pi * FREQ) ** 2
    assert ring["total"] == pytest.approx(expected, rel=1e-6)


def test_flicker_with_flat_isf():
    phase = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    ring = noise_model.ring_phase_noise(phase, np.full(16, 2e12), FREQ, points(0.0, 1e-18), 5e8)
    expected = 3 * (2e12) ** 2 * 1e-18 * 1e3 / FREQ / (2 * math.pi * FREQ) ** 2
    assert ring["flicker"] == pytest.approx(expected, rel=1e-6)


def test_flicker_cancels_under_an_odd_isf_and_not_under_half_a_cycle():
    phase = np.arange(8) * 2 * math.pi / 8
    gain = np.where(np.arange(8) < 4, 2e12, -2e12)
    whole = noise_model.ring_phase_noise(phase, gain, FREQ, points(0.0, 1e-18), 5e8)
    half = noise_model.ring_phase_noise(phase, gain, FREQ, points(0.0, 1e-18, only_first_half=True), 5e8)
    assert np.max(whole["flicker"] / half["flicker"]) < 0.05
    expected = 3 * (1e12) ** 2 * 1e-18 * 1e3 / FREQ / (2 * math.pi * FREQ) ** 2
    assert half["flicker"] == pytest.approx(expected, rel=0.05)


def test_devices_that_differ_between_points_fail():
    bad = points(1e-22, 0.0)
    bad[3] = {"m2": bad[3]["m1"]}
    with pytest.raises(ValueError):
        noise_model.ring_phase_noise(np.linspace(0, 6, 8), np.ones(8), FREQ, bad, 5e8)


# ------------------------------------------------------------------------------
# DAC fast switch
# ------------------------------------------------------------------------------

KT = noise_model.BOLTZMANN * 300.0


def test_switch_leakage_at_dc_flows_through_rl():
    value = noise_model.switch_noise(np.array([1.0]), 900.0, 600e-12, 500.0, 20e-9, 300.0)
    assert value[0] == pytest.approx(2 * noise_model.CHARGE * 20e-9 * 900.0 ** 2, rel=1e-6)


def test_switch_thermal_noise_above_the_poles_divides_with_rl():
    # all of CL behind the switch: far above RL CL, Ron and RL divide its noise
    value = noise_model.switch_noise(np.array([1e11]), 900.0, 600e-12, 500.0, 0.0, 300.0, share=1.0)
    assert value[0] == pytest.approx(4 * KT * 500.0 * (900.0 / 1400.0) ** 2, rel=1e-4)


@pytest.mark.parametrize("f", [1e4, 3e5, 3e6])
def test_switch_noise_matches_a_nodal_solve(f):
    RL, CL, Ron, leakage, share = 900.0, 600e-12, 500.0, 20e-9, 7 / 8
    s = 2j * math.pi * f
    G = 1 / Ron
    Y = np.array([[1 / RL + s * (1 - share) * CL + G, -G], [-G, G + s * share * CL]])

    # Ron's noise as a Norton current between the two nodes, the leakage into the capacitor's node
    thermal = np.linalg.solve(Y, np.array([1.0, -1.0]))[0]
    shot = np.linalg.solve(Y, np.array([0.0, 1.0]))[0]
    expected = 4 * KT / Ron * abs(thermal) ** 2 + 2 * noise_model.CHARGE * leakage * abs(shot) ** 2
    value = noise_model.switch_noise(np.array([f]), RL, CL, Ron, leakage, 300.0, share)
    assert value[0] == pytest.approx(expected, rel=1e-9)


def test_switch_noise_reaches_the_vint_jitter():
    loop = noise_model.loop_at(LOOP, 20, 500e6)
    freq = np.array([1e5, 1e6])
    quiet = sources()
    switched = sources()
    switched.vint_switch = 1e-14 * np.ones_like(FREQ)
    base = noise_model.output_spectra(loop, quiet, 20, freq)
    noisy = noise_model.output_spectra(loop, switched, 20, freq)
    assert np.all(base["vint_switch"] == 0)
    assert noisy["vint_switch"] == pytest.approx(2e9 ** 2 * 1e-14 / freq ** 2 * np.abs(
        1 / (1 + loop_gain(loop, freq))) ** 2, rel=1e-6)
    assert np.all(noisy["vint"] > base["vint"])


def loop_gain(loop, freq):
    return loop_model.open_loop(2j * math.pi * freq, loop)


# ------------------------------------------------------------------------------
# closed loop
# ------------------------------------------------------------------------------

def sources(ring=1e-30, vp=1e-30, vint=1e-30):
    flat = np.ones_like(FREQ)
    return noise_model.Sources(freq=FREQ, ring=ring * flat, vp=vp * flat, pump_on=1e-30 * flat,
                               vint=vint * flat, kint=2e9, temperature=300.0, vdd=1.2)


def test_loop_suppresses_the_ring_in_band_and_passes_it_outside():
    loop = noise_model.loop_at(LOOP, 20, 500e6)
    freq = np.array([10e3, 12e6])
    spectra = noise_model.output_spectra(loop, sources(ring=1e-10), 20, freq)
    assert spectra["ring"][0] < 1e-3 * 1e-10
    assert spectra["ring"][1] == pytest.approx(1e-10, rel=0.1)


def test_reference_is_multiplied_by_n_squared_in_band():
    loop = noise_model.loop_at(LOOP, 20, 500e6)
    spectra = noise_model.output_spectra(loop, sources(), 20, np.array([10e3]))
    assert spectra["ref"][0] == pytest.approx(400 * 2e-15, rel=0.01)


def test_four_times_the_vp_noise_gives_twice_the_pump_jitter():
    one = noise_model.jitter_breakdown(LOOP, sources(vp=1e-14), 20, 500e6, self_consistent=False)
    four = noise_model.jitter_breakdown(LOOP, sources(vp=4e-14), 20, 500e6, self_consistent=False)
    assert four["jitter_pump_ps"] / one["jitter_pump_ps"] == pytest.approx(2.0, rel=1e-6)
    assert four["largest"] == "pump"


def test_breakdown_adds_in_power():
    result = noise_model.jitter_breakdown(LOOP, sources(ring=1e-12, vp=1e-16, vint=1e-16), 20, 500e6)
    parts = [result["jitter_%s_ps" % name] for name in noise_model.SOURCES]
    assert result["jitter_ps"] == pytest.approx(math.sqrt(sum(p * p for p in parts)), rel=1e-9)


def test_flat_ring_lies_between_its_open_loop_bounds():
    # -100 dBc/Hz flat is 15.9 ps open loop; the loop removes the band below about
    # 1 MHz and its peaking near crossover adds at most 30 % in power
    flat = 2e-10
    result = noise_model.jitter_breakdown(LOOP, sources(ring=flat), 20, 500e6)
    above = jitter.jitter_from_psd(FREQ, flat * np.ones_like(FREQ), 500e6, f_low=2e6) * 1e12
    assert above < result["jitter_ring_ps"] < math.sqrt(1.3) * 15.9


def test_flop_sigma_is_its_own_answer():
    loop = noise_model.loop_at(LOOP, 20, 500e6)
    noisy = sources(ring=1e-12, vp=1e-14)
    sigma = noise_model.flop_sigma(loop, noisy, 20)
    freq = np.logspace(3, math.log10(12.5e6), 241)
    spectra = noise_model.output_spectra(dict(loop, sigma_t=sigma), noisy, 20, freq)
    assert math.sqrt(jitter.integrate_psd(freq, spectra["flop"], 1e3, 12.5e6)) == pytest.approx(sigma, rel=1e-3)
    assert sigma > loop["sigma_t"]


def test_more_noise_gives_a_larger_flop_error():
    loop = noise_model.loop_at(LOOP, 20, 500e6)
    low = noise_model.flop_sigma(loop, sources(ring=1e-12), 20)
    high = noise_model.flop_sigma(loop, sources(ring=4e-12), 20)
    assert high > 1.1 * low


def test_quiet_loop_keeps_the_given_sigma():
    # The dithered modulator alone gives about 3.6 ps at the flop in this loop.
    result = noise_model.jitter_breakdown(dict(LOOP, sigma_t=5e-12), sources(), 20, 500e6)
    assert result["flop_sigma_ps"] == pytest.approx(5.0)


def test_kp_points_are_interpolated_in_ln_f_and_held():
    points = {"kp_points": [[300e6, 0.3e9], [500e6, 0.5e9]]}
    assert noise_model.kp_for(points, 500e6) == pytest.approx(0.5e9)
    assert noise_model.kp_for(points, 600e6) == pytest.approx(0.5e9)
    assert noise_model.kp_for(points, 200e6) == pytest.approx(0.3e9)
    middle = 0.3e9 + 0.2e9 * math.log(400 / 300) / math.log(500 / 300)
    assert noise_model.kp_for(points, 400e6) == pytest.approx(middle)
    swapped = {"kp_points": [[500e6, 0.5e9], [300e6, 0.3e9]]}
    assert noise_model.kp_for(swapped, 400e6) == pytest.approx(middle)


def test_missing_loop_parameter_fails():
    params = dict(LOOP)
    del params["Rp"]
    with pytest.raises(ValueError, match="Rp"):
        noise_model.loop_at(params, 20, 500e6)


# ------------------------------------------------------------------------------
# modulator held at one fraction
# ------------------------------------------------------------------------------

def modulator_by_hand(code, cycles):
    """The logic's modulator written out cycle by cycle."""
    lfsr, phase, previous, out = 0xACE1, 0, 0, []
    for _ in range(cycles):
        dither = lfsr & 4095
        total = phase + code + dither - previous
        out.append((total >> 12) - code / 4096)
        phase, previous = total & 4095, dither
        for _ in range(12):
            lfsr = (lfsr >> 1) ^ (0xB400 if lfsr & 1 else 0)
    return np.array(out)


def five_bit_dither(cycles):
    """The earlier dither: five bits of an LFSR stepped once a cycle, up to 31/1024 LSB."""
    lfsr, values = 0xACE1, []
    for _ in range(cycles):
        values.append(sum(((lfsr >> bit) & 1) << (k + 2) for k, bit in enumerate((1, 4, 7, 10, 13))))
        lfsr = (lfsr >> 1) ^ (0xB400 if lfsr & 1 else 0)
    return np.array(values, dtype=np.int64)


@pytest.mark.parametrize("code", [0, 1, 3, 64, 1333, 2048, 4045, 4095])
def test_modulator_matches_the_logic_by_hand(code):
    assert noise_model.modulator_error(code, 3000)[0] == pytest.approx(modulator_by_hand(code, 3000), abs=1e-12)


def test_modulator_at_zero_and_half_without_dither():
    silent = np.zeros(4096, dtype=np.int64)
    assert np.all(noise_model.modulator_error(0, 4096, silent)[0] == 0)
    half = noise_model.modulator_error(2048, 4096, silent)[0]
    assert np.var(half) == pytest.approx(0.25, rel=1e-3)
    assert np.mean(half) == pytest.approx(0.0, abs=1e-3)


def test_dither_reaches_the_output_and_keeps_the_mean():
    silent = np.zeros(1 << 14, dtype=np.int64)
    for code in (64, 2048, 4032):
        error = noise_model.modulator_error(code, 1 << 14)[0]
        plain = noise_model.modulator_error(code, 1 << 14, silent)[0]
        assert np.mean(error) == pytest.approx(0.0, abs=2e-4)
        assert np.var(error) >= np.var(plain) - 1e-9
        assert np.count_nonzero(error != plain) > len(error) / 8
    sparse = noise_model.modulator_error(64, 1 << 14)[0]
    assert np.var(sparse) > 1.5 * np.var(noise_model.modulator_error(64, 1 << 14, silent)[0])
    assert np.all(noise_model.dither_sequence(1000) < 4096)
    assert len(set(noise_model.dither_sequence(1000))) > 600


def test_one_sixty_fourth_makes_a_tone_at_fref_over_64_with_five_bit_dither():
    cycles = 1 << 14
    error = noise_model.modulator_error(64, cycles, five_bit_dither(cycles))[0]
    spectrum = np.abs(np.fft.rfft(error - error.mean()))
    freq = np.fft.rfftfreq(cycles, 1 / 25e6)
    assert freq[np.argmax(spectrum)] == pytest.approx(25e6 / 64, rel=1e-3)


def test_held_fraction_near_the_loop_peak_beats_white_quantisation_with_five_bit_dither():
    loop = noise_model.loop_at(LOOP, 20, 500e6)
    held = noise_model.modulator_jitter(loop, [64, 2048], 20, 500e6, dither=five_bit_dither(1 << 14))
    freq = np.logspace(4, math.log10(12.5e6), 241)
    white = jitter.jitter_from_psd(freq, noise_model.output_spectra(loop, sources(), 20, freq)["modulator"], 500e6)
    assert held[0] > 1.4 * white
    assert held[1] < held[0]


def test_one_lsb_of_dither_keeps_every_held_fraction_near_the_white_floor():
    loop = noise_model.loop_at(LOOP, 20, 500e6)
    freq = np.logspace(4, math.log10(12.5e6), 241)
    white = jitter.jitter_from_psd(freq, noise_model.output_spectra(loop, sources(), 20, freq)["modulator"], 500e6)
    _, worst = noise_model.worst_fraction(loop, 20, 500e6)
    old = noise_model.modulator_jitter(loop, [64], 20, 500e6, dither=five_bit_dither(1 << 14))[0]
    assert worst < 1.5 * white

    # At the 1/4096 LSB tracking step the earlier dither's worst tone (near
    # 1/64) is 1.5 times the white floor, not 1.9 as at 1/1024, so the margin
    # against it is 0.69 and the bound sits at 0.75.
    assert worst < 0.75 * old


def test_modulator_code_outside_twelve_bits_fails():
    with pytest.raises(ValueError):
        noise_model.modulator_error(4096, 100)
    with pytest.raises(ValueError):
        noise_model.modulator_error(-1, 100)


# ------------------------------------------------------------------------------
# operating rail of the forced noise points
# ------------------------------------------------------------------------------

RAIL_POINTS = [{"v(vring)": 0.683}, {"v(vring)": 0.681}]


def test_rail_at_transient_level_passes():
    noise.check_rail({"noise_rail_p0": 0.690, "noise_rail_p1": 0.640}, RAIL_POINTS, "deck")


def test_rail_on_false_solution_fails():
    with pytest.raises(spicerun.SimulationError, match="point 1"):
        noise.check_rail({"noise_rail_p0": 0.683, "noise_rail_p1": -0.324}, RAIL_POINTS, "deck")


def test_rail_off_either_way_fails():
    for value in (0.683 + 0.06, 0.683 - 0.06):
        with pytest.raises(spicerun.SimulationError, match="point 0"):
            noise.check_rail({"noise_rail_p0": value, "noise_rail_p1": 0.681}, RAIL_POINTS, "deck")


def test_rail_not_printed_fails():
    with pytest.raises(spicerun.SimulationError, match="noise_rail_p1"):
        noise.check_rail({"noise_rail_p0": 0.683}, RAIL_POINTS, "deck")
