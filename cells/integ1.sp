* integrator 1 with correlated double sampling
.include arrays1.sp
.subckt integ1 vinp vinn v2p v2n o1p o1n v1p v1n s1p s1n g1p g1n cmc vcm
+ p1 p1b p1d p1db p2 p2b p2d p2db vbn vbp vbcn vbcp vcmref pd vdd vss
* phi1 samples vin and v2 while the OTA stores its error on C_E; phi2 integrates.
* Side p: g1p drives the OTA's inverting input and C_A closes to v1p.
* amplifier and common-mode feedback; refresh charges while integrating
xota g1n g1p o1p o1n cmc vbn vbp vbcn vbcp vdd vss ota
xcmfb v1p v1n cmc vcm vcmref p2 p2b p1 p1b vdd vss cmfb

* power-down clamps: with the bias off the OTA outputs would float, so each is held at vcm and cmc
* at vss, where the sinks are off; minimum devices, as they hold the nodes against leakage only
xpdop o1p pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdon o1n pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdcm cmc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrating capacitors
xcap s1p v1p array_ca
xcan s1n v1n array_ca

* input branch k1, side p; two gates in parallel for its 20 units, one on the top plate to vcm
* because that one only samples and its charge mismatch lands on S1
xk1p b1p a1p array_k1
xs1 a1p vinp p1d p1db vdd vss tg
xs2 a1p vinp p1d p1db vdd vss tg
xs3 a1p vcm p2d p2db vdd vss tg
xs4 a1p vcm p2d p2db vdd vss tg
xs5 b1p vcm p1 p1b vdd vss tg
xs6 b1p s1p p2 p2b vdd vss tg
xs7 b1p s1p p2 p2b vdd vss tg

* input branch k1, side n
xk1n b1n a1n array_k1
xs8 a1n vinn p1d p1db vdd vss tg
xs9 a1n vinn p1d p1db vdd vss tg
xs10 a1n vcm p2d p2db vdd vss tg
xs11 a1n vcm p2d p2db vdd vss tg
xs12 b1n vcm p1 p1b vdd vss tg
xs13 b1n s1n p2 p2b vdd vss tg
xs14 b1n s1n p2 p2b vdd vss tg

* feedback branch k4, cross-coupled, side p
xk4p b4p a4p array_k4
xs15 a4p v2n p1d p1db vdd vss tg
xs16 a4p v2n p1d p1db vdd vss tg
xs17 a4p vcm p2d p2db vdd vss tg
xs18 a4p vcm p2d p2db vdd vss tg
xs19 b4p vcm p1 p1b vdd vss tg
xs20 b4p s1p p2 p2b vdd vss tg
xs21 b4p s1p p2 p2b vdd vss tg

* feedback branch k4, cross-coupled, side n
xk4n b4n a4n array_k4
xs22 a4n v2p p1d p1db vdd vss tg
xs23 a4n v2p p1d p1db vdd vss tg
xs24 a4n vcm p2d p2db vdd vss tg
xs25 a4n vcm p2d p2db vdd vss tg
xs26 b4n vcm p1 p1b vdd vss tg
xs27 b4n s1n p2 p2b vdd vss tg
xs28 b4n s1n p2 p2b vdd vss tg

* CDS capacitors and summing-node shorts
xcep g1p e1p array_ce1
xcen g1n e1n array_ce1
xs29 e1p s1p p2 p2b vdd vss tg
xs30 e1p vcm p1 p1b vdd vss tg
xs31 s1p g1p p1 p1b vdd vss tg
xs32 e1n s1n p2 p2b vdd vss tg
xs33 e1n vcm p1 p1b vdd vss tg
xs34 s1n g1n p1 p1b vdd vss tg
.ends
