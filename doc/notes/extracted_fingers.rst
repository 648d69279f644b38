Extracted DAC too slow to simulate
==================================

The first runs of the filter benches on the extracted qcore were about eight
times slower than on the schematic, and an ac search at slow_cold had not
finished after 30 minutes. Its operating points spent minutes in gmin
stepping.

Cause. Magic extracts every finger of a MOS PCell as a device of its own, so
the 72 DAC and driver devices of the schematic came back as 818
single-finger devices. Their model evaluations, not the parasitic
capacitors, set the run time.

Fix. ``make extract`` takes Magic's netlist (``signoff extract`` on
layout/extract.toml, a configuration that only names the drawn cell) and
tools/merge_fingers.py joins the fingers of each device again: same model,
length, gate, bulk and the same two diffusion nets in either order, with the
widths, junction areas and perimeters added and ng set to the finger count.
Every parasitic capacitor is kept. Both sign-off configurations simulate
that netlist through their ``extracted`` key, and signoff matches it against
the schematic and holds its capacitance against Magic's own. An ac search at
slow_cold then takes 42 s, against 26 s on the schematic. The KLU solver
also made the operating points converge, but ngspice's KLU breaks .noise, so
it was not kept.
