OTA cascode bias
================

- A vbcn of 0.75 V put the sinks in triode, with 4 mV across them and the output common mode
  lost. vbcn was raised to about 1.05 V.
- Cascode biases taken from single long-channel diodes let the sink drain move from 0.19 to
  0.42 V over the corners, which left 0.26 V of low-side swing at ss_hot. vbcn and vbcp now come
  from a cascode finger stacked on a device in triode, which holds the sink drain between 0.23 and
  0.31 V.
- With its folding sources near triode and short cascodes the OTA first gave 59 dB. The bias now
  leaves the sources more headroom, their L is 0.75 um and the NMOS cascodes' L is 1 um, for 64 to
  66 dB over the corners.
