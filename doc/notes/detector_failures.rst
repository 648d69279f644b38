The detector's failures on the way
==================================

Each was met on the detector alone (det bench, schematic) before its first
run in the filter; the design note on the oscillation detector gives the
circuit that came out of them.

Comparator offset from its mirrors
----------------------------------

The first comparator compared the current of its pk side, mirrored from vdd
to an nmos diode and again onto y, against a 10 uA source on vddd made from
one nb finger. The decision then lay where the pk side carried exactly half
the tail, so every mirror's spread moved it.

Cause. By hand, with the kit's Vth spread (7 mV um for hv nmos), the 4 um by
1 um diode and its mirror alone differ by about 13 % of current, and the
whole chain by about 16 %. A weak-inversion pair moves its decision by
2 n VT for each unit of current ratio, so that is 11 mV at one sigma, against
the 18 mV that separates pk from the replica with no signal.

Fix. The pair has a mirror load of its own, whose output z switches a 20 uA
pmos source into the chain; y is pulled down against 10 uA, so the chain
only has to carry twice the opposing current, and only the pair and its
load set the decision (1.6 mV at one sigma).

The gain stage's offset, rectified
----------------------------------

With the peak followers' bases on the gain stage's outputs, a dc
difference between the outputs lifts pk as the signal does.

Cause. The kit draws 10 % of emitter area for each npn13G2, 3.7 mV between
the two devices of the pair at one sigma, and the stage's dc gain is 7.7:
pk rises by VT ln cosh of half the difference over VT, 3.3 mV at one sigma
and 12 mV at two.

Fix. 0.2 pF couples each output to its follower, whose base sits at the
stage's common mode through 20 kohm; the replica's base sits there too.
The MIMs' and resistors' loading cost gain: the threshold at tt rose from
23.0 to 28.1 mV (det bench, on the ramp of 0.33 mV/ns then in use). With
3.3 kohm loads in place of 2.6 kohm it came back to 25.3 mV on that ramp,
23.4 mV on the present slower one.

osc high for 15 ns as the detector is enabled
---------------------------------------------

With pd falling at 300 ns (cal_en high), osc rose for about 15 ns at
fast_hot with the outputs quiet.

Cause. The comparator's pmos mirror has some 0.3 pF of gates, which the pk
side's 10 uA takes about 20 ns to charge, while the other side already pulls
z down; the level shift's source was up within 5 ns.

Fix. 0.6 pF on the source's gate line pb, so that the 20 uA ramps in over
about 50 ns, after the comparator has settled. A trip is not slowed, because
pb is settled by then.

No operating point with the detector off
----------------------------------------

The bench's operating point with cal_en low failed at tt ("the temperature
limiting function received NaN", every gmin and source step failed).

Cause. With no bias the detector's npn13G2 carry no current, and their
self-heating node stalls there (tool notes).

Fix. The bench starts enabled, from a nodeset, and measures the off states
in the transient. In the filter's benches the detector is off at the
operating point; the ac bench at tt converges there.

Time step too small at fast_hot
-------------------------------

The bench's step of the differential amplitude from 30 mV to 0.6 V in
0.1 ns stopped the transient at fast_hot (time step too small in the gain
stage's input device).

Fix. The limit cycle is switched in over 2 ns.
