IIP3 stretch goal
=================

With the unit-MIM divider the twotone bench gave an IIP3 of -8.84 dBm at tt
(code 30, IM3 slope 2.95), short of the -8 dBm stretch goal of the
specification. The binding row of -15 dBm was met.

Cause. The doublet and the buffer see the tank swing, so their share of the
third-order product scales with the square of the tank voltage gain A0 (2.41
at tt). Gf sees the input alone. Two twotone runs at tt, one at the first
A0 and one at about 0.84 of it, fit IIP3 as the sum of an A0-independent
part and a part in A0 squared. The fit gives about 60 % of the product to the
blocks behind the tank and 40 % to Gf. The blocks were not run alone. The
split rests on the two filter runs and on the assumption that Gf's own term
does not change with its degeneration, which overstates Gf's share slightly.

Fix. The degeneration of Gf was lengthened from 98 to 137 um of rsil (about
680 to 950 ohm), which lowers A0 to 2.02 at tt. This is the first and only
recorded attempt. The divider ratio was left at its value, because it is
part of the drawn core.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - before
     - after
   * - IIP3 at tt (dBm)
     - -8.84
     - -7.43
   * - IM3 slope at tt
     - 2.95
     - 2.94
   * - tank voltage gain A0 at tt
     - 2.41
     - 2.02
   * - transducer gain tt / slow_cold / fast_hot (dB)
     - 11.2 / - / -
     - 9.65 / 9.09 / 10.37
   * - noise figure tt / slow_cold / fast_hot (dB)
     - 19.1 / 19.0 / 19.3
     - 20.4 / 20.3 / 20.7

The figures come from ``signoff sim signoff/qbpf.toml twotone --corner tt``,
and ``ac`` and ``noise`` at each corner, on copies of the sources before and
after the change, with qcore as a schematic. The "before" noise figures are
those of the first schematic cut with the single-MIM divider.

On the extracted core. The sign-off run on the drawn qcore reads -9.86 dBm
at tt (code 28, Q 39.1, IM3 slope 2.83), and the schematic of the same
revision, with the tank capacitor re-centred for the extracted core, reads
-8.82 dBm (code 30, Q 42.2). The gq bench at tt and code 31 gives a cubic
term of 0.44 per square volt on the extracted core against 0.27 on the
schematic, with divider ratios of 0.328 and 0.338. The extraction therefore
makes the doublet itself less linear. The parasitic capacitance of the
emitter straps and tail buses, which differs between the one-unit and
four-unit sides, is the likely cause, but no run has isolated it. The
stretch goal is missed on the extracted core, and the Gf change is kept,
because it raises IIP3 on either netlist.
