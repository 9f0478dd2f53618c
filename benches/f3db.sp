gleam-biquad -3 dB frequency from one multitone record
.include benches/harness.sp
.include benches/sources.sp

* 50 kHz reference and tones at 450, 500 and 550 kHz, 0.12 V a tone differential
* Bins 1, 9, 10 and 11 of a 200-sample record; the phases spread the crest.
bsp vsp vcm v = 0.06*(sin(6.2831853*50k*time) + sin(6.2831853*450k*time + 1.1)
+ + sin(6.2831853*500k*time + 2.3) + sin(6.2831853*550k*time + 4.0))
bsn vsn vcm v = -0.06*(sin(6.2831853*50k*time) + sin(6.2831853*450k*time + 1.1)
+ + sin(6.2831853*500k*time + 2.3) + sin(6.2831853*550k*time + 4.0))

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
