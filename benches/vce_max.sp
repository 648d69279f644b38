* largest collector-emitter voltage of the last transient, over the probes of vce.sp;
* included after the deck's own .control block, which must have run the transient
.control
let vce_max = 0
foreach pair $vce_pairs
  * a failed let keeps the old value, so a missing probe is caught by the marker
  let vce_one = -1e9
  let vce_one = vecmax($pair)
  if vce_one = -1e9
    echo "vce_max: error: no probe $pair in the transient"
    quit 1
  end
  if vce_one > vce_max
    let vce_max = vce_one
  end
end
echo "vce_max_v = $&vce_max"
.endc
