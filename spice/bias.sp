.subckt bias iref nb vd vcas vb vdd vss

* mirror reference
* iref and nb are separate ports, so the gate line is joined to the diode
* through a short rppd. it carries no dc current and keeps the 1300 fingers
* of gate load off the diode node.
xdiode iref iref diode_source vss sg13_hv_nmos w=40u l=1u ng=10
xline iref nb vss rppd w=2u l=4u b=0

* always-on switch
* 2 um of width per mirror finger, the same scale as the tail dac leg switches.
* it drops about 3 mV at 100 uA, which unswitched sinks see as a 3.6 % excess.
* the gate is taken from the string and never from vddd, because an open
* switch while vddd is low would let iref pull nb up to vdd.
xswitch diode_source switch_gate vss vss sg13_lv_nmos w=20u l=0.13u ng=2

* tap string
* 7.2 kohm in total. lengths include the 35 ohm of the two heads at w = 2 um.
xstring_vd vdd vd vss rppd w=2u l=3.07u b=0
xstring_vcas vd vcas vss rppd w=2u l=4.19u b=0
xstring_vb vcas vb vss rppd w=2u l=16.45u b=0
xstring_gate vb switch_gate vss rppd w=2u l=5.86u b=0
xstring_bottom switch_gate vss vss rppd w=2u l=24.81u b=0

* decoupling
* vd returns to vdd like the doublet base capacitors, so the bases follow it
* during a supply ramp. 10 pF on 0.4 kohm of string gives vd a 4 ns time
* constant, well inside the 15 ns of each 10 kohm base feed, and 5 pF keeps
* vcas and vb under 10 ns, so every tap settles long before 200 ns.
xdecouple_vd_a vd vdd cap_cmim w=58u l=58u
xdecouple_vd_b vd vdd cap_cmim w=58u l=58u
xdecouple_vcas vcas vss cap_cmim w=58u l=58u
xdecouple_vb vb vss cap_cmim w=58u l=58u

.ends bias
