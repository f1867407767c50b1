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


def read_spectra(source):
    try:
        with open(source) as handle:
            header = handle.readline().lstrip("#").split()
        if not header or header[0] != "offset_hz":
            raise ValueError("header does not start with offset_hz")
        data = np.loadtxt(source, ndmin=2)
    except OSError:
        raise ValueError("no spectra, the model bench did not finish") from None
    except (UnicodeDecodeError, ValueError) as error:
        raise ValueError(str(error).splitlines()[0]) from None
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise ValueError("%d columns for %d names" % (data.shape[1], len(header)))
    missing = [name for name in LABELS if name not in header]
    if missing:
        raise ValueError("no column %s" % ", ".join(missing))
    return dict(zip(header, data.T))


def main(source, target, corner="ss"):
    columns = read_spectra(source)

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
    if len(sys.argv) not in (3, 4):
        print("usage: plot_noise.py SPECTRA.txt IMAGE.png [CORNER]", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except ValueError as error:
        print("plot_noise: %s: %s" % (sys.argv[1], error), file=sys.stderr)
        sys.exit(1)
