OTA common mode after the scaling and the layout
================================================

The first scaling of the OTA multiplied every width by 1.25 at 13 fingers a side, and the layout
drew the devices in fingers of other widths again (the tail in 22 fingers of 8.125 um, the sinks in
6 of 3.575 um). The kit's models are binned by width, so neither matched the bias replica's
fingers any more, the fault already noted in "OTA output common mode from the replica". The
pm_ota bench stopped on its operating-point check at ss_cold on the extracted core: the output
common mode sat 28.2 mV from vcm against the 25 mV the loop benches allow (18.6 mV on the
schematic).

Fix: the OTA grew by finger count instead (16 a side), every tail, folding-source, pmos-cascode and
sink finger equal to the replica's, and the layout draws the schematic's fingers (the OTA widened
from 49.8 to 56.4 um, with an n tap between the cascodes and the tall source fingers for the
latch-up rule). The ota bench then gave an output common mode within 7.0 mV of vcm at ss_cold,
ss_hot and ff_hot, and pm_ota passed its check on the extracted core at ss_cold and ff_hot (signoff
sim, this issue's work).
