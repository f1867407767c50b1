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
FINE = {12: -0.0017, 20: -0.0018}


def lock_kp(rows):
    return [dict(n=n, band=band, kp=kp) for n, band, kp in rows]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_comes_from_the_highest_kp_in_either_order(order):
    kp = lock_kp([(20, 2, 0.5e9), (20, 2, 0.6e9), (12, 6, 0.33e9)][::order])
    figures = fit.loop_figures(PARAMS, kp, FINE)
    high = fit.loop_figures(PARAMS, lock_kp([(20, 2, 0.6e9), (12, 6, 0.33e9)]), FINE)
    assert figures[20]["rur"] == pytest.approx(high[20]["rur"], rel=1e-9)
    assert figures[20]["rur_kp"] == pytest.approx(0.6e9)


def test_doubled_kp_halves_the_ratio_roughly():
    single = fit.loop_figures(PARAMS, lock_kp([(20, 2, 0.25e9), (12, 6, 0.33e9)]), FINE)
    double = fit.loop_figures(PARAMS, lock_kp([(20, 2, 0.5e9), (12, 6, 0.33e9)]), FINE)
    assert double[20]["rur"] < 0.65 * single[20]["rur"]


def test_figures_at_every_n_with_the_table_setting(tmp_path, monkeypatch):
    rows = ["24'o%d%d%d%d%d%d%d%d" % tuple((row + band) % 5 for band in range(7, -1, -1)) for row in range(8, -1, -1)]
    path = tmp_path / "pump_setting.sv"
    path.write_text("parameter logic [215:0] TABLE = {%s};\n" % ", ".join(rows))
    monkeypatch.setattr(fit.loop, "PUMP_TABLE", path)

    kp = lock_kp([(row[0], row[1], row[4]) for row in PARAMS["kp_lock_points"]])
    figures = fit.loop_figures(PARAMS, kp, FINE)
    assert sorted(figures) == list(range(12, 21))
    for n, worst in figures.items():
        for key in ("pm", "rur"):
            band = worst[key + "_band"]
            assert worst[key + "_isel"] == (n - 12 + band) % 5
        assert worst["zero_ratio"] > 1

    # at N = 12 and 20 the lock points are the measured ones
    assert {figures[12]["pm_band"], figures[12]["rur_band"]} <= {5, 6}
    assert {figures[20]["pm_band"], figures[20]["rur_band"]} <= {2, 3}


def test_figures_between_the_ends_use_both_bracketing_bands():
    assert fit.bracketing_bands(PARAMS, 16) == [3, 4]
    assert fit.bracketing_bands(PARAMS, 14) == [4, 5]

    # the fitted Kp passes through the lock points
    coefficients = fit.loop.kp_fit(PARAMS)
    for n, band, _, f, kp in PARAMS["kp_lock_points"]:
        assert fit.loop.kp_at(PARAMS, f, band, coefficients) == pytest.approx(kp, rel=0.05)


def test_larger_pump_setting_raises_crossover_over_zero():
    low = fit.loop.loop_margins(fit.loop.loop_at(PARAMS, 12, 6, 0.33e9, 0))
    high = fit.loop.loop_margins(fit.loop.loop_at(PARAMS, 12, 6, 0.33e9, 4))
    assert high[0] == pytest.approx(low[0] * 10 / 6, rel=0.1)
    assert high[3] == pytest.approx(low[3] * (10 / 6) ** 2, rel=0.15)
    assert high[2] < low[2]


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
