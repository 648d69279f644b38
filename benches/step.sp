step: power-up and input step of qbpf at its Q = 40 code and at the fixed code
.include $ROOT/benches/fixture.sp

* gear integration adds loss to the enhanced tank at these steps and would
* hide a slowly growing response, so the transient runs use the trapezoidal rule
.options method=trap
.include $ROOT/benches/vce.sp

* supplies: flat while the code is searched (ramp = 0), then vdd rises from 0
* in 100 ns and vddd follows 50 ns later
.param ramp=0 tstep=500n
vdd vdd 0 pwl(0 {vdd*(1 - ramp)} 100n {vdd})
vddd vddd 0 pwl(0 {vddd*(1 - ramp)} 50n {vddd*(1 - ramp)} 150n {vddd})

* 100 mV differential step at the source, 50 ps edge
vsig sig 0 dc 0 ac 1 pwl(0 0 {tstep} 0 {tstep + 50p} 0.1)

.include $ROOT/benches/search.sp
.control
* the step time; the pwl source takes it from here
let t_step = 500e-9
alterparam tstep = $&t_step
let run = 0
while run < 2
  if run = 0
    let code_run = code40
  else
    let code_run = code_fixed
  end
  alterparam code = $&code_run
  alterparam ramp = 1
  reset
  save outp outn $vce_nodes
  tran 20p 530n 0 20p
  let vout = v(outp) - v(outn)
  let tm = time

  * ringing peaks 5 to 10 ns and 20 to 25 ns after the step, about the level before it
  let base = 0
  let nbase = 0
  let peak_early = 0
  let peak_late = 0
  let i = 0
  while i < length(tm)
    if tm[i] > t_step - 5e-9 & tm[i] <= t_step
      let base = base + vout[i]
      let nbase = nbase + 1
    end
    let i = i + 1
  end
  let base = base/nbase
  let i = 0
  while i < length(tm)
    let dev = abs(vout[i] - base)
    if tm[i] >= t_step + 5e-9 & tm[i] <= t_step + 10e-9 & dev > peak_early
      let peak_early = dev
    end
    if tm[i] >= t_step + 20e-9 & tm[i] <= t_step + 25e-9 & dev > peak_late
      let peak_late = dev
    end
    let i = i + 1
  end
  let ratio = peak_late/peak_early
  let tau_ns = 15/ln(peak_early/peak_late)
  let vce_max = 0
  foreach pair $vce_pairs
    let vce_one = vecmax($pair)
    if vce_one > vce_max
      let vce_max = vce_one
    end
  end
  if run = 0
    wrdata step.txt vout
    echo "decay_ratio = $&ratio"
    echo "tau_ns = $&tau_ns"
    echo "code = $&code_run"
  else
    echo "decay_ratio_fixed = $&ratio"
    echo "code_fixed = $&code_run"
  end
  echo "vce_max_v = $&vce_max"
  let run = run + 1

  * the fixed code is often the searched one; its run would repeat this one
  if code_fixed = code40
    echo "decay_ratio_fixed = $&ratio"
    echo "code_fixed = $&code_fixed"
    let run = 2
  end
end
.endc
.end
