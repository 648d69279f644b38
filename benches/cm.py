#!/usr/bin/env python3
"""Decay of the tank's common mode after the current step of the cm bench.

The deck writes the common-mode tank voltage on the simulator's own time points
(wrdata cm.txt) and the kick's time and current (kick.txt) into the run folder.
The ringing of a window is its largest deviation from the window's own mean.
The step leaves the tank nodes shifted by the kick current times the inductor
loss, and the bias settles slowly after it, so the level before the step would
read that shift as ringing. The common mode resonates at about 3 GHz or above
at every coupling of the inductor, so a 5 ns window holds 15 cycles or more and
its mean is the level that it rings about.

A well-damped common mode falls into the simulator's noise within a few
nanoseconds, and the ratio of two noise readings means nothing. The early
ringing is therefore taken as at least FLOOR of the first ringing, 0 to 5 ns
after the kick, and a mode that has decayed by more than that before 5 ns
reads as a small ratio.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

FIRST = (0.0, 5e-9)
EARLY = (5e-9, 10e-9)
LATE = (20e-9, 25e-9)
FLOOR = 1e-3
MIN_POINTS = 20

# the tank nodes see at least the inductor loss of 2.89 ohm in the common mode,
# so a kick that moves them by less than 1 ohm times its current never arrived
MIN_RESPONSE_OHM = 1.0


RecordError = spectrum.RecordError


def read_record(path):
    """Time and common-mode voltage of a wrdata file (t vcm)."""
    data = spectrum.load_table(path, 2, 2 * MIN_POINTS)
    time, signal = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"record {path}: time does not rise")
    return time, signal


def read_kick(path):
    """Time and current of the kick."""
    t_kick, i_kick = spectrum.read_numbers(path, 2)
    if not (np.isfinite(t_kick) and np.isfinite(i_kick)) or i_kick == 0:
        raise RecordError(f"kick settings {path} hold {t_kick} and {i_kick}, a time and a current expected")
    return t_kick, i_kick


def ringing(time, signal, start, stop):
    """Largest deviation from the time-weighted mean between start and stop."""
    mean = spectrum.time_mean(time, signal, start, stop, MIN_POINTS)
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(signal[inside] - mean)))


def decay(time, signal, t_kick, i_kick):
    """Decay ratio and the first ringing (V) after a kick at t_kick."""
    first, early, late = (ringing(time, signal, t_kick + a, t_kick + b) for a, b in (FIRST, EARLY, LATE))
    if first < MIN_RESPONSE_OHM * abs(i_kick):
        raise RecordError(f"the kick moved the common mode by {first:.3e} V only")
    return late / max(early, FLOOR * first), first


def main(argv):
    if len(argv) != 1:
        print("usage: cm.py", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t_kick, i_kick = read_kick(os.path.join(folder, "kick.txt"))
        time, signal = read_record(os.path.join(folder, "cm.txt"))
        ratio, first = decay(time, signal, t_kick, i_kick)
    except RecordError as err:
        print(f"cm: {err}", file=sys.stderr)
        return 1
    print(f"decay_ratio = {ratio:.4g}")
    print(f"first_mv = {first * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
