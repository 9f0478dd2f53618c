gleam-biquad wake-up from power-down with the clock running and a tone at the input
.include benches/harness.sp

* steady supply, vcm and the 10 MHz clock
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 {vdd/2}
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p 49.8n 100n)

* pd high from the start, falling at 0.5 us in phi2 with a 200 ps edge, through 50 ohm
vpdsrc pdsrc 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
rpd pdsrc pd 50

* the ibias pad, which meets the mirrors' gates when the series gate closes
cpad ibias 0 1p

* a 500 kHz tone of 1 Vpp differential at the input throughout
vsp vsp vcmsrc sin(0 0.25 500k)
vsn vsn vcmsrc sin(0 -0.25 500k)

* Start the floating summing nodes and CDS plates at vss, where leakage leaves them after a long
* power-down; it is the slower start for the nmos input pair.
.ic v(xdut.s1p)=0 v(xdut.s1n)=0 v(xdut.g1p)=0 v(xdut.g1n)=0
+ v(xdut.s2p)=0 v(xdut.s2n)=0 v(xdut.g2p)=0 v(xdut.g2n)=0

* keep only what the measurement reads
.save v(adcp) v(adcn) v(adcbp) v(adcbn) v(vcm) v(xdut.v1p) v(xdut.v1n) v(pa) v(p1) v(pd)
+ v(vinp) v(vinn) v(voutp) v(voutn) i(vvdd) i(vvcmpin)

.control
tran 2n 7.5u 0 2n

* Read the held supply current over the quiet 35 ns of each half of four clock periods, clear of
* the clock's edges. An average over whole periods carries the integration error of the edges'
* displacement currents, about 3 nA against a leakage under 1 nA at ss_cold.
meas tran iq1 avg i(vvdd) from=0.12u to=0.155u
meas tran iq2 avg i(vvdd) from=0.17u to=0.205u
meas tran iq3 avg i(vvdd) from=0.22u to=0.255u
meas tran iq4 avg i(vvdd) from=0.27u to=0.305u
meas tran iq5 avg i(vvdd) from=0.32u to=0.355u
meas tran iq6 avg i(vvdd) from=0.37u to=0.405u
meas tran iq7 avg i(vvdd) from=0.42u to=0.455u
meas tran iq8 avg i(vvdd) from=0.47u to=0.495u
let iheld = (iq1 + iq2 + iq3 + iq4 + iq5 + iq6 + iq7 + iq8) / 8
meas tran ivcmheld avg i(vvcmpin) from=0.1u to=0.5u
meas tran iheld_avg avg i(vvdd) from=0.1u to=0.5u

* running supply current over the last ten clock periods
meas tran irun avg i(vvdd) from=6.5u to=7.5u
meas tran vheldp avg v(voutp) from=0.1u to=0.5u
meas tran vheldn avg v(voutn) from=0.1u to=0.5u
meas tran vcmheld avg v(vcm) from=0.1u to=0.5u
let pd_current_ua = -1e6*iheld
let pd_current_avg_ua = -1e6*iheld_avg
let run_current_ua = -1e6*irun
let pd_current_pct = 100*iheld/irun
let pd_vcm_ua = 1e6*ivcmheld
let held_outp_mv = 1e3*(vheldp - vcmheld)
let held_outn_mv = 1e3*(vheldn - vcmheld)
echo "pd_current_ua = $&pd_current_ua"
echo "pd_current_avg_ua = $&pd_current_avg_ua"
echo "run_current_ua = $&run_current_ua"
echo "pd_current_pct = $&pd_current_pct"
echo "pd_vcm_ua = $&pd_vcm_ua"
echo "held_outp_mv = $&held_outp_mv"
echo "held_outn_mv = $&held_outn_mv"

* read the ADC's sample from the charge held on its bottom plates
let rp = @cadcbp[capacitance] / @c.xcadcp.c1[capacitance]
let rn = @cadcbn[capacitance] / @c.xcadcn.c1[capacitance]
let samplep = v(adcp) - v(adcbp) - rp * (v(adcbp) - v(vcm))
let samplen = v(adcn) - v(adcbn) - rn * (v(adcbn) - v(vcm))
let vout = samplep - samplen
let vin = v(vinp) - v(vinn)
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)
let cm2 = (samplep + samplen)/2
let pa = v(pa)
let p1 = v(p1)
let pd = v(pd)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt vout vin cm1 cm2 pa p1 pd
.endc
.end
