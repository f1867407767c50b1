#!/usr/bin/env python3
# ==============================================================================
# plot_noise.py    Output phase noise by source at 500 MHz
# ==============================================================================
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "ring":      "ring devices (ISF and .noise)",
    "pump":      "pump, Rp and vbp",
    "vint":      "vint node and modulator",
    "bangbang":  "bang-bang dither",
    "divider":   "divider, PFD and flop (estimate)",
    "ref":       "reference, -150 dBc/Hz",
    "total":     "total",
    "ring_free": "free-running ring",
}


def main(source, target, corner="ss"):
    with open(source) as handle:
        header = handle.readline().lstrip("#").split()
    if not header or header[0] != "offset_hz":
        raise ValueError("%s: header does not start with offset_hz" % source)
    data = np.loadtxt(source, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise ValueError("%s: %d columns for %d names" % (source, data.shape[1], len(header)))
    columns = dict(zip(header, data.T))

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for name, label in LABELS.items():
        style = {"total": dict(color="k", linewidth=2), "ring_free": dict(color="0.6", linestyle="--")}
        axis.semilogx(columns["offset_hz"], columns[name], label=label, **style.get(name, {}))
    axis.set_xlabel("offset from 500 MHz (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    axis.set_ylim(-170, -70)
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Phase noise by source at 500 MHz, %s corner, N = 20 (model estimate, make noise-plot)" % corner,
                   fontsize=8)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:])
