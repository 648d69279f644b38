code63: qbpf held at code 63 through power-up and an input step, outside specified use
.include $ROOT/benches/fixture.sp

* trapezoidal rule, as in the step bench, so that the integrator adds no loss to the tank
.options method=trap
.include $ROOT/benches/vce.sp

* vdd rises from 0 in 100 ns and vddd follows 50 ns later, as in the step bench
vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 50n 0 150n {vddd})

* 100 mV differential step at the source at 300 ns, 50 ps edge
vsig sig 0 dc 0 pwl(0 0 300n 0 300.05n 0.1)

.control
alterparam code = 63
reset
save $vce_nodes
tran 20p 700n 0 20p
let vtank = v(xdut.tp) - v(xdut.tn)
let tm = time

* swing over the last 100 ns and the 100 ns before, to show that it has settled
let last = (tm ge 600e-9)
let before = (tm ge 500e-9) & (tm lt 600e-9)
let swing = vecmax(vtank*last - 10*(1 - last)) + vecmax(-vtank*last - 10*(1 - last))
let swing_before = vecmax(vtank*before - 10*(1 - before)) + vecmax(-vtank*before - 10*(1 - before))

* a run that has not settled into a limit cycle decays to nothing by then
if swing > 0.01
  let oscillates = 1
else
  let oscillates = 0
end

* frequency from the zero crossings of the last 100 ns
let centre = mean(vtank*last)/mean(last)
let crossings = 0
let t_first = 0
let t_final = 0
let i = 1
while i < length(tm)
  if tm[i - 1] >= 600e-9
    if (vtank[i - 1] - centre)*(vtank[i] - centre) < 0
      if crossings = 0
        let t_first = tm[i]
      end
      let t_final = tm[i]
      let crossings = crossings + 1
    end
  end
  let i = i + 1
end
if crossings > 2
  let osc_ghz = (crossings - 1)/(2*(t_final - t_first))/1e9
else
  let osc_ghz = 0
end

echo "swing_pp_v = $&swing"
echo "swing_before_pp_v = $&swing_before"
echo "oscillates = $&oscillates"
echo "osc_ghz = $&osc_ghz"
.endc
.include $ROOT/benches/vce_max.sp
.end
