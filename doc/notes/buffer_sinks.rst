Buffer sinks run above their mirror ratio
=========================================

The buffer sinks carry 4.41 mA at tt instead of 4.0 mA, so the filter draws
about 0.8 mA more than planned (31.8 mW at tt, 39.4 mW at fast_hot).

Cause. Channel-length modulation: the sinks sit at a Vds of 1.63 V against
0.83 V on the reference diode, and the always-on reference switch adds about
3 mV of source degeneration that the unswitched sinks lack.

Fix. None yet. Power is within the specification at tt. A cascoded sink, or
a sink of longer channel, would bring the current back to the ratio.
