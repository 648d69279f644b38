ac: frequency response of qbpf at its Q = 40 code
.include $ROOT/benches/fixture.sp
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 dc 0 ac 1

.control
* the datasheet gives the Q of the codes either side of the Q = 40 code, and
* the response at every code that the search runs
set search_neighbours
set search_responses
.endc
.include $ROOT/benches/search.sp
.control
let f0_ghz = f040/1e9
echo "f0_ghz = $&f0_ghz"
echo "q = $&q40"
echo "code = $&code40"
echo "q_code0 = $&q_code0"
echo "q_max = $&q_max"
echo "code_max = $&code_max"
echo "gain_db = $&gain40"
echo "q_fixed = $&q_fixed"
let code_below = max(code40 - 1, 0)
let code_above = min(code40 + 1, 63)
let q_below = qv[code_below]
let q_above = qv[code_above]
echo "q_below = $&q_below"
echo "q_above = $&q_above"
echo "stable_fixed = $&stable_fixed"

* operating point at the chosen code
save xdut.vd xdut.vcas xdut.vb xdut.nb xdut.xqcore.taila xdut.xqcore.tailb
op
let vd_v = v(xdut.vd)
let vcas_v = v(xdut.vcas)
let vb_v = v(xdut.vb)
let nb_v = v(xdut.nb)
let tail_v = (v(xdut.xqcore.taila) + v(xdut.xqcore.tailb))/2
echo "vd_v = $&vd_v"
echo "vcas_v = $&vcas_v"
echo "vb_v = $&vb_v"
echo "nb_v = $&nb_v"
echo "tail_v = $&tail_v"

.endc
.include $ROOT/benches/response.sp
.end
