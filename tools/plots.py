#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run and from make gq.

usage: plots.py SPEC_FOLDER GQ_FOLDER OUT_FOLDER
SPEC_FOLDER holds BENCH/CORNER/ run folders (build/signoff/qbpf/spec after
signoff run), GQ_FOLDER the outputs of make gq (build/gq).
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def response(spec, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = np.loadtxt(os.path.join(spec, "ac", corner, "response.txt"))
        freq, real, imag = data[:, 0], data[:, 1], data[:, 2]
        gain = 20 * np.log10(2 * np.hypot(real, imag))
        ax.plot(freq / 1e9, gain, label=corner)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("transducer gain (dB)")
    ax.set_title("response at the Q = 40 code of each corner (schematic)")
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(os.path.join(out, "response.png"), dpi=90)


def twotone(spec, out):
    data = np.loadtxt(os.path.join(spec, "twotone", "tt", "twotone_high.txt"))
    time, vout = data[:, 0], data[:, 1]
    step = time[1] - time[0]
    count = int(round(200e-9 / step))
    vout = vout[-count - 1:-1]
    spectrum = np.abs(np.fft.rfft(vout - vout.mean())) * 2 / count
    freq = np.fft.rfftfreq(count, step)
    band = (freq > 2.3e9) & (freq < 2.6e9)
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(freq[band] / 1e9, 20 * np.log10(spectrum[band] + 1e-12), marker=".", linestyle="none")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("output amplitude (dBV)")
    ax.set_title("two tones at -28 dBm each, tt (schematic transient)")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "twotone.png"), dpi=90)


def step_response(spec, out):
    data = np.loadtxt(os.path.join(spec, "step", "tt", "step.txt"))
    time, vout = data[:, 0], data[:, 1]
    keep = time > 480e-9
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(time[keep] * 1e9, vout[keep] * 1e3, linewidth=0.6)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("differential output (mV)")
    ax.set_title("100 mV input step at 500 ns, tt (schematic transient)")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "step.png"), dpi=90)


def gq(folder, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        text = open(os.path.join(folder, f"{corner}.txt")).read()
        pairs = sorted((int(code), -float(value)) for code, value in re.findall(r"^g_code(\d+)_ms = (\S+)$", text, re.M))
        if len(pairs) != 64:
            raise SystemExit(f"plots: {corner}.txt holds {len(pairs)} codes, 64 expected")
        ax.plot([c for c, _ in pairs], [g for _, g in pairs], label=corner)
    ax.set_xlabel("code")
    ax.set_ylabel("negative conductance at the tank (mS)")
    ax.set_title("doublet conductance against code (gq bench, schematic)")
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(os.path.join(out, "gq.png"), dpi=90)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    spec, gq_folder, out = argv[1:]
    os.makedirs(out, exist_ok=True)
    response(spec, out)
    twotone(spec, out)
    step_response(spec, out)
    gq(gq_folder, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
