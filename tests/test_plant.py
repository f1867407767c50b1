# ==============================================================================
# test_plant.py    Known-answer tests of the phase-domain plant
# ==============================================================================

import json
import math
import pathlib

import numpy as np
import pytest

from model import pump_choice
from model.plant import Codes, Plant, TemperatureMap, WindowShape, check_params

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def params(corner="tt"):
    return json.loads((CASES / f"ladder_{corner}.json").read_text())


def free_frequency(p, codes):
    return p["ladder_hz"][codes.band] * math.exp(p["coarse_slope"] * (codes.coarse - p["coarse0"])
                                                 + p["fine_slope"] * (codes.fine - 128))


def fb_rises(plant, codes, cycles):
    rises = []
    for _ in range(cycles):
        transitions, _ = plant.cycle(codes)
        rises += [t for t, level in transitions if level]
    return np.array(rises)


# ------------------------------------------------------------------------------
# Oscillator and divider
# ------------------------------------------------------------------------------

def test_fb_period_is_n_ring_cycles():
    # with Icp at zero the pump does nothing, so fb runs at the free frequency
    p = dict(params(), Icp_unit=1e-30)
    codes = Codes(band=3, coarse=20, fine=90, isel=0, p=8, s=1, gate_en=0)
    rises = fb_rises(Plant(p, n=17), codes, 200)
    period = np.mean(np.diff(rises[50:]))
    assert period == pytest.approx(17 / free_frequency(p, codes), rel=1e-6)


def test_fine_code_reaches_frequency_through_vint_pole():
    p = dict(params(), Icp_unit=1e-30)
    plant = Plant(p, n=20)
    start = Codes(band=2, coarse=23, fine=100, isel=4, p=10, s=0, gate_en=1)
    plant.cycle(start)
    moved = Codes(band=2, coarse=23, fine=200, isel=4, p=10, s=0, gate_en=1)
    tau = 1 / (2 * math.pi * p["f_int"])
    cycles = round(tau * p["fref"])
    for _ in range(cycles):
        plant.cycle(moved)
    expected = p["fine_slope"] * 100 * (1 - math.exp(-cycles / p["fref"] / tau))
    assert plant.u - p["fine_slope"] * (100 - 128) == pytest.approx(expected, rel=0.02)


# ------------------------------------------------------------------------------
# Proportional path
# ------------------------------------------------------------------------------

def test_static_phase_error_of_proportional_path():
    # The mean pump current Icp te / Tref flows through Rp and Rvbp, so a
    # frequency offset df holds fb late by df Tref / (Kp Icp (Rp + Rvbp)).
    p = params()
    codes = Codes(band=2, coarse=23, fine=170, isel=4, p=10, s=0, gate_en=1)
    rises = fb_rises(Plant(p, n=20), codes, 600)
    Tref = 1 / p["fref"]
    late = rises[-1] - round(rises[-1] / Tref) * Tref
    offset = 500e6 - free_frequency(p, codes)
    kp = p["kp_points"][1][1]
    icp = p["Icp_unit"] * pump_choice.pump_units(4)
    expected = offset * Tref / (kp * icp * (p["Rp"] + p["Rvbp"]))
    assert late > 0
    assert late == pytest.approx(expected, rel=0.1)


def test_early_is_fb_level_at_ref_edge():
    p = params()
    slow = Codes(band=2, coarse=23, fine=190, isel=4, p=10, s=0, gate_en=1)
    fast = Codes(band=2, coarse=23, fine=140, isel=4, p=10, s=0, gate_en=1)
    for codes, sense in ((slow, 0), (fast, 1)):
        plant = Plant(p, n=20)
        earlies = [plant.cycle(codes)[1] for _ in range(400)]
        assert all(e == sense for e in earlies[-100:])


def test_gate_passes_whole_cycles_only():
    p = params()
    plant = Plant(p, n=20)
    for k in range(40):
        plant.cycle(Codes(band=2, coarse=23, fine=165, isel=4, p=10, s=0, gate_en=int(k >= 20)))
    edges, gated = plant.spine_edges()
    assert not np.any(gated[edges < 20 / p["fref"] - 1e-9])
    assert np.all(gated[edges > 20 / p["fref"] + 2.1e-9])


def test_reference_jump_moves_fb_against_ref():
    # with the pump off, fb's edges after a jump of ref by 12 ns lie 12 ns
    # earlier than the free ring's, while the ring itself runs on
    p = dict(params(), Icp_unit=1e-30)
    codes = Codes(band=2, coarse=23, fine=165, isel=4, p=10, s=0, gate_en=1)
    plain, jumped = Plant(p, n=20), Plant(p, n=20)
    before = np.concatenate([fb_rises(plant, codes, 40) for plant in (plain, jumped)]).reshape(2, -1)
    jumped.jump_reference(12e-9)
    after = [fb_rises(plant, codes, 40) for plant in (plain, jumped)]
    assert np.array_equal(before[0], before[1])
    shift = after[1][-20:] - after[0][-20:]
    assert shift == pytest.approx(np.full(20, -12e-9), abs=2e-12)
    assert np.allclose(jumped.spine_edges()[0], plain.spine_edges()[0], rtol=0, atol=1e-15)


def test_reference_jump_of_a_period_fails():
    plant = Plant(params())
    with pytest.raises(ValueError):
        plant.jump_reference(1 / params()["fref"])


def test_kp_is_interpolated_in_ln_f_and_held_beyond():
    p = params()
    plant = Plant(p)
    (f_low, kp_low), (f_high, kp_high) = p["kp_points"]
    middle = math.sqrt(f_low * f_high)
    assert plant.kp(middle) == pytest.approx((kp_low + kp_high) / 2, rel=1e-12)
    assert plant.kp(f_low / 2) == kp_low
    assert plant.kp(f_high * 2) == kp_high
    for f in np.geomspace(f_low / 2, f_high * 2, 37):
        assert plant.kp(f) == float(np.interp(math.log(f), plant.kp_lnf, plant.kp_value))


# ------------------------------------------------------------------------------
# Temperature map
# ------------------------------------------------------------------------------

# corner at 25 C; at 300 MHz the ring halves at -40 C and doubles at 125 C,
# at 1.2 GHz it moves by 0.8 and 1.25 only
MAP = [[-40, 300e6, 150e6], [-40, 1.2e9, 0.96e9],
       [125, 300e6, 600e6], [125, 1.2e9, 1.5e9]]


def mapped(rows=MAP, temp=25):
    return dict(params(), temp=temp, temperature_map=rows)


def test_temperature_map_at_its_points_and_between():
    thermal = TemperatureMap(mapped())
    assert thermal.ratio(300e6, -40) == pytest.approx(0.5, rel=1e-12)
    assert thermal.ratio(300e6, 125) == pytest.approx(2.0, rel=1e-12)
    assert thermal.ratio(1.2e9, -40) == pytest.approx(0.8, rel=1e-12)
    assert thermal.ratio(1.2e9, 125) == pytest.approx(1.25, rel=1e-12)
    assert thermal.ratio(700e6, 25) == 1.0

    # halfway in ln f, the geometric mean of the ratios
    assert thermal.ratio(600e6, -40) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert thermal.ratio(600e6, 125) == pytest.approx(math.sqrt(2.5), rel=1e-12)

    # halfway from the corner to 125 C in temperature
    assert thermal.ratio(300e6, 75) == pytest.approx(math.sqrt(2.0), rel=1e-12)
    assert thermal.ratio(300e6, -7.5) == pytest.approx(math.sqrt(0.5), rel=1e-12)


def test_temperature_map_is_held_beyond_its_points():
    thermal = TemperatureMap(mapped())
    assert thermal.ratio(100e6, -40) == pytest.approx(0.5, rel=1e-12)
    assert thermal.ratio(5e9, 125) == pytest.approx(1.25, rel=1e-12)
    with pytest.raises(ValueError):
        thermal.ratio(300e6, 130)
    with pytest.raises(ValueError):
        thermal.ratio(300e6, -45)


def test_temperature_map_rows_in_any_order():
    thermal = TemperatureMap(mapped(rows=MAP[::-1]))
    assert thermal.ratio(300e6, -40) == pytest.approx(0.5, rel=1e-12)
    assert thermal.ratio(1.2e9, 125) == pytest.approx(1.25, rel=1e-12)


def test_temperature_map_with_the_corner_at_an_end():
    rows = [[125, 300e6, 600e6], [125, 1.2e9, 1.5e9]]
    thermal = TemperatureMap(mapped(rows=rows, temp=-40))
    assert thermal.ratio(300e6, -40) == 1.0
    assert thermal.ratio(300e6, 42.5) == pytest.approx(math.sqrt(2.0), rel=1e-12)


def test_plant_follows_the_code_at_a_temperature():
    # with the pump off, fb runs at the code's own frequency times its own ratio
    slow = Codes(band=5, coarse=23, fine=128, isel=0, p=10, s=0, gate_en=0)
    middle = Codes(band=2, coarse=23, fine=165, isel=0, p=10, s=0, gate_en=0)
    fast = Codes(band=0, coarse=0, fine=0, isel=0, p=10, s=0, gate_en=0)
    f_slow, f_fast = free_frequency(params(), slow), free_frequency(params(), fast)
    rows = [[-40, f_slow, 0.5 * f_slow], [-40, f_fast, 0.8 * f_fast],
            [125, f_slow, 2.0 * f_slow], [125, f_fast, 1.25 * f_fast]]
    p = dict(mapped(rows=rows), Icp_unit=1e-30)
    thermal = TemperatureMap(p)
    ratios = []
    for codes in (slow, middle, fast):
        for temp in (-40.0, 125.0):
            plant = Plant(p, n=20)
            plant.set_temperature(temp)
            rises = fb_rises(plant, codes, 200)
            f = free_frequency(p, codes)
            assert np.mean(np.diff(rises[50:])) == pytest.approx(20 / (f * thermal.ratio(f, temp)), rel=1e-6)
            ratios.append(20 / np.mean(np.diff(rises[50:])) / f)
    assert ratios[0] == pytest.approx(0.5, rel=1e-6)
    assert ratios[1] == pytest.approx(2.0, rel=1e-6)
    assert ratios[4] == pytest.approx(0.8, rel=1e-6)
    assert ratios[5] == pytest.approx(1.25, rel=1e-6)


def test_plant_ramp_reaches_the_end_temperature():
    p = dict(mapped(), Icp_unit=1e-30)
    codes = Codes(band=2, coarse=23, fine=165, isel=0, p=10, s=0, gate_en=0)
    plant = Plant(p, n=20)
    plant.set_temperature(-40.0)
    plant.ramp_temperature(0.0, 100 / p["fref"], 125.0)
    fb_rises(plant, codes, 50)
    assert plant.temperature == pytest.approx(-40 + 165 * 49.5 / 100)
    rises = fb_rises(plant, codes, 150)
    f = free_frequency(p, codes)
    assert np.mean(np.diff(rises[-40:])) == pytest.approx(20 / (f * TemperatureMap(p).ratio(f, 125.0)), rel=1e-6)


def test_ramp_needs_a_starting_temperature():
    plant = Plant(mapped())
    with pytest.raises(ValueError):
        plant.ramp_temperature(0.0, 1e-3, 125.0)


@pytest.mark.parametrize("rows", [[], None, [[-40, 300e6, 150e6]],
                                  MAP[:3],
                                  [[-40, 300e6, 150e6], [-40, 1.2e9], [125, 300e6, 6e8], [125, 1.2e9, 1.5e9]],
                                  [[-40, 300e6, 0.0]] + MAP[1:],
                                  [[-40, 300e6, float("nan")]] + MAP[1:],
                                  [[-40, "300e6", 150e6]] + MAP[1:],
                                  [[-40, 300e6, 150e6], [-40, 300e6, 160e6]],
                                  MAP + [[25, 300e6, 300e6], [25, 1.2e9, 1.2e9]]])
def test_temperature_map_fails_on_missing_or_garbled_rows(rows):
    p = mapped(rows=rows)
    if rows is None:
        del p["temperature_map"]
    with pytest.raises(ValueError):
        TemperatureMap(p)


def test_temperature_map_needs_the_corner_temperature():
    p = mapped()
    del p["temp"]
    with pytest.raises(ValueError):
        TemperatureMap(p)


def test_missing_parameter_fails():
    p = params()
    del p["Rvbp"]
    with pytest.raises(ValueError):
        check_params(p)
    with pytest.raises(ValueError):
        check_params(dict(params(), ladder_hz=[1e8] * 7))


# ------------------------------------------------------------------------------
# Pump setting
# ------------------------------------------------------------------------------

def test_pump_current_follows_the_logic():
    plant = Plant(params())
    unit = params()["Icp_unit"]
    for isel, fingers in ((1, 16), (4, 27), (7, 39)):
        driven = Codes(band=3, coarse=20, fine=90, isel=isel, p=8, s=1, gate_en=0)
        assert plant.pump_current(driven) == pytest.approx(unit * fingers / 3)


def test_pump_current_needs_a_setting():
    with pytest.raises(ValueError):
        Plant(params()).pump_current(Codes(band=3, coarse=20, fine=90, isel=None, p=8, s=1, gate_en=0))


# ------------------------------------------------------------------------------
# PFD hold, forced pump, fast pole and release kick
# ------------------------------------------------------------------------------

def held(**changes):
    codes = dict(band=2, coarse=23, fine=170, isel=4, p=10, s=0, gate_en=0, pfd_hold=1)
    codes.update(changes)
    return Codes(**codes)


def test_held_pfd_gives_no_current():
    # 2 % off its target, the ring would pull vp at once with the PFD free
    plant = Plant(params(), n=20)
    for _ in range(50):
        plant.cycle(held())
    assert plant.v == (0.0, 0.0)
    assert plant.up == 0 and plant.down == 0


@pytest.mark.parametrize("force", [1, -1])
def test_forced_pump_holds_vp_at_icp_r(force):
    p = params()
    plant = Plant(p, n=20)
    for _ in range(100):
        plant.cycle(held(force=force))
    icp = p["Icp_unit"] * pump_choice.pump_units(4)
    assert plant.v[0] == pytest.approx(force * icp * (p["Rp"] + p["Rvbp"]), rel=1e-3)


def test_force_needs_a_sign():
    with pytest.raises(ValueError):
        Plant(params(), n=20).cycle(held(force=2))


def test_release_starts_the_pfd_from_reset():
    plant = Plant(params(), n=20)
    for _ in range(20):
        plant.cycle(held(force=1))
    assert plant.up == 1
    assert not plant.held or plant.up == 1
    # a forced down on release would leave down set through ref's edge
    for _ in range(5):
        plant.cycle(held(force=-1))
    assert plant.down == 1
    plant.cycle(held(pfd_hold=0))
    assert not plant.held
    assert not (plant.up and plant.down)
    assert plant.up + plant.down <= 1


def pole_step(p, fast, cycles):
    plant = Plant(dict(p, Icp_unit=1e-30), n=20)
    plant.cycle(Codes(band=2, coarse=23, fine=100, isel=4, p=10, s=0, gate_en=0, fast=fast))
    start = plant.u
    moved = Codes(band=2, coarse=23, fine=200, isel=4, p=10, s=0, gate_en=0, fast=fast)
    for _ in range(cycles):
        plant.cycle(moved)
    return (plant.u - start) / (p["fine_slope"] * 100)


def test_fast_pole_is_eight_times_shorter():
    p = params()
    tau = 1 / (2 * math.pi * p["f_int"])
    cycles = max(round(tau / 8 * p["fref"]), 1)
    expected = 1 - math.exp(-cycles / p["fref"] / (tau / 8))
    assert pole_step(p, 1, cycles) == pytest.approx(expected, rel=0.05)
    assert pole_step(p, 0, cycles) == pytest.approx(1 - math.exp(-cycles / p["fref"] / tau), rel=0.05)


def test_fast_pole_from_its_own_frequency():
    p = dict(params())
    p["f_int_fast"] = 4 * p["f_int"]
    tau = 1 / (2 * math.pi * p["f_int_fast"])
    cycles = round(tau * p["fref"])
    assert pole_step(p, 1, cycles) == pytest.approx(1 - math.exp(-cycles / p["fref"] / tau), rel=0.05)
    with pytest.raises(ValueError):
        Plant(dict(p, f_int_fast=-1.0))


def test_release_kick_decays_with_the_tracking_pole():
    p = dict(params(), Icp_unit=1e-30, release_kick_lsb=4, fast_shift_lsb=0.0)
    plant = Plant(p, n=20)
    codes = Codes(band=2, coarse=23, fine=128, isel=4, p=10, s=0, gate_en=0, fast=1)
    for _ in range(100):
        plant.cycle(codes)
    rest = plant.u
    plant.cycle(Codes(band=2, coarse=23, fine=128, isel=4, p=10, s=0, gate_en=0, fast=0))
    tau = 1 / (2 * math.pi * p["f_int"])
    decay = math.exp(-1 / p["fref"] / tau)
    assert plant.u - rest == pytest.approx(4 * p["fine_slope"] * decay, rel=1e-3)
    # the fast pole's rise takes no kick
    again = Plant(p, n=20)
    again.cycle(Codes(band=2, coarse=23, fine=128, isel=4, p=10, s=0, gate_en=0, fast=0))
    before = again.u
    again.cycle(codes)
    assert again.u == pytest.approx(before, abs=1e-12)


def test_fast_pole_moves_the_codes_target_by_its_shift():
    # 3 LSB of shift with the fast pole raised, none in tracking, in both orders
    p = dict(params(), Icp_unit=1e-30, release_kick_lsb=0.0, fast_shift_lsb=-3.0)
    fast = Codes(band=2, coarse=23, fine=128, isel=4, p=10, s=0, gate_en=0, fast=1)
    slow = Codes(band=2, coarse=23, fine=128, isel=4, p=10, s=0, gate_en=0, fast=0)
    for first, second in ((fast, slow), (slow, fast)):
        plant = Plant(p, n=20)
        for codes in (first, second):
            for _ in range(400):
                plant.cycle(codes)
            wanted = plant.code_target(codes) + (-3.0 * p["fine_slope"] if codes.fast else 0.0)
            assert plant.u == pytest.approx(wanted, abs=1e-9)


def test_fast_shift_changed_while_running_moves_the_target():
    # the calibration's 1 LSB, then the warm corner's 10 LSB from the next period
    p = dict(params(), Icp_unit=1e-30, release_kick_lsb=0.0, fast_shift_lsb=-10.0)
    fast = Codes(band=2, coarse=23, fine=128, isel=4, p=10, s=0, gate_en=0, fast=1)
    plant = Plant(p, n=20)
    for lsb in (-1.0, -10.0):
        plant.set_fast_shift(lsb)
        for _ in range(400):
            plant.cycle(fast)
        assert plant.u == pytest.approx(plant.code_target(fast) + lsb * p["fine_slope"], abs=1e-9)


# ------------------------------------------------------------------------------
# Prescaler edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("n", [20, 17, 12])
def test_prescaler_gives_p_edges_a_fb_cycle(n):
    p = dict(params(), Icp_unit=1e-30)
    codes = Codes(band=3, coarse=20, fine=90, isel=0, p=n // 2, s=n % 2, gate_en=0, pfd_hold=1)
    plant = Plant(p, n=n)
    rises, pre = [], []
    for _ in range(60):
        transitions, _ = plant.cycle(codes)
        rises += [t for t, level in transitions if level]
        pre += plant.pre_transitions
    pre_rises = np.array([t for t, level in pre if level])
    pre_falls = np.array([t for t, level in pre if not level])
    first, last = rises[10], rises[40]
    inside = pre_rises[(pre_rises >= first - 1e-13) & (pre_rises < last - 1e-13)]
    assert inside.size == (n // 2) * 30

    # S periods of 3 ring cycles, then periods of 2, from each fb edge
    ring = 1 / free_frequency(p, codes)
    cycle = pre_rises[(pre_rises >= first - 1e-13) & (pre_rises < rises[11] - 1e-13)]
    gaps = np.round(np.diff(np.append(cycle, rises[11])) / ring).astype(int)
    assert list(gaps) == [3] * (n % 2) + [2] * (n // 2 - n % 2)
    assert cycle[0] == pytest.approx(first, abs=1e-12)

    # each fall one ring cycle after its rise
    later = pre_falls[pre_falls > first]
    assert later[0] - cycle[0] == pytest.approx(ring, rel=1e-3)


# ------------------------------------------------------------------------------
# Fitted f(vp) shape
# ------------------------------------------------------------------------------

OFFSETS = [-0.1, -0.05, 0.0, 0.05, 0.1]


def windows():
    # N = 12 at 300 MHz and N = 20 at 500 MHz, curves that bend unlike a line
    low = [300e6 * math.exp(x) for x in (-0.30, -0.12, 0.0, 0.06, 0.09)]
    high = [500e6 * math.exp(x) for x in (-0.40, -0.15, 0.0, 0.08, 0.12)]
    return [[12, 6, 130, OFFSETS, low], [20, 2, 140, OFFSETS, high]]


def test_window_shape_known_points():
    shape = WindowShape(windows())
    assert shape.log_ratio(500e6, 0.05) == pytest.approx(0.08)
    assert shape.log_ratio(300e6, -0.1) == pytest.approx(-0.30)
    # halfway in ln f between the lock points, halfway between the curves
    middle = math.sqrt(300e6 * 500e6)
    assert shape.log_ratio(middle, -0.05) == pytest.approx((-0.12 - 0.15) / 2)
    # beyond the window the end segment carries on, and beyond the lock points it is held
    assert shape.log_ratio(500e6, 0.15) == pytest.approx(0.12 + 0.04)
    assert shape.log_ratio(800e6, 0.05) == pytest.approx(0.08)


def test_plant_follows_the_window_not_the_line():
    p = dict(params(), kp_windows=windows())
    plant = Plant(p, n=20)
    f0 = 500e6
    band = 2
    u = math.log(f0 / p["ladder_hz"][band])
    assert plant.frequency(band, u, 0.1, 0.0) == pytest.approx(f0 * math.exp(0.12), rel=1e-9)
    assert plant.frequency(band, u, -0.1, 0.0) == pytest.approx(f0 * math.exp(-0.40), rel=1e-9)
    line = Plant(params(), n=20)
    assert line.frequency(band, u, 0.1, 0.0) != pytest.approx(f0 * math.exp(0.12), rel=1e-3)


@pytest.mark.parametrize("rows", [
    [],
    [[20, 2, 140, OFFSETS]],
    [[20, 2, 140, OFFSETS, [1.0, 2.0, 3.0]]],
    [[20, 2, 140, [-0.1, -0.05, 0.01, 0.05, 0.1], [1.0, 2.0, 3.0, 4.0, 5.0]]],
    [[20, 2, 140, [0.0, -0.05, -0.1, 0.05, 0.1], [1.0, 2.0, 3.0, 4.0, 5.0]]],
    [[20, 2, 140, OFFSETS, [1.0, 2.0, -3.0, 4.0, 5.0]]],
    [[20, 2, 140, OFFSETS, [1.0, 2.0, "3", 4.0, 5.0]]],
    [[12, 6, 130, [0.0, 0.05, 0.1], [1.0, 2.0, 3.0]], [20, 2, 140, [-0.2, -0.1, 0.0, 0.1, 0.2], [1.0] * 5]],
])
def test_window_shape_refuses_missing_or_garbled_rows(rows):
    with pytest.raises(ValueError):
        WindowShape(rows)


def test_window_rows_of_different_spans_are_read_on_the_shared_offsets():
    # ln f linear in vp with slopes 2 and 4 per volt, measured over plus and
    # minus 0.1 and 0.2 V: read at 0.05 V both slopes hold, and the two rows
    # are averaged at their mean ln f
    narrow = [-0.1, -0.05, 0.0, 0.05, 0.1]
    wide = [-0.2, -0.1, 0.0, 0.1, 0.2]
    rows = [[12, 6, 130, narrow, [300e6 * math.exp(2 * v) for v in narrow]],
            [20, 2, 140, wide, [500e6 * math.exp(4 * v) for v in wide], 7, 1e9]]
    window = WindowShape(rows)
    assert window.offsets == [-0.1, -0.05, 0.0, 0.05, 0.1]
    assert window.log_ratio(300e6, 0.05) == pytest.approx(0.1, rel=1e-9)
    assert window.log_ratio(500e6, 0.05) == pytest.approx(0.2, rel=1e-9)
    assert window.log_ratio(500e6, -0.1) == pytest.approx(-0.4, rel=1e-9)
