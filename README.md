# qbpf

qbpf is a Q-enhanced LC bandpass filter for the receive path of a 2.45 GHz radio on IHP SG13G2. It sits ahead of the mixer and rejects images and blockers. An rsil-degenerated npn pair (Gf) drives a 3 nH differential tank whose inductor has a Q of 8. A cap_cmim divider scales the tank swing by a = 0.30 into a series-diode multi-tanh doublet (Gq, K = 4, N = 2, unit npn13G2 of Nx = 4), whose cross-coupled collectors cancel most of the tank loss. A 6-bit tail DAC sets the loaded Q from the q[5:0] pins, and emitter followers drive a 100 ohm differential load. A high level on pd stops every current from vdd. The linearization follows W. Gao and W. M. Snelgrove, "A Linear Integrated LC Bandpass Filter with Q-Enhancement", IEEE Transactions on Circuits and Systems II, 1998, sections II and III.

The circuits are hand-written SPICE for ngspice, one block a file in `spice/`. The benches in `benches/` are plain ngspice decks, apart from the model, power-down and calibration (cal) benches, which are Python commands that write and run their decks. Every block but the tank is also drawn, each by a klayout.db script of its own from the kit's PCells: qcore, the doublet with its tail DAC, code drivers, divider and base resistors (`layout/qcore.py`, with the DAC in `layout/qcore_dac.py`), gf (`layout/gf.py`), the buffer (`layout/buffer.py`) and the bias (`layout/bias.py`), the last three on the drawing primitives of `layout/draw.py`. Every filter bench simulates their extractions. The tank (inductor, tank capacitor, damping and common-mode network) stays a schematic, outside the drawn blocks, and the datasheet's integration section says what the integrator draws.

## Block diagram

```
             cin, rppd bias                       vdd
 inp ──┤├──┬───────────┐                  L 3 nH diff, Q 8 (centre tap)
 inn ──┤├──┼──┐   gf: npn pair + rsil    ┌──────┴──────┐
           │  └──► sg13_hv cascode ─────►│ tp    tank   tn │──► buffer (EF) ──► outp, outn
           │                             │  Ctank (MIM)   │         100 ohm diff load
           │                             └──┬────────┬───┘
           │             qcore (drawn)      │        │
           │   Ca/Cb divider ◄──────────────┘        │
           │   doublet, collectors cross-coupled ───►┘
           │   tail DAC (6 bit, sg13_hv legs, sg13_lv switches, drivers) ◄── q[5:0]
 bias: iref (PTAT) ─► sg13_hv mirror line nb ; rppd string ─► vd, vcas, vb
       pd ─► level shifter ─► iref switch, nb clamp, string foot switch
```

| block | file | contents |
|---|---|---|
| tank | `spice/tank.sp` | inductor model (two halves of 1.5 nH / (1 + k) with 2.89 ohm each, coupled by k), two anti-parallel 9.51 um cap_cmim, 4.0 kohm rppd damping, and a common-mode damping network of 1.5 pF cap_cmim from each node to a shared node with 20 ohm of rppd to vdd |
| gf | `spice/gf.sp`, `layout/gf.py` | npn13G2 pair (Nx = 2), about 1.16 kohm of rsil between the emitters, 0.5 mA sg13_hv tail sinks, sg13_hv cascodes, 1 pF input coupling |
| qcore | `spice/qcore.sp`, `layout/qcore.py` | Ca 4 and Cb 8 unit MIMs of 0.2 pF per side (Cb to vdd), 20 unit doublet, 10 kohm base feeds from vd, two 6-bit tail DACs of 40 uA LSB with every leg in two halves, fine legs of LSB / 4 and LSB / 2 on each tail (qf0, qf1), a kick leg of 8 LSB on tail a with a dummy that never conducts on tail b, a two-inverter driver for each bit on vddd |
| buffer | `spice/buffer.sp`, `layout/buffer.py` | npn13G2 emitter followers (Nx = 5) with 4 mA sg13_hv sinks |
| bias | `spice/bias.sp`, `layout/bias.py` | sg13_hv mirror diode behind an sg13_hv switch at the iref pin, an always-on sg13_lv switch gated from vddd, rppd string for vd, vcas and vb with an sg13_hv switch at its foot, an sg13_hv clamp on nb, and a level shifter from vddd to vdd for pd that holds power-down while vddd is low |
| det | `spice/det.sp` | oscillation detector for Q calibration, not drawn yet: cascoded npn13G2 pair (about 6 at f0) on outp and outn, two peak followers against a replica on the common mode, an sg13_hv comparator and a current-mode level shift to osc on vddd; biased from nb only while cal_en is high and pd low |
| top | `spice/qbpf.sp` | the blocks and the estimated wires between them, the tank and the pads |

## Results

The extracted rows come from `signoff sim signoff/qbpf.toml BENCH --corner CORNER --samples 0`, run on the sources of this revision with qcore, gf, the buffer and the bias simulated from their extracted layouts, the detector and the tank as schematics, and the wires between blocks as estimates; the calibration parts are idle (qf = 0, kick and cal_en low) in every bench but cal. These are the runs that the sign-off run of `make check` repeats. The schematic rows come from the same command with `--schematic`, with every block as a schematic, on the revision before the calibration parts (commit 3dceb83), apart from the cal bench's rows, which ran on this one; the others were not run again on the schematic. Each bench searches its own Q = 40 code. The model rows compare the real-number model, whose parameters the model bench takes from block simulations at the same corner, with the transistors. The tank runs with its inductor halves uncoupled (k = 0), which gives the lowest IIP3 of the couplings from 0 to 0.75 (coupling report).

| figure | bench | netlist | run | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|---|---|
| centre frequency f0 (GHz) | ac | extracted | signoff sim | 2.444 | 2.335 | 2.569 | 2.30 to 2.60 |
| centre frequency f0 (GHz) | ac | schematic | signoff sim --schematic | 2.472 | 2.360 | 2.603 | 2.30 to 2.60 |
| Q at the Q = 40 code | ac | extracted | signoff sim | 39.1 | 41.0 | 40.8 | 36 to 44 |
| Q at the Q = 40 code | ac | schematic | signoff sim --schematic | 39.8 | 38.3 | 40.5 | 36 to 44 |
| Q = 40 code | ac | extracted | signoff sim | 32 | 38 | 28 |  |
| Q = 40 code | ac | schematic | signoff sim --schematic | 33 | 38 | 29 |  |
| Q at code 0 | ac | extracted | signoff sim | 7.21 | 6.98 | 7.46 | at most 8 |
| Q at code 0 | ac | schematic | signoff sim --schematic | 7.24 | 7.01 | 7.48 | at most 8 |
| highest stable code | ac | extracted | signoff sim | 41 | 48 | 36 | Q of 60 reachable |
| highest stable code | ac | schematic | signoff sim --schematic | 42 | 48 | 36 | Q of 60 reachable |
| Q of the typical code 33 | ac | extracted | signoff sim | 43.6 | 27.6 | 103.2 |  |
| Q of the typical code 33 | ac | schematic | signoff sim --schematic | 39.8 | 25.9 | 85.3 |  |
| transducer gain (dB) | ac | extracted | signoff sim | 9.5 | 9.1 | 10.6 | at least 4 |
| transducer gain (dB) | ac | schematic | signoff sim --schematic | 9.4 | 8.3 | 10.3 | at least 4 |
| tank voltage gain | ac | extracted | signoff sim | 1.98 | 1.96 | 2.19 | about 1 to 3.8 |
| tank voltage gain | ac | schematic | signoff sim --schematic | 1.96 | 1.79 | 2.12 | about 1 to 3.8 |
| noise figure (dB) | noise | extracted | signoff sim | 21.03 | 21.01 | 21.18 | at most 24 |
| noise figure (dB) | noise | schematic | signoff sim --schematic | 21.40 | 21.27 | 21.57 | at most 24 |
| IIP3, tones at f0 +- 5 MHz (dBm) | twotone | extracted | signoff sim | -6.75 |  |  | at least -15 (stretch -8) |
| IIP3, tones at f0 +- 5 MHz (dBm) | twotone | schematic | signoff sim --schematic | -5.28 |  |  | at least -15 (stretch -8) |
| IM3 slope, -34 to -28 dBm | twotone | extracted | signoff sim | 2.93 |  |  | 2.7 to 3.3 |
| IM3 slope, -34 to -28 dBm | twotone | schematic | signoff sim --schematic | 2.99 |  |  | 2.7 to 3.3 |
| step decay ratio, Q = 40 code | step | extracted | signoff sim | 0.061 | 0.085 | 0.059 | at most 0.5 |
| step decay ratio, Q = 40 code | step | schematic | signoff sim --schematic | 0.064 | 0.076 | 0.054 | at most 0.5 |
| step decay ratio, code 33 | step | extracted | signoff sim | 0.078 | 0.049 | 0.310 | at most 0.5 |
| step decay ratio, code 33 | step | schematic | signoff sim --schematic | 0.064 | 0.048 | 0.233 | at most 0.5 |
| largest Vce, power-up and step (V) | step | extracted | signoff sim | 0.94 | 1.05 | 0.89 | at most 1.5 |
| largest Vce, power-up and step (V) | step | schematic | signoff sim --schematic | 0.94 | 0.99 | 0.89 | at most 1.5 |
| common-mode decay ratio after a kick | cm | extracted | signoff sim | 0.012 | 0.012 | 0.010 | at most 0.5 |
| common-mode decay ratio after a kick | cm | schematic | signoff sim --schematic | 0.012 | 0.013 | 0.011 | at most 0.5 |
| largest Vce, tone and blocker (V) | filter | extracted | signoff sim | 1.01 | 1.06 | 0.96 | at most 1.5 |
| largest Vce, tone and blocker (V) | filter | schematic | signoff sim --schematic | 1.02 | 1.06 | 0.96 | at most 1.5 |
| blocker rejection at 1.1 f0 (dB) | filter | extracted | signoff sim | 16.9 | 17.2 | 17.3 | at least 15 |
| blocker rejection at 1.1 f0 (dB) | filter | schematic | signoff sim --schematic | 17.4 | 16.7 | 17.3 | at least 15 |
| power (mW) | filter | extracted | signoff sim | 32.0 | 26.2 | 39.5 | at most 40 at tt |
| power (mW) | filter | schematic | signoff sim --schematic | 32.1 | 26.2 | 39.7 | at most 40 at tt |
| step decay ratio after the code walk up | walk | extracted | signoff sim | 0.097 | 0.095 | 0.052 | at most 0.5 |
| step decay ratio after the code walk up | walk | schematic | signoff sim --schematic | 0.044 | 0.042 | 0.077 | at most 0.5 |
| step decay ratio after the code walk down | walk | extracted | signoff sim | 0.209 | 0.245 | 0.231 | at most 0.5 |
| step decay ratio after the code walk down | walk | schematic | signoff sim --schematic | 0.223 | 0.247 | 0.226 | at most 0.5 |
| largest Vce, power-up from preset flops (V) | powerup | extracted | signoff sim | 0.94 | 1.05 | 0.82 | at most 1.5 |
| largest Vce, power-up from preset flops (V) | powerup | schematic | signoff sim --schematic | 0.87 | 0.91 | 0.82 | at most 1.5 |
| largest code on the q pins in reset | powerup | both | signoff sim; signoff sim --schematic | 0 | 0 | 0 | 0 |
| model gain less transistor gain (dB) | model | extracted | signoff sim | 0.01 | 0.00 | 0.03 | at most 1 at tt |
| model gain less transistor gain (dB) | model | schematic | signoff sim --schematic | 0.01 | 0.02 | 0.01 | at most 1 at tt |
| model IIP3 less transistor IIP3 (dB) | model | extracted | signoff sim | 0.29 |  |  | at most 1 at tt |
| model IIP3 less transistor IIP3 (dB) | model | schematic | signoff sim --schematic | 0.08 |  |  | at most 1 at tt |
| SFDR over the 3 dB band, model (dB) | model | extracted | signoff sim | 46.4 | 45.6 | 46.6 | stretch: at least 40 at tt |
| SFDR over the 3 dB band, model (dB) | model | schematic | signoff sim --schematic | 47.0 | 45.8 | 47.8 | stretch: at least 40 at tt |
| Q at the landed fine code, calibrated | cal | extracted | signoff sim | 40.1 | 39.1 | 40.8 | 36 to 44 |
| landed fine code (4 code + qf) | cal | extracted | signoff sim | 129 | 150 | 112 |  |
| read onset less the first unstable fine code (fine codes) | cal | extracted | signoff sim | 1 | 2 | 1 | 0 to +2 |
| largest Vce over the calibration trials (V) | cal | extracted | signoff sim | 1.11 | 1.13 | 1.04 | at most 1.5 |
| smallest Q step between adjacent fine codes about the Q = 40 fine code (%) | cal | extracted | signoff sim | 2.66 | 2.27 | 2.84 | at least 1.7 |
| smallest Q step between adjacent fine codes about the Q = 40 fine code (%) | cal | schematic | signoff sim --schematic | 2.72 | 2.41 | 3.07 | at least 1.7 |
| largest Q step between adjacent fine codes about the Q = 40 fine code (%) | cal | extracted | signoff sim | 3.47 | 2.43 | 3.09 | at most 4 |
| largest Q step between adjacent fine codes about the Q = 40 fine code (%) | cal | schematic | signoff sim --schematic | 2.98 | 2.59 | 3.27 | at most 4 |
| current from vdd with pd high (nA) | pd | extracted | signoff sim | 1.04 | 0.92 | 10.68 | at most 1000 |
| current from vdd with pd high (nA) | pd | schematic | signoff sim --schematic | 0.10 | 0.05 | 9.08 | at most 1000 |
| current from vdd with vddd at 0 V (nA) | pd | extracted | signoff sim | 1.07 | 1.22 | 9.49 | at most 1000 |
| current from vdd with vddd at 0 V (nA) | pd | schematic | signoff sim --schematic | 0.10 | 0.04 | 8.88 | at most 1000 |
| largest Vce in power-down (V) | pd | extracted | signoff sim | 0.37 | 0.48 | 0.33 | at most 1.5 |
| largest Vce in power-down (V) | pd | schematic | signoff sim --schematic | 0.32 | 0.40 | 0.33 | at most 1.5 |
| Q 1 us after pd falls over settled Q | wake | extracted | signoff sim | 1.000 | 1.001 | 1.000 | 0.9 to 1.1 |
| Q 1 us after pd falls over settled Q | wake | schematic | signoff sim --schematic | 1.000 | 1.000 | no operating point (see below) | 0.9 to 1.1 |
| largest Vce through both edges of pd, code 33 (V) | edges | extracted | signoff sim | 1.09 | 1.02 | 1.06 | at most 1.5 |
| largest Vce through both edges of pd, code 33 (V) | edges | schematic | signoff sim --schematic | 1.19 | 1.13 | 1.02 | at most 1.5 |
| largest Vce, wake-up at the Q = 40 code (V) | wake | extracted | signoff sim | 1.09 | 1.01 | 1.06 | at most 1.5 |
| largest Vce, wake-up at the Q = 40 code (V) | wake | schematic | signoff sim --schematic | 1.19 | 1.13 | no operating point (see below) | at most 1.5 |
| largest voltage across an sg13_lv device, power-down, edges and wake-up (V) | pd, edges, wake | extracted | signoff sim | 1.27 | 1.18 | 1.37 | at most 1.6 |
| largest voltage across an sg13_lv device, power-down, edges and wake-up (V) | pd, edges, wake | schematic | signoff sim --schematic | 1.22 | 1.11 | no operating point (see below) | at most 1.6 |
| largest Vce, vddd lost in normal use (V) | edges | extracted | signoff sim | 0.97 | 1.01 | 0.90 | at most 1.5 |
| largest Vce, vddd lost in normal use (V) | edges | schematic | signoff sim --schematic | 0.94 | 0.98 | 0.88 | at most 1.5 |
| largest voltage across an sg13_lv device, vddd lost (V) | pd, edges | extracted | signoff sim | 1.20 | 1.08 | 1.32 | at most 1.6 |
| largest voltage across an sg13_lv device, vddd lost (V) | pd, edges | schematic | signoff sim --schematic | 1.20 | 1.08 | 1.32 | at most 1.6 |

IIP3 meets the specification's stretch row of -8 dBm at tt on both netlists (design note on the IIP3 stretch goal, four recorded attempts): -6.75 dBm extracted on this revision, at code 32 (Q 39.1). IIP3 less NF at tt is -27.78 dB with every block drawn (-6.75 dBm less 21.03 dB); on the schematic of the revision before the calibration parts it was -26.68 dB. Drawing gf raised its transconductance at f0 and cost about 1 dB of IIP3 until Gf's degeneration and the tank's damping resistor were trimmed (design note on the drawn blocks). On the revision before the calibration parts the tank's common-mode damping held IIP3 within -6.53 to -6.21 dBm for an inductor coupling k from 0 to 0.75 at tt (coupling report, extracted; not run again). With every block drawn the mismatch rows (ten fixed seeds on the Q window, five on IIP3, at tt) keep Q within 38.0 to 41.9 and IIP3 within -8.00 to -6.52 dBm (`--samples 10` and `--samples 5`). On the revision before the calibration parts the schematic's f0 at fast_hot, 2.603 GHz, lay above 2.60 GHz; the specification holds f0 on the extracted netlist, and the tank capacitor outside the blocks centres it there (2.569 GHz). On that schematic the wake bench found no operating point at fast_hot; the extracted wake bench passes at every corner. The model meets the SFDR stretch row with 46.4 dB at tt with every block drawn, where the bench now integrates the noise density over the 3 dB band itself: ngspice's integrated noise had read the floor about 5.6 dB low and SFDR 3.8 dB high (50.2 dB; design note on the SFDR noise floor).

With the calibration parts idle (qf = 0, kick and cal_en low) every row of the specification and of the project holds, against the bench runs of the revision before them (commit 3dceb83): power at tt 31.95 mW against 32.1 mW (limit of the calibration work: within 0.5 mW); NF 21.03, 21.01 and 21.18 dB against 21.11, 21.08 and 21.27 dB at tt, slow_cold and fast_hot (within 0.1 dB); IIP3 at tt -6.75 dBm against -6.53 dBm, 0.22 dB lower against at most 0.2 dB, which is not met and stands in `signoff/pending` (idle_iip3). The idle kick leg and its dummy hang 32 mirror fingers of drain on each tail and raise the Q of every code, so each corner's Q = 40 code is one lower than before (32, 38 and 28); a switch in the leg's drain, which hid them, put 2.02 V across an sg13_lv device in power-down and was dropped (design note on the kick leg).

The calibration (cal bench, its rows at every corner, extracted, run through the calibration report's configuration, `signoff sim calibration/qbpf.toml cal --corner CORNER -j 1`, which lists the same bench): the fine steps near Q = 40 lie within 2.27 and 3.47 % (q_step, 1.7 to 4 %); the trials trip 1, 2 and 1 fine codes past the ac onset after the kick's offset (cal_trip, 0 to +2); the largest npn13G2 Vce over every trial, the coarse trip included, is 1.13 V (cal_vce, at most 1.5 V); and Q at the landed code is 40.11, 39.10 and 40.78 at tt, slow_cold and fast_hot (cal_q, 36 to 44), with r = 195 / 256 chosen once at tt (`rtl/cal_ratio.svh`). The calibration report (`make calibration`) lands Q within 38.77 and 40.78 over the corners, iref at 0.97 and 1.03 of nominal and tt at -20 and 85 C, inside the plan's budget of 36.8 to 43.2 and never within 1 of 36 or 44; 40 K from the calibration temperature Q moves by -2.2 to +2.7 %. Its ten mismatch seeds were not run (`signoff/pending`, calibration_seeds). The cal bench takes 20 to 25 minutes a corner on a loaded machine, over its budget of about 10 CPU minutes (cal_time).

With pd high the filter draws at most 10.7 nA from vdd (fast_hot), with the bench's reference still connected, and at most 9.5 nA with vddd at 0 V, where the level shifter holds power-down. These benches now give every node 1 Tohm to ground (ngspice's rshunt), because with the fine and kick legs drawn their operating point at tt found no solution without it; the shunts add about 1 nA to each of these currents. After pd falls the supply current is within 1 % of its final value in 240 to 297 ns, and 1 us after the fall Q at the Q = 40 code equals its settled value within 0.1 % at every corner. No npn13G2 passes 1.09 V and no sg13_lv device 1.37 V in power-down, on either edge of pd, or when vddd is lost (pd, edges and wake benches; design note on power-down).

The four drawn blocks pass `signoff run` on their configurations, `signoff/qcore.toml`, `gf.toml`, `buffer.toml` and `bias.toml`: DRC, LVS and extraction of each drawn block, and each block's locked row on the whole filter with that block and qcore drawn and the others as schematics (f0 for qcore and gf, gain for the buffer, the highest stable Q for the bias) at every corner, beside the project's rows that design review R18 asks for (NF with gf drawn, the common-mode decay with the buffer drawn, power at tt with the bias drawn). Areas from signoff's figures: qcore 41,861 um2 (with its fine and kick legs), gf 10,283 um2, buffer 9,530 um2 and bias 22,481 um2. Open rows and parts are listed in `signoff/pending`, which continuous integration prints.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| inp, inn | input | AC coupled | RF input, driven from 50 ohm per side |
| outp, outn | output | about vdd - 0.87 V | RF output into 100 ohm differential |
| q[5:0] | input | vddd logic | Q code of the tail DAC, q[5] is the MSB |
| qf[1:0] | input | vddd logic | fine code: legs of LSB / 4 (qf[0]) and LSB / 2 (qf[1]) on each tail; the composite code is 4 q + qf. 0 in normal use |
| kick | input | vddd logic | calibration: switches 8 LSB onto one tail only, one held edge that rings the tank, a code offset of 4.00 codes. 0 in normal use |
| cal_en | input | vddd logic | calibration: enables the oscillation detector; it draws nothing while low or in power-down. 0 in normal use |
| osc | output | vddd logic | calibration: the detector's output, high while the outputs oscillate above its threshold (21 to 27 mV peak differential); low while cal_en is low |
| pd | input | vddd logic | power-down: high stops every current from vdd; while vddd is low the filter is powered down whatever pd carries |
| iref | input | about 0.87 V | reference current, 100 uA at 27 C, proportional to absolute temperature, sunk into the pin from vdd; the pin rises to vdd in power-down |
| vdd | supply | 2.5 V +-5 % | analog supply; must take at least 100 ns to rise from 0 V. A faster rise is outside specified use: a 20 ns rise fails, because it drives the disabled detector's cascode over the 1.5 V Vce limit at slow_cold and tt |
| vddd | supply | 1.2 V +-10 % | logic supply of the code drivers, the pd input and the reference switch |
| vss | supply | 0 V | ground and substrate |

The code is not trimmed. Codes above the Q = 60 point are outside specified use. Code 63 oscillates at every corner and, at fast_hot, drives the largest npn13G2 Vce over the 1.5 V limit. qctl holds the code at 0 while rst_n is low and refuses targets above its ceiling, which resets to code 33, so such a code is reached only if the ceiling is raised past the highest stable code.

## Logic

qctl (`rtl/qctl.sv`, on vddd) sets the code on q[5:0]. A load registers the target when it is not above the ceiling register and otherwise raises refused, which the next accepted load clears. q then steps one LSB per clock toward the registered goal. A load_ceiling writes the ceiling from target and pulls a higher goal down to it. While rst_n is low, every register is held in reset with no clock needed, and q and refused are gated to 0. The calibration outputs qf, kick and cal_en are held at 0, in reset and after it: the calibration logic that will drive them is not built yet.

| port | direction | description |
|---|---|---|
| clk | input | 100 MHz clock |
| rst_n | input | asynchronous reset, active low, held low until vddd is valid |
| load | input | registers target as the goal, or raises refused if target is above the ceiling |
| load_ceiling | input | writes target into the ceiling |
| target[5:0] | input | code for load and load_ceiling |
| q[5:0] | output | code to qcore's drivers |
| qf[1:0], kick, cal_en | output | the calibration pins, held at 0 in reset and after it until the calibration logic exists |
| refused | output | the last load was above the ceiling |

| register | reset value | description |
|---|---|---|
| ceiling | 33 | highest code a load may set; 33 is the typical Q = 40 code and is stable at every corner |
| goal | 0 | code that q walks to |
| code | 0 | code on q, one LSB per clock toward goal |

The bench `rtl` (`make rtl-bench`) runs two tests. The reset test in Icarus (`benches/rtl/reset_tb.sv`) powers up with every register unknown, holds rst_n low with no clock, releases it and clocks, and counts unknown output bits at each step (unknown_outputs). The bench under Verilator (`benches/rtl/bench_tb.sv`) drives qctl into the real-number model, checks every q step against the expected goal, ceiling and refused, and at settled codes measures Q from the free decay of vtank after a 20-cycle burst at f0. The measured Q must lie within 5 % of the model's q_of and the ring frequency within 3 % of its f0 (failures). Both read their step lists from `tests/cases/rtl_reset_*.txt` and `tests/cases/rtl_bench_*.txt`. The model's parameters are read from `tests/cases/qbpf_model_tt.params`. The environment variables QBPF_MODEL and QBPF_MODEL_PARAMS name another model source or parameter file.

The bench `walk` runs qctl in Icarus under ngspice's d_cosim on the whole filter with every block drawn, through the kit's sg13g2_buf_1 on each q pin, walks from code 0 to the corner's own Q = 40 code and back with a -40 dBm tone at f0, and judges a 100 mV input step at each end as the step bench does, with the tone removed first. The bench `powerup` starts qctl with every flop at one and releases reset after the supply ramp.

The bench `flow` (`make flow`) takes qctl through the kit's stock OpenROAD flow into `build/flow` with the slow and fast Liberty corners, a 5 % derate, an 18 fF load on each q output and on each calibration output and an output delay of 2 ns. It prints the routing violations and, at each corner, the worse of the setup and hold slack. In the flow's run on this revision (`make flow`), qctl routed with no violation. On the routed netlist with the flow's extracted parasitics, the worst slack was the hold slack at both corners, 0.361 ns at slow and 0.093 ns at fast, with setup slack of 4.91 and 5.48 ns. Every q output is driven by an sg13g2_buf_1 that the flow places at the port; qf, kick and cal_en are tied low by sg13g2_tielo cells.

## Use

On a fresh machine of the project's kind (ngspice, the SG13G2 kit under `$PDK_ROOT` and `signoff` present), two commands do all the set-up and work:

```
make demo        # draws and extracts the four blocks, then the filter at typical: f0_ghz, q and gain_db at the Q = 40 code
bash .ci/run     # installs what the tests use, then runs every test and the whole sign-off
```

| target | what it does |
|---|---|
| `make gds` | draws qcore, gf, the buffer and the bias into `build/gds/`, one after another, and prints each block's strap table: qcore's emitter, diode and tail strap resistances, failing when a doublet side's wiring exceeds 10 % of its emitter resistance; the buffer's emitter-to-output wiring, failing at 1 ohm per side; and, for gf, the buffer and the bias, every strap and via stack that carries more than 0.2 mA at 85 C against the kit's current limit, failing where one is over |
| `make extract` | Magic's extraction of the four drawn blocks, with the MOS fingers merged into their devices, for every sign-off configuration |
| `make model` | builds the real-number model and its testbench with Verilator into `build/model/` |
| `make blocks` | the Gq sweep (doublet conductance against code, divider ratio, cubic term) and the code drivers' pin load and gate skew, at every corner |
| `make rtl` | compiles qctl with its d_cosim wrapper for Icarus into `build/rtl/`, once as written and once with every flop starting at one, for the walk and powerup benches |
| `make signoff` | `signoff run` on each drawn block's configuration (`signoff/qcore.toml`, `gf.toml`, `buffer.toml`, `bias.toml`), two cores each at a lower priority, beside the filter's (`signoff/qbpf.toml`); the filter's log is printed last |
| `make check` | the extraction, the model and the logic images, then the unit tests and `make blocks` at a lower priority beside `make signoff`, each log printed at the end; what continuous integration runs |
| `make crossings` | the benches at the crossings that the three corners miss, outside continuous integration; writes the crossing runs report |
| `make coupling` | the twotone and cm benches at tt for an inductor coupling k of 0, 0.4, 0.6 and 0.75, outside continuous integration; writes the coupling report |
| `make calibration` | the cal bench at every corner, on ten mismatch seeds at tt, with iref at 0.97 and 1.03 of nominal and at -20 and 85 C, and Q at each landed code 40 K from its calibration temperature, outside continuous integration; writes the calibration report |
| `make plots`, `make layout-plot` | the datasheet's curves (needs matplotlib) and the picture of each drawn block |
| `make rtl-bench` | qctl's reset test in Icarus and its bench around the model under Verilator |
| `make flow` | qctl through the kit's stock OpenROAD flow, with its violations, slack and q drivers |
| `make probes` | regenerates `benches/vce.sp`, the list of npn13G2 collector-emitter probes, from the netlists |

The project needs `signoff`, the sign-off command of this workplace. It runs the benches at every corner and with fixed-seed mismatch and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure is on the pending list.

## Tests

`bash .ci/run` is the test command: it installs make, rsync, util-linux, pytest, numpy and klayout, stops on a missing tool or kit, and runs `make check`. On a clean clone of revision f4778f6, with an empty HOME and the shared folder beside it, on 8 cores, it passed in 26 min 7 s: 266 unit tests passed, `SIGNOFF PASS` for qcore, gf, buffer, bias and qbpf (faults 5 of 5), and `signoff/pending` printed. The same command on revision c4215b3 had passed in 21 min 41 s on this machine, and continuous integration of revision 7745191 in 47 min (2812 s) on the machine that lands the project; times move with the machine and its load. The times below are from the f4778f6 run: the parts from their logs, the benches from the first and last file written in each of their run folders, summed over corners and samples.

Each block configuration runs with two jobs at nice 10 beside the filter's, which runs at full priority.

| part | wall time |
|---|---|
| unit tests (pytest, nice 10) | 9 min 15 s |
| `make blocks` (nice 10) | done 6.6 min into the run |
| `signoff/qcore.toml` | done 19.7 min in; DRC 5.0 min, spec 17.9 min |
| `signoff/gf.toml` | done 22.2 min in; DRC 5.7 min, spec 21.7 min |
| `signoff/bias.toml` | done 22.8 min in; DRC 3.6 min, spec 22.3 min |
| `signoff/buffer.toml` | done 23.6 min in; DRC 4.5 min, spec 22.9 min |
| `signoff/qbpf.toml` | done 26.1 min in; spec 22.9 min, faults 2.7 min |

| qbpf bench | runs | wall time summed (min) | minutes into the run, first start to last end |
|---|---|---|---|
| walk | 3 corners | 62.2 | 0.5 to 23.3 |
| powerup | 3 corners | 51.5 | 0.5 to 19.8 |
| twotone | tt and 5 samples | 38.2 | 1.9 to 8.7 |
| cal | 3 corners | 33.7 | 8.7 to 21.8 |
| step | 3 corners | 16.5 | 2.4 to 13.5 |
| model | 3 corners | 14.9 | 8.5 to 23.4 |
| ac | 3 corners and 10 samples | 9.7 | 0.6 to 2.2 |
| filter | 3 corners | 7.9 | 7.7 to 10.9 |
| wake | 3 corners | 5.5 | 19.7 to 21.7 |
| cm | 3 corners | 5.0 | 10.8 to 12.7 |
| edges | 3 corners | 3.5 | 19.9 to 21.4 |
| noise | 3 corners | 2.4 | 1.4 to 2.4 |
| flow | once | 2.1 | 8.7 to 10.8 |
| pd | 3 corners | 0.7 | 19.2 to 19.9 |
| rtl | once | 0.2 | 8.5 to 8.7 |

## Documents

The qbpf datasheet gives the figures with their spread, the drawn blocks, what the integrator draws around them, and the main curves. The model reference gives the real-number model's equations, ports and parameters, and how the model bench measures each of them. The design review keeps the findings with their coverage, the crossing runs report gives every figure at the crossings, the coupling report gives IIP3 and the common-mode decay over the inductor's coupling, and the design notes record each design failure met while building, with its cause and fix. All of them are under `doc/`.
