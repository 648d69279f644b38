qbpf real-number model
======================

The model (``model/qbpf_model.sv``) describes qbpf as a differential
resonator driven by Gf, with the doublet's conductance set by the code and
the buffer at its output. It runs under Verilator with a fixed step and
takes every number from a parameter file that the model bench writes from
block simulations at one corner. It carries the records that are too long
for the transistors (the two-tone sweep and SFDR), and a testbench of the
logic drives it as the filter.

Equations
---------

The tank has two states, the differential voltage v across tp and tn and
the current i_L of the inductor with its series loss:

.. code-block:: text

   (c_tank + c_code[q]) dv/dt = i_gf - g_tank v - i_q - i_L
   l_tank di_L/dt            = v - r_tank i_L

   i_gf = gm_gf vin (1 - (4/3) g3_gf vin^2)
   i_q  = g_code[q] v (1 - (4/3) g3_q v^2)
   vout = gain_buffer v (1 - (4/3) g3_buffer v^2)

vin is the open-circuit differential voltage of the source, which sits
behind 50 ohm per side, and vout is the differential voltage across the
100 ohm load. Each cubic term is measured as the fall of a fundamental,
g(A) = g0 (1 - g3 A^2) at amplitude A, which an instantaneous cubic gives
with the factor 4/3. The doublet's conductance and cubic term are referred
to the tank voltage, so the divider ratio is not applied again. g3_q is
measured at the corner's own Q = 40 code (the code whose Q, from the
equations, lies nearest 40) and applies to every code.

The states advance by one fourth-order Runge-Kutta step of ``dt`` on each
rising edge of ``tick``, with vin taken as a straight line from its value at
the previous edge to its value at this one. vout and vtank are updated on
the same edge.

The loaded Q that ``q_of(code)`` returns is that of the small-signal poles:

.. code-block:: text

   Q = sqrt((g r + 1) c l) / (g l + c r)
   with c = c_tank + c_code[code], g = g_tank + g_code[code], l = l_tank, r = r_tank

It is negative for a code whose poles lie in the right half plane, which
oscillates. ``f0`` is 1 / (2 pi sqrt(l_tank (c_tank + c_code[0]))), the
lossless resonance at code 0.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Description
   * - tick
     - input
     - logic
     - each rising edge advances the model by one step of dt
   * - q
     - input
     - logic [5:0]
     - Q code, read on each rising edge of tick
   * - vin
     - input
     - real
     - differential source voltage (V), behind 50 ohm per side
   * - vout
     - output
     - real
     - differential output voltage (V) across the 100 ohm load
   * - vtank
     - output
     - real
     - differential tank voltage (V)

``dt`` (s) and ``f0`` (Hz) are module variables that a testbench can read
hierarchically once time 0 has passed.

Parameter file
--------------

The file is named by the plusarg ``+params=FILE``. Each line holds a name
and a number in SI units, and ``#`` starts a comment. Every parameter below
is required. A missing file, a missing, unknown or repeated name, a line
that is not a name and one value, or a value that is not a number stops the
simulation with ``$fatal`` and a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Measured by
   * - dt
     - s
     - integration step, at most 1/32 of a period at f0
     - 1/64 of the period of the 5 MHz grid frequency at or above f0
   * - c_tank
     - F
     - tank capacitance with every load, less the doublet's
     - tank run, less c_code00
   * - l_tank
     - H
     - tank inductance
     - tank run
   * - r_tank
     - ohm
     - series loss of the inductor
     - tank run
   * - g_tank
     - S
     - parallel loss of the tank with every load, less the doublet's
     - tank run, less g_code00
   * - g_code00 .. g_code63
     - S
     - doublet conductance at the tank for each code, negative where it
       cancels loss
     - doublet sweep, real part
   * - c_code00 .. c_code63
     - F
     - doublet capacitance at the tank for each code
     - doublet sweep, imaginary part over 2 pi f0
   * - g3_q
     - 1/V^2
     - cubic term of the doublet, against the tank amplitude, with the
       tank's common mode free
     - doublet compression run in the whole filter
   * - gm_gf
     - S
     - Gf's transconductance from the source voltage to the tank current
     - Gf run
   * - g3_gf
     - 1/V^2
     - Gf's cubic term, against the source amplitude
     - Gf run
   * - gain_buffer
     - V/V
     - buffer gain from the tank to the load
     - buffer run
   * - g3_buffer
     - 1/V^2
     - buffer's cubic term, against the tank amplitude
     - buffer run

Block runs
----------

The model bench (``benches/model.py``) makes every parameter at the corner
that it is given, from the netlists that signoff supplies, with qcore
extracted and the other blocks as schematics. Each block is biased from the
bias cell with the fixture's reference current.

Tank run. The whole filter at code 0, with the source off, is driven by a
differential AC current into tp and tn. Its impedance from 2.0 to 2.9 GHz is
fitted, within 5 % of the peak, by a capacitance and a parallel conductance
beside an inductance with a series resistance. The fit includes the
doublet at code 0, whose admittance from the doublet sweep is subtracted,
so that it is not counted twice.

Doublet sweep. qcore alone, its tank nodes held at vdd by ideal sources with
1 V of differential AC, is run at the tank's f0 for all 64 codes. The
differential admittance gives g_code and c_code.

Compression runs. Gf from a 50 ohm per side source (0.1 and 0.3 V) and
the buffer into 100 ohm (tank amplitudes 0.1 and 0.3 V) are each run in
transient at the resonance of the Q = 40 code. The fundamental over the last
four cycles at the two amplitudes gives g0 and g3 (the magnitude of the
fundamental). The small-signal values are the g0 of these runs.

The doublet's compression is run in the whole filter, because its even-order
currents drive the tank's common mode, which the unbalanced pairs turn back
into differential third-order current. The bench writes a copy of qbpf with
tp and tn brought out as ports, drives them by two floating sources of
opposite phase (tank amplitudes 0.05 and 0.15 V), so that the common mode is
set by the tank and its loads as in use, and takes the in-phase fundamental
of the current into the sources at the Q = 40 code and at code 0. Their
difference is the doublet's share, from which g0 and g3_q follow. Taken from
qcore alone with its tank nodes held by ideal sources, g3_q reads about 15 %
low and the model's IIP3 about 0.6 dB high (design note on the model's
common-mode miss).

Model bench
-----------

After the parameter file, the bench runs the whole transistor filter: the
code search of the ac bench, its response at the Q = 40 code, and .noise
over that code's 3 dB band. The model is then driven at the same code by an
impulse, whose spectrum gives its response, f0, Q and gain, by two tones at
f0 +- 5 MHz at -34 and -28 dBm per tone, and by a sweep of two tones from
-50 to -30 dBm in 1 dB steps. At tt the bench also runs the twotone bench's
deck on its own netlist for the comparison and for the run times.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_db, gain_transistor_db, gain_error_db
     - transducer gain at the output peak, model and transistors, at the
       transistors' Q = 40 code, and their absolute difference (row
       model_gain)
   * - iip3_model_dbm, iip3_transistor_dbm, iip3_error_db
     - IIP3 from -34 and -28 dBm per tone, model and transistors (tt only),
       and their absolute difference (row model_iip3)
   * - iip3_fit_dbm, im3_slope_fit
     - IIP3 where the fitted 1:1 and 3:1 lines of the sweep cross, and the
       IM3 slope of a free fit
   * - noise_floor_dbm, sfdr_db
     - the transistors' output noise over the 3 dB band referred to the
       input at their midband gain, and 2/3 of its distance below
       iip3_fit_dbm (row sfdr). The bench integrates the square of
       onoise_spectrum by trapezoids between the 3 dB edges, because
       ngspice's onoise_total loses the flanks of a resonance (design note
       on the SFDR noise floor)
   * - f0_ghz, q, q_equation
     - the model's peak and Q from its response, and q_of at that code
   * - code, code_model, code_max, q_code0
     - the transistors' Q = 40 code, the model's own, the model's highest
       stable code and its Q at code 0
   * - model_time_s, transistor_time_s, time_ratio
     - run time of the two-level two-tone on the model and on the
       transistors (tt only), and their ratio

The bench writes ``model_params.txt``, ``model_q.txt`` (Q against code),
``model_twotone.txt`` (the sweep) and ``model_response.txt`` (model and
transistor gain against frequency) into its run folder.

Agreement with the transistors
------------------------------

The model and the transistors are compared at the transistors' Q = 40 code.
The model's own Q = 40 code is the transistors' at every corner. The figures come from the model bench on this revision (``signoff sim
signoff/qbpf.toml model --corner CORNER --samples 0``), with every block but
the tank drawn and extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Q = 40 code
     - 33
     - 39
     - 29
   * - f0 (GHz), model / transistors
     - 2.4422 / 2.4426
     - 2.3333 / 2.3337
     - 2.5674 / 2.5677
   * - Q, model / transistors
     - 39.7 / 40.1
     - 41.5 / 41.8
     - 41.6 / 42.1
   * - gain error (dB)
     - 0.01
     - 0.01
     - 0.02
   * - IIP3 at -34 and -28 dBm (dBm), model / transistors
     - -6.35 / -6.53
     -
     -
   * - IIP3 from the fitted lines (dBm), model
     - -6.38
     - -8.17
     - -5.68
   * - g3_q (1/V^2)
     - 0.277
     - 0.404
     - 0.188
   * - SFDR (dB), model with the transistors' noise integrated by the
       bench (``signoff sim signoff/qbpf.toml model --corner CORNER
       --samples 0``, every block but the tank drawn, with the fine and
       kick legs)
     - 46.4
     - 45.6
     - 46.6

At tt the model's IIP3 lies 0.18 dB above the transistors', inside the 1 dB
of row model_iip3. With g3_q taken from qcore alone it once lay 1.49 dB
above (design note on the model's common-mode miss). The tank now damps its
common mode near 2 f0, which the model does not represent, and the
agreement improved from 0.88 dB on the first drawn core to about 0.2 dB. On
the schematic the comparison reads 0.08 dB (-5.36 against -5.28 dBm,
``signoff sim ... model --corner tt --schematic``). On the first drawn core
the doublet dominated the model's third-order product: without its cubic
term the model's IIP3 rose to +2.8 dBm.

Halving dt with the fast_hot parameter file moved the model's gain by
0.00002 dB, its Q by 2 ppm and its IIP3 at -34 and -28 dBm by 0.005 dB, and
it moves the ideal resonator's Q, gain and peak by less than 0.1 % (unit
tests). The model's two-level two-tone took 0.72 s at tt against 483 s for
the transistors' twotone deck, code search included (model bench).
