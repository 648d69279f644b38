Design review
=============

The plan was reviewed against the specification before any design work, by
reading and hand calculation from the kit's models. Each finding below is kept
with its failing case, its severity, the fix now in the design and the bench or
row that covers it in continuous integration. A second review of the plan
added C1 and C2. C3 to C10 were found later, in the design and its
verification. A third review, of the plan beyond the specification (linearity
on the drawn core, every block drawn, power-down and Q calibration), added R15
to R19. A fourth review, of the plan for Q calibration, added R20 to R24 and
answered R15 with a fixed fraction of the oscillation onset read on a finer
code. Coverage named as planned belongs to the calibration logic, which is
not built yet.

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
       and cubic term, ``make blocks``) at every corner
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
       process, -20 C and 2.625 V (``make crossings``, largest Vce 1.01 V on
       the extracted core)
   * - R4
     - moderate
     - With vdd up and vddd at 0 V, a reference switch gated from vddd
       opens, iref pulls nb toward vdd and the unswitched sinks run at
       several times their current.
     - The always-on reference switch first took its gate from an rppd tap
       at 0.45 vdd. With power-down (R16) its gate comes from vddd again,
       and the level shifter of pd holds the filter in power-down while
       vddd is low, which opens the iref pin and clamps nb.
     - the step bench ramps vddd 50 ns after vdd; rows vce_step,
       pd_off_current_novddd, pd_vce_novddd and pd_lv_novddd (pd bench,
       vddd taken to 0 V in power-down), edges_vce_novddd and
       edges_lv_novddd (edges bench, vddd lost in normal use) at every
       corner; the crossing run with vddd held at 0 V for 1 us (``make
       crossings``)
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
       and the whole filter around its extracted netlist at all three
       corners. Every filter bench of the models configuration also runs
       on the extracted core.
     - signoff/qcore.toml (DRC, LVS, row f0_extracted); the rows f0, gain
       and stable of signoff/qbpf.toml on the extracted core
   * - C2
     - serious
     - Each corner searches for its own Q = 40 code, which hides the Q
       spread of the code a user programs and any oscillation of it.
     - The typical Q = 40 code is stored as a constant in the code search.
       Every corner reports its Q and stability (ac bench, q_fixed and
       stable_fixed) and runs the step test with it.
     - project row stable_fixed (step bench, decay_ratio_fixed) at every
       corner
   * - R9
     - serious
     - The extraction gives capacitance only, and an npn13G2's own wires get
       no resistance. A Metal2 strap of 60 x 2 um (2.6 ohm) in series with
       the four-unit side of a pair (3.55 ohm of emitter resistance) would
       move Q at a fixed code by about 13 % and shift the effective K, and
       no extracted figure would show it.
     - Each transistor is placed beside its own diode and each tail bus is
       fed at its centroid on stacked metal. ``make gds`` prints the
       resistance of every emitter, diode and tail strap from its squares
       and the sheet resistance, and fails when the wiring in series with a
       doublet side exceeds 10 % of that side's emitter resistance.
     - the strap table of ``make gds``; rows q40, q_high and iip3 on the
       extracted core (signoff/qbpf.toml)
   * - R10
     - serious
     - A model that applies the divider ratio again to the Gq sweep's
       conductance, or uses its cubic term as an instantaneous one, reads
       the doublet's IIP3 about 11 dB optimistic.
     - The model takes the tank voltage as its one reference, with
       i = G(code) v (1 - (4/3) g3 v^2) and g3 at the corner's own Q = 40
       code. The model bench compares it with the transistors at tt. g3
       taken from qcore alone left the model's IIP3 1.49 dB high, because
       the tank's common mode adds to the doublet's cubic term in the
       filter, so g3 is now taken in the whole filter with the common mode
       free (C8).
     - rows model_gain and model_iip3 (model bench)
   * - R11
     - serious
     - A code walk with no signal cannot fail, because a code step of the
       balanced doublet injects only common-mode current.
     - The walk bench runs qctl in Icarus under d_cosim on the filter with
       the extracted core. It walks from code 0 to the corner's own Q = 40
       code and back with a -40 dBm tone at f0 and a 100 mV step at each
       end. The tone is fitted before each step and removed before the
       step bench's decay ratio is read. The ratio is 0.050, 0.099 and
       0.082 at the top and 0.22, 0.23 and 0.22 at the bottom at tt,
       slow_cold and fast_hot (walk bench, extracted).
     - rows walk_top and walk_bottom at every corner
   * - R12
     - serious
     - q5's switches present about 0.8 pF. From a logic output the bits
       skew by about 3 ns, so the carry from 31 to 32 passes through code
       63 long enough for an in-band signal to grow.
     - qcore has a two-inverter driver for each bit on vddd, sized to its
       switch gates. On the extracted core the drivers bench gives at most
       17 fF on a code pin and a skew of the six gates of 87 ps (rising)
       and 60 ps (falling) at slow_cold.
       In the walk each q pin is driven by the kit's sg13g2_buf_1, the
       flow's port buffer. qctl's own code never exceeds the Q = 40 code.
       The code on the pins exceeds it for 18 ps in all at tt and 29 ps
       at slow_cold, whose walks pass the carry between 31 and 32 and show
       code 63 there for a few picoseconds, and never at fast_hot (walk
       bench, extracted).
     - drivers bench (``make check`` prints it at every corner); rows
       walk_top and walk_bottom; rows flow_slack_slow and flow_slack_fast,
       whose SDC loads each q output with 18 fF
   * - R13
     - serious
     - Until reset acts, the code is whatever the flops power up to, and at
       code 63 the filter oscillates with Vce above 1.5 V.
     - qctl holds q at 0 while rst_n is low. The powerup bench starts
       qctl with every flop at one, ramps the supplies with rst_n low and
       no clock edge until 205 ns, and releases reset at 250 ns. q stays
       at 0 and the largest Vce is 0.87, 0.91 and 0.82 V at tt, slow_cold
       and fast_hot (powerup bench, extracted). The code-63 run is part of
       the crossings, with its amplitude and largest Vce in the crossings
       report.
     - row vce_powerup at every corner; ``make crossings`` (code 63 at
       every corner: oscillation at every corner, largest Vce 1.51, 1.37
       and 1.65 V at tt, slow_cold and fast_hot on the extracted core);
       rows rtl_reset, vce_powerup and reset_code
   * - R14
     - serious
     - With qcore's layout key, a fault patched into spice/qcore.sp alone
       breaks LVS or leaves the simulated core unchanged, so the planted
       circuit fault tests nothing.
     - doublet_uncrossed patches layout/qcore.py and spice/qcore.sp
       together and remakes the extraction. The fault that moves a model
       figure ties Gf's cascode gates to vb. Since gf is drawn too, it
       patches layout/gf.py and spice/gf.sp together and remakes the
       extraction, so the drawn gf still matches its schematic. It lowers
       the gain on the transistors and Gf's transconductance in the model
       bench's block run (C9). A planted layout fault in the buffer drops
       its sinks' gates onto vss, which LVS catches.
     - the faults check of signoff/qbpf.toml (q_high and gain) and of
       signoff/buffer.toml (lvs)
   * - C3
     - moderate
     - IIP3 read -8.84 dBm at tt with the drawn divider's unit MIMs,
       short of the -8 dBm stretch goal.
     - Gf's degeneration was lengthened so that the tank voltage gain falls
       from 2.41 to about 2.0, which gave -7.43 dBm on the schematic (one
       recorded attempt, in the design notes). On the extracted core the
       doublet's cubic term was larger and IIP3 read -9.86 dBm. Three more
       attempts drew the doublet's tails apart, damped the tank's common
       mode and lowered the divider ratio to 0.30, which brought IIP3 to
       -7.00 dBm at tt on the extracted core (design note on the IIP3
       stretch goal).
     - row iip3_stretch (printed, gates nothing)
   * - C4
     - serious
     - At code 63 the first cut oscillated with up to 2.70 V peak-to-peak
       on the tank and a largest Vce of 1.41 to 1.69 V.
     - Codes above the Q = 60 point are outside specified use. The result
       at every corner is recorded by the crossings, and the datasheet
       states it. qctl's reset and ceiling must keep the filter out of
       those codes.
     - ``make crossings``; pending (qctl)
   * - C5
     - moderate
     - The ac bench's operating point passes through singular-matrix
       warnings and gmin stepping, and no run showed the point it settled
       on.
     - The ac bench prints vd, vcas, vb, nb and the doublet tail voltage
       at the Q = 40 code at every corner.
     - ac bench figures vd_v, vcas_v, vb_v, nb_v and tail_v
   * - C6
     - moderate
     - Gain, IIP3 and noise are tied to a tank voltage gain between about
       1 and 3.8, and no run printed it.
     - The ac bench prints the tank voltage over the source's open-circuit
       voltage at the output peak.
     - ac bench figure tank_gain
   * - C7
     - moderate
     - f0 sat 1.2 % inside each limit on the schematic, and the drawn core
       adds capacitance on the tank.
     - After extraction the tank MIMs, outside the core, re-centre typical
       f0 so that slow_cold and fast_hot keep about equal margin.
     - rows f0 and f0_extracted on the extracted core
   * - C8
     - moderate
     - The model's IIP3 read 1.49 dB above the transistors' at tt, with the
       doublet's cubic term taken from qcore alone between ideal sources.
     - The doublet's even-order currents drive the tank's common mode,
       which the unbalanced pairs turn into differential third-order
       current. Holding the tank's common mode with an ideal element
       brought the transistors' IIP3 to within 0.1 dB of the model. The
       model bench now takes the cubic term in the whole filter with the
       common mode free (design note on the model's common-mode miss).
     - row model_iip3
   * - C9
     - moderate
     - The planned model-moving fault, Gf's degeneration ten times too
       long, raised the gain from 9.77 to 10.65 dB at tt, so no row caught
       it.
     - The planted fault ties Gf's cascode gates to vb in place of vcas
       (design note on the Gf fault).
     - the faults check of signoff/qbpf.toml (gain)
   * - R15
     - serious
     - Q calibration as a fixed fraction of the oscillation-onset code. One
       code lies inside Q 36 to 44 at each corner, and only fractions of
       0.756 to 0.766 round onto it, so 0.75 of code 43 gives code 32
       (Q about 35.7) at slow_cold. Near the onset the envelope grows with
       a time constant of 50 to 250 ns, so a comparator at one code per
       10 ns trips several codes late.
     - Calibration is built only on a measured Q, from a fixed on-chip kick
       and a timed ring-down at a candidate code. The onset search only
       bounds the walk, with its own ceiling and a time-out. An accuracy
       budget by hand comes first.
     - Answered by the fourth review (R20 to R24): the onset is read on the
       fine code (two legs of LSB / 4 and LSB / 2 a tail), whose steps near
       Q = 40 are about 3 % in place of 10 to 13 %, and the code is set to a
       fixed fraction r of it, chosen once at tt. Rows q_step_min,
       q_step_max, cal_q, cal_trip and cal_vce (cal bench) at every corner;
       the calibration report (``make calibration``) on ten seeds, with
       iref at +-3 % and at -20 and 85 C at tt. The calibration logic in
       qctl is planned.
   * - R16
     - serious
     - Power-down by clamping nb lets the bench's PTAT reference (119 uA at
       85 C) flow to ground. Opening the reference switch alone lets iref
       and nb rise to vdd, so every unswitched sink turns fully on. Cutting
       the tap string at its top leaves the doublet at about 2.5 V of Vce,
       and cutting it at its bottom puts 2.625 V on the lv reference
       switch's gate.
     - An sg13_hv switch opens the iref pin through a level shifter whose
       state is power-down while vddd is low, nb is clamped by an sg13_hv
       device, the string is cut at its foot, and the reference switch
       takes its gate from vddd, below its rating (design note on
       power-down).
     - rows pd_off_current, pd_vce and pd_lv (pd bench), edges_vce and
       edges_lv (edges bench), pd_wake, pd_wake_vce and pd_wake_lv (wake
       bench) at every corner with every block drawn, with the planted
       fault cut_gate_vddd (the foot switch gated from vddd, in layout and
       schematic) caught by pd_off_current; the power-down crossing runs
       (``make crossings``)
   * - R17
     - serious
     - Each tank node carries about 0.7 pF to AC ground, so with one
       uncoupled 1.5 nH half the common mode resonates near 4.9 GHz, at
       2 f0 at every corner, and the measured 1.4 dB loss of IIP3 rests on
       a coupling k = 0. Moving tank capacitance to vdd puts the resonance
       at f0 for k = 0 but at 2 f0 for k = 0.6, so a fix judged at k = 0
       alone can report a gain that silicon loses.
     - The tank model gains the coupling k, with halves of
       1.5 nH / (1 + k). The common-mode treatment must hold for k from 0
       to 0.75, sign-off runs at the k with the lowest IIP3, and the
       datasheet states the range.
     - row cm_decay (cm bench: a common-mode current step into both tank
       nodes) at every corner; ``make coupling`` runs the twotone and cm
       benches at tt for k = 0, 0.4, 0.6 and 0.75 and writes the coupling
       report. The tank carries a common-mode damping network, and sign-off
       runs at k = 0, the coupling with the lowest IIP3 (design note on the
       tank's common mode).
   * - R18
     - serious
     - The locked rows first planned for the drawn gf, buffer and bias
       could not fail for the reasons given. Gain has 5.8 dB of margin,
       every bench re-finds its Q = 40 code, so a mirror at half current
       still passes the gain row, and a differential step into a mirrored
       buffer never excites the common mode.
     - Locked rows: f0 for gf, gain for the buffer and q_high for the bias.
       Project rows: NF with gf drawn, the common-mode kick decay with the
       buffer drawn and power with the bias drawn.
     - signoff/gf.toml (f0_extracted and nf_drawn), signoff/buffer.toml
       (gain_extracted and cm_decay_drawn) and signoff/bias.toml
       (q_high_extracted and power_drawn), each on the whole filter with its
       block and qcore drawn, at every corner (power at tt); every row of
       signoff/qbpf.toml runs with all four drawn
   * - R19
     - moderate
     - The first caps of the linearity plan left no room. NF was 20.5 dB
       at fast_hot against a cap of 20.5 dB and the tank voltage gain 2.05
       against a floor of 2.0, while a drawn gf and an isolating tail
       device both add noise, and the one lever that had moved IIP3 (a
       lower tank gain) was excluded.
     - NF at most 21 dB at every corner and gain at least 8 dB. The tank
       gain may move inside the specification's bounds, but IIP3 less NF at
       tt must rise from -30.2 dB to at least -28 dB, so linearity has to
       rise faster than noise.
     - rows nf and gain at every corner, iip3_stretch at tt; IIP3 less NF at
       tt beside the README's results (design note on the IIP3 stretch
       goal, four recorded attempts)
   * - R20
     - serious
     - A kick pulsed for one clock gives two opposite edges 10 ns apart,
       whose rings cancel where f0 is a multiple of 100 MHz (2.40 and
       2.50 GHz lie inside the untrimmed spread). A trial may also start from
       the last trip's limit cycle and trip at once, 0.25 to 0.5 code early.
     - The kick is one edge, held until osc is read: a leg of 8 LSB on taila
       (a code offset of 4.00 codes, 16 fine codes) with an identical leg on
       tailb that never switches. Each trial starts from a quiet hold two
       coarse codes below its code, with osc required low, or is void; the
       coarse trip comes first.
     - rows cal_q and cal_trip (cal bench) at every corner. The logic's own
       hold and void rule is planned with the calibration logic.
   * - R21
     - serious
     - An npn13G2 follower with its base on outp and its collector on vdd
       sits at 1.64 V of Vce at tt and 1.8 V at slow_cold with no signal.
     - The detector's input pair is cascoded by npn13G2 devices based on
       vcas, which hold each input transistor near 0.5 to 0.6 V and each
       cascode near 0.85 V (1.2 V on the side that a limit cycle switches
       off); its peak followers sit behind the gain stage's loads (design
       note on the oscillation detector).
     - the largest-Vce probes, which cover every npn13G2 of the detector
       (``make probes``), in every transient bench; row cal_vce over every
       trial of the cal bench, the coarse trip included; the det bench's
       largest Vce, with a 0.6 V limit cycle, cal_en low, pd high and vddd
       at 0 V
   * - R22
     - serious
     - One calibration at power-up: the budget's low edge (Q 37.0) less the
       drift from 27 to 85 C (3.4 %) gives 35.7, and a die calibrated at
       -20 C and run at 85 C loses 4.4 %.
     - A new calibration after the die temperature moves by 40 K (about
       2 % of Q); the budget counts the 31 to 32 carry; a third fine bit is
       the lever if a landing falls within 1 of the window's edge.
     - the calibration report (``make calibration``): landings at every
       corner, on ten seeds, with iref at +-3 % and at -20 and 85 C, and Q
       40 K either side of the calibration temperature. The datasheet's
       calibration procedure is planned with the logic.
   * - R23
     - serious
     - Three rows could not fail: cal_q with trials from one fine code below
       the onset passes a detector stuck high, q_step at most 4 % passes a
       dead LSB / 4 leg or fine legs on one tail only, and cal_vce saw only
       the quiet fine trials.
     - Fine trials start at least two fine codes below the ac onset, a row
       holds the trip at 0 to +2 fine codes from it, q_step holds each fine
       step at the Q = 40 code to 1.7 to 4 %, and cal_vce counts the coarse
       trip.
     - rows cal_trip, q_step_min, q_step_max and cal_vce (cal bench) at
       every corner
   * - R24
     - serious
     - Each trial needs about 0.5 us of wait, so a calibration run is 1.1 to
       2.8 us of RF; three corners and ten seeds would add 65 to 170 CPU
       minutes to continuous integration.
     - Only the corners run in continuous integration; the seeds, iref at
       +-3 % and the temperatures go to the calibration report outside it.
     - the cal bench at the three corners in ``make check``; the calibration
       report outside it. Planned: the logic's end-to-end run under d_cosim
       from one coarse code below the onset, in place of the bench's own
       trials.
   * - C10
     - moderate
     - A 20 ns vdd rise takes the disabled detector's cascode past 1.5 V Vce
       at slow_cold and tt: its emitter follows vcas, which lags vdd.
     - vdd must rise in at least 100 ns.
     - row vce_step (step bench)
