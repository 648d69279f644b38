import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import walk  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
STEP = 10e-12
TONE_HZ = 2.445e9
RING_HZ = 2.4e9
T_TOP, T_BOTTOM, T_END = 100e-9, 200e-9, 230e-9
CODE40 = 33
VDDD = 1.2


def ringing(time, t_step, tau, amplitude=0.05):
    # 15 ns is a whole number of half periods at 2.4 GHz, so both windows peak on the same phase
    after = np.clip(time - t_step, 0, None)
    return np.where(time >= t_step, amplitude * np.exp(-after / tau) * np.sin(2 * math.pi * RING_HZ * after), 0)


def tone(time, amplitude=0.01, offset=0.004):
    return amplitude * np.cos(2 * math.pi * TONE_HZ * time + 0.7) + offset


def test_tone_removal_gives_the_known_decay():
    time = np.arange(0, 140e-9, STEP)
    vout = tone(time) + ringing(time, T_TOP, tau=5e-9)
    assert walk.decay_ratio(time, vout, T_TOP, TONE_HZ) == pytest.approx(math.exp(-3), rel=1e-6)


def test_drifting_tone_is_removed():
    time = np.arange(0, 140e-9, STEP)
    drift = 1 + 0.01 * (time - T_TOP) / 20e-9
    vout = tone(time, offset=0) * drift + 0.004 + ringing(time, T_TOP, tau=5e-9)
    assert walk.decay_ratio(time, vout, T_TOP, TONE_HZ) == pytest.approx(math.exp(-3), rel=1e-3)


def test_tone_left_in_spoils_the_ratio():
    # fitted at a wrong frequency, the tone stays in and hides the decay
    time = np.arange(0, 140e-9, STEP)
    vout = tone(time) + ringing(time, T_TOP, tau=5e-9)
    assert walk.decay_ratio(time, vout, T_TOP, 2.2e9) > 0.3


def test_growing_ringing_gives_the_reciprocal():
    time = np.arange(0, 140e-9, STEP)
    vout = tone(time) + ringing(time, T_TOP, tau=-5e-9, amplitude=0.001)
    assert walk.decay_ratio(time, vout, T_TOP, TONE_HZ) == pytest.approx(math.exp(3), rel=1e-6)


def test_record_too_short_fails():
    time = np.arange(0, T_TOP + 22e-9, STEP)
    vout = tone(time) + ringing(time, T_TOP, tau=5e-9)
    with pytest.raises(walk.RecordError):
        walk.decay_ratio(time, vout, T_TOP, TONE_HZ)


def code_columns(time, code):
    columns = {}
    for bit in range(walk.BITS):
        level = ((code >> bit) & 1) * VDDD
        columns[f"qa{bit}"] = level
        columns[f"q{bit}"] = level
    return columns


def walk_code(time, code40):
    # up one code a nanosecond from 10 ns, held, down from 130 ns, held at 0
    up = np.clip(np.floor((time - 10e-9) / 1e-9) + 1, 0, code40)
    down = np.clip(code40 - np.floor((time - 130e-9) / 1e-9) - 1, 0, code40)
    return np.where(time < 130e-9, up, np.minimum(up, down)).astype(int)


def write_walk(folder, tau_top, tau_bottom, code=None, settings=None):
    time = np.arange(0, T_END, STEP)
    code = walk_code(time, CODE40) if code is None else code
    columns = {
        "time": time,
        "vout": tone(time) + ringing(time, T_TOP, tau_top) - ringing(time, T_BOTTOM, tau_bottom),
        "vddd": np.full_like(time, VDDD),
        "rst_n": np.where(time > 5e-9, VDDD, 0.0),
        "refused": np.zeros_like(time),
    }
    columns.update(code_columns(time, code))
    names = walk.COLUMNS
    np.savetxt(folder / "walk.txt", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")
    (folder / "walk_settings.txt").write_text(settings or f"{TONE_HZ:g} {T_TOP:g} {T_BOTTOM:g} {CODE40}\n")


@pytest.mark.parametrize("tau_top, tau_bottom", [(5e-9, 2e-9), (2e-9, 5e-9)])
def test_each_end_keeps_its_own_ratio(tmp_path, tau_top, tau_bottom):
    write_walk(tmp_path, tau_top, tau_bottom)
    figures = walk.walk(str(tmp_path))
    assert figures["decay_ratio_top"] == pytest.approx(math.exp(-15e-9 / tau_top), rel=1e-3)
    assert figures["decay_ratio_bottom"] == pytest.approx(math.exp(-15e-9 / tau_bottom), rel=1e-3)
    assert figures["q_code_max"] == CODE40
    assert figures["q_pin_code_max"] == CODE40
    assert figures["q_pin_above_ps"] == 0


def test_script_prints_the_figures(tmp_path):
    write_walk(tmp_path, 5e-9, 2e-9)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "walk.py"), "walk"],
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["decay_ratio_top"]) == pytest.approx(math.exp(-3), rel=1e-3)
    assert float(figures["decay_ratio_bottom"]) == pytest.approx(math.exp(-7.5), rel=1e-3)
    assert figures["q_code_max"] == str(CODE40)


def test_glitch_through_63_is_reported(tmp_path):
    time = np.arange(0, T_END, STEP)
    code = walk_code(time, CODE40)
    code[(time > 52e-9) & (time < 52.1e-9)] = 63
    write_walk(tmp_path, 5e-9, 2e-9, code=code)
    figures = walk.walk(str(tmp_path))
    assert figures["q_code_max"] == 63
    assert figures["q_pin_above_ps"] == pytest.approx(100, abs=STEP * 1e12)


def test_time_above_a_code():
    time = np.array([0, 1, 2, 4, 8, 9]) * 1e-12
    code = np.array([3, 5, 5, 4, 6, 2])
    assert walk.time_above(time, code, 4) == pytest.approx(4e-12, rel=1e-9, abs=0)
    assert walk.time_above(time, code, 3) == pytest.approx(8e-12, rel=1e-9, abs=0)


def test_walk_short_of_the_top_fails(tmp_path):
    time = np.arange(0, T_END, STEP)
    write_walk(tmp_path, 5e-9, 2e-9, code=walk_code(time, CODE40 - 1))
    with pytest.raises(walk.RecordError):
        walk.walk(str(tmp_path))


def test_missing_record_fails(tmp_path):
    write_walk(tmp_path, 5e-9, 2e-9)
    os.remove(tmp_path / "walk.txt")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "walk.py"), "walk"],
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_record_fails(tmp_path):
    write_walk(tmp_path, 5e-9, 2e-9)
    lines = (tmp_path / "walk.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "walk.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(walk.RecordError):
        walk.walk(str(tmp_path))


def test_record_without_a_column_fails(tmp_path):
    write_walk(tmp_path, 5e-9, 2e-9)
    text = (tmp_path / "walk.txt").read_text().replace("vout", "vin", 1)
    (tmp_path / "walk.txt").write_text(text)
    with pytest.raises(walk.RecordError):
        walk.walk(str(tmp_path))


@pytest.mark.parametrize("settings", ["", "2.445e9 1e-7 2e-7\n", "2.445e9 1e-7 2e-7 abc\n", "2.445e9 2e-7 1e-7 33\n"])
def test_garbled_settings_fail(tmp_path, settings):
    write_walk(tmp_path, 5e-9, 2e-9, settings=settings or " ")
    with pytest.raises(walk.RecordError):
        walk.walk(str(tmp_path))


def write_powerup(folder, preset=True, leak=0):
    time = np.arange(0, 400e-9, 20e-12)
    vddd = np.clip((time - 50e-9) / 100e-9, 0, 1) * VDDD
    rst_n = np.where(time > 250e-9, VDDD, 0.0)
    code = np.where((time > 100e-9) & (time < 101e-9), leak, 0)
    columns = {
        "time": time,
        "vout": np.zeros_like(time),
        "vddd": vddd,
        "rst_n": rst_n,
        "refused": np.zeros_like(time),
        "flops_high": np.where(preset & (time < 205e-9), VDDD, 0.0),
    }
    columns.update(code_columns(time, code))
    names = walk.COLUMNS + ["flops_high"]
    np.savetxt(folder / "powerup.txt", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments="")


def test_powerup_code_under_reset(tmp_path):
    write_powerup(tmp_path, leak=0)
    assert walk.powerup(str(tmp_path))["q_code_reset_max"] == 0
    write_powerup(tmp_path, leak=63)
    figures = walk.powerup(str(tmp_path))
    assert figures["q_code_reset_max"] == 63
    assert figures["q_pin_code_reset_max"] == 63


def test_powerup_without_preset_fails(tmp_path):
    write_powerup(tmp_path, preset=False)
    with pytest.raises(walk.RecordError):
        walk.powerup(str(tmp_path))


def test_powerup_without_flops_column_fails(tmp_path):
    write_powerup(tmp_path)
    text = (tmp_path / "powerup.txt").read_text().split("\n")
    header = text[0].split()
    keep = [index for index, name in enumerate(header) if name != "flops_high"]
    rows = [" ".join(line.split()[index] for index in keep) for line in text if line.strip()]
    (tmp_path / "powerup.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(walk.RecordError):
        walk.powerup(str(tmp_path))
