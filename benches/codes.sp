* code drivers at vddd level, 200 ohm output, from .param code
.param code=0
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b5={floor(code/32) - 2*floor(code/64)}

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

* fine bits, kick and the detector's enable, held at 0 unless a bench sets them;
* the composite code is 4 code + qf
.param qf=0 kick=0 cal_en=0
.param bf0={qf - 2*floor(qf/2)}
.param bf1={floor(qf/2) - 2*floor(qf/4)}
bqf0 qfd0 0 v={bf0}*v(vddd)
bqf1 qfd1 0 v={bf1}*v(vddd)
bkick kickd 0 v={kick}*v(vddd)
rqf0 qfd0 qf0 200
rqf1 qfd1 qf1 200
rkick kickd kick 200
bcal cald 0 v={cal_en}*v(vddd)
rcal cald cal_en 200
