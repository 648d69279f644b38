Code walk: a silent co-simulation and a slow tone
=================================================

The first code walk read q = 0 through the whole transient, with ngspice's
exit code 0. Icarus runs once in an ngspice process: the code search's ac
runs started the Verilog simulation, and every later analysis printed only
"This VVP simulation has already run and can not be reused". A missing
.vvp file fails the same silent way.

Fix. In the walk and powerup decks, qctl, its bridges and the port buffers
sit inside ``.if (walk == 1)``, with the ideal code drivers in the other
branch for the search. ``alterparam walk = 1`` and ``reset`` build the
transient's netlist, which holds no ideal driver. The walk's post script
fails unless the code from qctl equals the Q = 40 code through the top
windows and 0 through the bottom ones.

The first walk with a 65 ns wait at the top read a decay ratio of 0.086 at
tt (walk bench, extracted). The tone at f0 was still settling after the
last code step, with a time constant of about 30 ns, slower than the tank,
and the fit over the 20 ns before the step left part of it in the late
window. The cause is probably the mirror line, which each code step moves a
little; it has not been run on its own.

Fix. The step waits 125 ns at the top, and the tone fit allows a linear
drift of the tone's amplitude.

The power-up run first proved that qctl's flops held their preset ones by
reading refused while rst_n was low. Once refused was gated by rst_n like q,
that evidence was gone and the run stopped. The co-simulation wrapper now
brings out one more bit, set while all six code flops are high, and the post
script requires it to be seen during reset.
