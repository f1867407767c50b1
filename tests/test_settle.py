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
# the stop rule in ngspice
# ------------------------------------------------------------------------------
def stop_rule_deck(last_late, code, late=300e-12, near=30e-12):
    """Ideal ref, fb late by late up to ref edge last_late and by near after it
    (early where negative), and a fixed code."""
    vdd, period = 1.2, settle.T_REF
    switch = settle.REF_FIRST + (last_late + 0.5) * period
    pulse = "pulse(0 %g %.6gn 100p 100p %.6gn %.6gn)"
    width = period / 2e-9 - 0.1

    def source(name, delay):
        return "v%s %s 0 %s" % (name, name, pulse % (vdd, (settle.REF_FIRST + delay) * 1e9, width, period * 1e9))

    lines = ["stop rule", source("ref", 0.0), source("late", late), source("near", near),
             "bfb fb 0 v = time < %g ? v(late) : v(near)" % switch]
    lines += ["vf%d f%d 0 %g" % (k, k, vdd * ((code >> k) & 1)) for k in range(8)]
    lines += ["rload fb 0 1meg", ".control", "set num_threads=1"]
    lines += settle.stop_rule_lines(vdd, PRESET, settle.CAP_CYCLES)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_rule(tmp_path, *args, **kwargs):
    return settle.spicerun.run(stop_rule_deck(*args, **kwargs), tmp_path, "stop_rule")


@pytest.mark.parametrize("last_late, window", [(158, 10), (159, 11), (174, 11), (175, 12)])
def test_deck_stops_a_hold_after_the_phase_settles(tmp_path, last_late, window):
    # a window judges the last edge of the one before and all but its own last
    figures = run_rule(tmp_path, last_late, PRESET - 3)
    assert figures["loop_settled"] == 1
    assert figures["run_cycles"] == (window + 1 + settle.HOLD_WINDOWS) * settle.WINDOW


def test_deck_judges_an_early_fb_by_its_size(tmp_path):
    figures = run_rule(tmp_path, 158, PRESET - 3, late=-300e-12, near=-30e-12)
    assert figures["loop_settled"] == 1
    assert figures["run_cycles"] == (10 + 1 + settle.HOLD_WINDOWS) * settle.WINDOW


@pytest.mark.parametrize("near, settled", [(95e-12, 1), (105e-12, 0), (-105e-12, 0)])
def test_deck_limit_is_100_ps(tmp_path, near, settled):
    figures = run_rule(tmp_path, 10, PRESET - 3, near=near)
    assert figures["loop_settled"] == settled


def test_deck_runs_to_the_cap_when_the_phase_never_settles(tmp_path):
    figures = run_rule(tmp_path, 10000, PRESET - 3)
    assert figures["loop_settled"] == 0
    assert figures["run_cycles"] == settle.CAP_CYCLES


def test_deck_runs_to_the_cap_when_the_code_never_moves(tmp_path):
    figures = run_rule(tmp_path, 10, PRESET)
    assert figures["loop_settled"] == 0
    assert figures["run_cycles"] == settle.CAP_CYCLES
