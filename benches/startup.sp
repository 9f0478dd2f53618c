gleam-biquad start-up from a supply ramp with the clock running
.include benches/harness.sp

* ramp the supply over 1 us; vcm and the clock follow it
vvdd vdd 0 pwl(0 0 1u {vdd})
bvcm vcmsrc 0 v = v(vdd)/2
vclkn clkn 0 pulse(0 1 10n 200p 200p 49.8n 100n)
bclk clksrc 0 v = v(vdd)*v(clkn)

* filter powered up
vpd pd 0 0

* 0.2 V differential at the input from the start
vsp vsp vcmsrc 0.1
vsn vsn vcmsrc -0.1

* keep only what the measurement reads
.save v(adcp) v(adcn) v(adcbp) v(adcbn) v(vcm) v(xdut.v1p) v(xdut.v1n) v(pa) v(p1)

.control
tran 2n 6u 0 2n
* read the ADC's sample from the charge held on its bottom plates
let rp = @cadcbp[capacitance] / @c.xcadcp.c1[capacitance]
let rn = @cadcbn[capacitance] / @c.xcadcn.c1[capacitance]
let samplep = v(adcp) - v(adcbp) - rp * (v(adcbp) - v(vcm))
let samplen = v(adcn) - v(adcbn) - rn * (v(adcbn) - v(vcm))
let vout = samplep - samplen
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)
let cm2 = (samplep + samplen)/2
let pa = v(pa)
let p1 = v(p1)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt vout cm1 cm2 pa p1
.endc
.end
