import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import pd  # noqa: E402

F0 = 2.44e9
STEP = 30e-9


def ringing(tau, amplitude=0.05, base=0.01, stop=60e-9, dt=10e-12):
    time = np.arange(0, stop, dt)
    after = np.clip(time - STEP, 0, None)
    vout = base + np.where(time > STEP, amplitude * np.exp(-after / tau) * np.sin(2 * math.pi * F0 * after), 0)
    return time, vout


def test_ring_down_reads_a_known_decay():
    tau = 40 / (math.pi * F0)
    ratio, measured = pd.ring_down(*ringing(tau), STEP)
    assert measured == pytest.approx(tau, rel=0.02)
    assert ratio == pytest.approx(math.exp(-15e-9 / tau), rel=0.05)


def test_ring_down_tells_twice_the_q():
    slow, fast = 80 / (math.pi * F0), 40 / (math.pi * F0)
    _, tau_slow = pd.ring_down(*ringing(slow), STEP)
    _, tau_fast = pd.ring_down(*ringing(fast), STEP)
    assert tau_slow / tau_fast == pytest.approx(2, rel=0.03)


def test_ring_down_of_growth_is_negative():
    ratio, tau = pd.ring_down(*ringing(-20e-9), STEP)
    assert ratio > 1
    assert tau < 0


def test_ring_down_ignores_the_level_and_sign():
    tau = 5e-9
    _, one = pd.ring_down(*ringing(tau, amplitude=0.05, base=0.3), STEP)
    _, other = pd.ring_down(*ringing(tau, amplitude=-0.05, base=-0.2), STEP)
    assert one == pytest.approx(other, rel=1e-3)


def test_ring_down_without_ringing_fails():
    time = np.arange(0, 60e-9, 10e-12)
    with pytest.raises(pd.spectrum.RecordError):
        pd.ring_down(time, np.zeros_like(time), STEP)


def test_ring_down_on_a_short_record_fails():
    with pytest.raises(pd.spectrum.RecordError):
        pd.ring_down(*ringing(5e-9, stop=45e-9), STEP)


def test_time_mean_of_a_ramp_on_uneven_steps():
    time = np.concatenate([np.linspace(0, 10e-9, 7), np.linspace(10.5e-9, 40e-9, 300)])
    assert pd.spectrum.time_mean(time, 2 * time / 1e-9, 20e-9, 40e-9) == pytest.approx(60, rel=0.01)


def test_time_mean_outside_the_record_fails():
    time = np.linspace(0, 30e-9, 100)
    with pytest.raises(pd.spectrum.RecordError):
        pd.spectrum.time_mean(time, time, 20e-9, 40e-9)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 20001)
    current = 12e-3 * (1 - np.exp(-np.clip(time - 40e-9, 0, None) / 50e-9))
    assert pd.settle_time(time, current, 40e-9, 1e-6) == pytest.approx(50e-9 * math.log(100), rel=0.01)


def test_settle_time_catches_a_late_excursion():
    time = np.linspace(0, 1e-6, 20001)
    current = np.full_like(time, 5e-3)
    current[(time > 700e-9) & (time < 710e-9)] = 6e-3
    assert pd.settle_time(time, current, 40e-9, 1e-6) == pytest.approx(670e-9, abs=1e-9)


def test_time_mean_weights_by_time():
    time = np.array([0, 1e-9, 2e-9, 10e-9])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert pd.spectrum.time_mean(time, values, 0, 10e-9) == pytest.approx(0.85)


def test_settle_time_to_zero_fails():
    time = np.linspace(0, 1e-6, 2001)
    with pytest.raises(pd.BenchError):
        pd.settle_time(time, np.zeros_like(time), 40e-9, 1e-6)


def write_table(path, rows):
    path.write_text("\n".join(" ".join(str(v) for v in row) for row in rows) + "\n")


def test_record_reads_named_columns(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, [(k * 1e-9, 2 * k, -k) for k in range(20)])
    record = pd.Record(str(path), ["vout", "ivdd"])
    assert record.columns["vout"][3] == 6
    assert record.columns["ivdd"][3] == -3


def test_record_missing_fails(tmp_path):
    with pytest.raises(pd.spectrum.RecordError):
        pd.Record(str(tmp_path / "none.txt"), ["vout"])


def test_record_garbled_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1\n1e-9 x\n" * 10)
    with pytest.raises(pd.spectrum.RecordError):
        pd.Record(str(path), ["vout"])


def test_record_with_missing_columns_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, [(k * 1e-9, k) for k in range(20)])
    with pytest.raises(pd.spectrum.RecordError):
        pd.Record(str(path), ["vout", "ivdd"])


def test_record_with_falling_time_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, [((20 - k) * 1e-9, k) for k in range(20)])
    with pytest.raises(pd.BenchError):
        pd.Record(str(path), ["vout"])


def test_record_with_extra_columns_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, [(k * 1e-9, k, k, k) for k in range(20)])
    with pytest.raises(pd.BenchError):
        pd.Record(str(path), ["vout", "ivdd"])


def test_split_by_vddd_takes_the_largest_in_either_order():
    for first, second in ((1.2, 0.9), (0.9, 1.2)):
        results = {"off": ({"vce_max": first, "lv_max": 1.0}, None),
                   "enter": ({"vce_max": second, "lv_max": 1.3}, None),
                   "off_novddd": ({"vce_max": 0.4, "lv_max": 1.1}, None),
                   "lost_vddd": ({"vce_max": 0.95, "lv_max": 0.2}, None)}
        figures = {}
        pd.split_by_vddd(figures, results)
        assert figures == {"vce_max_v": 1.2, "lv_max_v": 1.3, "vce_max_novddd_v": 0.95, "lv_max_novddd_v": 1.1}
