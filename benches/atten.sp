gleam-biquad attenuation at 2.5 MHz
.include benches/harness.sp
.include benches/sources.sp

* 2.5 MHz at 1 Vpp differential, bin 8 of a 32-sample record
vsp vsp vcm sin(0 0.25 2.5meg)
vsn vsn vcm sin(0 -0.25 2.5meg)

* keep only what the measurement reads
.save v(voutp) v(voutn) v(vsp) v(vsn) v(p1)

.control
* settle 4 us, then 32 samples
tran 0.5n 7.3u 0 0.5n
let vout = v(voutp) - v(voutn)
let vin = v(vsp) - v(vsn)
let p1 = v(p1)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt vout vin p1
.endc
.end
