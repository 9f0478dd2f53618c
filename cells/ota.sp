* folded-cascode ota
.subckt ota inp inn outp outn cmc vbn vbp vbcn vbcp vdd vss

* Every current-setting finger (tail, folding source, sink) and the pmos cascode repeat the bias
* replica's finger exactly, 16 to a side, so the replica's current and the common mode it sets hold
* against the kit's width bins; the nmos cascode only passes current and is drawn in wider fingers.

* tail: 32 fingers of 11.5 uA (368 uA), gm/ID 16 (tt) and 19 (ss_cold) for a vdsat of 75 mV at
* ss_cold, L 0.5 for matching to the bias fingers
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=176 l=0.5 nf=32 ad=25.52 as=27.11 pd=185.3 ps=196.9

* input pair: low threshold, gm/ID 19 (tt) and 22 (ss_cold) at 184 uA, so the tail keeps its
* headroom at an input common mode of vdd/2; L 0.35 lowers VGS by 17 mV against L 0.25; 12
* fingers a side, interleaved ABBA in one row
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=100.02 l=0.35 nf=12 ad=14.5 as=16.92 pd=103.5 ps=120.75
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=100.02 l=0.35 nf=12 ad=14.5 as=16.92 pd=103.5 ps=120.75

* folding sources: 16 fingers of 23 uA (368 uA), gm/ID 11 for a vdsat of 0.15 V, L 0.75 for gain
xsrcn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=331.2 l=0.75 nf=16 ad=48.02 as=54.03 pd=335.8 ps=377.8
xsrcp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=331.2 l=0.75 nf=16 ad=48.02 as=54.03 pd=335.8 ps=377.8

* pmos cascodes: 184 uA at gm/ID 12.5; L 0.35 keeps the folding-node pole high enough for the
* hold phase, where a longer L costs about 3 deg per 1.3 dB of gain
xpcn outn vbcp foldn vdd sky130_fd_pr__pfet_01v8 w=105.6 l=0.35 nf=16 ad=15.31 as=17.23 pd=110.2 ps=124
xpcp outp vbcp foldp vdd sky130_fd_pr__pfet_01v8 w=105.6 l=0.35 nf=16 ad=15.31 as=17.23 pd=110.2 ps=124

* nmos cascodes: 184 uA at gm/ID 12, L 1 for gain (gm/gds 130); their source pole only shapes the
* load impedance, so the length costs no phase in the differential loop; 8 fingers of 8 to fit the
* row above the sinks
xncn outn vbcn lown vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xncp outp vbcn lowp vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* sinks, all on cmc, so the bias replica sets the whole sink current and the common-mode loop has
* the full sink gm: 184 uA at gm/ID 12, L 0.25 to hold the cmc gate load near 57 fF
xsinkn lown cmc vss vss sky130_fd_pr__nfet_01v8 w=21.12 l=0.25 nf=16 ad=3.062 as=3.445 pd=25.76 ps=28.98
xsinkp lowp cmc vss vss sky130_fd_pr__nfet_01v8 w=21.12 l=0.25 nf=16 ad=3.062 as=3.445 pd=25.76 ps=28.98
.ends
