# qbpf

qbpf is a Q-enhanced LC bandpass filter for the receive path of a 2.45 GHz radio on IHP SG13G2. It sits ahead of the mixer and rejects images and blockers. An rsil-degenerated npn pair (Gf) drives a 3 nH differential tank whose inductor has a Q of 8. A cap_cmim divider scales the tank swing by a = 1/3 into a series-diode multi-tanh doublet (Gq, K = 4, N = 2, unit npn13G2 of Nx = 4), whose cross-coupled collectors cancel most of the tank loss. A 6-bit tail DAC sets the loaded Q from the q[5:0] pins, and emitter followers drive a 100 ohm differential load. The linearization follows W. Gao and W. M. Snelgrove, "A Linear Integrated LC Bandpass Filter with Q-Enhancement", IEEE Transactions on Circuits and Systems II, 1998, sections II and III.

The circuits are hand-written SPICE for ngspice, one block a file in `spice/`. The benches in `benches/` are plain ngspice decks.

## Block diagram

```
             cin, rppd bias                       vdd
 inp ──┤├──┬───────────┐                  L 3 nH diff, Q 8 (centre tap)
 inn ──┤├──┼──┐   gf: npn pair + rsil    ┌──────┴──────┐
           │  └──► sg13_hv cascode ─────►│ tp    tank   tn │──► buffer (EF) ──► outp, outn
           │                             │  Ctank (MIM)   │         100 ohm diff load
           │                             └──┬────────┬───┘
           │             qcore              │        │
           │   Ca/Cb divider ◄──────────────┘        │
           │   doublet, collectors cross-coupled ───►┘
           │   tail DAC (6 bit, sg13_hv legs, sg13_lv switches) ◄── q[5:0]
 bias: iref (PTAT) ─► sg13_hv mirror line nb ; rppd string ─► vd, vcas, vb
```

| block | file | contents |
|---|---|---|
| tank | `spice/tank.sp` | inductor model (two 1.5 nH halves with 2.89 ohm each), two anti-parallel cap_cmim, 4.4 kohm rppd damping |
| gf | `spice/gf.sp` | npn13G2 pair (Nx = 2), 682 ohm rsil between the emitters, 0.5 mA sg13_hv tail sinks, sg13_hv cascodes, 1 pF input coupling |
| qcore | `spice/qcore.sp` | Ca 0.8 pF and Cb 1.43 pF per side (Cb to vdd), 20 unit doublet, 10 kohm base feeds from vd, two 6-bit tail DACs of 40 uA LSB |
| buffer | `spice/buffer.sp` | npn13G2 emitter followers (Nx = 5) with 4 mA sg13_hv sinks |
| bias | `spice/bias.sp` | sg13_hv mirror diode with an always-on sg13_lv switch, rppd string for vd, vcas, vb and the switch gate |
| top | `spice/qbpf.sp` | the blocks and their estimated wire loads |

## Results

Schematic simulation with estimated wire loads, from `signoff run signoff/qbpf.toml` as `make check` runs it on the sources of this revision (the runs of the benches named below, at the corners tt, slow_cold and fast_hot of the specification). Each bench searches its own Q = 40 code. No figure here comes from an extracted layout or from a model.

| figure | bench | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| centre frequency f0 (GHz) | ac | 2.440 | 2.328 | 2.569 | 2.30 to 2.60 |
| Q at the chosen code | ac | 41.0 | 41.1 | 41.5 | 36 to 44 |
| Q = 40 code | ac | 31 | 36 | 27 | |
| Q at code 0 | ac | 7.24 | 7.00 | 7.49 | at most 8 |
| highest stable code | ac | 39 | 45 | 34 | |
| Q of the typical code 31 | ac | 41.0 | 26.2 | 93.9 | (datasheet spread) |
| transducer gain (dB) | ac | 11.8 | 11.1 | 12.6 | at least 4 |
| noise figure (dB) | noise | 19.1 | 19.0 | 19.3 | at most 24 |
| IIP3, tones at f0 +- 5 MHz (dBm) | twotone | -9.4 | | | at least -15 (stretch -8) |
| IM3 slope between -34 and -28 dBm | twotone | 2.91 | | | 2.7 to 3.3 |
| step decay ratio, chosen code | step | 0.069 | 0.092 | 0.062 | at most 0.5 |
| step decay ratio, code 31 | step | 0.069 | 0.055 | 0.272 | at most 0.5 |
| largest Vce, power-up and step (V) | step | 0.96 | 1.00 | 0.90 | at most 1.5 |
| largest Vce, tone and blocker (V) | filter | 1.03 | 1.08 | 0.98 | at most 1.5 |
| blocker rejection at 1.1 f0 (dB) | filter | 17.3 | 16.7 | 17.5 | at least 15 |
| power (mW) | filter | 31.8 | 25.9 | 39.4 | at most 40 at tt |

The mismatch rows run ten (Q window) and five (IIP3) fixed seeds at tt. Q at the chosen code stays within 38.1 to 42.5 over the ten seeds, and IIP3 within -9.7 to -7.7 dBm over the five. IIP3 misses the stretch goal of -8 dBm at tt. The SFDR stretch row needs the model, which is not built yet.

Open rows and parts are listed in `signoff/pending`, which continuous integration prints.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| inp, inn | input | AC coupled | RF input, driven from 50 ohm per side |
| outp, outn | output | about vdd - 0.87 V | RF output into 100 ohm differential |
| q[5:0] | input | vddd logic | Q code of the tail DAC, q[5] is the MSB |
| iref | input | about 0.83 V | reference current, 100 uA at 27 C, proportional to absolute temperature, sunk into the pin from vdd |
| vdd | supply | 2.5 V +-5 % | analog supply |
| vddd | supply | 1.2 V +-10 % | logic supply of the code drivers |
| vss | supply | 0 V | ground and substrate |

The code is not trimmed. Codes above the Q = 60 point are outside specified use and may oscillate at fast_hot, where the highest stable code is 34.

## Use

On a fresh machine of the project's kind (ngspice, the SG13G2 kit under `$PDK_ROOT` and `signoff` present), two commands do all the set-up and work:

```
make demo        # the filter at typical: prints f0_ghz, q and gain_db at the Q = 40 code
bash .ci/run     # installs what the tests use, then runs every test and the whole sign-off
```

`make gq` prints the Gq block sweep (doublet conductance against code, divider ratio and cubic term) at every corner. `make probes` regenerates `benches/vce.sp`, the list of npn13G2 collector-emitter probes, from the netlists.

The project needs `signoff`, the sign-off command of this workplace. It runs the benches at every corner and with fixed-seed mismatch and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure is on the pending list.

## Documents

The datasheet, with the Q spread of a fixed code and the main curves, is `doc/datasheet.rst`; `make plots` redraws its plots in `doc/plots/` from the last sign-off run and `make gq`. The design review with its findings and coverage is in `doc/design_review.rst`. Design failures met while building, with their cause and fix, are in `doc/notes/`.
