A longer Gf degeneration raised the gain
========================================

The circuit fault that must move a figure of the model was first planned as
Gf's rsil degeneration ten times too long (l = 1370 um). On a patched copy the
ac bench gave a gain of 10.65 dB at tt against 9.77 dB on the clean design
(signoff sim, ac bench, qcore extracted), so the gain row could not catch it.
Coupling capacitors at a hundredth of their area gave 4.25 dB, still inside
the 4 dB row.

Cause. Not taken further. The likely cause is that at 2.45 GHz the pair's
emitter node is shunted by the tail drains and by the resistor's own
capacitance, which grows with its length, so the drawn resistance does not
set Gf's transconductance at f0.

Fix. The planted fault ties the cascode gates of Gf to vb in place of vcas,
a slip between two bias lines of the same block. The pair's collectors then
sit about 0.75 V lower, below their bases. The ac bench gives -5.68 dB at tt,
and the model bench on the same copy gives a model gain of -2.47 dB (9.74 dB
clean) from a Gf transconductance of 0.227 mS (1.128 mS clean), so the fault
reaches the model through the block runs. It is the [[fault]] entry with
fails = "spec:gain".

Once gf was drawn, a patch to spice/gf.sp alone would only have broken LVS,
or left the extracted gf that every bench simulates unchanged. The patch
now moves the gate stub of each cascode from the vcas line to the vb line in
layout/gf.py as well, a slip between two Metal3 lines that run side by side,
and the fault entry remakes the extraction (build = "make extract"). On a patched copy with gf drawn and the
other blocks as schematics, LVS passes and the ac bench at tt gives -5.92 dB
against 10.37 dB clean (``signoff sim``, ac, ``--corner tt``, before the
degeneration was lengthened to 165 um). On a patched copy of the final
sources with every block drawn (``make extract``, then the same command) it
gives -7.42 dB against 9.71 dB clean. The model bench was not rerun on a
patched copy of the drawn gf.
