#!/usr/bin/env python3
"""Cal bench: the power-up Q calibration run on the transistors, with the bench in
the logic's place.

An ac search at fine resolution (composite code 4 code + qf) finds the onset, the
first unstable fine code, and the Q = 40 fine code. Transient trials then follow
the logic's procedure: each starts from a quiet hold two coarse codes below the
code under test, osc must read low at the end of the hold, and the code steps to
the code under test with kick raised (one held edge); osc is read W later.
Coarse codes trip first, from one coarse code below the onset after the kick's
offset; fine codes are then walked up from at least two fine codes below it until
osc trips. The read onset is the tripping code plus the kick's offset, the landed
code is round(r xo_read) with r from rtl/cal_ratio.svh, and an ac run measures Q
there. Each trial is its own transient from the operating point at its hold code.
"""

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import model  # noqa: E402
import spectrum  # noqa: E402

ROOT = model.ROOT
BenchError = model.BenchError

Q_TARGET = 40
FINE_CODES = 256
KICK_OFFSET = 16         # kick's 8 lsb on one tail: 4.00 coarse codes, 16 fine codes
HOLD_BELOW = 8           # the quiet hold lies two coarse codes below the code under test
FINE_MARGIN = 2          # fine trials start at least two fine codes below the onset
HOLD_S = 20e-9           # hold from the operating point, osc read at its end
WAIT_S = 0.5e-6          # the logic's wait W from the step to the read; fixed
READ_S = 5e-9            # the output's envelope is recorded over this window
STEP_S = 20e-12          # largest time step, trapezoidal rule
RATIO_FILE = os.path.join(ROOT, "rtl", "cal_ratio.svh")
MAX_TRIALS = 16


class Bench(model.Bench):
    KIND = "cal bench"


# figures

def fine_table(text):
    """{fine code: (Q, stable)} from the "fine_code N Q STABLE" lines of the search."""
    table = {}
    for code, q, stable in re.findall(r"^fine_code (\S+) (\S+) (\S+)$", text, re.M):
        try:
            code, q, stable = int(round(float(code))), float(q), int(round(float(stable)))
        except ValueError as err:
            raise BenchError(f"garbled fine search line: {err}") from err
        if not 0 <= code < FINE_CODES or stable not in (0, 1) or not math.isfinite(q):
            raise BenchError(f"fine search line out of range: code {code} q {q} stable {stable}")
        if code in table and table[code] != (q, stable):
            raise BenchError(f"fine code {code} was run twice with different results")
        table[code] = (q, stable)
    if not table:
        raise BenchError("the fine search printed no codes")
    return table


def inverse_q(table, code):
    """1/Q of a fine code, negative where the code is unstable."""
    if code not in table:
        raise BenchError(f"fine code {code} was not run")
    q, stable = table[code]
    if not q > 0:
        raise BenchError(f"fine code {code} has no band-pass peak")
    return 1 / q if stable else -1 / q


def continuous_onset(table, onset):
    """The continuous onset, where 1/Q interpolated between the last stable fine code
    and the first unstable one crosses zero."""
    if onset - 1 not in table or onset not in table:
        raise BenchError(f"the fine codes either side of the onset {onset} were not run")
    if table[onset - 1][1] != 1 or table[onset][1] != 0:
        raise BenchError(f"fine code {onset} is not the first unstable code")
    below, above = inverse_q(table, onset - 1), inverse_q(table, onset)
    return onset - 1 + below / (below - above)


def continuous_q40(table, target=Q_TARGET):
    """The continuous Q = 40 code, from 1/Q interpolated between the adjacent stable
    fine codes whose Q lie either side of the target."""
    found = [code for code in sorted(table) if code + 1 in table and table[code][1] == 1 and table[code + 1][1] == 1
             and table[code][0] < target <= table[code + 1][0]]
    if len(found) != 1:
        raise BenchError(f"{len(found)} pairs of adjacent fine codes hold Q = {target} between them")
    code = found[0]
    below, above = inverse_q(table, code), inverse_q(table, code + 1)
    return code + (below - 1 / target) / (below - above)


def q_steps(table, n40):
    """Smallest and largest relative Q step (%) between adjacent fine codes over the
    four steps around the Q = 40 fine code, n40 - 2 to n40 + 2."""
    codes = range(n40 - 2, n40 + 3)
    for code in codes:
        if code not in table:
            raise BenchError(f"fine code {code} near the Q = 40 code was not run")
        if table[code][1] != 1 or not table[code][0] > 0:
            raise BenchError(f"fine code {code} near the Q = 40 code is not stable")
    steps = [100 * (table[code + 1][0] / table[code][0] - 1) for code in codes[:-1]]
    return min(steps), max(steps)


def read_ratio(path=RATIO_FILE):
    """r as the 8-bit fraction of rtl/cal_ratio.svh."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    found = re.findall(r"^\s*localparam\s+logic\s*\[7:0\]\s*CAL_RATIO\s*=\s*8'd(\d+)\s*;", open(path).read(), re.M)
    if len(found) != 1:
        raise BenchError(f"{path} holds no single 8-bit CAL_RATIO")
    value = int(found[0])
    if not 0 < value < 256:
        raise BenchError(f"CAL_RATIO {value} is not a fraction of 256")
    return value


def landed_code(ratio, xo_read):
    """The logic's landing: (ratio xo_read + 128) >> 8, the fine code nearest r xo_read."""
    if not (isinstance(ratio, int) and isinstance(xo_read, int)) or not 0 < ratio < 256 or not 0 < xo_read < FINE_CODES:
        raise BenchError(f"no landing for ratio {ratio} and read onset {xo_read}")
    return (ratio * xo_read + 128) >> 8


def envelope(time_points, signal, start, stop):
    """Largest magnitude of a signal between two times."""
    inside = (time_points >= start) & (time_points <= stop)
    if inside.sum() < 2:
        raise BenchError(f"the record holds no points between {start:.3g} and {stop:.3g} s")
    return float(np.max(np.abs(signal[inside])))


def coarse_start(onset):
    """The coarse code just below the onset after the kick's offset: the highest coarse
    code whose test code with kick high lies below the first unstable fine code."""
    return math.ceil((onset - KICK_OFFSET) / 4) - 1


def walk(onset, trip_of, ceiling=FINE_CODES - 1 - KICK_OFFSET):
    """The logic's trial order: coarse codes up from coarse_start until one trips, then
    fine codes up from at least FINE_MARGIN below the onset (and from the last coarse
    code that did not trip) until one trips. trip_of(code, following) runs or recalls a
    trial and says whether osc read high; following is the code that the walk tests
    next if this one does not trip, which the bench may run beside it. Returns the
    coarse and fine tripping codes and the trials in order."""
    order = []

    def trial(code, following):
        if not 0 <= code - HOLD_BELOW or code > ceiling:
            raise BenchError(f"trial code {code} lies outside the codes that a trial can hold and test")
        if len(order) >= MAX_TRIALS:
            raise BenchError(f"no trip within {MAX_TRIALS} trials")
        order.append(code)
        return trip_of(code, following if following <= ceiling else None)

    coarse = coarse_start(onset)
    while not trial(4 * coarse, 4 * coarse + 4):
        coarse += 1
    coarse_trip = 4 * coarse
    code = min(coarse_trip - 4, onset - KICK_OFFSET - FINE_MARGIN)
    while not trial(code, code + 1):
        code += 1
    return coarse_trip, code, order


# simulations

def search(bench):
    # the detector on, as in the trials, so that the onset is the one that they meet
    text, seconds = bench.spice("cal_search", bench.fixture() + f""".param cal_en=1
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
vsig sig 0 dc 0 ac 1
.control
set search_neighbours
.endc
.include {ROOT}/benches/search.sp
.include {ROOT}/benches/fine_search.sp
.control
echo "cal_coarse $&code40 $&code_max"
.endc""")
    table = fine_table(text)
    onset = re.findall(r"^fine_onset (\S+)$", text, re.M)
    n40 = re.findall(r"^fine_n40 (\S+)$", text, re.M)
    coarse = re.findall(r"^cal_coarse (\S+) (\S+)$", text, re.M)
    if len(onset) != 1 or len(n40) != 1 or len(coarse) != 1:
        raise BenchError("the fine search gave no onset or no Q = 40 fine code")
    return table, int(round(float(onset[0]))), int(round(float(n40[0]))), seconds


def q_at(bench, code):
    """Q of one fine code from an ac run, by the search's measurement."""
    text, seconds = bench.spice(f"cal_q_{code}", bench.fixture() + f"""vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
vsig sig 0 dc 0 ac 1
.control
let fine_code = {code}
let fc = floor(fine_code/4)
let ff = fine_code - 4*fc
alterparam code = $&fc
alterparam qf = $&ff
reset
ac lin 901 2.0e9 2.9e9
let response = v(outp) - v(outn)
wrdata cal_q_{code}.txt response
.endc""")
    data = bench.load(f"cal_q_{code}.txt", 3)
    freq = data[:, 0]
    response = data[:, 1] + 1j * data[:, 2]
    _, f_low, f_high, _ = model.band(freq, np.abs(response))
    return math.sqrt(f_low * f_high) / (f_high - f_low), seconds


def trial_deck(bench, code):
    """One trial: hold at code - 8 from the operating point, then the step to code with
    kick high, until the read W later."""
    stop = HOLD_S + WAIT_S
    return "\n".join([
        f".include {ROOT}/benches/drive.sp",
        bench.blocks(),
        f".include {ROOT}/spice/qbpf.sp",
        f".include {ROOT}/benches/cal_codes.sp",
        "vdd vdd 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vsig sig 0 dc 0",
        f".param hold={code - HOLD_BELOW} test={code} t_step={HOLD_S}",
        "* gear damps the tank and would hide the onset",
        ".options method=trap",
        f".include {ROOT}/benches/vce.sp",
        ".control",
        "save outp outn osc vddd $vce_nodes",
        f"tran {STEP_S} {stop} 0 {STEP_S}",
        "let vout = v(outp) - v(outn)",
        "set wr_singlescale",
        f"wrdata cal_trial_{code}.txt vout v(osc) v(vddd)",
        ".endc",
        f".include {ROOT}/benches/vce_max.sp"])


def has_detector():
    """Whether the fixture's filter has the detector's pins (cal_en and osc)."""
    text = open(os.path.join(ROOT, "benches", "drive.sp")).read()
    lines = [line.split() for line in text.splitlines() if line.startswith("xdut ")]
    if len(lines) != 1:
        raise BenchError("benches/drive.sp holds no single xdut line")
    return "osc" in lines[0] and "cal_en" in lines[0]


def level(time_points, signal, at):
    """A waveform's value at one time, linear between points."""
    if not time_points[0] <= at <= time_points[-1]:
        raise BenchError(f"the record does not reach {at:.3g} s")
    return float(np.interp(at, time_points, signal))


def read_trial(path, code):
    """osc at the end of the hold and at the read, as the logic's synchroniser sees it
    (above half of vddd), and the output's envelope before each, from a trial's record
    (time, vout, osc, vddd)."""
    data = spectrum.load_table(path, 4, 100)
    time_points, vout, osc, vddd = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    if np.any(np.diff(time_points) <= 0):
        raise BenchError(f"{path}: time does not rise")
    read = HOLD_S + WAIT_S
    if time_points[-1] < read * (1 - 1e-6):
        raise BenchError(f"the trial at {code} stopped before its read")
    return {"code": code,
            "hold_v": envelope(time_points, vout, HOLD_S - READ_S, HOLD_S),
            "read_v": envelope(time_points, vout, read - READ_S, read),
            "osc_hold": level(time_points, osc, HOLD_S) > level(time_points, vddd, HOLD_S) / 2,
            "osc": level(time_points, osc, min(read, time_points[-1])) > level(time_points, vddd, min(read, time_points[-1])) / 2}


def run_trial(bench, code):
    if not has_detector():
        raise BenchError("the filter has no detector (cal_en and osc), so no trial can be read")
    text, seconds = bench.spice(f"cal_trial_{code}", trial_deck(bench, code))
    vce = re.findall(r"^vce_max_v = (\S+)$", text, re.M)
    if len(vce) != 1:
        raise BenchError(f"the trial at {code} printed no largest Vce")
    found = read_trial(bench.path(f"cal_trial_{code}.txt"), code)
    found |= {"vce_max_v": float(vce[0]), "seconds": seconds}
    return found


def measure(bench):
    start = time.monotonic()
    ratio = read_ratio()
    table, onset, n40, search_seconds = search(bench)
    xo = continuous_onset(table, onset)
    x40 = continuous_q40(table)
    step_min, step_max = q_steps(table, n40)

    trials = {}

    # the code that the walk tests next if this one does not trip runs beside it, where
    # that code lies no more than FINE_MARGIN past the ac onset after the kick's offset:
    # one that trips harder runs long in its limit cycle and would hold the pair back.
    # A trial that the walk never asks for counts in no figure.
    def trip_of(code, following):
        if code not in trials:
            ahead = (following is not None and following not in trials and following - HOLD_BELOW >= 0
                     and following + KICK_OFFSET <= onset + FINE_MARGIN)
            codes = [code] + ([following] if ahead else [])
            with ThreadPoolExecutor(max_workers=len(codes)) as pool:
                for run_code, found in zip(codes, pool.map(lambda c: run_trial(bench, c), codes)):
                    trials[run_code] = found
                    print(f"cal: trial {run_code} (+{KICK_OFFSET}) hold {found['hold_v']:.4g} V "
                          f"read {found['read_v']:.4g} V osc {int(found['osc'])} vce {found['vce_max_v']:.4g} V "
                          f"{found['seconds']:.0f} s", file=sys.stderr)
        # a trial whose hold does not read low is void (design review R20)
        if trials[code]["osc_hold"]:
            raise BenchError(f"the trial at {code} is void: osc reads high at the end of its hold")
        return trials[code]["osc"]

    coarse_trip, trip, order = walk(onset, trip_of)
    print(f"cal: trials in order {' '.join(str(code) for code in order)}", file=sys.stderr)
    xo_read = trip + KICK_OFFSET
    landed = landed_code(ratio, xo_read)
    # Q in use, with the detector off
    q_landed, landed_seconds = q_at(bench, landed)
    walked = sorted(set(order))
    trial_seconds = sum(found["seconds"] for found in trials.values())
    figures = {
        "ratio_code": ratio,
        "ratio": ratio / 256,
        "onset_fine": onset,
        "xo": xo,
        "n40_fine": n40,
        "q_n40": table[n40][0],
        "x40": x40,
        "ratio_x40_xo": x40 / xo,
        "ratio_x40_xo_read": x40 / xo_read,
        "q_step_min_pct": step_min,
        "q_step_max_pct": step_max,
        "coarse_trip": coarse_trip,
        "trip": trip,
        "xo_read": xo_read,
        "trip_fine": xo_read - onset,
        "landed_code": landed,
        "q_landed": q_landed,
        "trials": len(walked),
        "trials_run": len(trials),
        "vce_max_v": max(trials[code]["vce_max_v"] for code in walked),
        "search_s": search_seconds + landed_seconds,
        "trial_s": trial_seconds,
        "bench_s": time.monotonic() - start,
    }
    return figures


def fine_code_parameter(environ):
    """The fine code that --at fine_code=N hands to a command bench."""
    raws = [environ[key] for key in ("SIGNOFF_FINE_CODE", "SIGNOFF_fine_code") if key in environ]
    if not raws:
        raise BenchError("no fine code: run with --at fine_code=N")
    try:
        code = float(raws[0])
    except ValueError as err:
        raise BenchError(f"fine code {raws[0]!r} is not a number") from err
    if code != int(code) or not 0 <= code < FINE_CODES:
        raise BenchError(f"fine code {raws[0]} is not a code from 0 to {FINE_CODES - 1}")
    return int(code)


def measure_q(bench):
    """Q at one fine code, detector off (the calibration report's runs away from the calibration temperature)."""
    code = fine_code_parameter(os.environ)
    q, seconds = q_at(bench, code)
    return {"fine_code": code, "q": q, "bench_s": seconds}


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1] != "q"):
        print("usage: cal.py [q]", file=sys.stderr)
        return 2
    bench = model.bench_from_environment("cal", Bench)
    if bench is None:
        return 2
    try:
        figures = measure_q(bench) if len(argv) == 2 else measure(bench)
    except (BenchError, spectrum.RecordError) as err:
        print(f"cal: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
