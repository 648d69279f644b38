#!/usr/bin/env python3
"""The detector's trials in the filter, from a run folder of the det_trip bench.

usage: det_plot.py RUN_FOLDER OUT_PNG
RUN_FOLDER holds det_trip_up.txt and det_trip_down.txt (wrdata of the
differential output and osc), as signoff sim writes them under spec/det_trip/CORNER.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise SystemExit(f"det_plot: no {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4:
        raise SystemExit(f"det_plot: {path} does not hold time, vout and osc")
    return data[:, 0], data[:, 1], data[:, 3]


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    folder, out = argv[1], argv[2]
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for name, label in (("det_trip_up.txt", "trip trial"), ("det_trip_down.txt", "stay trial")):
        time, vout, osc = load(folder, name)
        ns = time * 1e9
        axes[0].plot(ns, vout * 1e3, lw=0.4, label=label)
        axes[1].plot(ns, osc, lw=1.0, label=label)
    axes[0].set_ylabel("outp - outn (mV)")
    axes[0].set_ylim(-300, 300)
    axes[1].set_ylabel("osc (V)")
    axes[1].set_xlabel("time (ns); kick rises at 300 ns")
    for ax in axes:
        ax.grid(True, alpha=0.3)
        ax.legend(loc="upper left", fontsize=8)
    axes[0].set_title("detector in the filter, tt, schematic")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv)
