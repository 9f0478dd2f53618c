gleam-biquad supply power with the distortion tone running
.include benches/harness.sp
.include benches/sources.sp

* the 1 Vpp differential distortion tone
vsp vsp vcmsrc sin(0 0.2504 117.1875k)
vsn vsn vcmsrc sin(0 -0.2504 117.1875k)

* keep only what the measurement reads
.save v(vdd) i(vvdd) v(vcm) i(vvcm) i(vvcmpin)

.control
* average over the 20 clock periods from 2.01 to 4.01 us, after 2 us of settling
tran 2n 4.01u 0 2n
let pvdd = -v(vdd)*i(vvdd)
let pvcm = v(vcm)*i(vvcmpin)
meas tran pavg avg pvdd from=2.01u to=4.01u
meas tran pvcmavg avg pvcm from=2.01u to=4.01u
meas tran ivcm avg i(vvcm) from=2.01u to=4.01u
meas tran ipin avg i(vvcmpin) from=2.01u to=4.01u

* power into the vdd and vcm pins
let p_mw = (pavg + pvcmavg)*1e3
let pvdd_mw = pavg*1e3
let pvcm_uw = pvcmavg*1e6
let ivcm_ua = ivcm*1e6
let ivcm_pin_ua = ipin*1e6
echo "p_mw = $&p_mw"
echo "pvdd_mw = $&pvdd_mw"
echo "pvcm_uw = $&pvcm_uw"
echo "ivcm_ua = $&ivcm_ua"
echo "ivcm_pin_ua = $&ivcm_pin_ua"
.endc
.end
