gate skew measurement on known pin loads and known gate delays
* each pin carries a known capacitor, and each gate follows the ideal code
* source through a lossless line of known delay
.param vddd=1.2
.param td0=150p td1=100p td2=200p td3=120p td4=180p td5=130p td6=160p td7=110p td8=300p
vdig vddd 0 {vddd}

xdut q0 q1 q2 q3 q4 q5 qf0 qf1 kick qsrc known

.subckt known q0 q1 q2 q3 q4 q5 qf0 qf1 kick qsrc
c0 q0 0 10f
c1 q1 0 20f
c2 q2 0 30f
c3 q3 0 40f
c4 q4 0 50f
c5 q5 0 60f
c6 qf0 0 70f
c7 qf1 0 80f
c8 kick 0 90f
e0 a0 0 qsrc 0 1
e1 a1 0 qsrc 0 1
e2 a2 0 qsrc 0 1
e3 a3 0 qsrc 0 1
e4 a4 0 qsrc 0 1
e5 a5 0 qsrc 0 1
e6 a6 0 qsrc 0 1
e7 a7 0 qsrc 0 1
e8 a8 0 qsrc 0 1
t0 a0 0 g0 0 z0=50 td={td0}
t1 a1 0 g1 0 z0=50 td={td1}
t2 a2 0 g2 0 z0=50 td={td2}
t3 a3 0 g3 0 z0=50 td={td3}
t4 a4 0 g4 0 z0=50 td={td4}
t5 a5 0 g5 0 z0=50 td={td5}
t6 a6 0 gf0 0 z0=50 td={td6}
t7 a7 0 gf1 0 z0=50 td={td7}
t8 a8 0 gk 0 z0=50 td={td8}
r0 g0 0 50
r1 g1 0 50
r2 g2 0 50
r3 g3 0 50
r4 g4 0 50
r5 g5 0 50
r6 gf0 0 50
r7 gf1 0 50
r8 gk 0 50
.ends known

.include ../../benches/gate_skew.sp
.end
