powerup: qbpf powered up under qctl with every flop at one and rst_n held low through the ramp
.include $ROOT/spice/tank.sp
.include $ROOT/spice/gf.sp
.include $ROOT/spice/qcore.sp
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/qbpf.sp
.include $ROOT/benches/drive.sp

* trapezoidal rule, as in the step bench, so that the integrator adds no loss to the tank
.options method=trap
.include $ROOT/benches/vce.sp

* vdd rises from 0 in 100 ns and vddd follows 50 ns later, as in the step bench
vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 50n 0 150n {vddd})
vsig sig 0 dc 0

* no clock edge until 205 ns, so that the flops hold their ones through the ramp
* and only the gating by rst_n keeps q at 0; reset is released at 250 ns
vclk clk 0 pulse(0 {vddd} 205n 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 250n 0 250.1n {vddd})
vceiling load_ceiling 0 dc 0
vload load 0 dc 0
vtarget0 target0 0 dc 0
vtarget1 target1 0 dc 0
vtarget2 target2 0 dc 0
vtarget3 target3 0 dc 0
vtarget4 target4 0 dc 0
vtarget5 target5 0 dc 0

.model qctl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/qctl_cosim_preset.vvp"] delay=200p
.include $ROOT/benches/qctl.sp

.control
save outp outn vddd rst_n refused flops_high qa0 qa1 qa2 qa3 qa4 qa5 q0 q1 q2 q3 q4 q5 $vce_nodes
tran 20p 400n 0 20p

let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata powerup.txt vout vddd rst_n refused flops_high qa0 qa1 qa2 qa3 qa4 qa5 q0 q1 q2 q3 q4 q5
.endc
.include $ROOT/benches/vce_max.sp
.end
