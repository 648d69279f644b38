Shares of IIP3 among Gf, the doublet and the buffer
===================================================

The filter reads IIP3 = -9.86 dBm at tt on the extracted core. These runs
measure how much of the third-order product each block makes, before any
design change, by making one block at a time the only nonlinear one in the
whole filter. All runs are the twotone bench at tt at revision 70443b1.

Linear equivalents. Each block that is made linear is the block itself, run
as a scaled replica. Every port of the block, signal and bias alike (tp, tn,
inp, inn, vb, vcas and nb for Gf; tp, tn, vd, nb and q0 to q5 for qcore; tp,
tn and nb for the buffer), is driven by a voltage source equal to the port's
operating point plus the port's signal divided by k = 10. The signal current
that the block draws is returned to the filter node multiplied by k: a
current-controlled source of gain k, less k - 1 times the operating-point
current held on a low-pass of 10^9 s. The buffer's outputs are driven at k
times the replica's output signal, and the replica drives its own copy of the
100 ohm load. The block's small-signal behaviour is then its own at every
frequency, in the differential and the common mode (transconductance, gain,
input and output capacitance, loading of tp and tn, the tank's common-mode
impedance), with no parameter measured or fitted. Its third-order product
falls by k^2 = 100. With k = 1 the wrapper is the identity. Every run's code
search gave the same code 28, Q 39.1196, f0 2.43975 GHz and gain 9.773 dB on
the extracted core. The tank voltage gain is therefore that of the reference.
The code is not held: each run searches its own, and every run finds the same
one.

A first version wrapped only the signal ports and tied the replicas to nb
directly. That scaled by k every path that runs through the mirror line
from one block to another (the sinks and tails on nb see the tank's common
mode, and nb sets their currents). The buffer-alone run then showed products
at 2.185 and 2.195 GHz that tracked the tones' envelope, about 8 dB below
them, an IM3 slope of 0.92 and a fundamental 4 dB low; they read as the tones
mixed with a common-mode tone near 4.6 GHz, which was not recorded. Wrapping
every bias port as well removed them. A linearised block must keep its
coupling through nb.

Leftover. With all three blocks linear the bench reads +9.88 dBm (IM3 slope
2.96). That is about what 1 % of the three blocks' products predicts
(+10.1 dBm), so the tank's rppd and MIM capacitors add little. Removing that
leftover from each alone run (the all-linear IM3 phasor subtracted) gives Gf
+5.47 dBm, the doublet -9.47 dBm and the buffer +3.84 dBm.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - IIP3 at tt, all three real, extracted core
     - -9.86 dBm (code 28, Q 39.1, IM3 slope 2.825)
     - ``signoff sim signoff/qbpf.toml twotone --corner tt --samples 0``
   * - IIP3 at tt, all three real, on the wrapped copy (k = 1 on every
       block), extracted core
     - -9.86 dBm (code 28, Q 39.1, IM3 slope 2.824)
     - copy of the deck and cells that the run above writes, blocks wrapped
       as above, ``ngspice -b`` with the kit's start-up file, then
       ``python3 benches/spectrum.py twotone``; k: Gf 1, doublet 1, buffer 1
   * - IIP3 at tt, Gf alone (doublet and buffer linear), extracted core
     - +4.13 dBm (code 28, Q 39.1, IM3 slope 3.006); +5.47 dBm less the
       leftover
     - same copy; k: Gf 1, doublet 10, buffer 10
   * - IIP3 at tt, doublet alone (Gf and buffer linear), extracted core
     - -9.52 dBm (code 28, Q 39.1, IM3 slope 2.820); -9.47 dBm less the
       leftover
     - same copy; k: Gf 10, doublet 1, buffer 10
   * - IIP3 at tt, buffer alone (Gf and doublet linear), extracted core
     - +2.99 dBm (code 28, Q 39.1, IM3 slope 3.032); +3.84 dBm less the
       leftover
     - same copy; k: Gf 10, doublet 10, buffer 1
   * - IIP3 at tt, all three linear, extracted core
     - +9.88 dBm (code 28, Q 39.1, IM3 slope 2.961)
     - same copy; k: Gf 10, doublet 10, buffer 10
   * - IIP3 at tt, sum of the three alone rows less the leftover, in phase
     - -9.80 dBm (phasor sum -9.79 dBm)
     - the three rows above
   * - IIP3 at tt, all three real, schematic core
     - -8.82 dBm (code 30, Q 42.2, IM3 slope 2.907)
     - same copy with qcore's schematic in place of its extraction; k: Gf 1,
       doublet 1, buffer 1
   * - IIP3 at tt, doublet alone (Gf and buffer linear), schematic core
     - -8.36 dBm (code 30, Q 42.2, IM3 slope 2.904)
     - same copy with qcore's schematic; k: Gf 10, doublet 1, buffer 10
   * - g3 of the doublet at tt and code 31, schematic core with the extracted
       capacitors of none (schematic core)
     - 0.272 (g -2.451 mS, divider ratio 0.338) /V^2
     - ``signoff sim CONFIG gq --corner tt --samples 0 --schematic``, CONFIG a
       copy of signoff/qbpf.toml whose qcore schematic is spice/qcore.sp with
       the group's capacitors from the extraction of revision 70443b1 appended
   * - g3 of the doublet at tt and code 31, schematic core with the extracted
       capacitors of the tail nets, taila and tailb (581 fF)
     - 0.462 (g -2.639 mS, ratio 0.337) /V^2
     - ``signoff sim CONFIG gq --corner tt --samples 0 --schematic``, CONFIG a
       copy of signoff/qbpf.toml whose qcore schematic is spice/qcore.sp with
       the group's capacitors from the extraction of revision 70443b1 appended
   * - g3 of the doublet at tt and code 31, schematic core with the extracted
       capacitors of the emitter nets, eap, ean, ebp and ebn (159 fF)
     - 0.293 (g -2.470 mS, ratio 0.335) /V^2
     - ``signoff sim CONFIG gq --corner tt --samples 0 --schematic``, CONFIG a
       copy of signoff/qbpf.toml whose qcore schematic is spice/qcore.sp with
       the group's capacitors from the extraction of revision 70443b1 appended
   * - g3 of the doublet at tt and code 31, schematic core with the extracted
       capacitors of the base nets, basep and basen (175 fF)
     - 0.259 (g -2.391 mS, ratio 0.328) /V^2
     - ``signoff sim CONFIG gq --corner tt --samples 0 --schematic``, CONFIG a
       copy of signoff/qbpf.toml whose qcore schematic is spice/qcore.sp with
       the group's capacitors from the extraction of revision 70443b1 appended
   * - g3 of the doublet at tt and code 31, schematic core with the extracted
       capacitors of the rest (1224 fF)
     - 0.271 (g -2.451 mS, ratio 0.338) /V^2
     - ``signoff sim CONFIG gq --corner tt --samples 0 --schematic``, CONFIG a
       copy of signoff/qbpf.toml whose qcore schematic is spice/qcore.sp with
       the group's capacitors from the extraction of revision 70443b1 appended
   * - g3 of the doublet at tt and code 31, schematic core with the extracted
       capacitors of all of them (2037 fF)
     - 0.460 (g -2.611 mS, ratio 0.328) /V^2
     - ``signoff sim CONFIG gq --corner tt --samples 0 --schematic``, CONFIG a
       copy of signoff/qbpf.toml whose qcore schematic is spice/qcore.sp with
       the group's capacitors from the extraction of revision 70443b1 appended
   * - g3 of the doublet at tt and code 31, extracted core, revision 70443b1
     - 0.441 /V^2 (g -2.587 mS, ratio 0.328)
     - ``signoff sim signoff/qbpf.toml gq --corner tt --samples 0``

A capacitor counts in a group when either of its ends lies on one of the
group's nets, so the groups overlap where two of them meet. The tail nets
carry the whole loss of the drawing. Capacitance between the two tails, which
swing in antiphase at f0, costs about eight times as much per femtofarad as
capacitance from a tail to ground. The finer split and the change that
followed are in the design note on the drawn doublet's parasitics.

Consistency. The blocks' IM3 amplitudes add, so where they are in phase the
reciprocals of their IIP3 in mW add. Less the leftover, the doublet gives
8.86 /mW, the buffer 0.41 /mW and Gf 0.28 /mW, 9.55 /mW in all, that is
-9.80 dBm against -9.86 dBm (9.68 /mW) on the reference: 0.06 dB apart.
The lower IM3 product, which is the larger one and sets the IIP3, has phases
of 130 degrees (doublet), 106 degrees (buffer) and 138 degrees (Gf), so the
three add almost in phase. The complex sum gives -9.79 dBm. The 0.06 dB
left is the cross products that no alone run holds, such as the buffer's or
Gf's even-order current meeting the doublet. The doublet makes 93 % of the
product, the buffer 4 % and Gf 3 %. The earlier fit of the IIP3 stretch-goal
note, 40 % to Gf, came from two filter runs before the degeneration was
lengthened. It is not confirmed here.

What it means for -8 dBm. The stretch row needs 6.31 /mW against 9.68 today.
With Gf and the buffer as they are (0.70 /mW), the doublet alone in the
filter must reach 5.61 /mW, that is -7.5 dBm, 2.0 dB above its -9.47 dBm
today. With Gf and the buffer ideal, today's doublet would still hold the
filter at -9.5 dBm. So the work lies in the doublet and in what it sees:

- the tank's common mode near 2 f0, whose 1.4 dB falls in the doublet's share
  because it needs the doublet's own even-order current;
- the drawn doublet, which alone reads -9.52 dBm on the extraction against
  -8.36 dBm on the schematic. The two runs sit at different codes and Q (28
  and 39.1 against 30 and 42.2), so the 1.2 dB is an upper figure for the
  drawing.

Recovering both would bring the doublet near -7 dBm and the filter past
-8 dBm. A lower tank voltage gain scales the doublet's and the buffer's
shares (97 % together), but it raises the noise figure (design review R19).
Gf's degeneration is no lever, because Gf makes 3 %.
