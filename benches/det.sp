det: the oscillation detector alone, driven at the filter's output common mode
* nb comes from a PTAT reference into a mirror diode with its always-on switch,
* as in the gq bench; power-down is the bias block's, reduced to its effect:
* while pd is high or vddd is low, nb is clamped to vss and vcas rises to vdd
* (the bias block itself runs in the filter's power-down benches, and would
* make this bench half as slow again). outp and outn come from ideal sources at
* the output common mode that the filter's operating point gives at code 33
* (schematic):
* 1.461, 1.625 and 1.800 V at slow_cold, tt and fast_hot.
.param vcm={vdd < 2.45 ? 1.461 : (vdd > 2.55 ? 1.800 : 1.625)}

vdd vdd 0 {vdd}
bref vdd nb i=100u*(temper+273.15)/300.15
xref nb nb sref 0 sg13_hv_nmos w=40u l=1u ng=10
xrefsw sref vddd 0 0 sg13_lv_nmos w=20u l=0.13u ng=2
boff off 0 v=1 - (v(vddd) - v(pd))/{vddd}
bclamp clamp 0 v=v(vdd)*v(off)
xclamp nb clamp 0 0 sg13_hv_nmos w=4u l=0.45u ng=1
bvcas vcas 0 v=v(vdd)*(0.86 + 0.14*v(off))

* the detector's own supply currents through ammeters
vdet vdd vdd_det 0
vdetd vddd vddd_det 0
xdut outp outn cal_en pd osc nb vcas vdd_det vddd_det 0 det
* one logic input
cosc osc 0 10f

* a start for the operating point, which from all nodes at 0 V can fail on the
* npn13G2 self-heating at fast_hot
.nodeset v(nb)=0.8 v(xdut.amp_e)={vcm - 0.8} v(xdut.col_p)={0.86*vdd - 0.8} v(xdut.col_n)={0.86*vdd - 0.8}
+ v(xdut.amp_p)={vdd - 0.3} v(xdut.amp_n)={vdd - 0.3} v(xdut.mid)={vdd - 0.3} v(xdut.base_p)={vdd - 0.3}
+ v(xdut.base_n)={vdd - 0.3} v(xdut.pk)={vdd - 1.1} v(xdut.ref)={vdd - 1.1}
+ v(xdut.calb)=0 v(xdut.en)={vddd} v(xdut.enb)=0 v(xdut.cmp_s)={vdd - 1.9}
+ v(xdut.cmp_d)={vdd - 0.9} v(xdut.z)={vdd - 0.1} v(xdut.y)={vddd} v(osc)=0

* collector-emitter voltage of each npn13G2 in det
.control
set det_vce_nodes = ( vdd xdut.amp_e xdut.amp_n xdut.amp_p xdut.col_n xdut.col_p xdut.pk xdut.ref )
.endc

.include $ROOT/benches/det_measure.sp

.control
set vce_pairs = ( v(xdut.col_p)-v(xdut.amp_e) v(xdut.col_n)-v(xdut.amp_e) v(xdut.amp_n)-v(xdut.col_p) v(xdut.amp_p)-v(xdut.col_n) v(vdd)-v(xdut.pk) v(vdd)-v(xdut.ref) )
.endc
.include $ROOT/benches/vce_max.sp
.end
