* ota testbench

* The held networks have no dc operating point, so a capacitor of n units gets rdc/n across it (one
* common RC, far below crossover) and the cmfb sense paths get vcm - vcmref in series. Run once
* with rdc=1e10 to see that the margins do not depend on them.
.param rdc=1e9
.param vcmv={vdd/2}

* far-plate step for 0.25 V per side at the output (gain 23/53)
.param step={0.25*53/23}

* unit capacitor groups
.subckt u1 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends
.subckt u2 top bot
xa top bot u1
xb top bot u1
.ends
.subckt u4 top bot
xa top bot u2
xb top bot u2
.ends
.subckt u8 top bot
xa top bot u4
xb top bot u4
.ends
.subckt u16 top bot
xa top bot u8
xb top bot u8
.ends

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
xbias ibias vbn vbp vbcn vbcp vcmref vddb 0 bias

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

* integrating phase (network 1), side p on inn and outp, side n on inp and outn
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

* far plates of the sampling capacitors, stepped for the slew test
vstp f1ps 0 pwl(0 {vcmv} 10n {vcmv} 10.2n {vcmv+step} 110n {vcmv+step} 110.2n {vcmv-step} 210n {vcmv-step} 210.2n {vcmv+step})
vstn f1ns 0 pwl(0 {vcmv} 10n {vcmv} 10.2n {vcmv-step} 110n {vcmv-step} 110.2n {vcmv+step} 210n {vcmv+step} 210.2n {vcmv-step})
rstp f1ps f1p 50
rstn f1ns f1n 50

* integrating capacitor, 34 units
xi1pa s1p o1p u16
xi1pb s1p o1p u16
xi1pc s1p o1p u2
ri1p s1p o1p {rdc/34}
xi1na s1n o1n u16
xi1nb s1n o1n u16
xi1nc s1n o1n u2
ri1n s1n o1n {rdc/34}

* damping capacitor, 19 units switched in, two gates per switch
xsd1po o1p d1po von voff vdd 0 tg
xsd1pob o1p d1po von voff vdd 0 tg
xsd1ps d1ps s1p von voff vdd 0 tg
xsd1psb d1ps s1p von voff vdd 0 tg
xd1pa d1ps d1po u16
xd1pb d1ps d1po u2
xd1pc d1ps d1po u1
rd1p d1ps d1po {rdc/19}
xsd1no o1n d1no von voff vdd 0 tg
xsd1nob o1n d1no von voff vdd 0 tg
xsd1ns d1ns s1n von voff vdd 0 tg
xsd1nsb d1ns s1n von voff vdd 0 tg
xd1na d1ns d1no u16
xd1nb d1ns d1no u2
xd1nc d1ns d1no u1
rd1n d1ns d1no {rdc/19}

* sampling capacitors, 23 units dumping into s, two gates per switch
xsa1p s1p a1p von voff vdd 0 tg
xsa1pb s1p a1p von voff vdd 0 tg
xsb1p b1p f1p von voff vdd 0 tg
xsb1pb b1p f1p von voff vdd 0 tg
xa1pa a1p b1p u16
xa1pb a1p b1p u4
xa1pc a1p b1p u2
xa1pd a1p b1p u1
ra1p a1p b1p {rdc/23}
xsa1n s1n a1n von voff vdd 0 tg
xsa1nb s1n a1n von voff vdd 0 tg
xsb1n b1n f1n von voff vdd 0 tg
xsb1nb b1n f1n von voff vdd 0 tg
xa1na a1n b1n u16
xa1nb a1n b1n u4
xa1nc a1n b1n u2
xa1nd a1n b1n u1
ra1n a1n b1n {rdc/23}

* cds capacitor, 8 units, on s; s to g open
xe1p g1p e1p u8
re1p g1p e1p {rdc/8}
xse1p e1p s1p von voff vdd 0 tg
xve1p e1p vcm voff von vdd 0 tg
xsg1p s1p g1p voff von vdd 0 tg
xe1n g1n e1n u8
re1n g1n e1n {rdc/8}
xse1n e1n s1n von voff vdd 0 tg
xve1n e1n vcm voff von vdd 0 tg
xsg1n s1n g1n voff von vdd 0 tg

* adc sampling capacitor (22 units, 1 pF) and the other integrator's 6 units
xq1p o1p q1p von voff vdd 0 tg
xr1p q1p vcm voff von vdd 0 tg
xq1pa q1p vcm u16
xq1pb q1p vcm u4
xq1pc q1p vcm u2
rq1p q1p vcm {rdc/22}
xk1p o1p k1p von voff vdd 0 tg
xk1pa k1p kk1p u4
xk1pb k1p kk1p u2
rk1p k1p kk1p {rdc/6}
xkv1p kk1p vcm von voff vdd 0 tg
xq1n o1n q1n von voff vdd 0 tg
xr1n q1n vcm voff von vdd 0 tg
xq1na q1n vcm u16
xq1nb q1n vcm u4
xq1nc q1n vcm u2
rq1n q1n vcm {rdc/22}
xk1n o1n k1n von voff vdd 0 tg
xk1na k1n kk1n u4
xk1nb k1n kk1n u2
rk1n k1n kk1n {rdc/6}
xkv1n kk1n vcm von voff vdd 0 tg

* hold phase (network 2)
x2 g2n g2p x2p x2n cm2 vbn vbp vbcn vbcp vdd2 0 ota
xc2 o2p o2n cm2 vcm vcmref von voff voff von vdd 0 cmfb
r2p o2p m2p {rdc/4}
r2n o2n m2n {rdc/4}
e2p m2p cm2 vcm vcmref 1
e2n m2n cm2 vcm vcmref 1
vpr2p o2p x2p dc 0 ac 0
vpr2n x2n o2n dc 0 ac 0
ipr2p 0 x2p dc 0 ac 0
ipr2n x2n 0 dc 0 ac 0

* integrating capacitor across the output and the shorted s and g
xi2pa s2p o2p u16
xi2pb s2p o2p u16
xi2pc s2p o2p u2
ri2p s2p o2p {rdc/34}
xsg2p s2p g2p von voff vdd 0 tg
xi2na s2n o2n u16
xi2nb s2n o2n u16
xi2nc s2n o2n u2
ri2n s2n o2n {rdc/34}
xsg2n s2n g2n von voff vdd 0 tg

* cds capacitor from g to vcm
xe2p g2p e2p u8
re2p g2p e2p {rdc/8}
xve2p e2p vcm von voff vdd 0 tg
xse2p e2p s2p voff von vdd 0 tg
xe2n g2n e2n u8
re2n g2n e2n {rdc/8}
xve2n e2n vcm von voff vdd 0 tg
xse2n e2n s2n voff von vdd 0 tg

* sampling and damping capacitors off s, both plates at vcm, two gates per switch
xsa2p s2p a2p voff von vdd 0 tg
xsa2pb s2p a2p voff von vdd 0 tg
xva2p a2p vcm von voff vdd 0 tg
xva2pb a2p vcm von voff vdd 0 tg
xa2pa a2p b2p u16
xa2pb a2p b2p u4
xa2pc a2p b2p u2
xa2pd a2p b2p u1
ra2p a2p b2p {rdc/23}
xvb2p b2p vcm von voff vdd 0 tg
xvb2pb b2p vcm von voff vdd 0 tg
xsd2ps d2ps s2p voff von vdd 0 tg
xsd2psb d2ps s2p voff von vdd 0 tg
xvd2ps d2ps vcm von voff vdd 0 tg
xvd2psb d2ps vcm von voff vdd 0 tg
xsa2n s2n a2n voff von vdd 0 tg
xsa2nb s2n a2n voff von vdd 0 tg
xva2n a2n vcm von voff vdd 0 tg
xva2nb a2n vcm von voff vdd 0 tg
xa2na a2n b2n u16
xa2nb a2n b2n u4
xa2nc a2n b2n u2
xa2nd a2n b2n u1
ra2n a2n b2n {rdc/23}
xvb2n b2n vcm von voff vdd 0 tg
xvb2nb b2n vcm von voff vdd 0 tg
xsd2ns d2ns s2n voff von vdd 0 tg
xsd2nsb d2ns s2n voff von vdd 0 tg
xvd2ns d2ns vcm von voff vdd 0 tg
xvd2nsb d2ns vcm von voff vdd 0 tg

* open output switches and 4 units of wiring
xo2p o2p vcm voff von vdd 0 tg
xw2pa o2p vcm u4
rw2p o2p vcm {rdc/4}
xo2n o2n vcm voff von vdd 0 tg
xw2na o2n vcm u4
rw2n o2n vcm {rdc/4}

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
