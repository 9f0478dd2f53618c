Model bench fit taken through the start-up
==========================================

The model bench fits a second-order H(z) to the filter's samples of an input-step record. Its first
run at the four corners (signoff sim of the model bench, before the CI run of 805626e) fitted from
sample 3 and gave the transistors' fc as 501.43 kHz at ss_hot and 501.65 kHz at ff_hot, 0.5 %
above the f3db record's 498.78 and 498.56 kHz, with residuals of 0.14 and 0.17 mV against 0.035 mV
at tt. The record starts from an initial condition, and at the hot corners the output moves by
0.6 mV over its first three samples with dynamics of its own (bias and common-mode settling), which
the second-order fit bent its poles to follow.

Fitted from sample 5 on the same records, the corners gave 498.33 to 499.52 kHz, within 0.2 % of
the f3db record, with residuals of 0.015 to 0.062 mV. The fit now starts at sample 5, and the
first step comes after four samples (benches/model_step.sp, model/bench.py).
