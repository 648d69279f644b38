Design review
=============

The plan was reviewed against the specification before any design work, by
reading and hand calculation from the kit's models. Each finding below is kept
with its failing case, its severity, the fix now in the design and the bench or
row that covers it in continuous integration. A second review of the plan
added C1 and C2.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Doublet units of Nx = 1 (re 28.5 ohm, IKF 2.25 mA, rb 108 ohm) give
       only 0.63 to 0.72 of the ideal G0, so code 63 reaches Q of about 35
       at tt and 29 at slow_cold.
     - Units are npn13G2 with Nx = 4. The DAC full scale is sized from the
       Gq block sweep at slow_cold.
     - rows q40 and q_high at every corner; the gq bench (G0 against code
       and cubic term, ``make gq``) at every corner
   * - R2
     - serious
     - Other losses are about 20 uS, not 0.5 mS, and the inductor Q rises to
       8.4 at the fast corner, so Q at code 0 is 8.35 and q_low fails at
       fast_hot.
     - A floating rppd of about 4.4 kohm across tp and tn adds 0.22 mS.
     - row q_low at every corner
   * - R3
     - serious
     - With Cb and the vd decoupling returned to vss, the doublet bases lag
       vd by about 0.35 V during a 100 ns supply ramp and Vce reaches
       1.43 V.
     - Cb and the vd decoupling return to vdd, so the bases follow vd.
     - row vce_step at every corner (step bench); the crossing run at slow
       process, -20 C and 2.625 V is not run yet (pending list, crossings)
   * - R4
     - moderate
     - With vdd up and vddd at 0 V, a reference switch gated from vddd
       opens, iref pulls nb toward vdd and the unswitched sinks run at
       several times their current.
     - The always-on reference switch takes its gate from an rppd tap at
       0.45 vdd.
     - the step bench ramps vddd 50 ns after vdd; row vce_step; the
       crossing run with vddd held at 0 V for 1 us is not run yet (pending
       list, crossings)
   * - R5
     - moderate
     - Buffer sinks of 3 mA fall to 2.5 mA at -20 C against 3 mA peak into
       the floating load, and the real doublet's cubic term is twice the
       ideal, so IIP3 is about -10.5 dBm.
     - Buffer at 4 mA per side at 27 C; Nx = 4 doublet units.
     - rows iip3, iip3_mismatch and iip3_stretch (twotone bench); rows vce
       and power (filter bench)
   * - R6
     - moderate
     - Tones at -24 and -18 dBm give an IM3 slope of 1.8 to 2.4, and the
       reading overstates IIP3 by several dB.
     - Tones at -34 and -28 dBm per tone; IIP3 is printed only when the IM3
       slope lies between 2.7 and 3.3.
     - twotone bench; the slope guard is tested on synthetic two-tone
       records in the unit tests
   * - R7
     - moderate
     - A -20 dBm tone with a -10 dBm blocker read as an output ratio is
       compressed, and an off-grid blocker reads up to 3.9 dB low.
     - Rejection is the gain at f0 less the gain at the blocker, each as
       output over input amplitude, with a -30 dBm tone and a -10 dBm
       blocker on the 5 MHz grid nearest 1.1 f0.
     - rows function_tt and function (filter bench); unit tests of the
       rejection measurement
   * - R8
     - moderate
     - With 98 % of the tank capacitance in MIM, f0 moves by -4.6 % and
       +5.4 %, so a junction share of 20 % would put fast_hot above
       2.60 GHz.
     - Typical f0 is centred at 2.44 GHz and the junction share is kept
       below about 5 %.
     - row f0 at every corner (ac bench)
   * - C1
     - serious
     - No configuration judges an extracted layout, so f0, gain and
       stability pass on schematics, and a qcore with an LVS mismatch
       would pass every row.
     - A configuration of kind analog for the drawn qcore, with DRC, LVS
       and the ac and step benches on its extracted netlist at all three
       corners. Not built yet, because qcore is not drawn yet.
     - listed in the pending list (qcore_layout, qcore_analog_config)
   * - C2
     - serious
     - Each corner searches for its own Q = 40 code, which hides the Q
       spread of the code a user programs and any oscillation of it.
     - The typical Q = 40 code is stored as a constant in the code search.
       Every corner reports its Q and stability (ac bench, q_fixed and
       stable_fixed) and runs the step test with it.
     - project row stable_fixed (step bench, decay_ratio_fixed) at every
       corner
