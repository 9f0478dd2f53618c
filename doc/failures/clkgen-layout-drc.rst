Clock generator layout against the MIM keep-out
===============================================

The first drawn clock generator was clean in LVS but failed DRC (signoff run of
signoff/clkgen.toml with --only drc,lvs): KLayout's capm.2b_a and Magic's capm.11 at every
capacitor pin, li.5 at the end contacts of the source and drain strips, and via.5a at the
outputs' vias.

Causes: the capacitors' top plates came out to met3 pins 0.6 um from the met3 bottom plate, where
the kit keeps any other met3 1.2 um from a bottom plate and 1.34 um from capm, and the router could
run met3 as close. The li strips stopped at the diffusion edge, 0.06 um past the last contact
where li.5 asks 0.08 um. The output lines ended 0.07 um past their vias on both sides.

Fix: the pins stand 1.25 um clear of the sheet, the router keeps its met3 as far from it, li runs
0.05 um past each diffusion, and the output lines reach 0.165 um past their ends. Both decks were
then clean.
