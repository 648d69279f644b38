Buffer straps sized for the sinks' real current
===============================================

The buffer's straps were first planned for 4.8 mA in each follower and sink
at 85 C, the mirror ratio of 400 sink fingers against the diode's 10 at
119 uA. At that current, 2.4 um of Metal2 to Metal5 and 12 cuts of Via1 to
Via4 meet the kit's limits (2 mA per um, 0.4 mA a cut). An operating point of
the whole filter at fast_hot (ff, 2.625 V, 85 C, code 63; benches/fixture.sp
under signoff sim --corner fast_hot, on the schematic and again with the
buffer drawn) gives 5.28 mA in each follower's emitter, and the schematic
run 5.28 mA in each sink. Straps of 2.4 um would then be 10 % over their
4.8 mA limit.

Cause. The sinks run about 10 % above their mirror ratio, at fast_hot as at
tt (doc/notes/buffer_sinks.rst: 4.41 mA against 4.0 mA at 27 C). 4.8 mA was
the ratio alone.

Fix. layout/buffer.py takes 5.28 mA from that run and sizes every strap for
it. The drain and vss risers are 3.5 um of Metal3 (7 mA), the vdd straps
3.38 um of Metal2 (6.76 mA), the vss bus 4.2 um of Metal2 (8.4 mA), and the
vdd stub on the axis, which carries both sides, 6 um of Metal2 (12 mA against
10.56 mA). The smallest via stack on a follower's current has 40 cuts. The
script prints each of them against its limit and exits non-zero where one is
over. The first drawing passed DRC and LVS, so nothing was rebuilt.

Result. Emitter-to-output wiring is 0.48 ohm per side against the 1 ohm
limit (python3 layout/buffer.py). With the buffer drawn and extracted, the
ac bench at tt (signoff sim, ac, --corner tt) gives f0 2.4715 GHz, Q 41.91
at code 33 and a gain of 10.58 dB. On the schematic it gives 2.4721 GHz,
Q 41.56 at code 33 and 10.48 dB. Extraction puts 1.5 fF on each of tp and
tn and 220 fF on each of outp and outn.
