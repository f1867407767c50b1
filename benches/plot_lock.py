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

CORNERS  = {"tt": "typical corner", "ss": "slow corner", "ff": "fast corner"}
COLUMNS  = ("cycle", "error_ps", "fine", "stage", "vint_v")

# empty where the run had no model to compare with
OPTIONAL = ("model_error_ps",)


class TrajectoryError(Exception):
    pass


def read_trajectory(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise TrajectoryError("no trajectory at %s, the settling run did not finish" % path) from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TrajectoryError("trajectory %s does not read: %s" % (path, error)) from None
    if not rows:
        raise TrajectoryError("trajectory %s holds no cycles, the settling run did not finish" % path)

    missing = [name for name in COLUMNS + OPTIONAL if name not in rows[0]]
    if missing:
        raise TrajectoryError("trajectory %s has no column %s" % (path, ", ".join(missing)))

    columns = {}
    for name in COLUMNS + OPTIONAL:
        try:
            columns[name] = [None if name in OPTIONAL and row[name] == "" else float(row[name]) for row in rows]
        except (TypeError, ValueError):
            raise TrajectoryError("trajectory %s: column %s does not parse" % (path, name)) from None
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
    try:
        main(sys.argv[1], sys.argv[2], sys.argv[3])
    except TrajectoryError as error:
        print("plot_lock: %s" % error, file=sys.stderr)
        sys.exit(1)
