transmission gate on-resistance from 0.5 to 1.2 V

* gate driven from the supply rails, channel swept with 1 mV across it
vvdd vdd 0 {vdd}
vvss vss 0 0
xdut a b vdd vss vdd vss tg
va a 0 0.5
eb follow 0 a 0 1
vdrop follow b -1m

.control
dc va 0.5 1.2 0.01
let ron = 1m/abs(i(vdrop))
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron

* read at the corner's vcm
let vcm = 0.5 * v(vdd)[0]
meas dc ron_vcm_ohm find ron at=$&vcm
.endc
.end
