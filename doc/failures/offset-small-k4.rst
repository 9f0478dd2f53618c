Offset with seven-unit k1 and k4
================================

With k1 = k4 = 7 units, the offset bench gave a sigma of 1.49 mV over its 30 samples at tt, and
mean plus or minus three sigma reached -5.0 and 3.9 mV against the 3 mV limit. The output offset
is the mismatch of the gate charge left on S1 every period divided by C_k4, and eleven gate units
a side dump charge there. The PMOS half of each gate dominates, because pfet_01v8_lvt has twice
the threshold mismatch of its NMOS partner and cannot be shorter than 0.35 um.

k1 and k4 are now 14 units (C_A 59), and the top-plate switches to vcm, which only sample, use one
gate instead of two. The same 30 samples then gave a sigma of 0.92 mV and a band of -2.71 to
2.79 mV, before the top-plate change. design/budget.py predicts the offset from the gate areas
and the kit's threshold mismatch.
