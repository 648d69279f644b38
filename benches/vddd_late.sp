vddd_late: power-up of qbpf with vddd held at 0 V for 1 us after vdd, then an input step
.include $ROOT/benches/fixture.sp

* trapezoidal rule, as in the step bench, so that the enhanced tank is not damped by the integrator
.options method=trap
.include $ROOT/benches/vce.sp

* supplies: flat while the code is searched (ramp = 0), then vdd rises from 0
* in 100 ns, vddd stays at 0 V until 1.1 us and rises in 100 ns
.param ramp=0 tstep=1.6u
vdd vdd 0 pwl(0 {vdd*(1 - ramp)} 100n {vdd})
vddd vddd 0 pwl(0 {vddd*(1 - ramp)} 1.1u {vddd*(1 - ramp)} 1.2u {vddd})

* 100 mV differential step at the source, 50 ps edge
vsig sig 0 dc 0 ac 1 pwl(0 0 {tstep} 0 {tstep + 50p} 0.1)

.include $ROOT/benches/search.sp
.control
let t_step = 1.6e-6
alterparam tstep = $&t_step
alterparam code = $&code40
alterparam ramp = 1
reset
save outp outn $vce_nodes
tran 20p 1.63u 0 20p
let vout = v(outp) - v(outn)
let tm = time

* ringing peaks 5 to 10 ns and 20 to 25 ns after the step, about the level before it
let before = (tm gt t_step - 5e-9) & (tm le t_step)
let early = (tm ge t_step + 5e-9) & (tm le t_step + 10e-9)
let late = (tm ge t_step + 20e-9) & (tm le t_step + 25e-9)
let base = mean(vout*before)/mean(before)
let peak_early = vecmax(abs(vout - base)*early)
let peak_late = vecmax(abs(vout - base)*late)
let ratio = peak_late/peak_early

* largest vce over the whole run, and while vddd is held at 0 V
let held = (tm ge 100e-9) & (tm le 1.1e-6)
let vce_max = 0
let vce_held = 0
foreach pair $vce_pairs
  let vce_pair = $pair
  let vce_one = vecmax(vce_pair)
  if vce_one > vce_max
    let vce_max = vce_one
  end
  let vce_one = vecmax(vce_pair*held - 10*(1 - held))
  if vce_one > vce_held
    let vce_held = vce_one
  end
end
echo "decay_ratio = $&ratio"
echo "code = $&code40"
echo "vce_max_v = $&vce_max"
echo "vce_held_max_v = $&vce_held"
.endc
.end
