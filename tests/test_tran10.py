# ==============================================================================
# test_tran10.py    Known answers for the ten-cycle analysis
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402
import tran10  # noqa: E402

VDD = 1.2
T_REF = 40e-9
STEP = 10e-12


def square(t, period, first_rise, duty=0.5):
    phase = ((t - first_rise) / period) % 1.0
    return np.where((t >= first_rise) & (phase < duty), VDD, 0.0)


def waves(n=20, offset=2e-9, early=None, charge=None, drop_clk=None):
    """Ideal waveforms of a run started with fb offset late (positive) or early."""
    ref_first = 50e-9
    stop = ref_first + 10.25 * T_REF
    t = np.linspace(0.0, stop, int(round(stop / STEP)) + 1)
    ref = square(t, T_REF, ref_first)
    fb_first = ref_first + offset
    fb = square(t, T_REF, fb_first)
    clk = square(t, T_REF / n, fb_first - 0.3 * T_REF / n)
    if drop_clk is not None:
        clk[(t > drop_clk) & (t < drop_clk + T_REF / n)] = 0.0
    fb_is_early = offset < 0 if early is None else early
    decision = np.full_like(t, VDD if fb_is_early else 0.0)
    pump = (0.01 if offset > 0 else -0.01) if charge is None else charge
    start = min(ref_first, fb_first)
    v = {"v(ref)": ref, "v(fb)": fb, "v(clk_out)": clk, "v(early)": decision,
         "v(xdut.vp)": 0.7 + np.where(t >= start, pump, 0.0), "v(xdut.vbp)": 0.7 + 0 * t,
         "i(vsup)": -2e-3 + 0 * t}
    return t, v, stop


@pytest.mark.parametrize("n, offset", [(12, 15e-9), (12, -15e-9), (20, 15e-9), (20, -15e-9)])
def test_right_count_and_sign(n, offset):
    t, v, stop = waves(n, offset)
    result = tran10.analyse(t, v, VDD, n, stop)
    assert result["count_errors"] == 0
    assert result["sign_error"] == 0
    assert result["offset"] == pytest.approx(offset, abs=2 * STEP)


def test_power_from_the_supply_current():
    t, v, stop = waves()
    assert tran10.analyse(t, v, VDD, 20, stop)["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_stop_rounded_past_the_last_sample_is_accepted():
    t, v, stop = waves()
    assert tran10.analyse(t, v, VDD, 20, stop + 1e-15)["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_wrong_count_is_found():
    t, v, stop = waves(20, 15e-9, drop_clk=200e-9)
    assert tran10.analyse(t, v, VDD, 20, stop)["count_errors"] == 1
    t, v, stop = waves(20, 15e-9)
    assert tran10.analyse(t, v, VDD, 10, stop)["count_errors"] > 0


@pytest.mark.parametrize("offset", [15e-9, -15e-9])
def test_swapped_decision_is_a_sign_error(offset):
    t, v, stop = waves(20, offset, early=offset > 0)
    assert tran10.analyse(t, v, VDD, 20, stop)["sign_error"] == 1


@pytest.mark.parametrize("offset", [15e-9, -15e-9])
def test_swapped_pump_charge_is_a_sign_error(offset):
    t, v, stop = waves(20, offset, charge=-0.01 if offset > 0 else 0.01)
    assert tran10.analyse(t, v, VDD, 20, stop)["sign_error"] == 1


def test_offset_too_small_to_judge_is_a_sign_error():
    t, v, stop = waves(20, 1e-9)
    assert tran10.analyse(t, v, VDD, 20, stop)["sign_error"] == 1


def test_missing_edges_fail():
    t, v, stop = waves()
    v["v(fb)"] = 0.0 * t
    with pytest.raises(spicerun.SimulationError):
        tran10.analyse(t, v, VDD, 20, stop)
