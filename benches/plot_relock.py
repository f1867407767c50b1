#!/usr/bin/env python3
# ==============================================================================
# plot_relock.py    Relock time of every N step at tt, ss and ff
# ==============================================================================
import json
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.relock import sweep_summary  # noqa: E402

CORNERS = ("tt", "ss", "ff")
N_VALUES = list(range(12, 21))
LIMIT_US = 10.0


class WalkError(Exception):
    pass


def read_walk(path):
    """The 72 steps of one walk as a from-by-to grid of relock times in us,
    NaN where a step missed, with the worst step and the miss count."""
    try:
        steps = json.loads(Path(path).read_text())
        worst, missed = sweep_summary(steps)
    except FileNotFoundError:
        raise WalkError("no walk at %s, the relock run did not finish" % path) from None
    except (OSError, ValueError, TypeError, AttributeError) as error:
        raise WalkError("walk %s does not read: %s" % (path, error)) from None
    pairs = {(step["from"], step["to"]) for step in steps}
    expected = {(a, b) for a in N_VALUES for b in N_VALUES if a != b}
    if pairs != expected or len(steps) != len(expected):
        raise WalkError("walk %s does not hold every ordered N step once" % path)
    grid = np.full((len(N_VALUES), len(N_VALUES)), np.nan)
    for step in steps:
        if "relock_us" in step:
            grid[N_VALUES.index(step["from"]), N_VALUES.index(step["to"])] = step["relock_us"]
    return grid, worst, len(missed)


def panel(axes, grid, worst, missed, corner, scale):
    image = axes.imshow(grid, cmap="viridis", vmin=scale[0], vmax=scale[1], origin="lower")
    for row, n_from in enumerate(N_VALUES):
        for column, n_to in enumerate(N_VALUES):
            if n_from == n_to:
                continue
            value = grid[row, column]
            if np.isnan(value):
                axes.add_patch(plt.Rectangle((column - 0.5, row - 0.5), 1, 1, color="0.55"))
                axes.text(column, row, "miss", ha="center", va="center", fontsize=6.5, color="white")
            else:
                shade = "black" if value > scale[0] + 0.6 * (scale[1] - scale[0]) else "white"
                axes.text(column, row, "%.0f" % value, ha="center", va="center", fontsize=8, color=shade)
    axes.set_xticks(range(len(N_VALUES)), N_VALUES, fontsize=8)
    axes.set_yticks(range(len(N_VALUES)), N_VALUES, fontsize=8)
    axes.set_xlabel("N after the write", fontsize=9)
    title = "%s, %d missed" % (corner, missed)
    if worst is not None:
        title += "\nworst %.1f us (%d to %d)" % (worst["relock_us"], worst["from"], worst["to"])
    axes.set_title(title, fontsize=9)
    return image


def main(sources, target):
    walks = [read_walk(path) for path in sources]
    values = np.concatenate([grid[np.isfinite(grid)] for grid, _, _ in walks])
    if values.size == 0:
        raise WalkError("every step missed at every corner, nothing to draw")
    scale = (min(LIMIT_US, float(values.min())), float(values.max()))

    figure, axes = plt.subplots(1, 3, figsize=(11.25, 5.625), layout="constrained")
    for index, ((grid, worst, missed), corner) in enumerate(zip(walks, CORNERS)):
        image = panel(axes[index], grid, worst, missed, corner, scale)
    axes[0].set_ylabel("N before the write", fontsize=9)
    bar = figure.colorbar(image, ax=list(axes), shrink=0.8, pad=0.01)
    bar.set_label("relock at clk_out (us), limit %.0f us" % LIMIT_US, fontsize=8)
    bar.ax.tick_params(labelsize=7)
    figure.suptitle("Relock over every ordered N step, logic in Icarus around the fitted plant", fontsize=10)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80, metadata={"Software": "benches/plot_relock.py",
                                             "Source": ", ".join(str(path) for path in sources)})


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: plot_relock.py TT.json SS.json FF.json IMAGE.png", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1:4], sys.argv[4])
    except WalkError as error:
        print("plot_relock: %s" % error, file=sys.stderr)
        sys.exit(1)
