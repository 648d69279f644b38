tank voltage gain on a known tank
* 1 mS into a 2 kohm parallel tank at 2.45 GHz gives a tank voltage gain of
* exactly 2 at resonance; the output is a quarter of the tank voltage per side
vsig sig 0 dc 0 ac 1

xdut sig outp outn known

.subckt known sig outp outn
g1 0 tp sig 0 1m
vtn tn 0 0
r1 tp tn 2k
l1 tp tn 3n
c1 tp tn 1.40661p
e1 outp 0 tp tn 0.25
e2 outn 0 tp tn -0.25
.ends known

.include ../../benches/response.sp
.end
