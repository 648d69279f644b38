#!/usr/bin/env python3
"""Runs the cal bench of qbpf over corners, mismatch seeds, the reference current and
temperature outside continuous integration, and writes doc/calibration.rst.

usage: calibration.py [--jobs N] [--reuse | --keep] [--schematic] [--parts LIST] [--config FILE] [--out FOLDER] [--doc FILE]

--parts names the runs to make, of corner, iref, temp, seeds and drift (all by
default); the runs left out stand in the report as not run. --reuse runs nothing
and reads the runs left in --out; --keep reads those whose output is there and
makes the others.
"""

import argparse
import glob
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import list_table, number, paragraph, parse_log, run_signoff  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "calibration/qbpf.toml"
OUT = "build/calibration"
DOC = "doc/calibration.rst"
RATIO_FILE = "rtl/cal_ratio.svh"
SEEDS = 10
CAL_TEMP = 27
DRIFT_K = 40
TEMP_RANGE = (-20, 85)
WINDOW = (36.0, 44.0)        # the specification's Q window
BUDGET = (36.8, 43.2)        # the plan's accuracy budget at the calibration temperature
NOT_RUN = "not run in this report"
PARTS = ("corner", "iref", "temp", "seeds", "drift")
EDGE = 1.0                   # a landing this close to the window's edge calls for a third fine bit


@dataclass
class Run:
    key: tuple
    label: str
    command: list
    temp: float = CAL_TEMP
    failure: str | None = None
    figures: dict = field(default_factory=dict)


# the calibration runs: (kind, value), label, corner, extra arguments, temperature
def calibration_runs():
    runs = [(("corner", corner), f"{corner}", corner, [], temp)
            for corner, temp in (("tt", 27), ("slow_cold", -20), ("fast_hot", 85))]
    runs += [(("iref", scale), f"tt, iref x {scale}", "tt", ["--at", f"iref_scale={scale}"], CAL_TEMP)
             for scale in ("0.97", "1.03")]
    runs += [(("temp", temp), f"tt at {temp} C", "tt", ["--at", f"temp={temp}"], float(temp))
             for temp in ("-20", "85")]
    return runs


def folder_name(key):
    return ".".join(str(part) for part in key)


def signoff_args(config, bench, corner, extra, out, key, schematic, samples=0, jobs=1):
    args = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(jobs), "--samples", str(samples),
            "--out", os.path.join(out, folder_name(key))] + extra
    return args + (["--schematic"] if schematic else [])


def drift_temperatures(temp):
    """The temperatures DRIFT_K either side of a calibration temperature, within the operating range."""
    return [t for t in (temp - DRIFT_K, temp + DRIFT_K) if TEMP_RANGE[0] <= t <= TEMP_RANGE[1]]


# reading runs

def read_figures(run, log_path):
    """Figures of one command bench run from its command.log; a run with an error line,
    no log or no landed Q fails."""
    if not os.path.isfile(log_path):
        run.failure = "no run log"
        return run
    figures, errors = parse_log(open(log_path, errors="replace").read())
    run.figures = figures
    if errors:
        run.failure = errors[0]
    elif not figures:
        run.failure = "no figure"
    return run


def value(run, name):
    if run is None or run.failure:
        return None
    raws = run.figures.get(name, [])
    return number(raws[0]) if len(raws) == 1 else None


def assess(q):
    """Where a landed Q falls: the budget, the window, and within EDGE of the window's edge."""
    if q is None:
        return "no Q"
    notes = []
    if not WINDOW[0] <= q <= WINDOW[1]:
        notes.append("outside 36 to 44")
    elif q < WINDOW[0] + EDGE or q > WINDOW[1] - EDGE:
        notes.append("within 1 of the window's edge")
    if not BUDGET[0] <= q <= BUDGET[1]:
        notes.append("outside the budget")
    return "; ".join(notes) if notes else "inside the budget"


def read_ratio(path):
    found = re.findall(r"CAL_RATIO\s*=\s*8'd(\d+)\s*;", open(path).read())
    if len(found) != 1:
        raise SystemExit(f"calibration: {path} holds no single CAL_RATIO")
    return int(found[0])


# document

def cell(run, name, digits):
    figure = value(run, name)
    if run is not None and run.failure == NOT_RUN:
        return "not run"
    if figure is None:
        return "failed" if run is None or run.failure else "none"
    return f"{figure:.{digits}f}"


def calibration_row(label, temp, run):
    return [label, f"{temp:g}", cell(run, "onset_fine", 0), cell(run, "xo", 2), cell(run, "x40", 2),
            cell(run, "trip_fine", 0), cell(run, "landed_code", 0), cell(run, "q_landed", 2),
            cell(run, "ratio_x40_xo_read", 4), assess(value(run, "q_landed"))]


def render(runs, seeds, drifts, ratio, config, schematic):
    netlist = "every block as a schematic (--schematic)" if schematic else \
        "qcore, gf, the buffer and the bias extracted and the tank and the detector as schematics"
    lines = [f".. generated by tools/calibration.py (make calibration) from the runs of {config};",
             "   edits here are lost on the next run", "",
             "Calibration report", "==================", ""]
    lines += paragraph(
        f"The cal bench runs the power-up calibration on the transistors with the bench in the logic's place: "
        f"a fine ac search for the onset, transient trials from quiet holds two coarse codes below the code "
        f"under test with one held kick edge and osc read 0.5 us after it, coarse codes first from one coarse "
        f"code below the onset, then fine codes from two fine codes below it, and Q at the landed fine code "
        f"(ratio xo_read + 128) >> 8. r = {ratio}/256 = {ratio / 256:.4f} ({RATIO_FILE}), chosen once at tt. "
        f"Each row is one run of ``signoff sim {config} cal --corner CORNER -j 1`` on the sources of this "
        f"revision, with {netlist}; the seeds are ``--samples {SEEDS}`` at tt, the reference ``--at "
        f"iref_scale=S`` and the temperatures ``--at temp=T``. The budget of the plan (Q 36.8 to 43.2 at the "
        f"calibration temperature) and the specification's window (36 to 44) judge each landing; a landing "
        f"within 1 of either edge of the window calls for a third fine bit (LSB / 8).")
    header = ["run", "temperature (C)", "first unstable fine code", "xo", "x40", "trip (fine codes)",
              "landed fine code", "Q landed", "x40 / xo_read", "against the budget"]
    widths = [16, 8, 8, 8, 8, 8, 8, 8, 8, 20]
    rows = [calibration_row(run.label, run.temp, run) for run in runs]
    rows += [calibration_row(run.label, run.temp, run) for run in seeds]
    lines += list_table(header, rows, widths) + [""]
    lines += paragraph(
        f"Q at the landed fine code {DRIFT_K} K either side of the calibration temperature, within -20 to "
        f"85 C, from an ac run of the cal_q bench at that code (``--at temp=T --at fine_code=N``):")
    drift_rows = []
    for run, others in drifts:
        for temp, drift in others:
            q = value(drift, "q")
            q_cal = value(run, "q_landed")
            change = "" if q is None or q_cal is None else f"{100 * (q / q_cal - 1):+.1f}"
            drift_rows.append([run.label, f"{run.temp:g}", f"{temp:g}", cell(run, "landed_code", 0),
                               cell(drift, "q", 2), change])
    lines += list_table(["calibrated", "at (C)", "run at (C)", "landed fine code", "Q", "change (%)"],
                        drift_rows, [16, 8, 8, 8, 8, 8]) + [""]
    failed = failures(runs + seeds + [drift for _, others in drifts for _, drift in others])
    if failed:
        lines += paragraph("Failures: " + "; ".join(failed) + ".")
    return "\n".join(lines) + "\n"


def failures(runs):
    failed = []
    for run in runs:
        if run is None:
            continue
        if run.failure:
            failed.append(f"{run.label} failed: {run.failure}")
            continue
        q = value(run, "q_landed") if "q_landed" in run.figures else value(run, "q")
        if q is None:
            failed.append(f"{run.label} printed no Q")
        elif not WINDOW[0] <= q <= WINDOW[1]:
            failed.append(f"{run.label}: Q {q:.2f} lies outside 36 to 44")
    return failed


# running

def run_one(args, key, label, command, temp, pattern):
    folder = os.path.join(ROOT, args.out, folder_name(key))
    run = Run(key, label, command, temp)
    stdout = run_signoff(command, folder + ".out", label, kept(args, folder))
    if stdout is None:
        run.failure = "no output from signoff"
        return run
    logs = sorted(glob.glob(os.path.join(folder, "spec", pattern, "command.log")))
    if len(logs) != 1:
        run.failure = f"{len(logs)} run logs"
        return run
    return read_figures(run, logs[0])


def kept(args, folder):
    """Whether a run is read from what --out holds rather than made: always with
    --reuse, and with --keep where its output is there."""
    return args.reuse or (args.keep and os.path.isfile(folder + ".out"))


def seed_runs(args):
    """The ten seeds at tt in one signoff sim, as many at once as --jobs allows."""
    key = ("seeds", SEEDS)
    command = signoff_args(args.config, "cal_seeds", "tt", [], args.out, key, args.schematic, SEEDS, args.jobs)
    folder = os.path.join(ROOT, args.out, folder_name(key))
    stdout = run_signoff(command, folder + ".out", f"{SEEDS} seeds at tt", kept(args, folder))
    runs = []
    for seed in range(1, SEEDS + 1):
        run = Run(("seed", seed), f"tt, seed {seed}", command)
        log = os.path.join(folder, "spec", "cal_seeds", f"tt_sample_{seed}", "command.log")
        if stdout is None:
            run.failure = "no output from signoff"
        else:
            read_figures(run, log)
        runs.append(run)
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="runs side by side, one core each")
    parser.add_argument("--reuse", action="store_true", help="read the runs left in --out, run nothing")
    parser.add_argument("--keep", action="store_true", help="read the runs left in --out, make the others")
    parser.add_argument("--schematic", action="store_true", help="every block as a schematic")
    parser.add_argument("--parts", default=",".join(PARTS), help="runs to make, of " + ", ".join(PARTS))
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    args = parser.parse_args(argv)
    parts = set(args.parts.split(","))
    if not parts <= set(PARTS):
        parser.error(f"unknown parts {', '.join(sorted(parts - set(PARTS)))}")
    os.makedirs(os.path.join(ROOT, args.out), exist_ok=True)
    ratio = read_ratio(os.path.join(ROOT, RATIO_FILE))

    plan = calibration_runs()

    def calibrate(item):
        key, label, corner, extra, temp = item
        if key[0] not in parts:
            return Run(key, label, [], temp, failure=NOT_RUN)
        return run_one(args, key, label, signoff_args(args.config, "cal", corner, extra, args.out, key,
                                                      args.schematic), temp, "cal/*")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(calibrate, plan))
    if "seeds" in parts:
        seeds = seed_runs(args)
    else:
        seeds = [Run(("seed", seed), f"tt, seed {seed}", [], failure=NOT_RUN)
                 for seed in range(1, SEEDS + 1)]

    # Q at each landed code 40 K either side of its calibration temperature
    drift_plan = []
    for run, (_, _, corner, extra, temp) in zip(runs, plan):
        landed = value(run, "landed_code")
        if landed is None or "drift" not in parts:
            continue
        others = [extra[k:k + 2] for k in range(0, len(extra), 2) if not extra[k + 1].startswith("temp=")]
        for drift_temp in drift_temperatures(temp):
            key = ("drift",) + run.key + (drift_temp,)
            command = signoff_args(args.config, "cal_q", corner,
                                   sum(others, []) + ["--at", f"temp={drift_temp:g}", "--at", f"fine_code={int(landed)}"],
                                   args.out, key, args.schematic)
            drift_plan.append((run, drift_temp, key, command))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda item: run_one(args, item[2], f"{item[0].label} at {item[1]:g} C", item[3],
                                                  item[1], "cal_q/*"), drift_plan))
    drifts = [(run, [(temp, drift) for (owner, temp, _, _), drift in zip(drift_plan, done) if owner is run])
              for run in runs if any(owner is run for owner, _, _, _ in drift_plan)]

    with open(os.path.join(ROOT, args.doc), "w") as handle:
        handle.write(render(runs, seeds, drifts, ratio, args.config, args.schematic))
    print(f"wrote {args.doc}")
    failed = failures(runs + seeds + done)
    for line in failed:
        print(f"calibration: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
