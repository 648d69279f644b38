* tank: 3 nH differential inductor (two halves from the vdd centre tap), tank mim, damping
.subckt tank tp tn vdd vss

* inductor model, Q = 8 at 2.45 GHz: 2 pi 2.45 GHz x 1.5 nH / 2.89 ohm
lp vdd lpm 1.5n
rlp lpm tp 2.89
ln vdd lnm 1.5n
rln lnm tn 2.89

* tank capacitance, two mim anti-parallel so tp and tn see the same bottom plate
xcp tp tn cap_cmim w=18.6u l=18.6u
xcn tn tp cap_cmim w=18.6u l=18.6u

* damping, 0.22 mS, holds Q at code 0 below 8 when the inductor Q rises with f0
xrd tp tn vss rppd w=1u l=17u
.ends tank
