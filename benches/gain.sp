gleam-biquad passband gain at 50 kHz
.include benches/harness.sp
.include benches/sources.sp

* 50 kHz at 1 Vpp differential, bin 1 of a 200-sample record
vsp vsp vcm sin(0 0.25 50k)
vsn vsn vcm sin(0 -0.25 50k)

* keep only what the measurement reads
.save v(voutp) v(voutn) v(vsp) v(vsn) v(p1)

.control
* settle 4 us, then 200 samples
tran 0.5n 24.1u 0 0.5n
let vout = v(voutp) - v(voutn)
let vin = v(vsp) - v(vsn)
let p1 = v(p1)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt vout vin p1
.endc
.end
