* steady supply, vcm and clock, and the filter powered up
vvdd vdd 0 {vdd}
vvcm vcmsrc 0 {vdd/2}

* 10 MHz bench clock with 200 ps edges; phi1 while clk is high
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p 49.8n 100n)

* power-down pin held low
vpd pd 0 0
