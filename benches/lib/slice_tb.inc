* Fixture of the slice benches (offset, overdrive, az_op): the converter's analog column
* with the slice under test at tap 8 (xs8, output q) among the 14 other slices as they
* sit in flash4, each a full slice on its own ladder segment (qd1 to qd15 are their
* outputs). The load slices share VIN, vgate, the phases, the bias tree and the ladder
* with xs8, so the charge that they push into VIN and their taps is the converter's own
* (the earlier reduced load slices drew three times a real slice's current from VIN
* during auto-zero). Bench sources: supply, references through 1 ohm, the 50 uA bias
* current, the 250 MHz clock through 50 ohm with 50 ps edges (rising at 0.2 ns). The
* including deck drives node vin through its own 50 ohm source.
.param tclk = {1/fclk}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrp vrps 0 {vrefp}
Rrp vrps vrefp 1
Vrn vrns 0 {vrefn}
Rrn vrns vrefn 1
Vbs bsup 0 {vdd}
Ibias bsup ibias {ibias}
Vck clks 0 PULSE(0 {vdd} 0.2n 50p 50p {tclk/2 - 50p} {tclk})
Rck clks clk 50
Xclk clk az az_b aze aze_b cmp cmp_b lat clkd vdd vss clkgen
* clkgen's held ramp level vh has no value at t = 0 (it is set in each clk-high half):
* start it at its reset level, VDD, so that the first conversion starts in cmp with lat
* high, as the benches' phase reference expects (left floating, ss_cold seeds started
* with lat low)
.ic v(xclk.vh)={vdd}
Cclkd clkd vss 20f
Xboot vrefn az az_b vgate vdd vss bootstrap
Xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15
+ ibl1 ibl2 ibl3 ibl4 ibl5 ibl6 ibl7 ibl8 ibl9 ibl10 ibl11 ibl12 ibl13 ibl14 ibl15 vdd vss biastree
Xl16 t15 vrefp vss ladder_seg
Xs8 vin vgate t7 t8 az az_b aze aze_b cmp cmp_b lat ib8 ibl8 q vdd vss slice
Xd1 vin vgate vrefn t1 az az_b aze aze_b cmp cmp_b lat ib1 ibl1 qd1 vdd vss slice
Xd2 vin vgate t1 t2 az az_b aze aze_b cmp cmp_b lat ib2 ibl2 qd2 vdd vss slice
Xd3 vin vgate t2 t3 az az_b aze aze_b cmp cmp_b lat ib3 ibl3 qd3 vdd vss slice
Xd4 vin vgate t3 t4 az az_b aze aze_b cmp cmp_b lat ib4 ibl4 qd4 vdd vss slice
Xd5 vin vgate t4 t5 az az_b aze aze_b cmp cmp_b lat ib5 ibl5 qd5 vdd vss slice
Xd6 vin vgate t5 t6 az az_b aze aze_b cmp cmp_b lat ib6 ibl6 qd6 vdd vss slice
Xd7 vin vgate t6 t7 az az_b aze aze_b cmp cmp_b lat ib7 ibl7 qd7 vdd vss slice
Xd9 vin vgate t8 t9 az az_b aze aze_b cmp cmp_b lat ib9 ibl9 qd9 vdd vss slice
Xd10 vin vgate t9 t10 az az_b aze aze_b cmp cmp_b lat ib10 ibl10 qd10 vdd vss slice
Xd11 vin vgate t10 t11 az az_b aze aze_b cmp cmp_b lat ib11 ibl11 qd11 vdd vss slice
Xd12 vin vgate t11 t12 az az_b aze aze_b cmp cmp_b lat ib12 ibl12 qd12 vdd vss slice
Xd13 vin vgate t12 t13 az az_b aze aze_b cmp cmp_b lat ib13 ibl13 qd13 vdd vss slice
Xd14 vin vgate t13 t14 az az_b aze aze_b cmp cmp_b lat ib14 ibl14 qd14 vdd vss slice
Xd15 vin vgate t14 t15 az az_b aze aze_b cmp cmp_b lat ib15 ibl15 qd15 vdd vss slice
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
* each SR latch starts resolved to q = 0 (the drawn slice's extraction carries no
* initial condition of its own), with its StrongARM's outputs at the state that
* set it: at t = 0 lat is high and each StrongARM is regenerating, which at ss_cold
* left some mismatch seeds with no operating point (offset at ss_cold, 2 of 30 seeds)
.ic v(q)=0 v(xs8.qb)={vdd} v(qd1)=0 v(xd1.qb)={vdd} v(qd2)=0 v(xd2.qb)={vdd} v(qd3)=0 v(xd3.qb)={vdd} v(qd4)=0 v(xd4.qb)={vdd}
+ v(qd5)=0 v(xd5.qb)={vdd} v(qd6)=0 v(xd6.qb)={vdd} v(qd7)=0 v(xd7.qb)={vdd} v(qd9)=0 v(xd9.qb)={vdd} v(qd10)=0 v(xd10.qb)={vdd}
+ v(qd11)=0 v(xd11.qb)={vdd} v(qd12)=0 v(xd12.qb)={vdd} v(qd13)=0 v(xd13.qb)={vdd} v(qd14)=0 v(xd14.qb)={vdd} v(qd15)=0 v(xd15.qb)={vdd}
.ic v(xs8.sa_p)=0 v(xs8.sa_n)={vdd}
+ v(xd1.sa_p)=0 v(xd1.sa_n)={vdd} v(xd2.sa_p)=0 v(xd2.sa_n)={vdd} v(xd3.sa_p)=0 v(xd3.sa_n)={vdd} v(xd4.sa_p)=0 v(xd4.sa_n)={vdd} v(xd5.sa_p)=0 v(xd5.sa_n)={vdd}
+ v(xd6.sa_p)=0 v(xd6.sa_n)={vdd} v(xd7.sa_p)=0 v(xd7.sa_n)={vdd} v(xd9.sa_p)=0 v(xd9.sa_n)={vdd} v(xd10.sa_p)=0 v(xd10.sa_n)={vdd} v(xd11.sa_p)=0 v(xd11.sa_n)={vdd}
+ v(xd12.sa_p)=0 v(xd12.sa_n)={vdd} v(xd13.sa_p)=0 v(xd13.sa_n)={vdd} v(xd14.sa_p)=0 v(xd14.sa_n)={vdd} v(xd15.sa_p)=0 v(xd15.sa_n)={vdd}
* defined start: the preamp gates float at t = 0 (cmp), and with mismatch the operating
* point at ss_cold fails without a level for them; the first auto-zero sets them. inp
* sits 40 mV above inn, the side the SR latch's q = 0 stands for, so that each StrongARM,
* evaluating at t = 0, has one solution (equal levels failed a seed at ss_cold).
.ic v(xs8.inp)=0.82 v(xs8.inn)=0.78
.ic v(xd1.inp)=0.82 v(xd1.inn)=0.78 v(xd2.inp)=0.82 v(xd2.inn)=0.78 v(xd3.inp)=0.82 v(xd3.inn)=0.78 v(xd4.inp)=0.82 v(xd4.inn)=0.78
+ v(xd5.inp)=0.82 v(xd5.inn)=0.78 v(xd6.inp)=0.82 v(xd6.inn)=0.78 v(xd7.inp)=0.82 v(xd7.inn)=0.78 v(xd9.inp)=0.82 v(xd9.inn)=0.78
+ v(xd10.inp)=0.82 v(xd10.inn)=0.78 v(xd11.inp)=0.82 v(xd11.inn)=0.78 v(xd12.inp)=0.82 v(xd12.inn)=0.78 v(xd13.inp)=0.82 v(xd13.inn)=0.78
+ v(xd14.inp)=0.82 v(xd14.inn)=0.78 v(xd15.inp)=0.82 v(xd15.inn)=0.78
