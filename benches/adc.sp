* ADC sampling network of the filter benches
* 1 pF a side, sampled on its bottom plate at the fall of pa. The top-plate gate opens later, on
* p1; a plain top-plate sample took that gate's channel charge and added 1 % of gain. Read the
* sample before p1 falls, because the top plate then floats too and the gate's charge and
* junctions move both plates by more than the bottom-plate correction covers.
* Both plates are reset to vcm on p2.

* Its gates are adcgate (benches/adcgate.sp), which the including deck brings in first.

xadcp voutp adcp p1 p1b vdd vss adcgate
xadcn voutn adcn p1 p1b vdd vss adcgate
xbotp adcbp vcm pa pab vdd vss adcgate
xbotn adcbn vcm pa pab vdd vss adcgate
xrstp adcp vcm p2 p2b vdd vss adcgate
xrstn adcn vcm p2 p2b vdd vss adcgate
xrsbp adcbp vcm p2 p2b vdd vss adcgate
xrsbn adcbn vcm p2 p2b vdd vss adcgate
xcadcp adcp adcbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcadcn adcn adcbn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* estimated bottom-plate parasitic of the ADC capacitor
cadcbp adcbp vss 50f
cadcbn adcbn vss 50f
