* flash4: analog top of hadal-flash. Ladder segment 16 (tap15 to VREFP), 15 slices
* (slice k holds segment k, tap k-1 to tap k, tap0 = VREFN; threshold k = VREFN + k LSB),
* one bootstrap driving the 15 VIN switch gates, the clock generator and the bias tree.
* Estimated wire loads (Cw*) stand for the phase, gate and input lines that run
* through a column of 15 slices (~300 um, ~0.15 fF/um on Metal2/3); they are estimates.
.subckt flash4 vin vrefp vrefn ibias clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clkd vdd vss
Xseg16 tap15 vrefp vss ladder_seg
Xboot vrefn az az_b vgate vdd vss bootstrap
Xclk clk az az_b aze aze_b cmp cmp_b lat clkd vdd vss clkgen
Xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15
+ ibl1 ibl2 ibl3 ibl4 ibl5 ibl6 ibl7 ibl8 ibl9 ibl10 ibl11 ibl12 ibl13 ibl14 ibl15 vdd vss biastree
Xs1 vin vgate vrefn tap1 az az_b aze aze_b cmp cmp_b lat ib1 ibl1 q1 vdd vss slice
Xs2 vin vgate tap1 tap2 az az_b aze aze_b cmp cmp_b lat ib2 ibl2 q2 vdd vss slice
Xs3 vin vgate tap2 tap3 az az_b aze aze_b cmp cmp_b lat ib3 ibl3 q3 vdd vss slice
Xs4 vin vgate tap3 tap4 az az_b aze aze_b cmp cmp_b lat ib4 ibl4 q4 vdd vss slice
Xs5 vin vgate tap4 tap5 az az_b aze aze_b cmp cmp_b lat ib5 ibl5 q5 vdd vss slice
Xs6 vin vgate tap5 tap6 az az_b aze aze_b cmp cmp_b lat ib6 ibl6 q6 vdd vss slice
Xs7 vin vgate tap6 tap7 az az_b aze aze_b cmp cmp_b lat ib7 ibl7 q7 vdd vss slice
Xs8 vin vgate tap7 tap8 az az_b aze aze_b cmp cmp_b lat ib8 ibl8 q8 vdd vss slice
Xs9 vin vgate tap8 tap9 az az_b aze aze_b cmp cmp_b lat ib9 ibl9 q9 vdd vss slice
Xs10 vin vgate tap9 tap10 az az_b aze aze_b cmp cmp_b lat ib10 ibl10 q10 vdd vss slice
Xs11 vin vgate tap10 tap11 az az_b aze aze_b cmp cmp_b lat ib11 ibl11 q11 vdd vss slice
Xs12 vin vgate tap11 tap12 az az_b aze aze_b cmp cmp_b lat ib12 ibl12 q12 vdd vss slice
Xs13 vin vgate tap12 tap13 az az_b aze aze_b cmp cmp_b lat ib13 ibl13 q13 vdd vss slice
Xs14 vin vgate tap13 tap14 az az_b aze aze_b cmp cmp_b lat ib14 ibl14 q14 vdd vss slice
Xs15 vin vgate tap14 tap15 az az_b aze aze_b cmp cmp_b lat ib15 ibl15 q15 vdd vss slice
* estimated wire loads of the lines through the column (estimates, see above)
Cwaz az vss 45f
Cwazb az_b vss 45f
Cwaze aze vss 45f
Cwazeb aze_b vss 45f
Cwcmp cmp vss 45f
Cwcmpb cmp_b vss 45f
Cwlat lat vss 45f
Cwvg vgate vss 45f
Cwvin vin vss 45f
* each SR latch starts resolved to q = 0, its StrongARM's outputs in the state that
* set it (R18; the drawn slice's extraction carries no initial condition of its own)
.ic v(q1)=0 v(xs1.qb)={vdd} v(q2)=0 v(xs2.qb)={vdd} v(q3)=0 v(xs3.qb)={vdd} v(q4)=0 v(xs4.qb)={vdd} v(q5)=0 v(xs5.qb)={vdd}
+ v(q6)=0 v(xs6.qb)={vdd} v(q7)=0 v(xs7.qb)={vdd} v(q8)=0 v(xs8.qb)={vdd} v(q9)=0 v(xs9.qb)={vdd} v(q10)=0 v(xs10.qb)={vdd}
+ v(q11)=0 v(xs11.qb)={vdd} v(q12)=0 v(xs12.qb)={vdd} v(q13)=0 v(xs13.qb)={vdd} v(q14)=0 v(xs14.qb)={vdd} v(q15)=0 v(xs15.qb)={vdd}
.ic v(xs1.sa_p)=0 v(xs1.sa_n)={vdd} v(xs2.sa_p)=0 v(xs2.sa_n)={vdd} v(xs3.sa_p)=0 v(xs3.sa_n)={vdd} v(xs4.sa_p)=0 v(xs4.sa_n)={vdd} v(xs5.sa_p)=0 v(xs5.sa_n)={vdd}
+ v(xs6.sa_p)=0 v(xs6.sa_n)={vdd} v(xs7.sa_p)=0 v(xs7.sa_n)={vdd} v(xs8.sa_p)=0 v(xs8.sa_n)={vdd} v(xs9.sa_p)=0 v(xs9.sa_n)={vdd} v(xs10.sa_p)=0 v(xs10.sa_n)={vdd}
+ v(xs11.sa_p)=0 v(xs11.sa_n)={vdd} v(xs12.sa_p)=0 v(xs12.sa_n)={vdd} v(xs13.sa_p)=0 v(xs13.sa_n)={vdd} v(xs14.sa_p)=0 v(xs14.sa_n)={vdd} v(xs15.sa_p)=0 v(xs15.sa_n)={vdd}
.ends flash4
