Gear integration damps the enhanced tank
========================================

The first twotone run at tt read the fundamentals 2.8 dB below the gain of
the ac bench and gave an IM3 slope of 4.6, so no IIP3 was printed. The step
bench read a decay time constant of 4.6 ns where Q = 40 at 2.44 GHz gives
5.2 ns, and the fixed code at fast_hot decayed far faster than its Q of 94
allows.

Cause. The sign-off options select Gear integration, which adds numerical
loss to a resonator at 33 points a cycle. The Q-enhancement loop multiplies
any tank loss by about Q / Q0 = 5, so the transient saw a lower Q than the
circuit has, and the IM3 products came out wrong. Halving the step with Gear
brought the fundamentals back to the ac gain.

Fix. The twotone, step and filter decks set ``.options method=trap``. With
trapezoidal integration the fundamentals agree with the ac gain at 12.5 ps
and 6.25 ps steps, and IIP3 agrees within 0.2 dB between the two steps
(-9.2 and -9.4 dBm at tt, runs outside sign-off on the twotone deck). Gear
also hid instability, so the stable row is only meaningful with this fix.
