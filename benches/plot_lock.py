#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py    Settling run against the model, from its trajectory
# ==============================================================================
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": "typical corner", "ss": "slow corner", "ff": "fast corner"}


def read_trajectory(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError("%s: no cycles" % path)
    columns = {}
    for name in rows[0]:
        try:
            columns[name] = [float(row[name]) if row[name] != "" else None for row in rows]
        except ValueError:
            raise ValueError("%s: column %s does not parse" % (path, name)) from None
    return columns


def main(source, target, corner):
    run = read_trajectory(source)
    cycles = run["cycle"]

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.0), sharex=True)
    axes[0].axhspan(-100, 100, color="0.9")
    axes[0].plot(cycles, run["error_ps"], ".-", markersize=3, label="schematic blocks, behavioural ring")
    if all(value is not None for value in run["model_error_ps"]):
        axes[0].plot(cycles, run["model_error_ps"], "-", label="model")
    axes[0].set_ylabel("phase error (ps)")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].step(cycles, run["fine"], where="post")
    axes[1].set_ylabel("fine code")
    stage = axes[1].twinx()
    stage.step(cycles, run["stage"], where="post", color="0.5")
    stage.set_ylabel("stage")
    axes[2].plot(cycles, [1e3 * v for v in run["vint_v"]])
    axes[2].set_ylabel("vint (mV)")
    axes[2].set_xlabel("reference cycle")
    figure.suptitle("Settling run, %s, N = 20" % CORNERS.get(corner, corner))
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_lock.py TRAJECTORY.csv IMAGE.png CORNER", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2], sys.argv[3])
