import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import cm  # noqa: E402

T_KICK = 5e-9
I_KICK = 200e-6
F_CM = 4.9e9


def record(tau, amp=7e-3, shift=0.58e-3, freq=F_CM, seed=1):
    """A tank common mode at 2.5 V kicked at T_KICK: a shifted level and a ring of time constant tau."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 3e-12, 20000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 35e-9]
    after = np.clip(time - T_KICK, 0, None)
    ring = amp * np.exp(-after / tau) * np.sin(2 * math.pi * freq * after)
    signal = 2.5 + np.where(time >= T_KICK, shift + ring, 0.0)
    return time, signal


def test_known_decay():
    # window peaks at 5 and 20 ns after the kick
    time, signal = record(tau=10e-9)
    ratio, first = cm.decay(time, signal, T_KICK, I_KICK)
    assert ratio == pytest.approx(math.exp(-1.5), rel=0.02)
    assert first == pytest.approx(7e-3, rel=0.05)


def test_growing_ring_reads_above_one():
    # window peaks at 10 and 25 ns after the kick
    time, signal = record(tau=-20e-9, amp=1e-3)
    ratio, _ = cm.decay(time, signal, T_KICK, I_KICK)
    assert ratio == pytest.approx(math.exp(0.75), rel=0.02)


def test_negative_kick_reads_the_same():
    time, signal = record(tau=10e-9)
    mirrored = 5.0 - signal
    assert cm.decay(time, mirrored, T_KICK, -I_KICK)[0] == pytest.approx(cm.decay(time, signal, T_KICK, I_KICK)[0])


def test_decay_below_the_floor_reads_small():
    # gone by 60 dB within 3 ns, with a slow drift of the level and noise below 0.1 uV
    time, signal = record(tau=0.4e-9)
    rng = np.random.default_rng(2)
    signal = signal + 1e-6 * np.exp(-time / 25e-9) + rng.normal(0, 3e-8, len(time))
    ratio, _ = cm.decay(time, signal, T_KICK, I_KICK)
    assert ratio < 0.05


def test_no_response_fails():
    time, signal = record(tau=10e-9, amp=0.0, shift=0.0)
    with pytest.raises(cm.RecordError):
        cm.decay(time, signal, T_KICK, I_KICK)


def test_short_record_fails():
    time, signal = record(tau=10e-9)
    keep = time < T_KICK + 22e-9
    with pytest.raises(cm.RecordError):
        cm.decay(time[keep], signal[keep], T_KICK, I_KICK)


def write_run(folder, time, signal, kick=f"{T_KICK} {I_KICK}\n"):
    np.savetxt(folder / "cm.txt", np.column_stack((time, signal)))
    if kick is not None:
        (folder / "kick.txt").write_text(kick)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "cm.py")], env=env,
                          capture_output=True, text=True)


def test_post_prints_the_ratio(tmp_path):
    write_run(tmp_path, *record(tau=10e-9))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split("decay_ratio = ")[1].split()[0])
    assert value == pytest.approx(math.exp(-1.5), rel=0.02)


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "reversed", "no kick", "bad kick"])
def test_damaged_run_fails(tmp_path, damage):
    time, signal = record(tau=10e-9)
    write_run(tmp_path, time, signal, kick=None if damage == "no kick" else f"{T_KICK} {I_KICK}\n")
    path = tmp_path / "cm.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:5000] + "\n1.0e-9 2.49x\n")
    elif damage == "nan":
        signal[len(signal) // 2] = np.nan
        write_run(tmp_path, time, signal)
    elif damage == "reversed":
        write_run(tmp_path, time[::-1], signal)
    elif damage == "bad kick":
        (tmp_path / "kick.txt").write_text("5e-9\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "decay_ratio" not in done.stdout
