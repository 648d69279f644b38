Bias layout: spacings missed by the first draw
==============================================

The first layout/bias.py failed five times before DRC came back clean
(``signoff run build/helper/bias/check.toml --only drc,lvs,pex``). LVS matched
from the first draw.

Metal2 risers of different nets touching. The pmos row sat straight over the
level shifter's pull-downs, so three of its risers came down onto nmos risers
of other nets (latch on latchb, latch on pd, on on pdb). The script's own check
stopped the draw. Fix: the pmos row starts 4.5 um right of the keeper, where
every riser falls clear. The script's own Metal2 spacing check was later
taken out, because the kit's DRC deck, which signoff runs, makes that check.

TGO.b. The 10 um nmos fingers started 1.6 um above the vss tie rail, and the
thick gate oxide that their PCells draw 0.52 um below the diffusion ended
0.08 um from the rail's diffusion, against 0.27 um. Fix: the fingers start
2 um above the rail.

pSD.b and EXTB.b. The string's segments were 0.6 um apart (poly to poly), and
each rppd PCell draws pSD and EXTBlock 0.18 um past its heads, so the two
layers stood 0.24 um apart between segments, against 0.31 um. Fix: 0.7 um
between segments, 0.34 um between the implants.

M3.d. The iref track has one riser, so its Metal3 was 0.4 um long, 0.12 um2
against 0.144 um2. Fix: every track is at least 0.8 um long.

M2.b and V2.b. Two risers of the latch net, one from each row, met their
track 0.245 um apart: the Metal2 notch and the two Via2 were too close. The
script's check merged each net's Metal2 first and saw nothing. Fix: a riser
that lands within 0.45 um of another of its net joins it with one piece of
Metal2 at the track and takes no Via2 of its own. The kit's DRC deck found
the notch; the script's check, which merged each net first, had not.
