# ==============================================================================
# test_relock_report.py    Figures the relock bench prints from its cases
# ==============================================================================
import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import relock as bench  # noqa: E402

PARTS = {"vint_wait_us": 0.28, "search_us": 1.2, "acquisition_us": 13.6, "confirming_count_us": 1.32,
         "output_settling_us": 0.002, "release_lead_us": 12.7}

WARMED = {"fast_shift_cal_lsb": -1.3, "fast_shift_lsb": -10.9, "warm_at_us": 100,
          "steps": [{"step": "20-12", "from": 20, "to": 12, "relock_us": 14.9},
                    dict({"step": "12-20", "from": 12, "to": 20, "relock_us": 16.4, "preset_lsb": 9.1}, **PARTS)]}


def figures(result, capsys, said=None):
    said = {} if said is None else said
    bench.report_warmed(result, lambda name, value: said.__setitem__(name, value))
    return said, [line for line in capsys.readouterr().out.splitlines() if line.startswith("miss:")]


# ------------------------------------------------------------------------------
# relock after warming
# ------------------------------------------------------------------------------

def test_warmed_case_runs_in_the_model_bench():
    assert "relock_12_to_20_warmed" in bench.MODEL
    assert bench.MODEL[:-1] == bench.WALK + bench.RECOVERIES + bench.RAMP + bench.COLD + bench.STATES


def test_warmed_figures_and_parts(capsys):
    said, misses = figures(WARMED, capsys)
    assert said["relock_warmed_us"] == 16.4
    assert said["relock_warmed_down_us"] == 14.9
    for name, value in PARTS.items():
        assert said["relock_warmed_" + name] == value
    assert len(said) == 2 + len(PARTS) and not misses


def test_warmed_steps_in_either_order(capsys):
    result = dict(WARMED, steps=WARMED["steps"][::-1])
    said, _ = figures(result, capsys)
    assert said["relock_warmed_us"] == 16.4 and said["relock_warmed_down_us"] == 14.9


def test_warmed_down_step_that_does_not_settle_is_a_miss(capsys):
    result = copy.deepcopy(WARMED)
    result["steps"][0] = {"step": "20-12", "from": 20, "to": 12,
                          "missed": "clk_out does not settle within 40 us of the N write"}
    said, misses = figures(result, capsys)
    assert "relock_warmed_down_us" not in said and said["relock_warmed_us"] == 16.4
    assert misses == ["miss: relock 20 to 12 after warming: clk_out does not settle within 40 us of the N write"]


def test_warmed_up_step_that_misses_prints_no_time(capsys):
    result = copy.deepcopy(WARMED)
    result["steps"][1] = {"step": "12-20", "from": 12, "to": 20, "missed": "no lock within 5000 cycles"}
    said, misses = figures(result, capsys)
    assert said == {"relock_warmed_down_us": 14.9}
    assert misses == ["miss: relock 12 to 20 after warming: no lock within 5000 cycles"]


def test_warmed_without_lock_at_the_warming_is_a_miss(capsys):
    result = dict(WARMED, steps=[], missed="no declared lock 100 us after rst_n's release")
    said, misses = figures(result, capsys)
    assert said == {}
    assert misses == ["miss: relock after warming: no declared lock 100 us after rst_n's release"]


@pytest.mark.parametrize("change", ["no steps", "no up step", "no part", "neither", "both"])
def test_garbled_warmed_result_fails(change, capsys):
    result = copy.deepcopy(WARMED)
    if change == "no steps":
        del result["steps"]
    elif change == "no up step":
        del result["steps"][1]
    elif change == "no part":
        del result["steps"][1]["acquisition_us"]
    elif change == "neither":
        del result["steps"][0]["relock_us"]
    else:
        result["steps"][0]["missed"] = "both"
    said = {}
    with pytest.raises((KeyError, ValueError)):
        figures(result, capsys, said)
    assert said == {}


def test_report_reads_the_warmed_case(capsys):
    said = {}
    bench.report({"relock_12_to_20_warmed": WARMED}, lambda name, value: said.__setitem__(name, value))
    assert said["relock_warmed_us"] == 16.4


def test_warmed_case_without_the_calibration_figure_does_not_finish(tmp_path):
    fit = json.loads((ROOT / "tests" / "cases" / "ladder_fit_ss.json").read_text())
    fit.pop("fast_shift_cal_lsb", None)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fit))

    # cocotb's runner exits on a failed case when it sees pytest's variable
    env = {key: value for key, value in os.environ.items() if key != "PYTEST_CURRENT_TEST"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "relock.py"), str(path), "--warmed",
                             "--workdir", str(tmp_path / "relock")],
                            capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)
    assert result.returncode == 2
    assert "relock_12_to_20_warmed did not finish" in result.stderr
    assert "relock_warmed" not in result.stdout
