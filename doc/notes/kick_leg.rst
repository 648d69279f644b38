The kick leg
============

The kick leg gives the tank one held current edge at the start of each
calibration trial (architecture, "Q calibration"; design review R20). It
must ring at the outputs by at least a tenth of the detector's threshold,
and, idle, it must leave the filter's figures where they were.

Its size
--------

What failed. The plan's 4 LSB on taila (16 mirror fingers, 160 uA at 27 C)
rang 2.0 mV peak differential at the outputs at tt, at code 33 (a transient
with kick raised at 20 ns, trapezoidal rule, every block a schematic, from a
copy of signoff/qbpf.toml under build/). A detector threshold of a few tens
of mV would then lie more than ten times above the ring.

Cause. One edge dI in one tail changes the tank's differential current by
(K - 1) / (K + 1) / 2 = 0.3 of itself, and the tank's characteristic
impedance is about 47 ohm, so 160 uA rings 2.2 mV on the tank and about
0.75 of that at the outputs.

Fix. 8 LSB (32 fingers, 320 uA, a code offset of 4.00 codes or 16 fine
codes), which rang 3.7 mV at the outputs in the same run. The detector's
threshold is 21.4 to 26.6 mV at the three corners (det bench, schematic),
so the ring is 0.14 to 0.17 of it (design note on the oscillation
detector).

A switch in the drain
---------------------

Idle, the kick leg and its dummy on tailb hang 32 fingers of drain on each
tail, and raise the Q of every code: 42.26 against 40.06 at code 33 with
the fine legs alone (ac bench, tt, schematic; design note on the qcore
layout of the fine and kick legs).

What was tried. The leg's switch moved into its drain, 8 um of sg13_lv
nmos a half between the tail and the mirror fingers, with the source
switches kept on, so that the idle leg shows the tail only the switch's
drain. On the schematic at tt the Q of code 33 fell back to 40.44, and the
edge rang 8.5 mV, since the closing switch also charges the mirror's drain
from taila.

Why it was dropped. In power-down the tails rise to about 2.0 V, because
vd rises to vdd and the doublet carries no current. The pd bench at
fast_hot (``signoff sim signoff/qbpf.toml pd --corner fast_hot
--schematic``, on that copy of qcore) read 2.02 V across an sg13_lv device,
the drain switch, against the kit's 1.6 V. An sg13_hv drain switch would
need a gate above vddd, that is a level shifter for kick inside qcore, and
was not built.

What it costs as built. The idle legs move the Q = 40 code down by one at
every corner (32, 38 and 28 at tt, slow_cold and fast_hot, extracted). At
tt on the schematic IIP3 is -5.10 dBm at code 32 (twotone bench), against
-5.28 dBm at code 33 before the new legs, so the added tail capacitance
does not cost linearity there; the figures with every block drawn are in
the README, beside their values before the calibration parts.
