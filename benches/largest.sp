* largest value over the vectors listed in $largest_pairs in the last transient,
* printed as "$largest_name = value"; included after the deck's own .control block
.control
let largest = 0
foreach pair $largest_pairs
  * a failed let keeps the old value, so a missing probe is caught by the marker
  let one = -1e9
  let one = vecmax($pair)
  if one = -1e9
    echo "$largest_name: error: no probe $pair in the transient"
    quit 1
  end
  if one > largest
    let largest = one
  end
end
echo "$largest_name = $&largest"
.endc
