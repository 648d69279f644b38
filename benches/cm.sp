cm: decay of the tank's common mode after a current step into tp and tn together
.include $ROOT/benches/fixture.sp

* the common mode rings between 3 and 13 GHz over tank_k, so the trapezoidal
* rule keeps the integrator from adding loss, at 2 ps steps
.options method=trap
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 dc 0 ac 1

* common-mode kick: the same current step into each tank node, 10 ps edge
.param ikick=0 tkick=5n
ikick_p 0 xdut.tp dc 0 pwl(0 0 {tkick} 0 {tkick + 10p} {ikick})
ikick_n 0 xdut.tn dc 0 pwl(0 0 {tkick} 0 {tkick + 10p} {ikick})

.include $ROOT/benches/search.sp
.control
* 200 uA per node rings the tank's common mode by 2 to 5 mV over tank_k, far
* below the thermal voltage, so the doublet and the followers stay linear,
* while 60 dB below that ringing still lies about 25 dB above the integrator's
* noise of 0.05 to 0.1 uV
let t_kick = 5e-9
let i_kick = 200e-6
alterparam tkick = $&t_kick
alterparam ikick = $&i_kick
reset
save xdut.tp xdut.tn
tran 2p 35n 0 2p
let vcm = (v(xdut.tp) + v(xdut.tn))/2
wrdata cm.txt vcm
echo "$&t_kick $&i_kick" > kick.txt
echo "code = $&code40"
.endc
.end
