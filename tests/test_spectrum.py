import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
STEP = 12.5e-12
F1, F2 = 2.435e9, 2.445e9


def record(signal_of_time, length=260e-9):
    time = np.arange(0, length, STEP)
    return time, signal_of_time(time)


def cubic(a1, iip3_volts):
    # y = a1 x - a3 x^3 with the input intercept amplitude iip3_volts per tone
    a3 = 4 * a1 / (3 * iip3_volts ** 2)
    return lambda x: a1 * x - a3 * x ** 3


def tones(amp):
    return lambda t: amp * (np.cos(2 * math.pi * F1 * t) + np.cos(2 * math.pi * F2 * t))


def dbm_to_volts(dbm, ohms=100):
    return math.sqrt(8 * ohms * 10 ** ((dbm - 30) / 10))


def two_levels(system, pins=(-34, -28)):
    records = []
    for pin in pins:
        amp = dbm_to_volts(pin)
        time, vout = record(lambda t: system(tones(amp)(t)))
        time, (vout,) = spectrum.window(time, vout)
        records.append((time, vout))
    return records


def test_amplitude_of_known_tone():
    time, signal = record(lambda t: 0.3 * np.sin(2 * math.pi * F1 * t) + 0.01 * np.cos(2 * math.pi * F2 * t) + 1.2)
    time, (signal,) = spectrum.window(time, signal)
    assert spectrum.amplitude(time, signal, F1) == pytest.approx(0.3, rel=1e-6)
    assert spectrum.amplitude(time, signal, F2) == pytest.approx(0.01, rel=1e-6)
    assert spectrum.amplitude(time, signal, 2.44e9) < 1e-9


def test_iip3_of_cubic_system():
    iip3_dbm = -8.0
    system = cubic(2.5, dbm_to_volts(iip3_dbm))
    iip3, slope = spectrum.twotone(two_levels(system), F1, F2, -34, -28)
    assert iip3 == pytest.approx(iip3_dbm, abs=0.1)
    assert slope == pytest.approx(3.0, abs=0.05)


def test_iip3_gain_does_not_matter():
    iip3_dbm = -12.0
    low = spectrum.twotone(two_levels(cubic(0.5, dbm_to_volts(iip3_dbm))), F1, F2, -34, -28)[0]
    high = spectrum.twotone(two_levels(cubic(5.0, dbm_to_volts(iip3_dbm))), F1, F2, -34, -28)[0]
    assert low == pytest.approx(high, abs=0.05)
    assert low == pytest.approx(iip3_dbm, abs=0.1)


def test_worse_im3_product_is_taken_in_either_order():
    base = two_levels(cubic(2.5, dbm_to_volts(-8.0)))
    results = []
    for freq in (2 * F1 - F2, 2 * F2 - F1):
        spur = [(t, v + 1e-3 * np.cos(2 * math.pi * freq * t)) for t, v in base]
        results.append(spectrum.twotone(spur, F1, F2, -34, -28)[0])
    assert results[0] == pytest.approx(results[1], abs=0.01)
    assert results[0] < -8.0 - 3


def test_fifth_order_slope_is_seen():
    a1 = 2.5
    a5 = a1 / dbm_to_volts(-15) ** 4
    iip3, slope = spectrum.twotone(two_levels(lambda x: a1 * x - a5 * x ** 5), F1, F2, -34, -28)
    assert slope == pytest.approx(5.0, abs=0.2)
    assert not spectrum.SLOPE_RANGE[0] <= slope <= spectrum.SLOPE_RANGE[1]


def test_rejection_sign_and_size():
    f0, fb = 2.44e9, 2.685e9
    time, vin = record(lambda t: 0.01 * np.cos(2 * math.pi * f0 * t) + 0.1 * np.cos(2 * math.pi * fb * t))
    _, vout = record(lambda t: 0.03 * np.cos(2 * math.pi * f0 * t) + 0.03 * np.cos(2 * math.pi * fb * t))
    time, (vout, vin) = spectrum.window(time, vout, vin)
    assert spectrum.rejection(time, vout, vin, f0, fb) == pytest.approx(20.0, abs=0.01)
    assert spectrum.rejection(time, vin, vout, f0, fb) == pytest.approx(-20.0, abs=0.01)


def write_record(path, time, vout, vin):
    np.savetxt(path, np.column_stack([time, vout, time, vin]))


def run_cli(folder, mode):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "spectrum.py"), mode],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def test_cli_twotone(tmp_path):
    system = cubic(2.5, dbm_to_volts(-10.0))
    for name, pin in (("twotone_low.txt", -34), ("twotone_high.txt", -28)):
        time, vin = record(tones(dbm_to_volts(pin)))
        write_record(tmp_path / name, time, system(vin), vin)
    (tmp_path / "tones.txt").write_text(f"{F1} {F2} -34 -28\n")
    result = run_cli(tmp_path, "twotone")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["iip3_dbm"]) == pytest.approx(-10.0, abs=0.1)
    assert float(figures["im3_slope"]) == pytest.approx(3.0, abs=0.05)


def test_cli_missing_record_fails(tmp_path):
    (tmp_path / "tones.txt").write_text(f"{F1} {F2} -34 -28\n")
    result = run_cli(tmp_path, "twotone")
    assert result.returncode != 0
    assert "iip3_dbm" not in result.stdout


def test_cli_garbled_record_fails(tmp_path):
    (tmp_path / "tones.txt").write_text("2.44e9 2.685e9\n")
    (tmp_path / "filter.txt").write_text("0 1 0 x\n" * 100)
    result = run_cli(tmp_path, "filter")
    assert result.returncode != 0
    assert "rejection_db" not in result.stdout


def test_cli_short_record_fails(tmp_path):
    (tmp_path / "tones.txt").write_text("2.44e9 2.685e9\n")
    time = np.arange(0, 50e-9, STEP)
    write_record(tmp_path / "filter.txt", time, np.cos(2e9 * time), np.cos(2e9 * time))
    result = run_cli(tmp_path, "filter")
    assert result.returncode != 0


def test_uneven_time_steps_leave_no_spurs():
    rng = np.random.default_rng(7)
    time = np.concatenate([[0], np.cumsum(rng.uniform(4e-12, 12.5e-12, 40000))])
    time = time[time < 260e-9]
    signal = tones(0.03)(time)
    grid, (resampled,) = spectrum.window(time, signal)
    assert spectrum.amplitude(grid, resampled, F1) == pytest.approx(0.03, rel=1e-4)
    assert spectrum.amplitude(grid, resampled, 2 * F1 - F2) < 0.03 * 1e-5


def test_time_that_does_not_rise_fails():
    time = np.arange(0, 260e-9, STEP)
    time[100] = time[99]
    with pytest.raises(spectrum.RecordError):
        spectrum.window(time, np.cos(2e9 * time))


def test_cli_gives_no_iip3_off_slope(tmp_path):
    a1 = 2.5
    a5 = a1 / dbm_to_volts(-15) ** 4
    for name, pin in (("twotone_low.txt", -34), ("twotone_high.txt", -28)):
        time, vin = record(tones(dbm_to_volts(pin)))
        write_record(tmp_path / name, time, a1 * vin - a5 * vin ** 5, vin)
    (tmp_path / "tones.txt").write_text(f"{F1} {F2} -34 -28\n")
    result = run_cli(tmp_path, "twotone")
    assert result.returncode == 0, result.stderr
    assert "im3_slope = 5." in result.stdout or "im3_slope = 4.9" in result.stdout
    assert "iip3_dbm" not in result.stdout
