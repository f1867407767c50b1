# ==============================================================================
# test_split.py    Steps run by the blocks and model benches
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import satloop  # noqa: E402

BLOCK_STEPS = {"bias", "range", "divider", "coarse", "overlap", "codes_20", "ripple"}
MODEL_STEPS = {"coarse", "codes_12", "codes_20", "fit", "sensitivity", "tracking", "relock", "jitter"}


@pytest.fixture
def steps(monkeypatch):
    """Every step of both benches replaced by one that records its name."""
    called = []

    def step(name, result=None):
        def record(*args, **kwargs):
            called.append(name)
            return result
        return record

    def codes(env, n, level, check=True):
        called.append("codes_%d" % n)
        assert level == "level" and check
        return "codes_%d" % n

    def ripple(env, codes_20, say):
        assert codes_20 == "codes_20"
        called.append("ripple")

    def fit(env, level, codes, say):
        assert codes == {12: "codes_12", 20: "codes_20"}
        called.append("fit")
        return "params"

    def sensitivity(env, codes, level, say):
        assert codes == {12: "codes_12", 20: "codes_20"} and level == "level"
        called.append("sensitivity")

    def jitter(env, params, codes):
        assert (params, codes) == ("params", {12: "codes_12", 20: "codes_20"})
        called.append("jitter")

    monkeypatch.setattr(satloop, "bias_figures", step("bias"))
    monkeypatch.setattr(satloop, "range_figures", step("range", "fast"))
    monkeypatch.setattr(satloop, "divider_figures", step("divider"))
    monkeypatch.setattr(satloop, "coarse_level", step("coarse", "level"))
    monkeypatch.setattr(satloop, "band_overlap", step("overlap"))
    monkeypatch.setattr(satloop, "codes_for", codes)
    monkeypatch.setattr(satloop.ripple, "report", ripple)
    monkeypatch.setattr(satloop.fit, "run", fit)
    monkeypatch.setattr(satloop.sensitivity, "run", sensitivity)
    monkeypatch.setattr(satloop, "tracking_figures", step("tracking"))
    monkeypatch.setattr(satloop, "relock_figures", step("relock"))
    monkeypatch.setattr(satloop, "jitter_figures", jitter)
    return called


def test_blocks_runs_its_own_steps_only(steps):
    satloop.MODES["blocks"]({})
    assert set(steps) == BLOCK_STEPS
    assert len(steps) == len(BLOCK_STEPS)


def test_model_runs_its_own_steps_only(steps):
    satloop.MODES["model"]({})
    assert set(steps) == MODEL_STEPS
    assert len(steps) == len(MODEL_STEPS)
    assert steps.index("fit") < steps.index("sensitivity") < steps.index("relock")


def test_each_bench_finds_its_own_level(steps):
    satloop.MODES["blocks"]({})
    satloop.MODES["model"]({})
    assert steps.count("coarse") == 2


@pytest.mark.parametrize("argv", [["satloop.py"], ["satloop.py", "blocks_and_model"], ["satloop.py", "model", "tt"]])
def test_unknown_mode_is_refused(argv, capsys):
    assert satloop.main(argv) == 2
    assert "usage" in capsys.readouterr().err
