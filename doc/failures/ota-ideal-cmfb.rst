Ideal common-mode feedback around the OTA
=========================================

A scratch test that closed the common-mode loop with an ideal, zero-delay CMFB oscillated near
2 GHz and pulled vbcn by 60 mV. With the real switched-capacitor CMFB the loop shows no oscillation
and the bias lines stay flat within 0.2 mV. Every bench uses the real CMFB cell; none closes the
common-mode loop with an ideal element.
