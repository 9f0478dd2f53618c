gleam-biquad integrator 2 alone, closed on itself by its damping branch
* Integrator 2 takes a steady v1 through its k5 branch and its real gates, and k6 discharges it
* every period, so its DC gain is k5/k6 = 15/15 whatever C_B. After 14 periods at zero input, for
* the CDS stores to settle from near the working point, v1 steps by 0.2 V differential in phi1. The
* output is read as the filter's benches read it: from the charge held on the ADC network's
* capacitor (benches/adc.sp), between the fall of pa and the fall of p1, once before the step and
* 20 periods after it. The step left unsettled is (27/42)^20 = 1.5e-4 of it; the offset cancels.
* k3's unswitched inputs sit at vcm, where they move no charge. The clock generator and the bias
* are fixtures here, their schematics read as plain decks, so that integrator 2 is the only cell
* of the row.
.include cells/integ2.sp
.include cells/clkgen.sp
.include cells/bias.sp

vvss vss 0 0
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 {vdd/2}
rvcm vcmsrc vcm 50
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p 49.8n 100n)
rclk clksrc clk 50
iibias ibias 0 10u
ribias ibias 0 10meg

xclk clk 0 p1 p1b p1d p1db p2 p2b p2d p2db pa pab vdd vss clkgen
xbias ibias 0 vbn vbp vbcn vbcp vcmref vdd vss bias

* v1 as integrator 1's output drives it, a few ohm a side; the step falls in phi1, at 1.43 us
vsp vsp vcmsrc pwl(0 0 1.43u 0 1.431u 0.1)
vsn vsn vcmsrc pwl(0 0 1.43u 0 1.431u -0.1)
rsp vsp v1p 10
rsn vsn v1n 10

* k3's inputs at vcm through the source's 100 ohm
rinp vcmsrc vinp 100
rinn vcmsrc vinn 100

* integrator 2, its OTA output joined to its capacitor side as in the filter
xdut v1p v1n vinp vinn voutp voutn voutp voutn s2p s2n g2p g2n cmc vcm
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbcn vbcp vcmref 0 vdd vss integ2

* Start cmc, the outputs and the summing nodes near their working point. From the operating
* point cmc sits where the off power-down clamp's leakage leaves it, at vss.
.ic v(cmc)=0.8 v(voutp)={vdd/2} v(voutn)={vdd/2} v(s2p)={vdd/2} v(s2n)={vdd/2}
+ v(g2p)={vdd/2} v(g2n)={vdd/2}

* the ADC network on the output
.include benches/adcgate.sp
.include benches/adc.sp

.save v(adcp) v(adcn) v(adcbp) v(adcbn) v(vcm) v(pa) v(p1) v(vdd)
.control
tran 0.5n 3.6u 0 2n
let rp = @cadcbp[capacitance] / @c.xcadcp.c1[capacitance]
let rn = @cadcbn[capacitance] / @c.xcadcn.c1[capacitance]
let samplep = v(adcp) - v(adcbp) - rp * (v(adcbp) - v(vcm))
let samplen = v(adcn) - v(adcbn) - rn * (v(adcbn) - v(vcm))
let vd = samplep - samplen

* read midway between the falls of pa and p1 through half their level, as design/fft.py does
let vh = 0.5 * v(vdd)[0]
meas tran pabefore when v(pa)=$&vh fall=1 td=1.3u
meas tran p1before when v(p1)=$&vh fall=1 td=1.3u
meas tran paafter when v(pa)=$&vh fall=1 td=3.4u
meas tran p1after when v(p1)=$&vh fall=1 td=3.4u
let tbefore = (pabefore + p1before) / 2
let tafter = (paafter + p1after) / 2
meas tran vbefore find vd at=$&tbefore
meas tran vafter find vd at=$&tafter
let dc_gain = (vafter - vbefore) / 0.2
print dc_gain
.endc
.end
