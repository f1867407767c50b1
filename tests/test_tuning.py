# ==============================================================================
# test_tuning.py    Tuning bench output and the plot's reading of it
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import oscillator     # noqa: E402
import plot_tuning    # noqa: E402
import satloop        # noqa: E402

KNOWN = ROOT / "tests" / "cases" / "tuning_known.csv"
PLOT = ROOT / "benches" / "plot_tuning.py"


def plot(target, *sources):
    return subprocess.run([sys.executable, str(PLOT), str(target)] + [str(source) for source in sources],
                          capture_output=True, text=True, timeout=120)


def known_lines():
    return KNOWN.read_text().splitlines(keepends=True)


# ------------------------------------------------------------------------------
# known answer
# ------------------------------------------------------------------------------
def test_known_curves_come_back_in_code_order():
    run = plot_tuning.read_tuning(KNOWN)
    assert run["corner"] == "tt" and run["coarse"] == 31
    assert sorted(run["curves"]) == list(range(8))
    assert run["curves"][0] == [(0, 1200.25), (128, 900.0), (255, 700.5)]
    assert run["curves"][2] == [(0, 850.0), (128, 640.0), (255, 500.0)]
    assert run["curves"][7] == [(0, 373.0), (128, 283.0), (255, 220.0)]


def test_bench_output_reads_back(tmp_path, monkeypatch):
    """The bench's own file, from stand-in ring runs, gives the plot every point."""
    asked = dict(codes=None, rings=[])

    def dac_levels(env, codes, name):
        asked["codes"] = codes
        return [dict(vint=1.0 - fine / 1000.0, vbp=0.58 + fine / 1e5) for _, fine in codes]

    def ring_point(env, band, vint, vp, name, need_frequency=True, span=None):
        asked["rings"].append((band, vint, vp, span, need_frequency))
        fine = round((1.0 - vint) * 1000.0)
        return dict(band=band, vint_v=vint, vp_v=vp, vring_v=vint - 0.2, power_mw=1.0,
                    f_mhz=1000.0 / (1.2 ** band) * (1 - fine / 600.0))

    printed = []
    monkeypatch.setattr(satloop, "coarse_level", lambda env, full_ladder=True: dict(coarse=29))
    monkeypatch.setattr(satloop.oscillator, "dac_levels", dac_levels)
    monkeypatch.setattr(satloop.oscillator, "ring_point", ring_point)
    monkeypatch.setattr(satloop, "say", lambda name, value: printed.append((name, value)))
    satloop.MODES["tuning"](dict(SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="ss"))

    assert asked["codes"] == [(29, fine) for fine in satloop.TUNING_CODES]
    assert len(asked["rings"]) == 72
    for band, vint, vp, span, need_frequency in asked["rings"]:
        assert vp == pytest.approx(0.58 + (1.0 - vint) / 100.0)
        assert span == oscillator.SEARCH_WINDOW and need_frequency
    run = plot_tuning.read_tuning(tmp_path / "tuning.csv")
    assert run["corner"] == "ss" and run["coarse"] == 29
    assert [code for code, _ in run["curves"][5]] == satloop.TUNING_CODES
    assert run["curves"][3][0][1] == pytest.approx(1000.0 / 1.2 ** 3, abs=1e-4)
    assert run["curves"][3][-1][1] == pytest.approx(1000.0 / 1.2 ** 3 * (1 - 255 / 600.0), abs=1e-4)
    figures = dict(printed)
    assert figures["tuning_band0_high_mhz"] == pytest.approx(1000.0, abs=1e-4)
    assert figures["tuning_band7_low_mhz"] == pytest.approx(1000.0 / 1.2 ** 7 * (1 - 255 / 600.0), abs=1e-4)
    assert figures["tuning_points"] == 72


def test_three_runs_draw_one_plot(tmp_path):
    target = tmp_path / "tuning.png"
    result = plot(target, KNOWN, KNOWN, KNOWN)
    assert result.returncode == 0, result.stderr
    height, width = matplotlib.image.imread(target).shape[:2]
    assert (width, height) == (900, 450)


# ------------------------------------------------------------------------------
# missing and garbled runs
# ------------------------------------------------------------------------------
def garble(lines, case):
    header, rows = lines[0], lines[1:]
    if case == "empty":
        return ""
    if case == "header_only":
        return header
    if case == "no_frequency":
        return "".join(line.rsplit(",", 1)[0] + "\n" for line in lines)
    if case == "text":
        return header + rows[0].replace("700.5000", "fast") + "".join(rows[1:])
    if case == "truncated":
        return header + "".join(rows[:-1]) + "tt,31,7,25"
    if case == "band_8":
        return header + "".join(rows) + "tt,31,8,0,0.96,0.584,0.72,300.0\n"
    if case == "repeated":
        return header + "".join(rows) + rows[4]
    if case == "stopped":
        return header + rows[0].replace("700.5000", "0") + "".join(rows[1:])
    if case == "nan":
        return header + rows[0].replace("700.5000", "nan") + "".join(rows[1:])
    if case == "band_missing":
        return header + "".join(row for row in rows if not row.startswith("tt,31,6,"))
    if case == "two_corners":
        return header + "".join(rows[:-1]) + rows[-1].replace("tt,", "ss,", 1)
    raise ValueError(case)


CASES = ["empty", "header_only", "no_frequency", "text", "truncated", "band_8", "repeated", "stopped",
         "nan", "band_missing", "two_corners"]


@pytest.mark.parametrize("case", CASES + ["binary"])
def test_garbled_run_fails_in_one_line(tmp_path, case):
    source = tmp_path / "tuning.csv"
    if case == "binary":
        source.write_bytes(b"\x00\xff\x10garbage\n")
    else:
        source.write_text(garble(known_lines(), case))
    target = tmp_path / "tuning.png"
    result = plot(target, KNOWN, source)
    lines = (result.stdout + result.stderr).splitlines()
    assert result.returncode == 1
    assert len(lines) == 1 and lines[0].startswith("plot_tuning: %s: " % source), lines
    assert not target.exists()


@pytest.mark.parametrize("case", CASES)
def test_garbled_run_is_refused_by_the_reader(tmp_path, case):
    source = tmp_path / "tuning.csv"
    source.write_text(garble(known_lines(), case))
    with pytest.raises(plot_tuning.TuningError):
        plot_tuning.read_tuning(source)


def test_missing_run_names_the_bench(tmp_path):
    source = tmp_path / "spec" / "tuning" / "ff" / "tuning.csv"
    target = tmp_path / "tuning.png"
    result = plot(target, KNOWN, source)
    assert result.returncode == 1
    assert result.stderr.strip() == "plot_tuning: %s: no tuning curves, the tuning bench did not finish" % source
    assert not target.exists()
