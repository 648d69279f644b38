ideal tank with a code-controlled conductance, for the code search
* q(code) = w0 c / (g0 - code*dg), with w0 c = 21.6 mS and g0 = 2.94 mS;
* dg sets which code lands nearest q = 40 and where the tank turns unstable
.param code=0
.param dg=0.055m
.param g0=2.94m
vsig sig 0 dc 0 ac 1
gin 0 outp sig 0 1m
l1 outp outn 3n
c1 outp outn 1.4p
bloss outp outn i={g0}*v(outp,outn) - {code}*{dg}*v(outp,outn)
rdc outn 0 1e6
.include ../../benches/search.sp
.control
echo "code40 = $&code40"
echo "q40 = $&q40"
echo "f0 = $&f040"
echo "gain40 = $&gain40"
echo "q_code0 = $&q_code0"
echo "code_max = $&code_max"
echo "q_max = $&q_max"
.endc
.end
