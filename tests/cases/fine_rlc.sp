ideal tank with a conductance set by the composite fine code, for the fine search
* q(n) = w0 c / (g0 - n*dg/4) with n = 4 code + qf, w0 c = 21.6 mS, g0 = 2.94 mS
.param code=0
.param qf=0
.param dg=0.055m
.param g0=2.94m
vsig sig 0 dc 0 ac 1
gin 0 outp sig 0 1m
l1 outp outn 3n
c1 outp outn 1.4p
bloss outp outn i={g0}*v(outp,outn) - ({code} + {qf}/4)*{dg}*v(outp,outn)
rdc outn 0 1e6
.control
set search_neighbours
.endc
.include ../../benches/search.sp
.include ../../benches/fine_search.sp
.end
