OTA output common mode from the replica
=======================================

vcmref first came from a replica whose devices were scaled by width (1.5 um against the OTA's 10 um
fingers). The output common mode sat 25 mV from vcm, at the limit the loop benches enforce. Every
OTA device is now built from fingers identical to the replica's, and the error is 0.7 mV at tt and
at most 7.9 mV over the corners (ota bench).
