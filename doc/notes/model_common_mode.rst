The model's IIP3 missed the transistors' by 1.5 dB
===================================================

The first model bench took the doublet's cubic term from qcore alone, with
its tank nodes held by ideal differential sources, as the gq bench does. At
tt it gave g3_q = 0.495 /V^2, and the model's IIP3 at -34 and -28 dBm read
-8.37 dBm against -9.86 dBm on the transistors (model bench, qcore
extracted), 1.49 dB apart where row model_iip3 allows 1 dB.

Cause. The doublet's two pairs are unbalanced (K = 4), so their collectors
carry even-order currents that cancel differentially but add in the common
mode. In the filter that current flows into the tank's common-mode
impedance, the two 1.5 nH halves to the centre tap with the loads'
capacitance, and sets up a common-mode voltage near 2 f0 (3.5 mV at a
tank amplitude of 0.15 V at tt). The divider passes it to both doublet
bases, and the unbalanced pairs mix it with the fundamental into a
differential third-order current. The ideal sources of the block run hold
the common mode at zero, so g3_q missed that part. Two runs at tt, on copies
of the bench's decks outside sign-off, show it:

- the twotone bench with an ideal transconductance of 1 S that holds the
  tank's common mode at vdd, without touching the differential mode, gave
  IIP3 = -8.46 dBm, within 0.1 dB of the model;
- the doublet's compression measured in the whole filter, with the tank
  nodes driven differentially by two floating sources, gave g3_q = 0.583
  /V^2 with the common mode free and 0.465 /V^2 with it held.

A capacitor of 20 pF on the mirror line nb, or a mirror line of its own for
qcore, moved the transistors' IIP3 by less than 0.1 dB, so the bias lines
are not the path.

Fix. The model bench now takes g3_q from the whole filter, with qbpf's
tank nodes brought out as ports in a copy written into the run folder and
driven differentially by two floating sources, so that the common mode is
free. The doublet's share is the compression at the Q = 40 code less that at
code 0. At tt the model then reads -8.98 dBm against -9.86 dBm, 0.88 dB
apart (signoff sim, model bench, qcore extracted). The model still has no
common-mode state of its own, so the agreement holds for the tank's present
common-mode impedance only.

The same mechanism costs the transistors about 1.4 dB of IIP3, which is most
of the shortfall against the -8 dBm stretch goal. A tank whose common mode
is held low near 2 f0 without loading the differential mode would recover
it. That has not been designed.

On the schematic core the same bench reads -7.53 dBm on the model against
-8.82 dBm on the transistors at tt, 1.29 dB apart (``signoff sim
signoff/qbpf.toml model --corner tt --schematic``). Row model_iip3 is judged
on the extracted core, where it is met, but its margin is small.
