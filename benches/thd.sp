gleam-biquad distortion at 117.1875 kHz and 1 Vpp differential out
.include benches/harness.sp
.include benches/sources.sp

* bin 3 of a 256-sample record; 0.5008 V peak makes 1 Vpp out after the -0.0127 dB passband
vsp vsp vcm sin(0 0.2504 117.1875k)
vsn vsn vcm sin(0 -0.2504 117.1875k)

* keep only what the measurement reads
.save v(voutp) v(voutn) v(vsp) v(vsn) v(p1)

.control
* settle 4 us, then 256 samples
tran 0.5n 29.7u 0 0.5n
let vout = v(voutp) - v(voutn)
let vin = v(vsp) - v(vsn)
let p1 = v(p1)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt vout vin p1
.endc
.end
