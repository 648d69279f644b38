detector figures from a known osc and known supply currents
* the instance is replaced by ideal sources: osc crosses half of vddd at known
* times, and the currents from vdd and vddd step between known values
.param vddd=1.2 vcm=1.625
vdd vdd 0 2.5
vdet vdd vdd_det 0
vdetd vddd vddd_det 0
* 300 uA enabled, 0.2 uA off (40-240 ns), 0.5 uA in power-down (240-300 ns)
idd vdd_det 0 pwl(0 300u 40n 300u 40.1n 0.2u 240n 0.2u 240.1n 0.5u 300n 0.5u 300.1n 300u)
* 10 uA enabled, 0.01 uA off, 0.02 uA in power-down
iddd vddd_det 0 pwl(0 10u 40n 10u 40.1n 0.01u 240n 0.01u 240.1n 0.02u 300n 0.02u 300.1n 10u)
* osc: a 5 mV blip at 330 ns, up at 420 ns on the ramp (18.89 mV), down at 524
* (9 ns after the ramp), up at 556 (11 ns after the step), down at 625 (20 ns
* after the limit cycle)
vosc osc 0 pwl(0 0 330n 0 330.1n 5m 331n 0 419.9n 0 420.1n 1.2 523.9n 1.2 524.1n 0
+ 555.9n 0 556.1n 1.2 624.9n 1.2 625.1n 0)
rosc osc 0 1k
.control
set det_vce_nodes = ( vdd )
.endc
.include ../../benches/det_measure.sp
.end
