twotone: in-band IIP3 of qbpf at its Q = 40 code
.include $ROOT/benches/fixture.sp

* gear integration at 6.25 ps steps: at 12.5 ps it damps the enhanced tank and
* reads the gain 3 dB low, and the trapezoidal rule leaves spurs about 55 dB
* below the tones in mismatch samples, where the IM3 products must be read
.options method=gear
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

.param atone=0 ftone1=2.435g ftone2=2.445g
vsig1 sig sigm dc 0 ac 1 sin(0 {atone} {ftone1})
vsig2 sigm 0 dc 0 sin(0 {atone} {ftone2})

.include $ROOT/benches/search.sp
.control
* tones on the 5 MHz grid around f0, -34 and -28 dBm available per tone
let fgrid = 5e6*floor(f040/5e6 + 0.5)
let ft1 = fgrid - 5e6
let ft2 = fgrid + 5e6
let pin_low = -34
let pin_high = -28
echo "$&ft1 $&ft2 $&pin_low $&pin_high" > tones.txt
alterparam ftone1 = $&ft1
alterparam ftone2 = $&ft2

* 60 ns to settle (about 11 tank time constants at Q = 40), then 200 ns of record
let level = 0
while level < 2
  if level = 0
    let pin = pin_low
  else
    let pin = pin_high
  end
  let amp = sqrt(8*100*10^((pin - 30)/10))
  alterparam atone = $&amp
  reset
  save outp outn sig
  tran 6.25p 260n 0 6.25p
  let vout = v(outp) - v(outn)
  let vin = v(sig)
  if level = 0
    wrdata twotone_low.txt vout vin
  else
    wrdata twotone_high.txt vout vin
  end
  let level = level + 1
end
echo "code = $&code40"
.endc
.end
