* qcore: divider, series-diode doublet, tail dac and code drivers of the q-enhancement loop

.subckt qcore tp tn vd nb q0 q1 q2 q3 q4 q5 qf0 qf1 kick vdd vddd vss

* divider
* equal unit mims of 11.52 um (0.20 pF), so the ratio rests on the count: ca is 4 units
* and cb 8 units per side, a = ca / (ca + cb + cin) = 0.30 at the tank on the extracted core.
* the doublet makes most of the filter's third-order product, which falls with a squared,
* while its noise rises only with the tail current, about 1 / a. with 7 units (a = 0.33)
* IIP3 less NF at tt read 0.6 dB lower. cb returns to vdd so that the bases follow vd while
* vdd ramps.
xcap1 tp basep cap_cmim w=11.52u l=11.52u
xcap2 tp basep cap_cmim w=11.52u l=11.52u
xcap3 tp basep cap_cmim w=11.52u l=11.52u
xcap4 tp basep cap_cmim w=11.52u l=11.52u
xcbp1 basep vdd cap_cmim w=11.52u l=11.52u
xcbp2 basep vdd cap_cmim w=11.52u l=11.52u
xcbp3 basep vdd cap_cmim w=11.52u l=11.52u
xcbp4 basep vdd cap_cmim w=11.52u l=11.52u
xcbp5 basep vdd cap_cmim w=11.52u l=11.52u
xcbp6 basep vdd cap_cmim w=11.52u l=11.52u
xcbp7 basep vdd cap_cmim w=11.52u l=11.52u
xcbp8 basep vdd cap_cmim w=11.52u l=11.52u
xcan1 tn basen cap_cmim w=11.52u l=11.52u
xcan2 tn basen cap_cmim w=11.52u l=11.52u
xcan3 tn basen cap_cmim w=11.52u l=11.52u
xcan4 tn basen cap_cmim w=11.52u l=11.52u
xcbn1 basen vdd cap_cmim w=11.52u l=11.52u
xcbn2 basen vdd cap_cmim w=11.52u l=11.52u
xcbn3 basen vdd cap_cmim w=11.52u l=11.52u
xcbn4 basen vdd cap_cmim w=11.52u l=11.52u
xcbn5 basen vdd cap_cmim w=11.52u l=11.52u
xcbn6 basen vdd cap_cmim w=11.52u l=11.52u
xcbn7 basen vdd cap_cmim w=11.52u l=11.52u
xcbn8 basen vdd cap_cmim w=11.52u l=11.52u

* base bias, 10 kohm from vd
xrbp vd basep vss rppd w=1u l=38u
xrbn vd basen vss rppd w=1u l=38u

* doublet, k = 4 and n = 2, from npn13G2 units of nx = 4
* nx = 1 units lose about a third of g0 to re and high injection, nx = 4 keeps about 0.88 of it.
* collectors cross to the other tank node for a negative conductance.

* pair a, 1 unit on the tp side
xqap1 tn basep eap vss npn13G2 Nx=4
xdap1 eap eap taila vss npn13G2 Nx=4

* pair a, 4 units on the tn side
xqan1 tp basen ean vss npn13G2 Nx=4
xqan2 tp basen ean vss npn13G2 Nx=4
xqan3 tp basen ean vss npn13G2 Nx=4
xqan4 tp basen ean vss npn13G2 Nx=4
xdan1 ean ean taila vss npn13G2 Nx=4
xdan2 ean ean taila vss npn13G2 Nx=4
xdan3 ean ean taila vss npn13G2 Nx=4
xdan4 ean ean taila vss npn13G2 Nx=4

* pair b, 4 units on the tp side
xqbp1 tn basep ebp vss npn13G2 Nx=4
xqbp2 tn basep ebp vss npn13G2 Nx=4
xqbp3 tn basep ebp vss npn13G2 Nx=4
xqbp4 tn basep ebp vss npn13G2 Nx=4
xdbp1 ebp ebp tailb vss npn13G2 Nx=4
xdbp2 ebp ebp tailb vss npn13G2 Nx=4
xdbp3 ebp ebp tailb vss npn13G2 Nx=4
xdbp4 ebp ebp tailb vss npn13G2 Nx=4

* pair b, 1 unit on the tn side
xqbn1 tp basen ebn vss npn13G2 Nx=4
xdbn1 ebn ebn tailb vss npn13G2 Nx=4

* tail dac, 4 mirror fingers (40 uA at 27 C) per lsb and tail
* with 3 fingers, code 63 at slow_cold gave 3.28 mS against the 3.45 mS that q = 60
* needs with 15 % margin, so the lsb is 4 fingers (2.52 mA full scale per tail at 27 C).
* every leg is split in two halves, each with its own switch, so the layout can
* interleave the tails as abba. every switch has 2 um of width per mirror finger,
* as the reference switch in bias, so all legs see the same degeneration (about 3 mV).

* tail dac of pair a
xma0_1 taila nb sa0_1 vss sg13_hv_nmos w=8u l=1u ng=2
xma0_2 taila nb sa0_2 vss sg13_hv_nmos w=8u l=1u ng=2
xma1_1 taila nb sa1_1 vss sg13_hv_nmos w=16u l=1u ng=4
xma1_2 taila nb sa1_2 vss sg13_hv_nmos w=16u l=1u ng=4
xma2_1 taila nb sa2_1 vss sg13_hv_nmos w=32u l=1u ng=8
xma2_2 taila nb sa2_2 vss sg13_hv_nmos w=32u l=1u ng=8
xma3_1 taila nb sa3_1 vss sg13_hv_nmos w=64u l=1u ng=16
xma3_2 taila nb sa3_2 vss sg13_hv_nmos w=64u l=1u ng=16
xma4_1 taila nb sa4_1 vss sg13_hv_nmos w=128u l=1u ng=32
xma4_2 taila nb sa4_2 vss sg13_hv_nmos w=128u l=1u ng=32
xma5_1 taila nb sa5_1 vss sg13_hv_nmos w=256u l=1u ng=64
xma5_2 taila nb sa5_2 vss sg13_hv_nmos w=256u l=1u ng=64
xsa0_1 sa0_1 g0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xsa0_2 sa0_2 g0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xsa1_1 sa1_1 g1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xsa1_2 sa1_2 g1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xsa2_1 sa2_1 g2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa2_2 sa2_2 g2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa3_1 sa3_1 g3 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xsa3_2 sa3_2 g3 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xsa4_1 sa4_1 g4 vss vss sg13_lv_nmos w=64u l=0.13u ng=16
xsa4_2 sa4_2 g4 vss vss sg13_lv_nmos w=64u l=0.13u ng=16
xsa5_1 sa5_1 g5 vss vss sg13_lv_nmos w=128u l=0.13u ng=32
xsa5_2 sa5_2 g5 vss vss sg13_lv_nmos w=128u l=0.13u ng=32

* fine legs of pair a: lsb / 4 (one mirror finger, 10 uA at 27 C) on qf0 and lsb / 2
* (two fingers, each its own half) on qf1, so the q step near q = 40 falls from 10 to
* 13 % a code to about 3 % a fine code. switches at the same 2 um per finger.
xmaf0 taila nb saf0 vss sg13_hv_nmos w=4u l=1u ng=1
xmaf1_1 taila nb saf1_1 vss sg13_hv_nmos w=4u l=1u ng=1
xmaf1_2 taila nb saf1_2 vss sg13_hv_nmos w=4u l=1u ng=1
xsaf0 saf0 gf0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsaf1_1 saf1_1 gf1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsaf1_2 saf1_2 gf1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* kick leg, pair a only: 8 lsb (32 fingers, 320 uA at 27 C) on one tail is a code
* offset of 4.00 codes (16 fine codes) while kick is high. one held edge in one tail
* changes the tank's differential current by 0.3 of the step (k = 4). 4 lsb rang
* 2.0 mV peak differential at the outputs at tt (schematic, code 33), too little
* for a detector threshold of a few tens of mV at a tenth of it; 8 lsb gives about 4 mV.
xmak_1 taila nb sak_1 vss sg13_hv_nmos w=64u l=1u ng=16
xmak_2 taila nb sak_2 vss sg13_hv_nmos w=64u l=1u ng=16
xsak_1 sak_1 gk vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xsak_2 sak_2 gk vss vss sg13_lv_nmos w=32u l=0.13u ng=8

* tail dac of pair b
xmb0_1 tailb nb sb0_1 vss sg13_hv_nmos w=8u l=1u ng=2
xmb0_2 tailb nb sb0_2 vss sg13_hv_nmos w=8u l=1u ng=2
xmb1_1 tailb nb sb1_1 vss sg13_hv_nmos w=16u l=1u ng=4
xmb1_2 tailb nb sb1_2 vss sg13_hv_nmos w=16u l=1u ng=4
xmb2_1 tailb nb sb2_1 vss sg13_hv_nmos w=32u l=1u ng=8
xmb2_2 tailb nb sb2_2 vss sg13_hv_nmos w=32u l=1u ng=8
xmb3_1 tailb nb sb3_1 vss sg13_hv_nmos w=64u l=1u ng=16
xmb3_2 tailb nb sb3_2 vss sg13_hv_nmos w=64u l=1u ng=16
xmb4_1 tailb nb sb4_1 vss sg13_hv_nmos w=128u l=1u ng=32
xmb4_2 tailb nb sb4_2 vss sg13_hv_nmos w=128u l=1u ng=32
xmb5_1 tailb nb sb5_1 vss sg13_hv_nmos w=256u l=1u ng=64
xmb5_2 tailb nb sb5_2 vss sg13_hv_nmos w=256u l=1u ng=64
xsb0_1 sb0_1 g0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xsb0_2 sb0_2 g0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xsb1_1 sb1_1 g1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xsb1_2 sb1_2 g1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xsb2_1 sb2_1 g2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb2_2 sb2_2 g2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb3_1 sb3_1 g3 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xsb3_2 sb3_2 g3 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xsb4_1 sb4_1 g4 vss vss sg13_lv_nmos w=64u l=0.13u ng=16
xsb4_2 sb4_2 g4 vss vss sg13_lv_nmos w=64u l=0.13u ng=16
xsb5_1 sb5_1 g5 vss vss sg13_lv_nmos w=128u l=0.13u ng=32
xsb5_2 sb5_2 g5 vss vss sg13_lv_nmos w=128u l=0.13u ng=32

* fine legs of pair b, as pair a's
xmbf0 tailb nb sbf0 vss sg13_hv_nmos w=4u l=1u ng=1
xmbf1_1 tailb nb sbf1_1 vss sg13_hv_nmos w=4u l=1u ng=1
xmbf1_2 tailb nb sbf1_2 vss sg13_hv_nmos w=4u l=1u ng=1
xsbf0 sbf0 gf0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsbf1_1 sbf1_1 gf1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsbf1_2 sbf1_2 gf1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* dummy of the kick leg on pair b: the same devices with the switch gates on vss,
* so it never conducts and tailb carries the same drain capacitance as taila
xmbk_1 tailb nb sbk_1 vss sg13_hv_nmos w=64u l=1u ng=16
xmbk_2 tailb nb sbk_2 vss sg13_hv_nmos w=64u l=1u ng=16
xsbk_1 sbk_1 vss vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xsbk_2 sbk_2 vss vss vss sg13_lv_nmos w=32u l=0.13u ng=8

* code drivers on vddd, two inverters per bit
* the output stage is 1/16 of the switch gate width it drives (both tails) and the
* input stage about 1/8 of the output stage, so all six bits see the same fanout and
* switch together. bits 0 to 2 stop at the smallest practical widths.

* bit 0
xdin0 qb0 q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdip0 qb0 q0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdon0 g0 qb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdop0 g0 qb0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1

* bit 1
xdin1 qb1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdip1 qb1 q1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdon1 g1 qb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdop1 g1 qb1 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1

* bit 2
xdin2 qb2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdip2 qb2 q2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xdon2 g2 qb2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xdop2 g2 qb2 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2

* bit 3
xdin3 qb3 q3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdip3 qb3 q3 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xdon3 g3 qb3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xdop3 g3 qb3 vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4

* bit 4
xdin4 qb4 q4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdip4 qb4 q4 vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1
xdon4 g4 qb4 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xdop4 g4 qb4 vddd vddd sg13_lv_pmos w=32u l=0.13u ng=8

* bit 5
xdin5 qb5 q5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xdip5 qb5 q5 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2
xdon5 g5 qb5 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xdop5 g5 qb5 vddd vddd sg13_lv_pmos w=64u l=0.13u ng=16

* fine bits and kick, at the smallest practical widths as bits 0 to 2
xdinf0 qfb0 qf0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdipf0 qfb0 qf0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdonf0 gf0 qfb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdopf0 gf0 qfb0 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1

xdinf1 qfb1 qf1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdipf1 qfb1 qf1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdonf1 gf1 qfb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdopf1 gf1 qfb1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1

* the kick's switches (64 um of gate, pair a only) load it as bit 2's do
xdink kickb kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdipk kickb kick vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xdonk gk kickb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xdopk gk kickb vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2

.ends qcore
