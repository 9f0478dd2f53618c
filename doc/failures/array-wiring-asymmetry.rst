Offset from the capacitor array's wiring
========================================

With integrator 1 extracted, the offset record at tt gave a 3 sigma band of -2.21 to +2.97 mV over
its 30 samples (sigma 0.86 mV), against -1.31 to +1.09 mV on the schematic (sigma 0.40 mV), and
0.91 mV of offset with mismatch turned off (signoff sim of the offset bench, the nominal run by
hand from its deck). A series source of 2 mV at the OTA's input moved the output by less than
0.1 mV on both netlists, so the OTA's own offset was not the cause. Magic's extraction of the
capacitor array alone showed the summing nodes coupled unevenly: g1p to b1n 21.2 fF against g1n to
b1p 0.5 fF, g1n to cmc 11.8 fF against g1p to cmc 0.3 fF. The buses ran in the order s1p s1n b1p
b1n b4p b4n g1p g1n cmc, so each net had a neighbour of the other side on one flank only, and the
rows mirrored about the array's middle took their tracks in reversed order, which kept g1p beside
b1n in both rows of a mirrored pair.

Fix: each band of buses mirrors side p onto side n about its middle (rtp b4p b1p s1p g1p cmc g1n
s1n b1n b4n rtn), and the row mirrored about the array's middle takes its twin's track order upside
down with p and n swapped. g1p to b1n and g1n to b1p are now 10.4 and 10.7 fF, g1p to cmc and g1n
to cmc 14.3 and 18.1 fF in the whole integrator (the rest from the switch block and the channel),
and the offset with mismatch turned off fell to 0.002 mV (signoff sim of the offset bench with
--samples 0 at tt).

Over the 30 fixed-seed samples at tt the 3 sigma band is now -1.53 to +1.68 mV (sigma 0.535 mV;
signoff sim of the offset bench at tt, run y_offset_tt, with the OTA as now drawn). The band that
the README's table shows is that of its own run. What is left of the two sides' difference is the
switch block's coupling to cmc (3.26 fF on g1p against 0.25 fF on g1n) and the OTA's vbn line near
g1p (3.1 against 0.78 fF).
