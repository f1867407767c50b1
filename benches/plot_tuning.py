#!/usr/bin/env python3
# ==============================================================================
# plot_tuning.py    Tuning curves at the spine, one panel a corner
# ==============================================================================
import csv
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

BANDS    = 8
COLUMNS  = ("corner", "coarse", "band", "fine", "f_mhz")
RANGE    = (300.0, 500.0)
TICKS    = [20, 50, 100, 150, 200, 300, 400, 500, 600, 800, 1000, 1500, 2000, 3000]
CORNERS  = {"tt": "typical", "ss": "slow, 1.14 V, 125 C", "ff": "fast, 1.26 V, -40 C"}


class TuningError(Exception):
    pass


def read_tuning(path):
    """corner, coarse level and, for each band, its (fine, f_mhz) pairs in code order."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise TuningError("no tuning curves, the tuning bench did not finish") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TuningError("does not read: %s" % error) from None
    if not rows:
        raise TuningError("holds no points")
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise TuningError("has no column %s" % ", ".join(missing))

    curves = {band: {} for band in range(BANDS)}
    corners, levels = set(), set()
    for number, row in enumerate(rows, start=2):
        try:
            band, fine, coarse = int(row["band"]), int(row["fine"]), int(row["coarse"])
            frequency = float(row["f_mhz"])
        except (TypeError, ValueError):
            raise TuningError("line %d does not parse" % number) from None
        if band not in curves or not 0 <= fine <= 255:
            raise TuningError("line %d: band %d, fine %d outside the ring's codes" % (number, band, fine))
        if not (math.isfinite(frequency) and frequency > 0):
            raise TuningError("line %d: frequency %s" % (number, row["f_mhz"]))
        if fine in curves[band]:
            raise TuningError("line %d: band %d, fine %d a second time" % (number, band, fine))
        curves[band][fine] = frequency
        corners.add(row["corner"])
        levels.add(coarse)
    if len(corners) != 1 or len(levels) != 1:
        raise TuningError("mixes corners %s or coarse levels %s" % (sorted(corners), sorted(levels)))
    short = [band for band, curve in curves.items() if len(curve) < 2]
    if short:
        raise TuningError("band %s has fewer than two codes" % ", ".join(map(str, short)))
    return dict(corner=corners.pop(), coarse=levels.pop(),
                curves={band: sorted(curve.items()) for band, curve in curves.items()})


def main(target, sources):
    runs = []
    for source in sources:
        try:
            runs.append(read_tuning(source))
        except TuningError as error:
            raise TuningError("%s: %s" % (source, error)) from None

    figure, axes = plt.subplots(1, len(runs), figsize=(9.0, 4.5), sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")
    for axis, run in zip(axes[0], runs):
        axis.axhspan(*RANGE, color="0.88", label="300 to 500 MHz")
        for band, curve in run["curves"].items():
            codes, frequencies = zip(*curve)
            axis.plot(codes, frequencies, ".-", markersize=3, color=colours(0.9 * band / (BANDS - 1)),
                      label="band %d" % band)
        axis.set_xlim(0, 255)
        axis.set_xticks([0, 64, 128, 192, 255])
        axis.set_xlabel("fine code")
        axis.grid(True, color="0.92")
        axis.set_title("%s, coarse %d" % (CORNERS.get(run["corner"], run["corner"]), run["coarse"]), fontsize=9)

    # shared log axis, labelled in plain MHz
    left = axes[0][0]
    left.set_yscale("log")
    left.yaxis.set_major_locator(ticker.FixedLocator(TICKS))
    left.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    left.yaxis.set_minor_formatter(ticker.NullFormatter())
    left.set_ylabel("frequency at the spine (MHz)")
    handles, labels = left.get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=8, loc="center right")
    figure.suptitle("Tuning curves, vp at vbp, extracted ring (make tuning-plot)", fontsize=10)
    figure.tight_layout(rect=(0, 0, 0.86, 1))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: plot_tuning.py IMAGE.png TUNING.csv [TUNING.csv ...]", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2:])
    except TuningError as error:
        print("plot_tuning: %s" % error, file=sys.stderr)
        sys.exit(1)
