# ==============================================================================
# test_dac_bench.py    Poles, fast-mode shift and release kick of the dac bench
# ==============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402

CASES = ROOT / "tests" / "cases"
RL = 900.0
C_ON = 75e-12 + 0.2e-12 + 5e-15
C_PARK = 525e-12


def run_dac(tmp_path, cells=None, **params):
    """The dac bench on the stand-in cells, with their .params overridden."""
    text = spicerun.deck_file(ROOT / "benches" / "dac.sp", CASES / "header_tt.spice",
                              cells or CASES / "dac_standins.spice")
    lines = [".param %s = %g" % item for item in params.items()]
    text = text.replace("\n.end\n", "\n" + "\n".join(lines + [".end"]) + "\n")
    return spicerun.run(text, tmp_path, "dac")


def lag_at_release(rbuf, step):
    """Gap between vint and a first-order follower one fast time constant after a step."""
    tau_fast = RL * C_ON
    tau_buffer = rbuf * C_PARK
    return step * tau_buffer * (math.exp(-1) - math.exp(-tau_fast / tau_buffer)) / (tau_fast - tau_buffer)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run_dac(tmp_path_factory.mktemp("dac"))


def test_poles_follow_the_capacitance_on_vint(figures):
    assert figures["track_pole_khz"] == pytest.approx(1e-3 / (2 * math.pi * RL * (C_ON + C_PARK)), rel=0.01)
    assert figures["fast_pole_khz"] == pytest.approx(1e-3 / (2 * math.pi * RL * C_ON), rel=0.01)


def test_fast_shift_is_rl_times_the_leak_fast_mode_leaves_out(figures):
    assert figures["fast_dc_shift_mv"] == pytest.approx(RL * 2e-6 * 1e3, rel=0.01)


def test_kick_is_the_parked_share_of_the_lag_on_the_worse_side(figures):
    step = 128 * 0.36e-6 * RL
    worst_lag = lag_at_release(38.1, step) + 2e-3
    assert figures["release_lag_mv"] == pytest.approx(-worst_lag * 1e3, rel=0.05)
    share = C_PARK / (C_ON + C_PARK)
    assert figures["release_kick_mv"] == pytest.approx(share * worst_lag * 1e3, rel=0.05)


def test_worst_side_follows_the_offset_in_the_other_order(tmp_path):
    figures = run_dac(tmp_path, offset=-2e-3)
    step = 128 * 0.36e-6 * RL
    worst_lag = lag_at_release(38.1, step) + 2e-3
    assert figures["release_lag_mv"] == pytest.approx(worst_lag * 1e3, rel=0.05)
    assert figures["release_kick_mv"] < 0


def test_linear_stand_in_has_no_step_error(figures):
    assert abs(figures["dnl_min_lsb"]) < 1e-3


def test_dac_without_its_switch_fails(tmp_path):
    text = (CASES / "dac_standins.spice").read_text().replace("XMsw ", "XMswitch ")
    cells = tmp_path / "no_switch.spice"
    cells.write_text(text)
    with pytest.raises(spicerun.SimulationError):
        run_dac(tmp_path, cells=cells)


# ------------------------------------------------------------------------------
# Coarse step at the carries
# ------------------------------------------------------------------------------

def weighted_dac(tmp_path, old, new):
    """The stand-in with one coarse bit's weight changed."""
    text = (CASES / "dac_standins.spice").read_text()
    assert old in text
    cells = tmp_path / "weighted.spice"
    cells.write_text(text.replace(old, new))
    return run_dac(tmp_path, cells=cells)


def test_carry_step_is_the_unit_over_the_lsb(figures):
    ratio = 7.8 / 0.36
    assert figures["carry_lsb_min"] == pytest.approx(ratio, rel=1e-3)
    assert figures["carry_lsb_max"] == pytest.approx(ratio, rel=1e-3)


def test_carry_step_reads_a_heavy_top_bit(tmp_path):
    # bit 5 at 32.64 units: 31 to 32 steps by 1.64 units, every other carry by one
    figures = weighted_dac(tmp_path, "32 * v(c5)", "32.64 * v(c5)")
    assert figures["carry_lsb_max"] == pytest.approx(1.64 * 7.8 / 0.36, rel=1e-3)
    assert figures["carry_lsb_min"] == pytest.approx(7.8 / 0.36, rel=1e-3)


def test_carry_step_reads_a_light_bit_on_both_sides(tmp_path):
    # bit 4 at 15.68 units: 15 to 16 and 47 to 48 step by 0.68 units, 31 to 32 by 1.32
    figures = weighted_dac(tmp_path, "16 * v(c4)", "15.68 * v(c4)")
    assert figures["carry_lsb_min"] == pytest.approx(0.68 * 7.8 / 0.36, rel=1e-3)
    assert figures["carry_lsb_max"] == pytest.approx(1.32 * 7.8 / 0.36, rel=1e-3)
