Code steps pull the mirror line down
====================================

A full-scale code step (0 to 63 at once) on qcore alone at slow_cold pulls
the mirror line nb from 0.883 to 0.710 V. The tail current reaches 0.29 mA
5 ns after the step, 2.4 mA after 20 ns and its full 4.0 mA only after about
40 ns. The run is a copy of the drivers bench on the extracted core, with
the code held at 63 after the step and the tail current read from the tank
sources.

Cause. While a leg's switch is open, its source floats up toward nb less a
threshold. Closing the switch pulls the source to vss, and the leg's
gate-source capacitance takes its charge from nb. Only the 100 uA reference
recharges the line, through the diode's small-signal resistance, and nb
carries the gates of every leg.

Fix. None yet. In the filter nb also carries the gates of the Gf and buffer
sinks, so the dip is shared with them. qctl steps the code by one LSB per
clock, and only a carry switches several legs at once. The code walk of the
logic, not built yet, must show whether the filter settles within the step
bench's decay limit through every carry. A decoupling capacitor on nb or a
buffered mirror line are the candidate fixes.
