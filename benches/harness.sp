* filter test harness
* Each deck drives the source nodes vsp and vsn, and includes benches/sources.sp for the
* supply, vcm and clock sources unless it ramps them itself. Each deck limits ngspice's step to
* 2 ns: against 0.5 ns, fc moved by 0.002 % and THD by 0.2 dB at most, in a quarter less time
* (failure note "CI over its CPU budget").
.include cells/biquad.sp

* vcm through 50 ohm
vvss vss 0 0
rvcm vcmsrc vcm 50

* signal source, 100 ohm a side
rsp vsp vinp 100
rsn vsn vinn 100

* clock through 50 ohm
rclk clksrc clk 50

* bias current sunk from the ibias pin
iibias ibias 0 10u
ribias ibias 0 10meg

* filter
xdut vinp vinn voutp voutn clk ibias vcm pa pab p1 p1b p2 p2b vdd vss biquad

* ADC sampling network: 1 pF a side, sampled on its bottom plate at the fall of pa
* The top-plate gate opens later, on p1, so its signal-dependent channel charge never reaches the
* charge held on the bottom plate, which is the sample; a plain top-plate gate added 1 % of gain.
* Both plates are reset to vcm on p2.
xadcp voutp adcp p1 p1b vdd vss tg
xadcn voutn adcn p1 p1b vdd vss tg
xbotp adcbp vcm pa pab vdd vss tg
xbotn adcbn vcm pa pab vdd vss tg
xrstp adcp vcm p2 p2b vdd vss tg
xrstn adcn vcm p2 p2b vdd vss tg
xrsbp adcbp vcm p2 p2b vdd vss tg
xrsbn adcbn vcm p2 p2b vdd vss tg
xcadcp adcp adcbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcadcn adcn adcbn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* estimated bottom-plate parasitic of the ADC capacitor
cadcbp adcbp vss 50f
cadcbn adcbn vss 50f
