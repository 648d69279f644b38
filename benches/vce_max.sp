* largest collector-emitter voltage of the last transient, over the probes of vce.sp;
* included after the deck's own .control block, which must have run the transient
.control
set largest_pairs = ( $vce_pairs )
set largest_name = vce_max_v
.endc
.include largest.sp
