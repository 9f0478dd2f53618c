* gleam-biquad filter top
.include integ2.sp
.subckt biquad vinp vinn voutp voutn clk pd ibias vcm pa pab p1 p1b p2 p2b vdd vss
* phi1 runs while clk is high. voutp - voutn is valid at the end of phi1. The ADC must take its
* sample on the fall of pa, which leads the fall of p1 that opens integrator 2's summing nodes:
* its bottom-plate gate on pa, its top-plate gate on p1, and its reset on p2.
* pd high powers the filter down: the clock generator holds phi2, the bias and every OTA and CMFB
* are off, and each integrator clamps its outputs to vcm. Tie it low for normal operation.

* clocks and bias
xclk clk pd p1 p1b p1d p1db p2 p2b p2d p2db pa pab vdd vss clkgen
xbias ibias pd vbn vbp vbcn vbcp vcmref vdd vss bias

* integrators; each OTA output joins its capacitor side here
xi1 vinp vinn voutp voutn v1p v1n v1p v1n s1p s1n g1p g1n cmc1 vcm
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbcn vbcp vcmref pd vdd vss integ1
xi2 v1p v1n vinp vinn voutp voutn voutp voutn s2p s2n g2p g2n cmc2 vcm
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbcn vbcp vcmref pd vdd vss integ2

* vcm decoupling, eight units
xdc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdc4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdc5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdc6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdc7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdc8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* estimated wiring: clock trunks to both integrators, signal runs between them
cw_p1 p1 vss 60f
cw_p1b p1b vss 60f
cw_p2 p2 vss 60f
cw_p2b p2b vss 60f
cw_p1d p1d vss 40f
cw_p1db p1db vss 40f
cw_p2d p2d vss 40f
cw_p2db p2db vss 40f
cw_v1p v1p vss 20f
cw_v1n v1n vss 20f
cw_voutp voutp vss 20f
cw_voutn voutn vss 20f
cw_vinp vinp vss 20f
cw_vinn vinn vss 20f
cw_vcm vcm vss 30f
.ends
