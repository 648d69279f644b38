.subckt bias iref nb vd vcas vb pd vdd vddd vss

* reference pin switch
* opens in power-down, so the pin rises to vdd and the source outside stops.
* on, it drops 31 to 35 mV at the reference current over the corners, which
* the current source at the pin does not notice.
xpin iref on mirror vss sg13_hv_nmos w=10u l=0.45u ng=1

* mirror reference
* iref and nb are separate ports, so the gate line is joined to the diode
* through a short rppd. it carries no dc current and keeps the 1300 fingers
* of gate load off the diode node.
xdiode mirror mirror diode_source vss sg13_hv_nmos w=40u l=1u ng=10
xline mirror nb vss rppd w=2u l=4u b=0

* always-on switch
* 2 um of width per mirror finger and its gate on vddd, the same scale and gate
* as the tail dac leg switches. it drops about 3 mV at 100 uA, which unswitched
* sinks see as a 3.6 % excess. while vddd is low the level shifter holds the
* block in power-down, so this switch opening cannot let iref pull nb up.
xswitch diode_source vddd vss vss sg13_lv_nmos w=20u l=0.13u ng=2

* nb clamp
* 25 pF of mirror gates on nb fall in about 15 ns through 0.5 kohm
xclamp nb off vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* tap string
* 7.2 kohm in total. lengths include the 35 ohm of the two heads at w = 2 um,
* and the bottom segment is shortened for the cut switch's on-resistance
* (about 60 ohm at tt).
* the cut sits at the foot, so in power-down every tap rises to vdd and no
* npn13G2 holds more than about 0.4 V from collector to emitter; a cut at the
* top would leave the doublet bases at 0 V under collectors at vdd.
xstring_vd vdd vd vss rppd w=2u l=3.07u b=0
xstring_vcas vd vcas vss rppd w=2u l=4.19u b=0
xstring_vb vcas vb vss rppd w=2u l=16.45u b=0
xstring_bottom vb foot vss rppd w=2u l=30.0u b=0
xcut foot on vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* decoupling
* vd returns to vdd like the doublet base capacitors, so the bases follow it
* during a supply ramp. 10 pF on 0.4 kohm of string gives vd a 4 ns time
* constant, well inside the 15 ns of each 10 kohm base feed, and 5 pF keeps
* vcas and vb under 10 ns, so every tap settles long before 200 ns.
xdecouple_vd_a vd vdd cap_cmim w=58u l=58u
xdecouple_vd_b vd vdd cap_cmim w=58u l=58u
xdecouple_vcas vcas vss cap_cmim w=58u l=58u
xdecouple_vb vb vss cap_cmim w=58u l=58u

* pd input, on vddd
* smallest practical inverter; it drives only the gate of xshift_n2
xpd_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd_p pdb pd vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* level shifter, vddd to vdd; latch is high in power-down
* the pull-downs see only vddd on their gates (1.08 V at slow_cold, 0.26 mA
* each) and must win over the 1 um pmos at full gate drive (45 uA)
xshift_n1 latchb pd vss vss sg13_hv_nmos w=10u l=0.45u ng=1
xshift_n2 latch pdb vss vss sg13_hv_nmos w=10u l=0.45u ng=1
xshift_p1 latchb latch vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xshift_p2 latch latchb vdd vdd sg13_hv_pmos w=1u l=1u ng=1

* default state
* with vddd low neither pull-down acts, so a weak pmos gated by vddd raises the
* latch and the keeper grounds latchb: the block stays powered down until vddd
* is valid. with vddd up it still conducts about 0.5 uA against xshift_n2.
xdefault latch vddd vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1
xkeeper latchb latch vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

* switch gate drivers on vdd
* small inverters: the three switch gates add up to under 0.1 pF, and the
* wake-up is set by nb, not by these edges
xon_n on latch vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xon_p on latch vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xoff_n off on vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xoff_p off on vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

.ends bias
