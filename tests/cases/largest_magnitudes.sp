largest over magnitudes of node pairs, one swinging below the other
va a 0 pwl(0 0 1n 0.8 2n 0.3)
vb b 0 pwl(0 0 1n 0.5 2n 1.1)
vc c 0 pwl(0 0 1n -1.3 2n 0)
ra a 0 1k
rb b 0 1k
rc c 0 1k
.control
set largest_pairs = ( abs(v(a)-v(b)) abs(v(c)-0) )
set largest_name = lv_max_v
tran 10p 2n
.endc
.include ../../benches/largest.sp
.end
