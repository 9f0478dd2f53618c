* filter test harness
* Each deck drives the source nodes vsp and vsn against vcmsrc, as a driver with its own common
* mode would, and includes benches/sources.sp for the supply, vcm and clock sources and the
* power-down pin, held low, unless it drives them itself. Each deck limits ngspice's step to 2 ns:
* against 0.5 ns, fc moved by 0.002 % and THD by 0.2 dB at most, in a quarter less time (failure
* note "CI over its CPU budget").
.include cells/biquad.sp

* vcm through 50 ohm
vvss vss 0 0
rvcm vcmsrc vcm 50

* current into the filter's vcm pin, apart from the ADC network's resets on the same node
vvcmpin vcm vcmpin 0

* signal source, 100 ohm a side
rsp vsp vinp 100
rsn vsn vinn 100

* clock through 50 ohm
rclk clksrc clk 50

* bias current sunk from the ibias pin
iibias ibias 0 10u
ribias ibias 0 10meg

* filter
xdut vinp vinn voutp voutn clk pd ibias vcmpin pa pab p1 p1b p2 p2b vdd vss biquad

* ADC sampling network
.include benches/adcgate.sp
.include benches/adc.sp
