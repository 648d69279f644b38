qbpf datasheet
==============

qbpf is a second-order LC bandpass filter at 2.45 GHz for the receive path of
an IHP SG13G2 radio. Its loaded Q is set from 7 to above 60 by a 6-bit code,
and its in-band linearity comes from a capacitive divider ahead of a
series-diode multi-tanh doublet that cancels the tank loss.

The figures on this page come from ngspice. Those marked extracted simulate
the four drawn blocks (qcore, gf, the buffer and the bias) from their
layouts, with Magic's capacitance extraction, together with the schematic of
the tank, which the integrator draws (see Integration), and estimated wires
between the blocks.
Unless a figure names another run, it comes from ``signoff sim
signoff/qbpf.toml BENCH --corner CORNER --samples 0`` (the bench runs), the
same simulations that the sign-off run of ``make check`` repeats. The
tables of Performance, f0 and Q spread, Q calibration, the detector and
Drawn blocks come from runs of this revision, with the detector as a
schematic and the calibration parts idle except in the cal bench. The
figures in the running text of the other sections (Linearity, Schematic
against extracted, Power-down, Code walk, Crossings, Integration) and the
curves come from the same benches on the revision before the calibration
parts (commit 3dceb83) and were not run again: on this revision the idle
fine and kick legs move every corner's Q = 40 code down by one (design note
on the kick leg), so those figures may differ from this revision's by that
code's share.
Those marked schematic simulate every block as a schematic. Those marked
model come from the real-number model, whose parameters the model bench
takes from block simulations at the same corner. The run that made each
figure is named beside it.

Operation
---------

An input pair with resistive emitter degeneration (Gf, about 1.1 mS at
2.45 GHz) drives a 3 nH differential tank whose inductor has a Q of 8 at
2.45 GHz. A cap_cmim divider with a ratio of 0.30 feeds a fraction of
the tank swing to the doublet (two unbalanced pairs with emitter-area ratio
4 and one series diode each), whose cross-coupled collectors present a
negative conductance to the tank. The doublet's conductance is proportional
to its tail current over the thermal voltage, so a reference current
proportional to absolute temperature holds it nearly constant from -20 to
85 C. Each of the two tails is a 6-bit binary DAC of 40 uA LSB at 27 C,
switched from the q pins through a two-inverter driver for each bit on
vddd. Emitter followers at 4 mA drive the output. The code comes from qctl,
a synthesised controller on vddd that steps it by one LSB per clock, holds
it at 0 during reset and refuses codes above a ceiling.

The tank voltage gain at the Q = 40 code (tank voltage over the source's
open-circuit voltage at the output peak) is 2.03 at tt, 2.00 at slow_cold
and 2.26 at fast_hot (ac bench, extracted). It trades gain and noise against
linearity.

The tank (inductor, tank capacitor, damping resistor and a common-mode
damping network) sits outside the drawn blocks, where the integrator draws
it. Each tank node has a 1.5 pF cap_cmim to a shared node, which returns to
vdd through 20 ohm of rppd. In the differential mode that node stays at AC
ground, so the network adds capacitance and no loss or noise, and the tank
capacitor is sized with it. In the common mode it damps the resonance of
the inductor halves with the capacitance on each node, which would
otherwise lie near 2 f0 for an uncoupled inductor. There the doublet's
even-order current would raise a common-mode voltage that its unbalanced
pairs turn back into third-order current.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - RF input, AC coupled, driven from 50 ohm per side
   * - outp, outn
     - output
     - RF output into 100 ohm differential, DC level about vdd - 0.87 V
   * - q[5:0]
     - input
     - Q code at vddd logic levels, q[5] is the MSB; each pin presents at
       most 18 fF
   * - pd
     - input
     - power-down at vddd logic levels, high stops every current from vdd
   * - cal_en
     - input
     - detector enable at vddd logic levels, for Q calibration; low in
       normal use, where the detector draws no bias current
   * - osc
     - output
     - detector output at vddd logic levels, high while the differential
       amplitude at outp and outn exceeds 21 to 27 mV peak (see Oscillation
       detector); low while cal_en is low or pd is high; drives about 10 fF
   * - iref
     - input
     - 100 uA at 27 C, proportional to absolute temperature, sunk into the
       pin from vdd; about 0.87 V at tt, and vdd in power-down
   * - vdd, vddd, vss
     - supply
     - 2.5 V +-5 %, 1.2 V +-10 %, ground

The code drivers, the pd input and the mirror's reference switch take vddd.
While vddd is low the filter is powered down, whatever pd and the q pins
carry (see Power-down).

Oscillation detector
--------------------

For Q calibration, a detector at outp and outn (spice/det.sp, not drawn
yet) raises osc while the filter oscillates. It amplifies the output about
six times at f0 with a cascoded npn13G2 pair, rectifies the result in two
peak followers and compares them with a replica on the common mode, set
VT ln 2 higher; a current-mode level shift takes the decision into vddd. It
is biased only while cal_en is high and pd low, from the mirror line nb, and
draws 0.29 mA from vdd and 10 uA from vddd then (tt). Its threshold is
21.4, 23.4 and 26.6 mV peak differential at the outputs at slow_cold, tt
and fast_hot, so the kick's ring of 3.7 mV is 0.14 to 0.17 of it; osc rises
12 to 15 ns after a 30 mV step and falls 9 to 12 ns after a 0.3 V limit
cycle stops; common-mode steps of 50 mV at the outputs leave it low (det
bench, ``signoff sim signoff/qbpf.toml det --corner CORNER --samples 0
--schematic``). A tone at the input near f0 above about -60 dBm trips a code
just below the onset, so the receiver calibrates with its input quiet. In
the filter (schematic, det_trip bench), a trial 2.5 to 3 codes above the
onset trips 43 to 71 ns after the kick at every corner, and one about 2
codes below stays low 0.5 us after it; the kick's ring there is 3.3 to
5.7 mV. The design note on the oscillation detector gives the analysis.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Resistors, capacitors, HBT
     - vdd
     - vddd
     - Temperature
   * - tt
     - tt
     - typical
     - 2.5 V
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 2.375 V
     - 1.08 V
     - -20 C
   * - fast_hot
     - ff
     - bcs
     - 2.625 V
     - 1.32 V
     - 85 C

Performance
-----------

From the bench runs of this revision, each bench at its own Q = 40 code, with
every block drawn and extracted. The walk and powerup benches drive the q pins
from qctl, the others from the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Specification
   * - centre frequency f0 (GHz) (ac)
     - 2.444
     - 2.335
     - 2.569
     - 2.30 to 2.60
   * - Q at the Q = 40 code (ac)
     - 39.1
     - 41.0
     - 40.8
     - 36 to 44
   * - Q = 40 code (ac)
     - 32
     - 38
     - 28
     -
   * - Q at code 0 (ac)
     - 7.21
     - 6.98
     - 7.46
     - at most 8
   * - highest stable code (ac)
     - 41
     - 48
     - 36
     - Q of 60 reachable
   * - Q of the typical code 33 (ac)
     - 43.6
     - 27.6
     - 103.2
     -
   * - transducer gain (dB) (ac)
     - 9.5
     - 9.1
     - 10.6
     - at least 4
   * - tank voltage gain (ac)
     - 1.98
     - 1.96
     - 2.19
     - about 1 to 3.8
   * - noise figure (dB) (noise)
     - 21.03
     - 21.01
     - 21.18
     - at most 24
   * - IIP3, tones at f0 +- 5 MHz (dBm) (twotone)
     - -6.75
     -
     -
     - at least -15 (stretch -8)
   * - IM3 slope, -34 to -28 dBm (twotone)
     - 2.93
     -
     -
     - 2.7 to 3.3
   * - step decay ratio, Q = 40 code (step)
     - 0.061
     - 0.085
     - 0.059
     - at most 0.5
   * - step decay ratio, code 33 (step)
     - 0.078
     - 0.049
     - 0.310
     - at most 0.5
   * - largest Vce, power-up and step (V) (step)
     - 0.94
     - 1.05
     - 0.89
     - at most 1.5
   * - common-mode decay ratio after a kick (cm)
     - 0.012
     - 0.012
     - 0.010
     - at most 0.5 (project row)
   * - largest Vce, tone and blocker (V) (filter)
     - 1.01
     - 1.06
     - 0.96
     - at most 1.5
   * - blocker rejection at 1.1 f0 (dB) (filter)
     - 16.9
     - 17.2
     - 17.3
     - at least 15
   * - power (mW) (filter)
     - 32.0
     - 26.2
     - 39.5
     - at most 40 at tt
   * - step decay ratio after the code walk to the Q = 40 code (walk)
     - 0.097
     - 0.095
     - 0.052
     - at most 0.5
   * - step decay ratio after the code walk back to code 0 (walk)
     - 0.209
     - 0.245
     - 0.231
     - at most 0.5
   * - largest Vce, code walk (V) (walk)
     - 0.96
     - 1.00
     - 0.89
     - at most 1.5
   * - largest Vce, power-up with qctl's flops at one (V) (powerup)
     - 0.94
     - 1.05
     - 0.82
     - at most 1.5
   * - largest code on the q pins while rst_n is low (powerup)
     - 0
     - 0
     - 0
     - 0
   * - model gain less transistor gain, absolute (dB) (model)
     - 0.01
     - 0.00
     - 0.03
     - at most 1 at tt
   * - model IIP3 less transistor IIP3, absolute (dB) (model)
     - 0.29
     -
     -
     - at most 1 at tt
   * - SFDR over the 3 dB band, model, noise floor integrated by the bench
       (dB) (model)
     - 46.4
     - 45.6
     - 46.6
     - stretch: at least 40 at tt

The operating point at the Q = 40 code, from the same ac runs (extracted):

.. list-table::
   :header-rows: 1

   * - Node (V)
     - tt
     - slow_cold
     - fast_hot
   * - vd
     - 2.348
     - 2.230
     - 2.466
   * - vcas
     - 2.146
     - 2.039
     - 2.254
   * - vb
     - 1.391
     - 1.320
     - 1.464
   * - nb
     - 0.834
     - 0.883
     - 0.782
   * - doublet tails, mean
     - 0.778
     - 0.550
     - 1.033

Linearity
---------

IIP3 at tt is -6.53 dBm with every block drawn (code 33, Q 40.1, IM3 slope
2.94) and -5.28 dBm on the schematic, with tones at f0 +- 5 MHz of -34 and
-28 dBm. With the noise figure of 21.11 dB, IIP3 less NF is -27.64 dB at tt
with every block drawn (twotone and noise benches, extracted). Drawing gf
raised its transconductance at f0, which cost about 1 dB of IIP3 until its
degeneration and the tank's damping resistor were trimmed (design note on
the drawn blocks). The doublet makes nearly
all of the third-order product: 93 % on the first drawn core, against 4 %
for the buffer and 3 % for Gf, with the others made linear one at a time
(design note on the shares of IIP3). Three things set its share:

* the divider ratio, whose square scales the doublet's cubic term at the
  tank (0.30 at tt, Cb of 8 units per side),
* the capacitance on the doublet's two tail nodes, which swing in
  antiphase at f0 (10.7 fF between them in the drawn qcore),
* the tank's common-mode impedance near 2 f0, which the damping network
  holds at about 40 ohm or less.

The inductor is specified by its differential inductance of 3 nH and its Q
of 8 at 2.45 GHz. The coupling k between its halves moves only the common
mode, and the filter supports k from 0 to 0.75. The rows of this page run
at k = 0, which gives the lowest IIP3 in that range (``make coupling``,
twotone and cm benches at tt, extracted, the coupling report):

.. list-table::
   :header-rows: 1

   * - k
     - common-mode inductance per node (nH)
     - IIP3 (dBm)
     - IM3 slope
     - common-mode decay ratio
   * - 0
     - 1.500
     - -6.53
     - 2.94
     - 0.012
   * - 0.4
     - 0.643
     - -6.24
     - 2.95
     - 0.017
   * - 0.6
     - 0.375
     - -6.21
     - 2.96
     - 0.022
   * - 0.75
     - 0.214
     - -6.24
     - 2.95
     - 0.028

The common-mode decay ratio comes from the cm bench, which steps 200 uA into
both tank nodes together and compares the common-mode ringing 20 to 25 ns
after the step with that 5 to 10 ns after it. The common mode has decayed
into the simulator's noise within a few nanoseconds at every k, so the ratio
reads far below its limit of 0.5.

Schematic against extracted
---------------------------

The schematic column comes from ``signoff sim signoff/qbpf.toml BENCH
--corner CORNER --samples 0 --schematic`` on the revision before the
calibration parts (commit 3dceb83), and was not run again on this one; the
extracted column comes from the bench runs above, with all four blocks drawn
and the calibration parts idle. On that revision the extraction added
3,858 fF of wiring capacitance inside the blocks, 1,880 fF of it in qcore
and 1,417 fF in the buffer (most of that on its outputs and nb), which
lowered f0 by 26 to 35 MHz and moved the Q = 40 code by at most one LSB.
With the fine and kick legs drawn qcore's wiring is 2,157 fF, and the idle
legs raise the Q of every code, so the Q = 40 code of this revision lies one
below that of the earlier schematic at every corner (design note on the
kick leg). The tank capacitor outside the blocks centres f0 on
the extracted netlist, so the schematic's f0 at fast_hot, 2.603 GHz, lies
above the upper limit of 2.60 GHz. The specification holds f0 on the
extracted netlist, where it is 2.568 GHz. On the schematic the wake bench
finds no operating point at fast_hot: ngspice's operating point of its code
search gives NaN from the first iteration, with every gmin step failing,
while the ac bench's search at the same corner converges; the cause was not
run down, and the extracted wake bench passes at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - slow_cold schematic
     - slow_cold extracted
     - fast_hot schematic
     - fast_hot extracted
     - Specification
   * - centre frequency f0 (GHz) (ac)
     - 2.472
     - 2.443
     - 2.360
     - 2.334
     - 2.603
     - 2.568
     - 2.30 to 2.60
   * - Q at the Q = 40 code (ac)
     - 39.8
     - 40.1
     - 38.3
     - 41.8
     - 40.5
     - 42.1
     - 36 to 44
   * - Q = 40 code (ac)
     - 33
     - 33
     - 38
     - 39
     - 29
     - 29
     -
   * - Q at code 0 (ac)
     - 7.24
     - 7.21
     - 7.01
     - 6.98
     - 7.48
     - 7.46
     - at most 8
   * - highest stable code (ac)
     - 42
     - 42
     - 48
     - 49
     - 36
     - 37
     - Q of 60 reachable
   * - Q of the typical code 33 (ac)
     - 39.8
     - 40.1
     - 25.9
     - 26.3
     - 85.3
     - 84.6
     -
   * - transducer gain (dB) (ac)
     - 9.4
     - 9.7
     - 8.3
     - 9.3
     - 10.3
     - 10.9
     - at least 4
   * - tank voltage gain (ac)
     - 1.96
     - 2.03
     - 1.79
     - 2.00
     - 2.12
     - 2.26
     - about 1 to 3.8
   * - noise figure (dB) (noise)
     - 21.40
     - 21.11
     - 21.27
     - 21.08
     - 21.57
     - 21.27
     - at most 24
   * - IIP3, tones at f0 +- 5 MHz (dBm) (twotone)
     - -5.28
     - -6.53
     -
     -
     -
     -
     - at least -15 (stretch -8)
   * - IM3 slope, -34 to -28 dBm (twotone)
     - 2.99
     - 2.94
     -
     -
     -
     -
     - 2.7 to 3.3
   * - step decay ratio, Q = 40 code (step)
     - 0.064
     - 0.064
     - 0.076
     - 0.092
     - 0.054
     - 0.064
     - at most 0.5
   * - step decay ratio, code 33 (step)
     - 0.064
     - 0.064
     - 0.048
     - 0.049
     - 0.233
     - 0.241
     - at most 0.5
   * - largest Vce, power-up and step (V) (step)
     - 0.94
     - 0.94
     - 0.99
     - 0.99
     - 0.89
     - 0.89
     - at most 1.5
   * - common-mode decay ratio after a kick (cm)
     - 0.012
     - 0.012
     - 0.013
     - 0.013
     - 0.011
     - 0.011
     - at most 0.5 (project row)
   * - largest Vce, tone and blocker (V) (filter)
     - 1.02
     - 1.02
     - 1.06
     - 1.06
     - 0.96
     - 0.96
     - at most 1.5
   * - blocker rejection at 1.1 f0 (dB) (filter)
     - 17.4
     - 16.9
     - 16.7
     - 17.1
     - 17.3
     - 17.4
     - at least 15
   * - power (mW) (filter)
     - 32.1
     - 32.1
     - 26.2
     - 26.4
     - 39.7
     - 39.7
     - at most 40 at tt
   * - step decay ratio after the walk up (walk)
     - 0.044
     - 0.064
     - 0.042
     - 0.097
     - 0.077
     - 0.085
     - at most 0.5
   * - step decay ratio after the walk down (walk)
     - 0.223
     - 0.206
     - 0.247
     - 0.238
     - 0.226
     - 0.199
     - at most 0.5
   * - largest Vce, code walk (V) (walk)
     - 0.96
     - 0.96
     - 1.00
     - 1.00
     - 0.89
     - 0.89
     - at most 1.5
   * - largest Vce, power-up with qctl's flops at one (V) (powerup)
     - 0.87
     - 0.87
     - 0.91
     - 0.91
     - 0.82
     - 0.82
     - at most 1.5
   * - largest code on the q pins while rst_n is low (powerup)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - model gain less transistor gain, absolute (dB) (model)
     - 0.01
     - 0.01
     - 0.02
     - 0.01
     - 0.01
     - 0.02
     - at most 1 at tt
   * - model IIP3 less transistor IIP3, absolute (dB) (model)
     - 0.08
     - 0.18
     -
     -
     -
     -
     - at most 1 at tt
   * - model IIP3 / transistor IIP3 (dBm) (model)
     - -5.36 / -5.28
     - -6.35 / -6.53
     -
     -
     -
     -
     - 
   * - SFDR over the 3 dB band, model, noise floor integrated by the bench
       (dB) (model)
     - 47.0
     - 46.4
     - 45.8
     - 45.6
     - 47.8
     - 46.6
     - stretch: at least 40 at tt

Model against transistors
-------------------------

The real-number model (model/qbpf_model.sv, under Verilator) takes its tank,
doublet, Gf and buffer parameters from block simulations that the model
bench runs at the same corner with every block drawn, and is compared with
the whole transistor filter at the transistors' Q = 40 code (model bench).
The model's own Q = 40 code is the transistors' at every corner. The model reference gives its equations and parameters.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - f0 (GHz), model / transistors
     - 2.4422 / 2.4426
     - 2.3333 / 2.3337
     - 2.5674 / 2.5677
   * - Q at the Q = 40 code, model / transistors
     - 39.7 / 40.1
     - 41.5 / 41.8
     - 41.6 / 42.1
   * - transducer gain (dB), model / transistors
     - 9.71 / 9.71
     - 9.32 / 9.31
     - 10.90 / 10.92
   * - IIP3 at -34 and -28 dBm (dBm), model / transistors
     - -6.35 / -6.53
     -
     -
   * - IIP3 from a 3:1 fit over 21 levels, -50 to -30 dBm (dBm), model
     - -6.38
     - -8.17
     - -5.68
   * - input noise over the 3 dB band (dBm), transistors' .noise density
       integrated by the bench
     - -76.0
     - -76.4
     - -75.8
   * - SFDR over the 3 dB band (dB), model
     - 46.4
     - 45.6
     - 46.6
   * - doublet cubic term g3 at the tank (1/V^2)
     - 0.277
     - 0.404
     - 0.188

The model's IIP3 lies 0.18 dB above the transistors' at tt. Its doublet
cubic term is taken in the whole filter with the tank's common mode free,
because the doublet's even-order currents drive that common mode and the
unbalanced pairs turn it back into third-order current. Taken from qcore
alone, the term once left the model's IIP3 1.49 dB high (design note on the
model's common-mode miss). The model has no common-mode state of its own.
With the tank's common-mode damping network that part of the product is
small, and the network brought the agreement on the first extracted core
from 0.88 to about 0.2 dB. On the schematic the same comparison
reads -5.36 dBm on the model against -5.28 dBm on the transistors, 0.08 dB
apart (model bench at tt, ``signoff sim --schematic``).

The model's two-level two-tone runs in 0.72 s at tt against 483 s for the
transistors' twotone deck with its code search, a ratio of about 670
(model bench). Both are wall-clock times on a shared
machine and vary from run to run.

f0 and Q spread
---------------

Neither f0 nor Q is trimmed. Each corner has its own Q = 40 code, and the
codes on either side of it set how finely Q can be placed (ac bench,
extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - f0 at the Q = 40 code (GHz)
     - 2.444
     - 2.335
     - 2.569
   * - Q = 40 code
     - 32
     - 38
     - 28
   * - Q of the code below
     - 35.1
     - 37.4
     - 36.4
   * - Q at the Q = 40 code
     - 39.1
     - 41.0
     - 40.8
   * - Q of the code above
     - 43.6
     - 45.3
     - 46.3
   * - Q of the typical code 33
     - 43.6
     - 27.6
     - 103.2
   * - step decay ratio of code 33 (step)
     - 0.078
     - 0.049
     - 0.310

With mismatch (ten fixed seeds at tt, extracted, ``--samples 10``, the
sign-off run's rows, this revision) f0 lies within 2.442 to 2.447 GHz, the
Q = 40 code moves between 31 and 33, the Q at that code lies within 38.0 to
41.9 and the gain within 9.31 to 10.15 dB. The Q of the typical code 33
spreads from 39.0 to 55.3 over the same seeds. IIP3 lies within -8.00 to
-6.52 dBm over five seeds (``--samples 5``). On the revision before the
calibration parts the same seeds gave 38.1 to 41.5 at the Q = 40 code and
-7.64 to -5.75 dBm.

f0 moves by -4.5 % and +5.1 % from tt to the extreme corners, because about
98 % of the tank capacitance is MIM. The Q of a fixed code spreads much
more, from 27.6 to 103.2 for code 33. The spread comes from the inductor
loss, which scales with the square of f0 while the doublet's conductance
stays nearly constant: at Q = 40 the net conductance is about a fifth of the
inductor loss, so a 10 % change of that loss moves Q by about half. A
system that needs Q = 40 at every corner must choose the code per corner,
as the benches do, or add the Q-tuning loop of later work. Code 33 is stable
at every corner, which is why qctl's ceiling resets to it.

Temperature and process apart. The corners move process, passives, supply
and temperature together. Runs of the ac bench that move one of them at a
time (extracted, every block drawn but the tank and the detector; ``signoff
sim signoff/qbpf.toml ac --corner CORNER --samples 0`` with ``--at temp=T``,
and ``--at vdd=2.5 --at vddd=1.2`` where named) give the Q of the fixed
code 33 and the code nearest Q = 40:

.. list-table::
   :header-rows: 1

   * - Run
     - Q of code 33
     - Q = 40 code
   * - tt, 2.5 V, -20 C
     - 44.2
     - 32
   * - tt, 2.5 V, 27 C
     - 43.6
     - 32
   * - tt, 2.5 V, 85 C
     - 42.0
     - 33
   * - ss with wcs passives, 2.375 V, 27 C
     - 27.4
     - 38
   * - ff with bcs passives, 2.5 V, 27 C
     - 104.7
     - 28
   * - ff with bcs passives, 2.625 V, 27 C
     - 115.3
     - 28

Over temperature alone Q moves by +1.4 % and -3.7 % from 27 C, because the
PTAT reference holds the doublet's transconductance; over process alone
the Q = 40 code moves by ten codes. This is the basis of the calibration
(see Q calibration): the code is found once per die, and again only after
the die temperature has moved by about 40 K. At ff the supply also moves Q
(10 % from 2.5 to 2.625 V). The ss run at 2.5 V and 27 C was made too, but
its code search failed: the operating point at code 63 did not converge
(the npn13G2 self-heating gave NaN), on the extracted netlist and on the
schematic alike, so the ss row is at its corner's supply of 2.375 V.

Q calibration
-------------

One code does not give one Q from chip to chip, so the filter is calibrated
at power-up. The q pins gain two fine bits, qf[1:0] (LSB / 4 and LSB / 2 on
each tail), so that the composite fine code 4 q + qf runs from 0 to 255. A
kick pin switches 8 LSB onto one tail alone, a code offset of 16 fine codes,
and its one held edge rings the tank by about 3.7 mV peak differential at
the outputs. A detector, enabled by cal_en, raises osc when the outputs
oscillate above its threshold. The procedure finds the oscillation onset by
trials and lands on the fine code (r xo_read + 1/2) rounded down, where
xo_read is the tripping fine code plus 16 and r = CAL_RATIO / 256 lies in
rtl/cal_ratio.svh, chosen once at tt. Each trial starts from a quiet hold
two coarse codes below the code under test, where osc must read low, steps
to the code under test with kick raised, and reads osc 0.5 us later. The
specification's rows run with qf = 0, kick low and cal_en low.

The cal bench runs the procedure on the transistors with the bench in the
logic's place. Its fine ac search, with the detector enabled as in the
trials, gives the onset and the Q = 40 fine code. The figures below come
from ``signoff sim signoff/qbpf.toml cal --corner CORNER --samples 0 -j 1``
on this revision, with every block but the tank and the detector drawn
(calibration report runs). xo and x40 are the fine codes where 1/Q,
interpolated between fine codes, crosses 0 and 1/40. The Q steps are taken
between adjacent fine codes over the four steps around the Q = 40 fine code,
so that every fine leg toggles; at tt they include the carry from fine code
127 to 128, the largest step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - first unstable fine code
     - 168
     - 195
     - 146
     -
   * - continuous onset xo (fine codes)
     - 167.39
     - 194.54
     - 145.47
     -
   * - continuous Q = 40 code x40 (fine codes)
     - 128.89
     - 150.99
     - 111.37
     -
   * - x40 / xo
     - 0.7700
     - 0.7761
     - 0.7655
     -
   * - smallest Q step between fine codes (%) (q_step_min)
     - 2.66
     - 2.27
     - 2.84
     - at least 1.7
   * - largest Q step between fine codes (%) (q_step_max)
     - 3.47
     - 2.43
     - 3.09
     - at most 4

On the schematic (``--schematic``) the fine steps lie within 2.41 and
3.27 % and x40 / xo within 0.7807 and 0.7839 at the three corners; the drawn
blocks lower x40 / xo by about 1.5 %, so r is chosen on the extracted
netlist, the one that the sign-off judges: r = 195 / 256 = 0.7617, from
x40 / xo_read = 0.7627 at tt.

The trials read osc from the detector (calibration report runs, every
block but the tank and the detector drawn):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - tripping fine code (kick's 16 added: xo_read)
     - 153 (169)
     - 181 (197)
     - 131 (147)
     -
   * - read onset less the first unstable fine code (cal_trip)
     - +1
     - +2
     - +1
     - 0 to +2
   * - landed fine code
     - 129
     - 150
     - 112
     -
   * - Q at the landed code, detector off (cal_q)
     - 40.11
     - 39.10
     - 40.78
     - 36 to 44
   * - largest npn13G2 Vce over the trials, coarse trip included (V) (cal_vce)
     - 1.11
     - 1.13
     - 1.04
     - at most 1.5

At slow_cold the trip lies at the edge of cal_trip: one fine code past the
onset the ring grows too slowly within the 0.5 us wait. The calibration report (``make calibration``, outside continuous
integration) gives r and the landed Q at every corner, on ten mismatch
seeds, with iref at 0.97 and 1.03 of nominal and at -20 and 85 C, and Q at
each landed code 40 K either side of its calibration temperature. After
the die temperature has moved by 40 K the filter should be calibrated again.

Code controller
---------------

qctl (rtl/qctl.sv) sets the code on the q pins. It is synthesised from
SystemVerilog onto the kit's standard cells and runs from vddd. A code is
written on target[5:0] with load asserted for one clock. qctl then steps q by
one LSB on each rising clock edge until q equals the target, so the tail
current moves by one LSB at a time. A carry such as 31 to 32 still switches
several bits together, and the code drivers in qcore keep their gates within
about 100 ps of each other.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - control clock, 100 MHz
   * - rst_n
     - input
     - asynchronous reset, active low; q is 0 while it is low, with or
       without a clock
   * - load
     - input
     - takes target as the new goal on the next rising edge of clk
   * - load_ceiling
     - input
     - takes target as the new ceiling on the next rising edge of clk;
       it has priority over load
   * - target[5:0]
     - input
     - code or ceiling to be loaded
   * - q[5:0]
     - output
     - code to qbpf's q pins
   * - refused
     - output
     - set when load asks for a code above the ceiling, cleared by the next
       accepted load or by reset
   * - qf[1:0], kick, cal_en
     - output
     - the calibration pins to qbpf, held at 0 in reset and after it; the
       calibration logic that will drive them is not built yet

.. list-table::
   :header-rows: 1

   * - Register
     - Reset value
     - Description
   * - goal
     - 0
     - code that q walks toward
   * - ceiling
     - 33
     - highest code that load accepts
   * - code
     - 0
     - code driven on q (gated by rst_n)

The ceiling resets to code 33, the typical Q = 40 code, whose step response
decays at every corner (step bench, stable_fixed). A target above the
ceiling is refused and leaves q where it is. A system that programs the
corner's own Q = 40 code above 33 (code 39 at slow_cold) raises the ceiling
first. Lowering the ceiling below the goal also lowers the goal. The
ceiling exists because codes above the Q = 60 point oscillate (see
Out-of-range codes).

Power-up order
~~~~~~~~~~~~~~

rst_n must be held low until vddd is valid. qctl's flops power up to any
value, and codes above the highest stable code oscillate, so q and refused
are gated by rst_n as well as reset asynchronously. In the powerup bench
qctl starts with every flop at one, vdd rises in 100 ns, vddd follows 50 ns
later, the first clock edge comes at 205 ns and rst_n rises at 250 ns. q
stays at 0 throughout reset and the largest Vce is 0.87, 0.91 and 0.82 V at
tt, slow_cold and fast_hot (powerup bench, extracted). Until vddd rises the
filter is also held in power-down (see Power-down).

Timing
~~~~~~

qctl is synthesised and routed by the kit's stock OpenROAD flow (``make
flow``) for a 100 MHz clock, with the slow and fast corners of the
standard cells, a 5 % derate, an 18 fF load and 2 ns of output delay on
each q output. It uses 133 cells, routes with no violation, and the worst
slack is 0.359 ns at the slow corner and 0.092 ns at the fast one, both of
them hold slack (flow bench). Every q output is driven by an
sg13g2_buf_1 placed at the port.

Code walk
~~~~~~~~~

The walk bench runs qctl in Icarus under ngspice's d_cosim on the whole
filter, with the kit's SPICE of sg13g2_buf_1 between qctl and each q pin.
After reset it raises the ceiling to the corner's own Q = 40 code, loads
that code, waits for q to walk up, applies a 100 mV differential step at the
input, then loads 0, walks down and applies a second step. A -40 dBm tone at
f0 rides on the input throughout, and is fitted and removed before the step
response is judged as the step bench does.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - decay ratio after the walk up
     - 0.075
     - 0.102
     - 0.081
   * - decay ratio after the walk down
     - 0.218
     - 0.229
     - 0.217
   * - largest Vce (V)
     - 0.96
     - 1.00
     - 0.89
   * - time the code on the pins exceeds the Q = 40 code (ps)
     - 18
     - 29
     - 0

qctl's own code never exceeds the target. After the port buffers the bits
of a carry switch up to about 36 ps apart, so at tt and slow_cold, whose
walks pass the carry between 31 and 32, the pins show code 63 for a few
picoseconds. That is short against the tank's time constant of about 5 ns
and has no visible effect on the tone.
The tone settles after each code step with a time constant of about 30 ns,
slower than the tank, so the bench waits 125 ns at the top before its input
step. The slow part is probably the mirror line, which a code step pulls
down (see Out-of-range codes); it has not been run on its own. At code 0 the
ringing has gone within 5 ns, and the ratio of about 0.2 comes from a slow
non-ringing tail of the step response.

Power-down
----------

A high level on pd stops every current that qbpf draws from vdd. The bias
opens the iref pin with an sg13_hv switch, so the pin rises to vdd and a
reference source with a compliance limit stops, clamps the mirror line nb
to vss, which turns off every sink, and opens the tap string at its foot, so
that vd, vcas and vb rise to vdd. The doublet's bases then sit at its
collectors' level, and no npn13G2 holds more than about 0.4 V from
collector to emitter once powered down (pd bench, extracted). pd is
taken into vdd's domain by a level shifter whose state is power-down while
vddd is low. The code on the q pins may stay as it is through power-down.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - current from vdd with pd high (nA) (pd)
     - 0.10
     - 0.05
     - 9.1
     - at most 1000
   * - current from vdd with vddd at 0 V (nA) (pd)
     - 0.14
     - 0.40
     - 7.8
     - at most 1000
   * - largest Vce in power-down, vddd nominal or at 0 V (V) (pd)
     - 0.32
     - 0.41
     - 0.33
     - at most 1.5
   * - supply current within 1 % after pd falls (ns) (wake)
     - 254
     - 292
     - 230
     -
   * - Q at the Q = 40 code 1 us after pd falls, over its settled value (wake)
     - 1.000
     - 1.000
     - 1.000
     - 0.9 to 1.1
   * - largest Vce through both edges of pd (V) (edges, wake)
     - 1.21
     - 1.15
     - 1.06
     - at most 1.5
   * - largest voltage across an sg13_lv device, power-down and both edges (V) (pd, edges, wake)
     - 1.27
     - 1.18
     - 1.37
     - at most 1.6
   * - largest Vce, vddd lost in normal use (V) (edges)
     - 0.94
     - 0.98
     - 0.88
     - at most 1.5
   * - largest voltage across an sg13_lv device, vddd lost (V) (pd, edges)
     - 1.20
     - 1.08
     - 1.32
     - at most 1.6

The pd bench starts from the operating point in power-down and averages the
off current from 20 to 60 ns, and in a second run takes vddd to 0 V at 5 ns
and averages from 80 to 120 ns. The edges bench raises pd from normal use,
drops it after power-down and follows the wake-up for 400 ns, and takes
vddd to 0 V in normal use. Both run at code 33, the typical Q = 40 code.
The wake bench runs at the corner's own Q = 40 code and compares the
ring-down after a 100 mV input step 1 us after pd falls with the same step
in a run that never powered down, each read as the step bench reads it. Its
largest Vce and sg13_lv voltage agree with the edges bench's within 1 mV.
Every bench keeps the bench's PTAT reference connected throughout, and
each figure comes from its run at each corner with every block drawn (bench
runs). No device conducts in power-down, and the hand estimate of the
mirror sinks' leakage is about 10 nA at fast_hot (design note on
power-down). At the crossings the Q ratio reaches 0.980, at fast process,
-20 C and 2.375 V (crossing runs report). 1.6 V is the largest voltage
between any two terminals of an sg13_lv device that the kit's MOS model
cards allow. At tt the largest Vce comes about 65 ns after pd falls, on
Gf's pair, whose collectors, charged towards vdd during power-down, still
sit high while its emitters follow vb down.

.. figure:: plots/wake_up.png

   Current from vdd after pd falls, at the corner's own Q = 40 code (wake
   bench, extracted).

Timing. pd is a static input. The mirror line falls within about 20 ns of
pd rising, and the filter's supply current is within 1 % of its final value
0.23 to 0.29 us after pd falls, limited by the reference charging the 25 pF
of mirror gates on nb. Allow 1 us after pd falls before the filter is used,
which the pd_wake row covers.

Power-up order. vdd must take at least 100 ns to rise from 0 V; a faster
rise is outside specified use. A 20 ns rise fails: with cal_en low the
detector's pair and cascodes carry no current, so the cascodes' emitters
follow vcas, which the bias string's capacitors hold back, while their
collector loads follow vdd, and the Vce of a cascode passes the 1.5 V limit
at slow_cold and tt (a transient run of the filter with its four drawn
blocks extracted; no committed bench raises vdd this fast). vdd and vddd may
come up in either order. While vddd is below the threshold of the level
shifter's sg13_hv pull-downs (0.41 to 0.64 V over the corners in a run of
the device alone), the filter stays powered down whatever pd carries, and it
wakes when vddd rises if pd is low. Hold rst_n low until vddd is valid (see
Code controller), and pd high until the code is loaded if the filter must
not run at code 0 first. The step bench's power-up (vdd in 100 ns, vddd 50
ns later) gives a largest Vce of 0.94, 0.99 and 0.89 V at tt, slow_cold and
fast_hot (step bench, extracted).

Drawn blocks
------------

qcore, gf, the buffer and the bias are each drawn by a klayout.db script of
their own from the kit's PCells, one at a time, and each passes the kit's DRC
deck with no error and LVS against its schematic (``signoff run`` on
signoff/qcore.toml, gf.toml, buffer.toml and bias.toml, SIGNOFF PASS each).
Antenna rules are not run. Each configuration simulates the whole filter with
its block and qcore drawn and the other blocks as schematics (signoff/qbpf.toml
simulates all four drawn), and holds one locked row on its block: f0 for qcore and gf,
the transducer gain for the buffer, and the highest stable Q for the bias,
whose mirror sets the DAC's full scale while every bench re-finds its
Q = 40 code (design review R18). Beside it stands a row of the project's
where a row of the specification cannot see the block: the noise figure
with gf drawn, the common-mode decay after a kick with the buffer drawn, and
power at tt with the bias drawn. The areas are signoff's figures; qcore's
come from ``signoff run signoff/qcore.toml`` with its fine and kick legs
drawn.

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - wiring capacitance from extraction (fF, signoff's pex figure)
   * - qcore
     - 41,861
     - 2,157
   * - gf
     - 10,283
     - 271
   * - buffer
     - 9,530
     - 1,417
   * - bias
     - 22,481
     - 290

The layout scripts of gf, the buffer and the bias print, beside their strap
resistances, the current of every strap and via stack that carries more than
0.2 mA at 85 C against the kit's limit (SG13G2 Process Specification,
section 2.15), with currents from an operating point of the whole filter at
fast_hot and code 63, and fail where one is over. None is: the tightest is
the buffer's vdd stub on the axis, 10.56 mA against 12 mA. qcore's script
does the same, with the fine bits and the kick on as well (the most that its
DAC sinks, 3.47 mA into tail a and 3.08 mA into tail b); its tightest is the
tp collector bus, 3.37 mA against 4 mA (``make gds``).

qcore
~~~~~


.. figure:: plots/qcore_layout.png

   The drawn qcore, 41,861 um2. The doublet array with its guard ring is
   at the top centre, the divider MIMs on either side and the tail DAC with
   its code drivers below.

* The 20 doublet units (Nx = 4) stand in one row of columns, each
  transistor above its own series diode, with the four-unit sides of both
  pairs centred on the middle and a dummy column at each end.
* The extraction gives capacitance only, so the layout script prints the
  resistance of every emitter, diode and tail strap from its squares, its
  via cuts and the kit's sheet resistances, and fails when the wiring in
  series with a doublet side exceeds 10 % of that side's emitter
  resistance. The sums are 0.29 and 0.26 ohm on the four-unit sides of
  pairs a and b (limit 0.355 ohm) and 0.65 ohm on each one-unit side
  (limit 1.42 ohm).
* The tail DAC's half-legs sit in four quadrants about one centre (tail a,
  tail b above, tail b, tail a below), each with its switch beside it. The
  outermost row of each quadrant holds a half of the kick leg (tail a) or of
  its dummy (tail b) and a one-finger half of the lsb / 2 fine leg; the
  lsb / 4 fine leg is one finger a tail, so it sits in the two top
  quadrants only, tail a's left of the centre and tail b's right of it. The
  nine drivers (six code bits, two fine bits, kick) sit in one row below the
  array. The two tails are kept apart (11.5 fF between them in Magic's
  extraction), because they swing in antiphase and their coupling costs the
  doublet's linearity (design note on the drawn doublet's parasitics). The
  DAC's sinks return to vss through two Metal3 risers to the vss pins at
  its bottom edge, beside the code pins, where the integrator joins vss.
* Ca (4 units) and Cb (8 units) of each side are built from equal
  11.52 um MIMs, mirrored between the p and n sides. The divider ratio at
  the tank is 0.302 at tt (gq bench, extracted, ``make blocks``).
* The drivers give a skew of the eight switch gates of the composite code
  (six bits, two fine bits) of at most 72 ps at slow_cold (drivers bench,
  extracted, ``signoff sim signoff/qbpf.toml drivers --corner slow_cold``),
  so a carry never holds an intermediate code for long. The kick's gate
  follows its pin after 207 ps at slow_cold.

gf
~~

.. figure:: plots/gf_layout.png

   The drawn gf, 10,283 um2. The cascodes at the top centre under the tp and
   tn bars, the pair row with its dummies and the coupling MIMs on either
   side, the rsil legs on the axis and the tail row at the bottom.

* Everything is mirrored about one vertical axis. The cascodes cross (the p
  side's drain is tn), so tp leaves at the top left and tn at the top right,
  on the same sides as in qcore, and the cross lies on the 50 ohm inputs
  (inn at the left, inp at the right) rather than on the tank.
* The pair's two npn13G2 (Nx = 2) abut in one row with a dummy at each end,
  whose terminals are tied to vss. The cascodes stand directly above their
  collectors, and vcas and vb run side by side on Metal3 beneath them.
* The degeneration is 165 um of rsil in six legs on the axis, both ends at
  the top, one under each emitter.
* Each tail sink is two halves of 25 fingers, placed A B B A along one row,
  and both tail buses run the whole row so that the two emitters carry the
  same wire: 36 fF each from extraction. That capacitance shunts part of the
  degeneration at f0, which is why the drawn resistor is longer than the
  first schematic's (design note on the drawn blocks).
* Extraction puts about 10 fF of wiring on each of tp and tn.

buffer
~~~~~~

.. figure:: plots/buffer_layout.png

   The drawn buffer, 9,530 um2. The followers at the top outer corners, each
   above its sink's ten rows, mirrored about the axis.

* The followers (npn13G2, Nx = 5) stand mirrored about one axis, each above
  the outer end of its sink, which is folded into ten rows of 40 fingers.
* The emitter-to-output wiring is printed in the strap table and held below
  1 ohm per side, 2 % of the 50 ohm half-load: 0.48 ohm on each side.
* Every strap carries the sinks' 5.28 mA at 85 C (operating point at
  fast_hot), about 10 % over their mirror ratio (design note on the buffer's
  straps).
* Extraction puts 1.5 fF on each of tp and tn and 220 fF on each output,
  82 fF of it to nb.

bias
~~~~

.. figure:: plots/bias_layout.png

   The drawn bias, 22,481 um2. The device rows and their channel at the
   bottom, the tap string at the left and the decoupling MIM field above.

* The mirror diode sits between the two halves of the always-on switch.
* The rppd string is one column of four 2 um segments with the taps vd,
  vcas and vb between them, its foot on the cut switch below. It carries
  0.41 mA at 85 C against the rppd's 2.4 mA.
* Each 58 um decoupling MIM is drawn as four units of 29 um; the sixteen
  units form one 4 by 4 field, vb and vcas in the lower rows on vss and vd in
  the upper two on vdd.
* The sg13_hv pmos devices share an n-well on vdd, and the pd inverter's
  sg13_lv pmos has its own on vddd.

Integration
-----------

The tank stays outside the drawn blocks, as the specification places it, and
the integrator draws it: the inductor, the tank capacitor, the damping
resistor and the common-mode network, and the wires that join them to gf,
qcore and the buffer. The benches simulate it as spice/tank.sp, and this
section gives what that netlist and the top netlist assume. Each value below
moves f0 or the Q of a code, so a tank drawn differently needs the f0 and Q
rows run again on its own netlist.

Inductor. 3 nH differential between tp and tn, with its centre tap on vdd,
and a Q of 8 at 2.45 GHz (2.89 ohm in series with each 1.5 nH half in the
benches). The tap carries the DC current of gf's pair and of the doublet's
collectors: about 3.6 mA at tt and the typical code 33, and up to about
7.2 mA at code 63 and 85 C, from the mirror ratios. The coupling k between
the halves may lie anywhere from 0 to 0.75: it moves only the common mode
(see Linearity and the coupling report). f0 moves as one over the square
root of the inductance, so 1 % of inductance moves f0 by 0.5 %, about
12 MHz. The inductor's loss sets the Q of every code: at Q = 40 the net
conductance of the tank is about a fifth of the inductor loss, so 10 % more
loss lowers the Q of a fixed code by about half, and the Q = 40 code moves
up (see f0 and Q spread).

Tank capacitor. Two anti-parallel cap_cmim of 9.51 um square (0.137 pF
each) between tp and tn, so that both nodes see the same bottom-plate
capacitance. With the 0.75 pF that the common-mode network puts across the
tank they make about 1.02 pF of the 1.42 pF that tunes 3 nH to 2.44 GHz; the
blocks' devices, the divider's MIMs and the wiring make the rest. 1 % of the MIM capacitance moves f0
by about 0.36 %. The MIM's own spread is part of the corners (wcs and bcs),
which give f0 from 2.334 to 2.568 GHz on the drawn filter (ac bench,
extracted), 34 and 32 MHz inside 2.30 and 2.60 GHz. That margin
is all that the inductor's tolerance, the tank's own wiring and any
difference from the assumed loads may take together: about 1.4 % of f0,
that is about 2.8 % of the product of inductance and capacitance.

Damping resistor. rppd of 1 um by 15.4 um (about 4.0 kohm) between tp and
tn. It holds the Q of code 0 below 8 (7.21, 6.98 and 7.46 at tt, slow_cold and fast_hot,
ac bench, extracted) where the inductor's Q rises with f0, and it sets where
the Q = 40 code falls: 10 % more resistance raises the Q of each code by
about 1 % at code 0 and by about 5 % at the Q = 40 code. Its spread is part
of the corners. It was shortened from 17 um when gf was drawn, because the
drawn gf loads the tank less than its schematic did (design note on the
drawn blocks).

Common-mode network. A 1.5 pF cap_cmim (31.6 um square) from each tank node
to a shared node, and 20 ohm of rppd (10 um by 0.5 um) from that node to
vdd. It carries no DC. In the differential mode the shared node stays at AC
ground, so the network adds capacitance and no loss or noise; in the common
mode it damps the resonance of the inductor halves with the capacitance on
each node, which would otherwise lie near 2 f0. The common-mode decay ratio
after a kick is 0.012, 0.013 and 0.011 at tt, slow_cold and fast_hot on the drawn filter
(cm bench, extracted), against a limit of 0.5.

Wires. The top netlist (spice/qbpf.sp) keeps an estimate of about 0.1 fF/um
to ground for each wire between blocks, the tank and the pads: 150 um from
the tank to qcore on each side (15 fF), 80 um on to the divider (8 fF), 50 um
to gf's cascodes (5 fF) and 50 um to the followers (5 fF); 100 to 150 um for
vd, vb, vcas and nb between the bias and the blocks (10 to 15 fF each);
100 um for each code line (10 fF), each input (10 fF), each output (10 fF),
iref and pd (10 fF). Every 10 fF more on both tank nodes lowers f0 by about
4 MHz. Series resistance on the tank wires adds to the inductor's 2.89 ohm
per half: 0.1 ohm per side is about 3.5 % more inductor loss, which lowers
the Q of a fixed code near Q = 40 by about 15 %, about one code step, so that
the Q = 40 code moves up by about one.

Reference current. 100 uA at 27 C, proportional to absolute temperature
(84 uA at -20 C and 119 uA at 85 C), sunk into iref from vdd. The pin sits
at about 0.87 V at tt. Every current of the filter is a mirror of it: gf's
tails 0.5 mA each, the buffer's sinks about 4.4 mA each, and the doublet's
tails 40 uA per code step each at 27 C, so the reference's accuracy moves the
Q of a fixed code, and its temperature law holds that Q over temperature
(see f0 and Q spread). In power-down the pin rises to vdd, and the source
must stop there: the bench's source has a compliance of about 50 mV below
vdd. The reference's own noise reaches the output only through the tails'
slow modulation of the doublet and gf, and was not simulated.

Finding the Q = 40 code on a chip. Until the filter calibrates itself, the
code is found per chip, because the process moves it (33 at tt, 39 at
slow_cold and 29 at fast_hot on the drawn filter, ac bench) while
temperature hardly does (see f0 and Q spread). With the input driven through
50 ohm per side and the output into 100 ohm:

1. Hold pd low and rst_n low until vddd is valid, then release rst_n. qctl
   starts at code 0 with its ceiling at 33.
2. Load codes upwards one at a time from about 25. At each, measure the
   output's 3 dB bandwidth B and centre f0 with a swept tone at -40 dBm or
   less (Q = f0 / B), or the ring-down time constant tau after a small
   input step (Q = pi f0 tau).
3. If the Q of code 33 is still below 36, raise the ceiling with
   load_ceiling and go on upwards. Stop at the first code whose Q exceeds 44,
   and never go further: Q rises by 10 to 13 % a code near Q = 40 and codes
   above the Q = 60 point oscillate. An output tone with the input quiet
   means the code is above the onset: load a code at least three lower at
   once.
4. Keep the code whose Q lies closest to 40 (36 to 44), write it and the
   ceiling into the system's own store, and repeat after the die
   temperature has moved by more than about 40 K.

Out-of-range codes
------------------

Codes above the Q = 60 point are outside specified use. At code 63 the
filter oscillates at every corner, with 1.93, 1.26 and 2.68 V peak-to-peak
on the tank and a largest Vce of 1.51, 1.37 and 1.65 V at tt, slow_cold and
fast_hot (code63 bench in the crossing runs, extracted). The largest Vce
then exceeds the 1.5 V limit of the npn13G2 at tt and fast_hot. qctl refuses
any target above its ceiling, which resets to code 33, stable at every
corner, so such a code is reached only if the ceiling is raised past the
highest stable code of the corner (42, 49 and 37 at tt, slow_cold and
fast_hot, ac bench, extracted).

A full-scale code step pulls the mirror line nb from 0.88 to 0.71 V for
about 40 ns at slow_cold, because the legs' gate charge comes from the
reference alone (qcore alone, extracted, a copy of the drivers bench). qctl
never makes such a step, since it moves the code by one LSB per clock.

Crossings
---------

``make crossings`` runs the step and ac benches outside continuous
integration at slow process and -20 C at 2.625 V, at slow process hot and
fast process cold at both supply ends, with the passives at the corner
opposite to the MOS process, with vddd held at 0 V for 1 us after vdd, and
at code 63, and the pd, edges and wake benches at the same crossings of
process, temperature and supply and at fast process with slow passives. Every figure with a limit
of the specification or of the power-down rows is met there with every
block drawn. f0 stays within 2.331 to 2.570 GHz, the largest Vce through
power-up and the input step is 1.01 V, the off current at most 9.0 nA and
the largest Vce through power-down and its edges 1.23 V, at slow process,
-20 C and 2.625 V, where an sg13_lv device also sees its largest voltage,
1.40 V. At fast process, -20 C and 2.375 V, Q 1 us after pd falls reads
0.980 times its settled value, the largest deviation of any run. The crossing runs report lists
every figure (``make crossings`` on this revision).

Curves
------

The plots are made by tools/plots.py (``make plots``) from the run folders of
the bench runs of this revision and of ``make blocks``, and the layout by
``make layout-plot``.

.. figure:: plots/responses.png

   Transducer gain at the codes that the code search runs, tt (ac bench,
   extracted).

.. figure:: plots/response.png

   Transducer gain at the Q = 40 code of each corner (ac bench, extracted).

.. figure:: plots/q_code.png

   Loaded Q against code at each corner: the model's equations (model
   bench, parameters from the drawn blocks) and the codes that the code
   search runs on the transistors (ac bench, extracted).

.. figure:: plots/im3.png

   Fundamental and third-order product at the output against the input
   power per tone, tones at f0 +- 5 MHz, tt: the model's sweep (model
   bench) and the transistors at -34 and -28 dBm (twotone bench,
   extracted).

.. figure:: plots/twotone.png

   Output spectrum with two tones of -28 dBm at f0 +- 5 MHz, tt (twotone
   bench, extracted).

.. figure:: plots/noise.png

   Noise figure across the band at the Q = 40 code of each corner (noise
   bench, extracted).

.. figure:: plots/step.png

   Differential output after a 100 mV input step, tt (step bench,
   extracted).

.. figure:: plots/gq.png

   Doublet conductance at the tank against code (gq bench, extracted).
