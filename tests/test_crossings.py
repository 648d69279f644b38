import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import crossings  # noqa: E402

STEP_LOG = """search: code 31 q 38.3 stable 1
decay_ratio = 0.0850377
tau_ns = 6.086
code = 34
vce_max_v = {first}
decay_ratio_fixed = 0.0581273
code_fixed = 31
vce_max_v = {second}
mx                  =  9.361087e-01 at=  1.192800e-06
"""
SUMMARY = "step tt: decay_ratio=0.085038, code=34, vce_max_v=1.0183..1.0208\n"
VCE = crossings.Figure("step", "vce_max_v", "largest Vce", "V", high=1.5)
DECAY = crossings.Figure("step", "decay_ratio", "decay ratio", high=0.5)
F0 = crossings.Figure("ac", "f0_ghz", "f0", "GHz", low=2.30, high=2.60)


def run_from(tmp_path, log, summary=SUMMARY, bench="step"):
    path = tmp_path / "run.log"
    if log is not None:
        path.write_text(log)
    run = crossings.Run(bench, "tt", ["signoff", "sim"])
    return crossings.read_run(run, str(path), summary)


def test_known_answer(tmp_path):
    run = run_from(tmp_path, STEP_LOG.format(first="1.0183", second="1.0208"))
    assert run.failure is None
    assert run.figures["code"] == ["34"]
    assert "mx" not in run.figures
    assert crossings.judge(DECAY, run) == ("0.08504", "pass")
    assert crossings.judge(crossings.Figure("step", "code", "code"), run) == ("34", "recorded")


@pytest.mark.parametrize("first, second", [("1.0183", "1.62"), ("1.62", "1.0183")])
def test_largest_vce_in_either_order(tmp_path, first, second):
    run = run_from(tmp_path, STEP_LOG.format(first=first, second=second))
    assert crossings.judge(VCE, run) == ("1.62", "fail")


@pytest.mark.parametrize("values", [("2.31", "2.55"), ("2.55", "2.31")])
def test_window_takes_the_value_nearest_an_edge(tmp_path, values):
    log = "".join(f"f0_ghz = {value}\n" for value in values)
    run = run_from(tmp_path, log, summary="ac tt: f0_ghz=2.31..2.55\n", bench="ac")
    assert crossings.judge(F0, run) == ("2.31", "pass")


@pytest.mark.parametrize("values", [("2.62", "2.35"), ("2.35", "2.62")])
def test_window_fails_above(tmp_path, values):
    log = "".join(f"f0_ghz = {value}\n" for value in values)
    run = run_from(tmp_path, log, summary="ac tt: f0_ghz=2.35..2.62\n", bench="ac")
    assert crossings.judge(F0, run) == ("2.62", "fail")


def test_missing_log_fails(tmp_path):
    run = run_from(tmp_path, None)
    assert run.failure == "no run log"
    assert crossings.judge(VCE, run) == ("", "run failed")


def test_summary_cut_short_lists_figures():
    line = "pd tt: code=33, off_current_na=0.1, vce_max_v=1.19 and 2 more\n"
    assert crossings.summary_failure(line, "pd tt") is None
    assert crossings.summary_failure("pd tt: the command exited with 1 and 2 more\n", "pd tt")


def test_command_bench_log_is_read(tmp_path):
    (tmp_path / "command.log").write_text("off_current_na = 9.1\n")
    assert crossings.run_log(str(tmp_path)) == str(tmp_path / "command.log")
    (tmp_path / "run.log").write_text("vce_max_v = 1.0\n")
    assert crossings.run_log(str(tmp_path)) == str(tmp_path / "run.log")


def test_folder_without_log_names_the_run_log(tmp_path):
    assert crossings.run_log(str(tmp_path)) == str(tmp_path / "run.log")


@pytest.mark.parametrize("line", ["vce_max_v = nan", "vce_max_v = ", "vce_max_v = 1.0.2", "vce_max_v = inf"])
def test_garbled_value_fails(tmp_path, line):
    run = run_from(tmp_path, f"decay_ratio = 0.08\n{line}\n")
    assert crossings.judge(VCE, run)[1] == "garbled"


def test_missing_figure_fails(tmp_path):
    run = run_from(tmp_path, "decay_ratio = 0.08\n")
    assert crossings.judge(VCE, run) == ("", "no figure")


def test_ngspice_error_fails_the_run(tmp_path):
    run = run_from(tmp_path, "decay_ratio = 0.08\nError: RHS \"x + 1\" invalid\nvce_max_v = 1.0\n")
    assert run.failure.startswith("Error:")
    assert crossings.judge(DECAY, run) == ("0.08", "run failed")


def test_signoff_reason_fails_the_run(tmp_path):
    summary = "step tt: ngspice: Error: timestep too small; see run.log\n"
    run = run_from(tmp_path, "decay_ratio = 0.08\n", summary=summary)
    assert run.failure.startswith("ngspice: Error")


def test_failed_run_is_written_as_such(tmp_path):
    runs = {("step", "slow_cold_high"): crossings.Run("step", "slow_cold_high", ["signoff", "sim"], failure="no run log")}
    text = crossings.render(runs, "crossings/qbpf.toml", [])
    first = text.index("Slow and cold at the high supply\n---")
    section = text[first:text.index("Late vddd\n---")]
    assert "run failed" in section
    assert "pass" not in section
    assert "step at slow_cold_high failed" in section
    assert "Late vddd" in crossings.failures(runs)
    assert "Slow and cold at the high supply" in crossings.failures(runs)
