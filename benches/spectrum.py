#!/usr/bin/env python3
"""Tone amplitudes from the transient records of the twotone and filter benches.

The decks write the simulator's own time points (wrdata, no linearize) into the
run folder, with the tone frequencies in a small text file beside them. The
last 200 ns are resampled onto a uniform grid by cubic interpolation, because
ngspice's linear interpolation leaves spurs about 50 dB below the tones
wherever the time steps fall off the grid. Every tone lies on the 5 MHz grid,
so the window holds whole cycles of all of them and a single DFT term gives
each amplitude without leakage.
"""

import math
import os
import sys

import numpy as np

GRID_HZ = 5e6
SLOPE_RANGE = (2.7, 3.3)


class RecordError(Exception):
    pass


def load_table(path, columns, rows):
    """A wrdata file as an array of numbers, with at least `columns` columns and `rows` rows."""
    if not os.path.isfile(path):
        raise RecordError(f"missing record {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise RecordError(f"unreadable record {path}: {err}") from err
    if data.shape[1] < columns or data.shape[0] < rows:
        raise RecordError(f"record {path} has {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"record {path} holds a value that is not a number")
    return data


def read_record(path):
    """Return time, output and input columns of a wrdata file (t vout t vin)."""
    data = load_table(path, 4, 64)
    return data[:, 0], data[:, 1], data[:, 3]


def read_numbers(path, count):
    if not os.path.isfile(path):
        raise RecordError(f"missing settings {path}")
    with open(path) as handle:
        words = handle.read().split()
    try:
        values = [float(word) for word in words]
    except ValueError as err:
        raise RecordError(f"unreadable settings {path}: {err}") from err
    if len(values) != count:
        raise RecordError(f"settings {path} hold {len(values)} numbers, {count} expected")
    return values


def window(time, *signals, length=1 / GRID_HZ):
    """The last `length` seconds of the signals on a uniform grid, end point excluded.

    Four-point Lagrange interpolation on the simulator's own time points.
    """
    steps = np.diff(time)
    if len(time) < 4 or np.any(steps <= 0):
        raise RecordError("record time does not rise")
    start = time[-1] - length
    if start < time[0]:
        raise RecordError(f"record spans {time[-1] - time[0]:.3e} s, {length:.3e} s needed")
    count = int(round(length / np.median(steps[time[1:] > start])))
    grid = start + np.arange(count) * (length / count)
    index = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, len(time) - 4)
    nodes = np.stack([time[index + k] for k in range(4)])
    weights = np.ones((4, count))
    for k in range(4):
        for m in range(4):
            if m != k:
                weights[k] *= (grid - nodes[m]) / (nodes[k] - nodes[m])
    resampled = [np.sum(weights * np.stack([s[index + k] for k in range(4)]), axis=0) for s in signals]
    return grid, resampled


def time_mean(time, signal, start, stop, min_points=3):
    """Time-weighted mean of a signal over the points from start to stop, trapezoidal."""
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or np.count_nonzero(inside) < max(min_points, 2):
        raise RecordError(f"record does not cover {start:.3e} to {stop:.3e} s")
    window_time, window = time[inside], signal[inside]
    return float(np.sum(0.5 * (window[1:] + window[:-1]) * np.diff(window_time)) / (window_time[-1] - window_time[0]))


def amplitude(time, signal, freq):
    """Peak amplitude of the component at freq over a window of whole cycles."""
    phasor = np.exp(-2j * math.pi * freq * time)
    return 2 * abs(np.dot(signal - np.mean(signal), phasor)) / len(time)


def db(value):
    return 20 * math.log10(value) if value > 0 else -math.inf


def tone_levels(time, vout, f1, f2):
    """Mean of the two fundamentals and the worse IM3 product, in dB of volts."""
    fund = 0.5 * (amplitude(time, vout, f1) + amplitude(time, vout, f2))
    im3 = max(amplitude(time, vout, 2 * f1 - f2), amplitude(time, vout, 2 * f2 - f1))
    return db(fund), db(im3)


def twotone(records, f1, f2, pin_low, pin_high):
    """IIP3 (dBm) from the lower level and the IM3 slope between the two levels.

    records: (time, vout) pairs at the lower and the higher level. The worse of
    the two IM3 products is used at each level.
    """
    levels = [tone_levels(time, vout, f1, f2) for time, vout in records]
    if not all(math.isfinite(value) for level in levels for value in level):
        raise RecordError("a tone or an IM3 product is missing from the record")
    (fund_low, im3_low), (_, im3_high) = levels
    slope = (im3_high - im3_low) / (pin_high - pin_low)
    iip3 = pin_low + (fund_low - im3_low) / 2
    return iip3, slope


def read_twotone(folder):
    """Tone frequencies, the two levels and the windowed records of a two-tone run folder."""
    f1, f2, pin_low, pin_high = read_numbers(os.path.join(folder, "tones.txt"), 4)
    records = []
    for name in ("twotone_low.txt", "twotone_high.txt"):
        time, vout, _ = read_record(os.path.join(folder, name))
        records.append(window(time, vout))
    return f1, f2, pin_low, pin_high, [(time, vout) for time, (vout,) in records]


def rejection(time, vout, vin, f0, fb):
    """Gain at f0 less gain at fb, each as output over input amplitude, in dB."""
    gain_f0 = amplitude(time, vout, f0) / amplitude(time, vin, f0)
    gain_fb = amplitude(time, vout, fb) / amplitude(time, vin, fb)
    return db(gain_f0) - db(gain_fb)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("twotone", "filter"):
        print("usage: spectrum.py twotone|filter", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "twotone":
            f1, f2, pin_low, pin_high, records = read_twotone(folder)
            iip3, slope = twotone(records, f1, f2, pin_low, pin_high)
            print(f"im3_slope = {slope:.3f}")
            if SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
                print(f"iip3_dbm = {iip3:.2f}")
            else:
                print(f"twotone: IM3 slope {slope:.2f} lies outside {SLOPE_RANGE}, so no IIP3 is given")
        else:
            f0, fb = read_numbers(os.path.join(folder, "tones.txt"), 2)
            time, vout, vin = read_record(os.path.join(folder, "filter.txt"))
            time, (vout, vin) = window(time, vout, vin)
            print(f"rejection_db = {rejection(time, vout, vin, f0, fb):.2f}")
    except RecordError as err:
        print(f"spectrum: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
