walk: qctl walks qbpf from code 0 to its Q = 40 code and back, with a tone at f0 and a step at each end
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

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* tone at f0 on a 100 mV differential step up at the top and back down at the bottom
.param atone=0 ftone=2.44g tstep_top=1u tstep_bottom=2u
vstep sig tone dc 0 ac 1 pwl(0 0 {tstep_top} 0 {tstep_top + 50p} 0.1 {tstep_bottom} 0.1 {tstep_bottom + 50p} 0)
vtone tone 0 dc 0 sin(0 {atone} {ftone})

* the ideal code drivers serve the search alone. icarus runs once in a process,
* so qctl and its port buffers enter the netlist only for the transient (walk = 1).
.param walk=0 walk_code=0 tdown=1.5u
.if (walk == 1)
.param target_b0={walk_code - 2*floor(walk_code/2)}
.param target_b1={floor(walk_code/2) - 2*floor(walk_code/4)}
.param target_b2={floor(walk_code/4) - 2*floor(walk_code/8)}
.param target_b3={floor(walk_code/8) - 2*floor(walk_code/16)}
.param target_b4={floor(walk_code/16) - 2*floor(walk_code/32)}
.param target_b5={floor(walk_code/32) - 2*floor(walk_code/64)}

* 100 MHz clock, rising at 5 ns + k 10 ns; the controls change on its falling edges
vclk clk 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 20n 0 20.1n {vddd})
vceiling load_ceiling 0 pwl(0 0 30n 0 30.1n {vddd} 40n {vddd} 40.1n 0)
vload load 0 pwl(0 0 40n 0 40.1n {vddd} 50n {vddd} 50.1n 0 {tdown} 0 {tdown + 100p} {vddd} {tdown + 10n} {vddd} {tdown + 10.1n} 0)
vtarget0 target0 0 pwl(0 0 30n 0 30.1n {target_b0*vddd} {tdown} {target_b0*vddd} {tdown + 100p} 0)
vtarget1 target1 0 pwl(0 0 30n 0 30.1n {target_b1*vddd} {tdown} {target_b1*vddd} {tdown + 100p} 0)
vtarget2 target2 0 pwl(0 0 30n 0 30.1n {target_b2*vddd} {tdown} {target_b2*vddd} {tdown + 100p} 0)
vtarget3 target3 0 pwl(0 0 30n 0 30.1n {target_b3*vddd} {tdown} {target_b3*vddd} {tdown + 100p} 0)
vtarget4 target4 0 pwl(0 0 30n 0 30.1n {target_b4*vddd} {tdown} {target_b4*vddd} {tdown + 100p} 0)
vtarget5 target5 0 pwl(0 0 30n 0 30.1n {target_b5*vddd} {tdown} {target_b5*vddd} {tdown + 100p} 0)

* clock to output about that of the kit's flip-flops at typical
.model qctl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/qctl_cosim.vvp"] delay=200p
.include $ROOT/benches/qctl.sp
.else
.include $ROOT/benches/codes.sp
.endif

.include $ROOT/benches/search.sp
.control
* tone on the 5 MHz grid nearest f0, -40 dBm available
let ftone = 5e6*floor(f040/5e6 + 0.5)
let atone = sqrt(8*100*10^((-40 - 30)/10))

* timeline: ceiling and target loaded by 45 ns, then one code per clock up.
* the tone at the top still settles with about 30 ns after the last code step
* (this bench at every corner, extracted core), slower than the tank, so the
* step waits 125 ns there.
* target 0 is loaded 30 ns after the step, one code per clock down, and the
* second step follows 45 ns after the bottom.
let t_top = (170 + 10*code40)*1e-9
let t_down = t_top + 30e-9
let t_bottom = t_down + (50 + 10*code40)*1e-9
let t_end = t_bottom + 26e-9
alterparam ftone = $&ftone
alterparam atone = $&atone
alterparam tstep_top = $&t_top
alterparam tstep_bottom = $&t_bottom
alterparam tdown = $&t_down
alterparam walk_code = $&code40
alterparam walk = 1
reset

save outp outn vddd rst_n refused qa0 qa1 qa2 qa3 qa4 qa5 q0 q1 q2 q3 q4 q5 $vce_nodes
tran 20p $&t_end 0 20p

echo "code = $&code40"

let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata walk.txt vout vddd rst_n refused qa0 qa1 qa2 qa3 qa4 qa5 q0 q1 q2 q3 q4 q5
echo "$&ftone $&t_top $&t_bottom $&code40" > walk_settings.txt
.endc
.include $ROOT/benches/vce_max.sp
.end
