Tail DAC full scale short at slow_cold
======================================

With the planned LSB of 30 uA per tail (three mirror fingers), the gq bench
gave a doublet conductance of 3.28 mS at code 63 at slow_cold, against the
3.45 mS that Q = 60 needs there with 15 % margin.

Cause. The plan sized the DAC from the equation for G0 with an allowance for
the emitter resistances. At slow_cold the legs also sit at a lower Vds than
the reference diode (0.51 V against 0.88 V), which costs about 4 % of the
tail current, and the inductor loss is highest at that corner's lower f0.

Fix. The LSB is four mirror fingers (40 uA at 27 C, 2.52 mA full scale per
tail). The gq bench now gives 4.19 mS at code 63 at slow_cold, and the Q = 40
code moves from about 43 to 31 at tt. Every switch, in the DAC and in the
reference of bias, has 2 um of width per mirror finger, so all legs see the
same degeneration of about 3 mV.
