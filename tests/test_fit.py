# ==============================================================================
# test_fit.py    Known-answer tests of the corner fit's arithmetic
# ==============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import spicerun  # noqa: E402

LADDER = [716.4, 618.2, 533.7, 460.3, 397.3, 342.7, 295.6, 255.0]


def band_codes(band, fine, slope=-0.0018, ladder=LADDER):
    def f(code):
        return ladder[band] * math.exp(slope * (code - 128))
    return {"band": band, "fine": fine, "ladder": [{"f_mhz": value} for value in ladder],
            "ends": [{"f_mhz": f(0)}, {"f_mhz": f(255)}],
            "check": {"fine": fine - 2, "f_mhz": f(fine - 2)}}


# ------------------------------------------------------------------------------
# slopes
# ------------------------------------------------------------------------------

def test_fine_slope_of_an_exponential_band():
    assert fit.fine_slope(band_codes(2, 165)) == pytest.approx(-0.0018, rel=1e-9)
    assert fit.fine_slope(band_codes(2, 165, slope=-0.0036)) == pytest.approx(-0.0036, rel=1e-9)


def test_fine_slope_follows_curvature_to_the_code():
    codes = band_codes(2, 200)
    for point, code in ((codes["ends"][0], 0), (codes["ends"][1], 255), (codes["check"], 198)):
        point["f_mhz"] = 500 * math.exp(-0.001 * code - 2e-6 * code ** 2)
    codes["ladder"][2]["f_mhz"] = 500 * math.exp(-0.001 * 128 - 2e-6 * 128 ** 2)
    assert fit.fine_slope(codes) == pytest.approx(-0.001 - 4e-6 * 200, rel=1e-6)


def test_fine_slope_of_the_wrong_sense_fails():
    with pytest.raises(spicerun.SimulationError):
        fit.fine_slope(band_codes(2, 165, slope=0.0018))


def sweep(slope, stopped=()):
    return {"coarse": 23, "sweep": [{"coarse": c, "f_mhz": None if c in stopped else 400 * math.exp(slope * c)}
                                    for c in (0, 16, 32, 48)]}


def test_coarse_slope_known_answer():
    assert fit.coarse_slope(sweep(-0.027)) == pytest.approx(-0.027, rel=1e-9)
    assert fit.coarse_slope(sweep(-0.054, stopped=(48,))) == pytest.approx(-0.054, rel=1e-9)


def test_coarse_slope_needs_two_running_levels():
    with pytest.raises(spicerun.SimulationError):
        fit.coarse_slope(sweep(-0.027, stopped=(16, 32, 48)))


# ------------------------------------------------------------------------------
# lock points
# ------------------------------------------------------------------------------

def test_other_band_lies_on_the_far_side_of_the_target():
    level = {"ladder": [{"f_mhz": value} for value in LADDER]}

    # 500 MHz sits below band 2's middle, so band 3 reaches it at a lower code
    points = fit.lock_points(level, {20: {"band": 2, "fine": 165}}, 20, -0.0018)
    assert [p["band"] for p in points] == [2, 3]
    assert points[1]["fine"] == round(128 + math.log(500 / 460.3) / -0.0018)

    # 300 MHz sits above band 6's middle, so band 5 reaches it at a higher code
    points = fit.lock_points(level, {12: {"band": 6, "fine": 119}}, 12, -0.0018)
    assert [p["band"] for p in points] == [6, 5]
    assert points[1]["fine"] > 128


def test_other_band_out_of_reach_is_left_out():
    level = {"ladder": [{"f_mhz": value} for value in LADDER]}
    points = fit.lock_points(level, {20: {"band": 2, "fine": 165}}, 20, -0.0002)
    assert [p["band"] for p in points] == [2]


# ------------------------------------------------------------------------------
# figures held until every analysis has run
# ------------------------------------------------------------------------------

def held_deck(names, printed):
    lines = ["held deck", "v1 a 0 1.2", "r1 a b 1k", "r2 b 0 3k", ".control", "op",
             "let vb = v(b)", "let va = v(a)"] + fit.keep(*names)
    lines += ["op"] + fit.kept_lines(printed) + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def test_held_figures_come_out_at_the_end(tmp_path):
    figures = spicerun.run(held_deck(["vb", "va"], ["vb", "va"]), tmp_path, "held")
    assert figures["vb"] == pytest.approx(0.9, abs=1e-6)
    assert figures["va"] == pytest.approx(1.2, abs=1e-6)


def test_held_figure_never_kept_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(held_deck(["vb"], ["vb", "va"]), tmp_path, "held")


def test_holding_a_vector_that_does_not_exist_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(held_deck(["vc"], ["vc"]), tmp_path, "held")


# ------------------------------------------------------------------------------
# Kp over the pump window
# ------------------------------------------------------------------------------

def test_window_offsets_span_the_window_with_vbp_in_the_middle():
    offsets = fit.window_offsets(0.12)
    assert len(offsets) == fit.WINDOW_POINTS
    assert offsets[0] == pytest.approx(-0.12) and offsets[-1] == pytest.approx(0.12)
    assert offsets[len(offsets) // 2] == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("window", [0.0, -0.1])
def test_window_that_is_not_positive_fails(window):
    with pytest.raises(spicerun.SimulationError):
        fit.window_offsets(window)


def test_window_gains_of_a_quadratic_ring():
    # f = 400 MHz + 500 MHz/V x + 2000 MHz/V2 x^2: slope 500 + 4000 x
    offsets = fit.window_offsets(0.15)
    freqs = [400e6 + 500e6 * x + 2000e6 * x * x for x in offsets]
    centre, steps = fit.window_gains(offsets, freqs)
    assert centre == pytest.approx(500e6, rel=1e-9)
    for step, low, high in zip(steps, offsets, offsets[1:]):
        assert step == pytest.approx(500e6 + 2000e6 * (low + high), rel=1e-9)
    assert steps[0] < centre < steps[-1]


def test_window_gains_keep_the_sign_of_a_falling_ring():
    offsets = fit.window_offsets(0.1)
    centre, steps = fit.window_gains(offsets, [300e6 - 200e6 * x for x in offsets])
    assert centre == pytest.approx(-200e6, rel=1e-9)
    assert all(step == pytest.approx(-200e6, rel=1e-9) for step in steps)


def test_window_with_the_ring_stopped_at_its_low_end():
    # 7 points over plus and minus 0.6 V, the two lowest stopped: the first
    # step has no gain and goes, the second rises from 0 Hz
    offsets = fit.window_offsets(0.6)
    freqs = [None, None] + [400e6 + 500e6 * x for x in offsets[2:]]
    centre, steps, stopped = fit.window_kp(offsets, freqs)
    assert stopped == 2
    assert centre == pytest.approx(500e6, rel=1e-9)
    assert len(steps) == len(offsets) - 2
    assert steps[0] == pytest.approx(freqs[2] / (offsets[2] - offsets[1]), rel=1e-9)
    assert all(step == pytest.approx(500e6, rel=1e-9) for step in steps[1:])


def test_window_running_throughout_matches_window_gains():
    offsets = fit.window_offsets(0.15)
    freqs = [400e6 + 500e6 * x + 2000e6 * x * x for x in offsets]
    centre, steps, stopped = fit.window_kp(offsets, freqs)
    assert (centre, steps, stopped) == (*fit.window_gains(offsets, freqs), 0)


@pytest.mark.parametrize("dead", [2, 4])
def test_window_stopped_beside_vbp_fails(dead):
    offsets = fit.window_offsets(0.3)
    freqs = [400e6 + 500e6 * x for x in offsets]
    freqs[dead] = None
    with pytest.raises(spicerun.SimulationError):
        fit.window_kp(offsets, freqs)


@pytest.mark.parametrize("offsets, freqs", [
    ([-0.1, 0.0, 0.1], [1e8, 2e8]),
    ([-0.1, 0.1], [1e8, 2e8]),
    ([-0.1, 0.1, 0.0], [1e8, 2e8, 3e8]),
    ([-0.1, 0.0, 0.1], [1e8, None, 3e8]),
])
def test_garbled_window_fails(offsets, freqs):
    with pytest.raises(spicerun.SimulationError):
        fit.window_gains(offsets, freqs)


# ------------------------------------------------------------------------------
# worst loop figures
# ------------------------------------------------------------------------------

PARAMS = {"corner": "tt", "fref": 25e6, "Icp_unit": 6e-6, "Rp": 4.4e3, "Cp2": 7e-12, "Rvbp": 1.34e3,
          "Cvbp": 72e-12, "f_int": 284e3, "Td": 20e-9, "sigma_t": 3e-12, "step": 1 / 1024,
          "ladder_hz": [f * 1e6 for f in LADDER],
          "kp_points": [[300e6, 0.33e9], [500e6, 0.5e9]], "fine_slope": -0.0018, "K_lsb": 0.9e6,
          "fine_slope_points": [[300e6, -0.0017], [500e6, -0.0018]],
          "kp_lock_points": [[12, 6, 119, 300e6, 0.33e9], [12, 5, 230, 300e6, 0.30e9],
                             [20, 2, 165, 500e6, 0.50e9], [20, 3, 80, 500e6, 0.55e9]],
          "codes": {"12": {"band": 6}, "20": {"band": 2}}}
WINDOW = [[n, band, fine, [x * 0.15 for x in (-1, -2 / 3, -1 / 3, 0, 1 / 3, 2 / 3, 1)],
           [f + kp * x * 0.15 for x in (-1, -2 / 3, -1 / 3, 0, 1 / 3, 2 / 3, 1)], 4]
          for n, band, fine, f, kp in PARAMS["kp_lock_points"]]


def chosen(**changes):
    params = dict(PARAMS, gain_count=90, kp_windows=WINDOW)
    params.update(changes)
    return params


def test_figures_at_every_n_with_the_chosen_setting():
    params = chosen()
    figures = fit.loop_figures(params)
    assert sorted(figures) == list(range(12, 21))
    for n, point in figures.items():
        assert point["band"] == fit.loop.lock_band(params, n)
        assert point["isel"] == fit.pump_choice.choose(90, n, point["band"])
        for key in ("pm", "rur"):
            assert point[key + "_isel"] == fit.pump_choice.choose(90, n, point[key + "_band"])
        assert point["zero_ratio"] > 1
    assert {figures[12]["rur_band"], figures[12]["pm_band"]} <= {5, 6}
    assert {figures[20]["rur_band"], figures[20]["pm_band"]} <= {2, 3}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_is_the_smaller_band_in_either_order(order):
    params = chosen()
    params["kp_lock_points"] = params["kp_lock_points"][::order]
    coefficients = fit.loop.kp_fit(params)
    bands = fit.lock_bands(params, 16)
    ratios = {band: fit.lock_figures(params, 16, band, coefficients)["rur"] for band in bands}
    assert len(bands) == 2 and ratios[bands[0]] != pytest.approx(ratios[bands[1]], rel=1e-3)
    assert fit.loop_figures(params)[16]["rur"] == pytest.approx(min(ratios.values()), rel=1e-12)


def test_gain_error_reads_the_rule_against_the_model():
    params = chosen()
    coefficients = fit.loop.kp_fit(params)
    point = fit.lock_figures(params, 12, 6, coefficients)
    kp = fit.loop.kp_at(params, 300e6, 6, coefficients)
    icp = 6e-6 * fit.pump_choice.pump_units(point["isel"])
    estimate = fit.pump_choice.gain_estimate(90, 12, 6, point["isel"])
    assert point["gain_error"] == pytest.approx(estimate / (kp * icp * (4.4e3 + 1.34e3)) - 1, rel=1e-12)

    # a count twice as large reads twice the gain, whatever setting it picks
    double = fit.lock_figures(dict(params, gain_count=180), 12, 6, coefficients)
    assert double["isel"] < point["isel"]
    assert 1 + double["gain_error"] == pytest.approx(2 * (1 + point["gain_error"]), rel=1e-12)


def test_hold_range_of_a_straight_ring():
    # f(vp) straight at the lock point's Kp, so the hold is Kp Icp (Rp + Rvbp)
    params = chosen()
    coefficients = fit.loop.kp_fit(params)
    kp = fit.loop.kp_at(params, 300e6, 6, coefficients)
    for isel in (0, 4, 7):
        top = 6e-6 * fit.pump_choice.pump_units(isel) * (4.4e3 + 1.34e3)
        assert fit.hold_range(params, 12, 6, isel, coefficients) == pytest.approx(kp * top / 300e6, rel=1e-9)


def test_hold_range_follows_a_flattening_ring():
    # above vbp the ring gains half as much, so the hold halves
    params = chosen()
    rows = []
    for row in WINDOW:
        offsets = row[3]
        middle = row[4][3]
        slope = (row[4][4] - row[4][2]) / (offsets[4] - offsets[2])
        freqs = [middle + slope * x * (1 if x < 0 else 0.5) for x in offsets]
        freqs[2], freqs[4] = middle - slope * 0.05, middle + slope * 0.05
        rows.append(row[:4] + [freqs, 4])
    straight = fit.hold_range(chosen(), 20, 2, 0)
    flat = fit.hold_range(dict(params, kp_windows=rows), 20, 2, 0)
    assert flat < 0.75 * straight


def test_hold_range_scales_by_the_stored_kp_at_vbp():
    # a stored slope twice the window's own reads the window's rise as half the gain
    params = chosen()
    doubled = [row + [2 * (row[4][4] - row[4][2]) / (row[3][4] - row[3][2])] for row in WINDOW]
    straight = fit.hold_range(params, 12, 6, 4)
    assert fit.hold_range(dict(params, kp_windows=doubled), 12, 6, 4) == pytest.approx(straight / 2, rel=1e-9)


def test_window_steps_of_a_straight_ring_are_the_fitted_kp():
    params = chosen()
    coefficients = fit.loop.kp_fit(params)
    kp = fit.loop.kp_at(params, 400e6, 4, coefficients)
    for isel in (0, 7):
        steps = fit.window_steps(params, 16, 4, isel, coefficients)
        assert len(steps) == fit.WINDOW_POINTS - 1
        assert steps == pytest.approx([kp] * len(steps), rel=1e-9)


def test_window_figures_between_the_ends_lie_below_the_lock_point():
    # a ring steep below vbp and flat above: the window's worst ratio falls below the locked one
    params = chosen()
    rows = []
    for row in WINDOW:
        slope = (row[4][4] - row[4][2]) / (row[3][4] - row[3][2])
        rows.append(row[:4] + [[row[4][3] + slope * x * (2.0 if x < 0 else 0.5) for x in row[3]], 4, slope])
    params["kp_windows"] = rows
    window = fit.window_figures_at(params, 16)
    locked = fit.loop_figures(params)[16]
    assert window["rur"] < locked["rur"]


def test_hold_range_without_a_window_fails():
    with pytest.raises(ValueError):
        fit.hold_range(chosen(kp_windows=[]), 12, 6, 4)


def test_figures_without_a_count_fail():
    params = chosen()
    params.pop("gain_count")
    with pytest.raises(ValueError):
        fit.loop_figures(params)


def test_figures_between_the_ends_use_both_bracketing_bands():
    assert fit.bracketing_bands(PARAMS, 16) == [3, 4]
    assert fit.bracketing_bands(PARAMS, 14) == [4, 5]

    # the fitted Kp passes near the lock points
    coefficients = fit.loop.kp_fit(PARAMS)
    for n, band, _, f, kp in PARAMS["kp_lock_points"]:
        assert fit.loop.kp_at(PARAMS, f, band, coefficients) == pytest.approx(kp, rel=0.1)


def test_larger_pump_setting_raises_crossover_over_zero():
    # settings of 16 and 31 fingers, both above the integral zero
    low = fit.loop.loop_margins(fit.loop.loop_at(PARAMS, 12, 6, 0.33e9, 1))
    high = fit.loop.loop_margins(fit.loop.loop_at(PARAMS, 12, 6, 0.33e9, 5))
    assert high[0] == pytest.approx(low[0] * 31 / 16, rel=0.1)
    assert high[3] == pytest.approx(low[3] * (31 / 16) ** 2, rel=0.15)
    assert high[2] < low[2]


# ------------------------------------------------------------------------------
# gain count at the measuring point
# ------------------------------------------------------------------------------

def test_gain_count_of_a_straight_ring():
    # 400 MHz at vbp, 500 MHz/V: plus and minus 0.15 V give 475 and 325 MHz
    offsets = fit.gain_offsets(0.15, 0.15)
    freqs = [400e6 + 500e6 * x for x in offsets]
    figures = fit.gain_figures(offsets, freqs)
    assert figures["chord"] == pytest.approx(500e6, rel=1e-9)
    assert figures["kp"] == pytest.approx(500e6, rel=1e-9)
    assert figures["chord_ratio"] == pytest.approx(1.0, rel=1e-9)

    # 32 cycles of 7 edges a 15 output cycles: 475 MHz gives 283.7, 325 MHz 194.1
    assert figures["count_exact"] == pytest.approx(32 * 7 * 150e6 / (15 * 25e6), rel=1e-12)
    assert figures["count"] == 283 - 194
    assert (figures["count_low"], figures["count_high"]) == (87, 91)


def test_gain_count_of_a_bent_ring_reads_the_chord():
    # steep below vbp, flat above: the chord lies above the slope at vbp
    offsets = fit.gain_offsets(0.15, 0.12)
    freqs = [400e6 + 600e6 * x - 1500e6 * x * x for x in offsets]
    figures = fit.gain_figures(offsets, freqs)
    chord = (freqs[4] - freqs[0]) / 0.27
    assert figures["chord"] == pytest.approx(chord, rel=1e-9)
    assert figures["kp"] == pytest.approx(600e6, rel=1e-9)
    assert figures["chord_ratio"] < 1


def test_gain_count_saturates_at_nine_bits():
    offsets = fit.gain_offsets(0.15, 0.15)
    figures = fit.gain_figures(offsets, [800e6 + 3e9 * x for x in offsets])
    assert figures["count_exact"] > 511
    assert figures["count"] == 511 and figures["count_high"] == 511


@pytest.mark.parametrize("freqs", [[1e8, 2e8, None, 4e8, 5e8], [1e8, 2e8, 3e8, 4e8], [5e8, 4e8, 3e8, 2e8, 1e8]])
def test_gain_runs_that_cannot_be_read_fail(freqs):
    offsets = fit.gain_offsets(0.15, 0.15)[:len(freqs)]
    with pytest.raises(spicerun.SimulationError):
        fit.gain_figures(offsets, freqs)


def test_gain_step_inside_the_slope_step_fails():
    with pytest.raises(spicerun.SimulationError):
        fit.gain_offsets(0.02, 0.15)


def test_fast_pole_without_the_dac_input_is_eight_times(tmp_path, monkeypatch):
    schematic = tmp_path / "dac.sp"
    schematic.write_text(".subckt dac c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 iref vint vdd vss\n.ends\n")
    monkeypatch.setattr(fit, "DAC_SCHEMATIC", schematic)
    pole, kick, simulated, shift, calibrated = fit.fast_pole({}, {}, {"RL": 1e3, "CL": 500e-12})
    assert not simulated and kick is None and shift is None and calibrated is None
    assert pole == pytest.approx(8 / (2 * math.pi * 1e3 * 500e-12), rel=1e-12)


def test_fast_deck_drives_the_dac_input_high():
    env = {"vdd": 1.2, "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""}
    ports = ["c%d" % k for k in range(6)] + ["f%d" % k for k in range(8)] + ["fast", "iref", "vint", "vdd", "vss"]
    deck = fit.fast_deck(env, {"coarse": 5, "fine": 200})
    line = [text for text in deck.splitlines() if text.startswith("xdac ")][0]
    assert line.split()[1:-1] == [port if port not in ("iref", "vss") else {"iref": "iref_dac", "vss": "0"}[port]
                                  for port in ports]
    assert "vfast fast 0 1.2" in deck


def test_release_kick_in_fine_lsb():
    # vint falls 1.5 mV at 0.3 mV an LSB: the code's rise of 5 LSB
    assert fit.release_kick({"vint_held": 0.9300, "vint_released": 0.9285}, -0.3e-3) == pytest.approx(5.0)
    assert fit.release_kick({"vint_held": 0.9285, "vint_released": 0.9300}, -0.3e-3) == pytest.approx(-5.0)


@pytest.mark.parametrize("figures, lsb", [({"vint_held": 0.93}, -0.3e-3),
                                          ({"vint_held": 0.93, "vint_released": 0.92}, 0.3e-3)])
def test_release_kick_that_cannot_be_read_fails(figures, lsb):
    with pytest.raises(spicerun.SimulationError):
        fit.release_kick(figures, lsb)


def test_release_deck_holds_fast_high_until_the_release():
    env = {"vdd": 1.2, "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""}
    deck = fit.release_deck(env, {"coarse": 5, "fine": 200})
    assert "vfast fast 0 pwl(0 1.2 200n 1.2 200.1n 0)" in deck
    assert "meas tran vint_released find v(vint) at=205n" in deck


def test_subcircuit_missing_fails(tmp_path):
    schematic = tmp_path / "dac.sp"
    schematic.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(spicerun.SimulationError):
        fit.subckt_ports(schematic, "dac")


# ------------------------------------------------------------------------------
# tracking step from the accumulator
# ------------------------------------------------------------------------------

def accumulator(tmp_path, stage, bits):
    path = tmp_path / "integral.sv"
    path.write_text("localparam int FRACTION_BITS = %d;\nlocalparam logic [2:0] STAGE_MAX = 3'd%d;\n" % (bits, stage))
    return path


@pytest.mark.parametrize("stage, bits, step", [(5, 10, 1 / 1024), (6, 12, 1 / 4096), (3, 10, 1 / 64)])
def test_tracking_step_known_answers(tmp_path, stage, bits, step):
    assert fit.tracking_step(accumulator(tmp_path, stage, bits), tmp_path / "none.sv") == step


@pytest.mark.parametrize("last, step", [(4, 1 / 256), (6, 1 / 1024)])
def test_tracking_step_follows_the_register_reset(tmp_path, last, step):
    registers = tmp_path / "registers.sv"
    registers.write_text("localparam logic [2:0] FIRST_RESET  = 3'd0;\nlocalparam logic [2:0] LAST_RESET   = 3'd%d;\n" % last)
    assert fit.tracking_step(accumulator(tmp_path, 5, 10), registers) == step


@pytest.mark.parametrize("text", ["localparam int FRACTION_BITS = 10;\n",
                                  "localparam int FRACTION_BITS = 10;\nlocalparam logic [2:0] STAGE_MAX = 3'd6;\n"])
def test_tracking_step_missing_or_impossible_fails(tmp_path, text):
    path = tmp_path / "integral.sv"
    path.write_text(text)
    with pytest.raises(spicerun.SimulationError):
        fit.tracking_step(path, tmp_path / "none.sv")


def test_register_block_without_its_reset_fails(tmp_path):
    registers = tmp_path / "registers.sv"
    registers.write_text("localparam logic [2:0] FIRST_RESET = 3'd0;\n")
    with pytest.raises(spicerun.SimulationError):
        fit.tracking_step(accumulator(tmp_path, 5, 10), registers)


def test_fast_shift_is_in_code_lsb_with_sign():
    # vint 1.5 mV higher with the pole raised reads as a code 5 LSB lower
    shift = fit.fast_shift({"vint_dc": 0.9015}, {"vint_dc": 0.9000}, -0.0003)
    assert shift == pytest.approx(-5.0, rel=1e-9)
    assert fit.fast_shift({"vint_dc": 0.8985}, {"vint_dc": 0.9000}, -0.0003) == pytest.approx(5.0, rel=1e-9)


def test_fast_shift_without_a_reading_fails():
    with pytest.raises(spicerun.SimulationError):
        fit.fast_shift({}, {"vint_dc": 0.9}, -0.0003)
    with pytest.raises(spicerun.SimulationError):
        fit.fast_shift({"vint_dc": 0.9}, {"vint_dc": 0.9}, 0.0003)


def test_gain_count_with_the_ring_stopped_at_the_lower_level():
    # f_up 450 MHz with the ring stopped below: D is the upper count alone
    offsets = fit.gain_offsets(0.15, 0.15)
    figures = fit.gain_figures(offsets, [0.0, 350e6, 375e6, 400e6, 450e6])
    assert figures["count"] == math.floor(32 * 7 * 450e6 / (15 * 25e6))
    with pytest.raises(spicerun.SimulationError):
        fit.gain_figures(offsets, [0.0, 0.0, 375e6, 400e6, 450e6])
    with pytest.raises(spicerun.SimulationError):
        fit.gain_figures(offsets, [-1.0, 350e6, 375e6, 400e6, 450e6])


# ------------------------------------------------------------------------------
# fast-mode shift at the calibration's temperature
# ------------------------------------------------------------------------------

def test_calibration_deck_runs_its_op_at_25_c():
    env = {"vdd": 1.14, "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""}
    deck = fit.fast_deck(env, {"coarse": 5, "fine": 200}, temp=fit.CAL_TEMP).splitlines()
    control = deck[deck.index(".control"):]
    assert control.index("option temp=25") < control.index("op")
    assert "let deck_temp = (v(thermometer) - 1) / 0.001" in control
    assert ".model thermometer r tc1=0.001 tnom=0" in deck
    assert not any(line.startswith("ac ") for line in control)


def test_corner_deck_keeps_the_header_temperature():
    env = {"vdd": 1.14, "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""}
    deck = fit.fast_deck(env, {"coarse": 5, "fine": 200})
    assert "option temp" not in deck and "thermometer" not in deck


def test_deck_temperature_must_be_the_one_asked():
    assert fit.deck_temperature({"deck_temp": 25.02}, 25.0, "fit_fast_cal") == pytest.approx(25.02)
    for figures in ({"deck_temp": 125.0}, {"deck_temp": 24.8}, {}):
        with pytest.raises(spicerun.SimulationError):
            fit.deck_temperature(figures, 25.0, "fit_fast_cal")


def cal_runs(monkeypatch, readings):
    """calibration_shift with ngspice replaced by readings per run name."""
    decks = {}

    def run(deck, folder, name):
        decks[name] = deck
        return readings[name]

    monkeypatch.setattr(fit.spicerun, "run", run)
    return decks


def test_calibration_shift_in_code_lsb_with_the_corners_step(monkeypatch):
    # vint 0.39 mV higher with the pole raised at 0.3 mV an LSB: 1.3 LSB lower
    decks = cal_runs(monkeypatch, {"fit_fast_cal": {"vint_dc": 0.90039, "deck_temp": 25.0},
                                   "fit_tracking_cal": {"vint_dc": 0.90000, "deck_temp": 25.0}})
    env = {"vdd": 1.14, "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": "", "SIGNOFF_DIR": "unused"}
    shift = fit.calibration_shift(env, {"coarse": 5, "fine": 200}, -0.0003)
    assert shift == pytest.approx(-1.3, rel=1e-9)
    assert "vfast fast 0 1.14" in decks["fit_fast_cal"] and "vfast fast 0 0" in decks["fit_tracking_cal"]


@pytest.mark.parametrize("readings", [
    {"fit_fast_cal": {"vint_dc": 0.9004, "deck_temp": 125.0}, "fit_tracking_cal": {"vint_dc": 0.9, "deck_temp": 25.0}},
    {"fit_fast_cal": {"vint_dc": 0.9004, "deck_temp": 25.0}, "fit_tracking_cal": {"vint_dc": 0.9}},
    {"fit_fast_cal": {"deck_temp": 25.0}, "fit_tracking_cal": {"vint_dc": 0.9, "deck_temp": 25.0}}])
def test_calibration_shift_at_the_wrong_temperature_or_unread_fails(monkeypatch, readings):
    cal_runs(monkeypatch, readings)
    env = {"vdd": 1.14, "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": "", "SIGNOFF_DIR": "unused"}
    with pytest.raises(spicerun.SimulationError):
        fit.calibration_shift(env, {"coarse": 5, "fine": 200}, -0.0003)
