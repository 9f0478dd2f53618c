Noise counted twice
===================

The first noise estimate integrated the whole output noise of each held loop from .noise and
added the kT/C of every branch. It read 416 uVrms at tt. The held loop's noise contains the thermal
noise of the switch on-resistances, which is the kT/C already counted, the noise of the bench's
DC-path resistors and the OTA's flicker noise, which CDS removes.

design/noise.py now takes the integrated output noise of each OTA device from the per-device totals
of .noise, drops its flicker part, and refers the sampled OTA noise to the output through the charge
equations. The estimate is 210 uVrms at tt, with 93 uVrms of kT/C.
