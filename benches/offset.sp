gleam-biquad output offset with the input shorted to vcm
.include benches/harness.sp
.include benches/sources.sp

* input shorted to vcm through the source resistors
vsp vsp vcm 0
vsn vsn vcm 0

* start the summing nodes, OTA inputs and outputs near their working point
.ic v(xdut.s1p)={vdd/2} v(xdut.s1n)={vdd/2} v(xdut.g1p)={vdd/2} v(xdut.g1n)={vdd/2}
+ v(xdut.s2p)={vdd/2} v(xdut.s2n)={vdd/2} v(xdut.g2p)={vdd/2} v(xdut.g2n)={vdd/2}
+ v(xdut.v1p)={vdd/2} v(xdut.v1n)={vdd/2} v(voutp)={vdd/2} v(voutn)={vdd/2}

* keep only what the measurement reads
.save v(voutp) v(voutn) v(p1)

.control
* settle 2 us, then 16 samples
tran 0.5n 3.71u 0 0.5n
let vout = v(voutp) - v(voutn)
let p1 = v(p1)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt vout p1
.endc
.end
