gleam-biquad output offset with the input shorted to vcm
.include benches/harness.sp
.include benches/sources.sp

* input shorted to the vcm source through the source resistors
vsp vsp vcmsrc 0
vsn vsn vcmsrc 0

* start the summing nodes, OTA inputs and outputs near their working point
.ic v(xdut.s1p)={vdd/2} v(xdut.s1n)={vdd/2} v(xdut.g1p)={vdd/2} v(xdut.g1n)={vdd/2}
+ v(xdut.s2p)={vdd/2} v(xdut.s2n)={vdd/2} v(xdut.g2p)={vdd/2} v(xdut.g2n)={vdd/2}
+ v(xdut.v1p)={vdd/2} v(xdut.v1n)={vdd/2} v(voutp)={vdd/2} v(voutn)={vdd/2}

* keep only what the measurement reads
.save v(adcp) v(adcn) v(adcbp) v(adcbn) v(vcm) v(pa) v(p1)

.control
* settle 2 us, then 8 samples: the samples still move by 0.02 to 0.09 mV from 2.1 to 2.8 us
tran 2n 2.91u 0 2n
* read the ADC's sample from the charge held on its bottom plates
let rp = @cadcbp[capacitance] / @c.xcadcp.c1[capacitance]
let rn = @cadcbn[capacitance] / @c.xcadcn.c1[capacitance]
let samplep = v(adcp) - v(adcbp) - rp * (v(adcbp) - v(vcm))
let samplen = v(adcn) - v(adcbn) - rn * (v(adcbn) - v(vcm))
let vout = samplep - samplen
let pa = v(pa)
let p1 = v(p1)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt vout pa p1
.endc
.end
