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
TARGETS = {2: 500, 3: 500, 5: 300, 6: 300}


def run_spine(tmp_path, **params):
    """The spine bench on the stand-in cells, with their .params overridden."""
    text = spicerun.deck_file(ROOT / "benches" / "spine.sp", CASES / "header_tt.spice",
                              CASES / "spine_standins.spice")
    lines = [".param %s = %g" % item for item in params.items()]
    text = text.replace("\n.end\n", "\n" + "\n".join(lines + [".end"]) + "\n")
    return spicerun.run(text, tmp_path, "spine")


def test_search_lands_on_each_target_at_the_stand_in_law(tmp_path):
    figures = run_spine(tmp_path)
    for band, target in TARGETS.items():
        tag = "%d_band%d" % (target, band)
        f_mhz = figures["f_%s_mhz" % tag]
        vint = figures["vint_%s_v" % tag]
        assert f_mhz == pytest.approx(target, rel=0.01)
        assert f_mhz == pytest.approx(SLOPES[band] * (vint - 0.6) / 1e6, rel=0.002)
        assert figures["vring_%s_v" % tag] == pytest.approx(vint - 0.25, abs=1e-3)
    assert figures["low_rail_edge_errors"] == 0


def test_duty_has_its_known_value_on_every_band(tmp_path):
    figures = run_spine(tmp_path)
    duties = {"500_band2": 40, "500_band3": 45, "300_band5": 48, "300_band6": 42}
    for tag, duty in duties.items():
        assert figures["duty_%s_pct" % tag] == pytest.approx(duty, abs=0.05)
    assert figures["duty_min_pct"] == pytest.approx(40, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(48, abs=0.05)


def test_worst_duties_are_picked_in_the_other_order(tmp_path):
    figures = run_spine(tmp_path, duty_2=0.48, duty_3=0.42, duty_5=0.40, duty_6=0.45)
    assert figures["duty_min_pct"] == pytest.approx(40, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(48, abs=0.05)


def test_ring_too_slow_for_the_target_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="frequency searches"):
        run_spine(tmp_path, slope_2=5e8, slope_3=5e8)


def test_stopped_ring_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError, match="frequency searches"):
        run_spine(tmp_path, slope_2=0, slope_3=0, slope_5=0, slope_6=0)
