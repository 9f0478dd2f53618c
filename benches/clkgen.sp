clkgen testbench

* power the generator from the corner supply
vvdd vdd 0 {vdd}

* drive the 10 MHz bench clock, 200 ps edges, through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 5n 200p 200p 49.8n 100n)
rclk clksrc clk 50

* hold the switch channels at vdd/2
vvcm vcmsrc 0 {vdd/2}
rvcm vcmsrc vcm 10
rswa vcm swa 10
rswb vcm swb 10

* place the generator
xdut clk 0 p1 p1b p1d p1db p2 p2b p2d p2db pa pab vdd 0 clkgen

* add the estimated wiring of each phase line
cw_p1 p1 0 50f
cw_p1b p1b 0 50f
cw_p1d p1d 0 50f
cw_p1db p1db 0 50f
cw_p2 p2 0 50f
cw_p2b p2b 0 50f
cw_p2d p2d 0 50f
cw_p2db p2db 0 50f
cw_pa pa 0 30f
cw_pab pab 0 30f

* the switch gates: the two devices of cells/tg.sp (tests/test_bench_gates.py holds them equal)
* under a name of the bench's own, because an instance of the cell tg, which has no layout, would
* hold the clock generator's rows to its schematic
.subckt loadgate a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* load each early phase with 32 switches, above the 28 of the filter and the ADC on p1 and p2
xsw_p1_01 swa swb p1 p1b vdd 0 loadgate
xsw_p1_02 swa swb p1 p1b vdd 0 loadgate
xsw_p1_03 swa swb p1 p1b vdd 0 loadgate
xsw_p1_04 swa swb p1 p1b vdd 0 loadgate
xsw_p1_05 swa swb p1 p1b vdd 0 loadgate
xsw_p1_06 swa swb p1 p1b vdd 0 loadgate
xsw_p1_07 swa swb p1 p1b vdd 0 loadgate
xsw_p1_08 swa swb p1 p1b vdd 0 loadgate
xsw_p1_09 swa swb p1 p1b vdd 0 loadgate
xsw_p1_10 swa swb p1 p1b vdd 0 loadgate
xsw_p1_11 swa swb p1 p1b vdd 0 loadgate
xsw_p1_12 swa swb p1 p1b vdd 0 loadgate
xsw_p1_13 swa swb p1 p1b vdd 0 loadgate
xsw_p1_14 swa swb p1 p1b vdd 0 loadgate
xsw_p1_15 swa swb p1 p1b vdd 0 loadgate
xsw_p1_16 swa swb p1 p1b vdd 0 loadgate
xsw_p1_17 swa swb p1 p1b vdd 0 loadgate
xsw_p1_18 swa swb p1 p1b vdd 0 loadgate
xsw_p1_19 swa swb p1 p1b vdd 0 loadgate
xsw_p1_20 swa swb p1 p1b vdd 0 loadgate
xsw_p1_21 swa swb p1 p1b vdd 0 loadgate
xsw_p1_22 swa swb p1 p1b vdd 0 loadgate
xsw_p1_23 swa swb p1 p1b vdd 0 loadgate
xsw_p1_24 swa swb p1 p1b vdd 0 loadgate
xsw_p1_25 swa swb p1 p1b vdd 0 loadgate
xsw_p1_26 swa swb p1 p1b vdd 0 loadgate
xsw_p1_27 swa swb p1 p1b vdd 0 loadgate
xsw_p1_28 swa swb p1 p1b vdd 0 loadgate
xsw_p1_29 swa swb p1 p1b vdd 0 loadgate
xsw_p1_30 swa swb p1 p1b vdd 0 loadgate
xsw_p1_31 swa swb p1 p1b vdd 0 loadgate
xsw_p1_32 swa swb p1 p1b vdd 0 loadgate

* load with 32 switches on early phi2
xsw_p2_01 swa swb p2 p2b vdd 0 loadgate
xsw_p2_02 swa swb p2 p2b vdd 0 loadgate
xsw_p2_03 swa swb p2 p2b vdd 0 loadgate
xsw_p2_04 swa swb p2 p2b vdd 0 loadgate
xsw_p2_05 swa swb p2 p2b vdd 0 loadgate
xsw_p2_06 swa swb p2 p2b vdd 0 loadgate
xsw_p2_07 swa swb p2 p2b vdd 0 loadgate
xsw_p2_08 swa swb p2 p2b vdd 0 loadgate
xsw_p2_09 swa swb p2 p2b vdd 0 loadgate
xsw_p2_10 swa swb p2 p2b vdd 0 loadgate
xsw_p2_11 swa swb p2 p2b vdd 0 loadgate
xsw_p2_12 swa swb p2 p2b vdd 0 loadgate
xsw_p2_13 swa swb p2 p2b vdd 0 loadgate
xsw_p2_14 swa swb p2 p2b vdd 0 loadgate
xsw_p2_15 swa swb p2 p2b vdd 0 loadgate
xsw_p2_16 swa swb p2 p2b vdd 0 loadgate
xsw_p2_17 swa swb p2 p2b vdd 0 loadgate
xsw_p2_18 swa swb p2 p2b vdd 0 loadgate
xsw_p2_19 swa swb p2 p2b vdd 0 loadgate
xsw_p2_20 swa swb p2 p2b vdd 0 loadgate
xsw_p2_21 swa swb p2 p2b vdd 0 loadgate
xsw_p2_22 swa swb p2 p2b vdd 0 loadgate
xsw_p2_23 swa swb p2 p2b vdd 0 loadgate
xsw_p2_24 swa swb p2 p2b vdd 0 loadgate
xsw_p2_25 swa swb p2 p2b vdd 0 loadgate
xsw_p2_26 swa swb p2 p2b vdd 0 loadgate
xsw_p2_27 swa swb p2 p2b vdd 0 loadgate
xsw_p2_28 swa swb p2 p2b vdd 0 loadgate
xsw_p2_29 swa swb p2 p2b vdd 0 loadgate
xsw_p2_30 swa swb p2 p2b vdd 0 loadgate
xsw_p2_31 swa swb p2 p2b vdd 0 loadgate
xsw_p2_32 swa swb p2 p2b vdd 0 loadgate

* load each delayed phase with 20 switches, above the 16 of the filter on p1d and p2d
xsw_p1d_01 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_02 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_03 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_04 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_05 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_06 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_07 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_08 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_09 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_10 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_11 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_12 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_13 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_14 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_15 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_16 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_17 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_18 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_19 swa swb p1d p1db vdd 0 loadgate
xsw_p1d_20 swa swb p1d p1db vdd 0 loadgate

* load with 20 switches on delayed phi2
xsw_p2d_01 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_02 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_03 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_04 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_05 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_06 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_07 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_08 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_09 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_10 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_11 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_12 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_13 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_14 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_15 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_16 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_17 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_18 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_19 swa swb p2d p2db vdd 0 loadgate
xsw_p2d_20 swa swb p2d p2db vdd 0 loadgate

* load the ADC phase with the ADC's two sampling gates
xsw_pa_1 swa swb pa pab vdd 0 loadgate
xsw_pa_2 swa swb pa pab vdd 0 loadgate

.control
save vdd vvdd#branch clk p1 p1b p1d p1db p2 p2b p2d p2db pa pab
tran 25p 230n

* set the crossing levels
let vh = 0.5 * v(vdd)[0]
let vlo = 0.1 * v(vdd)[0]
let vhi = 0.9 * v(vdd)[0]

* find the mid-rail crossings of the second period
meas tran tr_clk when v(clk)=$&vh rise=1 td=100n
meas tran tf_clk when v(clk)=$&vh fall=1 td=100n
meas tran tr_p1 when v(p1)=$&vh rise=1 td=100n
meas tran tf_p1 when v(p1)=$&vh fall=1 td=100n
meas tran tr_p1b when v(p1b)=$&vh rise=1 td=100n
meas tran tf_p1b when v(p1b)=$&vh fall=1 td=100n
meas tran tr_p1d when v(p1d)=$&vh rise=1 td=100n
meas tran tf_p1d when v(p1d)=$&vh fall=1 td=100n
meas tran tr_p1db when v(p1db)=$&vh rise=1 td=100n
meas tran tf_p1db when v(p1db)=$&vh fall=1 td=100n
meas tran tr_p2 when v(p2)=$&vh rise=1 td=100n
meas tran tf_p2 when v(p2)=$&vh fall=1 td=100n
meas tran tf2_p2 when v(p2)=$&vh fall=2 td=100n
meas tran tr_p2b when v(p2b)=$&vh rise=1 td=100n
meas tran tf_p2b when v(p2b)=$&vh fall=1 td=100n
meas tran tr_p2d when v(p2d)=$&vh rise=1 td=100n
meas tran tf_p2d when v(p2d)=$&vh fall=1 td=100n
meas tran tr_p2db when v(p2db)=$&vh rise=1 td=100n
meas tran tf_p2db when v(p2db)=$&vh fall=1 td=100n
meas tran tr_pa when v(pa)=$&vh rise=1 td=100n
meas tran tf_pa when v(pa)=$&vh fall=1 td=100n
meas tran tr_pab when v(pab)=$&vh rise=1 td=100n
meas tran tf_pab when v(pab)=$&vh fall=1 td=100n

* time p1 from the bench clock; phi1 runs while clk is high
meas tran tr_p1c when v(p1)=$&vh rise=1 td=$&tr_clk
meas tran tf_p1c when v(p1)=$&vh fall=1 td=$&tf_clk

* measure the 10 to 90 % edges
meas tran er_p1 trig v(p1) val=$&vlo rise=1 td=100n targ v(p1) val=$&vhi rise=1 td=100n
meas tran ef_p1 trig v(p1) val=$&vhi fall=1 td=100n targ v(p1) val=$&vlo fall=1 td=100n
meas tran er_p1b trig v(p1b) val=$&vlo rise=1 td=100n targ v(p1b) val=$&vhi rise=1 td=100n
meas tran ef_p1b trig v(p1b) val=$&vhi fall=1 td=100n targ v(p1b) val=$&vlo fall=1 td=100n
meas tran er_p1d trig v(p1d) val=$&vlo rise=1 td=100n targ v(p1d) val=$&vhi rise=1 td=100n
meas tran ef_p1d trig v(p1d) val=$&vhi fall=1 td=100n targ v(p1d) val=$&vlo fall=1 td=100n
meas tran er_p1db trig v(p1db) val=$&vlo rise=1 td=100n targ v(p1db) val=$&vhi rise=1 td=100n
meas tran ef_p1db trig v(p1db) val=$&vhi fall=1 td=100n targ v(p1db) val=$&vlo fall=1 td=100n
meas tran er_p2 trig v(p2) val=$&vlo rise=1 td=100n targ v(p2) val=$&vhi rise=1 td=100n
meas tran ef_p2 trig v(p2) val=$&vhi fall=1 td=100n targ v(p2) val=$&vlo fall=1 td=100n
meas tran er_p2b trig v(p2b) val=$&vlo rise=1 td=100n targ v(p2b) val=$&vhi rise=1 td=100n
meas tran ef_p2b trig v(p2b) val=$&vhi fall=1 td=100n targ v(p2b) val=$&vlo fall=1 td=100n
meas tran er_p2d trig v(p2d) val=$&vlo rise=1 td=100n targ v(p2d) val=$&vhi rise=1 td=100n
meas tran ef_p2d trig v(p2d) val=$&vhi fall=1 td=100n targ v(p2d) val=$&vlo fall=1 td=100n
meas tran er_p2db trig v(p2db) val=$&vlo rise=1 td=100n targ v(p2db) val=$&vhi rise=1 td=100n
meas tran ef_p2db trig v(p2db) val=$&vhi fall=1 td=100n targ v(p2db) val=$&vlo fall=1 td=100n
meas tran er_pa trig v(pa) val=$&vlo rise=1 td=100n targ v(pa) val=$&vhi rise=1 td=100n
meas tran ef_pa trig v(pa) val=$&vhi fall=1 td=100n targ v(pa) val=$&vlo fall=1 td=100n
meas tran er_pab trig v(pab) val=$&vlo rise=1 td=100n targ v(pab) val=$&vhi rise=1 td=100n
meas tran ef_pab trig v(pab) val=$&vhi fall=1 td=100n targ v(pab) val=$&vlo fall=1 td=100n

* average the supply power over two whole periods
let psup = -v(vdd) * i(vvdd)
meas tran pavg avg psup from=25n to=225n

* stop before printing if any measure found nothing
let missing = 0
foreach name tr_clk tf_clk tr_p1c tf_p1c tr_p1 tf_p1 tr_p1b tf_p1b tr_p1d tf_p1d tr_p1db tf_p1db tr_p2 tf_p2 tf2_p2 tr_p2b tf_p2b tr_p2d tf_p2d tr_p2db tf_p2db tr_pa tf_pa tr_pab tf_pab er_p1 ef_p1 er_p1b ef_p1b er_p1d ef_p1d er_p1db ef_p1db er_p2 ef_p2 er_p2b ef_p2b er_p2d ef_p2d er_p2db ef_p2db er_pa ef_pa er_pab ef_pab pavg
  let missing = missing + 1
  if length($name) > 0
    let missing = missing - 1
  end
end
if missing > 0
  echo "clkgen bench: $&missing measures failed"
  quit 1
end

* derive and print the figures
let gap12_ns = (tr_p2 - tf_p1d) * 1e9
let gap21_ns = (tr_p1 - tf_p2d) * 1e9
let gap12b_ns = (tf_p2b - tr_p1db) * 1e9
let gap21b_ns = (tf_p1b - tr_p2db) * 1e9

* gather signed figures by index: compose reads "a -b" as a subtraction and merges the two
let gaps = vector(4)
let gaps[0] = gap12_ns
let gaps[1] = gap21_ns
let gaps[2] = gap12b_ns
let gaps[3] = gap21b_ns
let gap_min_ns = vecmin(gaps)
let lag1_ns = (tf_p1d - tf_p1) * 1e9
let lag2_ns = (tf_p2d - tf_p2) * 1e9
let high1_ns = (tf_p1 - tr_p1) * 1e9
let high2_ns = (tf2_p2 - tr_p2) * 1e9
let p1_rise_ns = (tr_p1c - tr_clk) * 1e9
let p1_fall_ns = (tf_p1c - tf_clk) * 1e9
let adc_lead_ns = (tf_p1 - tf_pa) * 1e9
let adc_gap_ns = min(tr_pa - tf_p2, tr_p2 - tf_pa) * 1e9
compose edges values $&er_p1 $&ef_p1 $&er_p1b $&ef_p1b $&er_p1d $&ef_p1d $&er_p1db $&ef_p1db $&er_p2 $&ef_p2 $&er_p2b $&ef_p2b $&er_p2d $&ef_p2d $&er_p2db $&ef_p2db $&er_pa $&ef_pa $&er_pab $&ef_pab
let edge_ns = vecmax(edges) * 1e9
let skews = vector(10)
let skews[0] = tr_p1 - tf_p1b
let skews[1] = tf_p1 - tr_p1b
let skews[2] = tr_p1d - tf_p1db
let skews[3] = tf_p1d - tr_p1db
let skews[4] = tr_p2 - tf_p2b
let skews[5] = tf_p2 - tr_p2b
let skews[6] = tr_p2d - tf_p2db
let skews[7] = tf_p2d - tr_p2db
let skews[8] = tr_pa - tf_pab
let skews[9] = tf_pa - tr_pab
let skew_ns = vecmax(abs(skews)) * 1e9
let p_uw = pavg * 1e6
print gap12_ns gap21_ns gap12b_ns gap21b_ns gap_min_ns lag1_ns lag2_ns high1_ns high2_ns p1_rise_ns p1_fall_ns adc_lead_ns adc_gap_ns edge_ns skew_ns p_uw
quit 0
.endc

.end
