drivers: code, fine and kick pin load and switch gate skew of qcore

* supplies and bias lines
vsup vdd 0 {vdd}
vdig vddd 0 {vddd}
vbase vd 0 {0.94*vdd}

* mirror reference, ptat
bref vdd nb i=100u*(temper+273.15)/300.15
xref nb nb sref 0 sg13_hv_nmos w=40u l=1u ng=10
xrefsw sref vddd 0 0 sg13_lv_nmos w=20u l=0.13u ng=2

* tank nodes held at vdd
vtp tp 0 {vdd}
vtn tn 0 {vdd}

xdut tp tn vd nb q0 q1 q2 q3 q4 q5 qf0 qf1 kick vdd vddd 0 qcore

.include $ROOT/benches/gate_skew.sp
.end
