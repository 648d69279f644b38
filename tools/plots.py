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
import pd  # noqa: E402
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


def figure_of(path, name):
    found = re.findall(rf"^{name} = (\S+)$", open(path).read(), re.M)
    if not found:
        raise SystemExit(f"plots: {path} has no {name}")
    return float(found[-1])


def responses(spec, out):
    folder = os.path.join(spec, "ac", "tt")
    code40 = int(figure_of(os.path.join(folder, "run.log"), "code"))
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for name in sorted(os.listdir(folder), key=lambda n: int(re.sub(r"\D", "", n) or -1)):
        match = re.fullmatch(r"search_code_(\d+)\.txt", name)
        if not match or int(match[1]) > code40 + 1:
            continue
        data = np.loadtxt(os.path.join(folder, name))
        gain = 20 * np.log10(2 * np.hypot(data[:, 1], data[:, 2]))
        ax.plot(data[:, 0] / 1e9, gain, label=f"code {match[1]}")
    finish(fig, ax, out, "responses.png", "frequency (GHz)", "transducer gain (dB)",
           "response at the search codes, tt (ac bench, extracted)", legend=True)


def q_against_code(spec, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        data = np.loadtxt(os.path.join(spec, "model", corner, "model_q.txt"))
        code, q = data[:, 0], data[:, 1]
        stable = (q > 0) & (q < 200)
        ax.plot(code[stable], q[stable], color=colour, label=f"{corner} model")
        text = open(os.path.join(spec, "ac", corner, "run.log")).read()
        points = [(int(c), float(v)) for c, v, ok in re.findall(r"^search: code (\d+) q (\S+) stable (\d)", text, re.M)
                  if ok == "1" and 0 < float(v) < 200]
        ax.plot([c for c, _ in points], [v for _, v in points], "o", color=colour, label=f"{corner} transistors")
    ax.set_yscale("log")
    finish(fig, ax, out, "q_code.png", "code", "loaded Q",
           "Q against code (model, and ac bench on the extracted core)", legend=True)


def intermodulation(spec, out):
    data = np.loadtxt(os.path.join(spec, "model", "tt", "model_twotone.txt"))
    pin, fund, im3 = data[:, 0], data[:, 1], data[:, 2]
    f1, f2, pin_low, pin_high, records = spectrum.read_twotone(os.path.join(spec, "twotone", "tt"))
    points = [(level, *spectrum.tone_levels(time, vout, f1, f2)) for level, (time, vout) in zip((pin_low, pin_high), records)]
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(pin, fund, color="C0", label="fundamental, model")
    ax.plot(pin, im3, color="C1", label="IM3, model")
    ax.plot([p[0] for p in points], [p[1] for p in points], "o", color="C0", label="fundamental, transistors")
    ax.plot([p[0] for p in points], [p[2] for p in points], "o", color="C1", label="IM3, transistors")
    finish(fig, ax, out, "im3.png", "input power per tone (dBm)", "output amplitude (dBV)",
           "two tones at f0 +- 5 MHz, tt (model and twotone bench)", legend=True)


def noise(spec, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = np.loadtxt(os.path.join(spec, "noise", corner, "noise.txt"))
        ax.plot(data[:, 0] / 1e9, data[:, 1], label=corner)
    finish(fig, ax, out, "noise.png", "frequency (GHz)", "noise figure (dB)",
           "noise figure at the Q = 40 code (noise bench, extracted core)", legend=True)


def wake_up(spec, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    fall = pd.WAKE["wake"]["pd"][3]
    for corner in CORNERS:
        record = pd.Record(os.path.join(spec, "wake", corner, "wake.txt"), pd.COLUMNS)
        ax.plot((record.time - fall) * 1e9, record.columns["ivdd"] * 1e3, label=corner)
    ax.set_xlim(-20, 600)
    finish(fig, ax, out, "wake_up.png", "time after pd falls (ns)", "current from vdd (mA)",
           "wake-up at the Q = 40 code (wake bench, extracted)", legend=True)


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
    responses(spec, out)
    q_against_code(spec, out)
    intermodulation(spec, out)
    noise(spec, out)
    wake_up(spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
