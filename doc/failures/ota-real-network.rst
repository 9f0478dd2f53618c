OTA bandwidth on integrator 2's real network
============================================

With the block bench's networks rebuilt from the unit counts of integrator 2 (Review of the first
landing, F5), the OTA's crossover fell to 57.8 MHz at tt and 50.6 MHz at ss_hot, below the 55 MHz
of row ota_ugf; the old bench's lighter network had shown 66 to 131 MHz.

Fix: every OTA device grew from 13 to 16 fingers a side (tail 300 to 368 uA), which raises gm and
the slew current by 23 % while the load, set by the capacitor arrays, stays. The ota bench then gave
58.5 MHz at ss_hot, 59.8 MHz at ff_hot and 105.8 MHz at ss_cold, with settling of 31.2 ns at
ss_hot against 40 (signoff sim of the ota bench on the schematic, this issue's work). Power rises
by about 0.5 mW.
