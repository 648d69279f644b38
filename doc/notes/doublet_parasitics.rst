The drawn doublet was less linear than its schematic
=====================================================

At tt and code 31 the gq bench gave the doublet a cubic term g3 of 0.27 per
square volt on the schematic and 0.44 on the extracted qcore, which cost
the filter about 1 dB of IIP3 (design note on the IIP3 stretch goal).

Cause. The parasitic capacitors of Magic's netlist were added to the
schematic qcore one group at a time. Each run used a copy of
signoff/qbpf.toml whose qcore cell takes as its schematic spice/qcore.sp
with the group's capacitors appended (the DAC's inner nets renamed to the
schematic's), run by ``signoff sim CONFIG gq --corner tt --samples 0
--schematic``. A capacitor belongs to a group when either of its ends lies
on one of the group's nets, so a tail-to-emitter capacitor counts in both
groups. The netlist was that of the layout before the change.

.. list-table::
   :header-rows: 1

   * - capacitors added (schematic core)
     - total (fF)
     - g3 (1/V^2)
     - small-signal g (mS)
     - divider ratio
   * - none
     - 0
     - 0.272
     - -2.451
     - 0.338
   * - tails (taila, tailb)
     - 581
     - 0.462
     - -2.639
     - 0.337
   * - emitters (eap, ean, ebp, ebn)
     - 159
     - 0.293
     - -2.470
     - 0.335
   * - bases (basep, basen)
     - 175
     - 0.259
     - -2.391
     - 0.328
   * - all others
     - 1224
     - 0.271
     - -2.451
     - 0.338
   * - all
     - 2037
     - 0.460
     - -2.611
     - 0.328
   * - taila to tailb only
     - 68
     - 0.365
     - -2.517
     - 0.338
   * - tails to nb only
     - 129
     - 0.294
     - -2.481
     - 0.338
   * - tails to vss only
     - 99
     - 0.288
     - -2.474
     - 0.338
   * - tails to the legs' source nodes only
     - 200
     - 0.306
     - -2.497
     - 0.338
   * - tails to the emitters only
     - 55
     - 0.276
     - -2.456
     - 0.338

The tail nets carry the whole loss. The tails of the two unbalanced pairs
move in antiphase at f0, and each femtofarad between them cost about eight
times what a femtofarad from one tail to ground did. The coupling came from
the DAC, whose two Metal4 tail buses ran side by side 0.3 um apart over its
full width and whose 16 Metal3 risers alternated between the tails, each
bottom-quadrant riser crossing the other tail's drain straps, and from the
doublet's two TopMetal1 tail buses, 1.6 um apart along the array. A run
with the DAC ideally isolated from the tails (its drains held at the tail
voltage and their current copied into the tails) gave 0.205 on the
schematic, so the DAC's own junctions cost part of the schematic's 0.27 as
well. Adding 3.7 fF from eap and from ebn to vss, which puts the emitter
nodes in the K ratio, left g3 unchanged (0.368 against 0.368 on the
schematic with the capacitors of a first cut of the changed layout), so the
emitter nodes were left as drawn.

Fix. The layout was changed in four places:

- each DAC quadrant feeds its tail through one Metal3 riser placed near the
  middle of its rows instead of four, since the drains are current-source
  nodes and need no low resistance,
- each DAC tail bus spans only its own two risers, and the two buses are
  4.3 um apart,
- the DAC's drain straps are 1 um wide instead of 1.6 um, which lowers
  their coupling to the source straps beside them,
- the doublet's TopMetal1 tail buses are 9 um apart, each 7.5 um wide,
  with longer Metal5 pads up to them.

The strap table of ``make gds`` still holds: 0.29 ohm on the four-unit side
of pair a and 0.26 ohm on that of pair b (limit 0.355 ohm), 0.65 ohm on
each one-unit side (limit 1.42 ohm). qcore passes DRC, LVS and extraction
(``signoff run signoff/qcore.toml --only drc,lvs,pex``).

No cascode was added between the DAC and the tails. At slow_cold the tail
sits at 0.555 V at full scale and the DAC needs about 0.25 V, so a cascode
would have about 0.3 V, of which its own saturation takes about 0.15 V at
2.1 mA (a hand estimate for an sg13_lv_nmos of about 80 um). The rest,
about 0.15 V, must cover its gate bias over supply, process and
temperature, and that bias would need a new line from the bias block. At
the Q = 40 code its transconductance of about 15 mS against an estimated
0.4 pF on the DAC side puts the isolating pole only about twice f0 away,
while its own drain adds about 0.1 pF to the tail. The ideal isolation
above bounds what it could give. It is left for a circuit change with its
own review.

.. list-table::
   :header-rows: 1

   * - Figure (qcore extracted)
     - before
     - after
   * - taila to tailb (fF)
     - 67.8
     - 10.7
   * - taila / tailb to everything (fF)
     - 333 / 316
     - 226 / 205
   * - eap / ean / ebp / ebn (fF)
     - 15.7 / 75.6 / 72.4 / 15.7
     - 15.8 / 77.4 / 73.5 / 15.6
   * - all wiring (fF)
     - 2037
     - 1875
   * - g3 at tt, code 31 (1/V^2)
     - 0.441
     - 0.341
   * - small-signal g at tt, code 31 (mS)
     - -2.587
     - -2.497
   * - divider ratio at tt
     - 0.328
     - 0.328
   * - Q = 40 code tt / slow_cold / fast_hot
     - 28 / 33 / 24
     - 30 / 35 / 26
   * - Q at that code, tt
     - 39.1
     - 41.3
   * - f0 tt / slow_cold / fast_hot (GHz)
     - 2.440 / 2.331 / 2.563
     - 2.437 / 2.328 / 2.561
   * - IIP3 at tt (dBm)
     - -9.86 (code 28)
     - -9.55 (code 30)
   * - IM3 slope at tt
     - 2.83
     - 2.85

The "before" figures of the filter come from the sign-off run at revision
70443b1 and those of the doublet from the gq bench at tt on that
revision's extraction. The "after" figures come from
``signoff sim signoff/qbpf.toml gq``, ``twotone`` and ``ac`` with
``--corner tt`` (and ``slow_cold``, ``fast_hot`` for ac) and ``--samples
0`` on the changed layout, with qcore extracted and the other blocks as
schematics. IIP3 rose by only 0.3 dB because the lower doublet conductance
moved the Q = 40 code from 28 to 30, whose Q of 41.3 gives a tank voltage
gain of 2.17 against 2.05 at the old code. f0 at slow_cold keeps 28 MHz of
margin. The figures elsewhere that rest on code 28 (the fixed code of the
benches' search, qctl's ceiling at reset) were not changed.
