* tank: 3 nH differential inductor (two coupled halves from the vdd centre tap), tank mim, damping
.subckt tank tp tn vdd vss k=0

* inductor model, Q = 8 at 2.45 GHz: 2 pi 2.45 GHz x 1.5 nH / 2.89 ohm per half
* k couples the halves of 1.5 nH / (1 + k). the first node of each half is its
* dotted end, so the mutual inductance adds for the current from tp through the
* tap to tn and the differential inductance stays 3 nH, while each node sees
* 1.5 nH (1 - k) / (1 + k) in the common mode.
lp lpm vdd {1.5n/(1 + k)}
rlp lpm tp 2.89
ln vdd lnm {1.5n/(1 + k)}
rln lnm tn 2.89
kl lp ln {k}

* tank capacitance, two mim anti-parallel so tp and tn see the same bottom plate
xcp tp tn cap_cmim w=18.6u l=18.6u
xcn tn tp cap_cmim w=18.6u l=18.6u

* damping, 0.22 mS, holds Q at code 0 below 8 when the inductor Q rises with f0
xrd tp tn vss rppd w=1u l=17u
.ends tank
