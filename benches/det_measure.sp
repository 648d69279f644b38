* the detector's stimulus and figures, shared by the det bench and its test
* expects an instance whose osc output is node osc and whose supplies come
* through the ammeters vdet (from vdd) and vdetd (from vddd), a vdd node, and
* .param vcm, the output common mode
*
* one transient, windows in ns; it starts enabled, because the operating point
* of npn13G2 at zero current can fail on their self-heating:
*   0-40     enabled and quiet: enabled current
*   40-240   cal_en low, pd low, quiet: off current at the end, once the
*            floating nodes have nearly charged (their charging current
*            falls as C VT / t, about 0.5 uA 20 ns after cal_en falls)
*   240-300  cal_en high, pd high, quiet: power-down current
*   300-380  enabled and quiet, common-mode steps of +50 mV at 320 and -50 mV
*            at 345: osc must stay low from 310 on
*   380-515  amplitude ramps from 10 to 40 mV peak differential (0.22 mV/ns):
*            the threshold is the amplitude at the first rise of osc, which
*            counts the trip delay at that slope
*   515      amplitude to 0: release from the ramp
*   545-575  a 30 mV step: the trip delay
*   577-605  0.6 V peak differential, a limit cycle of 0.3 V a side; at 605
*            the amplitude goes to 0: the release delay
*   645-705  the limit cycle again with cal_en low (645), pd high (665) and
*            vddd at 0 (685): osc must stay low, and the Vce probes see them all

.param freq=2.45g
vddd vddd 0 pwl(0 {vddd} 685n {vddd} 690n 0)
vcal cal_set 0 pwl(0 1 40n 1 40.1n 0 240n 0 240.1n 1 645n 1 645.1n 0)
bcal cal_en 0 v=v(cal_set)*v(vddd)
vpd pd_set 0 pwl(0 0 240n 0 240.1n 1 300n 1 300.1n 0 665n 0 665.1n 1 685n 1 685.1n 0)
bpd pd 0 v=v(pd_set)*v(vddd)

* peak differential amplitude (V) and the common-mode steps
* the limit cycle is switched in over 2 ns, as abrupt as the integrator takes
vamp amp 0 pwl(0 0 380n 0 380.1n 10m 515n 40m 515.1n 0 545n 0 545.1n 30m 575n 30m 577n 0.6 605n 0.6
+ 605.1n 0 645n 0 647n 0.6 705n 0.6)
vcms cms 0 pwl(0 0 320n 0 320.1n 50m 345n 50m 345.1n 0)
bp outp 0 v={vcm} + v(cms) + v(amp)/2*sin(2*pi*freq*time)
bn outn 0 v={vcm} + v(cms) - v(amp)/2*sin(2*pi*freq*time)

.control
save osc vddd amp vdet#branch vdetd#branch $det_vce_nodes
tran 25p 705n

* osc against half of vddd, which is flat until 685 ns
let half = 0.5*v(vddd)[0]
set halfv = "$&half"

* mean supply currents (uA) over the last 10 ns of each quiet window
let idd = vdet#branch
let iddd = vdetd#branch
let windows = vector(3)
let windows[0] = 240e-9
let windows[1] = 300e-9
let windows[2] = 40e-9
let k = 0
while k < 3
  let t_end = windows[k]
  let t_begin = t_end - 10e-9
  let one = -1e9
  meas tran one avg idd from=$&t_begin to=$&t_end
  let two = -1e9
  meas tran two avg iddd from=$&t_begin to=$&t_end
  if one = -1e9 | two = -1e9
    echo "det: error: no supply current in window $&k"
    quit 1
  end
  let one = one*1e6
  let two = two*1e6
  if k = 0
    echo "idd_off_ua = $&one"
    echo "iddd_off_ua = $&two"
  end
  if k = 1
    echo "idd_pd_ua = $&one"
    echo "iddd_pd_ua = $&two"
  end
  if k = 2
    echo "idd_on_ua = $&one"
    echo "iddd_on_ua = $&two"
  end
  let k = k + 1
end

* osc while it must be low: enabled and quiet through the common-mode steps,
* and with the limit cycle while disabled, in power-down and with vddd low
let one = -1e9
meas tran one max v(osc) from=310e-9 to=380e-9
if one = -1e9
  echo "det: error: no osc before the ramp"
  quit 1
end
echo "osc_quiet_max_v = $&one"
let one = -1e9
meas tran one max v(osc) from=646e-9 to=705e-9
if one = -1e9
  echo "det: error: no osc while disabled"
  quit 1
end
echo "osc_off_max_v = $&one"

* threshold: the amplitude at the first rise of osc on the ramp
let t_up = -1
meas tran t_up when v(osc)=$halfv rise=1 from=380e-9 to=515e-9
if t_up < 0
  echo "det: error: osc does not rise on the ramp to 40 mV"
  quit 1
end
let thr = 10 + (t_up - 380e-9)/135e-9*30
echo "threshold_mv = $&thr"

* release after the ramp, trip delay on the 30 mV step, release after the limit cycle
let t_down = -1
meas tran t_down when v(osc)=$halfv fall=1 from=515e-9 to=545e-9
if t_down < 0
  echo "det: error: osc does not fall within 30 ns after the ramp"
  quit 1
end
let t_down = (t_down - 515e-9)*1e9
echo "release_ramp_ns = $&t_down"
let t_up = -1
meas tran t_up when v(osc)=$halfv rise=1 from=545e-9 to=575e-9
if t_up < 0
  echo "det: error: osc does not rise within 30 ns of the 30 mV step"
  quit 1
end
let t_up = (t_up - 545e-9)*1e9
echo "trip_ns = $&t_up"
let t_down = -1
meas tran t_down when v(osc)=$halfv fall=1 from=605e-9 to=645e-9
if t_down < 0
  echo "det: error: osc does not fall within 40 ns after the limit cycle"
  quit 1
end
let t_down = (t_down - 605e-9)*1e9
echo "release_ns = $&t_down"
.endc
