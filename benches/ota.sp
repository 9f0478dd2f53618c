* ota testbench

* The held networks have no dc operating point, so a capacitor of n units gets rdc/n across it (one
* common RC, far below crossover) and the cmfb sense paths get vcm - vcmref in series. Run once
* with rdc=1e10 to see that the margins do not depend on them.
.param rdc=1e9
.param vcmv={vdd/2}

* integrator 2's networks, from the generated arrays and unit counts
.include benches/units.sp
.include cells/arrays1.sp
.include cells/arrays2.sp

* far-plate step of k5 for 0.25 V per side at the output
.param step={0.25*(n_cb+n_k6)/n_k5}

* supplies, switch levels and vcm
vdd vdd 0 {vdd}
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vddb vddb 0 {vdd}
von von 0 {vdd}
voff voff 0 0
vvcm vcms 0 {vcmv}
rvcm vcms vcm 50

* bias from a 10 uA sink
iib ibias 0 10u
rib ibias 0 10meg
xbias ibias 0 vbn vbp vbcn vbcp vcmref vddb 0 bias

* open loop, for the dc gain
vi0p i0ps 0 dc {vcmv} ac 0.5
vi0n i0ns 0 dc {vcmv} ac -0.5
ri0p i0ps i0p 100
ri0n i0ns i0n 100
x0 i0p i0n o0p o0n cm0 vbn vbp vbcn vbcp vdd0 0 ota
xc0 o0p o0n cm0 vcm vcmref von voff voff von vdd 0 cmfb
r0p o0p m0p {rdc/4}
r0n o0n m0n {rdc/4}
e0p m0p cm0 vcm vcmref 1
e0n m0n cm0 vcm vcmref 1

* integrating phase of integrator 2 (network 1), side p on inn and outp, side n on inp and outn
x1 g1n g1p x1p x1n cm1 vbn vbp vbcn vbcp vdd1 0 ota
xc1 o1p o1n cm1 vcm vcmref von voff voff von vdd 0 cmfb
r1p o1p m1p {rdc/4}
r1n o1n m1n {rdc/4}
e1p m1p cm1 vcm vcmref 1
e1n m1n cm1 vcm vcmref 1

* tian probe at the ota outputs, injected in antiphase
vpr1p o1p x1p dc 0 ac 0
vpr1n x1n o1n dc 0 ac 0
ipr1p 0 x1p dc 0 ac 0
ipr1n x1n 0 dc 0 ac 0

* far plates of k5, stepped for the slew test
vstp f1ps 0 pwl(0 {vcmv} 10n {vcmv} 10.2n {vcmv+step} 110n {vcmv+step} 110.2n {vcmv-step} 210n {vcmv-step} 210.2n {vcmv+step})
vstn f1ns 0 pwl(0 {vcmv} 10n {vcmv} 10.2n {vcmv-step} 110n {vcmv-step} 110.2n {vcmv+step} 210n {vcmv+step} 210.2n {vcmv-step})
rstp f1ps f1p 50
rstn f1ns f1n 50

* side p: C_B and k6 from s to the output, k6 through two gates at each plate
xcb1p s1p o1p array_cb
rcb1p s1p o1p {rdc/n_cb}
xk61p b61p a61p array_k6
rk61p b61p a61p {rdc/n_k6}
xsk61pa a61p o1p von voff vdd 0 tg
xsk61pb a61p o1p von voff vdd 0 tg
xsk61pc b61p s1p von voff vdd 0 tg
xsk61pd b61p s1p von voff vdd 0 tg

* side p: k5 dumps into s from its far plate, which the slew test steps
xk51p b51p a51p array_k5
rk51p b51p a51p {rdc/n_k5}
xsk51pa a51p f1p von voff vdd 0 tg
xsk51pb a51p f1p von voff vdd 0 tg
xsk51pc b51p s1p von voff vdd 0 tg
xsk51pd b51p s1p von voff vdd 0 tg

* side p: k3 to the quiet input, C_E from g to s, s to g open
xk31p s1p vcm array_k3
rk31p s1p vcm {rdc/n_k3}
xce1p g1p e1p array_ce2
rce1p g1p e1p {rdc/n_ce2}
xse1p e1p s1p von voff vdd 0 tg
xve1p e1p vcm voff von vdd 0 tg
xsg1p s1p g1p voff von vdd 0 tg

* side p: the ADC through its gate, reset open
xq1p o1p q1p von voff vdd 0 tg
xr1p q1p vcm voff von vdd 0 tg
xcq1p q1p vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rq1p q1p vcm {rdc/22}

* side p: integrator 1 samples the output on k4, two gates at the far plate
xk41p kb1p ka1p array_k4
rk41p kb1p ka1p {rdc/n_k4}
xsk41pa ka1p o1p von voff vdd 0 tg
xsk41pb ka1p o1p von voff vdd 0 tg
xsk41pc kb1p vcm von voff vdd 0 tg

* side p: integrator 2's estimated wiring
cw1op o1p 0 75f
cw1sp s1p 0 18f
cw1gp g1p 0 5f
cw1a5p a51p 0 35f
cw1a6p a61p 0 35f
cw1b5p b51p 0 7f
cw1b6p b61p 0 7f
cw1ep e1p 0 19f

* side n: C_B and k6 from s to the output, k6 through two gates at each plate
xcb1n s1n o1n array_cb
rcb1n s1n o1n {rdc/n_cb}
xk61n b61n a61n array_k6
rk61n b61n a61n {rdc/n_k6}
xsk61na a61n o1n von voff vdd 0 tg
xsk61nb a61n o1n von voff vdd 0 tg
xsk61nc b61n s1n von voff vdd 0 tg
xsk61nd b61n s1n von voff vdd 0 tg

* side n: k5 dumps into s from its far plate, which the slew test steps
xk51n b51n a51n array_k5
rk51n b51n a51n {rdc/n_k5}
xsk51na a51n f1n von voff vdd 0 tg
xsk51nb a51n f1n von voff vdd 0 tg
xsk51nc b51n s1n von voff vdd 0 tg
xsk51nd b51n s1n von voff vdd 0 tg

* side n: k3 to the quiet input, C_E from g to s, s to g open
xk31n s1n vcm array_k3
rk31n s1n vcm {rdc/n_k3}
xce1n g1n e1n array_ce2
rce1n g1n e1n {rdc/n_ce2}
xse1n e1n s1n von voff vdd 0 tg
xve1n e1n vcm voff von vdd 0 tg
xsg1n s1n g1n voff von vdd 0 tg

* side n: the ADC through its gate, reset open
xq1n o1n q1n von voff vdd 0 tg
xr1n q1n vcm voff von vdd 0 tg
xcq1n q1n vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rq1n q1n vcm {rdc/22}

* side n: integrator 1 samples the output on k4, two gates at the far plate
xk41n kb1n ka1n array_k4
rk41n kb1n ka1n {rdc/n_k4}
xsk41na ka1n o1n von voff vdd 0 tg
xsk41nb ka1n o1n von voff vdd 0 tg
xsk41nc kb1n vcm von voff vdd 0 tg

* side n: integrator 2's estimated wiring
cw1on o1n 0 75f
cw1sn s1n 0 18f
cw1gn g1n 0 5f
cw1a5n a51n 0 35f
cw1a6n a61n 0 35f
cw1b5n b51n 0 7f
cw1b6n b61n 0 7f
cw1en e1n 0 19f

* sampling phase of integrator 2 (network 2), refresh capacitors shared across the sense ones
x2 g2n g2p x2p x2n cm2 vbn vbp vbcn vbcp vdd2 0 ota
xc2 o2p o2n cm2 vcm vcmref voff von von voff vdd 0 cmfb
r2p o2p m2p {rdc/4}
r2n o2n m2n {rdc/4}
e2p m2p cm2 vcm vcmref 1
e2n m2n cm2 vcm vcmref 1
vpr2p o2p x2p dc 0 ac 0
vpr2n x2n o2n dc 0 ac 0
ipr2p 0 x2p dc 0 ac 0
ipr2n x2n 0 dc 0 ac 0

* side p: C_B from the output to the shorted s and g, C_E from g to vcm
xcb2p s2p o2p array_cb
rcb2p s2p o2p {rdc/n_cb}
xsg2p s2p g2p von voff vdd 0 tg
xce2p g2p e2p array_ce2
rce2p g2p e2p {rdc/n_ce2}
xve2p e2p vcm von voff vdd 0 tg
xse2p e2p s2p voff von vdd 0 tg
xk32p s2p vcm array_k3
rk32p s2p vcm {rdc/n_k3}

* side p: k5 samples the quiet v1 and k6 empties to vcm, both open from s and the output
xk52p b52p a52p array_k5
rk52p b52p a52p {rdc/n_k5}
xsk52pa a52p vcm von voff vdd 0 tg
xsk52pb a52p vcm von voff vdd 0 tg
xsk52pc b52p vcm von voff vdd 0 tg
xsk52pd b52p s2p voff von vdd 0 tg
xsk52pe b52p s2p voff von vdd 0 tg
xk62p b62p a62p array_k6
rk62p b62p a62p {rdc/n_k6}
xsk62pa a62p vcm von voff vdd 0 tg
xsk62pb a62p vcm von voff vdd 0 tg
xsk62pc b62p vcm von voff vdd 0 tg
xsk62pd b62p s2p voff von vdd 0 tg
xsk62pe b62p s2p voff von vdd 0 tg
xsk62pf a62p o2p voff von vdd 0 tg
xsk62pg a62p o2p voff von vdd 0 tg

* side p: the ADC gate and integrator 1's k4 gates open at the output
xq2p o2p q2p voff von vdd 0 tg
xr2p q2p vcm von voff vdd 0 tg
xcq2p q2p vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsk42pa ka2p o2p voff von vdd 0 tg
xsk42pb ka2p o2p voff von vdd 0 tg
xsk42pc ka2p vcm von voff vdd 0 tg

* side p: integrator 2's estimated wiring
cw2op o2p 0 75f
cw2sp s2p 0 18f
cw2gp g2p 0 5f
cw2a5p a52p 0 35f
cw2a6p a62p 0 35f
cw2b5p b52p 0 7f
cw2b6p b62p 0 7f
cw2ep e2p 0 19f

* side n: C_B from the output to the shorted s and g, C_E from g to vcm
xcb2n s2n o2n array_cb
rcb2n s2n o2n {rdc/n_cb}
xsg2n s2n g2n von voff vdd 0 tg
xce2n g2n e2n array_ce2
rce2n g2n e2n {rdc/n_ce2}
xve2n e2n vcm von voff vdd 0 tg
xse2n e2n s2n voff von vdd 0 tg
xk32n s2n vcm array_k3
rk32n s2n vcm {rdc/n_k3}

* side n: k5 samples the quiet v1 and k6 empties to vcm, both open from s and the output
xk52n b52n a52n array_k5
rk52n b52n a52n {rdc/n_k5}
xsk52na a52n vcm von voff vdd 0 tg
xsk52nb a52n vcm von voff vdd 0 tg
xsk52nc b52n vcm von voff vdd 0 tg
xsk52nd b52n s2n voff von vdd 0 tg
xsk52ne b52n s2n voff von vdd 0 tg
xk62n b62n a62n array_k6
rk62n b62n a62n {rdc/n_k6}
xsk62na a62n vcm von voff vdd 0 tg
xsk62nb a62n vcm von voff vdd 0 tg
xsk62nc b62n vcm von voff vdd 0 tg
xsk62nd b62n s2n voff von vdd 0 tg
xsk62ne b62n s2n voff von vdd 0 tg
xsk62nf a62n o2n voff von vdd 0 tg
xsk62ng a62n o2n voff von vdd 0 tg

* side n: the ADC gate and integrator 1's k4 gates open at the output
xq2n o2n q2n voff von vdd 0 tg
xr2n q2n vcm von voff vdd 0 tg
xcq2n q2n vcm sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsk42na ka2n o2n voff von vdd 0 tg
xsk42nb ka2n o2n voff von vdd 0 tg
xsk42nc ka2n vcm von voff vdd 0 tg

* side n: integrator 2's estimated wiring
cw2on o2n 0 75f
cw2sn s2n 0 18f
cw2gn g2n 0 5f
cw2a5n a52n 0 35f
cw2a6n a62n 0 35f
cw2b5n b52n 0 7f
cw2b6n b62n 0 7f
cw2en e2n 0 19f

.control
set num_threads=1
save o0p o0n i0p i0n o1p o1n x1p x1n o2p o2n x2p x2n vcm vcmref cm1 vbn vbp vbcn vbcp
+ x1.tail x1.foldp x1.lowp vpr1p#branch vpr1n#branch vpr2p#branch vpr2n#branch vdd1#branch vddb#branch
+ @m.x1.xtail.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xtail.msky130_fd_pr__nfet_01v8[vds]
+ @m.x1.xsinkp.msky130_fd_pr__nfet_01v8[cgg] @m.x1.xsinkn.msky130_fd_pr__nfet_01v8[cgg]
+ @m.x1.xpcp.msky130_fd_pr__pfet_01v8[vdsat] @m.x1.xncp.msky130_fd_pr__nfet_01v8[vdsat]
op

* operating point: each output common mode within 25 mV of vcm
let ocm0 = 1000*((v(o0p)+v(o0n))/2-v(vcm))
let ocm1 = 1000*((v(o1p)+v(o1n))/2-v(vcm))
let ocm2 = 1000*((v(o2p)+v(o2n))/2-v(vcm))
let tail = 1000*(@m.x1.xtail.msky130_fd_pr__nfet_01v8[vds]-@m.x1.xtail.msky130_fd_pr__nfet_01v8[vdsat])
let cmc = 1e15*(@m.x1.xsinkp.msky130_fd_pr__nfet_01v8[cgg]+@m.x1.xsinkn.msky130_fd_pr__nfet_01v8[cgg])
echo "vout_cm_mv = $&ocm1"
echo "vout_cm_hold_mv = $&ocm2"
echo "vout_cm_open_mv = $&ocm0"
echo "tail_margin_mv = $&tail"
echo "cmc_cap_ff = $&cmc"

* output headroom before a cascode leaves saturation
let up = 1000*(v(x1.foldp)-abs(@m.x1.xpcp.msky130_fd_pr__pfet_01v8[vdsat])-v(vcm))
let dn = 1000*(v(vcm)-v(x1.lowp)-abs(@m.x1.xncp.msky130_fd_pr__nfet_01v8[vdsat]))
echo "swing_up_mv = $&up"
echo "swing_dn_mv = $&dn"
print v(vcm) v(vcmref) v(cm1) v(vbn) v(vbp) v(vbcn) v(vbcp) v(x1.tail) v(x1.foldp) v(x1.lowp)
if abs(ocm0) > 25 or abs(ocm1) > 25 or abs(ocm2) > 25
  echo "error: output common mode more than 25 mV from vcm"
  quit 1
end

* voltage injection, with the open-loop input on
alter vpr1p acmag=1
alter vpr1n acmag=1
alter vpr2p acmag=1
alter vpr2n acmag=1
ac dec 20 1 10g
let a0 = db((v(o0p)-v(o0n))/(v(i0p)-v(i0n)))
meas ac a0_db find a0 at=10

* current injection
alter vpr1p acmag=0
alter vpr1n acmag=0
alter vpr2p acmag=0
alter vpr2n acmag=0
alter ipr1p acmag=1
alter ipr1n acmag=1
alter ipr2p acmag=1
alter ipr2n acmag=1
ac dec 20 1 10g

* tian: tv from the voltage run, ti from the current run, each per half circuit
let tv1 = -(ac1.v(x1p)-ac1.v(x1n))/(ac1.v(o1p)-ac1.v(o1n))
let ix1 = (-i(vpr1p)-i(vpr1n))/2
let ti1 = (1-ix1)/ix1
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let tv2 = -(ac1.v(x2p)-ac1.v(x2n))/(ac1.v(o2p)-ac1.v(o2n))
let ix2 = (-i(vpr2p)-i(vpr2n))/2
let ti2 = (1-ix2)/ix2
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
meas ac ugf1 when t1db=0
meas ac ph1 find t1ph at=ugf1
meas ac ugf2 when t2db=0
meas ac ph2 find t2ph at=ugf2
meas ac t1dc_db find t1db at=10
let ugf_mhz = ugf1/1e6
let ugf_hold_mhz = ugf2/1e6
let pm_deg = 180+ph1
let pm_hold_deg = 180+ph2
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "pm_hold_deg = $&pm_hold_deg"

* slew: 1 V differential steps up and down in network 1
tran 0.05n 300n
let vd = v(o1p)-v(o1n)
meas tran vlow find vd at=109n
meas tran vhigh find vd at=209n
let lo10 = vlow+0.1*(vhigh-vlow)
let lo90 = vlow+0.9*(vhigh-vlow)
meas tran tr10 when vd=$&lo10 rise=1 td=110n
meas tran tr90 when vd=$&lo90 rise=1 td=110n
meas tran tf90 when vd=$&lo90 fall=1 td=210n
meas tran tf10 when vd=$&lo10 fall=1 td=210n
let rise = 0.8*(vhigh-vlow)/(tr90-tr10)/1e6
let fall = 0.8*(vhigh-vlow)/(tf10-tf90)/1e6
let slew = min(rise, fall)
echo "slew_rise_vus = $&rise"
echo "slew_fall_vus = $&fall"
echo "slew_vus = $&slew"

* settling of the rising step to 0.1 % (1 mV)
let err = abs(vd-vhigh)
meas tran tset when err=1m fall=last from=110n to=209n
let settle = (tset-110.1n)*1e9
echo "settle_ns = $&settle"

* supply currents before the first step
meas tran idd1 avg i(vdd1) from=5n to=10n
let idd = -1e6*idd1
echo "idd_ua = $&idd"
meas tran iddb avg i(vddb) from=5n to=10n
let bias = -1e6*iddb
echo "bias_idd_ua = $&bias"
.endc
.end
