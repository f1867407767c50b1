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
STEP = 1e-12


def square(t, period, first_rise, duty=0.5):
    phase = ((t - first_rise) / period) % 1.0
    return np.where((t >= first_rise) & (phase < duty), VDD, 0.0)


def waves(n=20, offset=2e-9, early=None, charge=None, drop_clk=None, cycles=10.25):
    """Ideal waveforms of a run started with fb offset late (positive) or early."""
    ref_first = 50e-9
    stop = ref_first + cycles * T_REF
    t = np.linspace(0.0, stop, int(round(stop / STEP)) + 1)
    ref = square(t, T_REF, ref_first)
    fb_first = ref_first + offset
    fb = square(t, T_REF, fb_first)
    clk = square(t, T_REF / n, fb_first - 0.3 * T_REF / n)
    if drop_clk is not None:
        clk[(t > drop_clk) & (t < drop_clk + T_REF / n)] = 0.0
    fb_is_early = offset < 0 if early is None else early
    decision = np.full_like(t, VDD if fb_is_early else 0.0)
    pump = (0.01 if offset > 0 else -0.01 if offset < 0 else 0.0) if charge is None else charge
    start = min(ref_first, fb_first)
    v = {"v(ref)": ref, "v(fb)": fb, "v(clk_out)": clk, "v(early)": decision,
         "v(xdut.vp)": 0.7 + np.where(t >= start, pump, 0.0), "v(xdut.vbp)": 0.7 + 0 * t,
         "i(vsup)": -2e-3 + 0 * t,
         "i(v.xdut.vsup_xring)": 1.5e-3 + 0 * t, "i(v.xdut.vsup_xbuf)": 0.5e-3 + 0 * t}
    return t, v, stop


# ------------------------------------------------------------------------------
# run in lock: counts and power
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("n", [12, 20])
def test_right_count_in_lock(n):
    t, v, stop = waves(n, 0.0)
    result = tran10.analyse_lock(t, v, VDD, n, stop)
    assert result["count_errors"] == 0
    assert len(result["counts"]) == 10
    assert result["offset"] == pytest.approx(0.0, abs=2 * STEP)


def test_wrong_count_is_found():
    t, v, stop = waves(20, 0.0, drop_clk=199e-9)
    assert tran10.analyse_lock(t, v, VDD, 20, stop)["count_errors"] == 1
    t, v, stop = waves(20, 0.0)
    assert tran10.analyse_lock(t, v, VDD, 10, stop)["count_errors"] == 10


def test_too_few_counts_are_errors():
    t, v, stop = waves(20, 0.0)
    v["v(fb)"] = np.where(t > 250e-9, 0.0, v["v(fb)"])
    result = tran10.analyse_lock(t, v, VDD, 20, stop)
    assert len(result["counts"]) == 5
    assert result["count_errors"] == 3


def test_counted_run_that_stopped_short_fails():
    t, v, stop = waves(20, 0.0, cycles=3.25)
    with pytest.raises(spicerun.SimulationError):
        tran10.analyse_lock(t, v, VDD, 20, stop)


def test_power_in_lock():
    t, v, stop = waves(20, 0.0)
    assert tran10.analyse_lock(t, v, VDD, 20, stop)["power_mw"] == pytest.approx(2.4, rel=1e-6)
    assert tran10.analyse_lock(t, v, VDD, 20, stop + 1e-15)["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_power_is_taken_over_whole_cycles_only():
    t, v, stop = waves(20, 0.0)
    ref_first = 50e-9
    v["i(vsup)"] = np.where(t > ref_first + 10 * T_REF, -1.0, v["i(vsup)"])
    v["i(vsup)"] = np.where(t < ref_first, -1.0, v["i(vsup)"])
    assert tran10.analyse_lock(t, v, VDD, 20, stop)["power_mw"] == pytest.approx(2.4, rel=1e-3)


def test_power_has_the_supply_sign():
    t, v, stop = waves(20, 0.0)
    for name in ("i(vsup)", "i(v.xdut.vsup_xring)", "i(v.xdut.vsup_xbuf)"):
        v[name] = -v[name]
    assert tran10.analyse_lock(t, v, VDD, 20, stop)["power_mw"] == pytest.approx(-2.4, rel=1e-6)


def test_power_by_block():
    t, v, stop = waves(20, 0.0)
    blocks = tran10.analyse_lock(t, v, VDD, 20, stop)["blocks_mw"]
    assert blocks == {"xring": pytest.approx(1.8, rel=1e-6), "xbuf": pytest.approx(0.6, rel=1e-6)}


def test_block_left_out_of_the_split_fails():
    t, v, stop = waves(20, 0.0)
    del v["i(v.xdut.vsup_xbuf)"]
    with pytest.raises(spicerun.SimulationError):
        tran10.analyse_lock(t, v, VDD, 20, stop)
    for name in ("i(v.xdut.vsup_xring)",):
        del v[name]
    with pytest.raises(spicerun.SimulationError):
        tran10.analyse_lock(t, v, VDD, 20, stop)


def test_block_supply_with_the_wrong_sign_fails():
    t, v, stop = waves(20, 0.0)
    v["i(v.xdut.vsup_xbuf)"] = -v["i(v.xdut.vsup_xbuf)"]
    with pytest.raises(spicerun.SimulationError):
        tran10.analyse_lock(t, v, VDD, 20, stop)


def test_split_supplies_gives_every_block_its_own_vdd():
    text = (ROOT / "spice" / "satloop.sp").read_text()
    split, currents = tran10.split_supplies(text)
    instances = [line.split()[0] for line in text.splitlines()
                 if line.split() and line.split()[0].lower().startswith("x")]
    assert len(currents) == len(instances) == 10
    for instance in instances:
        assert "vsup_%s vdd vdd_%s 0" % (instance, instance) in split
        line = next(line for line in split.splitlines() if line.split() and line.split()[0] == instance)
        assert "vdd_%s" % instance in line.split() and "vdd" not in line.split()


def test_split_supplies_refuses_a_block_with_two_vdd_pins():
    text = ".subckt satloop a vdd vss\nxone a vdd vdd vss cell\n.ends satloop\n"
    with pytest.raises(spicerun.SimulationError):
        tran10.split_supplies(text)
    with pytest.raises(spicerun.SimulationError):
        tran10.split_supplies(".subckt other a vdd vss\nxone a vdd vss cell\n.ends\n")


# ------------------------------------------------------------------------------
# short runs with an offset: sign alone
# ------------------------------------------------------------------------------

OFFSETS = [15e-9, -15e-9, 100e-12, -100e-12, 20e-12, -20e-12]


@pytest.mark.parametrize("n", [12, 20])
@pytest.mark.parametrize("offset", OFFSETS)
def test_short_run_is_judged_on_sign(n, offset):
    t, v, stop = waves(n, offset, cycles=tran10.SHORT_CYCLES)
    result = tran10.analyse_offset(t, v, VDD, offset, n)
    assert result["sign_error"] == 0
    assert result["early"] == (offset < 0)
    assert result["charge_v"] * offset > 0
    assert result["offset"] == pytest.approx(offset, abs=2 * STEP)


@pytest.mark.parametrize("offset", OFFSETS)
def test_swapped_decision_is_a_sign_error(offset):
    t, v, stop = waves(20, offset, early=offset > 0, cycles=tran10.SHORT_CYCLES)
    assert tran10.analyse_offset(t, v, VDD, offset, 20)["sign_error"] == 1


@pytest.mark.parametrize("offset", OFFSETS)
def test_swapped_pump_charge_is_a_sign_error(offset):
    t, v, stop = waves(20, offset, charge=-0.0001 if offset > 0 else 0.0001, cycles=tran10.SHORT_CYCLES)
    assert tran10.analyse_offset(t, v, VDD, offset, 20)["sign_error"] == 1


def test_decision_is_read_at_refs_falling_edge():
    offset = 15e-9
    t, v, stop = waves(20, offset, cycles=tran10.SHORT_CYCLES)
    ref_fall = 50e-9 + T_REF / 2
    v["v(early)"] = np.where(t < ref_fall - 1e-9, VDD, 0.0)
    assert tran10.analyse_offset(t, v, VDD, offset, 20)["sign_error"] == 0
    v["v(early)"] = np.where(t < ref_fall + 1e-9, 0.0, VDD)
    assert tran10.analyse_offset(t, v, VDD, offset, 20)["sign_error"] == 0
    v["v(early)"] = np.where(t < ref_fall - 1e-9, 0.0, VDD)
    assert tran10.analyse_offset(t, v, VDD, offset, 20)["sign_error"] == 1


def test_offset_that_did_not_land_is_a_sign_error():
    t, v, stop = waves(20, 1e-9, cycles=tran10.SHORT_CYCLES)
    assert tran10.analyse_offset(t, v, VDD, 15e-9, 20)["sign_error"] == 1
    t, v, stop = waves(20, 45e-12, cycles=tran10.SHORT_CYCLES)
    assert tran10.analyse_offset(t, v, VDD, 20e-12, 20)["sign_error"] == 1
    t, v, stop = waves(20, -20e-12, cycles=tran10.SHORT_CYCLES)
    assert tran10.analyse_offset(t, v, VDD, 20e-12, 20)["sign_error"] == 1


def test_zero_offset_has_no_sign():
    t, v, stop = waves(20, 0.0, cycles=tran10.SHORT_CYCLES)
    with pytest.raises(spicerun.SimulationError):
        tran10.analyse_offset(t, v, VDD, 0.0, 20)


def test_missing_edges_fail():
    t, v, stop = waves(20, 0.0)
    v["v(fb)"] = 0.0 * t
    with pytest.raises(spicerun.SimulationError):
        tran10.analyse_lock(t, v, VDD, 20, stop)
    t, v, stop = waves(20, 2e-9, cycles=tran10.SHORT_CYCLES)
    v["v(fb)"] = 0.0 * t
    with pytest.raises(spicerun.SimulationError):
        tran10.analyse_offset(t, v, VDD, 2e-9, 20)
    t, v, stop = waves(20, 20e-12, cycles=0.3)
    with pytest.raises(spicerun.SimulationError):
        tran10.analyse_offset(t, v, VDD, 20e-12, 20)


def test_run_that_ends_inside_the_pump_pulse_fails():
    t, v, stop = waves(20, 15e-9, cycles=0.3)
    with pytest.raises(spicerun.SimulationError):
        tran10.analyse_offset(t, v, VDD, 15e-9, 20)


@pytest.mark.parametrize("offset, name", [(15e-9, "n20_late_15ns"), (-100e-12, "n20_early_100ps"),
                                          (20e-12, "n20_late_20ps"), (0.0, "n20_lock")])
def test_case_names(offset, name):
    assert tran10.case_name(20, offset) == name


RING_PERIOD = T_REF / 20


def test_charge_step_takes_out_the_trend_before_the_pulse():
    t = np.linspace(0, 60e-9, 60001)
    trend = 0.2e-3 - 4e-6 * t / 1e-9
    step = np.where(t > 30.05e-9, -0.15e-3, 0.0)
    charge = tran10.charge_step(t, trend + step, 30e-9, 30.02e-9, RING_PERIOD)
    assert charge == pytest.approx(-0.15e-3, abs=1e-6)
    assert tran10.charge_step(t, trend - step, 30e-9, 30.02e-9, RING_PERIOD) == pytest.approx(0.15e-3, abs=1e-6)
    with pytest.raises(spicerun.SimulationError):
        tran10.charge_step(t, trend + step, 30e-9, 59.5e-9, RING_PERIOD)
    with pytest.raises(spicerun.SimulationError):
        tran10.charge_step(t, trend + step, 3e-9, 3.02e-9, RING_PERIOD)


@pytest.mark.parametrize("n", [12, 20])
@pytest.mark.parametrize("phase", [0.0, 0.3, 0.7])
def test_charge_step_ignores_the_rings_ripple(n, phase):
    # ripple of 0.3 mV peak to peak at three times the ring frequency, twice a 20 ps pulse's step
    period = T_REF / n
    t = np.linspace(0, 60e-9, 60001)
    ripple = 0.15e-3 * np.sin(2 * np.pi * (3 * t / period + phase))
    step = np.where(t > 30.05e-9, 0.08e-3, 0.0)
    assert tran10.charge_step(t, ripple + step, 30e-9, 30.02e-9, period) == pytest.approx(0.08e-3, abs=2e-6)
    assert tran10.charge_step(t, ripple - step, 30e-9, 30.02e-9, period) == pytest.approx(-0.08e-3, abs=2e-6)


def test_charge_step_window_is_the_ring_period():
    # a window of the wrong ring period leaves the ripple in, enough to flip a small step
    period = T_REF / 20
    t = np.linspace(0, 60e-9, 60001)
    ripple = 0.15e-3 * np.sin(2 * np.pi * 3 * t / period)
    step = np.where(t > 30.05e-9, 0.02e-3, 0.0)
    right = tran10.charge_step(t, ripple + step, 30e-9, 30.02e-9, period)
    half = tran10.charge_step(t, ripple + step, 30e-9, 30.02e-9, period / 2)
    assert right == pytest.approx(0.02e-3, abs=2e-6)
    assert half < 0


def test_lock_step_is_fifty_steps_a_ring_cycle():
    assert tran10.lock_step(20) == pytest.approx(40e-12, rel=1e-9)
    assert tran10.lock_step(12) == pytest.approx(1 / 300e6 / 50, rel=1e-9)


# ------------------------------------------------------------------------------
# shared start
# ------------------------------------------------------------------------------

START_NAMES = ["time", "v(fb)", "v(xdut.ring_out)", "v(xdut.vp)", "v(xdut.vbp)", "v(xdut.xm1#dbody)", "i(vsup)"]


def start_data(last):
    return np.array([[0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6], last])


def test_state_is_the_last_point_of_the_node_voltages():
    state = tran10.state_at(START_NAMES, start_data([29e-9, 0.0, 0.9, 0.71, 0.72, 0.3, -1e-3]))
    assert state == {"fb": 0.0, "xdut.ring_out": 0.9, "xdut.vp": 0.71, "xdut.vbp": 0.72}


@pytest.mark.parametrize("dropped", ["v(xdut.vp)", "v(xdut.ring_out)", "time"])
def test_state_without_a_needed_vector_fails(dropped):
    keep = [k for k, name in enumerate(START_NAMES) if name != dropped]
    data = start_data([29e-9, 0.0, 0.9, 0.71, 0.72, 0.3, -1e-3])[:, keep]
    with pytest.raises(spicerun.SimulationError):
        tran10.state_at([START_NAMES[k] for k in keep], data)


def test_state_lines_give_back_every_voltage():
    state = {"n%d" % k: 0.01 * k for k in range(19)}
    lines = tran10.start_lines(state, VDD)
    assert all(line.startswith(".ic ") for line in lines)
    read = dict(item[2:].split(")=") for line in lines for item in line.split()[1:])
    assert {node: float(value) for node, value in read.items()} == pytest.approx(state)


def test_cold_start_holds_the_ring_and_the_detector():
    text = "\n".join(tran10.start_lines(None, VDD))
    assert "v(xdut.ring_out)=0" in text and "v(xdut.xpfd.qu)=0" in text


def test_restart_from_a_state_continues_the_run(tmp_path):
    # an RC charging from a step: the state at 1 us restarts it on the same curve
    body = "v1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1n\n"
    first = ("rc start\n%s.control\nset filetype=ascii\ntran 1n 1u 0.99u 1n\nwrite start.raw\nquit\n.endc\n.end\n"
             % body)
    spicerun.run(first, tmp_path, "start")
    names, data = tran10.read_raw(str(tmp_path / "start.raw"))
    state = {node: value for node, value in
             ((name[2:-1], data[-1, k]) for k, name in enumerate(names) if name.startswith("v("))}
    second = ("rc restart\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1n\n%s\n.control\ntran 1n 1u\n"
              "let vend = v(b)[length(v(b)) - 1]\nprint vend\nquit\n.endc\n.end\n"
              % "\n".join(tran10.start_lines(state, VDD)))
    figures = spicerun.run(second, tmp_path, "restart")
    assert state["b"] == pytest.approx(1 - np.exp(-1.0 + 0.5e-3), abs=2e-3)
    assert figures["vend"] == pytest.approx(1 - np.exp(-2.0 + 0.5e-3), abs=2e-3)
