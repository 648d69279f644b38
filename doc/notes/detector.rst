The oscillation detector
========================

Q calibration (architecture, "Q calibration") asks of each trial only
whether the filter oscillates. The detector, spice/det.sp, sits at outp and
outn, behind the buffer, so that its load and noise stay off the tank. osc is
high while the differential amplitude at the outputs is above a threshold,
and is read 0.5 us after the kick leg rises. This note gives the hand
analysis first, then the circuit and the block bench's figures.

What it must tell apart
-----------------------

The kick leg (8 LSB on one tail) rings 3.7 mV peak differential at the
outputs (schematic, tt, code 33; qcore's kick leg), and the plan wants that
ring to be at least a tenth of the threshold at every corner: the threshold
must stay at or below 37 mV peak differential. The ring itself, and the
common-mode step that the kick gives the outputs, must not trip it. A
tripping code ends in a limit cycle of up to 0.3 V a side.

A -40 dBm tone at the input, at the Q = 40 code, with about 9 to 10 dB of
transducer gain, gives -30 dBm in the 100 ohm load, 14 mV peak
differential: about 0.6 of the threshold below, so it does not trip. At a
code just below the onset Q is far higher (621 at code 41 at tt, against 38
at code 32; ac bench, schematic), and the gain at f0 rises by about that
ratio, 24 dB: the same tone gives some 0.2 V and trips, and any tone near f0
above about -60 dBm trips such a code. The receiver therefore calibrates
with its input quiet, as the plan says; the detector cannot separate a tone
from an oscillation, and is not meant to.

Threshold
---------

Peak followers rectify small signals poorly. Two npn13G2 followers with
their emitters on one node pk, biased at a fixed current, put pk at the
larger base less VBE; with a sine of amplitude b a side on their bases, pk
rises by VT ln I0(b / VT), about b^2 / (4 VT) for small b (I0 is the
modified Bessel function). A replica follower on the common mode, at half
the current density, sits VT ln 2 (18 mV at 27 C) above pk with no signal.
pk reaches the replica when I0(b / VT) = 2, at b = 1.82 VT, 47 mV at 27 C.
Straight on the outputs that would be a threshold of 94 mV peak
differential, against 37 mV. So a gain stage comes first: an npn13G2 pair at
0.1 mA a side into 3.3 kohm loads gains about IR / VT = 12 at low frequency,
less its emitter and base resistances and the load of the midpoint
resistors, and its output capacitance costs some more at f0: about 6 by
hand. The threshold at the outputs is then 2 b / G, about 15 mV at tt. It
follows VT, because b does, while the gain holds over temperature: the tail
is a mirror of the PTAT line nb, so gm = I / VT is constant, and only the
rppd loads move. The followers lose some of the rectification at f0 (the
equation takes them as instantaneous), so the measured threshold lies above
this.

Margin against the kick: 3.7 mV over the measured 21 to 27 mV (below) is
0.14 to 0.17, above the tenth that the plan asks for. The kick's ring at the
followers is 6 x 1.85 mV = 11 mV a side, which lifts pk by
b^2 / (4 VT) = 1.2 mV, against the 18 mV.

Noise. The gain stage's input noise is the shot noise of two 0.1 mA
collectors (1.5 nV/sqrt(Hz) each at the input) and their base resistances
(about 1.5 nV/sqrt(Hz) each), some 3 nV/sqrt(Hz) differential; over the
stage's bandwidth of about 5 GHz that is 0.2 mV rms, a hundredth of the
threshold, and it lifts pk only by its square. The filter's own output
noise at stable trial codes lies 20 to 40 times below the threshold (design
review, fourth round, checked items).

Offset, from the kit's mismatch models. npn13G2 draw 10 % of emitter area a
device, 2.6 mV of VBE, and hv MOS devices 7 mV um (nmos) and 4.5 mV um
(pmos) of Vth.

- The gain stage's own offset (3.7 mV between the pair) would come out 7.7
  times larger at dc, and the peak followers rectify a dc difference as
  they rectify the signal: 3.3 mV of pk at one sigma and 12 mV at two,
  against the 18 mV. So the followers take the amplified signal through
  0.2 pF, and both their bases and the replica's sit at the stage's
  common mode, mid. 0.2 pF into 20 kohm passes f0 at 0.95 and has its
  corner at 40 MHz.
- The followers against the replica: two units a side, each its own draw,
  give 10 % of area ratio, 2.6 mV.
- The comparator pair (40 um by 2 um a side): 0.8 mV a device, 1.1 mV.
- Its mirror load (16 um by 2 um a side): 0.8 mV a device, 1.1 mV between
  the two, which moves the decision by about as much, the pair and the
  mirror both being in weak inversion.

Together 3.0 mV at one sigma against the 18 mV: a detector stuck high needs
6 sigma. At the threshold pk moves by I1 / I0 = 0.65 mV for each mV of b,
so one sigma moves the threshold by about 10 %; three sigma at fast_hot
(26.6 mV, below) reach about 34.5 mV, still within the 37 mV. The kit's
models spread it less than this budget: eight mismatch samples of the det
bench at tt on the schematic (a copy of signoff/qbpf.toml with a row on
det.threshold_mv of samples = 8, ``--corner tt --samples 8 --schematic``)
gave 22.1 to 25.1 mV against 23.4 mV nominal, 0.87 mV at one sigma (3.7 %),
trip delays of 11.7 to 14.4 ns and release delays of 10.3 to 10.9 ns.

Common-mode steps. The gain stage's tail holds its output common mode, so a
step at outp and outn barely reaches pk. What does reach it (the
stage's mid through the 10 kohm midpoint) moves pk and the replica alike,
and both slew down at the same rate (40 uA on 0.4 pF and 20 uA on 0.2 pF).

Circuit
-------

- Gain stage: npn13G2 pair (Nx = 1) on outp and outn, npn13G2 cascodes
  based on vcas, 3.3 kohm rppd loads from vdd, a 0.2 mA tail of 20 nb
  fingers with an sg13_lv switch in its source gated by en, as qcore's DAC
  legs are switched.
- Peak followers and replica: as above, 40 uA on pk (4 fingers) and 20 uA on
  ref (2 fingers).
- Comparator: an sg13_hv pair with an sg13_hv pmos mirror load on vdd, tail
  20 uA. Its output z sits near vdd while ref is above pk and falls to the
  tail node once pk passes ref.
- Level shift into vddd, in current: z switches a 20 uA sg13_hv pmos source
  (a mirror of one nb finger) into an nmos diode, whose mirror pulls the
  node y down against a 10 uA sg13_lv pmos source on vddd. The 2 to 1 margin
  makes the mirrors' spread irrelevant; a first version that compared the
  comparator's half-tail current against a copy of itself through three
  mirrors had about 11 mV of offset at one sigma (design note on the
  detector's failures).
- Output: osc = not y and en, a nor on vddd; en = cal_en and not pd.

pd is needed. nb is clamped in power-down, so every current stops without
it, but y and the pmos mirror on vddd would then float: pd takes en low,
which holds y at vddd and shuts that mirror, so osc is a defined low.

Vce of every npn13G2 (collector-emitter):

- gain pair: vcas less the output common mode, 0.52 V at tt and 0.58 V at
  slow_cold; in the limit cycle its emitter follows the higher base and the
  conducting device sees about 0.2 V at the peaks;
- cascodes: 0.14 vdd less the load drop plus VBE, 0.83 V at tt; about 1.2 V
  on the side that the limit cycle switches off;
- peak followers and replica, collectors on vdd: the load drop plus VBE,
  1.06 V at tt and at most 1.12 V at slow_cold; a follower fed straight from
  outp would sit at 1.64 V (design review R21);
- disabled, the emitters float up toward their bases; in power-down vcas
  and the outputs rise toward vdd and every Vce falls.

No sg13_lv device sees more than vddd: they sit on the vddd logic and in
the sources of the mirror fingers, below nb less a threshold.

Currents. Enabled, the detector draws 0.29 mA from vdd at tt (0.2 mA in the
gain stage, 40 and 20 uA in the followers, 20 uA in the comparator and
10 to 30 uA in the level shift) and 10 uA from vddd; the filter takes
12 mA. With cal_en low or pd high it draws no bias current; its floating
nodes charge for a while through junctions near cut-off, C VT / t, which is
0.13 uA from vdd 200 ns after cal_en falls at tt and falls further.

Load on the outputs. Each output carries the base of one Nx = 1 npn13G2:
with cal_en low about 4 fF of junctions (the kit's cje 2.2 fF, cjep 0.9 fF,
cjc and cbco 1.0 fF, at zero bias), and the top level adds 5 fF of
estimated wire; enabled, the pair's base sees its emitter held by the other
side, and the outputs' 6 ohm source hardly notices either.

Bench
-----

benches/det.sp drives the detector alone at every corner from ideal
sources at the output common mode of the filter's operating point at code 33
(1.461, 1.625 and 1.800 V at slow_cold, tt and fast_hot, schematic), with nb
from a PTAT mirror diode and the bias block's power-down reduced to its
effect. One transient: enabled and quiet; cal_en low; pd high; enabled
again through common-mode steps of +-50 mV; a ramp of the differential
amplitude at 2.45 GHz from 10 to 40 mV over 135 ns, whose value at the rise
of osc is the threshold (it counts the trip delay at 0.22 mV/ns, about
3 mV); a 30 mV step for the trip delay; a 0.6 V limit cycle and its end for
the release delay; then the limit cycle with cal_en low, pd high and vddd at
0 V. benches/det_measure.sp takes the figures, and tests/test_det.py
checks it on known waveforms.

Block bench, ``signoff sim signoff/qbpf.toml det --corner CORNER --samples 0
--schematic`` (schematic; the detector is not drawn yet):

========================================  =========  =====  =========
figure                                    slow_cold  tt     fast_hot
========================================  =========  =====  =========
threshold, peak differential (mV)         21.4       23.4   26.6
kick's ring over the threshold            0.17       0.16   0.14
trip delay, 30 mV step (ns)               12.2       12.7   15.3
release after the ramp (ns)               13.7       11.7   10.1
release after a 0.3 V limit cycle (ns)    12.3       10.3   9.0
current from vdd, enabled (uA)            240        292    355
current from vddd, enabled (uA)           8.0        9.8    12.0
from vdd, 200 ns after cal_en falls (uA)  0.12       0.13   0.18
from vdd, pd high (uA)                    0.13       0.14   0.15
from vddd, cal_en low or pd high (nA)     0.8        1.1    14
osc while quiet or disabled, largest (V)  0.007      0.0001 0.0001
largest npn13G2 Vce (V)                   1.12       1.08   1.03
========================================  =========  =====  =========

In the filter
-------------

With cal_en low the ac bench at tt on the schematic gives f0 2.4745 GHz,
Q 37.79 at code 32, highest stable code 41 and 8.95 dB of gain, against
2.4745 GHz, Q 37.78, 41 and 8.95 dB on the same revision without the
detector (``signoff sim signoff/qbpf.toml ac --corner tt --samples 0
--schematic``). The pd and edges benches at tt on the schematic keep their
figures (0.13 nA from vdd in power-down, largest Vce 1.19 V and largest
sg13_lv voltage 1.22 V through the edges).

benches/det_trip.sp runs two trials of the calibration on the whole filter
at tt on the schematic with cal_en high and the trapezoidal rule: the code
is held for 300 ns, kick rises and is held, and osc is read 0.5 us later.
The onset lies between codes 41 and 42 (the ac bench's highest stable code
is 41), and kick adds 4.00 codes. It runs from the calibration report's
configuration, ``signoff sim calibration/qbpf.toml det_trip --corner tt
--samples 0 --schematic`` (1.6 us of the whole filter, about 12 minutes, so
it is not in continuous integration); the runs below were made from a copy
of signoff/qbpf.toml that listed it, with the same deck:

- code 40 (44 with the kick, 2.5 codes above the onset): osc low through the
  hold, up 59 ns after the kick, when the ring has grown to about 35 mV; the
  limit cycle settles at 0.28 V peak differential and osc is high at the
  read; largest npn13G2 Vce in the filter 1.18 V;
- code 35 (39 with the kick, 2.5 codes below the onset): the kick's ring
  peaks at 4.3 mV and decays, osc stays low to the read (0.1 uV); largest
  Vce 1.07 V.

The same trials at the other corners, with the codes set from the
README's highest stable codes on the schematic (48 at slow_cold, 36 at
fast_hot, from before the fine and kick legs, which moved tt's from 42 to
41), ``--at code_trip=N --at code_stay=M``:

=====================================  ===========  ======  ===========
trial                                  slow_cold    tt      fast_hot
=====================================  ===========  ======  ===========
trip code (with the kick)              47 (51)      40 (44) 35 (39)
osc up after the kick (ns)             71           59      43
limit cycle, peak differential (V)     0.22         0.28    0.37
largest npn13G2 Vce, trip trial (V)    1.19         1.18    1.19
stay code (with the kick)              42 (46)      35 (39) 30 (34)
kick's ring, peak differential (mV)    3.3          4.3     5.7
ring over the block bench threshold    0.15         0.18    0.21
osc at the read, stay trial            low          low     low
largest npn13G2 Vce, stay trial (V)    1.09         1.07    1.03
=====================================  ===========  ======  ===========

osc is low through the hold before the kick in every trial.

.. image:: ../plots/det_trip.png

The plot is ``python3 tools/det_plot.py`` on that run's folder.
