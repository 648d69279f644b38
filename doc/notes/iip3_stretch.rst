IIP3 stretch goal
=================

The specification's stretch row asks for an IIP3 of at least -8 dBm at tt.
The sign-off run on the first drawn core read -9.86 dBm (code 28, Q 39.1, IM3
slope 2.83) with a noise figure of 20.3 dB, so IIP3 less NF was -30.2 dB.
Raising IIP3 by lowering the tank voltage gain alone leaves IIP3 less NF
where it is, because the noise figure rises by about as much, so each attempt
below was also judged on IIP3 less NF and on NF at every corner (design
review R19). The shares of the third-order product, measured before any of
attempts 2 to 4, are in the design note on the shares of IIP3: the doublet
makes 93 % of it, the buffer 4 % and Gf 3 %.

Attempt 1: Gf's degeneration
----------------------------

With the unit-MIM divider the twotone bench gave an IIP3 of -8.84 dBm at tt
on the schematic (code 30, IM3 slope 2.95). A two-point fit in the tank
voltage gain A0 gave 60 % of the product to the blocks behind the tank and
40 % to Gf. The degeneration of Gf was lengthened from 98 to 137 um of rsil
(about 680 to 950 ohm), which lowered A0 from 2.41 to 2.02 at tt.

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
after the change, with qcore as a schematic. IIP3 rose by 1.4 dB and NF by
1.3 dB, so IIP3 less NF hardly moved. On the drawn core the same sources read
-9.86 dBm. The later share runs showed Gf's part to be 3 %, so the fit had
overstated it, and the gain in IIP3 came from the lower A0 in front of the
doublet.

Attempt 2: the doublet's tails drawn apart
------------------------------------------

The gq bench gave the doublet a cubic term g3 of 0.441 /V^2 on the extraction
against 0.272 on the schematic. Adding the extracted capacitors to the
schematic one group at a time put the whole loss on the tail nets, and most
of it on the 68 fF between taila and tailb, which swing in antiphase. The
DAC's tail buses and risers and the doublet's TopMetal1 tail buses were drawn
apart (design note on the drawn doublet's parasitics). g3 fell to 0.341 /V^2
and taila to tailb to 10.7 fF. IIP3 rose to -9.55 dBm at tt (code 30, Q 41.3,
IM3 slope 2.85), only 0.3 dB, because the lower doublet conductance moved the
Q = 40 code from 28 to 30, whose higher Q raised the tank voltage gain from
2.05 to 2.17 (``signoff sim signoff/qbpf.toml twotone --corner tt --samples
0`` at revision a11077f, extracted core). NF was not run for this revision
alone.

Attempt 3: common-mode damping in the tank
------------------------------------------

The doublet's even-order current meets the tank's common-mode resonance,
which lies at 2 f0 when the inductor halves are uncoupled. A shunt network
that loads only the common mode, 1.5 pF from each tank node to a shared node
and 20 ohm from there to vdd, holds the common-mode impedance at 2 f0 at
about 40 ohm or less for every coupling k from 0 to 0.75 (design note on the
tank's common mode). On the layout of attempt 1 it raised IIP3 at k = 0 from
-9.86 to -8.53 dBm at code 28. Together with attempt 2 the filter read:

.. list-table::
   :header-rows: 1

   * - Figure at tt (extracted core)
     - value
   * - IIP3 (dBm)
     - -7.94 (code 30, Q 40.7, IM3 slope 2.91)
   * - noise figure (dB)
     - 20.49
   * - IIP3 less NF (dB)
     - -28.43
   * - tank voltage gain
     - 2.14

The figures come from ``signoff sim signoff/qbpf.toml twotone``, ``noise`` and
``ac`` with ``--corner tt --samples 0`` at revision 4d0c0f8. The stretch row
was met by 0.06 dB, but IIP3 less NF stayed under -28 dB.

Attempt 4: a lower divider ratio
--------------------------------

The doublet's cubic term at the tank falls with the square of the divider
ratio a, while the tail current for a given conductance, and with it the
doublet's noise, rises only as 1 / a. Cb went from 7 to 8 unit MIMs per side,
which lowered a at the tank from 0.328 to 0.302 (gq bench at tt, extracted,
g3 from 0.341 to 0.287 /V^2). The tank MIMs were then trimmed from 9.82 to
9.51 um to bring f0 back to 2.44 GHz.

.. list-table::
   :header-rows: 1

   * - Figure (extracted core)
     - attempt 3
     - Cb of 8 units
     - Cb of 8 units, f0 re-centred
   * - IIP3 at tt (dBm)
     - -7.94 (code 30, Q 40.7)
     - -6.23 (code 33, Q 38.1)
     - -7.00 (code 33, Q 40.4)
   * - noise figure tt / slow_cold / fast_hot (dB)
     - 20.49 / - / -
     - 20.82 / 20.74 / 21.01
     - 20.80 / 20.72 / 20.90
   * - IIP3 less NF at tt (dB)
     - -28.43
     - -27.05
     - -27.80
   * - f0 tt / slow_cold / fast_hot (GHz)
     - 2.437 / - / -
     - 2.427 / 2.319 / 2.551
     - 2.442 / 2.334 / 2.567

The middle column comes from a copy of signoff/qbpf.toml whose qcore points
at the extraction of the changed layout, the last from
``signoff sim signoff/qbpf.toml BENCH --corner CORNER --samples 0`` at
revision 710cb30. The codes fall on Q steps of about 4, so the Q of the code
nearest 40 moves IIP3 by up to about 0.7 dB between revisions. The sign-off
run's figures, with every other row, are in the README.

Experiments not kept
--------------------

Each tail moves with the base of its four-unit side at about 0.6 of its
swing. A capacitor from each tail to that base supplies the current that
the tail's own capacitance draws, and the gq bench showed g3 falling well
below the drop that the lower divider ratio explains (0.233 /V^2 with
0.6 pF, against 0.341). Three variants were run at tt on copies of the
extraction with such capacitors added as unit MIMs, outside the project:

.. list-table::
   :header-rows: 1

   * - Cb units, tail capacitor units per side
     - IIP3 (dBm)
     - NF (dB)
     - IIP3 less NF (dB)
   * - 7, 1
     - -7.12 (code 32)
     - 20.78
     - -27.90
   * - 7, 2
     - -5.76 (code 34)
     - 21.04
     - -26.80
   * - 5, 4
     - -5.91 (code 32)
     - 21.15
     - -27.06

Each raised NF at tt to 20.8 dB or more, and the two with the best IIP3 less
NF put NF above 21 dB at tt, with fast_hot usually higher. The lower divider
ratio reaches about the same IIP3 less NF with NF under 21 dB at every corner
and with no new net between the tails and the divider, so it was kept. The
noise of the tail capacitors was not traced to a device.

Where it stands
---------------

The stretch row is met at tt on the extracted core, with IIP3 less NF above
-28 dB and NF at most 21 dB at every corner. The aim of -6 dBm is not
reached. A further lower divider ratio raises NF at fast_hot above 21 dB,
and the noise budget (.noise contributions at tt, attempt 3) is held by the
inductor loss (about a fifth of the output noise), the doublet's one-unit
sides and Gf's two tail sinks (about a tenth, because each sink's noise
enters its own emitter and leaves as differential current). Gf's sinks are
the next lever: a degenerated sink or a common tail behind a split
degeneration would leave their noise in the common mode.
