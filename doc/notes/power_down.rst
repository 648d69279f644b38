Power-down
==========

A high level on pd stops every current that qbpf draws from vdd. The design
was worked out by hand against the four simple cuts that each break a limit
(design review, third round, R16), before any simulation.

Hand analysis
-------------

In normal use vdd feeds the reference current at the iref pin (100 uA at
27 C), the tap string (0.35 mA), the mirror line's sinks in Gf, the buffer
and the tail DAC, and the tank. Every sink takes its gate from nb, so with nb
at vss and the reference stopped, only the string is left. The cuts are
placed as follows.

- The iref pin reaches the mirror diode through an sg13_hv switch. Opened,
  it lets the pin rise to vdd, where the bench's PTAT source (and a real
  reference with a compliance limit) stops. An sg13_hv device is needed,
  because the open switch holds the whole supply from drain to source.
- nb is clamped to vss by an sg13_hv device. The line carries about 25 pF of
  mirror gates, which fall in about 15 ns through the clamp's 0.5 kohm.
- The string is cut at its foot by an sg13_hv nmos with its source on vss,
  so its gate sees the whole of vdd and it adds only about 0.1 kohm in
  normal use, which the bottom segment gives up. With the foot open, vd,
  vcas and vb rise to vdd. The doublet's bases follow vd, its collectors sit
  at vdd through the inductor, and with no tail current its emitters float
  up to within a diode's drop at nearly zero current of the bases, so its
  Vce is a few hundred millivolts. Gf's bases and cascode gates rise the same
  way, and the buffer's followers see tp and tn at vdd.
- The old reference switch took its gate from a string tap at 0.45 vdd
  (design review R4), which the cut at the foot would lift to vdd, over the
  rating of an sg13_lv device. Its gate now comes from vddd, as the gates of
  the DAC's leg switches do, which also matches the two better. The R4 case,
  vddd at 0 V with vdd up, is covered by the level shifter instead: it holds
  the filter in power-down while vddd is low, so the reference switch
  opening with vddd cannot let iref pull nb up.

The level shifter is a cross-coupled pair of 1 um sg13_hv pmos devices with
10 um / 0.45 um sg13_hv pull-downs driven by pd and by its inverse from a
vddd inverter. A device run of each (the kit's models, at the three corners)
gave 0.26 mA from a pull-down with 1.08 V on its gate at slow_cold against
45 uA from a pmos with the whole supply on its gate, so the pull-downs win
by a factor of about six. With vddd at 0 V neither pull-down acts. A 0.3 um
/ 5 um pmos whose gate is vddd then pulls the latch up, 2.9 to 3.3 uA with
vddd at 0 V over the corners, and a keeper grounds the other side, so the
filter powers down. With vddd up the same pmos still conducts 0.37 to
0.48 uA against the pull-down (a device run of the pmos alone).
This is the only current the power-down circuit adds in normal use. Two
sg13_hv inverters on vdd drive the switches: on, high in normal use, to the
pin switch and the foot switch, and off to the clamp.

Off current. Nothing is left conducting but leakage. The same device run
gave 1.4 nA of drain leakage from 1 mm of sg13_hv nmos at 2 V and 85 C at
the ff corner, and the sinks on nb add up to about 5.7 mm, so the estimate
is about 10 nA at fast_hot and far less at the other corners, against
1 uA. The sg13_lv leakage (0.35 uA from 100 um at the same corner) flows
only from vddd, or from nodes that only sg13_hv leakage feeds.

Wake-up. When pd falls, the clamp opens and the reference charges nb's
25 pF. It reaches the diode's gate voltage of about 0.83 V in about 0.2 us
and then settles with C / gm of about 40 ns (0.67 mS from the diode at
100 uA). Near the Q = 40 code a 1 % change of the doublet's conductance moves
Q by about 4.5 %, so Q is within 10 % once the tails are within about 2 %,
which is about 0.3 us after pd falls. The taps come back with the string's
time constants, under 10 ns.

Edges. Entering power-down, the tails stop while the bases are still at vd,
so the emitters rise and Vce falls. Leaving it, the bases return to vd within
about 20 ns while the tails are still small, so Vce rises back to its normal
value of about 1.0 V without overshoot. The Gf collectors, charged towards
vdd through the base-collector junctions while powered down, discharge only
as the tail current returns, so Gf's Vce rises above its normal value for a
while as its emitters follow vb down.

Simulation
----------

Three command benches in benches/pd.py run the whole filter. Every run saves
the collector-emitter voltage of every npn13G2 and the voltage between every
pair of terminals of every sg13_lv device. The sg13_lv probes are built from
the netlist that the run simulates, because the extracted core names the
DAC's leg sources apart from the schematic.

- pd starts in power-down from its operating point and reads the off current
  20 to 60 ns in, and in a second run takes vddd to 0 V at 5 ns and reads it
  80 to 120 ns in.
- edges raises pd from normal use, drops it after power-down and follows the
  wake-up for 400 ns, and takes vddd to 0 V in normal use with a pd pulse
  that then has no effect.
- wake searches the corner's own Q = 40 code, drops pd at 40 ns from
  power-down and takes the ring-down after a 100 mV input step 1 us later;
  a run that never powers down takes the same ring-down, and their time
  constants give the Q ratio.

pd and edges run at code 33, the typical Q = 40 code, with no code search,
so that the planted fault, which reruns the pd bench at every corner, stays
short. The wake bench's runs, at the corner's own code, give the same
largest Vce within 6 mV.

The operating point with vddd at 0 V failed at fast_hot (dynamic and true
gmin stepping, then source stepping, then the transient operating point,
each failed; the npn13G2 thermal nodes at zero current and a singular
matrix at vd) and fell back to a transient operating point at slow_cold.
The run without vddd therefore starts from power-down with vddd nominal,
whose operating point converged at every corner, and takes vddd away at
5 ns. Each bench prints how many of its runs fell back to a transient
operating point (op_fallbacks).

Results
-------

On the extracted core (``signoff sim`` of each bench at each corner) the off
current is 0.10, 0.05 and 9.1 nA at tt, slow_cold and fast_hot, close to the
hand estimate at fast_hot, and 0.11, 0.29 and 8.2 nA once vddd is taken
away. In power-down no npn13G2 holds more than 0.32, 0.40 and 0.33 V. The
supply current is within 1 % of its final value 238, 273 and 217 ns after
pd falls, and Q 1 us after pd falls equals its settled value within 0.1 %.
The largest Vce is 1.19, 1.13 and 1.03 V, on the wake-up edge, against
0.94, 0.99 and 0.88 V in normal use; at tt it sits on Gf's pair about 65 ns
after pd falls, whose collectors, charged towards vdd through the
base-collector junctions, discharge only as its tail current returns while
its emitters follow vb down. The largest voltage across an sg13_lv device
is vddd itself on the code drivers and the pd inverter, with up to about
20 mV of overshoot on the pd edges.

With the planted fault of the string cut at its top (tests/faults), the pd
bench at tt reads a largest Vce of 2.50 V in power-down, with vddd nominal
and at 0 V, so row pd_vce fails. That fault patched spice/bias.sp alone.
Once the bias was drawn, signoff refused its patched schematic against the
unpatched extraction, so the fault tested nothing (design review R14). The
planted fault is now a slip drawn in layout/bias.py and spice/bias.sp
together: the foot switch's gate strapped to the vddd track, as the
reference switch's gates are. Normal use hardly changes (ac bench at tt on
a patched copy with every block drawn: f0 2.4426 GHz, Q 40.1 at code 33,
gain 9.70 dB), but the switch stays on in power-down and the pd bench reads
an off current of 340,596 nA at tt (14,410 nA with vddd at 0 V), so row
pd_off_current fails. No planted fault reaches pd_vce now: a cut at the top
is a different circuit (a pmos from vdd), not a slip in the drawn string.

The crossing runs (``make crossings``, the pd, edges and wake benches at six
crossings on the extracted core) meet every power-down row. The off current is at most
9.1 nA, highest with fast process at 85 C, and 1.4 nA at slow process and
85 C. The largest Vce is 1.21 V, at slow process, -20 C and 2.625 V. Q 1 us
after pd falls is 1.038 times its settled value at fast process, -20 C and
2.375 V, against 1.000 elsewhere. The supply current has settled there as
elsewhere, and the slower part has not been run down; the self-heating of
the npn13G2 units, which cool in power-down, is a candidate.

No operating point in power-down at tt with the fine and kick legs drawn
-----------------------------------------------------------------------

What failed. With the fine legs, the kick leg and its dummy drawn in qcore,
the pd, edges and wake benches stopped at tt: the operating point of their
first run gave NaN (the npn13G2 self-heating's temperature limit received
NaN) and every gmin and source step failed (``signoff sim
signoff/qbpf.toml pd edges wake --corner tt --samples 0``, extracted).
slow_cold and fast_hot converged. The same pd run on a copy of qbpf without
the detector failed alike, so the detector is not the cause.

Cause. Not run down. In power-down every current stops, so the nodes that
only off devices touch (the sources of the DAC's open switches, the kick
dummy's source, the doublet's emitters) have no defined level but their
junctions' leakage; the new legs add such nodes.

Fix. The power-down benches give every node 1 Tohm to ground (ngspice's
rshunt). Every run then converged (op_fallbacks 0 at every corner), and the
shunts add about 1 nA to the current from vdd (1.04 against 0.10 nA at tt
before the legs), which the off-current rows count against their 1000 nA.
