* ota bias tree
.subckt bias ibias pd vbn vbp vbcn vbcp vcmref vdd vss

* power-down: with pd high a series gate opens between the ibias pin and the diode, the pin is
* clamped to vss so the external sink draws from vss, the diode's gate is pulled to vdd so every
* mirror is off, and each bias line goes to the rail that turns its devices off. Clamping the pin
* alone would turn the diode and its mirrors fully on (review of the plan's new parts, P2). Every
* power-down device is small: each holds a node against leakage only.
xpdbn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdbp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series gate: it carries the 10 uA, and its drop moves the pin but not the mirrors' gate node bd
xsern ibias pdb bd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xserp ibias pd bd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pin to vss, diode gate to vdd
xclpin ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclbd bd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nmos gate lines and vcmref to vss, pmos gate lines to vdd
xclbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclbcn vbcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclref vcmref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclbcp vbcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input diode and mirrors: 2.5 uA fingers at gm/ID 9.6, L 1 for matching
xref bd bd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmn vbn bd vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
xmcn vbcn bd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* vbn: two ota tail fingers (23 uA, gm/ID 16) under a cascode finger, so their drain sits near
* the tail's own vds
xbnc vbn vbcn bnm vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbn bnm vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16

* vbcn: an nmos cascode finger (12.5 uA, gm/ID 12) on a triode device whose drop follows the
* sink vdsat over corners (0.23 V at ss_cold, 0.31 V at ss_hot)
xcn vbcn vbcn cnm vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnb cnm vbcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbcp: a pmos cascode finger (11.5 uA, gm/ID 12.6) on a triode device setting the folding
* source vsd near 0.3 V, pulled down by one tail finger
xcp vbcp vbcp cpt vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.35 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78
xcpb cpt vbcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xcpn vbcp vbn vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* vbp: one folding-source finger (23 uA, gm/ID 11) under two pmos cascode fingers, pulled by two
* tail fingers, so the ota sources carry 16 times the tail finger pair
xbp bpm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20.7 l=0.75 nf=1 ad=6.003 as=6.003 pd=41.98 ps=41.98
xbpc vbp vbcp bpm vdd sky130_fd_pr__pfet_01v8 w=13.2 l=0.35 nf=2 ad=1.914 as=3.828 pd=13.78 ps=27.56
xbpnc vbp vbcn bpn vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbpn bpn vbn vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16

* vcmref: a 1/16 replica of one ota half (a source finger, a tail finger for the input current,
* one cascode and one sink finger each), closed through the sink gate, so vcmref is the cmc
* voltage at which the sinks balance the folding current at every corner
xrs rfold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20.7 l=0.75 nf=1 ad=6.003 as=6.003 pd=41.98 ps=41.98
xric rfold vbcn rim vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xri rim vbn vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
xrpc vcmref vbcp rfold vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.35 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78
xrnc vcmref vbcn rlow vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrk rlow vcmref vss vss sky130_fd_pr__nfet_01v8 w=1.32 l=0.25 nf=1 ad=0.3828 as=0.3828 pd=3.22 ps=3.22

* vcmref decoupling, 8 units: halves the refresh-switch edges (58 to 28 mV at ff_hot), which
* decay well before each refresh phase ends
xdec1 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdec2 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdec3 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdec4 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdec5 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdec6 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdec7 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdec8 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends
