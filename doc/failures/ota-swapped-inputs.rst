OTA inputs swapped in the loop bench
====================================

The first OTA loop bench put side p's summing node on the OTA's non-inverting input. The Tian
probe showed a phase of 180 deg at DC, a loop with positive feedback. Side p's summing node now
drives the inverting input (inn), the convention the integrators and the charge equations use.
