#!/usr/bin/env python3
"""Model bench: block runs at one corner, the real-number model built from them,
and the whole transistor filter at its Q = 40 code beside it.

The decks include signoff's header and netlist, and never the listed cells'
own files, because a command bench gets no copies dropped.
"""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "model_tb")
CODES = 64
Q_TARGET = 40
GRID_HZ = spectrum.GRID_HZ
STEPS_PER_PERIOD = 64
SETTLE_S = 60e-9
PIN_LOW, PIN_HIGH = -34, -28
SWEEP_DBM = list(range(-50, -29))
IMPULSE_RECORD_S = 1e-6

# amplitudes (V, differential peak) of the compression runs of each block
AMPLITUDES = {"qcore": (0.05, 0.15), "gf": (0.1, 0.3), "buffer": (0.1, 0.3)}

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Undefined parameter|Unable to open|"
                   r"is not a valid .* line|Too (few|many) parameters|search: error", re.M)


class BenchError(Exception):
    pass


# measurements

def tank_fit(freq, impedance):
    """C, L with its series loss R, and a parallel loss G of a resonator, from its impedance.

    Y = G + jwC + 1/(R + jwL) is fitted over the points within 5 % of the peak by
    Levy's linearisation, Y (R + sL) = c0 + c1 s + c2 s^2 with c0 set to 1, and
    c0 = 1 + G R, c1 = G L + C R, c2 = C L give the elements back.
    """
    freq = np.asarray(freq, float)
    admittance = 1 / np.asarray(impedance, complex)
    peak = int(np.argmax(np.abs(impedance)))
    if peak == 0 or peak == len(freq) - 1:
        raise BenchError("the tank's impedance peaks at the edge of its range")
    near = np.abs(freq / freq[peak] - 1) <= 0.05
    if near.sum() < 5:
        raise BenchError("too few points near the tank's resonance")
    scale = 2 * math.pi * freq[peak]
    s = 1j * freq[near] * 2 * math.pi / scale
    y = admittance[near]
    columns = np.column_stack([y, y * s, -s, -s ** 2])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([np.ones(near.sum()), np.zeros(near.sum())])
    (r_prime, l_prime, c1_prime, c2_prime), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    capacitance = c2_prime / l_prime
    conductance = (c1_prime - capacitance * r_prime) / l_prime
    c0 = 1 / (1 - conductance * r_prime)
    resistance = r_prime * c0
    inductance = l_prime * c0
    # back from the normalised frequency
    capacitance /= scale
    inductance /= scale
    if capacitance <= 0 or inductance <= 0 or resistance < 0 or c0 <= 0:
        raise BenchError("the tank fit gives an element that is not positive")
    fitted = conductance + 1j * 2 * math.pi * freq[near] * capacitance + 1 / (resistance + 1j * 2 * math.pi * freq[near] * inductance)
    error = np.max(np.abs(fitted - y)) / np.max(np.abs(y.real))
    return capacitance, inductance, resistance, conductance, error


def pole_q(c_tank, l_tank, r_tank, g):
    """Q of the poles of G + sC + 1/(R + sL); negative where they lie in the right half plane."""
    return math.sqrt(max(g * r_tank + 1, 0) * c_tank * l_tank) / (g * l_tank + c_tank * r_tank)


def compression(g_small, g_large, a_small, a_large):
    """g0 and g3 of g(A) = g0 (1 - g3 A^2) through two measured points."""
    g3 = (g_small - g_large) / (g_small * a_large ** 2 - g_large * a_small ** 2)
    return g_small / (1 - g3 * a_small ** 2), g3


def inphase(time, signal, freq):
    """Component of signal in phase with sin(2 pi freq t), peak, over a window of whole cycles."""
    return 2 * float(np.mean((signal - np.mean(signal)) * np.sin(2 * math.pi * freq * time)))


def q_table(c_tank, l_tank, r_tank, g_tank, g_code, c_code):
    return [pole_q(c_tank + c, l_tank, r_tank, g_tank + g) for g, c in zip(g_code, c_code)]


def nearest_code(q_values, target=Q_TARGET):
    """The stable code (positive Q) whose Q lies nearest the target; ties go to the lower code."""
    stable = [code for code, q in enumerate(q_values) if q > 0]
    if not stable:
        raise BenchError("no code is stable")
    return min(stable, key=lambda code: (abs(q_values[code] - target), code))


def highest_stable(q_values):
    """The highest code below which every code, itself included, is stable."""
    if q_values[0] <= 0:
        raise BenchError("code 0 is not stable")
    code = 0
    while code + 1 < len(q_values) and q_values[code + 1] > 0:
        code += 1
    return code


def band(freq, magnitude):
    """Peak frequency, 3 dB points and peak of a band-pass magnitude, linear between points."""
    freq = np.asarray(freq, float)
    magnitude = np.asarray(magnitude, float)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise BenchError("the response peaks at the edge of its range")
    threshold = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < threshold)[0]
    above = np.nonzero(magnitude[peak:] < threshold)[0]
    if len(below) == 0 or len(above) == 0:
        raise BenchError("the response has no 3 dB point on one side")
    lo = below[-1]
    hi = peak + above[0]
    f_low = freq[lo] + (threshold - magnitude[lo]) / (magnitude[lo + 1] - magnitude[lo]) * (freq[lo + 1] - freq[lo])
    f_high = freq[hi - 1] + (magnitude[hi - 1] - threshold) / (magnitude[hi - 1] - magnitude[hi]) * (freq[hi] - freq[hi - 1])
    return freq[peak], f_low, f_high, magnitude[peak]


def impulse_response(time, vout, area, step, pad=1 << 22):
    """Frequency response from the output to a triangle of the given area centred at one step.

    The model interpolates its source linearly between ticks, so an impulse of
    area/step at one tick is a triangle of two steps, whose sinc^2 is divided out.
    """
    spectrum_out = np.fft.rfft(vout, pad) * step
    freq = np.fft.rfftfreq(pad, step)
    shift = np.exp(-2j * math.pi * freq * (time[0] - step))
    triangle = np.sinc(freq * step) ** 2
    return freq, spectrum_out * shift / (area * triangle)


def fit_iip3(pins, fund_db, im3_db):
    """IIP3 (dBm) where the fitted 1:1 and 3:1 lines cross, and the IM3 slope of a free fit."""
    pins = np.asarray(pins, float)
    fund_db = np.asarray(fund_db, float)
    im3_db = np.asarray(im3_db, float)
    if len(pins) < 3 or not (len(pins) == len(fund_db) == len(im3_db)):
        raise BenchError("a fit needs at least three levels with a fundamental and an IM3 product each")
    if not np.all(np.isfinite(fund_db)) or not np.all(np.isfinite(im3_db)):
        raise BenchError("a level lacks its fundamental or its IM3 product")
    fund_offset = np.mean(fund_db - pins)
    im3_offset = np.mean(im3_db - 3 * pins)
    slope = np.polyfit(pins, im3_db, 1)[0]
    return (fund_offset - im3_offset) / 2, slope


def tone_amplitude(pin_dbm):
    """Open-circuit differential source amplitude for an available power per tone, 100 ohm source."""
    return math.sqrt(8 * 100 * 10 ** ((pin_dbm - 30) / 10))


def band_noise_volts(freq, density, f_low, f_high):
    """Rms output noise (V) between two frequencies, from a noise density (V/sqrt(Hz)).

    Trapezoids over the density squared, the edges interpolated linearly in the
    density squared. ngspice's own onoise_total integrates each interval as a power
    law and loses the flanks of a GHz resonance to overflow, so the bench integrates
    the spectrum itself.
    """
    try:
        freq = np.asarray(freq, float)
        density = np.asarray(density, float)
    except (TypeError, ValueError) as err:
        raise BenchError(f"the noise spectrum is not numeric: {err}") from err
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise BenchError("the noise spectrum needs at least two points with a density each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise BenchError("the noise spectrum holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise BenchError("the noise spectrum's frequencies do not rise")
    if np.any(density < 0):
        raise BenchError("the noise spectrum holds a negative density")
    if not (math.isfinite(f_low) and math.isfinite(f_high) and f_low < f_high):
        raise BenchError("the band's edges are not in order")
    span = freq[-1] - freq[0]
    slack = 1e-3 * span
    if f_low < freq[0] - slack or f_high > freq[-1] + slack:
        raise BenchError("the band reaches outside the noise spectrum")
    f_low, f_high = max(f_low, freq[0]), min(f_high, freq[-1])
    power = density ** 2
    inside = (freq > f_low) & (freq < f_high)
    grid = np.concatenate([[f_low], freq[inside], [f_high]])
    values = np.interp(grid, freq, power)
    return math.sqrt(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))


def noise_floor_dbm(output_volts, gain_db):
    """Output noise across the 100 ohm load (rms over the band), referred to the input at the midband gain."""
    if not output_volts > 0:
        raise BenchError("the output noise is not positive")
    return 10 * math.log10(output_volts ** 2 / 100 / 1e-3) - gain_db


def sfdr_db(iip3_dbm, floor_dbm):
    return 2 / 3 * (iip3_dbm - floor_dbm)


# parameter file

PARAMETER_NAMES = ["dt", "c_tank", "l_tank", "r_tank", "g_tank", "gm_gf", "g3_gf", "g3_q", "gain_buffer", "g3_buffer"]


def write_parameters(path, values, g_code, c_code, comments):
    with open(path, "w") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        for name in PARAMETER_NAMES:
            handle.write(f"{name} {values[name]:.9e}\n")
        for code, value in enumerate(g_code):
            handle.write(f"g_code{code:02d} {value:.9e}\n")
        for code, value in enumerate(c_code):
            handle.write(f"c_code{code:02d} {value:.9e}\n")


# simulations

class Bench:
    KIND = "model bench"

    def __init__(self, folder, header, netlist, corner):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.corner = corner

    # the last .param of a name wins, so the defaults of the coupling go ahead
    # of the header, which holds signoff's parameters
    def blocks(self):
        return f".param tank_k=0\n.include {self.header}\n.include {self.netlist}\n"

    def fixture(self):
        return (f".include {ROOT}/benches/drive.sp\n" + self.blocks() + f".include {ROOT}/spice/qbpf.sp\n"
                f".include {ROOT}/benches/codes.sp\n")

    def supplies(self):
        return ("vdd vdd 0 {vdd}\nvddd vddd 0 {vddd}\n"
                "bref vdd iref i=100u*(temper+273.15)/300.15*(1 - exp(-max(v(vdd,iref), 0)/50m))\n"
                "xbias iref nb vd vcas vb 0 vdd vddd 0 bias\n")

    def spice(self, name, body):
        deck = os.path.join(self.folder, f"{name}.sp")
        log = os.path.join(self.folder, f"{name}.log")
        with open(deck, "w") as handle:
            handle.write(f"{name}: {self.KIND} at {self.corner}\n{body}\n.end\n")
        start = time.monotonic()
        # messages on stderr go to a file of their own, so that they cannot split a printed line
        with open(log, "w") as handle, open(log[:-4] + ".err", "w") as errors:
            done = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                  stderr=errors, stdin=subprocess.DEVNULL)
        seconds = time.monotonic() - start
        text = open(log).read()
        found = ERROR.search(text + open(log[:-4] + ".err").read())
        if done.returncode != 0 or found:
            reason = found.group(0) if found else f"exit code {done.returncode}"
            raise BenchError(f"ngspice failed on {name}: {reason}; see {log}")
        return text, seconds

    def path(self, name):
        return os.path.join(self.folder, name)

    def load(self, name, columns):
        path = self.path(name)
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as err:
            raise BenchError(f"unreadable {path}: {err}") from err
        if data.shape[1] < columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
            raise BenchError(f"{path} holds no usable table")
        return data

    # the tank with every load, qcore at code 0, driven by a differential current
    def tank(self):
        self.spice("tank", self.fixture() + """vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 dc 0
iinj xdut.tn xdut.tp dc 0 ac 1
.control
save xdut.tp xdut.tn
ac lin 451 2.0e9 2.9e9
let z = v(xdut.tp) - v(xdut.tn)
wrdata tank.txt z
.endc""")
        data = self.load("tank.txt", 3)
        return tank_fit(data[:, 0], data[:, 1] + 1j * data[:, 2])

    # doublet conductance at the tank against code
    def doublet(self, freq):
        text, _ = self.spice("doublet", self.blocks() + self.supplies() + f""".include {ROOT}/benches/codes.sp
.param freq={freq}
vtp tp 0 dc {{vdd}} ac 0.5
vtn tn 0 dc {{vdd}} ac 0.5 180
xcore tp tn vd nb q0 q1 q2 q3 q4 q5 qf0 qf1 kick vdd vddd 0 qcore
.control
save vtp#branch vtn#branch tp tn
setplot const
let code = 0
while code < 64
  alterparam code = $&code
  reset
  ac lin 1 {freq} {freq}
  let y = (i(vtn)-i(vtp))/(2*(v(tp)-v(tn)))
  let g = real(y)
  let b = imag(y)
  echo "doublet_code $&code $&g $&b"
  destroy all
  let code = code + 1
end
.endc""")
        found = {int(code): complex(float(g), float(b))
                 for code, g, b in re.findall(r"^doublet_code (\d+) (\S+) (\S+)$", text, re.M)}
        if sorted(found) != list(range(CODES)):
            raise BenchError("the doublet sweep did not give all 64 codes")
        return [found[code] for code in range(CODES)]

    def compression_runs(self, name, circuit, freq, amplitudes, columns, signal, alter=""):
        """Two transient runs at the given amplitudes; signal(time, data) gives the measured gain."""
        step = 1 / (STEPS_PER_PERIOD * freq)
        stop = 20e-9 + 4 / freq
        runs = []
        for index, amp in enumerate(amplitudes):
            runs.append(f"""{alter}alterparam amp = {amp}
reset
tran {step} {stop} 0 {step}
wrdata {name}_{index}.txt {columns}
destroy all""")
        self.spice(name, self.blocks() + self.supplies() + circuit + f"\n.param freq={freq} amp=0\n"
                   + ".control\n" + "\n".join(runs) + "\n.endc")
        gains = []
        for index in range(len(amplitudes)):
            data = self.load(f"{name}_{index}.txt", 4)
            time_points = data[:, 0]
            traces = [data[:, 2 * k + 1] for k in range(data.shape[1] // 2)]
            grid, traces = spectrum.window(time_points, *traces, length=4 / freq)
            gains.append(signal(grid, traces, amplitudes[index]))
        return compression(gains[0], gains[1], *amplitudes)

    def exposed_top(self):
        """qbpf with its tank nodes brought out as ports, written into the run folder."""
        text = open(os.path.join(ROOT, "spice", "qbpf.sp")).read()
        exposed, count = re.subn(r"(?m)^\.subckt qbpf ", ".subckt qbpf_tank tp tn ", text)
        if count != 1:
            raise BenchError("spice/qbpf.sp has no .subckt qbpf line")
        path = self.path("qbpf_tank.sp")
        with open(path, "w") as handle:
            handle.write(exposed.replace(".ends qbpf", ".ends qbpf_tank"))
        return path

    # The doublet's cubic term in the whole filter. Its even-order currents
    # drive the tank's common mode, which the doublet turns back into
    # differential third-order current, so the tank nodes are driven only
    # differentially and their common mode is left free. The doublet's share is
    # the compression at the Q = 40 code less that at code 0.
    def doublet_cubic(self, freq, code):
        step = 1 / (STEPS_PER_PERIOD * freq)
        stop = 20e-9 + 4 / freq
        amplitudes = AMPLITUDES["qcore"]
        runs = []
        for index, (run_code, amp) in enumerate((c, a) for c in (code, 0) for a in amplitudes):
            runs.append(f"""alterparam code = {run_code}
alterparam amp = {amp}
reset
tran {step} {stop} 0 {step}
wrdata doublet_cubic_{index}.txt i(vtp) i(vtn)
destroy all""")
        self.spice("doublet_cubic", self.blocks() + f".include {self.exposed_top()}\n" + f""".include {ROOT}/benches/codes.sp
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
bref vdd iref i=100u*(temper+273.15)/300.15*(1 - exp(-max(v(vdd,iref), 0)/50m))
xdut tp tn inp inn outp outn q0 q1 q2 q3 q4 q5 qf0 qf1 kick cal_en osc 0 iref vdd vddd 0 qbpf_tank
rsp inp 0 50
rsn inn 0 50
rload outp outn 100
vtp tp common dc 0 sin(0 {{amp/2}} {{freq}})
vtn tn common dc 0 sin(0 {{-amp/2}} {{freq}})
.param freq={freq} amp=0
.save vtp#branch vtn#branch
.control
""" + "\n".join(runs) + "\n.endc")
        conductance = []
        for index, amp in enumerate(amplitudes * 2):
            data = self.load(f"doublet_cubic_{index}.txt", 4)
            grid, (current_p, current_n) = spectrum.window(data[:, 0], data[:, 1], data[:, 3], length=4 / freq)
            conductance.append(inphase(grid, (current_n - current_p) / 2, freq) / amp)
        doublet = [conductance[0] - conductance[2], conductance[1] - conductance[3]]
        return compression(doublet[0], doublet[1], *amplitudes)

    def gf(self, freq):
        circuit = """vsig sig 0 dc 0 sin(0 {amp} {freq})
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50
rsn sn inn 50
vtp tp 0 {vdd}
vtn tn 0 {vdd}
xgf inp inn tp tn vb vcas nb vdd 0 gf
.save vtp#branch vtn#branch"""

        def transconductance(grid, traces, amp):
            return spectrum.amplitude(grid, (traces[1] - traces[0]) / 2, freq) / amp
        return self.compression_runs("gf", circuit, freq, AMPLITUDES["gf"], "i(vtp) i(vtn)", transconductance)

    def buffer(self, freq):
        circuit = """vtp tp 0 dc {vdd} sin({vdd} {amp/2} {freq})
vtn tn 0 dc {vdd} sin({vdd} {-amp/2} {freq})
xbuffer tp tn outp outn nb vdd 0 buffer
rload outp outn 100
.save outp outn"""

        def gain(grid, traces, amp):
            return spectrum.amplitude(grid, traces[0] - traces[1], freq) / amp
        return self.compression_runs("buffer", circuit, freq, AMPLITUDES["buffer"], "v(outp) v(outn)", gain)

    # the whole filter: code search, response and output noise over the 3 dB band
    def filter(self):
        text, _ = self.spice("filter", self.fixture() + f"""vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
vsig sig 0 dc 0 ac 1
.include {ROOT}/benches/search.sp
.control
echo "filter_found $&code40 $&f040 $&q40 $&gain40"
let f_low = f040*(sqrt(1 + 1/(4*q40^2)) - 1/(2*q40))
let f_high = f_low + f040/q40
ac lin 451 2.0e9 2.9e9
let response = v(outp) - v(outn)
wrdata filter_response.txt response
echo "filter_band $&f_low $&f_high"
noise v(outp,outn) vsig lin 101 $&f_low $&f_high
let noise_total = onoise_total
echo "filter_noise_ngspice $&noise_total"
* the spectrum lies in the plot made just before the integrated one
setplot previous
wrdata filter_noise.txt onoise_spectrum
.endc""")
        found = re.findall(r"^filter_found (\S+) (\S+) (\S+) (\S+)$", text, re.M)
        edges = re.findall(r"^filter_band (\S+) (\S+)$", text, re.M)
        if len(found) != 1 or len(edges) != 1:
            raise BenchError("the filter run gave no Q = 40 code or no 3 dB band")
        code, f0, q, gain = (float(value) for value in found[0])
        f_low, f_high = (float(value) for value in edges[0])
        spectrum_table = self.load("filter_noise.txt", 2)
        noise = band_noise_volts(spectrum_table[:, 0], spectrum_table[:, 1], f_low, f_high)
        return int(round(code)), f0, q, gain, noise

    # the transistor two-tone of the twotone bench, on this bench's netlist
    def twotone(self):
        deck = open(os.path.join(ROOT, "benches", "twotone.sp")).read()
        title, body = deck.split("\n", 1)
        fixture_line = ".include $ROOT/benches/fixture.sp"
        if fixture_line not in body:
            raise BenchError("the twotone deck no longer includes the fixture")
        body = body.replace(fixture_line, self.fixture().rstrip("\n")).replace("$ROOT", ROOT)
        body = body.rsplit(".end", 1)[0]
        _, seconds = self.spice("twotone", body)
        f1, f2, pin_low, pin_high, records = spectrum.read_twotone(self.folder)
        iip3, slope = spectrum.twotone(records, f1, f2, pin_low, pin_high)
        return iip3, slope, seconds


def run_model(folder, params, stimulus=None, qtable=None):
    if not os.access(MODEL, os.X_OK):
        raise BenchError(f"the model is not built ({MODEL}); run make model")
    command = [MODEL, f"+params={params}"]
    if stimulus:
        command.append(f"+stimulus={stimulus}")
    if qtable:
        command.append(f"+qtable={qtable}")
    start = time.monotonic()
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    if done.returncode != 0 or "%Error" in done.stdout + done.stderr or "%Fatal" in done.stdout + done.stderr:
        raise BenchError(f"the model failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return seconds


def model_tones(folder, params, code, f1, f2, pin, name, keep=True):
    amp = tone_amplitude(pin)
    stimulus = os.path.join(folder, f"{name}.stim")
    record = os.path.join(folder, f"{name}.txt")
    with open(stimulus, "w") as handle:
        handle.write(f"code {code}\nsettle {SETTLE_S}\nrecord {1 / GRID_HZ}\n"
                     f"tone {f1} {amp}\ntone {f2} {amp}\noutput {record}\n")
    seconds = run_model(folder, params, stimulus=stimulus)
    time_points, vout, _ = spectrum.read_record(record)
    grid, (vout,) = spectrum.window(time_points, vout)
    if not keep:
        os.remove(record)
    return grid, vout, seconds


def bench_from_environment(name, kind=Bench):
    """The bench in signoff's run folder, from the variables that it sets for a command bench."""
    try:
        values = [os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")]
    except KeyError as err:
        print(f"{name}: {err.args[0]} is not set", file=sys.stderr)
        return None
    return kind(*values)


def main():
    bench = bench_from_environment("model")
    if bench is None:
        return 2
    try:
        return measure(bench, bench.corner, bench.folder)
    except (BenchError, spectrum.RecordError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1


def measure(bench, corner, folder):
    # block runs
    c_loaded, l_tank, r_tank, g_loaded, fit_error = bench.tank()
    f0 = 1 / (2 * math.pi * math.sqrt(l_tank * c_loaded))
    admittance = bench.doublet(f0)
    g_code = [y.real for y in admittance]
    c_code = [y.imag / (2 * math.pi * f0) for y in admittance]
    g_tank = g_loaded - g_code[0]
    c_tank = c_loaded - c_code[0]
    code_model = nearest_code(q_table(c_tank, l_tank, r_tank, g_tank, g_code, c_code))

    # the other blocks at the resonance of that code
    c_work = c_tank + c_code[code_model]
    g_work = g_tank + g_code[code_model]
    f_work = math.sqrt((g_work * r_tank + 1) / (c_work * l_tank)) / (2 * math.pi)
    g0_q, g3_q = bench.doublet_cubic(f_work, code_model)
    gm_gf, g3_gf = bench.gf(f_work)
    gain_buffer, g3_buffer = bench.buffer(f_work)

    grid_f0 = GRID_HZ * math.ceil(f0 / GRID_HZ)
    dt = 1 / (STEPS_PER_PERIOD * grid_f0)
    params = os.path.join(folder, "model_params.txt")
    write_parameters(params, {
        "dt": dt, "c_tank": c_tank, "l_tank": l_tank, "r_tank": r_tank, "g_tank": g_tank, "gm_gf": gm_gf,
        "g3_gf": g3_gf, "g3_q": g3_q, "gain_buffer": gain_buffer, "g3_buffer": g3_buffer}, g_code, c_code, [
        f"qbpf model parameters at {corner}, from the model bench's block runs",
        f"g3_q at code {code_model}; the compression run gives g0 = {g0_q:.6e} S there"])

    qfile = os.path.join(folder, "model_q.txt")
    run_model(folder, params, qtable=qfile)
    q_model = np.loadtxt(qfile, ndmin=2)
    if q_model.shape != (CODES, 2):
        raise BenchError(f"{qfile} does not hold a Q for each code")
    q_model = q_model[:, 1]

    # transistors at their own Q = 40 code
    code, f0_transistor, q_transistor, gain_transistor, noise_volts = bench.filter()
    response = bench.load("filter_response.txt", 3)

    # the model's response at that code
    stimulus = os.path.join(folder, "impulse.stim")
    record = os.path.join(folder, "impulse.txt")
    # a small area, because the cubic terms would bend the one large sample of a larger impulse
    area = 1e-15
    with open(stimulus, "w") as handle:
        handle.write(f"code {code}\nsettle 0\nrecord {IMPULSE_RECORD_S}\nimpulse {area}\noutput {record}\n")
    run_model(folder, params, stimulus=stimulus)
    time_points, vout, _ = spectrum.read_record(record)
    freq, model_h = impulse_response(time_points, vout, area, dt)
    window = (freq > 2.0e9) & (freq < 2.9e9)
    f0_model, f_low, f_high, peak = band(freq[window], np.abs(model_h[window]))
    q_model_code = math.sqrt(f_low * f_high) / (f_high - f_low)
    gain_model = 20 * math.log10(2 * peak)

    # model two-tone at the comparison levels, then the sweep
    f_center = GRID_HZ * math.floor(f0_model / GRID_HZ + 0.5)
    f1, f2 = f_center - 5e6, f_center + 5e6
    levels = {}
    model_seconds = 0
    for pin in sorted(set(SWEEP_DBM) | {PIN_LOW, PIN_HIGH}):
        compared = pin in (PIN_LOW, PIN_HIGH)
        grid, vout, seconds = model_tones(folder, params, code, f1, f2, pin, f"model_tones_{pin:+d}", keep=compared)
        levels[pin] = (grid, vout)
        if compared:
            model_seconds += seconds
    iip3_model, slope_model = spectrum.twotone([levels[PIN_LOW], levels[PIN_HIGH]], f1, f2, PIN_LOW, PIN_HIGH)
    sweep = [(pin, *spectrum.tone_levels(*levels[pin], f1, f2)) for pin in SWEEP_DBM]
    iip3_fit, slope_fit = fit_iip3(*zip(*sweep))

    floor = noise_floor_dbm(noise_volts, gain_transistor)
    sfdr = sfdr_db(iip3_fit, floor)

    # data for the datasheet
    np.savetxt(bench.path("model_twotone.txt"), np.array(sweep), fmt="%.4f",
               header=f"model two-tone at code {code}, {corner}: pin_dbm per tone, fundamental_dbv, im3_dbv at the load")
    keep = window & (np.arange(len(freq)) % 64 == 0)
    transistor_gain = 20 * np.log10(2 * np.abs(response[:, 1] + 1j * response[:, 2]))
    model_gain_curve = np.interp(response[:, 0], freq[keep], 20 * np.log10(2 * np.abs(model_h[keep])))
    np.savetxt(bench.path("model_response.txt"), np.column_stack([response[:, 0], model_gain_curve, transistor_gain]),
               fmt="%.6g", header=f"transducer gain at code {code}, {corner}: freq_hz model_db transistor_db")

    figures = {
        "code": code,
        "code_model": code_model,
        "f0_ghz": f0_model / 1e9,
        "q": q_model_code,
        "q_equation": q_model[code],
        "gain_db": gain_model,
        "gain_transistor_db": gain_transistor,
        "gain_error_db": abs(gain_model - gain_transistor),
        "f0_transistor_ghz": f0_transistor / 1e9,
        "q_transistor": q_transistor,
        "q_code0": q_model[0],
        "code_max": highest_stable(q_model),
        "iip3_model_dbm": iip3_model,
        "im3_slope_model": slope_model,
        "iip3_fit_dbm": iip3_fit,
        "im3_slope_fit": slope_fit,
        "noise_floor_dbm": floor,
        "sfdr_db": sfdr,
        "model_time_s": model_seconds,
        "tank_f0_ghz": f0 / 1e9,
        "block_f_ghz": f_work / 1e9,
        "tank_g_ms": g_tank * 1e3,
        "tank_r_ohm": r_tank,
        "tank_fit_error": fit_error,
        "g3_q_per_v2": g3_q,
        "gm_gf_ms": gm_gf * 1e3,
        "g3_gf_per_v2": g3_gf,
        "gain_buffer": gain_buffer,
        "g3_buffer_per_v2": g3_buffer,
    }
    if corner == "tt":
        iip3_transistor, slope_transistor, transistor_seconds = bench.twotone()
        figures |= {
            "iip3_transistor_dbm": iip3_transistor,
            "im3_slope_transistor": slope_transistor,
            "iip3_error_db": abs(iip3_model - iip3_transistor),
            "transistor_time_s": transistor_seconds,
            "time_ratio": transistor_seconds / model_seconds,
        }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
