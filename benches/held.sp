* integrators with their switches held, for the loop benches
* phase = 1 holds phi1 (integrator 1 samples, integrator 2 integrates), phase = 2 holds phi2.
* The DC paths give every capacitor the same RC (rdc per unit), so the operating point follows
* the capacitor ratios; they are open at the loops' crossover.
.include cells/integ2.sp
.include benches/units.sp
.param phase=2 rdc=1e9 off=1e18
.param on1={phase == 1 ? vdd : 0} on2={phase == 2 ? vdd : 0}
.param v1ac=0 i1ac=0 v2ac=0 i2ac=0

* supply, references and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcmsrc 0 {vdd/2}
rvcm vcmsrc vcm 50
iibias ibias 0 10u
ribias ibias 0 10meg
xbias ibias 0 vbn vbp vbcn vbcp vcmref vdd vss bias

* held phases
vp1 p1 0 {on1}
vp1b p1b 0 {vdd - on1}
vp1d p1d 0 {on1}
vp1db p1db 0 {vdd - on1}
vp2 p2 0 {on2}
vp2b p2b 0 {vdd - on2}
vp2d p2d 0 {on2}
vp2db p2db 0 {vdd - on2}

* input at the vcm source through the source resistance, as the filter benches drive it
rinp vcmsrc vinp 100
rinn vcmsrc vinn 100

* integrators, each OTA output joined to its capacitor side through a Tian probe
xi1 vinp vinn v2p v2n o1p o1n v1p v1n s1p s1n g1p g1n cmc1 vcm
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbcn vbcp vcmref 0 vdd vss integ1
xi2 v1p v1n vinp vinn o2p o2n v2p v2n s2p s2n g2p g2n cmc2 vcm
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbcn vbcp vcmref 0 vdd vss integ2
vt1p v1p o1p dc 0 ac {v1ac}
vt1n v1n o1n dc 0 ac {sign*v1ac}
it1p 0 v1p dc 0 ac {i1ac}
it1n 0 v1n dc 0 ac {sign*i1ac}
vt2p v2p o2p dc 0 ac {v2ac}
vt2n v2n o2n dc 0 ac {sign*v2ac}
it2p 0 v2p dc 0 ac {i2ac}
it2n 0 v2n dc 0 ac {sign*i2ac}

* ADC sampling network on the output, held like the filter's, with the filter benches' gates,
* because an instance of the cell tg, which has no layout, would hold the loop and noise rows to
* the schematic
.include benches/adcgate.sp
xadcp v2p adcp p1 p1b vdd vss adcgate
xadcn v2n adcn p1 p1b vdd vss adcgate
xrstp adcp vcm p2 p2b vdd vss adcgate
xrstn adcn vcm p2 p2b vdd vss adcgate
xcadcp adcp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcadcn adcn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* DC paths of integrator 1: C_A, k1 and k4 while integrating, C_E
rca1p v1p s1p {rdc/n_ca}
rca1n v1n s1n {rdc/n_ca}
rk1p s1p vcm {phase == 2 ? rdc/(n_k1 + n_k4) : off}
rk1n s1n vcm {phase == 2 ? rdc/(n_k1 + n_k4) : off}
rce1p g1p s1p {phase == 2 ? rdc/n_ce1 : off}
rce1n g1n s1n {phase == 2 ? rdc/n_ce1 : off}
rcv1p g1p vcm {phase == 1 ? rdc/n_ce1 : off}
rcv1n g1n vcm {phase == 1 ? rdc/n_ce1 : off}

* DC paths of integrator 2: C_B, and k6 while integrating; k3, and k5 while integrating; C_E
rcb2p v2p s2p {phase == 1 ? rdc/(n_cb + n_k6) : rdc/n_cb}
rcb2n v2n s2n {phase == 1 ? rdc/(n_cb + n_k6) : rdc/n_cb}
rk2p s2p vcm {phase == 1 ? rdc/(n_k5 + n_k3) : rdc/n_k3}
rk2n s2n vcm {phase == 1 ? rdc/(n_k5 + n_k3) : rdc/n_k3}
rce2p g2p s2p {phase == 1 ? rdc/n_ce2 : off}
rce2n g2n s2n {phase == 1 ? rdc/n_ce2 : off}
rcv2p g2p vcm {phase == 2 ? rdc/n_ce2 : off}
rcv2n g2n vcm {phase == 2 ? rdc/n_ce2 : off}

* DC paths across the CMFB sense capacitors, four units a side, offset by vcm - vcmref
rcs1p v1p m1 {rdc/4}
rcs1n v1n m1 {rdc/4}
ecs1 m1 cmc1 vcm vcmref 1
rcs2p v2p m2 {rdc/4}
rcs2n v2n m2 {rdc/4}
ecs2 m2 cmc2 vcm vcmref 1
