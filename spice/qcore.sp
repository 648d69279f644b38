* qcore: divider, series-diode doublet and tail dac of the q-enhancement loop

.subckt qcore tp tn vd nb q0 q1 q2 q3 q4 q5 vdd vss

* divider
* ca 0.80 pF, cb 1.43 pF. cb is trimmed so that a = ca / (ca + cb + cin) = 1/3 with
* the doublet's own input capacitance of about 0.17 pF, read from the gq bench.
* cb returns to vdd so that the bases follow vd while vdd ramps.
xcap tp basep cap_cmim w=23.04u l=23.04u
xcan tn basen cap_cmim w=23.04u l=23.04u
xcbp basep vdd cap_cmim w=30.83u l=30.83u
xcbn basen vdd cap_cmim w=30.83u l=30.83u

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
* every switch has 2 um of width per mirror finger, as the reference switch in
* bias, so all legs see the same degeneration (about 3 mV).

* tail dac of pair a
xma0 taila nb sa0 vss sg13_hv_nmos w=16u l=1u ng=4
xma1 taila nb sa1 vss sg13_hv_nmos w=32u l=1u ng=8
xma2 taila nb sa2 vss sg13_hv_nmos w=64u l=1u ng=16
xma3 taila nb sa3 vss sg13_hv_nmos w=128u l=1u ng=32
xma4 taila nb sa4 vss sg13_hv_nmos w=256u l=1u ng=64
xma5 taila nb sa5 vss sg13_hv_nmos w=512u l=1u ng=128
xsa0 sa0 q0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xsa1 sa1 q1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa2 sa2 q2 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xsa3 sa3 q3 vss vss sg13_lv_nmos w=64u l=0.13u ng=16
xsa4 sa4 q4 vss vss sg13_lv_nmos w=128u l=0.13u ng=32
xsa5 sa5 q5 vss vss sg13_lv_nmos w=256u l=0.13u ng=64

* tail dac of pair b
xmb0 tailb nb sb0 vss sg13_hv_nmos w=16u l=1u ng=4
xmb1 tailb nb sb1 vss sg13_hv_nmos w=32u l=1u ng=8
xmb2 tailb nb sb2 vss sg13_hv_nmos w=64u l=1u ng=16
xmb3 tailb nb sb3 vss sg13_hv_nmos w=128u l=1u ng=32
xmb4 tailb nb sb4 vss sg13_hv_nmos w=256u l=1u ng=64
xmb5 tailb nb sb5 vss sg13_hv_nmos w=512u l=1u ng=128
xsb0 sb0 q0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xsb1 sb1 q1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb2 sb2 q2 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xsb3 sb3 q3 vss vss sg13_lv_nmos w=64u l=0.13u ng=16
xsb4 sb4 q4 vss vss sg13_lv_nmos w=128u l=0.13u ng=32
xsb5 sb5 q5 vss vss sg13_lv_nmos w=256u l=0.13u ng=64

.ends qcore
