* transmission gate
.subckt tg a b on onb vdd vss
* nmos at the lvt minimum length: lowest on-resistance and channel charge
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pmos at 0.35 um, the shortest pfet_01v8_lvt the kit models; twice the width for similar conductance
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
