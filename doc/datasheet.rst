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
Those marked schematic simulate every block as a schematic. Those marked
model come from the real-number model, whose parameters the model bench
takes from block simulations at the same corner. The run that made each
figure is named beside it.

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
vddd. Emitter followers at 4 mA drive the output. The code comes from qctl,
a synthesised controller on vddd that steps it by one LSB per clock, holds
it at 0 during reset and refuses codes above a ceiling.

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
sources of this revision (the sign-off run), each bench at its own Q = 40
code, on the extracted qcore. The walk and powerup benches drive the q pins
from qctl, the others from the bench.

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
   * - step decay ratio after the code walk to the Q = 40 code (walk)
     - 0.042
     - 0.070
     - 0.063
     - at most 0.5
   * - step decay ratio after the code walk back to code 0 (walk)
     - 0.203
     - 0.223
     - 0.201
     - at most 0.5
   * - largest Vce, code walk (V) (walk)
     - 0.95
     - 1.01
     - 0.88
     - at most 1.5
   * - largest Vce, power-up with qctl's flops at one (V) (powerup)
     - 0.87
     - 0.91
     - 0.83
     - at most 1.5
   * - largest code on the q pins while rst_n is low (powerup)
     - 0
     - 0
     - 0
     - 0
   * - model gain less transistor gain, absolute (dB) (model)
     - 0.04
     - 0.02
     - 0.05
     - at most 1 at tt
   * - model IIP3 less transistor IIP3, absolute (dB) (model)
     - 0.88
     -
     -
     - at most 1 at tt
   * - SFDR over the 3 dB band, model with .noise floor (dB) (model)
     - 48.8
     - 48.4
     - 49.0
     - stretch: at least 40 at tt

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
--corner CORNER --samples 0 --schematic``. The walk, powerup and model
benches were run so on this revision, the others on the revision that drew
qcore, whose circuits are the same. The extracted column comes from the
sign-off run above. The extraction adds about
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
   * - step decay ratio after the walk up (walk)
     - 0.091
     - 0.042
     - 0.038
     - 0.070
     - 0.065
     - 0.063
     - at most 0.5
   * - step decay ratio after the walk down (walk)
     - 0.196
     - 0.203
     - 0.238
     - 0.223
     - 0.206
     - 0.201
     - at most 0.5
   * - largest Vce, code walk (V) (walk)
     - 0.95
     - 0.95
     - 1.01
     - 1.01
     - 0.89
     - 0.88
     - at most 1.5
   * - largest Vce, power-up with qctl's flops at one (V) (powerup)
     - 0.87
     - 0.87
     - 0.91
     - 0.91
     - 0.83
     - 0.83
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
     - 0.04
     - 0.02
     - 0.02
     - 0.00
     - 0.05
     - at most 1 at tt
   * - model IIP3 less transistor IIP3, absolute (dB) (model)
     - 1.29
     - 0.88
     - 
     - 
     - 
     - 
     - at most 1 at tt
   * - model IIP3 / transistor IIP3 (dBm) (model)
     - -7.53 / -8.82
     - -8.98 / -9.86
     - 
     - 
     - 
     - 
     - 
   * - SFDR over the 3 dB band, model (dB) (model)
     - 50.2
     - 48.8
     - 49.6
     - 48.4
     - 50.7
     - 49.0
     - stretch: at least 40 at tt

Model against transistors
-------------------------

The real-number model (model/qbpf_model.sv, under Verilator) takes its tank,
doublet, Gf and buffer parameters from block simulations that the model
bench runs at the same corner on the extracted qcore, and is compared with
the whole transistor filter at the transistors' Q = 40 code, which was also
the model's own at every corner (model bench, sign-off run). The model
reference gives its equations and parameters.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - f0 (GHz), model / transistors
     - 2.4395 / 2.4398
     - 2.3312 / 2.3315
     - 2.5629 / 2.5632
   * - Q at the Q = 40 code, model / transistors
     - 38.5 / 39.1
     - 39.2 / 39.7
     - 38.1 / 38.8
   * - transducer gain (dB), model / transistors
     - 9.74 / 9.77
     - 9.16 / 9.18
     - 10.40 / 10.44
   * - IIP3 at -34 and -28 dBm (dBm), model / transistors
     - -8.98 / -9.86
     -
     -
   * - IIP3 from a 3:1 fit over 21 levels, -50 to -30 dBm (dBm), model
     - -9.04
     - -9.98
     - -8.41
   * - input noise over the 3 dB band (dBm), transistors' .noise
     - -82.3
     - -82.7
     - -81.9
   * - SFDR over the 3 dB band (dB), model
     - 48.8
     - 48.4
     - 49.0
   * - doublet cubic term g3 at the tank (1/V^2)
     - 0.582
     - 0.729
     - 0.474

The model's IIP3 lies 0.88 dB above the transistors' at tt. Its doublet
cubic term is taken in the whole filter with the tank's common mode free,
because the doublet's even-order currents drive that common mode and the
unbalanced pairs turn it back into third-order current. Taken from qcore
alone, the term left the model's IIP3 1.49 dB high (design note on the
model's common-mode miss). The model has no common-mode state of its own,
so the agreement holds for the present tank only. On the schematic core
the same comparison reads -7.53 dBm on the model against -8.82 dBm on the
transistors, 1.29 dB apart and outside the 1 dB of row model_iip3, which is
judged on the extracted core (model bench at tt, ``signoff sim
--schematic``).

The model's two-level two-tone runs in 0.33 s at tt against 371 s for the
transistors' twotone deck with its code search, a ratio of about 1,100
(model bench, sign-off run). Both are wall-clock times on a shared
machine and vary from run to run.

f0 and Q spread
---------------

Neither f0 nor Q is trimmed. Each corner has its own Q = 40 code, and the
codes on either side of it set how finely Q can be placed (ac bench,
extracted, sign-off run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - f0 at the Q = 40 code (GHz)
     - 2.440
     - 2.331
     - 2.563
   * - Q = 40 code
     - 28
     - 33
     - 24
   * - Q of the code below
     - 35.0
     - 36.0
     - 34.3
   * - Q at the Q = 40 code
     - 39.1
     - 39.7
     - 38.8
   * - Q of the code above
     - 44.2
     - 44.2
     - 44.5
   * - Q of the typical code 28
     - 39.1
     - 26.0
     - 79.1
   * - step decay ratio of code 28 (step)
     - 0.062
     - 0.053
     - 0.217

With mismatch (ten fixed seeds at tt, extracted, sign-off run) f0 lies
within 2.438 to 2.445 GHz, the Q = 40 code moves between 27 and 30, the Q
at that code lies within 37.8 to 42.1 and the gain within 9.45 to
10.40 dB. The Q of the typical code 28 spreads from 34.2 to 42.8 over the
same seeds. IIP3 lies within -10.5 to -9.6 dBm over five seeds.

f0 moves by -4.5 % and +5.0 % from tt to the extreme corners, because about
98 % of the tank capacitance is MIM. The Q of a fixed code spreads much
more, from 26.0 to 79.1 for code 28. The spread comes from the inductor
loss, which scales with the square of f0 while the doublet's conductance
stays nearly constant: at Q = 40 the net conductance is about a fifth of the
inductor loss, so a 10 % change of that loss moves Q by about half. A
system that needs Q = 40 at every corner must choose the code per corner,
as the benches do, or add the Q-tuning loop of later work. Code 28 is stable
at every corner, which is why qctl's ceiling resets to it.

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

.. list-table::
   :header-rows: 1

   * - Register
     - Reset value
     - Description
   * - goal
     - 0
     - code that q walks toward
   * - ceiling
     - 28
     - highest code that load accepts
   * - code
     - 0
     - code driven on q (gated by rst_n)

The ceiling resets to code 28, the typical Q = 40 code, whose step response
decays at every corner (step bench, stable_fixed). A target above the
ceiling is refused and leaves q where it is. A system that programs the
corner's own Q = 40 code above 28 (code 33 at slow_cold) raises the ceiling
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
stays at 0 throughout reset and the largest Vce is 0.87, 0.91 and 0.83 V at
tt, slow_cold and fast_hot (powerup bench, extracted, sign-off run).

Timing
~~~~~~

qctl is synthesised and routed by the kit's stock OpenROAD flow (``make
flow``) for a 100 MHz clock, with the slow and fast corners of the
standard cells, a 5 % derate, an 18 fF load and 2 ns of output delay on
each q output. It uses 134 cells, routes with no violation, and the worst
slack is 0.379 ns at the slow corner and 0.099 ns at the fast one, both of
them hold slack (flow bench, sign-off run). Every q output is driven by an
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
     - 0.042
     - 0.070
     - 0.063
   * - decay ratio after the walk down
     - 0.203
     - 0.223
     - 0.201
   * - largest Vce (V)
     - 0.95
     - 1.01
     - 0.88
   * - time the code on the pins exceeds the Q = 40 code (ps)
     - 0
     - 42
     - 8

qctl's own code never exceeds the target. After the port buffers the bits
of a carry switch up to about 36 ps apart, so at slow_cold the step from 32
to 31 shows code 63 on the pins for about 14 ps. That is short against the
tank's time constant of about 5 ns and has no visible effect on the tone.
The tone settles after each code step with a time constant of about 30 ns,
slower than the tank, so the bench waits 125 ns at the top before its input
step. The slow part is probably the mirror line, which a code step pulls
down (see Out-of-range codes); it has not been run on its own. At code 0 the
ringing has gone within 5 ns, and the ratio of about 0.2 comes from a slow
non-ringing tail of the step response.

Drawn core
----------

.. figure:: plots/qcore_layout.png

   The drawn qcore, 37,660 um2. The doublet array with its guard ring is
   at the top centre, the divider MIMs on either side and the tail DAC with
   its code drivers below.

qcore is drawn by a klayout.db script from the kit's PCells, one at a time,
and passes the kit's DRC deck with no error and LVS against its schematic
(``signoff run signoff/qcore.toml``, SIGNOFF PASS). Antenna rules are not
run. Its extraction adds 1,875 fF of wiring capacitance.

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
  six code drivers sit in one row below the array. The two tails are kept
  apart (10.7 fF between them), because they swing in antiphase and their
  coupling costs the doublet's linearity (design note on the drawn
  doublet's parasitics).
* Ca (4 units) and Cb (7 units) of each side are built from equal
  11.52 um MIMs, mirrored between the p and n sides. The divider ratio at
  the tank is 0.328 at tt (gq bench, extracted).
* The code drivers give a skew of the six switch gates of at most
  91 ps at slow_cold (drivers bench, extracted), so a carry never
  holds an intermediate code for long.

Out-of-range codes
------------------

Codes above the Q = 60 point are outside specified use. At code 63 the
filter oscillates at every corner, with 1.97, 1.37 and 2.66 V peak-to-peak
on the tank and a largest Vce of 1.46, 1.37 and 1.61 V at tt, slow_cold and
fast_hot (code63 bench in the crossing runs, extracted). The largest Vce
then exceeds the 1.5 V limit of the npn13G2 at fast_hot. qctl refuses any
target above its ceiling, which resets to code 28, stable at every corner,
so such a code is reached only if the ceiling is raised past the highest
stable code of the corner (36, 42 and 31 at tt, slow_cold and fast_hot, ac
bench, extracted).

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
at code 63. Every figure with a limit of the specification is met there on
the extracted core. f0 stays within 2.329 to 2.565 GHz, and the largest Vce
through power-up and the input step is 1.02 V. The crossing runs report
lists every figure.

Curves
------

The plots are made by ``make plots`` (tools/plots.py) from the run folders of
the sign-off run and of ``make blocks``, and the layout by
``make layout-plot``.

.. figure:: plots/responses.png

   Transducer gain at the codes that the code search runs, tt (ac bench,
   extracted).

.. figure:: plots/response.png

   Transducer gain at the Q = 40 code of each corner (ac bench, extracted).

.. figure:: plots/q_code.png

   Loaded Q against code at each corner: the model's equations (model
   bench, parameters from the extracted core) and the codes that the code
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
