* folded-cascode ota
.subckt ota inp inn outp outn cmc vbn vbp vbcn vbcp vdd vss

* tail: 26 fingers of 11.5 uA (300 uA), gm/ID 16 (tt) and 19 (ss_cold) for a vdsat of 75 mV at
* ss_cold, L 0.5 for matching to the bias fingers
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=178.75 l=0.5 nf=26 ad=25.9125 as=27.9125 pd=188.125 ps=202.625

* input pair: low threshold, gm/ID 19 (tt) and 22 (ss_cold) at 150 uA, so the tail keeps its
* headroom at an input common mode of vdd/2; L 0.35 lowers VGS by 17 mV against L 0.25 (W 80,
* 125 fF of gate)
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=8 ad=14.5 as=18.125 pd=102.9 ps=128.625
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=8 ad=14.5 as=18.125 pd=102.9 ps=128.625

* folding sources: 13 fingers of 23 uA (300 uA), gm/ID 11 for a vdsat of 0.15 V, L 0.75 for gain
xsrcn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=336.375 l=0.75 nf=13 ad=52.525 as=52.525 pd=367.375 ps=367.375
xsrcp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=336.375 l=0.75 nf=13 ad=52.525 as=52.525 pd=367.375 ps=367.375

* pmos cascodes: 150 uA at gm/ID 12.5; L 0.35 keeps the folding-node pole high enough for the
* hold phase, where a longer L costs about 3 deg per 1.3 dB of gain
xpcn outn vbcp foldn vdd sky130_fd_pr__pfet_01v8 w=107.25 l=0.35 nf=13 ad=16.75 as=16.75 pd=120.575 ps=120.575
xpcp outp vbcp foldp vdd sky130_fd_pr__pfet_01v8 w=107.25 l=0.35 nf=13 ad=16.75 as=16.75 pd=120.575 ps=120.575

* nmos cascodes: 150 uA at gm/ID 12, L 1 for gain (gm/gds 130); their source pole only shapes the
* load impedance, so the length costs no phase in the differential loop
xncn outn vbcn lown vss sky130_fd_pr__nfet_01v8 w=65 l=1 nf=13 ad=10.15 as=10.15 pd=75.075 ps=75.075
xncp outp vbcn lowp vss sky130_fd_pr__nfet_01v8 w=65 l=1 nf=13 ad=10.15 as=10.15 pd=75.075 ps=75.075

* sinks, all on cmc, so the bias replica sets the whole sink current and the common-mode loop has
* the full sink gm: 150 uA at gm/ID 12, L 0.25 to hold the cmc gate load near 46 fF
xsinkn lown cmc vss vss sky130_fd_pr__nfet_01v8 w=21.45 l=0.25 nf=13 ad=3.35 as=3.35 pd=28.175 ps=28.175
xsinkp lowp cmc vss vss sky130_fd_pr__nfet_01v8 w=21.45 l=0.25 nf=13 ad=3.35 as=3.35 pd=28.175 ps=28.175
.ends
