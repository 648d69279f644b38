* code pin load and switch gate skew, shared by the drivers bench and its test
* expects a subcircuit instance xdut with code pins q0 to q5, fine pins qf0 and
* qf1 and the kick pin, their switch gates g0 to g5, gf0, gf1 and gk, and a vddd
* node

* every pin rises at 2 ns and falls at 6 ns, 50 ps edges, 200 ohm source
vcode qsrc 0 pwl(0 0 2n 0 2.05n {vddd} 6n {vddd} 6.05n 0)
vq0 qsrc qs0 0
vq1 qsrc qs1 0
vq2 qsrc qs2 0
vq3 qsrc qs3 0
vq4 qsrc qs4 0
vq5 qsrc qs5 0
vqf0 qsrc qsf0 0
vqf1 qsrc qsf1 0
vkick qsrc qskick 0
rq0 qs0 q0 200
rq1 qs1 q1 200
rq2 qs2 q2 200
rq3 qs3 q3 200
rq4 qs4 q4 200
rq5 qs5 q5 200
rqf0 qsf0 qf0 200
rqf1 qsf1 qf1 200
rqkick qskick kick 200

.control
save vq0#branch vq1#branch vq2#branch vq3#branch vq4#branch vq5#branch
+ vqf0#branch vqf1#branch vkick#branch
+ vddd xdut.g0 xdut.g1 xdut.g2 xdut.g3 xdut.g4 xdut.g5 xdut.gf0 xdut.gf1 xdut.gk
tran 2p 10n 0 2p
let vlogic = mean(v(vddd))

* input capacitance of each pin, charge over swing on the rising edge
let cmax = 0
foreach pin q0 q1 q2 q3 q4 q5 qf0 qf1 kick
  unlet iq
  let iq = v{$pin}#branch
  let qin = -1
  meas tran qin integ iq from=1.9n to=4n
  if qin < 0
    echo "drivers: error: no charge into $pin"
    quit 1
  end
  let cin = qin/vlogic*1e15
  echo "cin_{$pin}_ff = $&cin"
  if cin > cmax
    let cmax = cin
  end
end
echo "cin_max_ff = $&cmax"

* gate crossings at half of vddd, both edges: the eight gates of the composite
* code 4 q + qf switch together on a carry, so the skew is taken over them; the
* kick's gate switches alone and gives its delay
let half = vlogic/2
set halfv = "$&half"
let rise = vector(8)
let fall = vector(8)
let k = 0
foreach g g0 g1 g2 g3 g4 g5 gf0 gf1 gk
  unlet gate
  let gate = xdut.$g
  let trise = -1
  let tfall = -1
  meas tran trise when gate=$halfv rise=1
  meas tran tfall when gate=$halfv fall=1
  if trise < 0 | tfall < 0
    echo "drivers: error: gate $g does not cross half of vddd"
    quit 1
  end
  if k < 8
    let rise[k] = trise
    let fall[k] = tfall
  else
    let delay_kick_rise = (trise - 2.025e-9)*1e12
    let delay_kick_fall = (tfall - 6.025e-9)*1e12
  end
  let k = k + 1
end
let skew_rise = (vecmax(rise) - vecmin(rise))*1e12
let skew_fall = (vecmax(fall) - vecmin(fall))*1e12
let delay_rise = (vecmax(rise) - 2.025e-9)*1e12
let delay_fall = (vecmax(fall) - 6.025e-9)*1e12
echo "skew_rise_ps = $&skew_rise"
echo "skew_fall_ps = $&skew_fall"
echo "delay_rise_ps = $&delay_rise"
echo "delay_fall_ps = $&delay_fall"
echo "delay_kick_rise_ps = $&delay_kick_rise"
echo "delay_kick_fall_ps = $&delay_kick_fall"

.endc
