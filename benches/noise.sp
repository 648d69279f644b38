noise: noise figure of qbpf at f0 and its Q = 40 code
.include $ROOT/benches/fixture.sp
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vsig sig 0 dc 0 ac 1

.include $ROOT/benches/search.sp
.control
* the source resistors are at 290 K, so this is the standard noise figure
noise v(outp,outn) vsig lin 1 $&f040 $&f040
let nin = mean(inoise_spectrum)
let nf_db = 10*log10(nin^2/(4*1.380649e-23*290*100))
echo "nf_db = $&nf_db"
echo "code = $&code40"

* noise figure across the band, for the datasheet
let f_low = f040 - 150e6
let f_high = f040 + 150e6
noise v(outp,outn) vsig lin 61 $&f_low $&f_high
* a swept .noise leaves the integrated plot current; the spectra are in the one before
setplot previous
let nf_band = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100))
wrdata noise.txt nf_band
.endc
.end
