OTA tail headroom at ss_cold
============================

With an input pair of L = 0.25 um the tail kept only 105 mV above its saturation voltage at ss_cold
(1.71 V, -40 C). An L of 0.35 um lowers the pair's VGS and a wider tail lowers its saturation
voltage, which gives 123 mV at ss_cold (ota bench).
