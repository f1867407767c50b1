# ==============================================================================
# test_measure.py    Known-answer tests of the waveform measurements
# ==============================================================================

import pathlib

import numpy as np
import pytest

from meas import waveform

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.2


def square(t, period, duty, delay=0.0, ramp=50e-12):
    """Trapezoid square wave of 0 to VDD whose 50 % crossings are known exactly."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / ramp, 0, 1)
    fall = np.clip((phase - duty * period) / ramp, 0, 1)
    return VDD * (rise - fall)


# ------------------------------------------------------------------------------
# Frequency and edges
# ------------------------------------------------------------------------------

def test_sine_frequency():
    f = 437e6
    t = np.arange(0, 200e-9, 5e-12)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * f * t + 0.3)
    measured = waveform.frequency(waveform.edges(t, v, 0.6))
    assert measured == pytest.approx(f, rel=1e-3)


def test_square_frequency():
    period = 1 / 333e6
    t = np.arange(0, 100e-9, 7e-12)
    v = square(t, period, 0.5, delay=0.4e-9)
    measured = waveform.frequency(waveform.edges(t, v, VDD / 2, "fall"))
    assert measured == pytest.approx(333e6, rel=1e-3)
    assert waveform.periods(waveform.edges(t, v, VDD / 2)) == pytest.approx(period, rel=1e-3)


def test_rise_and_fall_of_30_percent_duty():
    period, delay, ramp = 2e-9, 0.3e-9, 50e-12
    t = np.arange(0, 10e-9, 5e-12)
    v = square(t, period, 0.3, delay=delay, ramp=ramp)
    starts = delay + period * np.arange(5)

    rise = waveform.edges(t, v, VDD / 2, "rise")
    fall = waveform.edges(t, v, VDD / 2, "fall")
    assert rise == pytest.approx(starts + ramp / 2, abs=1e-15)
    assert fall == pytest.approx(starts + 0.3 * period + ramp / 2, abs=1e-15)


def test_edges_empty_and_bad_input():
    t = np.linspace(0, 1e-9, 11)
    assert waveform.edges(t, np.zeros_like(t), 0.6).size == 0
    with pytest.raises(ValueError):
        waveform.edges([], [], 0.6)
    with pytest.raises(ValueError):
        waveform.edges(t, np.zeros_like(t), 0.6, "both")
    with pytest.raises(ValueError):
        waveform.frequency([1e-9])


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [50e-12, -50e-12])
def test_phase_error_sign(shift):
    Tref = 40e-9
    t = np.arange(0, 400e-9, 10e-12)
    ref = waveform.edges(t, square(t, Tref, 0.5, delay=3e-9), VDD / 2)
    fb = waveform.edges(t, square(t, Tref, 0.5, delay=3e-9 + shift), VDD / 2)

    errors = waveform.phase_errors(ref, fb)
    assert errors.size >= 9
    assert errors == pytest.approx(shift, abs=0.01e-12)


def test_phase_error_window_and_empty():
    ref = np.arange(10) * 40e-9
    fb = np.array([ref[0] - 30e-9, ref[3] + 2e-9, ref[9] + 25e-9])
    errors = waveform.phase_errors(ref, fb)
    assert errors.size == 10
    assert errors[3] == pytest.approx(2e-9, abs=1e-15)
    assert waveform.missing_pairs(errors).tolist() == [0, 1, 2, 4, 5, 6, 7, 8, 9]
    assert np.all(np.isnan(waveform.phase_errors(ref, [])))
    with pytest.raises(ValueError):
        waveform.phase_errors([], fb)


def fb_stopping_midway():
    """100 ref edges; fb 1 ns late, within 100 ps from cycle 10, and gone after cycle 60."""
    ref = 5e-9 + 40e-9 * np.arange(100)
    error = np.where(np.arange(100) < 10, 1e-9, 30e-12 * (-1.0) ** np.arange(100))
    return ref, (ref + error)[:61]


def test_fb_stopping_midway_is_no_lock():
    ref, fb = fb_stopping_midway()
    errors = waveform.phase_errors(ref, fb)
    assert errors.size == 100
    assert waveform.missing_pairs(errors)[0] == 61
    assert waveform.lock_cycles(errors) == 0
    assert waveform.lock_cycles(errors[:61]) == 51
    with pytest.raises(ValueError, match="cycle 61"):
        waveform.require_pairs(errors, "run")


def test_last_ref_edge_at_the_end_of_the_run_is_left_out():
    ref = 40e-9 * np.arange(5)
    fb = ref[:4] + 50e-12
    errors = waveform.phase_errors(ref, fb, end=ref[-1] + 10e-9)
    assert errors == pytest.approx([50e-12] * 4, abs=1e-15)
    assert waveform.phase_errors(ref, fb, end=ref[-1] + 25e-9).size == 5


def test_lock_cycles_tail():
    errors = np.array([900, -400, 150, 60, -120, 40, -100, 20, 5]) * 1e-12
    assert waveform.lock_cycles(errors) == 4
    assert waveform.lock_cycles(errors[:5]) == 0
    assert waveform.lock_cycles(errors[5:]) == 4
    assert waveform.lock_cycles(errors, limit=200e-12) == 7
    errors[6] = np.nan
    assert waveform.lock_cycles(errors) == 2


@pytest.mark.parametrize("N", [12, 20])
def test_cycle_counts(N):
    Tref = 40e-9
    ref = 1e-9 + Tref * np.arange(11)
    clk = 1.3e-9 + Tref / N * np.arange(10 * N + 3)
    counts = waveform.cycle_counts(ref, clk)
    assert counts.tolist() == [N] * 10


def test_cycle_counts_missing_edge():
    ref = np.arange(4) * 40e-9
    clk = np.delete(0.5e-9 + np.arange(36) * 40e-9 / 12, 17)
    assert waveform.cycle_counts(ref, clk).tolist() == [12, 11, 12]


def test_average_power_sign_and_window():
    t = np.linspace(0, 10e-9, 101)
    current = -(1e-3 + 1e-3 * t / 10e-9)
    assert waveform.average_power(t, current, VDD, 0, 10e-9) == pytest.approx(1.8e-3, rel=1e-12)
    assert waveform.average_power(t, current, VDD, 2.5e-9, 7.5e-9) == pytest.approx(1.8e-3, rel=1e-12)
    assert waveform.average_power(t, -current, VDD, 0, 10e-9) == pytest.approx(-1.8e-3, rel=1e-12)
    with pytest.raises(ValueError):
        waveform.average_power(t, current, VDD, 0, 20e-9)


def test_worst_either_order():
    values = [3.0, -7.0, 5.0, 6.5]
    assert waveform.worst(values) == -7.0
    assert waveform.worst(values[::-1]) == -7.0
    assert waveform.worst([2.0, 9.0], key=lambda value: -value) == 2.0
    assert waveform.worst([9.0, 2.0], key=lambda value: -value) == 2.0
    assert waveform.worst([-5.0, 5.0]) == waveform.worst([5.0, -5.0])
    with pytest.raises(ValueError):
        waveform.worst([])


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["wrdata_paired.txt", "wrdata_single.txt",
                                  "wrdata_single_bare.txt"])
def test_read_wrdata_layouts(name):
    t, vectors = waveform.read_wrdata(CASES / name, ["v(a)", "v(b)"])
    assert t == pytest.approx(np.arange(9) * 50e-12)
    assert vectors["v(a)"][:3] == pytest.approx([0.0, 0.6, 1.2])
    assert vectors["v(a)"] + vectors["v(b)"] == pytest.approx(np.full(9, VDD))
    assert waveform.frequency(waveform.edges(t, vectors["v(a)"], 0.6)) == pytest.approx(5e9)


def test_read_wrdata_written_here(tmp_path):
    t = np.arange(5) * 1e-9
    path = tmp_path / "one.txt"
    path.write_text("".join(f" {x:.8e}  {2 * x:.8e} \n" for x in t))
    time, vectors = waveform.read_wrdata(path, ["v(x)"])
    assert vectors["v(x)"] == pytest.approx(2 * t)


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_garbled.txt",
                                  "wrdata_columns.txt", "wrdata_time.txt"])
def test_read_wrdata_refuses(name):
    with pytest.raises(ValueError):
        waveform.read_wrdata(CASES / name, ["v(a)", "v(b)"])


def test_read_wrdata_refuses_wrong_names_and_missing_file(tmp_path):
    with pytest.raises(ValueError):
        waveform.read_wrdata(CASES / "wrdata_paired.txt", ["v(a)", "v(c)"])
    with pytest.raises(ValueError):
        waveform.read_wrdata(CASES / "wrdata_single_bare.txt", ["v(a)", "v(b)", "v(c)"])
    with pytest.raises(FileNotFoundError):
        waveform.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_window_mean_of_a_known_signal():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 2.0, 0.0])
    assert waveform.window_mean(t, y, 0.0, 4.0) == pytest.approx(1.5)
    assert waveform.window_mean(t, y, 0.5, 1.0) == pytest.approx(1.5)
    assert waveform.window_mean(t, -y, 0.0, 4.0) == pytest.approx(-1.5)
    with pytest.raises(ValueError):
        waveform.window_mean(t, y, -0.1, 1.0)
    with pytest.raises(ValueError):
        waveform.window_mean(t, y, 2.0, 2.0)
    with pytest.raises(ValueError):
        waveform.window_mean(t, y[:3], 0.0, 1.0)
