gleam-biquad distortion at 117.1875 kHz and 1 Vpp differential out
.include benches/harness.sp
.include benches/sources.sp

* bin 3 of a 256-sample record; 0.5008 V peak makes 1 Vpp out after the -0.0127 dB passband
vsp vsp vcmsrc sin(0 0.2504 117.1875k)
vsn vsn vcmsrc sin(0 -0.2504 117.1875k)

* keep only what the measurement reads
.save v(adcp) v(adcn) v(adcbp) v(adcbn) v(vcm) v(vsp) v(vsn) v(pa) v(p1)

.control
* settle 4 us, then 256 samples: started at 3.2 us, the record reads h2 17 dB higher at ff_hot
tran 2n 29.7u 0 2n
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
