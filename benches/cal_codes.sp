* code drivers of one calibration trial, at vddd level through 200 ohm as in codes.sp,
* in codes.sp's place: the fine code (4 code + qf) is hold until t_step and test
* after it, and kick rises with the step and stays high (one held edge). The step
* takes 50 ps on every pin at once; the bench sets hold, test and t_step.
.param hold=0 test=0 t_step=20n
.param h0={floor(hold/4) - 2*floor(hold/8)}
.param h1={floor(hold/8) - 2*floor(hold/16)}
.param h2={floor(hold/16) - 2*floor(hold/32)}
.param h3={floor(hold/32) - 2*floor(hold/64)}
.param h4={floor(hold/64) - 2*floor(hold/128)}
.param h5={floor(hold/128) - 2*floor(hold/256)}
.param hf0={hold - 2*floor(hold/2)}
.param hf1={floor(hold/2) - 2*floor(hold/4)}
.param t0={floor(test/4) - 2*floor(test/8)}
.param t1={floor(test/8) - 2*floor(test/16)}
.param t2={floor(test/16) - 2*floor(test/32)}
.param t3={floor(test/32) - 2*floor(test/64)}
.param t4={floor(test/64) - 2*floor(test/128)}
.param t5={floor(test/128) - 2*floor(test/256)}
.param tf0={test - 2*floor(test/2)}
.param tf1={floor(test/2) - 2*floor(test/4)}

* 0 before the step, 1 after it; it drives only its own resistor
bstep stepped 0 v=min(max((time - {t_step})/50p, 0), 1)
rstep stepped 0 1k

bq0 qd0 0 v=v(vddd)*({h0} + ({t0} - {h0})*v(stepped))
bq1 qd1 0 v=v(vddd)*({h1} + ({t1} - {h1})*v(stepped))
bq2 qd2 0 v=v(vddd)*({h2} + ({t2} - {h2})*v(stepped))
bq3 qd3 0 v=v(vddd)*({h3} + ({t3} - {h3})*v(stepped))
bq4 qd4 0 v=v(vddd)*({h4} + ({t4} - {h4})*v(stepped))
bq5 qd5 0 v=v(vddd)*({h5} + ({t5} - {h5})*v(stepped))
bqf0 qfd0 0 v=v(vddd)*({hf0} + ({tf0} - {hf0})*v(stepped))
bqf1 qfd1 0 v=v(vddd)*({hf1} + ({tf1} - {hf1})*v(stepped))
bkick kickd 0 v=v(vddd)*v(stepped)
rq0 qd0 q0 200
rq1 qd1 q1 200
rq2 qd2 q2 200
rq3 qd3 q3 200
rq4 qd4 q4 200
rq5 qd5 q5 200
rqf0 qfd0 qf0 200
rqf1 qfd1 qf1 200
rkick kickd kick 200

* the detector's enable, high through the whole trial
.param cal_en=1
bcal cald 0 v={cal_en}*v(vddd)
rcal cald cal_en 200
