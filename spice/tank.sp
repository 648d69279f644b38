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

* tank capacitance, two mim anti-parallel so tp and tn see the same bottom plate.
* 0.137 pF each, which with the 0.75 pF that the common-mode mims put across the
* tank centres f0 at 2.44 GHz with every block drawn and extracted
xcp tp tn cap_cmim w=9.51u l=9.51u
xcn tn tp cap_cmim w=9.51u l=9.51u

* common-mode damping
* x is a virtual ground for the differential mode, so there each node sees only
* its mim, without loss or resistor noise. in the common mode the nodes move x
* together through 1.5 pF each into 20 ohm to vdd, which holds the tank's common
* mode near 40 ohm or less at 2 f0 for every coupling from 0 to 0.75 and costs no dc.
xcxp tp x cap_cmim w=31.6u l=31.6u
xcxn tn x cap_cmim w=31.6u l=31.6u
xrx x vdd vss rppd w=10u l=0.5u

* damping, 0.25 mS, holds Q at code 0 below 8 when the inductor Q rises with f0,
* and places the Q = 40 code. 0.22 mS (17 um) before gf was drawn: the drawn gf
* loads the tank by about 24 uS less than its schematic did.
xrd tp tn vss rppd w=1u l=15.4u
.ends tank
