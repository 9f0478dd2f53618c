Integrator 1's gain bench held to the schematic by its own load
===============================================================

The CI run of babe54f passed the filter's configuration (SIGNOFF PASS) and failed integrator 1's:
row integ1_dc_gain read 0.99641 to 1.00308 over the corners, inside its limits, and signoff still
failed it with "tg has no layout yet; met on the schematic".

Cause. The repair of F10 (failure note "Integrator 1's gain read away from integrator 2's sample")
loaded the bench with integrator 2's k5 branch on instances of the cell tg. tg is a cell of
signoff/integ1.toml, because integrator 1's schematic uses it, and it has no layout of its own, so
a bench that instantiates it holds its row to the schematic. Each landing's CI ran the whole
sign-off, but that repair landed with runs of the bench alone (signoff sim), which print the row
without the layout verdict.

Fix. The bench defines the two devices of cells/tg.sp under a name of its own (k5gate), as it
reads the clock generator and the bias as plain decks; tests/test_bench_gates.py holds the two
device lines equal to cells/tg.sp. signoff run signoff/integ1.toml then passed (SIGNOFF PASS), with
integ1_dc_gain 0.99641 (ff_hot) to 1.00308 (tt), the same values as before the change.
