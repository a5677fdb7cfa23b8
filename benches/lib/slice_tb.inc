* Fixture of the slice benches (offset, overdrive, az_op): one full slice at tap 8
* (xs8), its phases from clkgen, its VIN switch gate from bootstrap and its bias from
* biastree, each loaded as in the converter by 14 slice_load instances and the same
* estimated wire loads as flash4. The full 16-segment ladder (segment 8 inside the slice)
* between VREFN and VREFP. Bench sources: supply, references through 5 ohm, the 50 uA
* bias current, the 250 MHz clock through 50 ohm with 50 ps edges (rising at 0.2 ns).
* The including deck drives node vin through its own 50 ohm source.
.include $ROOT/spice/slice_load.spice
.param tclk = {1/fclk}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrp vrps 0 {vrefp}
Rrp vrps vrefp 5
Vrn vrns 0 {vrefn}
Rrn vrns vrefn 5
Vbs bsup 0 {vdd}
Ibias bsup ibias {ibias}
Vck clks 0 PULSE(0 {vdd} 0.2n 50p 50p {tclk/2 - 50p} {tclk})
Rck clks clk 50
Xclk clk az az_b aze aze_b cmp cmp_b lat clkd vdd vss clkgen
Cclkd clkd vss 20f
Xboot vin az az_b vgate vdd vss bootstrap
Xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15
+ ibl1 ibl2 ibl3 ibl4 ibl5 ibl6 ibl7 ibl8 ibl9 ibl10 ibl11 ibl12 ibl13 ibl14 ibl15 vdd vss biastree
Xl1 vrefn t1 vss ladder_seg
Xl2 t1 t2 vss ladder_seg
Xl3 t2 t3 vss ladder_seg
Xl4 t3 t4 vss ladder_seg
Xl5 t4 t5 vss ladder_seg
Xl6 t5 t6 vss ladder_seg
Xl7 t6 t7 vss ladder_seg
Xl9 t8 t9 vss ladder_seg
Xl10 t9 t10 vss ladder_seg
Xl11 t10 t11 vss ladder_seg
Xl12 t11 t12 vss ladder_seg
Xl13 t12 t13 vss ladder_seg
Xl14 t13 t14 vss ladder_seg
Xl15 t14 t15 vss ladder_seg
Xl16 t15 vrefp vss ladder_seg
Xs8 vin vgate t7 t8 az az_b aze aze_b cmp cmp_b lat ib8 ibl8 q vdd vss slice
Xd1 vin vgate t1 az az_b aze aze_b cmp cmp_b lat ib1 ibl1 vdd vss slice_load
Xd2 vin vgate t2 az az_b aze aze_b cmp cmp_b lat ib2 ibl2 vdd vss slice_load
Xd3 vin vgate t3 az az_b aze aze_b cmp cmp_b lat ib3 ibl3 vdd vss slice_load
Xd4 vin vgate t4 az az_b aze aze_b cmp cmp_b lat ib4 ibl4 vdd vss slice_load
Xd5 vin vgate t5 az az_b aze aze_b cmp cmp_b lat ib5 ibl5 vdd vss slice_load
Xd6 vin vgate t6 az az_b aze aze_b cmp cmp_b lat ib6 ibl6 vdd vss slice_load
Xd7 vin vgate t7 az az_b aze aze_b cmp cmp_b lat ib7 ibl7 vdd vss slice_load
Xd9 vin vgate t9 az az_b aze aze_b cmp cmp_b lat ib9 ibl9 vdd vss slice_load
Xd10 vin vgate t10 az az_b aze aze_b cmp cmp_b lat ib10 ibl10 vdd vss slice_load
Xd11 vin vgate t11 az az_b aze aze_b cmp cmp_b lat ib11 ibl11 vdd vss slice_load
Xd12 vin vgate t12 az az_b aze aze_b cmp cmp_b lat ib12 ibl12 vdd vss slice_load
Xd13 vin vgate t13 az az_b aze aze_b cmp cmp_b lat ib13 ibl13 vdd vss slice_load
Xd14 vin vgate t14 az az_b aze aze_b cmp cmp_b lat ib14 ibl14 vdd vss slice_load
Xd15 vin vgate t15 az az_b aze aze_b cmp cmp_b lat ib15 ibl15 vdd vss slice_load
* estimated wire loads of the lines through the column, as in flash4
Cwaz az vss 45f
Cwazb az_b vss 45f
Cwaze aze vss 45f
Cwazeb aze_b vss 45f
Cwcmp cmp vss 45f
Cwcmpb cmp_b vss 45f
Cwlat lat vss 45f
Cwvg vgate vss 45f
Cwvin vin vss 45f
* defined start of the slice under test: its preamp gates float at t = 0 (cmp), and
* with mismatch the operating point at ss_cold fails without a level for them; the
* first auto-zero sets them
.ic v(xs8.inp)=0.85 v(xs8.inn)=0.85
