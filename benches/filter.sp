filter: tone at f0 and blocker at 1.1 f0 through qbpf at its Q = 40 code
.include $ROOT/benches/fixture.sp

* gear integration damps the enhanced tank at these steps and reads the gain
* about 3 dB low, so the transient runs use the trapezoidal rule
.options method=trap
.include $ROOT/benches/vce.sp
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

.param atone=0 ablock=0 ftone=2.44g fblock=2.685g
vsig1 sig sigm dc 0 ac 1 sin(0 {atone} {ftone})
vsig2 sigm 0 dc 0 sin(0 {ablock} {fblock})

.include $ROOT/benches/search.sp
.control
* tone at f0 (-30 dBm), blocker at the grid point nearest 1.1 f0 (-10 dBm)
let ft = 5e6*floor(f040/5e6 + 0.5)
let fb = 5e6*floor(1.1*f040/5e6 + 0.5)
let at = sqrt(8*100*10^((-30 - 30)/10))
let ab = sqrt(8*100*10^((-10 - 30)/10))
echo "$&ft $&fb" > tones.txt
alterparam ftone = $&ft
alterparam fblock = $&fb
alterparam atone = $&at
alterparam ablock = $&ab
reset

save outp outn sig vdd vddd i(vdd) i(vddd) $vce_nodes
tran 12.5p 260n 0 12.5p
let energy = integ(-(v(vdd)*i(vdd) + v(vddd)*i(vddd)))
let power_mw = energy[length(energy) - 1]/260e-9*1e3
echo "power_mw = $&power_mw"
echo "code = $&code40"

let vout = v(outp) - v(outn)
let vin = v(sig)
wrdata filter.txt vout vin
.endc
.include $ROOT/benches/vce_max.sp
.end
