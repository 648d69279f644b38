det_trip: the detector in the filter, one trial above and one below the onset
* with cal_en high, the code is held for 300 ns with kick low, then kick rises
* (4.00 codes) and is held; osc is read 0.5 us later, as the calibration's
* trial does. the trial codes come from the ac bench's highest stable code at
* the corner (41 at tt on the schematic): code_trip + 4 lies about 2.5 codes
* above the onset and code_stay + 4 about 2.5 codes below it; other corners set
* them with --at code_trip=N --at code_stay=M.
.include $ROOT/spice/tank.sp
.include $ROOT/spice/gf.sp
.include $ROOT/spice/qcore.sp
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/det.sp
.include $ROOT/spice/qbpf.sp
.include $ROOT/benches/drive.sp

* growth near the onset is judged, so the trapezoidal rule (gear damps the tank)
.options method=trap
.include $ROOT/benches/vce.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 0

.param code=0 tkick=300n code_trip=40 code_stay=35
* the trial codes as node voltages, for the control block to read
vcode_trip code_trip_v 0 {code_trip}
vcode_stay code_stay_v 0 {code_stay}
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
vqf0 qf0 0 0
vqf1 qf1 0 0
vkick_set kick_set 0 pwl(0 0 {tkick} 0 {tkick + 100p} 1)
bkick kickd 0 v=v(kick_set)*v(vddd)
rkick kickd kick 200
bcal cald 0 v=v(vddd)
rcal cald cal_en 200

.control
op
let trip_code_v = v(code_trip_v)
let stay_code_v = v(code_stay_v)
set trip_code_s = "$&trip_code_v"
set stay_code_s = "$&stay_code_v"
setplot const
let code_trip = $trip_code_s
let code_stay = $stay_code_s
destroy all
let trial = 0
while trial < 2
  if trial = 0
    let trial_code = code_trip
  else
    let trial_code = code_stay
  end
  alterparam code = $&trial_code
  reset
  save outp outn osc vddd $vce_nodes
  tran 20p 800n 0 20p
  let vout = v(outp) - v(outn)
  let tm = time
  * osc before the kick, at the read 0.5 us after it, and the first rise after it
  let osc_hold = 0
  let osc_read = 0
  let t_trip = -1
  let amp_trip = 0
  let i = 0
  while i < length(tm)
    if tm[i] > 200e-9 & tm[i] < 300e-9 & v(osc)[i] > osc_hold
      let osc_hold = v(osc)[i]
    end
    if tm[i] <= 800e-9
      let osc_read = v(osc)[i]
    end
    if tm[i] > 300e-9 & t_trip < 0 & v(osc)[i] > 0.5*v(vddd)[i]
      let t_trip = tm[i]
    end
    let i = i + 1
  end
  let vce_max = 0
  foreach pair $vce_pairs
    let vce_one = vecmax($pair)
    if vce_one > vce_max
      let vce_max = vce_one
    end
  end
  let vout_max = vecmax(abs(vout))
  let t_trip_ns = (t_trip - 300e-9)*1e9
  if trial = 0
    echo "code_trip = $&trial_code"
    echo "osc_hold_trip_v = $&osc_hold"
    echo "osc_read_trip_v = $&osc_read"
    echo "trip_after_kick_ns = $&t_trip_ns"
    echo "vout_max_trip_v = $&vout_max"
    echo "vce_max_trip_v = $&vce_max"
    wrdata det_trip_up.txt vout v(osc)
  else
    echo "code_stay = $&trial_code"
    echo "osc_hold_stay_v = $&osc_hold"
    echo "osc_read_stay_v = $&osc_read"
    echo "trip_after_kick_stay_ns = $&t_trip_ns"
    echo "vout_max_stay_v = $&vout_max"
    echo "vce_max_stay_v = $&vce_max"
    wrdata det_trip_down.txt vout v(osc)
  end
  setplot const
  let trial = trial + 1
  destroy all
end
.endc
.end
