qbpf datasheet
==============

qbpf is a second-order LC bandpass filter at 2.45 GHz for the receive path of
an IHP SG13G2 radio. Its loaded Q is set from 7 to above 60 by a 6-bit code,
and its in-band linearity comes from a capacitive divider ahead of a
series-diode multi-tanh doublet that cancels the tank loss.

The figures on this page come from ngspice. Those marked extracted simulate
the drawn qcore (doublet, tail DAC, code drivers, divider and base
resistors) from its layout, with Magic's capacitance extraction, together
with the schematics of the other blocks and their estimated wire loads.
Those marked schematic simulate every block as a schematic. No figure comes
from a model, which is not built yet. The run that made each figure is
named beside it.

Operation
---------

An input pair with resistive emitter degeneration (Gf, about 1.1 mS at
2.45 GHz) drives a 3 nH differential tank whose inductor has a Q of 8 at
2.45 GHz. A cap_cmim divider with a ratio of about 1/3 feeds a fraction of
the tank swing to the doublet (two unbalanced pairs with emitter-area ratio
4 and one series diode each), whose cross-coupled collectors present a
negative conductance to the tank. The doublet's conductance is proportional
to its tail current over the thermal voltage, so a reference current
proportional to absolute temperature holds it nearly constant from -20 to
85 C. Each of the two tails is a 6-bit binary DAC of 40 uA LSB at 27 C,
switched from the q pins through a two-inverter driver for each bit on
vddd. Emitter followers at 4 mA drive the output.

The tank voltage gain at the Q = 40 code (tank voltage over the source's
open-circuit voltage at the output peak) is 2.05 at tt,
1.98 at slow_cold and 2.15 at
fast_hot (ac bench, extracted). It trades gain and noise against linearity.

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
   * - iref
     - input
     - 100 uA at 27 C, proportional to absolute temperature, sunk into the
       pin from vdd
   * - vdd, vddd, vss
     - supply
     - 2.5 V +-5 %, 1.2 V +-10 %, ground

The code drivers take vddd. While vddd is low the DAC is off and the filter
sits at its code-0 Q, whatever the q pins carry.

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

From ``signoff run signoff/qbpf.toml`` as ``make check`` runs it on the
sources of this revision, benches ac, noise, twotone, step and filter, each
at its own Q = 40 code, on the extracted qcore. With mismatch (fixed seeds
at tt, extracted), the loaded Q stays within 37.8 to 42.1 over ten seeds
and IIP3 within -10.5 to -9.6 dBm over five.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Specification
   * - centre frequency f0 (GHz) (ac)
     - 2.440
     - 2.331
     - 2.563
     - 2.30 to 2.60
   * - Q at the Q = 40 code (ac)
     - 39.1
     - 39.7
     - 38.8
     - 36 to 44
   * - Q = 40 code (ac)
     - 28
     - 33
     - 24
     -
   * - Q at code 0 (ac)
     - 7.20
     - 6.98
     - 7.45
     - at most 8
   * - highest stable code (ac)
     - 36
     - 42
     - 31
     - Q of 60 reachable
   * - Q of the typical code 28 (ac)
     - 39.1
     - 26.0
     - 79.1
     -
   * - transducer gain (dB) (ac)
     - 9.8
     - 9.2
     - 10.4
     - at least 4
   * - tank voltage gain (ac)
     - 2.05
     - 1.98
     - 2.15
     - about 1 to 3.8
   * - noise figure (dB) (noise)
     - 20.3
     - 20.2
     - 20.5
     - at most 24
   * - IIP3, tones at f0 +- 5 MHz (dBm) (twotone)
     - -9.86
     -
     -
     - at least -15 (stretch -8)
   * - IM3 slope, -34 to -28 dBm (twotone)
     - 2.83
     -
     -
     - 2.7 to 3.3
   * - step decay ratio, Q = 40 code (step)
     - 0.062
     - 0.086
     - 0.052
     - at most 0.5
   * - step decay ratio, code 28 (step)
     - 0.062
     - 0.053
     - 0.217
     - at most 0.5
   * - largest Vce, power-up and step (V) (step)
     - 0.96
     - 1.00
     - 0.90
     - at most 1.5
   * - largest Vce, tone and blocker (V) (filter)
     - 1.01
     - 1.06
     - 0.95
     - at most 1.5
   * - blocker rejection at 1.1 f0 (dB) (filter)
     - 17.0
     - 16.9
     - 16.9
     - at least 15
   * - power (mW) (filter)
     - 31.2
     - 25.5
     - 38.6
     - at most 40 at tt

The operating point at the Q = 40 code, from the same ac runs (extracted):

.. list-table::
   :header-rows: 1

   * - Node (V)
     - tt
     - slow_cold
     - fast_hot
   * - vd
     - 2.349
     - 2.231
     - 2.466
   * - vcas
     - 2.148
     - 2.041
     - 2.256
   * - vb
     - 1.397
     - 1.327
     - 1.467
   * - nb
     - 0.834
     - 0.883
     - 0.783
   * - doublet tails, mean
     - 0.788
     - 0.560
     - 1.045

Schematic against extracted
---------------------------

The schematic column comes from ``signoff sim signoff/qbpf.toml BENCH
--corner CORNER --samples 0 --schematic`` on the sources of this revision,
the extracted column from the sign-off run above. The extraction adds about
2.0 pF of wiring capacitance inside qcore, which lowers f0 by about 25 MHz
and moves the Q = 40 code by one to two LSBs. The tank capacitor outside the
core centres f0 on the extracted netlist, so the schematic's f0 at fast_hot
sits close to the upper limit and is not the signed-off figure.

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
     - 2.467
     - 2.440
     - 2.354
     - 2.331
     - 2.597
     - 2.563
     - 2.30 to 2.60
   * - Q at the Q = 40 code (ac)
     - 42.2
     - 39.1
     - 38.8
     - 39.7
     - 41.7
     - 38.8
     - 36 to 44
   * - Q = 40 code (ac)
     - 30
     - 28
     - 34
     - 33
     - 26
     - 24
     -
   * - Q at code 0 (ac)
     - 7.30
     - 7.20
     - 7.07
     - 6.98
     - 7.56
     - 7.45
     - at most 8
   * - highest stable code (ac)
     - 37
     - 36
     - 43
     - 42
     - 32
     - 31
     - Q of 60 reachable
   * - Q of the typical code 28 (ac)
     - 33.4
     - 39.1
     - 23.3
     - 26.0
     - 58.6
     - 79.1
     -
   * - transducer gain (dB) (ac)
     - 10.6
     - 9.8
     - 9.1
     - 9.2
     - 11.3
     - 10.4
     - at least 4
   * - tank voltage gain (ac)
     - 2.25
     - 2.05
     - 1.96
     - 1.98
     - 2.36
     - 2.15
     - about 1 to 3.8
   * - noise figure (dB) (noise)
     - 20.4
     - 20.3
     - 20.2
     - 20.2
     - 20.6
     - 20.5
     - at most 24
   * - IIP3, tones at f0 +- 5 MHz (dBm) (twotone)
     - -8.82
     - -9.86
     -
     -
     -
     -
     - at least -15 (stretch -8)
   * - IM3 slope, -34 to -28 dBm (twotone)
     - 2.91
     - 2.83
     -
     -
     -
     -
     - 2.7 to 3.3
   * - step decay ratio, Q = 40 code (step)
     - 0.073
     - 0.062
     - 0.078
     - 0.086
     - 0.059
     - 0.052
     - at most 0.5
   * - step decay ratio, code 28 (step)
     - 0.046
     - 0.062
     - 0.050
     - 0.053
     - 0.125
     - 0.217
     - at most 0.5
   * - largest Vce, power-up and step (V) (step)
     - 0.96
     - 0.96
     - 1.00
     - 1.00
     - 0.90
     - 0.90
     - at most 1.5
   * - largest Vce, tone and blocker (V) (filter)
     - 1.02
     - 1.01
     - 1.06
     - 1.06
     - 0.96
     - 0.95
     - at most 1.5
   * - blocker rejection at 1.1 f0 (dB) (filter)
     - 17.8
     - 17.0
     - 16.8
     - 16.9
     - 17.8
     - 16.9
     - at least 15
   * - power (mW) (filter)
     - 31.6
     - 31.2
     - 25.6
     - 25.5
     - 39.1
     - 38.6
     - at most 40 at tt

Q spread of a fixed code
------------------------

The code is not trimmed. Code 28, the Q = 40 code at tt on the extracted
core, gives a loaded Q of 39.1 at tt, 26.0
at slow_cold and 79.1 at fast_hot (ac bench, q_fixed),
and its step response decays at every corner (step bench, decay ratio
0.062, 0.053 and
0.217). The spread comes from the inductor
loss, which scales with the square of f0 while the doublet's conductance
stays nearly constant: at Q = 40 the net conductance is about a fifth of the
inductor loss, so a 10 % change of that loss moves Q by about half. A
system that needs Q = 40 at every corner must choose the code per corner,
as the benches do, or add the Q-tuning loop of later work.

Drawn core
----------

.. figure:: plots/qcore_layout.png

   The drawn qcore, 36,659 um2. The doublet array with its guard ring is
   at the top centre, the divider MIMs on either side and the tail DAC with
   its code drivers below.

qcore is drawn by a klayout.db script from the kit's PCells, one at a time,
and passes the kit's DRC deck with no error and LVS against its schematic
(``signoff run signoff/qcore.toml``, SIGNOFF PASS). Antenna rules are not
run. Its extraction adds 2,037 fF of wiring capacitance.

* The 20 doublet units (Nx = 4) stand in one row of columns, each
  transistor above its own series diode, with the four-unit sides of both
  pairs centred on the middle and a dummy column at each end.
* The extraction gives capacitance only, so the layout script prints the
  resistance of every emitter, diode and tail strap from its squares, its
  via cuts and the kit's sheet resistances, and fails when the wiring in
  series with a doublet side exceeds 10 % of that side's emitter
  resistance. The sums are 0.24 ohm on each four-unit side (limit
  0.355 ohm) and 0.61 ohm on each one-unit side (limit 1.42 ohm).
* The tail DAC's half-legs sit in four quadrants about one centre (tail a,
  tail b above, tail b, tail a below), each with its switch beside it. The
  six code drivers sit in one row below the array.
* Ca (4 units) and Cb (7 units) of each side are built from equal
  11.52 um MIMs, mirrored between the p and n sides. The divider ratio at
  the tank is 0.328 at tt (gq bench, extracted).
* The code drivers give a skew of the six switch gates of at most
  91 ps at slow_cold (drivers bench, extracted), so a carry never
  holds an intermediate code for long.

Out-of-range codes
------------------

Codes above the Q = 60 point are outside specified use. At code 63 the
filter oscillates at every corner, with 1.97 V peak-to-peak on the tank and a largest Vce of 1.46 V at tt, 1.37 V peak-to-peak on the tank and a largest Vce of 1.37 V at slow_cold, 2.66 V peak-to-peak on the tank and a largest Vce of 1.61 V at fast_hot (code63 bench in the
crossing runs, extracted). The largest Vce then exceeds the 1.5 V limit of
the npn13G2 at fast_hot. qctl, not built yet, must hold the code at 0 while
its reset is asserted and refuse codes above a stable ceiling. Until then
the code source must keep the filter below the highest stable code of each
corner.

A full-scale code step pulls the mirror line down for about 40 ns at
slow_cold, because the legs' gate charge comes from the reference alone.
A step of one LSB switches fewer legs. In the code walk under qctl, the
tone at f0 still settles after the last step with a time constant of about
30 ns at every corner, slower than the tank, so the walk bench waits 125 ns
at the top before its input step. The decay ratio of that step is 0.042,
0.065 and 0.060 at tt, slow_cold and fast_hot, and 0.20 to 0.22 after the
walk back to code 0 (walk bench, extracted).

Crossings
---------

``make crossings`` runs the step and ac benches outside continuous
integration at slow process and -20 C at 2.625 V, at slow process hot and
fast process cold at both supply ends, with the passives at the corner
opposite to the MOS process, with vddd held at 0 V for 1 us after vdd, and
at code 63. Every figure with a limit of the specification is met there on
the extracted core. f0 stays within 2.329 to 2.565 GHz, and the largest Vce
through power-up and the input step is 1.02 V. The crossing runs report
lists every figure.

Curves
------

The plots are made by ``make plots`` (tools/plots.py) from the run folders of
the last sign-off run and of ``make blocks``, and the layout by
``make layout-plot``.

.. figure:: plots/response.png

   Transducer gain at the Q = 40 code of each corner (ac bench, extracted).

.. figure:: plots/gq.png

   Doublet conductance at the tank against code (gq bench, extracted).

.. figure:: plots/twotone.png

   Output spectrum with two tones of -28 dBm at f0 +- 5 MHz, tt (twotone
   bench, extracted).

.. figure:: plots/step.png

   Differential output after a 100 mV input step, tt (step bench,
   extracted).

Not yet characterised
---------------------

The real-number model with its SFDR figure and the model's gain row, qctl
with its flow, reset test and code walk, and the planted faults of the model
and the logic are not built.
