#!/usr/bin/env python3
"""Runs the benches of qbpf at the crossings outside continuous integration and writes doc/crossings.rst.

usage: crossings.py [--jobs N] [--reuse] [--config FILE] [--out FOLDER] [--doc FILE]
"""

import argparse
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/qbpf.toml"
OUT = "build/crossings"
DOC = "doc/crossings.rst"

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*) =\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"^\s*(\S+:\s*)?error\b", re.IGNORECASE)


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    label: str
    unit: str = ""
    low: float | None = None
    high: float | None = None
    binding: bool = True

    @property
    def limited(self):
        return self.low is not None or self.high is not None


@dataclass(frozen=True)
class Crossing:
    title: str
    text: str
    corners: tuple
    figures: tuple

    def runs(self):
        benches = list(dict.fromkeys(figure.bench for figure in self.figures))
        return [(bench, corner) for corner in self.corners for bench in benches]


@dataclass
class Run:
    bench: str
    corner: str
    command: list
    failure: str | None = None
    figures: dict = field(default_factory=dict)


VCE = dict(unit="V", high=1.5)
DECAY = dict(high=0.5)
AC_AND_STEP = (
    Figure("ac", "f0_ghz", "f0 at the Q = 40 code", "GHz", low=2.30, high=2.60),
    Figure("ac", "q", "Q at the Q = 40 code", low=36, high=44),
    Figure("ac", "code", "Q = 40 code"),
    Figure("ac", "q_fixed", "Q of the typical Q = 40 code"),
    Figure("step", "decay_ratio", "decay ratio, Q = 40 code", **DECAY),
    Figure("step", "decay_ratio_fixed", "decay ratio, typical Q = 40 code", **DECAY),
    Figure("step", "vce_max_v", "largest Vce, power-up and step", **VCE),
)

CROSSINGS = (
    Crossing(
        "Slow and cold at the high supply",
        "The step bench powers the filter up at slow process, -20 C and 2.625 V, where the doublet "
        "bases lag vd the most, and then steps the input.",
        ("slow_cold_high",),
        (
            Figure("step", "vce_max_v", "largest Vce, power-up and step", **VCE),
            Figure("step", "decay_ratio", "decay ratio, Q = 40 code", **DECAY),
            Figure("step", "decay_ratio_fixed", "decay ratio, typical Q = 40 code", **DECAY),
        ),
    ),
    Crossing(
        "Late vddd",
        "The vddd_late bench raises vdd in 100 ns while vddd stays at 0 V for a further 1 us, "
        "then raises vddd in 100 ns and steps the input 400 ns later. While vddd is low the "
        "level shifter of pd holds the filter in power-down.",
        ("tt", "slow_cold", "fast_hot"),
        (
            Figure("vddd_late", "vce_held_max_v", "largest Vce, vddd held at 0 V", **VCE),
            Figure("vddd_late", "vce_max_v", "largest Vce, whole run", **VCE),
            Figure("vddd_late", "decay_ratio", "decay ratio, Q = 40 code", **DECAY),
            Figure("vddd_late", "code", "Q = 40 code"),
        ),
    ),
    Crossing(
        "Slow and hot, fast and cold, at both supply ends",
        "The ac and step benches run at slow process and 85 C and at fast process and -20 C, "
        "each at 2.375 V (vddd 1.08 V) and at 2.625 V (vddd 1.32 V). The passives and the hbt "
        "follow the process.",
        ("slow_hot_low", "slow_hot_high", "fast_cold_low", "fast_cold_high"),
        AC_AND_STEP,
    ),
    Crossing(
        "Passives against the process",
        "The resistors, capacitors and hbt are taken at the corner opposite to the MOS process, "
        "at the supply and temperature of the sign-off corner of that process: ss with bcs at "
        "2.375 V and -20 C, ff with wcs at 2.625 V and 85 C.",
        ("slow_fast_passives", "fast_slow_passives"),
        AC_AND_STEP,
    ),
    Crossing(
        "Power-down",
        "The pd bench starts in power-down, reads the off current and takes vddd to 0 V there. "
        "The edges bench raises pd from normal use, drops it after power-down, and takes vddd to "
        "0 V in normal use; both run at code 33. The wake bench drops pd at the corner's own "
        "Q = 40 code and compares Q 1 us later with a run that never powered down. All three run "
        "at the crossings of process, temperature and supply and with the passives against the "
        "MOS process at fast and hot.",
        ("slow_cold_high", "slow_hot_low", "slow_hot_high", "fast_cold_low", "fast_cold_high",
         "fast_slow_passives"),
        (
            Figure("pd", "off_current_na", "off current", "nA", high=1000),
            Figure("pd", "off_current_novddd_na", "off current, vddd at 0 V", "nA", high=1000),
            Figure("pd", "vce_max_v", "largest Vce in power-down", **VCE),
            Figure("pd", "lv_max_v", "largest voltage on an sg13_lv device in power-down", "V", high=1.6),
            Figure("pd", "vce_max_novddd_v", "largest Vce in power-down, vddd taken away", **VCE),
            Figure("pd", "lv_max_novddd_v", "largest voltage on an sg13_lv device, same run", "V", high=1.6),
            Figure("edges", "vce_max_v", "largest Vce, both edges of pd", **VCE),
            Figure("edges", "lv_max_v", "largest voltage on an sg13_lv device, both edges", "V", high=1.6),
            Figure("edges", "vce_max_novddd_v", "largest Vce, vddd lost in normal use", **VCE),
            Figure("edges", "lv_max_novddd_v", "largest voltage on an sg13_lv device, vddd lost", "V", high=1.6),
            Figure("wake", "wake_q_ratio", "Q 1 us after pd falls over settled Q", low=0.9, high=1.1),
            Figure("wake", "vce_max_v", "largest Vce, wake-up at the Q = 40 code", **VCE),
            Figure("wake", "lv_max_v", "largest voltage on an sg13_lv device, wake-up", "V", high=1.6),
        ),
    ),
    Crossing(
        "Code 63",
        "The code63 bench holds q at 63 through power-up and a 100 mV differential input step "
        "and runs for 700 ns. The swing is taken on the tank (v(xdut.tp) - v(xdut.tn)) over the "
        "last 100 ns and the 100 ns before. Codes above the Q = 60 point are outside specified "
        "use, so these figures are recorded and the Vce limit is shown for reference only.",
        ("tt", "slow_cold", "fast_hot"),
        (
            Figure("code63", "oscillates", "oscillates (1) or not (0)"),
            Figure("code63", "swing_pp_v", "tank swing, 600 to 700 ns", "V"),
            Figure("code63", "swing_before_pp_v", "tank swing, 500 to 600 ns", "V"),
            Figure("code63", "osc_ghz", "oscillation frequency", "GHz"),
            Figure("code63", "vce_max_v", "largest Vce", "V", high=1.5, binding=False),
        ),
    ),
)


# run logs

def parse_log(text):
    """Every "name = number" line of a run log, as raw strings in printed order, and its error lines."""
    figures = {}
    errors = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
        elif ERROR_LINE.match(line):
            errors.append(line.strip())
    return figures, errors


def number(raw):
    try:
        value = float(raw)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def summary_failure(stdout, label):
    """The reason on signoff's line for a run, or None when that line lists figures.

    label is a regular expression for the run's name on the line, such as "ac tt".
    """
    for line in stdout.splitlines():
        match = re.match(rf"{label}: (.*)$", line)
        if match:
            rest = match.group(1).strip()
            # signoff cuts a long list short with "and N more"
            if re.fullmatch(r"(\w+=\S+)(, \w+=\S+)*( and \d+ more)?", rest):
                return None
            return rest or "no figure"
    return "signoff printed no line for this run"


def judge_log(run, text, reason):
    """Figures of a run from the text of its logs, and why it failed: an error in the
    text first, then the reason from signoff's summary line, then no figure at all."""
    run.figures, errors = parse_log(text)
    if errors:
        run.failure = errors[0]
    elif reason:
        run.failure = reason
    elif not run.figures:
        run.failure = "no figure"
    return run


def read_run(run, log_path, stdout):
    if not os.path.isfile(log_path):
        run.failure = "no run log"
        return run
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    return judge_log(run, text, summary_failure(stdout, f"{re.escape(run.bench)} {re.escape(run.corner)}"))


# limits

def margin(figure, value):
    """Distance inside the limit, negative outside it."""
    margins = []
    if figure.low is not None:
        margins.append(value - figure.low)
    if figure.high is not None:
        margins.append(figure.high - value)
    return min(margins)


def judge(figure, run):
    """Value text and result for one figure of one run. A failed run keeps what it printed."""
    if run is None:
        return "", "not run"
    raws = run.figures.get(figure.name)
    if not raws:
        return "", "run failed" if run.failure else "no figure"
    values = [number(raw) for raw in raws]
    if any(value is None for value in values):
        return " ".join(raws), "run failed" if run.failure else "garbled"
    if not figure.limited:
        text = ", ".join(f"{value:.4g}" for value in dict.fromkeys(values))
        result = "recorded"
    else:
        worst = min(values, key=lambda value: margin(figure, value))
        text = f"{worst:.4g}"
        inside = margin(figure, worst) >= 0
        if figure.binding:
            result = "pass" if inside else "fail"
        else:
            result = "within" if inside else "over"
    return text, "run failed" if run.failure else result


def limit_text(figure):
    unit = f" {figure.unit}" if figure.unit else ""
    if figure.low is not None and figure.high is not None:
        text = f"{figure.low:g} to {figure.high:g}{unit}"
    elif figure.high is not None:
        text = f"at most {figure.high:g}{unit}"
    elif figure.low is not None:
        text = f"at least {figure.low:g}{unit}"
    else:
        return ""
    return text if figure.binding else f"{text} (reference)"


LENGTH = {"code63": 4, "vddd_late": 3, "wake": 3, "step": 2, "edges": 2, "ac": 1}
FAILING = {"fail", "run failed", "no figure", "garbled", "not run"}


# document

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return lines


def paragraph(text):
    return textwrap.wrap(text, 100) + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def corner_rows(config):
    rows = []
    for corner in config.get("corner", []):
        passives = "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        vddd = corner.get("params", {}).get("vddd")
        rows.append([corner["name"], corner["process"], passives, f"{corner['vdd']:g}",
                     "" if vddd is None else f"{vddd:g}", f"{corner['temp']:g}"])
    return rows


def load_corners(config_path):
    """Corners of the configuration and of every file that it includes."""
    with open(os.path.join(ROOT, config_path), "rb") as handle:
        config = tomllib.load(handle)
    corners = []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        corners += load_corners(name)
    return corners + config.get("corner", [])


def drawn_cells(path):
    """The cells that a configuration, with what it includes, simulates from a layout."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout") or cell.get("extracted")]
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        drawn += drawn_cells(name)
    return drawn


def library_cells(path):
    """The cells that a configuration, with what it includes, lists in its library."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    cells = list(config.get("library", {}).get("cells", []))
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        cells += [cell for cell in library_cells(name) if cell not in cells]
    return cells


def netlist_words(config_path):
    drawn = drawn_cells(config_path)
    if not drawn:
        return "the schematics with estimated wire loads"
    others = [cell for cell in library_cells(config_path) if cell not in drawn]
    words = f"the extracted layouts of {', '.join(drawn)}"
    if others:
        words += f" and the schematic of {', '.join(others)}"
    return words + ", with estimated wires between the blocks"


def render(runs, config_path, corners):
    """The text of doc/crossings.rst from the finished runs, keyed by (bench, corner)."""
    lines = [
        f".. generated by tools/crossings.py (make crossings) from the runs of {config_path};",
        "   edits here are lost on the next run",
        "",
    ]
    lines += heading("Crossing runs", "=")
    lines += paragraph(
        "The sign-off corners tt, slow_cold and fast_hot move process, passives, supply and temperature "
        "together. The runs below take the benches of qbpf to the crossings between them that those "
        "corners miss. They are too long for continuous integration and are made by ``make crossings``. "
        f"Each is one run of ``signoff sim {config_path} BENCH --corner NAME -j 1 --samples 0`` on "
        f"{netlist_words(config_path)}, with one ngspice thread and without mismatch. The "
        "configuration includes the sign-off configuration, so the cells, options and benches are the "
        "same and only corners and benches are added. The limits are the specification's, and those "
        "of the project's power-down rows for the pd, edges and wake benches. A run that failed or "
        "printed no figure is listed as such and counts as a failure.")

    summary = []
    failed = failures(runs)
    for crossing in CROSSINGS:
        binding = any(figure.binding and figure.limited for figure in crossing.figures)
        if crossing.title in failed:
            summary.append([crossing.title, "fail"])
        else:
            summary.append([crossing.title, "pass" if binding else "recorded"])
    lines += list_table(["crossing", "result"], summary, [70, 30])
    lines.append("")

    lines += heading("Corners", "-")
    lines += list_table(["corner", "process", "res/cap/hbt", "vdd (V)", "vddd (V)", "temp (C)"],
                        corner_rows({"corner": corners}), [20, 10, 15, 10, 10, 10])
    lines.append("")

    for crossing in CROSSINGS:
        lines += heading(crossing.title, "-")
        lines += paragraph(crossing.text)
        rows = []
        notes = []
        for corner in crossing.corners:
            for figure in crossing.figures:
                run = runs.get((figure.bench, corner))
                value, result = judge(figure, run)
                rows.append([corner, figure.label, value, limit_text(figure), result])
        for bench, corner in crossing.runs():
            run = runs.get((bench, corner))
            if run is None:
                notes.append(f"{bench} at {corner} was not run.")
            elif run.failure:
                notes.append(f"{bench} at {corner} failed: ``{run.failure}``.")
        lines += list_table(["corner", "figure", "value", "limit", "result"], rows, [20, 35, 12, 20, 13])
        lines.append("")
        if notes:
            lines += notes + [""]
        commands = sorted({" ".join(runs[key].command) for key in crossing.runs() if key in runs})
        lines += ["Made by::", ""] + [f"   {command}" for command in commands] + [""]
    return "\n".join(lines)


def failures(runs):
    """Crossing titles with a failing figure, each once."""
    failed = []
    for crossing in CROSSINGS:
        for corner in crossing.corners:
            for figure in crossing.figures:
                if judge(figure, runs.get((figure.bench, corner)))[1] in FAILING and crossing.title not in failed:
                    failed.append(crossing.title)
    return failed


# runs

def command(config_path, bench, corner, out):
    return ["signoff", "sim", config_path, bench, "--corner", corner, "-j", "1", "--samples", "0",
            "--out", os.path.join(out, f"{bench}.{corner}")]


def run_signoff(args, stdout_path, label, reuse):
    """Runs one signoff sim, unless reuse, and keeps its output beside its folder.
    Returns that output, or None when there is none."""
    if not reuse:
        started = time.monotonic()
        result = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
        with open(stdout_path, "w") as handle:
            handle.write(result.stdout + result.stderr)
        print(f"{label}: exit {result.returncode} after {time.monotonic() - started:.0f} s", flush=True)
    if not os.path.isfile(stdout_path):
        return None
    with open(stdout_path, errors="replace") as handle:
        return handle.read()


def run_log(folder):
    """The log of a run folder: run.log for a deck, command.log for a command bench."""
    deck = os.path.join(folder, "run.log")
    command_log = os.path.join(folder, "command.log")
    return command_log if not os.path.isfile(deck) and os.path.isfile(command_log) else deck


def simulate(config_path, bench, corner, out, reuse):
    """One signoff sim run in its own folder; its stdout is kept beside that folder."""
    args = command(config_path, bench, corner, out)
    folder = os.path.join(ROOT, out, f"{bench}.{corner}")
    stdout_path = folder + ".out"
    run = Run(bench, corner, args)
    stdout = run_signoff(args, stdout_path, f"{bench} at {corner}", reuse)
    if stdout is None:
        run.failure = "no output from signoff"
        return run
    return read_run(run, run_log(os.path.join(folder, "spec", bench, corner)), stdout)


def sweep_arguments(argv, description, config, out, doc):
    """The options of a sweep over signoff sim runs that writes one report."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--jobs", type=int, default=2, help="runs side by side, one core each")
    parser.add_argument("--reuse", action="store_true", help="read the runs left in --out, run nothing")
    parser.add_argument("--config", default=config)
    parser.add_argument("--out", default=out)
    parser.add_argument("--doc", default=doc)
    return parser.parse_args(argv)


def run_sweep(keys, simulate, args):
    """simulate(config, *key, out, reuse) for every key, args.jobs at a time, in the order given."""
    os.makedirs(os.path.join(ROOT, args.out), exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        return list(pool.map(lambda key: simulate(args.config, *key, args.out, args.reuse), keys))


def main(argv=None):
    args = sweep_arguments(argv, __doc__.splitlines()[0], CONFIG, OUT, DOC)

    # longest benches first, so that the two queues end together
    keys = list(dict.fromkeys(key for crossing in CROSSINGS for key in crossing.runs()))
    keys.sort(key=lambda key: LENGTH.get(key[0], 0), reverse=True)
    started = time.monotonic()
    runs = {(run.bench, run.corner): run for run in run_sweep(keys, simulate, args)}

    with open(os.path.join(ROOT, args.doc), "w") as handle:
        handle.write(render(runs, args.config, load_corners(args.config)))
    print(f"wrote {args.doc}; {len(runs)} runs in {time.monotonic() - started:.0f} s")

    failed = failures(runs)
    for title in failed:
        print(f"crossing failed: {title}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
