#!/usr/bin/env python3
"""Power-down benches: pd for the off current and the voltages held in power-down,
edges for both edges of pd, and wake for the Q after the filter wakes.

The probes across the sg13_lv devices come from the netlist that signoff hands
over, because the extracted core names its inner nets apart from the schematic.
"""

import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import model  # noqa: E402
import probes  # noqa: E402
import spectrum  # noqa: E402
import walk  # noqa: E402

ROOT = model.ROOT
BenchError = model.BenchError

WAKE_S = 1e-6                    # from the fall of pd to the input step
BASE_S = 5e-9                    # level before the step
COLUMNS = ["vout", "ivdd", "iref_pin", "nb_line", "vd_tap"]


# runs: pd levels (pd_0 until pd_t1, pd_1 until pd_t2, then pd_2), vddd scaled by
# vddd_0 until vddd_t1 and by vddd_1 after it, the window of the off current, the
# step time and the stop time.
# the operating point with vddd at 0 V can fail (every npn13G2 at zero current),
# so the off current without vddd starts from power-down with vddd nominal and
# takes vddd away at 5 ns
STATIC = {
    "off": dict(pd=(1, 1, 1, 1e-6, 2e-6), off=(20e-9, 60e-9), stop=60e-9),
    "off_novddd": dict(pd=(1, 1, 1, 1e-6, 2e-6), vddd=(1, 0, 5e-9), off=(80e-9, 120e-9), stop=120e-9),
}
EDGES = {
    "enter": dict(pd=(0, 1, 1, 10e-9, 2e-6), stop=250e-9),
    "leave": dict(pd=(1, 0, 0, 40e-9, 2e-6), stop=440e-9),
    "lost_vddd": dict(pd=(0, 1, 0, 100e-9, 150e-9), vddd=(1, 0, 10e-9), stop=250e-9),
}
NOMINAL_VDDD = ("off", "enter", "leave")
WAKE = {
    "settled": dict(pd=(0, 0, 0, 1e-6, 2e-6), step=30e-9, stop=60e-9),
    "wake": dict(pd=(1, 0, 0, 40e-9, 2e-6), step=40e-9 + WAKE_S, stop=70e-9 + WAKE_S),
}
# power-down and its edges run at the typical Q = 40 code, which qctl's ceiling
# resets to, with no code search, so that the planted fault that reruns the pd
# bench stays short; the wake bench searches the corner's own Q = 40 code
EDGE_CODE = 33


class Bench(model.Bench):
    KIND = "power-down bench"


class Record:
    """A wrdata table with one time column (wr_singlescale) and named columns."""

    def __init__(self, path, names):
        data = spectrum.load_table(path, 1 + len(names), 10)
        if data.shape[1] != 1 + len(names):
            raise BenchError(f"{path} does not hold {len(names)} columns after its time")
        self.time = data[:, 0]
        if np.any(np.diff(self.time) <= 0):
            raise BenchError(f"{path}: time does not rise")
        self.columns = {name: data[:, k + 1] for k, name in enumerate(names)}


def settle_time(time, values, start, stop, tolerance=0.01):
    """Time from start until a waveform stays within a fraction of its mean over the last 5 ns before stop."""
    final = spectrum.time_mean(time, values, stop - BASE_S, stop)
    if final == 0:
        raise BenchError("the waveform settles to zero, so no relative tolerance applies")
    inside = (time >= start) & (time <= stop)
    outside = inside & (np.abs(values - final) > tolerance * abs(final))
    if not outside.any():
        return 0.0
    return float(time[outside][-1] - start)


def ring_down(time, vout, step):
    """Decay ratio and time constant of the ringing after an input step, with the
    step bench's windows (the walk bench's reading, without its tone); tau = 15 ns /
    ln(early / late)."""
    early, late = walk.step_peaks(time, vout, step)
    if late <= 0:
        raise BenchError("no ringing left 20 to 25 ns after the step")
    span = walk.LATE_S[0] - walk.EARLY_S[0]
    tau = span / math.log(early / late) if early != late else math.inf
    return late / early, tau


def sources():
    """Supplies, the input step and the breakpoint train of the ring-down."""
    return """vdd vdd 0 {vdd}
.param vddd_0=1 vddd_1=1 vddd_t1=1u tstep=1 tring=1
vddd vddd 0 pwl(0 {vddd*vddd_0} {vddd_t1} {vddd*vddd_0} {vddd_t1 + 10n} {vddd*vddd_1})

* 100 mV differential step at the source, 50 ps edge, as in the step bench
vsig sig 0 dc 0 ac 1 pwl(0 0 {tstep} 0 {tstep + 50p} 0.1)

* edges every 10 ps from just before the step on, so that the ring-down is taken at the step
* bench's resolution while the slow wake-up ahead of it runs at larger steps; it drives
* only its own resistor
vbreak ticks 0 pulse(0 1 {tring} 10p 10p 0 20p)
rbreak ticks 0 1k
"""


def run_deck(bench, name, code, run):
    pd_0, pd_1, pd_2, pd_t1, pd_t2 = run["pd"]
    vddd_0, vddd_1, vddd_t1 = run.get("vddd", (1, 1, 1e-6))
    step = run.get("step", 1.0)
    lines = [bench.fixture(), sources(),
             # 1 Tohm from every node to ground: with the fine and kick legs drawn, the
             # operating point in power-down at tt found no solution (NaN from the npn13G2
             # self-heating, every gmin and source step failing), with the detector or
             # without it. The shunts give each node that every off device leaves floating
             # a defined level, and add about 1 nA to the current from vdd (1.04 against
             # 0.10 nA at tt), which the off-current rows count against their limit.
             ".options method=trap rshunt=1e12",
             f".include {ROOT}/benches/vce.sp",
             f".include {bench.path('lv.sp')}",
             ".control",
             f"alterparam code = {code}",
             f"alterparam pd_0 = {pd_0}", f"alterparam pd_1 = {pd_1}", f"alterparam pd_2 = {pd_2}",
             f"alterparam pd_t1 = {pd_t1}", f"alterparam pd_t2 = {pd_t2}",
             f"alterparam vddd_0 = {vddd_0}", f"alterparam vddd_1 = {vddd_1}",
             f"alterparam vddd_t1 = {vddd_t1}",
             f"alterparam tstep = {step}", f"alterparam tring = {step - BASE_S - 1e-9}",
             "reset",
             "save outp outn i(vdd) iref xdut.nb xdut.vd $vce_nodes $lv_nodes",
             f"tran 20p {run['stop']} 0 50p",
             "let vout = v(outp) - v(outn)",
             "let ivdd = -i(vdd)",
             "let iref_pin = v(iref)",
             "let nb_line = v(xdut.nb)",
             "let vd_tap = v(xdut.vd)",
             "set wr_singlescale",
             f"wrdata {name}.txt {' '.join(COLUMNS)}",
             ".endc",
             f".include {ROOT}/benches/vce_max.sp",
             ".control",
             "set largest_pairs = ( $lv_pairs )",
             "set largest_name = lv_max_v",
             ".endc",
             f".include {ROOT}/benches/largest.sp"]
    text, seconds = bench.spice(f"pd_{name}", "\n".join(lines))
    found = {}
    for key in ("vce_max", "lv_max"):
        values = re.findall(rf"^{key}_v = (\S+)$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"the {name} run printed no {key}")
        found[key] = float(values[0])
    record = Record(bench.path(f"{name}.txt"), COLUMNS)
    # a failed operating point becomes a transient one, which may start the run unsettled
    found["op_fallback"] = int("Transient op started" in open(bench.path(f"pd_{name}.err")).read())
    return found, record, seconds


def search(bench):
    text, seconds = bench.spice("pd_search", bench.fixture() + sources() + f"""
.include {ROOT}/benches/search.sp
.control
echo "pd_found $&code40"
.endc""")
    found = re.findall(r"^pd_found (\S+)$", text, re.M)
    if len(found) != 1:
        raise BenchError("the search gave no Q = 40 code")
    return int(round(float(found[0]))), seconds


def probe_file(bench):
    with open(bench.path("lv.sp"), "w") as handle:
        handle.write(probes.lv_probes([bench.netlist, os.path.join(ROOT, "spice", "qbpf.sp")]))


def run_all(bench, runs, code, figures):
    """Every run at one code; the largest Vce and sg13_lv voltage of each go into figures."""
    results, times = {}, {}
    for name, run in runs.items():
        found, record, times[name] = run_deck(bench, name, code, run)
        results[name] = (found, record)
        figures[f"vce_{name}_v"] = found["vce_max"]
        figures[f"lv_{name}_v"] = found["lv_max"]
    figures["op_fallbacks"] = sum(found["op_fallback"] for found, _ in results.values())
    return results, times


def largest(results, names, key):
    return max(results[name][0][key] for name in names)


def split_by_vddd(figures, results):
    """The largest Vce and sg13_lv voltage of the runs with vddd nominal and of the others."""
    nominal = [name for name in results if name in NOMINAL_VDDD]
    others = [name for name in results if name not in NOMINAL_VDDD]
    figures["vce_max_v"] = largest(results, nominal, "vce_max")
    figures["lv_max_v"] = largest(results, nominal, "lv_max")
    figures["vce_max_novddd_v"] = largest(results, others, "vce_max")
    figures["lv_max_novddd_v"] = largest(results, others, "lv_max")


def measure_static(bench):
    probe_file(bench)
    figures = {"code": EDGE_CODE}
    results, times = run_all(bench, STATIC, EDGE_CODE, figures)
    for name, key in (("off", "off_current_na"), ("off_novddd", "off_current_novddd_na")):
        record = results[name][1]
        figures[key] = spectrum.time_mean(record.time, record.columns["ivdd"], *STATIC[name]["off"]) * 1e9
    off = results["off"][1]
    inside = (off.time >= STATIC["off"]["off"][0]) & (off.time <= STATIC["off"]["off"][1])
    figures["iref_off_v"] = float(np.mean(off.columns["iref_pin"][inside]))
    figures["nb_off_v"] = float(np.mean(off.columns["nb_line"][inside]))
    figures["vd_off_v"] = float(np.mean(off.columns["vd_tap"][inside]))
    split_by_vddd(figures, results)
    return figures, times


def measure_edges(bench):
    probe_file(bench)
    figures = {"code": EDGE_CODE}
    results, times = run_all(bench, EDGES, EDGE_CODE, figures)
    split_by_vddd(figures, results)
    return figures, times


def measure_wake(bench):
    probe_file(bench)
    code, seconds = search(bench)
    figures = {"code": code}
    results, times = run_all(bench, WAKE, code, figures)
    times["search"] = seconds
    settled, wake = results["settled"][1], results["wake"][1]
    _, tau_settled = ring_down(settled.time, settled.columns["vout"], WAKE["settled"]["step"])
    ratio_wake, tau_wake = ring_down(wake.time, wake.columns["vout"], WAKE["wake"]["step"])
    # the supply current stands for the tails, which take most of it
    pd_fall = WAKE["wake"]["pd"][3]
    figures["wake_current_ns"] = settle_time(wake.time, wake.columns["ivdd"], pd_fall, WAKE["wake"]["step"]) * 1e9
    figures["settled_tau_ns"] = tau_settled * 1e9
    figures["wake_tau_ns"] = tau_wake * 1e9
    figures["wake_decay_ratio"] = ratio_wake
    figures["wake_q_ratio"] = tau_wake / tau_settled
    figures["vce_max_v"] = largest(results, WAKE, "vce_max")
    figures["lv_max_v"] = largest(results, WAKE, "lv_max")
    return figures, times


BENCHES = {"pd": measure_static, "edges": measure_edges, "wake": measure_wake}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: pd.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = model.bench_from_environment(f"pd {argv[1]}", Bench)
    if bench is None:
        return 2
    try:
        figures, times = BENCHES[argv[1]](bench)
    except (BenchError, spectrum.RecordError, SystemExit) as err:
        print(f"pd {argv[1]}: {err}", file=sys.stderr)
        return 1
    for name, value in times.items():
        figures[f"seconds_{name}"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
