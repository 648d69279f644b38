* det: oscillation detector at the filter's outputs, for Q calibration
* a cascoded npn pair amplifies the differential signal at outp and outn about
* six times at f0, two npn13G2 peak followers rectify the amplified signal on
* pk, and a replica follower on the amplifier's output common mode, run at half
* their current density, sits VT ln 2 above pk with no signal. A comparator
* and a current-mode level shift into vddd raise osc once pk passes the
* replica. The threshold is set by the amplified swing at which the peak
* followers rise by VT ln 2 (design note on the oscillation detector).
* pd is needed: in power-down nb is clamped and every current stops, but the
* output node of the level shift would then float; pd gates the enable on
* vddd, which pulls that node high and holds osc low.

.subckt det outp outn cal_en pd osc nb vcas vdd vddd vss

* enable, on vddd: en = cal_en and not pd. smallest practical gates; they
* drive only the switch gates below, about 30 fF in all.
xcal_n calb cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcal_p calb cal_en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xen_na en calb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_nb en pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_pa en_mid calb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xen_pb en pd en_mid vddd sg13_lv_pmos w=2u l=0.13u ng=1
xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xenb_p enb en vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* gain stage
* npn13G2 pair at 0.1 mA a side: gm 3.9 mS into 3.3 kohm, less the emitter and
* base resistances, the midpoint resistors and the output capacitance, gives
* about 6 at f0. with the bases on the outputs (vdd - 0.875 V) and the loads
* at vdd an uncascoded pair would see 1.65 V of Vce at slow_cold; the
* cascodes, based on vcas, hold the pair's collectors at vcas - VBE, 0.5 to
* 0.6 V above its emitters, and their own Vce near 0.85 V (1.2 V on the side
* that a limit cycle switches off). npn cascodes add less capacitance at the
* collectors than sg13_hv devices, whose body effect would also take about
* 1 V of Vgs (gf's cascodes).
xamp_p col_p outp amp_e vss npn13G2 Nx=1
xamp_n col_n outn amp_e vss npn13G2 Nx=1
xcas_p amp_n vcas col_p vss npn13G2 Nx=1
xcas_n amp_p vcas col_n vss npn13G2 Nx=1
* 3.3 kohm loads, 0.33 V of drop at 0.1 mA. the gain is about the drop over
* VT, so the drop is as large as the peak followers' Vce (drop + VBE, about
* 1.1 V at slow_cold) and the comparator's tail headroom below pk (0.44 V at
* slow_cold) allow
xload_p vdd amp_p vss rppd w=1u l=12.1u b=0
xload_n vdd amp_n vss rppd w=1u l=12.1u b=0
* tail, 20 mirror fingers (0.2 mA at 27 C, PTAT, so the gain holds over temperature)
* with 2 um of switch per finger as in qcore's dac legs
xamp_tail amp_e nb amp_s vss sg13_hv_nmos w=80u l=1u ng=20
xamp_sw amp_s en vss vss sg13_lv_nmos w=40u l=0.13u ng=10

* amplifier common mode, the midpoint of two 20 kohm, which the differential
* signal does not reach; it loads each output with 20 kohm, about 10 % of the gain
xmid_p amp_p mid vss rppd w=1u l=76u b=0
xmid_n amp_n mid vss rppd w=1u l=76u b=0

* coupling to the peak followers
* the gain stage's own input offset (the kit's npn13G2 draw 10 % of emitter
* area a device, 3.7 mV between the pair) comes out 7.7 times larger at dc,
* and the peak followers would rectify it as they rectify the signal (3.3 mV
* at one sigma, 12 mV at two, against the 18 mV below). 0.2 pF into 20 kohm
* from mid passes f0 at 0.95 and leaves both follower bases at mid's dc level;
* the corner is 40 MHz and it settles in about 20 ns after enable.
xcp_p amp_p base_p cap_cmim w=11.52u l=11.52u
xcp_n amp_n base_n cap_cmim w=11.52u l=11.52u
xrb_p mid base_p vss rppd w=1u l=76u b=0
xrb_n mid base_n vss rppd w=1u l=76u b=0

* peak followers, 20 uA each from 4 mirror fingers on pk
* the emitters share pk, so pk follows the larger base. 0.4 pF holds pk over
* a cycle (0.16 kohm at f0 against 0.65 kohm of the followers' 1 / gm)
* and slews down at 0.1 V/ns once the signal stops.
xpeak_p vdd base_p pk vss npn13G2 Nx=1
xpeak_n vdd base_n pk vss npn13G2 Nx=1
xpeak_sink pk nb peak_s vss sg13_hv_nmos w=16u l=1u ng=4
xpeak_sw peak_s en vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xpeak_c pk vss cap_cmim w=16.3u l=16.3u

* replica followers on the common mode, two units sharing 20 uA from two
* fingers: half the current density of each peak follower, so ref sits
* VT ln 2 (18 mV at 27 C) above pk with no signal. two units, each its own
* draw, as pk has two. 0.2 pF on 20 uA slews as pk does, so a common-mode
* step moves both alike.
xrep_1 vdd mid ref vss npn13G2 Nx=1
xrep_2 vdd mid ref vss npn13G2 Nx=1
xrep_sink ref nb rep_s vss sg13_hv_nmos w=8u l=1u ng=2
xrep_sw rep_s en vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xrep_c ref vss cap_cmim w=11.52u l=11.52u

* comparator, an sg13_hv pair of 10 uA a side with a mirror load
* 40 um by 2 um a side for about 0.8 mV of Vth spread a device (the kit's
* 7 mV um), against the 18 mV between ref and pk. the mirror is 16 um by 2 um
* a side (its spread moves the decision by about 1.1 mV) and wide enough that
* its Vsg stays near 0.9 V: z, the pk side's drain, then rises to within 0.2 V of vdd while
* ref is above pk, which shuts the switch below, and falls to the tail node
* once pk passes ref.
xcmp_r cmp_d ref cmp_s vss sg13_hv_nmos w=40u l=2u ng=4
xcmp_k z pk cmp_s vss sg13_hv_nmos w=40u l=2u ng=4
xcmp_tail cmp_s nb cmp_ts vss sg13_hv_nmos w=8u l=1u ng=2
xcmp_sw cmp_ts en vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xcmp_md cmp_d cmp_d vdd vdd sg13_hv_pmos w=16u l=2u ng=2
xcmp_mo z cmp_d vdd vdd sg13_hv_pmos w=16u l=2u ng=2

* level shift into vddd, in current
* a 20 uA pmos source on vdd, switched by z, feeds an nmos diode whose mirror
* pulls y down against a 10 uA source on vddd. the 2 to 1 margin between the
* two currents makes the mirrors' spread irrelevant to the decision, which the
* comparator alone sets. the pmos source mirrors one nb finger.
xsrc_ref pb nb pb_s vss sg13_hv_nmos w=4u l=1u ng=1
xsrc_rsw pb_s en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsrc_d pb pb vdd vdd sg13_hv_pmos w=4u l=1u ng=1
* 0.6 pF on pb: as the detector is enabled, the comparator's mirror takes some
* 20 ns to charge its gates while the pk side already pulls z down; the source
* then ramps in over about 50 ns, after the comparator has settled, so osc
* stays low. it does not slow a trip, because pb is settled by then.
xsrc_c pb vdd cap_cmim w=20u l=20u
xsrc_o src pb vdd vdd sg13_hv_pmos w=8u l=1u ng=2
* the switch: off while z is near vdd, on with 1.2 V or more of gate drive
xsrc_sw dn z src vdd sg13_hv_pmos w=2u l=0.45u ng=1
xdn_d dn dn vss vss sg13_hv_nmos w=4u l=1u ng=1
xdn_o y dn vss vss sg13_hv_nmos w=4u l=1u ng=1
* 10 uA source on vddd from one mirror finger and an lv pmos mirror
xup_ref up nb up_s vss sg13_hv_nmos w=4u l=1u ng=1
xup_sw up_s en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xup_d up up vddd vddd sg13_lv_pmos w=4u l=0.5u ng=1
xup_o y up vddd vddd sg13_lv_pmos w=4u l=0.5u ng=1
* while disabled the pmos mirror is shut and y is held at vddd
xup_off up en vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1
xy_off y en vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output, osc = not y and en, a nor on vddd sized for about 10 fF of logic input
xosc_na osc y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xosc_nb osc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xosc_pa osc_mid y vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xosc_pb osc enb osc_mid vddd sg13_lv_pmos w=2u l=0.13u ng=1

.ends det
