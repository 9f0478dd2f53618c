gleam-biquad output noise estimate from .noise and kT/C
.include benches/held.sp
.param sign=-1

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
set filetype=ascii

* each OTA in its integrating phase: integrator 1 in phi2, integrator 2 in phi1
* The probe sources serve only as the input that .noise requires.
alterparam phase=2
reset
noise v(v1p, v1n) vt1p dec 20 10k 10g 1
write totals1.raw
alterparam phase=1
reset
noise v(v2p, v2n) vt2p dec 20 10k 10g 1
write totals2.raw
.endc
.end
