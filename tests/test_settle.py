# ==============================================================================
# test_settle.py    Known answers for the settling run's stop rule
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402

PRESET = 170


def dithered(levels):
    """A modulator output holding each level for its count of cycles, with a +1 every fourth cycle."""
    code = np.concatenate([np.full(count, level) for level, count in levels])
    return code + (np.arange(code.size) % 4 == 3)


def test_code_that_walks_and_holds_stops_after_four_still_windows():
    code = dithered([(PRESET, 10), (168, 10), (166, 12), (165, 200)])
    # windows 0 and 1 still move; windows 2 to 5 hold 165.25
    assert settle.settled_cycle(code, PRESET) == 6 * settle.WINDOW


def test_code_that_never_leaves_its_preset_never_stops():
    assert settle.settled_cycle(dithered([(PRESET, 320)]), PRESET) is None


def test_slow_drift_is_still_moving():
    code = PRESET - 2 - np.floor(np.arange(320) * 0.25 / settle.WINDOW * 2).astype(int)
    assert settle.settled_cycle(code, PRESET) is None


def test_code_that_moves_up_stops_as_well():
    code = dithered([(PRESET, 16), (174, 100)])
    assert settle.settled_cycle(code, PRESET) == 5 * settle.WINDOW


def test_start_drift_takes_the_larger_side():
    t = np.linspace(0, 10e-9, 11)
    vint = 0.9 + np.array([0, 1, -3, 2, 0, 0, 0, 0, 9, 9, 9]) * 1e-6
    assert settle.start_drift(t, vint, 5e-9) == pytest.approx(3e-6)
    assert settle.start_drift(t, vint, 10e-9) == pytest.approx(9e-6)



def window_of(mean_sixteenths):
    """One window of code 187 and 188 whose mean is 187 + count/16."""
    return 187 + (np.arange(settle.WINDOW) < mean_sixteenths)


def test_spread_of_exactly_half_an_lsb_is_still_moving():
    # window means 188, 187.6875, 187.5 and 187.5625
    code = np.concatenate([np.full(settle.WINDOW, PRESET - 10)] + [window_of(k) for k in (16, 11, 8, 9)])
    assert settle.settled_cycle(code, PRESET) is None

    # a fifth window at 187.8125 brings the spread to 0.3125
    code = np.concatenate([code, window_of(13)])
    assert settle.settled_cycle(code, PRESET) == 6 * settle.WINDOW


def test_first_decision_is_one_edge_before_the_load():
    assert settle.closing_cycle([0, 0, 0, 1, 1, 2], 1) == 2
    assert settle.closing_cycle([1, 1, 1], 1) == 0


@pytest.mark.parametrize("stage, first", [([0, 0, 0, 0], 1), ([0, 0, 1, 1], 0), ([], 1)])
def test_unseen_load_fails(stage, first):
    with pytest.raises(settle.spicerun.SimulationError):
        settle.closing_cycle(stage, first)


# ------------------------------------------------------------------------------
# phase as well as code
# ------------------------------------------------------------------------------
def settled_code(cycles):
    return dithered([(PRESET, 16), (165, cycles - 16)])


def test_stop_waits_for_the_phase_then_holds():
    code = settled_code(480)
    errors = np.full(480, 20e-12)
    errors[:200] = 150e-12
    # the code is still after window 4; window 12 (edges 191 to 206) still holds 150 ps
    assert settle.stop_cycle(code, errors, PRESET) == (13 + 1 + settle.HOLD_WINDOWS) * settle.WINDOW


def test_negative_error_is_judged_by_size():
    code = settled_code(480)
    late = np.full(480, 20e-12)
    late[:200] = 150e-12
    assert settle.stop_cycle(code, -late, PRESET) == settle.stop_cycle(code, late, PRESET)


def test_settled_phase_without_settled_code_runs_on():
    code = PRESET - 2 - np.floor(np.arange(480) * 0.25 / settle.WINDOW * 2).astype(int)
    assert settle.stop_cycle(code, np.zeros(480), PRESET) == settle.CAP_CYCLES


def test_missing_fb_edge_is_a_miss():
    code = settled_code(480)
    errors = np.zeros(480)
    errors[4 * settle.WINDOW + 3] = np.nan
    assert settle.stop_cycle(code, errors, PRESET) == (6 + settle.HOLD_WINDOWS) * settle.WINDOW


@pytest.mark.parametrize("edge, window", [(4 * 16 - 1, 5), (4 * 16 + 14, 5), (4 * 16 + 15, 4)])
def test_one_edge_past_the_limit_keeps_its_window_open(edge, window):
    # a window judges the last edge of the one before and all but its own last
    code = settled_code(480)
    errors = np.zeros(480)
    errors[edge] = 101e-12
    assert settle.stop_cycle(code, errors, PRESET) == (window + 1 + settle.HOLD_WINDOWS) * settle.WINDOW
    errors[edge] = 99e-12
    assert settle.stop_cycle(code, errors, PRESET) == (4 + 1 + settle.HOLD_WINDOWS) * settle.WINDOW


# ------------------------------------------------------------------------------
# the stop rule in ngspice
# ------------------------------------------------------------------------------
def stop_rule_deck(last_late, code):
    """Ideal ref, fb 300 ps late up to ref edge last_late then 30 ps late, and a fixed code."""
    vdd, period = 1.2, settle.T_REF
    switch = settle.REF_FIRST + (last_late + 0.5) * period
    pulse = "pulse(0 %g %.6gn 100p 100p %.6gn %.6gn)"
    lines = ["stop rule",
             "vref ref 0 " + pulse % (vdd, settle.REF_FIRST * 1e9, period / 2e-9 - 0.1, period * 1e9),
             "vlate late 0 " + pulse % (vdd, (settle.REF_FIRST + 300e-12) * 1e9, period / 2e-9 - 0.1, period * 1e9),
             "vnear near 0 " + pulse % (vdd, (settle.REF_FIRST + 30e-12) * 1e9, period / 2e-9 - 0.1, period * 1e9),
             "bfb fb 0 v = time < %g ? v(late) : v(near)" % switch]
    lines += ["vf%d f%d 0 %g" % (k, k, vdd * ((code >> k) & 1)) for k in range(8)]
    lines += ["rload fb 0 1meg", ".control", "set num_threads=1"]
    lines += settle.stop_rule_lines(vdd, PRESET, settle.CAP_CYCLES)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("last_late, window", [(158, 10), (159, 11), (174, 11), (175, 12)])
def test_deck_stops_a_hold_after_the_phase_settles(tmp_path, last_late, window):
    # a window judges the last edge of the one before and all but its own last
    figures = settle.spicerun.run(stop_rule_deck(last_late, PRESET - 3), tmp_path, "stop_rule")
    assert figures["loop_settled"] == 1
    assert figures["run_cycles"] == (window + 1 + settle.HOLD_WINDOWS) * settle.WINDOW


def test_deck_runs_to_the_cap_when_the_phase_never_settles(tmp_path):
    figures = settle.spicerun.run(stop_rule_deck(10000, PRESET - 3), tmp_path, "stop_rule")
    assert figures["loop_settled"] == 0
    assert figures["run_cycles"] == settle.CAP_CYCLES
