* response and tank voltage gain at the present code, shared by the ac bench and its test
* expects a differential output on outp and outn, a tank inside xdut on tp and
* tn, and a small-signal source of 1 V differential open-circuit
.control
save outp outn xdut.tp xdut.tn
ac lin 451 2.0e9 2.9e9
let response = v(outp) - v(outn)
let tank = mag(v(xdut.tp) - v(xdut.tn))
let peak = vecmax(mag(response))
let tank_gain = 0
let i = 0
while i < length(response)
  if mag(response[i]) = peak
    let tank_gain = tank[i]
  end
  let i = i + 1
end
if tank_gain <= 0
  echo "response: error: no tank voltage at the output peak"
  quit 1
end
echo "tank_gain = $&tank_gain"
wrdata response.txt response
.endc
