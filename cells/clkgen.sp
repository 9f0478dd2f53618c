* two-phase non-overlap clock generator
.subckt clkgen clk pd p1 p1b p1d p1db p2 p2b p2d p2db pa pab vdd vss
* phi1 (p1, p1d) is high while clk is high, and phi2 (p2, p2d) while clk is low. pa falls straight
* from the clock edge, so the ADC holds the output before integrator 2's summing-node gates open on
* the fall of p1. With pd high the first gate holds ckb high whatever clk does, so the generator
* settles in phi2 (p2 and p2d high, pa low) and no stage switches.

* Each gap and lag is an inverter driving a res_high_po into a MIM capacitor, read by one
* restoring inverter. Only that inverter passes through its high-gain region while the node ramps.
* res_xhigh_po is avoided because ngspice drops its temperature coefficient.

* power-down input: pdb enables the first gate; minimum devices, pd is static
xpdbn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdbp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffer the input clock in a nand with pdb, the first gate the clock meets
* ckb drives the phi1 gap resistor, ck and the ADC gate
* two nmos of twice the inverter's 2 um in series pull down as that inverter did; the enable sits
* at vss so that clk's device alone loads ckb
xckbn ckb clk cknm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckbe cknm pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckbp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.58 ps=9.58
* holds ckb high in power-down against leakage only, so it is small beside xckbp
xckbh ckb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ck drives the phi2 gap resistor alone
xckn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The latch holds each gap capacitor high through a pmos while the opposite delayed phase is up,
* so an early phase rises a whole gap delay after that phase falls. Holding on p1b or p2b instead
* would shorten every gap by the lag.

* delay phi1 for the gap
* 30 kohm into about 65 fF with the restoring gate, 1.9 ns of RC at tt
xgap1r ckb gap1c vss sky130_fd_pr__res_high_po w=0.35 l=29.2
xgap1c gap1c vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* hold gap1c while p2d is high
* 2 um holds the node within 0.1 V of vdd at tt against the 60 uA through the resistor
xhold1 gap1c p2db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sized for the 60 fF of the p1b driver and the p1 predriver
xgap1sn early1 gap1c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgap1sp early1 gap1c vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.58 ps=9.58

* drive p1 in two stages
* Every phase must fall before its complement rises, so that the pmos of each gate turns off after
* its nmos. The phase's pull-down path is strong and the complement's pull-up weak, so the complement
* rises 0.12 to 0.24 ns after the phase falls at every corner on the extraction. The other order
* cost 11 dB of THD at ff_hot (failure note "Complements rising before their phases fall").
* the predriver also drives the lag resistor and the ADC gate; its nmos is sized so that p1 rises
* within 0.3 ns of p1b falling on the extraction at ss_cold
xp1an early1b early1 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xp1ap early1b early1 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 32 nmos switch gates and wiring come to about 160 fF
xp1n p1 early1b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1p p1 early1b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* drive p1b in one stage
* 32 pmos switch gates and wiring come to about 290 fF, and the weak pull-up rises in 0.37 ns at ss_cold
xp1bn p1b early1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1bp p1b early1 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58

* delay phi1 for the lag
* 30 kohm into about 31 fF, 0.9 ns of RC at tt
xlag1r early1b lag1c vss sky130_fd_pr__res_high_po w=0.35 l=29.2
xlag1c lag1c vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
* sized for the 35 fF of the p1db driver and the p1d predriver
xlag1sn late1 lag1c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlag1sp late1 lag1c vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.26 ps=7.26

* drive p1d in two stages
xp1dan late1b late1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xp1dap late1b late1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 20 nmos switch gates and wiring come to about 120 fF
xp1dn p1d late1b vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp1dp p1d late1b vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78

* drive p1db in one stage
* 20 pmos switch gates and wiring come to about 200 fF
xp1dbn p1db late1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp1dbp p1db late1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98

* delay phi2 for the gap
xgap2r ck gap2c vss sky130_fd_pr__res_high_po w=0.35 l=29.2
xgap2c gap2c vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* hold gap2c while p1d is high
xhold2 gap2c p1db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgap2sn early2 gap2c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgap2sp early2 gap2c vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.58 ps=9.58

* drive p2 in two stages
* the predriver is smaller than phi1's, which also drives the ADC gate; its nmos sets how soon p2
* rises after p2b falls, within 0.3 ns on the extraction at ss_cold
xp2an early2b early2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xp2ap early2b early2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.1 l=0.15 ad=2.639 as=2.639 pd=18.78 ps=18.78
xp2n p2 early2b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2p p2 early2b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* drive p2b in one stage
xp2bn p2b early2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2bp p2b early2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58

* delay phi2 for the lag
xlag2r early2b lag2c vss sky130_fd_pr__res_high_po w=0.35 l=29.2
xlag2c lag2c vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xlag2sn late2 lag2c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlag2sp late2 lag2c vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.26 ps=7.26

* drive p2d in two stages
xp2dan late2b late2 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xp2dap late2b late2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp2dn p2d late2b vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp2dp p2d late2b vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78

* drive p2db in one stage
xp2dbn p2db late2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp2dbp p2db late2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98

* gate early phi1 with the clock for the ADC phase
* pa rises with p1 from early1b and falls three stages after ckb, a gap delay ahead of p1
xpana panor ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpanb panor early1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpapa pastack ckb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpapb panor early1b pastack vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* drive pa in two stages and pab in one
* The ADC's bottom-plate sample is set by how its two gates turn off, so the pair is sized on the
* known-answer test of the ADC reading rather than for equal crossings. A pab driven from pa, one
* stage late, read -0.0021 dB, and a pab as fast as pa read up to +0.01 dB and -77 dBc. The weak
* pab driver lets the pmos gate turn off last, reading +0.0015 dB and -89 dBc at tt.
xpadn pad panor vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpadp pad panor vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
* the ADC's two nmos gates and a pin come to about 40 fF
xpan pa pad vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpap pa pad vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
* the ADC's two pmos gates and a pin come to about 80 fF
xpabn pab panor vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpabp pab panor vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

.ends
