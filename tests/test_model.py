import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import spectrum  # noqa: E402

IDEAL = os.path.join(HERE, "cases", "model_ideal.params")
C_TANK, L_TANK, G_TANK, GM, BUFFER = 1.4e-12, 3e-9, 1e-3, 1e-2, 0.5
F0 = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))
Q0 = math.sqrt(C_TANK / L_TANK) / G_TANK


def parameters(tmp_path, change=None, drop=None, name="case.params"):
    """The ideal resonator's parameter file with some values changed or lines dropped."""
    lines = open(IDEAL).read().splitlines()
    change = change or {}
    out = []
    for line in lines:
        words = line.split()
        if words and words[0] in change:
            line = f"{words[0]} {change[words[0]]}"
        if drop is None or not line.startswith(drop):
            out.append(line)
    path = tmp_path / name
    path.write_text("\n".join(out) + "\n")
    return path


def run_model(tmp_path, params, *args):
    if not os.access(model.MODEL, os.X_OK):
        pytest.fail(f"the model is not built ({model.MODEL}); run make model")
    return subprocess.run([model.MODEL, f"+params={params}", *args], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)


def simulate(tmp_path, params, stimulus_lines, name="run"):
    stimulus = tmp_path / f"{name}.stim"
    record = tmp_path / f"{name}.txt"
    stimulus.write_text("\n".join(stimulus_lines + [f"output {record}"]) + "\n")
    result = run_model(tmp_path, params, f"+stimulus={stimulus}")
    assert result.returncode == 0, result.stdout + result.stderr
    return spectrum.read_record(str(record))


def response(tmp_path, params, code=0, dt=6e-12):
    time, vout, _ = simulate(tmp_path, params, [f"code {code}", "settle 0", "record 1e-6", "impulse 1e-12"],
                             name=f"impulse{code}")
    freq, h = model.impulse_response(time, vout, 1e-12, dt)
    keep = (freq > 2.0e9) & (freq < 2.9e9)
    peak, low, high, top = model.band(freq[keep], np.abs(h[keep]))
    return peak, math.sqrt(low * high) / (high - low), top


def q_table(tmp_path, params):
    path = tmp_path / "q.txt"
    result = run_model(tmp_path, params, f"+qtable={path}")
    assert result.returncode == 0, result.stdout + result.stderr
    return np.loadtxt(path)[:, 1]


# the model against an ideal resonator

def test_ideal_resonator_q_and_gain(tmp_path):
    peak, q, top = response(tmp_path, IDEAL)
    assert q == pytest.approx(Q0, rel=2e-3)
    assert top == pytest.approx(GM / G_TANK * BUFFER, rel=1e-3)
    assert peak == pytest.approx(F0, rel=1e-4)
    assert q_table(tmp_path, IDEAL)[0] == pytest.approx(Q0, rel=1e-6)


def test_negative_doublet_conductance_raises_q(tmp_path):
    # g_code50 = -0.5 mS halves the net loss
    params = parameters(tmp_path, change={"g_code50": "-0.5e-3"})
    _, q, top = response(tmp_path, params, code=50)
    assert q == pytest.approx(2 * Q0, rel=3e-3)
    assert top == pytest.approx(2 * GM / G_TANK * BUFFER, rel=2e-3)
    table = q_table(tmp_path, params)
    assert table[50] == pytest.approx(2 * Q0, rel=1e-6)
    assert table[49] == pytest.approx(Q0, rel=1e-6)


def test_series_loss_and_doublet_capacitance(tmp_path):
    # 2 ohm in series with L adds about R C / L = 0.93 mS of loss; 0.1 pF more lowers f0
    params = parameters(tmp_path, change={"r_tank": "2", "c_code07": "0.1e-12"})
    c = C_TANK + 0.1e-12
    g = G_TANK
    q_expected = math.sqrt((g * 2 + 1) * c * L_TANK) / (g * L_TANK + c * 2)
    table = q_table(tmp_path, params)
    assert table[7] == pytest.approx(q_expected, rel=1e-6)
    peak, q, _ = response(tmp_path, params, code=7)
    assert q == pytest.approx(q_expected, rel=0.02)
    assert peak == pytest.approx(1 / (2 * math.pi * math.sqrt(L_TANK * c)), rel=2e-3)


def test_unstable_code_has_negative_q(tmp_path):
    params = parameters(tmp_path, change={"g_code63": "-2e-3"})
    assert q_table(tmp_path, params)[63] == pytest.approx(-Q0, rel=1e-6)


def test_half_step_moves_nothing(tmp_path):
    coarse = response(tmp_path, IDEAL, dt=6e-12)
    fine_params = parameters(tmp_path, change={"dt": "3e-12"}, name="fine.params")
    fine = response(tmp_path, fine_params, dt=3e-12)
    for a, b in zip(coarse, fine):
        assert a == pytest.approx(b, rel=1e-3)


# compression and IIP3 through the model

def two_tone_iip3(tmp_path, params, pins=(-34, -28)):
    f1, f2 = 2.45e9, 2.46e9
    records = []
    for pin in pins:
        amp = model.tone_amplitude(pin)
        time, vout, _ = simulate(tmp_path, params, ["code 0", "settle 60e-9", "record 200e-9",
                                                    f"tone {f1} {amp}", f"tone {f2} {amp}"], name=f"tones{pin}")
        grid, (vout,) = spectrum.window(time, vout)
        records.append((grid, vout))
    return spectrum.twotone(records, f1, f2, *pins)


@pytest.mark.parametrize("block, g3, iip3_volts", [
    ("g3_gf", 10.0, 1 / math.sqrt(10.0)),
    ("g3_buffer", 1.0, 1 / math.sqrt(1.0) / (GM / G_TANK)),
])
def test_cubic_term_gives_its_iip3(tmp_path, block, g3, iip3_volts):
    # i = g x (1 - 4/3 g3 x^2) has its intercept at a tone amplitude of 1/sqrt(g3);
    # the tank's skirt lowers the IM3 products by about 0.3 dB against the tones
    params = parameters(tmp_path, change={block: str(g3)})
    iip3, slope = two_tone_iip3(tmp_path, params)
    expected = 10 * math.log10(iip3_volts ** 2 / 800 / 1e-3)
    assert slope == pytest.approx(3.0, abs=0.05)
    assert iip3 == pytest.approx(expected, abs=0.4)


def test_positive_g3_compresses(tmp_path):
    amp = 0.1
    out = {}
    for g3 in ("10", "-10"):
        params = parameters(tmp_path, change={"g3_gf": g3}, name=f"g3{g3}.params")
        time, vout, _ = simulate(tmp_path, params, ["code 0", "settle 60e-9", "record 200e-9",
                                                    f"tone 2.45e9 {amp}"], name=f"single{g3}")
        grid, (vout,) = spectrum.window(time, vout)
        out[g3] = spectrum.amplitude(grid, vout, 2.45e9)
    linear = amp * GM / G_TANK * BUFFER
    assert out["10"] == pytest.approx(linear * (1 - 10 * amp ** 2), rel=0.01)
    assert out["-10"] == pytest.approx(linear * (1 + 10 * amp ** 2), rel=0.01)


def test_doublet_cubic_acts_on_tank_voltage(tmp_path):
    # with the doublet cancelling half the loss, its compression raises the net loss
    params = parameters(tmp_path, change={"g_code50": "-0.5e-3", "g3_q": "5"})
    time, vout, _ = simulate(tmp_path, params, ["code 50", "settle 100e-9", "record 200e-9", f"tone {F0} 0.01"])
    grid, (vout,) = spectrum.window(time, vout)
    tank = spectrum.amplitude(grid, vout, F0) / BUFFER
    # fundamental balance: gm A = (G + G50 (1 - g3 V^2)) V
    expected = GM * 0.01
    for _ in range(50):
        expected_v = GM * 0.01 / (G_TANK - 0.5e-3 * (1 - 5 * expected ** 2))
        expected = expected_v
    assert tank == pytest.approx(expected, rel=0.01)
    assert tank < GM * 0.01 / 0.5e-3


# the bench's measurements

def test_fit_iip3_known_lines():
    pins = np.arange(-40, -19)
    iip3, slope = model.fit_iip3(pins, pins + 10.0, 3 * pins + 30.0 - 0.0)
    # the lines meet where pin + 10 = 3 pin + 30, at -10 dBm
    assert iip3 == pytest.approx(-10.0, abs=1e-9)
    assert slope == pytest.approx(3.0, abs=1e-9)


def test_fit_iip3_of_cubic_records():
    a1 = 2.0
    iip3_volts = model.tone_amplitude(-12.0)
    a3 = 4 * a1 / (3 * iip3_volts ** 2)
    f1, f2 = 2.435e9, 2.445e9
    time = np.arange(0, 201e-9, 1 / (64 * 2.44e9))
    levels = []
    for pin in range(-60, -39, 2):
        amp = model.tone_amplitude(pin)
        x = amp * (np.cos(2 * math.pi * f1 * time) + np.cos(2 * math.pi * f2 * time))
        grid, (y,) = spectrum.window(time, a1 * x - a3 * x ** 3)
        levels.append((pin, *spectrum.tone_levels(grid, y, f1, f2)))
    iip3, slope = model.fit_iip3(*zip(*levels))
    assert iip3 == pytest.approx(-12.0, abs=0.1)
    assert slope == pytest.approx(3.0, abs=0.05)


def test_fit_iip3_refuses_bad_input():
    with pytest.raises(model.BenchError):
        model.fit_iip3([-30, -29], [0, 1], [0, 3])
    with pytest.raises(model.BenchError):
        model.fit_iip3([-30, -29, -28], [0, 1, 2], [0, -math.inf, 6])


def test_worse_im3_product_in_either_order():
    f1, f2 = 2.435e9, 2.445e9
    time = np.arange(0, 200e-9, 1 / (64 * 2.44e9))
    grid = time[: int(round(200e-9 * 64 * 2.44e9))]
    base = np.cos(2 * math.pi * f1 * grid) + np.cos(2 * math.pi * f2 * grid)
    low = 1e-3 * np.cos(2 * math.pi * (2 * f1 - f2) * grid) + 2e-3 * np.cos(2 * math.pi * (2 * f2 - f1) * grid)
    high = 2e-3 * np.cos(2 * math.pi * (2 * f1 - f2) * grid) + 1e-3 * np.cos(2 * math.pi * (2 * f2 - f1) * grid)
    for spur in (low, high):
        _, im3 = spectrum.tone_levels(grid, base + spur, f1, f2)
        assert im3 == pytest.approx(20 * math.log10(2e-3), abs=0.05)


def test_nearest_code_in_either_order():
    q = [10.0] * 64
    q[20], q[21] = 38.0, 43.0
    assert model.nearest_code(q) == 20
    q[20], q[21] = 43.0, 38.0
    assert model.nearest_code(q) == 21
    q[21] = -50.0
    assert model.nearest_code(q) == 20
    with pytest.raises(model.BenchError):
        model.nearest_code([-1.0] * 64)


def test_highest_stable_code():
    q = [5.0 + k for k in range(64)]
    q[40] = -100.0
    assert model.highest_stable(q) == 39
    with pytest.raises(model.BenchError):
        model.highest_stable([-1.0] + q[1:])


def test_tank_fit_recovers_elements():
    freq = np.linspace(2.0e9, 2.9e9, 451)
    w = 2 * math.pi * freq
    c, l, r, g = 1.44e-12, 3.0e-9, 5.78, 0.29e-3
    impedance = 1 / (g + 1j * w * c + 1 / (r + 1j * w * l))
    fitted = model.tank_fit(freq, impedance)
    for got, want in zip(fitted[:4], (c, l, r, g)):
        assert got == pytest.approx(want, rel=1e-6)


def test_tank_fit_refuses_a_peak_at_the_edge():
    freq = np.linspace(2.0e9, 2.9e9, 451)
    w = 2 * math.pi * freq
    impedance = 1 / (1e-3 + 1j * w * 1.4e-12 + 1 / (1j * w * 1e-9))
    with pytest.raises(model.BenchError):
        model.tank_fit(freq, impedance)


@pytest.mark.parametrize("small, large", [(0.05, 0.15), (0.15, 0.05)])
def test_compression_in_either_order(small, large):
    g0, g3 = -2.5e-3, 0.45
    g0_fit, g3_fit = model.compression(g0 * (1 - g3 * small ** 2), g0 * (1 - g3 * large ** 2), small, large)
    assert g0_fit == pytest.approx(g0, rel=1e-9)
    assert g3_fit == pytest.approx(g3, rel=1e-9)


def test_inphase_part():
    time = np.arange(0, 4 / 2.44e9, 1 / (64 * 2.44e9))
    signal = -2e-3 * np.sin(2 * math.pi * 2.44e9 * time) + 5e-3 * np.cos(2 * math.pi * 2.44e9 * time)
    assert model.inphase(time, signal, 2.44e9) == pytest.approx(-2e-3, rel=1e-6)


def test_noise_floor_and_sfdr():
    # sqrt(0.1) V rms across 100 ohm is 1 mW, so -20 dBm at the input at 20 dB of gain
    assert model.noise_floor_dbm(math.sqrt(0.1), 20.0) == pytest.approx(-20.0, abs=1e-9)
    assert model.noise_floor_dbm(0.01, 10.0) == pytest.approx(-40.0, abs=1e-9)
    assert model.sfdr_db(-10.0, -85.0) == pytest.approx(50.0)
    with pytest.raises(model.BenchError):
        model.noise_floor_dbm(0.0, 10.0)


def lorentzian_density(freq, area_density, f0, width):
    """Noise density (V/sqrt(Hz)) whose square is A / (1 + (2 (f - f0) / B)^2)."""
    return np.sqrt(area_density / (1 + (2 * (freq - f0) / width) ** 2))


def test_band_noise_of_a_lorentzian():
    # over f0 +- B/2 the Lorentzian integrates to pi A B / 4; onoise_total's power law
    # lost about half of it across a resonance, so 1 % catches any such factor
    a, f0, width = 4e-16, 2.44e9, 61e6
    freq = np.linspace(f0 - width / 2, f0 + width / 2, 101)
    volts = model.band_noise_volts(freq, lorentzian_density(freq, a, f0, width), f0 - width / 2, f0 + width / 2)
    assert volts == pytest.approx(math.sqrt(math.pi * a * width / 4), rel=1e-3)
    # a wider sweep with the band inside it: the edges fall between points
    wide = np.linspace(2.3e9, 2.6e9, 3001)
    volts = model.band_noise_volts(wide, lorentzian_density(wide, a, f0, width), f0 - width / 2, f0 + width / 2)
    assert volts == pytest.approx(math.sqrt(math.pi * a * width / 4), rel=1e-3)
    # a flat density integrates to its square times the width
    assert model.band_noise_volts([1e9, 2e9], [1e-9, 1e-9], 1.2e9, 1.7e9) == pytest.approx(1e-9 * math.sqrt(0.5e9))


def test_band_noise_of_the_rlc_in_the_tool_notes():
    # 1 kohm from an ideal source into 3 nH and 1.4 pF to ground, 2.35 to 2.55 GHz:
    # 44.5 uV from the analytic integral (onoise_total gave 28.7 uV)
    r, l, c = 1e3, 3e-9, 1.4e-12
    freq = np.linspace(2.35e9, 2.55e9, 201)
    w = 2 * math.pi * freq
    z_tank = 1 / (1j * w * c + 1 / (1j * w * l))
    density = np.sqrt(4 * 1.380649e-23 * 300.15 * r) * np.abs(z_tank / (r + z_tank))
    assert model.band_noise_volts(freq, density, 2.35e9, 2.55e9) == pytest.approx(44.5e-6, rel=0.01)


@pytest.mark.parametrize("how", ["empty", "lengths", "nan", "falling", "negative", "outside", "reversed", "text"])
def test_band_noise_refuses_bad_input(how):
    freq = np.linspace(2.4e9, 2.5e9, 11)
    density = np.full(11, 1e-9)
    low, high = 2.42e9, 2.48e9
    if how == "empty":
        freq, density = freq[:1], density[:1]
    elif how == "lengths":
        density = density[:-1]
    elif how == "nan":
        density[3] = np.nan
    elif how == "falling":
        freq = freq[::-1]
    elif how == "negative":
        density[5] = -1e-9
    elif how == "outside":
        high = 2.6e9
    elif how == "reversed":
        low, high = high, low
    elif how == "text":
        density = ["1e-9"] * 10 + ["garbled"]
    with pytest.raises(model.BenchError):
        model.band_noise_volts(freq, density, low, high)


def test_missing_noise_spectrum_fails(tmp_path):
    bench = model.Bench(str(tmp_path), "header", "netlist", "tt")
    with pytest.raises(model.BenchError):
        bench.load("filter_noise.txt", 2)
    (tmp_path / "filter_noise.txt").write_text("2.4e9 1e-9\n2.41e9 garbled\n")
    with pytest.raises(model.BenchError):
        bench.load("filter_noise.txt", 2)


# refused parameter files

@pytest.mark.parametrize("how", ["missing_file", "missing_name", "missing_code", "unparsed", "not_number",
                                 "unknown", "twice", "trailing"])
def test_bad_parameter_file_fails(tmp_path, how):
    params = tmp_path / "bad.params"
    text = open(IDEAL).read()
    if how == "missing_name":
        text = text.replace("g_tank 1e-3\n", "")
    elif how == "missing_code":
        text = text.replace("c_code17 0\n", "")
    elif how == "unparsed":
        text = text.replace("g_tank 1e-3\n", "g_tank\n")
    elif how == "not_number":
        text = text.replace("g_tank 1e-3\n", "g_tank 1e-3x\n")
    elif how == "unknown":
        text += "g_tonk 1\n"
    elif how == "twice":
        text += "g_tank 2e-3\n"
    elif how == "trailing":
        text = text.replace("g_tank 1e-3\n", "g_tank 1e-3 S\n")
    if how != "missing_file":
        params.write_text(text)
    result = run_model(tmp_path, params, f"+qtable={tmp_path / 'q.txt'}")
    assert result.returncode != 0
    assert "Fatal" in result.stdout + result.stderr
    assert not (tmp_path / "q.txt").exists()


def test_no_parameter_plusarg_fails(tmp_path):
    if not os.access(model.MODEL, os.X_OK):
        pytest.fail("the model is not built")
    result = subprocess.run([model.MODEL, f"+qtable={tmp_path / 'q.txt'}"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0


def test_garbled_stimulus_fails(tmp_path):
    stimulus = tmp_path / "bad.stim"
    stimulus.write_text("code 0\nsettle 0\nrecord 1e-9x\noutput out.txt\n")
    result = run_model(tmp_path, IDEAL, f"+stimulus={stimulus}")
    assert result.returncode != 0


def test_bench_without_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
