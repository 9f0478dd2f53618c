gleam-biquad supply power with the distortion tone running
.include benches/harness.sp
.include benches/sources.sp

* the 1 Vpp differential distortion tone
vsp vsp vcm sin(0 0.2504 117.1875k)
vsn vsn vcm sin(0 -0.2504 117.1875k)

* keep only what the measurement reads
.save v(vdd) i(vvdd) i(vvcm)

.control
* average over the 20 clock periods from 2.01 to 4.01 us, after 2 us of settling
tran 2n 4.01u 0 2n
let pvdd = -v(vdd)*i(vvdd)
meas tran pavg avg pvdd from=2.01u to=4.01u
meas tran ivcm avg i(vvcm) from=2.01u to=4.01u
let p_mw = pavg*1e3
let ivcm_ua = ivcm*1e6
echo "p_mw = $&p_mw"
echo "ivcm_ua = $&ivcm_ua"
.endc
.end
