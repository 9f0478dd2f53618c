gleam-biquad start-up from a supply ramp with the clock running
.include benches/harness.sp

* ramp the supply over 1 us; vcm and the clock follow it
vvdd vdd 0 pwl(0 0 1u {vdd})
bvcm vcmsrc 0 v = v(vdd)/2
vclkn clkn 0 pulse(0 1 10n 200p 200p 49.8n 100n)
bclk clksrc 0 v = v(vdd)*v(clkn)

* 0.2 V differential at the input from the start
vsp vsp vcm 0.1
vsn vsn vcm -0.1

* keep only what the measurement reads
.save v(voutp) v(voutn) v(xdut.v1p) v(xdut.v1n) v(vcm) v(p1)

.control
tran 0.5n 12u 0 0.5n
let vout = v(voutp) - v(voutn)
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)
let cm2 = (v(voutp) + v(voutn))/2 - v(vcm)
let p1 = v(p1)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt vout cm1 cm2 p1
.endc
.end
