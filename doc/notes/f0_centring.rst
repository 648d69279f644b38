Centre frequency landed high
============================

The first closed filter at tt peaked at 2.527 GHz with two 18 um tank MIMs,
3.6 % above the 2.44 GHz centre that keeps every corner inside 2.30 to
2.60 GHz.

Cause. The tank capacitance of the plan assumed more loading from the core
than the blocks present. The divider and doublet put 0.28 pF differential on
the tank and gf and the buffer about 0.03 pF each, so the MIMs must supply
more.

Fix. The two anti-parallel tank MIMs are 18.85 um square (0.53 pF each).
The ac bench gives 2.440 GHz at tt, 2.328 GHz at slow_cold and 2.569 GHz at
fast_hot.

After extraction. The drawn core lowered f0 by about 25 MHz at
tt, and slow_cold fell to 2.308 GHz, 8 MHz from its limit, while fast_hot
kept 60 MHz. The tank MIMs, which sit outside the core, were reduced to
18.6 um square. The ac bench on the extracted core then gives 2.440 GHz at
tt, 2.332 GHz at slow_cold and 2.563 GHz at fast_hot, 1.4 % inside each
limit.

With every block drawn. Drawing gf, the buffer and the bias, and trimming
Gf's degeneration and the tank's damping resistor (design note on the drawn
blocks), moved f0 by less than 1 MHz: gf's extraction puts about 10 fF on
each tank node, but the schematic's MOS models already carried an estimate
of that finger wiring, and the buffer adds 1.5 fF a node. The ac bench with
all four blocks drawn gives 2.443 GHz at tt, 2.334 GHz at slow_cold and
2.568 GHz at fast_hot, 34 and 32 MHz inside the limits, so the tank MIMs
stay at 9.51 um square.
