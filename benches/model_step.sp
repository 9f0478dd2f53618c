gleam-biquad input steps, the short transistor record that the model is compared with
.include benches/harness.sp
.include benches/sources.sp

* Steps of the differential input in the middle of phi2 (85 ns into a period), where neither the
* ADC's sample nor integrator 1's input sample is taken, so each sample sees one settled input
* level. Levels 0, +0.3, -0.2, +0.1 and +0.4 V: within the filter's linear range, and unequal so
* that the fit sees more than one shape. The first step comes after four samples; the start from
* the initial condition moves the output by up to 0.6 mV (ff_hot) over the first three.
vsp vsp vcmsrc pwl(0 0 0.385u 0 0.386u 0.15 0.985u 0.15 0.986u -0.1 1.585u -0.1 1.586u 0.05
+ 2.085u 0.05 2.086u 0.2)
vsn vsn vcmsrc pwl(0 0 0.385u 0 0.386u -0.15 0.985u -0.15 0.986u 0.1 1.585u 0.1 1.586u -0.05
+ 2.085u -0.05 2.086u -0.2)

* start the summing nodes, OTA inputs and outputs near their working point
.ic v(xdut.s1p)={vdd/2} v(xdut.s1n)={vdd/2} v(xdut.g1p)={vdd/2} v(xdut.g1n)={vdd/2}
+ v(xdut.s2p)={vdd/2} v(xdut.s2n)={vdd/2} v(xdut.g2p)={vdd/2} v(xdut.g2n)={vdd/2}
+ v(xdut.v1p)={vdd/2} v(xdut.v1n)={vdd/2} v(voutp)={vdd/2} v(voutn)={vdd/2}

* keep only what the measurement reads
.save v(adcp) v(adcn) v(adcbp) v(adcbn) v(vcm) v(vsp) v(vsn) v(pa) v(p1)

.control
* 27 samples
tran 2n 2.71u 0 2n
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
