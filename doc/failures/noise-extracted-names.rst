Noise script blind to the extracted OTA
=======================================

In the CI run of ac942d9 the stretch row noise was not measured at any corner: design/noise.py
sums the thermal noise of OTA 1's devices from the .noise totals by the names they have on the
schematic (m.xi1.xota.DEVICE), and integrator 1 now runs as its flat extraction, where the same
devices are m.xi1.x0, m.xi1.x2 and so on. The script stopped with "no device of OTA 1 in the
noise totals", as it should rather than print a smaller figure.

Fix: the script reads the netlist the run was given (cells.spice in the run's folder). Where
integrator 1 holds an instance xota it keeps the schematic's names; where it is flat it takes the
devices with a terminal on one of the OTA's inner nets (xota_tail, xota_foldp, ...), 11 of them,
as many as the schematic's OTA. tests/test_noise.py covers both forms and the failures. Run over
the .noise results of that CI run, the mended script gave 189.3 (tt), 186.5 (ss_cold), 214.1
(ss_hot) and 214.4 uVrms (ff_hot).
