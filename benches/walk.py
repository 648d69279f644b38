#!/usr/bin/env python3
"""Figures of the walk and powerup benches from their transient records.

The decks write the simulator's own time points (wrdata with one time column
and a header of vector names). The walk's tone at f0 is larger at the output
than the step's late ringing at Q = 40, so the tone is fitted over the 20 ns
before each step and subtracted from the whole record before the ringing peaks
are read, exactly as the step bench reads them. The fit is a least-squares one
of cosine and sine at the known frequency, each with a linear drift, and an
offset. The drift term is needed because the tone's amplitude at the top still
creeps after the walk (about 0.2 % in the 20 ns before the step, walk bench at
tt on the extracted core), which a fixed tone would leave in the late window.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402
from spectrum import RecordError  # noqa: E402

FIT_S = 20e-9
BASE_S = 5e-9
EARLY_S = (5e-9, 10e-9)
LATE_S = (20e-9, 25e-9)
BITS = 6
COLUMNS = ["time", "vout", "vddd", "rst_n", "refused"] + [f"qa{bit}" for bit in range(BITS)] + \
    [f"q{bit}" for bit in range(BITS)]


def read_record(path):
    """Return the columns of a wrdata file, by name."""
    if not os.path.isfile(path):
        raise RecordError(f"missing record {path}")
    with open(path) as handle:
        names = handle.readline().split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise RecordError(f"record {path} lacks {' '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise RecordError(f"unreadable record {path}: {err}") from err
    if data.shape[1] != len(names) or data.shape[0] < 64:
        raise RecordError(f"record {path} has {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"record {path} holds a value that is not a number")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns["time"]) < 0):
        raise RecordError(f"record {path} has time points out of order")
    return columns


def read_settings(path):
    """Return tone frequency, top and bottom step times and the Q = 40 code."""
    ftone, t_top, t_bottom, code40 = spectrum.read_numbers(path, 4)
    if ftone <= 0 or not 0 < t_top < t_bottom or code40 != int(code40):
        raise RecordError(f"settings {path} are not a tone, two step times and a code")
    return ftone, t_top, t_bottom, int(code40)


def between(time, start, stop, left_open=False):
    mask = (time > start if left_open else time >= start) & (time <= stop)
    if not np.any(mask):
        raise RecordError(f"no time point between {start:.4g} and {stop:.4g} s")
    return mask


def remove_tone(time, signal, freq, start, stop):
    """The signal less a tone of known frequency, with an amplitude that drifts
    linearly, and an offset, fitted over start to stop."""
    fit = between(time, start, stop)
    if np.count_nonzero(fit) < 16:
        raise RecordError(f"too few points to fit the tone between {start:.4g} and {stop:.4g} s")
    phase = 2 * math.pi * freq * time
    drift = (time - stop) / (stop - start)
    basis = np.column_stack([np.cos(phase), np.sin(phase), drift * np.cos(phase), drift * np.sin(phase),
                             np.ones_like(time)])
    coefficients, *_ = np.linalg.lstsq(basis[fit], signal[fit], rcond=None)
    return signal - basis @ coefficients


def step_peaks(time, signal, t_step):
    """Largest deviation from the level just before a step, 5 to 10 ns and 20 to 25 ns after it."""
    if time[-1] < t_step + LATE_S[1]:
        raise RecordError(f"record ends at {time[-1]:.4g} s, before {t_step + LATE_S[1]:.4g} s")
    base = np.mean(signal[between(time, t_step - BASE_S, t_step, left_open=True)])
    deviation = np.abs(signal - base)
    early = np.max(deviation[between(time, t_step + EARLY_S[0], t_step + EARLY_S[1])])
    late = np.max(deviation[between(time, t_step + LATE_S[0], t_step + LATE_S[1])])
    if early <= 0:
        raise RecordError(f"no ringing after the step at {t_step:.4g} s")
    return early, late


def decay_ratio(time, vout, t_step, freq):
    """Peak 20 to 25 ns after the step over the peak 5 to 10 ns after it, tone removed."""
    early, late = step_peaks(time, remove_tone(time, vout, freq, t_step - FIT_S, t_step), t_step)
    return late / early


def codes(columns, prefix, threshold):
    """The code on the six bits named prefix0 to prefix5 at every time point."""
    code = np.zeros(len(columns["time"]), dtype=int)
    for bit in range(BITS):
        code += (columns[f"{prefix}{bit}"] > threshold).astype(int) << bit
    return code


def time_above(time, code, limit):
    """Time for which code exceeds limit, each sample holding until the next."""
    held = np.diff(time)
    return float(np.sum(held[code[:-1] > limit]))


def walk(folder):
    columns = read_record(os.path.join(folder, "walk.txt"))
    ftone, t_top, t_bottom, code40 = read_settings(os.path.join(folder, "walk_settings.txt"))
    time = columns["time"]
    threshold = np.max(columns["vddd"]) / 2
    bridge = codes(columns, "qa", threshold)
    pins = codes(columns, "q", threshold)

    # the walk must stand at each end through the fit window and the ringing
    for name, t_step, code in (("top", t_top, code40), ("bottom", t_bottom, 0)):
        held = bridge[between(time, t_step - FIT_S, t_step + LATE_S[1])]
        if np.any(held != code):
            raise RecordError(f"the code at the {name} is {sorted(set(held.tolist()))}, not {code}")

    return {
        "decay_ratio_top": decay_ratio(time, columns["vout"], t_top, ftone),
        "decay_ratio_bottom": decay_ratio(time, columns["vout"], t_bottom, ftone),
        "q_code_max": int(np.max(bridge)),
        "q_pin_code_max": int(np.max(pins)),
        "q_pin_above_ps": time_above(time, pins, code40) * 1e12,
    }


def powerup(folder):
    columns = read_record(os.path.join(folder, "powerup.txt"))
    threshold = np.max(columns["vddd"]) / 2
    reset = columns["rst_n"] < threshold
    if not np.any(reset) or np.all(reset):
        raise RecordError("rst_n is not released within the record")
    # without the preset standing while reset is held, the run proves nothing
    if "flops_high" not in columns:
        raise RecordError("the power-up record lacks flops_high")
    if not np.any(columns["flops_high"][reset] > threshold):
        raise RecordError("no sign of the preset flops (flops_high) while rst_n is low")
    return {
        "q_code_reset_max": int(np.max(codes(columns, "qa", threshold)[reset])),
        "q_pin_code_reset_max": int(np.max(codes(columns, "q", threshold)[reset])),
        "q_code_max": int(np.max(codes(columns, "qa", threshold))),
    }


def main(argv):
    benches = {"walk": walk, "powerup": powerup}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: walk.py walk|powerup", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = benches[argv[1]](folder)
    except RecordError as err:
        print(f"walk: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
