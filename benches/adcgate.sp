* the ADC's gate, for the benches' ADC networks
* The ADC's gates are the user's, not the filter's: the two devices of cells/tg.sp
* (tests/test_bench_gates.py holds them equal) under the benches' own name, so that a drawn
* block's bench that reads through an ADC network holds no instance of a cell without a layout.
* Include it once, before benches/adc.sp or any other network that uses it.
.subckt adcgate a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
