Drawing gf: thick oxide at the axis, and unequal emitter buses
==============================================================

The first GDS of layout/gf.py failed DRC, and the first clean one drew the
two emitters with different wire. Both cost a rebuild.

Thick oxide between the cascodes
--------------------------------

What failed. DRC (``signoff run`` with gf drawn, ``--only drc,lvs,pex``)
gave one error, TGO.e (ThickGateOx space 0.86 um, merge if closer) at
(0, 57.4), between the two cascodes. LVS and extraction passed.

Cause. The cascodes sat 1 um apart at the axis, diffusion to diffusion, but
the kit's nmosHV PCell draws its ThickGateOx 0.27 um beyond its diffusion,
so the two thick-oxide regions were only 0.46 um apart.

Fix. The cascodes moved out to 0.75 um from the axis (CAS_U), leaving 0.96
um between the two regions. DRC then gave no error.

Unequal emitter buses
---------------------

What failed. The tails are drawn A B B A, the p side's halves at the ends
of the row and the n side's in the middle, and the first layout ran each
side's Metal3 tail bus only over its own halves: 145 um for p, 71 um for n.
Magic's extraction (``signoff extract layout/extract.toml gf``) then put
39.7 fF on emitter_p against 33.3 fF on emitter_n. The ac bench at tt with
gf drawn and every other block a schematic (``signoff sim CONFIG ac
--corner tt --samples 0``) gave gain_db = 10.17 at code 32.

Cause. The two emitters carried different lengths of wire over different
devices, so the pair was no longer balanced, although every device was.

Fix. The n side's bus runs the whole row as well, over the outer halves.
The extraction then gives 41.0 fF on emitter_p and 40.7 fF on emitter_n,
and the same ac run gives gain_db = 10.37 at code 32 (10.48 at code 33
with gf a schematic, ``--schematic``).
