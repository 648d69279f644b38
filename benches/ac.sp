ac: frequency response of qbpf at its Q = 40 code
.include $ROOT/benches/fixture.sp
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 dc 0 ac 1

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
echo "stable_fixed = $&stable_fixed"

* response at the chosen code, for the datasheet
save outp outn
ac lin 451 2.0e9 2.9e9
let response = v(outp) - v(outn)
wrdata response.txt response
.endc
.end
