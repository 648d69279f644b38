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

Fix. The step and filter decks set ``.options method=trap``, which adds no
numerical loss, so the stable row cannot pass on damping that the circuit
lacks. With trapezoidal integration the fundamentals agree with the ac gain
at 12.5 ps and 6.25 ps steps.

The twotone deck needs more. Its IM3 products lie 50 dB below the tones, and
with the trapezoidal rule two of the five mismatch samples showed spurs near
-84 dBV at every grid frequency around the tones, above their IM3 products
at the lower level, so their IM3 slope read 3.7 and 4.3. Linear
interpolation of the records (ngspice linearize) had added a similar floor
before the records were resampled by cubic interpolation. The twotone deck
therefore keeps Gear integration and halves the step to 6.25 ps. There the
fundamentals agree with the ac gain within 0.1 dB, IM5 rises with a slope of
5 in the nominal case, and mismatch sample 1 reads a slope of 3.2. These
comparisons were run outside sign-off on copies of the twotone deck at tt.
With the fix, ``signoff sim`` of the twotone bench at tt gives IM3 slopes of
2.90 to 3.18 over the nominal run and the five mismatch samples.
