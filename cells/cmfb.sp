* switched-capacitor common-mode feedback
.subckt cmfb outp outn cmc vcm vcmref ch chb sh shb vdd vss

* sense capacitors, two units a side: large against the cmc gate load
xsp1 cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsp2 cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsn1 cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsn2 cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* refresh capacitors, one unit a side, so the stored level settles by a third each period
xrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* charge to vcm and vcmref
xcbp rbp vcm ch chb vdd vss tg
xctp rtp vcmref ch chb vdd vss tg
xcbn rbn vcm ch chb vdd vss tg
xctn rtn vcmref ch chb vdd vss tg

* share across the sense capacitors
xsbp rbp outp sh shb vdd vss tg
xstp rtp cmc sh shb vdd vss tg
xsbn rbn outn sh shb vdd vss tg
xstn rtn cmc sh shb vdd vss tg
.ends
