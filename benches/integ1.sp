gleam-biquad integrator 1 alone, closed on itself as a lossy integrator
* v2 is tied to integrator 1's own output, so k4 feeds v1 back and the DC gain is k1/k4 = 20/20,
* whatever the integrating capacitor. After 14 periods at zero input, for the CDS stores to settle
* from near the working point, the input steps to +0.2 V in phi2. The output is read where
* integrator 2's k5 branch takes its sample, on the fall of p2 that opens its top-plate gate, once
* before the step and 30 periods after it. The step left unsettled is (1 - 20/89)^30 = 5e-4 of it,
* so the gain reads 0.05 % low; the offset cancels. The clock generator and the bias are fixtures
* here, their schematics read as plain decks, so that integrator 1 is the only cell of the row.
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

xclk clk 0 p1 p1b p1d p1db p2 p2b p2d p2db pa pab vdd vss clkgen
xbias ibias 0 vbn vbp vbcn vbcp vcmref vdd vss bias

* input through 100 ohm a side; the step falls in phi2, at 1.48 us, between two reads
vsp vsp vcmsrc pwl(0 0 1.48u 0 1.481u 0.1)
vsn vsn vcmsrc pwl(0 0 1.48u 0 1.481u -0.1)
rsp vsp vinp 100
rsn vsn vinn 100

* integrator 1, its OTA output joined to its capacitor side and its k4 branch on both, as in
* the filter where v2 comes from integrator 2
xdut vinp vinn v1p v1n v1p v1n v1p v1n s1p s1n g1p g1n cmc vcm
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbcn vbcp vcmref 0 vdd vss integ1

* Start cmc, the outputs and the summing nodes near their working point. From the operating
* point cmc sits where the off power-down clamp's leakage leaves it, at vss, and 14 periods then
* left 0.3 % of the gain in the reading before the step.
.ic v(cmc)=0.8 v(v1p)={vdd/2} v(v1n)={vdd/2} v(s1p)={vdd/2} v(s1n)={vdd/2}
+ v(g1p)={vdd/2} v(g1n)={vdd/2}

* integrator 2's gates: the two devices of cells/tg.sp (tests/test_bench_gates.py holds them
* equal) under a name of the bench's own, because tg is a cell of this configuration with no
* layout of its own, and an instance of it would hold the row to the schematic
.subckt k5gate a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* integrator 2's k5 branch as in cells/integ2.sp, on its own gates and phases, with its summing
* node held at vcm in place of integrator 2's virtual ground
xk5p b5p a5p array_k5
xs1 a5p v1p p2d p2db vdd vss k5gate
xs2 a5p v1p p2d p2db vdd vss k5gate
xs3 a5p vcm p1d p1db vdd vss k5gate
xs4 a5p vcm p1d p1db vdd vss k5gate
xs5 b5p vcm p2 p2b vdd vss k5gate
xs6 b5p vcm p1 p1b vdd vss k5gate
xs7 b5p vcm p1 p1b vdd vss k5gate
xk5n b5n a5n array_k5
xs8 a5n v1n p2d p2db vdd vss k5gate
xs9 a5n v1n p2d p2db vdd vss k5gate
xs10 a5n vcm p1d p1db vdd vss k5gate
xs11 a5n vcm p1d p1db vdd vss k5gate
xs12 b5n vcm p2 p2b vdd vss k5gate
xs13 b5n vcm p1 p1b vdd vss k5gate
xs14 b5n vcm p1 p1b vdd vss k5gate

* wiring of the branch as cells/integ2.sp estimated it before integrator 2 was drawn, and the run
* from integrator 1 as biquad.sp estimates it; the merged extraction of integrator 2 now holds
* about 218 fF on a5p and 131 fF on b5p with their bottom plates and couplings, not carried here
cw_a5p a5p vss 35f
cw_a5n a5n vss 35f
cw_b5p b5p vss 7f
cw_b5n b5n vss 7f
cw_v1p v1p vss 20f
cw_v1n v1n vss 20f

.save v(v1p) v(v1n) v(p2) v(vdd)
.control
tran 0.5n 4.42u 0 0.5n
let vd = v(v1p) - v(v1n)

* read at the fall of p2 through half its level, as design/fft.py finds the edges
let vh = 0.5 * v(vdd)[0]
meas tran tbefore when v(p2)=$&vh fall=1 td=1.39u
meas tran tafter when v(p2)=$&vh fall=1 td=4.39u
meas tran vbefore find vd at=$&tbefore
meas tran vafter find vd at=$&tafter
let dc_gain = (vafter - vbefore) / 0.2
print dc_gain
.endc
.end
