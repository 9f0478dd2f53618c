gleam-biquad attenuation at 2.5 MHz and gain of the image at 9.6875 MHz
.include benches/harness.sp
.include benches/sources.sp

* 2.5 MHz at 1 Vpp differential, bin 8 of a 32-sample record
vsp vsp vspi sin(0 0.25 2.5meg)
vsn vsn vsni sin(0 -0.25 2.5meg)

* 9.6875 MHz at 0.5 Vpp differential, which the input sampler folds to 312.5 kHz, bin 1
vspi vspi vcmsrc sin(0 0.125 9.6875meg)
vsni vsni vcmsrc sin(0 -0.125 9.6875meg)

* keep only what the measurement reads
.save v(adcp) v(adcn) v(adcbp) v(adcbn) v(vcm) v(vsp) v(vsn) v(pa) v(p1)

.control
* settle 2 us, then 32 samples
tran 2n 5.3u 0 2n
* read the ADC's sample from the charge held on its bottom plates
let rp = @cadcbp[capacitance] / @c.xcadcp.c1[capacitance]
let rn = @cadcbn[capacitance] / @c.xcadcn.c1[capacitance]
let samplep = v(adcp) - v(adcbp) - rp * (v(adcbp) - v(vcm))
let samplen = v(adcn) - v(adcbn) - rn * (v(adcbn) - v(vcm))
let vout = samplep - samplen
let vin = v(vsp) - v(vsn)
let pa = v(pa)
let p1 = v(p1)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt vout vin pa p1
.endc
.end
