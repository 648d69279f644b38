qbpf datasheet
==============

qbpf is a second-order LC bandpass filter at 2.45 GHz for the receive path of
an IHP SG13G2 radio. Its loaded Q is set from 7 to above 60 by a 6-bit code,
and its in-band linearity comes from a capacitive divider ahead of a
series-diode multi-tanh doublet that cancels the tank loss.

Every figure on this page comes from schematic simulation in ngspice with
estimated wire loads. None comes from an extracted layout or from a model.
The run that made each figure is named beside it.

Operation
---------

An input pair with resistive emitter degeneration (Gf, 1.35 mS) drives a
3 nH differential tank whose inductor has a Q of 8 at 2.45 GHz. A cap_cmim
divider with a = 1/3 feeds a fraction of the tank swing to the doublet (two
unbalanced pairs with emitter-area ratio 4 and one series diode each), whose
cross-coupled collectors present a negative conductance to the tank. The
doublet's conductance is proportional to its tail current over the thermal
voltage, so a reference current proportional to absolute temperature holds
it nearly constant from -20 to 85 C. Each of the two tails is a 6-bit binary
DAC of 40 uA LSB at 27 C. Emitter followers at 4 mA drive the output.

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
     - Q code at vddd logic levels, q[5] is the MSB
   * - iref
     - input
     - 100 uA at 27 C, proportional to absolute temperature, sunk into the
       pin from vdd
   * - vdd, vddd, vss
     - supply
     - 2.5 V +-5 %, 1.2 V +-10 %, ground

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
at its own Q = 40 code. With mismatch (fixed seeds at tt), the loaded Q stays
within 38.1 to 42.5 over ten seeds and IIP3 within -9.7 to -7.7 dBm over
five.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Specification
   * - centre frequency (GHz)
     - 2.440
     - 2.328
     - 2.569
     - 2.30 to 2.60
   * - loaded Q at the Q = 40 code
     - 41.0
     - 41.1
     - 41.5
     - 36 to 44
   * - Q = 40 code
     - 31
     - 36
     - 27
     -
   * - loaded Q at code 0
     - 7.24
     - 7.00
     - 7.49
     - at most 8
   * - highest stable code
     - 39
     - 45
     - 34
     - Q of at least 60 reachable
   * - transducer gain (dB)
     - 11.8
     - 11.1
     - 12.6
     - at least 4
   * - noise figure (dB)
     - 19.1
     - 19.0
     - 19.3
     - at most 24
   * - IIP3, tones at f0 +- 5 MHz (dBm)
     - -9.4
     -
     -
     - at least -15
   * - blocker rejection at 1.1 f0 (dB)
     - 17.3
     - 16.7
     - 17.5
     - at least 15
   * - step decay ratio
     - 0.069
     - 0.092
     - 0.062
     - at most 0.5
   * - largest Vce of any npn13G2 (V)
     - 1.03
     - 1.08
     - 0.98
     - at most 1.5
   * - power (mW)
     - 31.8
     - 25.9
     - 39.4
     - at most 40 at tt

Q spread of a fixed code
------------------------

The code is not trimmed. Code 31, the Q = 40 code at tt, gives a loaded Q of
41.0 at tt, 26.2 at slow_cold and 93.9 at fast_hot (ac bench, q_fixed), and
its step response decays at every corner (step bench, decay ratio 0.069,
0.055 and 0.272). The spread comes from the inductor loss, which scales with
the square of f0 while the doublet's conductance stays nearly constant: at
Q = 40 the net conductance is about a fifth of the inductor loss, so a 10 %
change of that loss moves Q by about half. A system that needs Q = 40 at
every corner must choose the code per corner, as the benches do, or add the
Q-tuning loop of later work.

Curves
------

The plots are made by ``make plots`` (tools/plots.py) from the run folders of
the last sign-off run and of ``make gq``.

.. figure:: plots/response.png

   Transducer gain at the Q = 40 code of each corner (ac bench).

.. figure:: plots/gq.png

   Doublet conductance at the tank against code (gq bench).

.. figure:: plots/twotone.png

   Output spectrum with two tones of -28 dBm at f0 +- 5 MHz, tt (twotone
   bench).

.. figure:: plots/step.png

   Differential output after a 100 mV input step, tt (step bench).

Not yet characterised
---------------------

The drawn qcore and its extracted netlist, the real-number model with its
SFDR figure, and qctl are not built. IIP3 misses its stretch goal of -8 dBm
at tt. The crossings outside continuous integration have not been run.
