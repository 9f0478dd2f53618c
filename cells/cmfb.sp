* switched-capacitor common-mode feedback
.subckt cmfb outp outn cmc vcm vcmref ch chb sh shb vdd vss

* sense capacitors, four units a side, large against the 57 fF cmc gate load and the charge
* the refresh gates leave on cmc
xsp1 cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsp2 cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsp3 cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsp4 cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsn1 cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsn2 cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsn3 cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xsn4 cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* refresh capacitors, four units a side: the output common-mode error from gate charge scales
* with 1/C_r (24 mV at ff_hot with one unit and two sense units, 10 mV with four and four)
xrp1 rtp rbp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrp2 rtp rbp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrp3 rtp rbp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrp4 rtp rbp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrn1 rtn rbn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrn2 rtn rbn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrn3 rtn rbn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrn4 rtn rbn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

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
