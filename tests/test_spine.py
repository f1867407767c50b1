# ==============================================================================
# test_spine.py    Frequency search and duty of the spine bench
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLOPES = {2: 3e9, 3: 2.6e9, 5: 1.9e9, 6: 1.6e9}
TARGETS = {2: (500, "fast"), 3: (500, "slow"), 5: (300, "fast"), 6: (300, "slow")}


def run_spine(tmp_path, **params):
    """The spine bench on the stand-in cells, with their .params overridden."""
    text = spicerun.deck_file(ROOT / "benches" / "spine.sp", CASES / "header_tt.spice",
                              CASES / "spine_standins.spice")
    lines = [".param %s = %g" % item for item in params.items()]
    text = text.replace("\n.end\n", "\n" + "\n".join(lines + [".end"]) + "\n")
    return spicerun.run(text, tmp_path, "spine")


def test_search_lands_on_each_target_at_the_stand_in_law(tmp_path):
    figures = run_spine(tmp_path)
    for band, (target, side) in TARGETS.items():
        tag = "%d_%s" % (target, side)
        assert figures["band_%s" % tag] == band
        f_mhz = figures["f_%s_mhz" % tag]
        vint = figures["vint_%s_v" % tag]
        assert f_mhz == pytest.approx(target, rel=0.01)
        assert f_mhz == pytest.approx(SLOPES[band] * (vint - 0.6) / 1e6, rel=0.002)
        assert figures["vring_%s_v" % tag] == pytest.approx(vint - 0.25, abs=1e-3)
    assert figures["low_rail_edge_errors"] == 0


def test_duty_has_its_known_value_on_every_band(tmp_path):
    figures = run_spine(tmp_path)
    duties = {"500_fast": 40, "500_slow": 45, "300_fast": 48, "300_slow": 42}
    for tag, duty in duties.items():
        assert figures["duty_%s_pct" % tag] == pytest.approx(duty, abs=0.05)
    assert figures["duty_min_pct"] == pytest.approx(40, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(48, abs=0.05)


def test_worst_duties_are_picked_in_the_other_order(tmp_path):
    figures = run_spine(tmp_path, duty_2=0.48, duty_3=0.42, duty_5=0.40, duty_6=0.45)
    assert figures["duty_min_pct"] == pytest.approx(40, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(48, abs=0.05)


def test_ring_too_slow_for_the_target_on_every_faster_band_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="frequency searches"):
        run_spine(tmp_path, slope_0=5e8, slope_1=5e8, slope_2=5e8, slope_3=5e8)


def test_stopped_ring_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="frequency searches"):
        run_spine(tmp_path, **{"slope_%d" % band: 0 for band in range(8)})


def test_pair_short_of_its_target_moves_to_faster_bands(tmp_path):
    figures = run_spine(tmp_path, slope_3=7e8)
    assert (figures["band_500_fast"], figures["band_500_slow"]) == (1, 2)
    assert (figures["band_300_fast"], figures["band_300_slow"]) == (5, 6)
    for side, band, duty in (("fast", 1, 44), ("slow", 2, 40)):
        f_mhz = figures["f_500_%s_mhz" % side]
        assert f_mhz == pytest.approx(500, rel=0.01)
        assert f_mhz == pytest.approx({1: 3.5e9, 2: 3e9}[band] * (figures["vint_500_%s_v" % side] - 0.6) / 1e6,
                                      rel=0.002)
        assert figures["duty_500_%s_pct" % side] == pytest.approx(duty, abs=0.05)
    assert figures["duty_runs"] == 31


def test_pair_above_its_target_moves_to_slower_bands(tmp_path):
    figures = run_spine(tmp_path, vstop=0.45, slope_5=8e9)
    assert (figures["band_300_fast"], figures["band_300_slow"]) == (6, 7)
    assert (figures["band_500_fast"], figures["band_500_slow"]) == (2, 3)
    assert figures["f_300_fast_mhz"] == pytest.approx(300, rel=0.01)
    assert figures["f_300_slow_mhz"] == pytest.approx(300, rel=0.01)
    assert figures["duty_300_slow_pct"] == pytest.approx(41, abs=0.05)



def test_target_near_the_range_end_is_found_there(tmp_path):
    figures = run_spine(tmp_path, slope_3=8.47e8)
    assert figures["band_500_slow"] == 3
    assert figures["f_500_slow_mhz"] == pytest.approx(500, rel=0.01)
    assert figures["vint_500_slow_v"] > 1.178
    assert figures["duty_runs"] == 23
