Common mode of the tank
=======================

The tank's common mode took about 1.4 dB of IIP3 at tt (design note on the
model's common-mode miss). The doublet's pairs are unbalanced (K = 4), so
their even-order currents add in the common mode and flow into the tank's
common-mode impedance near 2 f0. The divider passes the resulting voltage to
both doublet bases, and the unbalanced pairs mix it with the fundamental into
differential third-order current. With uncoupled inductor halves that
impedance peaks close to 2 f0, so the loss could be an artefact of a coupling
of zero (design review, third round, R17). The tank model now carries the
coupling, and the tank has a common-mode damping network that holds for every
coupling from 0 to 0.75.

Coupling
--------

The inductor halves are 1.5 nH / (1 + k) each with a mutual coupling k
(``tank_k`` in the benches, 0 unless ``--at tank_k=K`` sets it), oriented so
that the mutual inductance adds for the current from tp through the centre
tap to tn. The differential inductance therefore stays 3 nH, and each node
sees 1.5 nH (1 - k) / (1 + k) in the common mode. An ac run of the inductor
alone at k = 0, 0.4, 0.6 and 0.75 gave a differential inductance of 3.000 nH
and 5.78 ohm of series loss at every k, a Q of 7.99 at 2.45 GHz, and a
common-mode inductance per node of 1.500, 0.643, 0.375 and 0.214 nH. An ac run
of the whole tank subcircuit gave the same differential impedance at every
k.

Hand analysis
-------------

Per node, the common mode is the inductor branch, Lcm = 1.5 nH (1 - k) /
(1 + k) in series with 2.89 ohm, in parallel with the node's capacitance to
AC ground Cn and the loss of the blocks on the node Rn. The cm bench's
ringing without treatment gives both. At k = 0 it rings at 4.68 GHz with a Q
of 5.9, so Cn = 0.77 pF (the divider's Ca in series with Cb, about 0.51 pF,
with Gf, the buffer and the wires), and Rn is about 380 ohm, which the
inductor's own Q of 15 at that frequency cannot explain alone. With these
values the model gives 4.70, 7.18, 9.40 and 12.4 GHz at k = 0, 0.4, 0.6 and
0.75, against 4.68, 7.25, 9.75 and 13.0 GHz from the bench.

The IIP3 loss follows the common-mode impedance at 2 f0 = 4.88 GHz, Zcm.
Two treatments were compared on this model.

A resistor Rct in series with the centre tap carries the common-mode current
of both halves, so each node sees 2 Rct in series with its half. It lowers
the peak at k = 0, but at high k the inductor branch is already a low
impedance and 2 Rct dominates it, so Zcm rises above its untreated value for
k of about 0.4 and higher. It also drops the tank's DC current, about 3.6 mA
at the Q = 40 code and over 6 mA at code 63, off the collectors of the
doublet and Gf, 72 mV and 120 mV for Rct = 20 ohm.

A shunt network that loads only the common mode avoids both. Each node has a
capacitor Cx to a shared node x, and x returns to vdd, the tank's AC
reference, through a resistor R. In the differential mode x is a virtual
ground, so each node sees Cx alone, without loss or resistor noise, and the
tank capacitor is reduced by Cx / 2 so that f0 stays put. In the common mode
each node sees Cx in series with 2 R, which damps the resonance. A larger Cx
damps more but leaves less of the tank capacitor for the f0 trim; Cx = 1.5 pF
leaves 0.29 pF of the 1.04 pF, and R = 20 ohm then gives the lowest Zcm at
k = 0 that stays below the untreated value at every k.

.. list-table:: Common-mode impedance per node at 2 f0 (ohm), and the
   common-mode resonance, hand model
   :header-rows: 1

   * - k
     - untreated
     - Rct = 10 ohm
     - Rct = 20 ohm
     - Cx = 1.5 pF, R = 20 ohm
     - resonance, untreated
     - resonance, Cx and R
   * - 0
     - 225
     - 78
     - 55
     - 38
     - 4.70 GHz, Q 5.5
     - 3.36 GHz, Q 1.0
   * - 0.2
     - 96
     - 54
     - 45
     - 40
     - 5.76 GHz, Q 5.7
     - 4.59 GHz, Q 1.0
   * - 0.4
     - 36
     - 36
     - 38
     - 30
     - 7.18 GHz, Q 5.7
     - 6.34 GHz, Q 1.1
   * - 0.6
     - 16
     - 26
     - 33
     - 16
     - 9.40 GHz, Q 5.3
     - 8.94 GHz, Q 1.3
   * - 0.75
     - 8
     - 22
     - 31
     - 8
     - 12.4 GHz, Q 4.6
     - 12.3 GHz, Q 1.6

Over k from 0 to 0.75 the shunt network holds Zcm at about 40 ohm or less and at
0.99 of the untreated value or less.

Design
------

The network sits in the tank subcircuit, outside the drawn core.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - value
   * - Cx, one per node to x (cap_cmim)
     - 31.6 um square
     - 1.50 pF
   * - R, x to vdd (rppd)
     - w = 10 um, l = 0.5 um
     - 20.0 ohm
   * - tank capacitor, two anti-parallel (cap_cmim)
     - 9.51 um square, was 18.6 um
     - 0.137 pF each, was 0.522 pF

The network carries no DC current. The kit's MIM model has 55 mohm in series
with each capacitor, and Cx now carries most of the differential capacitor
current, so the differential loss rises slightly: Q at code 0 falls from 7.20
to 7.18 and the loaded Q of code 28 from 39.1 to 38.5 at tt.

Results
-------

All figures below come from the extracted core (qcore extracted, the other
blocks as schematics with estimated wire loads) at tank_k = 0 unless a row
names another k. "Before" is the untreated tank with the coupling added, and
"after" the tank with the network.

.. list-table:: Single benches
   :header-rows: 1

   * - figure
     - corner
     - before
     - after
   * - f0 (GHz)
     - tt
     - 2.4398
     - 2.4398
   * - f0 (GHz)
     - slow_cold
     - 2.331
     - 2.3314
   * - f0 (GHz)
     - fast_hot
     - 2.563
     - 2.5632
   * - Q of the Q = 40 code (code 28)
     - tt
     - 39.1
     - 38.5
   * - transducer gain (dB)
     - tt
     - 9.77
     - 9.65
   * - tank voltage gain
     - tt
     - 2.05
     - 2.02
   * - noise figure (dB)
     - tt
     - 20.328
     - 20.331
   * - IIP3 (dBm), IM3 slope
     - tt
     - -9.86, 2.83
     - -8.53, 2.87
   * - step decay ratio
     - tt
     - 0.062
     - 0.060
   * - cm decay ratio, first ringing (mV)
     - tt
     - 0.0066, 7.81
     - 0.0113, 4.54
   * - cm decay ratio, first ringing (mV)
     - slow_cold
     - 0.0073, 7.49
     - 0.0122, 4.47
   * - cm decay ratio, first ringing (mV)
     - fast_hot
     - 0.0056, 8.17
     - 0.0100, 4.61

f0 keeps 31 MHz of margin to 2.30 GHz at slow_cold and 37 MHz to 2.60 GHz at
fast_hot. The "before" f0 at slow_cold and fast_hot and the step decay ratio
are the sign-off run's figures of the previous revision, whose tank was the
same at k = 0.

The common mode decays into the simulator's noise within about 3 ns before
the treatment and within about 1 ns after it, at every corner and every k.
The cm decay ratio then compares that residue, about 0.05 uV 20 to 25 ns
after the step, with 1e-3 of the first ringing, so the smaller first ringing
after the treatment reads as a larger ratio. Both lie far below the limit of
0.5. Fitted to the bench's ringing, the common-mode resonance lies at 4.68,
7.25, 9.75 and 13.0 GHz with a Q of 5.9, 4.9, 4.2 and 3.8 before the
treatment, and at 2.99, 5.51, 8.36 and 12.5 GHz with a Q of 1.1, 0.9, 1.1 and
1.3 after it, for k = 0, 0.4, 0.6 and 0.75.

.. list-table:: Coupling sweep at tt
   :header-rows: 1

   * - k
     - IIP3 before (dBm)
     - IM3 slope before
     - cm decay ratio before
     - IIP3 after (dBm)
     - IM3 slope after
     - cm decay ratio after
   * - 0
     - -9.86
     - 2.83
     - 0.0066
     - -8.53
     - 2.87
     - 0.0113
   * - 0.4
     - -8.22
     - 2.88
     - 0.0104
     - -8.26
     - 2.88
     - 0.0162
   * - 0.6
     - -8.35
     - 2.88
     - 0.0139
     - -8.22
     - 2.88
     - 0.0205
   * - 0.75
     - -8.40
     - 2.88
     - 0.0192
     - -8.25
     - 2.88
     - 0.0268

Every run found code 28 as the Q = 40 code. Before the treatment the loss
appeared at k = 0 alone, where the common mode resonates at 2 f0; with any
coupling of 0.4 or more IIP3 was already within 0.1 dB of the ideal
common-mode hold of -8.46 dBm. After the treatment IIP3 lies between -8.53 and
-8.22 dBm over the whole range, so the 1.33 dB gained at k = 0 does not rest on
the value of k, and no k loses more than 0.04 dB against the untreated tank.
The stretch goal of -8 dBm is still missed by 0.22 to 0.53 dB.

The lowest IIP3 after the treatment is at k = 0, so the sign-off keeps
tank_k = 0. IIP3 (against the specification's -15 dBm) and the cm decay hold
their limits for every k from 0 to 0.75, the range over which the filter is
specified.

The tables above were run when the tank capacitor was 9.82 um, on the layout
before the doublet's tails were drawn apart. After that change and the lower
divider ratio (design note on the IIP3 stretch goal) the tank capacitor was
trimmed to 9.51 um, and ``make coupling`` on those sources gave -7.00, -6.69,
-6.66 and -6.70 dBm for k = 0, 0.4, 0.6 and 0.75, with the cm decay ratio at
0.029 or less and code 33 at every k (the coupling report). k = 0 still gives
the lowest IIP3. The other rows were run
at k = 0 only, because the coupling leaves the differential inductance, and
so f0, Q and gain, unchanged.

Common-mode kick bench
----------------------

The cm bench finds the Q = 40 code, steps a current of 200 uA into each tank
node together and records the common-mode tank voltage. Its decay ratio is
judged like the step bench's, the ringing 20 to 25 ns after the step over the
ringing 5 to 10 ns after it, with two changes. The step leaves the nodes
shifted by the kick current times the inductor loss (0.58 mV), which is far
larger than the ringing left after 5 ns, so each window's ringing is taken
about the window's own mean and not about the level before the step. And
because the common mode decays into the simulator's noise within a few
nanoseconds, the 5 to 10 ns ringing is taken as at least 1e-3 of the ringing
in the first 5 ns, so that the ratio of two noise readings (0.45 without this
floor, at tt in a first version of the bench) cannot fail a well-damped mode.
A mode that rings or grows still reads as a ratio near or above 1. Row
cm_decay holds the ratio at 0.5 or less at every corner.

Runs
----

.. list-table::
   :header-rows: 1

   * - figures
     - command
   * - coupling sweep, after
     - ``make coupling`` (``tools/coupling.py --jobs 2``), which writes the
       coupling report
   * - coupling sweep, before
     - the same runs on the previous tank, ``signoff sim signoff/qbpf.toml
       BENCH --corner tt -j 1 --samples 0 --at tank_k=K`` for twotone and cm
   * - ac, noise, step and cm, after
     - ``signoff sim signoff/qbpf.toml BENCH --corner CORNER -j 1 --samples 0``
   * - ac at tt, noise at tt and cm at slow_cold and fast_hot, before
     - the same commands on a copy of the sources with the previous tank
   * - inductor alone, hand model
     - a small ac deck of the inductor halves, and the equations above,
       outside the project
