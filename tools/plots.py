#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run and from make blocks.

usage: plots.py SPEC_FOLDER BLOCKS_FOLDER OUT_FOLDER
SPEC_FOLDER holds BENCH/CORNER/ run folders (build/signoff/qbpf/spec after
signoff run), BLOCKS_FOLDER the outputs of make blocks (build/blocks).
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import spectrum  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def finish(fig, ax, out, name, xlabel, ylabel, title, legend=False):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.grid(True, alpha=0.3)
    if legend:
        ax.legend()
    fig.tight_layout()
    fig.savefig(os.path.join(out, name), dpi=90)


def response(spec, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = np.loadtxt(os.path.join(spec, "ac", corner, "response.txt"))
        freq, real, imag = data[:, 0], data[:, 1], data[:, 2]
        gain = 20 * np.log10(2 * np.hypot(real, imag))
        ax.plot(freq / 1e9, gain, label=corner)
    finish(fig, ax, out, "response.png", "frequency (GHz)", "transducer gain (dB)",
           "response at the Q = 40 code of each corner (extracted core)", legend=True)


def twotone(spec, out):
    time, vout, _ = spectrum.read_record(os.path.join(spec, "twotone", "tt", "twotone_high.txt"))
    time, (vout,) = spectrum.window(time, vout)
    amplitudes = np.abs(np.fft.rfft(vout - vout.mean())) * 2 / len(vout)
    freq = np.fft.rfftfreq(len(vout), time[1] - time[0])
    band = (freq > 2.3e9) & (freq < 2.6e9)
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(freq[band] / 1e9, 20 * np.log10(amplitudes[band] + 1e-12), marker=".", linestyle="none")
    finish(fig, ax, out, "twotone.png", "frequency (GHz)", "output amplitude (dBV)",
           "two tones at -28 dBm each, tt (extracted core)")


def step_response(spec, out):
    data = np.loadtxt(os.path.join(spec, "step", "tt", "step.txt"))
    time, vout = data[:, 0], data[:, 1]
    keep = time > 480e-9
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(time[keep] * 1e9, vout[keep] * 1e3, linewidth=0.6)
    finish(fig, ax, out, "step.png", "time (ns)", "differential output (mV)",
           "100 mV input step at 500 ns, tt (extracted core)")


def gq(folder, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        text = open(os.path.join(folder, f"gq.{corner}.txt")).read()
        pairs = sorted((int(code), -float(value)) for code, value in re.findall(r"^g_code(\d+)_ms = (\S+)$", text, re.M))
        if len(pairs) != 64:
            raise SystemExit(f"plots: gq.{corner}.txt holds {len(pairs)} codes, 64 expected")
        ax.plot([c for c, _ in pairs], [g for _, g in pairs], label=corner)
    finish(fig, ax, out, "gq.png", "code", "negative conductance at the tank (mS)",
           "doublet conductance against code (gq bench, extracted core)", legend=True)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    spec, blocks, out = argv[1:]
    os.makedirs(out, exist_ok=True)
    response(spec, out)
    twotone(spec, out)
    step_response(spec, out)
    gq(blocks, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
