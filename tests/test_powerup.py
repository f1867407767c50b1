# ==============================================================================
# test_powerup.py    Supply crossing and data reading of the power-up run
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import powerup   # noqa: E402
import spicerun  # noqa: E402


def test_crossing_known_answer():
    # 1.2 V in 20 us reaches 1.14 V at 19 us
    times = np.linspace(0.0, 30e-6, 301)
    vdd = np.minimum(times / 20e-6, 1.0) * 1.2
    assert powerup.crossing(times, vdd, 1.14) == pytest.approx(19e-6, rel=1e-9)


def test_crossing_between_samples():
    assert powerup.crossing([0.0, 1.0, 2.0], [0.0, 1.0, 1.2], 1.14) == pytest.approx(1.7)


def test_crossing_never_reached_fails():
    with pytest.raises(spicerun.SimulationError):
        powerup.crossing(np.array([0.0, 1.0]), np.array([0.0, 1.1]), 1.14)


def write_data(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join("%g" % v for v in row) for row in rows) + "\n")


def test_read_data_scales_currents(tmp_path):
    header = " ".join(["time"] + [vector for _, vector, _ in powerup.COLUMNS])
    path = tmp_path / "run.dat"
    write_data(path, header, [[0, 0, 0, 0, 0, 0, 0], [1e-6, 1.2, 0.1, 10e-6, 9e-6, 0.58, 0.6]])
    times, columns = powerup.read_data(path)
    assert times[-1] == pytest.approx(1e-6)
    assert columns["pump"][-1] == pytest.approx(10.0)
    assert columns["dac"][-1] == pytest.approx(9.0)
    assert columns["vbn"][-1] == pytest.approx(0.6)


def test_read_data_wrong_columns_fail(tmp_path):
    names = ["time"] + [vector for _, vector, _ in powerup.COLUMNS]
    names[5], names[6] = names[6], names[5]
    path = tmp_path / "run.dat"
    write_data(path, " ".join(names), [[0] * 7, [1] * 7])
    with pytest.raises(spicerun.SimulationError):
        powerup.read_data(path)


def test_read_data_short_run_fails(tmp_path):
    header = " ".join(["time"] + [vector for _, vector, _ in powerup.COLUMNS])
    path = tmp_path / "run.dat"
    write_data(path, header, [[0] * 7])
    with pytest.raises(spicerun.SimulationError):
        powerup.read_data(path)


def test_deck_sets_the_ramp_and_drops_the_bench_analyses():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    deck = powerup.deck(env, 100, "run.dat")
    assert ".param t_ramp = 100u" in deck
    assert "tran 20n 700u" in deck
    assert "noise v(noise_c)" not in deck
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".end")
