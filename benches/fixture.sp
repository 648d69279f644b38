* qbpf with its sources and load, shared by the filter benches
* the bench adds vdd, vddd and the differential source voltage on node sig
* every block, so that one fixture serves both sign-off configurations; signoff
* drops the copies of the cells that a configuration lists
.include $ROOT/spice/tank.sp
.include $ROOT/spice/gf.sp
.include $ROOT/spice/qcore.sp
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/qbpf.sp

.param code=0
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b5={floor(code/32) - 2*floor(code/64)}

xdut inp inn outp outn q0 q1 q2 q3 q4 q5 iref vdd vddd 0 qbpf

* 50 ohm per side; the source resistors sit at 290 K so .noise gives the standard noise figure
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50 temp=16.85
rsn sn inn 50 temp=16.85

* 100 ohm differential load
rload outp outn 100

* ptat reference, 100 uA at 27 C; the last factor gives it a 50 mV compliance
* so that it does not force current while vdd is still low
bref vdd iref i=100u*(temper+273.15)/300.15*(1 - exp(-max(v(vdd,iref), 0)/50m))

* code drivers at vddd level, 200 ohm output
bq0 qd0 0 v={b0}*v(vddd)
bq1 qd1 0 v={b1}*v(vddd)
bq2 qd2 0 v={b2}*v(vddd)
bq3 qd3 0 v={b3}*v(vddd)
bq4 qd4 0 v={b4}*v(vddd)
bq5 qd5 0 v={b5}*v(vddd)
rq0 qd0 q0 200
rq1 qd1 q1 200
rq2 qd2 q2 200
rq3 qd3 q3 200
rq4 qd4 q4 200
rq5 qd5 q5 200
