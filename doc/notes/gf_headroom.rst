Gf collector headroom below the plan
====================================

The plan put the Gf collectors near 1.25 V and the pair's Vce near 0.8 V. The
block settles at a Vce of 0.56 to 0.62 V, with Vbc up to 0.31 V at slow_cold.

Cause. The sg13_hv cascode carries body effect, so its Vgs is about 1 V at
0.5 mA and vcas = 0.86 vdd leaves the collectors near 1.15 V. No cascode
width reaches a Vce of 0.8 V at these bias taps.

Fix. None yet. The pair works with this headroom at every corner, and the
largest Vce of the filter stays near 1.08 V. Raising vcas to 0.92 vdd with a
48 um cascode lowers Vbc to 0.27 V at most and halves the cascode's load on
the tank; it is left for the next revision of bias because it also moves
the rsil and the tank centring.
