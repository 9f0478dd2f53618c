gleam-biquad integrator 1 alone, closed on itself as a lossy integrator
* v2 is tied to integrator 1's own output, so k4 feeds v1 back and the DC gain is k1/k4 = 20/20,
* whatever the integrating capacitor. After 14 periods at zero input, for the CDS stores to settle
* from the operating point, the input steps to +0.2 V in phi2. The output is read 1 ns before p2
* falls, where integrator 2's k5 takes its sample, once before the step and 30 periods after it.
* The step left unsettled is (1 - 20/89)^30 = 5e-4 of it, so the gain reads 0.05 % low; the offset
* cancels. The clock generator and the bias are fixtures here, their schematics read as plain
* decks, so that integrator 1 is the only cell of the row.
.include cells/integ1.sp
.include cells/clkgen.sp
.include cells/bias.sp
.include cells/arrays2.sp

vvss vss 0 0
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 {vdd/2}
rvcm vcmsrc vcm 50
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p 49.8n 100n)
rclk clksrc clk 50
iibias ibias 0 10u
ribias ibias 0 10meg

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db pa pab vdd vss clkgen
xbias ibias vbn vbp vbcn vbcp vcmref vdd vss bias

* input through 100 ohm a side; the step falls in phi2, at 1.48 us, between two reads
vsp vsp vcm pwl(0 0 1.48u 0 1.481u 0.1)
vsn vsn vcm pwl(0 0 1.48u 0 1.481u -0.1)
rsp vsp vinp 100
rsn vsn vinn 100

* integrator 1, its OTA output joined to its capacitor side and its k4 branch on both, as in
* the filter where v2 comes from integrator 2
xdut vinp vinn v1p v1n v1p v1n v1p v1n s1p s1n g1p g1n cmc vcm
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbcn vbcp vcmref vdd vss integ1

* integrator 2's k5 branch, its 15 MIM units, samples v1 on p2 in the filter; here the array is
* held on v1 in both phases, its bottom plate on v1 as in the filter and its top plate at vcm (no
* gates, which would be the library cell tg without a layout); it only slows the settling that the
* reads wait out
xk5p vcm v1p array_k5
xk5n vcm v1n array_k5

.save v(v1p) v(v1n) v(p2) v(vcm)
.control
tran 0.5n 4.42u 0 0.5n
let vd = v(v1p) - v(v1n)
meas tran tbefore when v(p2)=v(vcm) fall=1 td=1.39u
meas tran tafter when v(p2)=v(vcm) fall=1 td=4.39u
let tbefore_read = tbefore - 1n
let tafter_read = tafter - 1n
meas tran vbefore find vd at=$&tbefore_read
meas tran vafter find vd at=$&tafter_read
let dc_gain = (vafter - vbefore) / 0.2
print dc_gain
.endc
.end
