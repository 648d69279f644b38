vce_max over two probe pairs of known peaks
va ca 0 pwl(0 0 1n 0.8 2n 0.3)
vb cb 0 pwl(0 0 1n 0.5 2n 1.1)
ve e 0 0.1
ra ca 0 1k
rb cb 0 1k
re e 0 1k
.control
set vce_pairs = ( v(ca)-v(e) v(cb)-v(e) )
tran 10p 2n
.endc
.include ../../benches/vce_max.sp
.end
