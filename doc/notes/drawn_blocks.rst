Drawing gf cost a decibel of IIP3
=================================

With qcore drawn and gf, the buffer and the bias still schematics, the
twotone bench gave an IIP3 of -6.89 dBm at tt (code 33, Q 40.0) and the noise
bench a noise figure of 20.79 dB. With all four blocks drawn, and nothing else
changed, the same benches gave -7.87 dBm and 20.30 dB (``signoff sim
signoff/qbpf.toml twotone`` and ``noise``, ``--corner tt``, extracted).

Shares. Each block was drawn alone on top of the drawn qcore, and the ac
bench run at tt (``signoff sim`` on a copy of signoff/qbpf.toml that lists
qcore and that one block):

.. list-table::
   :header-rows: 1

   * - drawn
     - Q of code 33
     - Q of code 0
     - transducer gain (dB)
   * - qcore
     - 39.71
     - 7.200
     - 9.94
   * - qcore and gf
     - 41.51
     - 7.250
     - 10.82
   * - qcore and the buffer
     - 40.02
     - 7.212
     - 10.04
   * - qcore and the bias
     - 39.71
     - 7.200
     - 9.94

The tank voltage gain sets IIP3 here, because the doublet and the buffer,
which make nearly all of the third-order product, see the tank swing (design
note on the shares of IIP3). Gf takes about 0.9 dB of the loss, the buffer
about 0.1 dB and the bias none. The twotone bench was run only with all four
drawn, not with each block alone.

Cause. Two things in the drawn gf raise the tank gain:

* Its transconductance at f0 is about 6 % higher. Each emitter carries about
  41 fF of wiring (Magic's extraction of gf: 21 fF to vss, 11 fF to nb and
  7 fF to the other emitter, mostly from the tail buses, which run the whole
  A B B A row over the sinks, and from the emitter straps). At 2.45 GHz that
  capacitance shunts part of the 950 ohm of degeneration.
* It loads the tank less. The Q of every code rose by the same step in 1/Q
  (0.0010 at code 0, 0.0011 at code 33), that is about 24 uS less conductance
  across the tank than the schematic gf presents.

Fix. Three changes, each checked with the ac bench at tt on all four drawn
blocks:

.. list-table::
   :header-rows: 1

   * - design
     - Q of code 33
     - tank gain
     - IIP3 (dBm)
     - NF at tt (dB)
   * - as drawn first: rsil 137 um, tail buses 0.8 um, damping 17 um
     - 41.86
     - 2.33
     - -7.87
     - 20.30
   * - rsil 180 um
     - 41.86
     - 2.12
     - -7.05
     - 21.09
   * - rsil 165 um, tail buses 0.32 um, damping 15.4 um
     - 40.08
     - 2.03
     - -6.53
     - 21.11

* The tail buses are 0.32 um wide in place of 0.8 um, the narrowest that
  holds a row of Via2; each emitter falls from 41 to 36 fF. On its own this
  lowered the gain from 10.92 to 10.74 dB.
* The degeneration is 165 um of rsil in six legs (about 1.16 kohm) in place
  of 137 um. A longer resistor does less than its length at f0, since the
  emitter capacitance shunts it (9.5 % more length lowered the gain by only
  0.28 dB).
* The tank's damping resistor is 15.4 um in place of 17 um, which takes back
  the 24 uS that the drawn gf no longer draws, so that the Q of each code is
  where it was (code 0: 7.205; code 33: 40.08).

IIP3 is now 0.36 dB better than before gf was drawn. The noise figure is
0.32 dB worse at tt and 0.28 dB worse at fast_hot (21.27 dB against 20.99),
over the 21 dB that the linearity work kept to (design review R19); the
specification's row is 24 dB. IIP3 less NF is -27.64 dB at tt, against
-27.68 before: as in the linearity work, the degeneration trades one for the
other, and the drawn layout moved the balance, not the sum. A degeneration
of about 155 um would put IIP3 near -6.85 dBm and NF at fast_hot near 21.0 dB,
by interpolation between the runs above; it was not run.
