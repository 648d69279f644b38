import math
import os
import subprocess
import sys

import numpy as np
import pytest

from decks import case_text, run_deck

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cal  # noqa: E402

W0C = 1.4e-12 / (3e-9 * 1.4e-12) ** 0.5


def linear_table(codes, intercept, slope):
    """Fine codes whose 1/Q falls linearly, intercept - slope n, negative past the onset."""
    table = {}
    for code in codes:
        inverse = intercept - slope * code
        table[code] = (1 / abs(inverse), int(inverse > 0))
    return table


# continuous codes

def test_continuous_onset_of_a_linear_inverse_q():
    # 1/Q = (170.4 - n) / 1000 crosses zero at 170.4
    table = linear_table(range(160, 176), 0.1704, 0.001)
    assert cal.continuous_onset(table, 171) == pytest.approx(170.4, abs=1e-9)


def test_continuous_onset_refuses_a_stable_onset():
    table = linear_table(range(160, 176), 0.1704, 0.001)
    with pytest.raises(cal.BenchError):
        cal.continuous_onset(table, 170)
    with pytest.raises(cal.BenchError):
        cal.continuous_onset(table, 172)
    del table[170]
    with pytest.raises(cal.BenchError):
        cal.continuous_onset(table, 171)


def test_continuous_q40_of_a_linear_inverse_q():
    # 1/Q = 0.1704 - 0.001 n is 1/40 at n = 145.4
    table = linear_table(range(140, 150), 0.1704, 0.001)
    assert cal.continuous_q40(table) == pytest.approx(145.4, abs=1e-9)


def test_continuous_q40_needs_one_bracket():
    table = linear_table(range(140, 145), 0.1704, 0.001)
    with pytest.raises(cal.BenchError):
        cal.continuous_q40(table)
    table = linear_table([144, 146], 0.1704, 0.001)
    with pytest.raises(cal.BenchError):
        cal.continuous_q40(table)


# Q steps

def steps_table(q_values, first=100):
    return {first + k: (q, 1) for k, q in enumerate(q_values)}


def test_q_steps_known_answer():
    # steps of 2, 3, 2.5 and 3.5 % from Q = 38
    q = [38.0]
    for step in (2, 3, 2.5, 3.5):
        q.append(q[-1] * (1 + step / 100))
    low, high = cal.q_steps(steps_table(q), 102)
    assert low == pytest.approx(2.0)
    assert high == pytest.approx(3.5)


def test_q_steps_worst_in_either_order():
    q = [38.0]
    for step in (3.5, 2.5, 3, 2):
        q.append(q[-1] * (1 + step / 100))
    low, high = cal.q_steps(steps_table(q), 102)
    assert low == pytest.approx(2.0)
    assert high == pytest.approx(3.5)


def test_q_steps_of_a_dead_quarter_leg():
    # qf0 dead: every other step is zero and the others double
    q = [38.0, 38.0, 40.3, 40.3, 42.7]
    low, high = cal.q_steps(steps_table(q), 102)
    assert low == pytest.approx(0.0)
    assert high > 5


def test_q_steps_refuse_a_missing_or_unstable_code():
    q = [38.0, 39.0, 40.0, 41.0, 42.0]
    table = steps_table(q)
    del table[104]
    with pytest.raises(cal.BenchError):
        cal.q_steps(table, 102)
    table = steps_table(q)
    table[101] = (39.0, 0)
    with pytest.raises(cal.BenchError):
        cal.q_steps(table, 102)


# the fine search's printed lines

def test_fine_table_reads_lines():
    text = "fine_code 132 39.5 1\nnoise\nfine_code 133 41.2 1\nfine_code 171 800 0\nfine_code 132 39.5 1\n"
    assert cal.fine_table(text) == {132: (39.5, 1), 133: (41.2, 1), 171: (800.0, 0)}


@pytest.mark.parametrize("text", ["", "fine_code 132 39.5x 1\n", "fine_code 300 39.5 1\n", "fine_code 132 39.5 2\n",
                                  "fine_code 132 39.5 1\nfine_code 132 39.6 1\n", "fine_code 132 nan 1\n"])
def test_fine_table_refuses_garbled_lines(text):
    with pytest.raises(cal.BenchError):
        cal.fine_table(text)


# r and the landing

def test_landed_code_rounds_to_nearest():
    # 198 / 256 of 170 is 131.48
    assert cal.landed_code(198, 170) == 131
    # 199 / 256 of 170 is 132.15
    assert cal.landed_code(199, 170) == 132
    # a half rounds up, as (r x + 128) >> 8 does
    assert cal.landed_code(128, 3) == 2
    for bad in ((0, 170), (256, 170), (198, 0), (198.0, 170)):
        with pytest.raises(cal.BenchError):
            cal.landed_code(*bad)


def test_read_ratio(tmp_path):
    path = tmp_path / "ratio.svh"
    path.write_text("// r\nlocalparam logic [7:0] CAL_RATIO = 8'd198;\n")
    assert cal.read_ratio(str(path)) == 198
    assert 0 < cal.read_ratio() < 256
    for text in ("localparam logic [7:0] CAL_RATIO = 8'd300;\n", "localparam logic [7:0] CAL_RATIO = 8'hc6;\n",
                 "// nothing\n", "localparam logic [7:0] CAL_RATIO = 8'd198;\n" * 2):
        path.write_text(text)
        with pytest.raises(cal.BenchError):
            cal.read_ratio(str(path))
    with pytest.raises(cal.BenchError):
        cal.read_ratio(str(tmp_path / "missing.svh"))


# the trial order

def walk_with(onset, late):
    """The walk against a detector that trips at codes late fine codes past the onset."""
    runs = []

    def trip_of(code, following):
        runs.append((code, following))
        return code + cal.KICK_OFFSET >= onset + late
    return cal.walk(onset, trip_of), runs


def test_walk_trips_coarse_then_fine():
    # onset 171: coarse 152 (168) holds, 156 (172) trips; fine from 152 up, 155 (171) trips
    (coarse, trip, order), _ = walk_with(171, 0)
    assert coarse == 156
    assert trip == 155
    assert order == [152, 156, 152, 153, 154, 155]


def test_walk_names_the_code_it_tests_next():
    # coarse codes step by 4 and fine codes by 1; the bench may run that code beside
    _, runs = walk_with(171, 0)
    assert runs == [(152, 156), (156, 160), (152, 153), (153, 154), (154, 155), (155, 156)]


def test_walk_names_no_code_past_its_ceiling():
    runs = []

    def trip_of(code, following):
        runs.append((code, following))
        return code >= 156
    cal.walk(171, trip_of, ceiling=157)
    assert (156, None) in runs
    assert all(following is None or following <= 157 for _, following in runs)


def test_walk_starts_two_fine_codes_below_the_onset():
    # onset 169: coarse 152 (168) holds, 156 trips; fine starts at 151, two below 153
    (coarse, trip, order), _ = walk_with(169, 1)
    assert coarse == 156
    assert order[2] == 169 - cal.KICK_OFFSET - cal.FINE_MARGIN
    assert trip == 154


def test_walk_of_a_detector_stuck_high_trips_low():
    (coarse, trip, order), _ = walk_with(171, -100)
    assert trip - (171 - cal.KICK_OFFSET) <= -cal.FINE_MARGIN


def test_walk_of_a_dead_detector_fails():
    with pytest.raises(cal.BenchError):
        walk_with(171, 1000)


def test_envelope_reads_the_window():
    time = np.linspace(0, 10e-9, 1001)
    signal = 0.01 * np.sin(2 * math.pi * 2.44e9 * time) * (time > 5e-9) * 3 + 0.01 * np.sin(2 * math.pi * 2.44e9 * time)
    assert cal.envelope(time, signal, 0, 4e-9) == pytest.approx(0.01, rel=0.01)
    assert cal.envelope(time, signal, 6e-9, 10e-9) == pytest.approx(0.04, rel=0.01)
    with pytest.raises(cal.BenchError):
        cal.envelope(time, signal, 20e-9, 30e-9)


# the fine search on an ideal tank: 1/Q = (g0 - n dg / 4) / w0c

def run_fine(tmp_path, dg="0.055m", drop=None):
    text = case_text("fine_rlc.sp", "search.sp").replace("../../benches/fine_search.sp",
                                                         os.path.join(ROOT, "benches", "fine_search.sp"))
    text = text.replace(".param dg=0.055m", f".param dg={dg}")
    if drop:
        text = text.replace(drop, "")
    result, _ = run_deck(tmp_path, text)
    return result


def test_fine_search_on_an_ideal_tank(tmp_path):
    dg = 0.0561e-3
    result = run_fine(tmp_path, dg="0.0561m")
    assert result.returncode == 0, result.stdout[-2000:]
    table = cal.fine_table(result.stdout)
    onset_exact = 4 * 2.94e-3 / dg
    onset = int(cal.re.findall(r"^fine_onset (\S+)$", result.stdout, cal.re.M)[0])
    n40 = int(cal.re.findall(r"^fine_n40 (\S+)$", result.stdout, cal.re.M)[0])
    assert onset == math.ceil(onset_exact)
    # the 1 MHz grid of the ac sweep reads Q of about 2000 to a few per cent
    assert cal.continuous_onset(table, onset) == pytest.approx(onset_exact, abs=0.1)
    x40_exact = 4 * (2.94e-3 - W0C / 40) / dg
    assert cal.continuous_q40(table) == pytest.approx(x40_exact, abs=0.05)
    assert n40 in (math.floor(x40_exact), math.ceil(x40_exact))
    low, high = cal.q_steps(table, n40)
    # dQ/Q = (dg / 4) / g, about 3 to 3.5 % near Q = 40
    g40 = W0C / 40
    assert low == pytest.approx(100 * dg / 4 / (g40 + dg / 2), rel=0.1)
    assert high == pytest.approx(100 * dg / 4 / (g40 - 3 * dg / 8), rel=0.1)


def test_fine_search_without_an_onset_fails(tmp_path):
    # every code stable: no onset to find
    result = run_fine(tmp_path, dg="0.01m")
    assert result.returncode != 0
    assert "fine_onset" not in result.stdout


def test_bench_without_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "cal.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


# a trial's record: time, vout, osc, vddd

def trial_record(tmp_path, osc_at_hold=0.0, osc_at_read=1.2, stop=None, garble=False):
    stop = stop or cal.HOLD_S + cal.WAIT_S
    time = np.arange(0, stop + 1e-12, 20e-12)
    vout = 3.7e-3 * np.sin(2 * math.pi * 2.44e9 * time) * (time > cal.HOLD_S)
    osc = np.where(time < cal.HOLD_S + 1e-9, osc_at_hold, osc_at_read)
    vddd = np.full_like(time, 1.2)
    path = tmp_path / "trial.txt"
    lines = [f"{t:.6e} {v:.6e} {o:.6e} {d:.6e}" for t, v, o, d in zip(time, vout, osc, vddd)]
    if garble:
        lines[len(lines) // 2] = "garbled"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_read_trial_known_levels(tmp_path):
    found = cal.read_trial(trial_record(tmp_path), 151)
    assert found["osc_hold"] is False and found["osc"] is True
    assert found["hold_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["read_v"] == pytest.approx(3.7e-3, rel=0.01)
    found = cal.read_trial(trial_record(tmp_path, osc_at_hold=1.2, osc_at_read=0.0), 151)
    assert found["osc_hold"] is True and found["osc"] is False


def test_read_trial_refuses_short_garbled_or_missing_records(tmp_path):
    with pytest.raises(cal.BenchError):
        cal.read_trial(trial_record(tmp_path, stop=0.3e-6), 151)
    with pytest.raises((cal.BenchError, cal.spectrum.RecordError)):
        cal.read_trial(trial_record(tmp_path, garble=True), 151)
    with pytest.raises((cal.BenchError, cal.spectrum.RecordError)):
        cal.read_trial(str(tmp_path / "missing.txt"), 151)


def test_fine_code_parameter():
    assert cal.fine_code_parameter({"SIGNOFF_FINE_CODE": "131"}) == 131
    assert cal.fine_code_parameter({"SIGNOFF_FINE_CODE": "131.0"}) == 131
    for bad in ({}, {"SIGNOFF_FINE_CODE": "131.5"}, {"SIGNOFF_FINE_CODE": "256"}, {"SIGNOFF_FINE_CODE": "x"}):
        with pytest.raises(cal.BenchError):
            cal.fine_code_parameter(bad)
