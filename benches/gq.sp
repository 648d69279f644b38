gq: doublet conductance at the tank against code, and its cubic term

.param code=31 amp=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
.param freq=2.45g

* supplies and bias lines
vsup vdd 0 {vdd}
vdig vddd 0 {vddd}
vbase vd 0 {0.94*vdd}

* mirror reference, ptat
bref vdd nb i=100u*(temper+273.15)/300.15
xref nb nb sref 0 sg13_hv_nmos w=40u l=1u ng=10
xrefsw sref vddd 0 0 sg13_lv_nmos w=20u l=0.13u ng=2

* code
vq0 q0 0 {vddd*bit0}
vq1 q1 0 {vddd*bit1}
vq2 q2 0 {vddd*bit2}
vq3 q3 0 {vddd*bit3}
vq4 q4 0 {vddd*bit4}
vq5 q5 0 {vddd*bit5}
* fine bits and kick off
vqf0 qf0 0 0
vqf1 qf1 0 0
vkick kick 0 0

* tank nodes held at vdd
vtp tp 0 dc {vdd} ac 0.5 sin({vdd} {amp/2} {freq})
vtn tn 0 dc {vdd} ac 0.5 180 sin({vdd} {-amp/2} {freq})

xdut tp tn vd nb q0 q1 q2 q3 q4 q5 qf0 qf1 kick vdd vddd 0 qcore

.control
option noinit
save vtp#branch vtn#branch tp tn xdut.basep xdut.basen xdut.taila xdut.tailb
+ xdut.eap xdut.ean xdut.ebp xdut.ebn nb

* conductance against code
let code = 0
let code_target = 64
while code < 64
  alterparam code = $&code
  reset
  ac lin 1 2.45g 2.45g
  let g = 1e3*real((i(vtn)-i(vtp))/(2*(v(tp)-v(tn))))
  echo g_code{$&code}_ms = $&g
  set gval = $&g
  destroy all
  let gnow = $gval
  if gnow <= -2.4
    if code < code_target
      let code_target = code
    end
  end
  if code = 63
    echo g_full_ms = $&gnow
  end
  let code = code + 1
end

* first code that reaches the q = 40 need at typical, 64 when none does
echo code_2p4ms = $&code_target

* operating point at full scale, where the tail has the least headroom
alterparam code = 63
reset
op
let vtail = v(xdut.taila)
let vce_small = v(tn)-v(xdut.eap)
let vce_large = v(tp)-v(xdut.ean)
let vce_diode = v(xdut.ean)-v(xdut.taila)
let itail = -500*(i(vtp)+i(vtn))
echo tail_v = $&vtail
echo vce_small_v = $&vce_small
echo vce_large_v = $&vce_large
echo vce_diode_v = $&vce_diode
echo itail_full_ma = $&itail
destroy all

* divider ratio at the mid code
let mid = 31
alterparam code = $&mid
reset
ac lin 1 2.45g 2.45g
let ratio = real((v(xdut.basep)-v(xdut.basen))/(v(tp)-v(tn)))
echo divider_ratio = $&ratio
destroy all

* fundamental conductance at two tank amplitudes, mid code
* the fall between them gives the cubic term as g(amp) = g0 (1 - g3 amp^2)
let tstep = 1/(64*2.45e9)
let tstart = 512*tstep
let tstop = 768*tstep
let amps = vector(2)
let amps[0] = 0.05
let amps[1] = 0.15
let gfund = vector(2)
let k = 0
while k < 2
  let amp = amps[k]
  alterparam amp = $&amp
  reset
  tran $&tstep $&tstop $&tstart $&tstep
  linearize
  let n = length(time)
  let idiff = (i(vtn)-i(vtp))/2
  let sinpart = idiff*sin(2*pi*2.45e9*time)
  let gk = 2*mean(sinpart[0,n-2])/const.amp
  set gkval = $&gk
  setplot const
  let gfund[k] = $gkval
  destroy all
  let k = k + 1
end
let g3 = (gfund[0]-gfund[1])/(gfund[0]*amps[1]^2-gfund[1]*amps[0]^2)
let g_small = 1e3*gfund[0]
let g_large = 1e3*gfund[1]
echo g_tran_small_ms = $&g_small
echo g_tran_large_ms = $&g_large
echo g3_per_v2 = $&g3
if g3 > 0
  let amp1pct = sqrt(0.01/g3)
  echo amp_1pct_v = $&amp1pct
end
.endc

.end
