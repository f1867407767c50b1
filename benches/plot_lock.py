#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py    Lock transient plot from the settling run
# ==============================================================================
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import waveform  # noqa: E402


def main(source, target, vdd=1.2):
    t, v = waveform.read_wrdata(source, ["v(ref)", "v(fb)", "v(vp)", "v(vint)", "v(pdev)"])
    ref = waveform.edges(t, v["v(ref)"], vdd / 2, "rise")
    fb = waveform.edges(t, v["v(fb)"], vdd / 2, "rise")
    errors = waveform.phase_errors(ref, fb)
    cycles = range(len(errors))

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=False)
    axes[0].plot(cycles, errors * 1e12, ".-", markersize=3)
    axes[0].axhspan(-100, 100, color="0.9")
    axes[0].set_ylabel("phase error (ps)")
    axes[0].set_xlabel("reference cycle")
    axes[1].plot(t * 1e6, v["v(vp)"])
    axes[1].set_ylabel("vp (V)")
    axes[2].plot(t * 1e6, v["v(vint)"])
    axes[2].set_ylabel("vint (V)")
    axes[2].set_xlabel("time (us)")
    figure.suptitle("Settling run, typical corner, N = 20")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
