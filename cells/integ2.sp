* integrator 2 with correlated double sampling
.include arrays2.sp
.subckt integ2 v1p v1n vinp vinn o2p o2n v2p v2n s2p s2n g2p g2n cmc vcm
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbcn vbcp vcmref pd vdd vss
* phi2 samples v1 while the OTA stores its error on C_E; phi1 integrates and damps.
* Side p: g2p drives the OTA's inverting input and C_B closes to v2p.
* amplifier and common-mode feedback; refresh charges while integrating
xota g2n g2p o2p o2n cmc vbn vbp vbcn vbcp vdd vss ota
xcmfb v2p v2n cmc vcm vcmref p1 p1b p2 p2b vdd vss cmfb

* power-down clamps: with the bias off the OTA outputs would float, so each is held at vcm and cmc
* at vss, where the sinks are off; minimum devices, as they hold the nodes against leakage only
xpdop o2p pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdon o2n pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdcm cmc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrating capacitors
xcbp s2p v2p array_cb
xcbn s2n v2n array_cb

* unswitched input branch k3, cross-coupled so its sign matches k1 k5
xk3p s2p vinn array_k3
xk3n s2n vinp array_k3

* branch k5 from integrator 1, side p; two gates in parallel for its 15 units, one on the top
* plate to vcm because that one only samples and its charge mismatch lands on S2
xk5p b5p a5p array_k5
xs1 a5p v1p p2d p2db vdd vss tg
xs2 a5p v1p p2d p2db vdd vss tg
xs3 a5p vcm p1d p1db vdd vss tg
xs4 a5p vcm p1d p1db vdd vss tg
xs5 b5p vcm p2 p2b vdd vss tg
xs6 b5p s2p p1 p1b vdd vss tg
xs7 b5p s2p p1 p1b vdd vss tg

* branch k5, side n
xk5n b5n a5n array_k5
xs8 a5n v1n p2d p2db vdd vss tg
xs9 a5n v1n p2d p2db vdd vss tg
xs10 a5n vcm p1d p1db vdd vss tg
xs11 a5n vcm p1d p1db vdd vss tg
xs12 b5n vcm p2 p2b vdd vss tg
xs13 b5n s2n p1 p1b vdd vss tg
xs14 b5n s2n p1 p1b vdd vss tg

* damping branch k6 across the integrator in phi1, emptied in phi2, side p
xk6p b6p a6p array_k6
xs15 a6p v2p p1d p1db vdd vss tg
xs16 a6p v2p p1d p1db vdd vss tg
xs17 a6p vcm p2d p2db vdd vss tg
xs18 a6p vcm p2d p2db vdd vss tg
xs19 b6p s2p p1 p1b vdd vss tg
xs20 b6p s2p p1 p1b vdd vss tg
xs21 b6p vcm p2 p2b vdd vss tg

* damping branch k6, side n
xk6n b6n a6n array_k6
xs22 a6n v2n p1d p1db vdd vss tg
xs23 a6n v2n p1d p1db vdd vss tg
xs24 a6n vcm p2d p2db vdd vss tg
xs25 a6n vcm p2d p2db vdd vss tg
xs26 b6n s2n p1 p1b vdd vss tg
xs27 b6n s2n p1 p1b vdd vss tg
xs28 b6n vcm p2 p2b vdd vss tg

* CDS capacitors and summing-node shorts
xcep g2p e2p array_ce2
xcen g2n e2n array_ce2
xs29 e2p s2p p1 p1b vdd vss tg
xs30 e2p vcm p2 p2b vdd vss tg
xs31 s2p g2p p2 p2b vdd vss tg
xs32 e2n s2n p1 p1b vdd vss tg
xs33 e2n vcm p2 p2b vdd vss tg
xs34 s2n g2n p2 p2b vdd vss tg

.ends
