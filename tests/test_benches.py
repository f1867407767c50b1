# ==============================================================================
# test_benches.py    Checks the command bench makes on its inputs
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import netcheck  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# corner header
# ------------------------------------------------------------------------------

def test_header_of_the_corner_passes():
    netcheck.check_header((CASES / "header_tt.spice").read_text(), "tt", "25", "1.2")


@pytest.mark.parametrize("process, temp, vdd", [("ss", "25", "1.2"), ("tt", "125", "1.2"), ("tt", "25", "1.14")])
def test_header_of_another_corner_fails(process, temp, vdd):
    with pytest.raises(netcheck.NetlistError):
        netcheck.check_header((CASES / "header_tt.spice").read_text(), process, temp, vdd)


def test_empty_header_fails():
    with pytest.raises(netcheck.NetlistError):
        netcheck.check_header("", "tt", "25", "1.2")


# ------------------------------------------------------------------------------
# transistor level
# ------------------------------------------------------------------------------

def test_kit_devices_and_own_cells_pass():
    netcheck.check_transistor_level((CASES / "cells_transistor.spice").read_text(), ["inva", "chain"])


def test_behavioural_source_fails():
    with pytest.raises(netcheck.NetlistError, match="B1"):
        netcheck.check_transistor_level((CASES / "cells_behavioural.spice").read_text(), ["inva"])


def test_missing_cell_fails():
    with pytest.raises(netcheck.NetlistError, match="ring"):
        netcheck.check_transistor_level((CASES / "cells_transistor.spice").read_text(), ["inva", "ring"])


def test_plain_capacitor_that_is_no_wire_load_fails():
    text = ".subckt a x vss\nC1 x vss 1p\n.ends\n"
    with pytest.raises(netcheck.NetlistError):
        netcheck.check_transistor_level(text, ["a"])


def test_extraction_capacitor_in_a_drawn_cell_passes():
    text = ".subckt a x vss\nC1 x vss 1.5f\nX1 x x vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    netcheck.check_transistor_level(text, ["a"], extracted=["a"])


def test_extraction_capacitor_in_another_cell_fails():
    text = ".subckt a x vss\nC1 x vss 1.5f\n.ends\n.subckt b x vss\nC2 x vss 1.5f\n.ends\n"
    with pytest.raises(netcheck.NetlistError, match="C1"):
        netcheck.check_transistor_level(text, ["a", "b"], extracted=["b"])


def test_behavioural_source_in_a_drawn_cell_fails():
    text = ".subckt a x vss\nC1 x vss 1.5f\nB1 x vss v=0\n.ends\n"
    with pytest.raises(netcheck.NetlistError, match="B1"):
        netcheck.check_transistor_level(text, ["a"], extracted=["a"])


def test_drawn_cells_are_those_with_a_layout(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[cell]]\nname = "ring"\nlayout = "build/gds/ring.gds"\n'
                      '[[cell]]\nname = "bias"\nlayout = ""\n[[cell]]\nname = "pump"\n')
    assert netcheck.drawn_cells(config) == ["ring"]


def test_drawn_cells_of_a_missing_configuration_fail(tmp_path):
    with pytest.raises(netcheck.NetlistError):
        netcheck.drawn_cells(tmp_path / "none.toml")


def test_included_cell_is_read(tmp_path):
    (tmp_path / "ring.spice").write_text(".subckt ring a vss\nCw0 a vss 1f\n.ends ring\n")
    (tmp_path / "cells.spice").write_text('* cells\n.include "%s"\n.subckt a x\n.ends a\n' % (tmp_path / "ring.spice"))
    text = netcheck.netlist_text(tmp_path / "cells.spice")
    netcheck.check_transistor_level(text, ["a", "ring"])


def test_relative_include_is_read(tmp_path):
    (tmp_path / "ring.spice").write_text(".subckt ring a vss\n.ends ring\n")
    (tmp_path / "cells.spice").write_text(".include ring.spice\n")
    assert ".subckt ring" in netcheck.netlist_text(tmp_path / "cells.spice")


def test_missing_include_fails(tmp_path):
    (tmp_path / "cells.spice").write_text('.include "%s"\n' % (tmp_path / "none.spice"))
    with pytest.raises(netcheck.NetlistError):
        netcheck.netlist_text(tmp_path / "cells.spice")


def test_unknown_subcircuit_fails():
    text = ".subckt a x vss\nX1 x vss ideal_switch\n.ends\n"
    with pytest.raises(netcheck.NetlistError, match="ideal_switch"):
        netcheck.check_transistor_level(text, ["a"])


# ------------------------------------------------------------------------------
# figures and runs
# ------------------------------------------------------------------------------

def test_figures_parse():
    text = "noise\nf_mhz = 512.5\n  vint_v = 1.1e+00\nWarning: x = 3\n"
    assert spicerun.parse_figures(text) == {"f_mhz": 512.5, "vint_v": 1.1}


def test_garbled_figure_fails():
    with pytest.raises(spicerun.SimulationError, match="broken"):
        spicerun.parse_figures("f_mhz = 512.5\nbroken = 1.2.3\n")


def test_missing_figure_fails():
    with pytest.raises(spicerun.SimulationError, match="vring"):
        spicerun.require({"vint": 1.0}, ["vint", "vring"], "deck")


def test_unset_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spicerun.SimulationError):
        spicerun.signoff_env()


def test_failing_deck_raises(tmp_path):
    deck = "failing deck\nr1 a 0 1k\nx1 a b no_such_cell\n.tran 1n 10n\n.end\n"
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(deck, tmp_path, "failing")


def test_clean_deck_gives_its_figures(tmp_path):
    deck = ("divider deck\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\n"
            "let vb = v(b)\necho \"vb_v = $&vb\"\nquit\n.endc\n.end\n")
    figures = spicerun.run(deck, tmp_path, "divider")
    assert figures["vb_v"] == pytest.approx(0.9, abs=1e-6)


def test_run_statistics_of_a_transient():
    stats = spicerun.statistics((CASES / "rusage_tran.txt").read_text())
    assert stats == {"accepted": 12150, "points": 12150, "seconds": pytest.approx(0.0730844)}


@pytest.mark.parametrize("line", ["Accepted timepoints", "Transient timepoints", "Transient analysis time"])
def test_run_statistics_with_a_line_missing_fail(line):
    text = "\n".join(row for row in (CASES / "rusage_tran.txt").read_text().splitlines()
                     if not row.startswith(line))
    with pytest.raises(spicerun.SimulationError):
        spicerun.statistics(text)


def test_garbled_run_statistics_fail():
    text = (CASES / "rusage_tran.txt").read_text().replace("Accepted timepoints = 12150", "Accepted timepoints = 12x50")
    with pytest.raises(spicerun.SimulationError):
        spicerun.statistics(text)


# ------------------------------------------------------------------------------
# code interpolation
# ------------------------------------------------------------------------------

def test_code_interpolation_finds_the_crossing_in_either_direction():
    codes = [0, 128, 255]
    rising = [400.0, 450.0, 520.0]
    assert 128 < oscillator.interpolate_code(codes, rising, 480.0) < 255
    falling = list(reversed(rising))
    assert 0 < oscillator.interpolate_code(codes, falling, 480.0) < 128
    assert oscillator.interpolate_code(codes, rising, 600.0) is None


# ------------------------------------------------------------------------------
# coarse search
# ------------------------------------------------------------------------------

def coarse_search(monkeypatch, law):
    """find_coarse over a stand-in ring whose band 4 at mid code runs at law(coarse)."""
    runs = []

    def measure(env, points, name, need_frequency=True, window=None):
        runs.extend(point["coarse"] for point in points)
        return [dict(point, f_mhz=law(point["coarse"])) for point in points]

    monkeypatch.setattr(oscillator, "measure", measure)
    monkeypatch.setattr(oscillator, "dac_levels", lambda env, codes, name: [dict(vint=0.9, vbp=0.58)] * len(codes))
    return oscillator.find_coarse({}, full_ladder=False)["coarse"], runs


def test_coarse_level_inside_the_grid_needs_no_more_runs(monkeypatch):
    coarse, runs = coarse_search(monkeypatch, lambda c: 650.0 - 8.0 * c)
    assert runs == [8, 28, 48]
    assert coarse == round(28 + 20 * math.log(387 / 426) / math.log(266 / 426))


def test_fast_ring_is_searched_up_to_the_dac_top(monkeypatch):
    coarse, runs = coarse_search(monkeypatch, lambda c: 800.0 - 8.0 * c)
    assert runs == [8, 28, 48, 63]
    assert coarse == round(48 + 15 * math.log(387 / 416) / math.log(296 / 416))


def test_ring_fast_at_every_level_takes_the_dac_top(monkeypatch):
    assert coarse_search(monkeypatch, lambda c: 2000.0 - 10.0 * c)[0] == 63


def test_ring_slow_at_every_level_takes_the_dac_bottom(monkeypatch):
    coarse, runs = coarse_search(monkeypatch, lambda c: None if c > 30 else 300.0 - c)
    assert (coarse, runs) == (0, [8, 28, 48])


# ------------------------------------------------------------------------------
# band overlap
# ------------------------------------------------------------------------------

def test_overlap_of_two_bands_has_its_known_value():
    # band 0 spans 400..500, band 1 spans 350..450: 50 shared of a 100 wide band
    assert oscillator.overlap_pct([(500.0, 400.0), (350.0, 450.0)]) == pytest.approx(50.0)


def test_overlap_picks_the_worst_pair_in_either_position():
    worst_first = [(500.0, 400.0), (430.0, 330.0), (420.0, 300.0)]
    worst_last = [(500.0, 400.0), (490.0, 350.0), (400.0, 300.0)]
    assert oscillator.overlap_pct(worst_first) == pytest.approx(30.0)
    assert oscillator.overlap_pct(worst_last) == pytest.approx(50.0)


def test_gap_between_bands_is_negative():
    assert oscillator.overlap_pct([(500.0, 400.0), (390.0, 290.0)]) == pytest.approx(-10.0)


@pytest.mark.parametrize("spans", [[], [(500.0, 400.0)], [(350.0, 450.0), (500.0, 400.0)], [(500.0, 500.0), (450.0, 350.0)]])
def test_garbled_bands_fail(spans):
    with pytest.raises(ValueError):
        oscillator.overlap_pct(spans)


# ------------------------------------------------------------------------------
# ring run read over a shorter window
# ------------------------------------------------------------------------------

def ring_run(stop, f_first, f_later, switch=26e-9, step=5e-12, vdd=1.2):
    """A ring point with its trace: f_first up to switch, f_later after it."""
    t = np.arange(0.0, stop, step)
    phase = np.where(t < switch, f_first * t, f_first * switch + f_later * (t - switch))
    v = {"v(clk_out)": np.where(phase % 1.0 < 0.5, vdd, 0.0),
         "v(vring)": np.full(t.size, 0.9),
         "i(vsup)": np.full(t.size, -1e-3)}
    return dict(band=3, vint_v=0.8, vp_v=0.6, trace=(t, v), span=stop - oscillator.SETTLE)


def test_shorter_window_reads_the_early_frequency_only():
    point = ring_run(46e-9, 400e6, 500e6)
    early = oscillator.first_span(point, 20e-9, 1.2)
    assert early["f_mhz"] == pytest.approx(400.0, rel=1e-3)
    assert early["power_mw"] == pytest.approx(1.2, rel=1e-6)
    assert early["band"] == 3


def test_window_beyond_the_run_or_without_a_trace_gives_none():
    point = ring_run(26e-9, 400e6, 400e6)
    assert oscillator.first_span(point, 40e-9, 1.2) is None
    assert oscillator.first_span({k: v for k, v in point.items() if k != "trace"}, 20e-9, 1.2) is None


def test_too_few_edges_in_the_shorter_window_give_none():
    assert oscillator.first_span(ring_run(46e-9, 100e6, 500e6), 20e-9, 1.2) is None


# ------------------------------------------------------------------------------
# a deck's own CPU time
# ------------------------------------------------------------------------------

DECKS = ["pump", "pfd", "spine", "dac"]
CPU_BANNER = "* Own CPU time"


def cpu_lines(name):
    text = (ROOT / "benches" / ("%s.sp" % name)).read_text()
    start = text.index(CPU_BANNER)
    end = text.index("print bench_cpu_s", start)
    return text[start:end] + "print bench_cpu_s\n"


def busy_deck(lines, stop="40u"):
    return ("busy deck\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\nset num_threads=1\n"
            "tran 1n %s\n%s.endc\n.end\n" % (stop, lines))


@pytest.mark.parametrize("name", DECKS)
def test_every_deck_carries_the_same_cpu_lines(name):
    assert cpu_lines(name) == cpu_lines("pfd")


def test_deck_cpu_time_matches_the_run(tmp_path):
    # a longer run must read longer, and each must agree with the process's own rusage
    readings = []
    for stop in ("40u", "200u"):
        figures = spicerun.run(busy_deck(cpu_lines("pfd"), stop), tmp_path, "busy_" + stop)
        seconds = spicerun.CPU["busy_" + stop]
        assert 0.7 * seconds - 0.02 <= figures["bench_cpu_s"] <= seconds + 0.01
        readings.append(figures["bench_cpu_s"])
    assert readings[1] > 2 * readings[0]


def test_deck_cpu_time_without_proc_fails(tmp_path):
    lines = cpu_lines("pfd").replace("/proc/$$/stat", "/proc/no_such_process/stat")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run(busy_deck(lines), tmp_path, "busy_broken")
