qcore layout: the fine and kick legs
====================================

layout/qcore_dac.py draws the fine legs (lsb / 4 on qf0, lsb / 2 on qf1) and
the kick leg (8 lsb on tail a, with its never-conducting dummy on tail b) as
a fifth row in each quadrant of the tail DAC: the kick half or its dummy
half at the inner end, then a one-finger half of the lsb / 2 leg, then, in
the two top quadrants only, the one-finger lsb / 4 leg (tail a's left of
the centre, tail b's right of it: A B, since one finger cannot be split).
Three more drivers join the row on vddd, and the channel between the
quadrants widens from 5.2 to 7.2 um for the three new gate lines. LVS
matched from the first draw (``signoff run signoff/qcore.toml --only
drc,lvs``).

Metal1 area of a one-finger gate bar
------------------------------------

What failed. DRC gave six M1.d errors (Metal1 area at least 0.09 um2) on
the first GDS, one at each one-finger leg.

Cause. The Metal1 over a leg's nb gate bar spans its first to its last gate
contact and 0.13 um beyond each. With one finger that is 0.26 by 0.29 um,
0.075 um2. Every leg drawn before had at least two fingers.

Fix. A one-finger bar is 0.4 um wide (0.116 um2). DRC then gave no error.

The idle legs raise the Q of every code
---------------------------------------

What was seen. With the fine bits and the kick at 0, the ac bench at tt
(``signoff sim signoff/qbpf.toml ac --corner tt --samples 0``, the four
blocks drawn and extracted) gives Q 43.56 at code 33 and finds the Q = 40
code at 32 (Q 39.05, f0 2.4443 GHz, gain 9.48 dB), where the revision
before the fine and kick legs gave Q 40.1 at code 33 (f0 2.443 GHz, gain
9.7 dB). The f0, Q, code 0 and gain rows are all met.

Cause. Mostly the schematic: an idle leg still hangs its drain on its tail.
The same bench with every block a schematic (``--schematic``) gives Q at
code 33 of 39.78 with spice/qcore.sp as it stood before the new legs, 40.06
with the fine legs added and 42.26 with the kick leg and its dummy as well
(spice/qcore.sp as it now stands; the first two from copies of it under a
copy of signoff/qbpf.toml). The kick leg and its dummy add 32 mirror
fingers of drain to each tail, 13 % more than the 252 of the coarse legs;
an idle leg's source floats up to 0.43 V (tail 0.78 V, nb 0.83 V, an
operating point at tt and code 32), so the leg is cut off and what it adds
is its drain junction and overlap. Tail capacitance makes the doublet's
conductance more negative (design note on the drawn doublet's parasitics),
and near Q = 40 the doublet cancels about 0.8 of the tank's loss, so 1 %
more of it raises Q by about 5 %. The drawn rows add about 24 fF more to each tail (Magic's
extraction: 250 and 229 fF of wiring against 226 and 205 fF), and 0.8 fF
between the tails, which raise Q at code 33 by another 3 % over the
schematic, where the layout before added 0.8 %.

Fix. None in the layout. The Q = 40 code moves down by one at every corner
(32 at tt, 28 at fast_hot and 38 at slow_cold, against 33, 29 and 39), and
every row of the ac bench holds: f0 2.4443, 2.5692 and 2.3355 GHz, Q 39.05,
40.76 and 40.96, at tt, fast_hot and slow_cold. The fine codes step by 2.2
to 3.5 % near Q = 40 (below).

Fine steps
----------

The Q of the composite code 4 q + qf, from the code search of the same ac
bench run with ``--at qf=0`` to ``--at qf=3`` at each corner (``signoff sim
signoff/qbpf.toml ac --corner CORNER --samples 0 --at qf=N``, the four
blocks drawn and extracted), for the two codes q about the Q = 40 code with
qf = 0 (32 at tt, 28 at fast_hot, 38 at slow_cold), and the step in Q from
each composite code to the next:

.. list-table::
   :header-rows: 1

   * - corner, q
     - qf = 0
     - qf = 1
     - qf = 2
     - qf = 3
     - steps to the next code (%)
   * - tt, 31
     - 35.12
     - 35.95
     - 36.83
     - 37.75
     - 2.38, 2.43, 2.49, 3.46
   * - tt, 32
     - 39.05
     - 40.09
     - 41.18
     - 42.34
     - 2.66, 2.72, 2.79, 2.90
   * - fast_hot, 27
     - 36.35
     - 37.36
     - 38.42
     - 39.54
     - 2.76, 2.84, 2.91, 3.09
   * - fast_hot, 28
     - 40.76
     - 42.02
     - 43.36
     - 44.78
     - 3.09, 3.19, 3.28, 3.41
   * - slow_cold, 37
     - 37.39
     - 38.22
     - 39.08
     - 39.99
     - 2.21, 2.27, 2.32, 2.43
   * - slow_cold, 38
     - 40.96
     - 41.95
     - 43.00
     - 44.09
     - 2.43, 2.48, 2.55, 2.63

Every step lies between 2.2 and 3.5 %. At tt each fine step moves 1/Q by
0.00066 at q = 31, a quarter of the coarse step (0.00264 to 0.00266
between codes 30 and 31 or 32 and 33). The carry from 31 with qf = 3 to 32
with qf = 0 is 3.46 %, larger than the fine steps beside it (2.49 and
2.66 %), because the coarse step from code 31 to 32, where bit 5 takes over
from bits 0 to 4, moves 1/Q by 0.00287, 8 % more than its neighbours.
