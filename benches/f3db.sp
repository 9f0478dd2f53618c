gleam-biquad -3 dB frequency from one multitone record
.include benches/harness.sp
.include benches/sources.sp

* 50 kHz reference, tones at 450, 500 and 550 kHz and 2.5 MHz, 0.12 V a tone differential
* Bins 1, 9, 10, 11 and 50 of a 200-sample record; the phases spread the crest. Bin 50 is also
* the fifth harmonic of the 500 kHz tone, not measured apart; at 0.12 V it is expected far under
* the attenuated 2.5 MHz tone, since the thd record's whole distortion at 1 Vpp is -75 dBc.
bsp vsp vcmsrc v = 0.06*(sin(6.2831853*50k*time) + sin(6.2831853*450k*time + 1.1)
+ + sin(6.2831853*500k*time + 2.3) + sin(6.2831853*550k*time + 4.0)
+ + sin(6.2831853*2.5meg*time + 3.0))
bsn vsn vcmsrc v = -0.06*(sin(6.2831853*50k*time) + sin(6.2831853*450k*time + 1.1)
+ + sin(6.2831853*500k*time + 2.3) + sin(6.2831853*550k*time + 4.0)
+ + sin(6.2831853*2.5meg*time + 3.0))

* keep only what the measurement reads
.save v(adcp) v(adcn) v(adcbp) v(adcbn) v(vcm) v(vsp) v(vsn) v(pa) v(p1)

.control
* settle 3 us, then 200 samples: from 2.7 us on, the gains of the record move by under 0.002 dB
tran 2n 23.1u 0 2n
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
