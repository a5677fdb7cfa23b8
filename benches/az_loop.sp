* az_loop: stability of the preamplifier's unity-feedback loop during auto-zero (R8).
* The loop of one slice in az: preamp, the two feedback switches (tgate_fb, closed),
* C+ and C- with their bottom plates on VIN (through the VIN switch pair, the NMOS's gate
* at the level the bootstrap holds in az) and on tap 8 (through two tgates), the
* StrongARM load in precharge and its SR latch. Both feedback paths are broken by
* DC-closed probes driven in anti-phase; Tian's method (benches/lib/tian_pm.inc)
* gives the loop gain. The preamp is biased by the bias tree (its other 14 branches
* loaded as the slices load them), and the VIN switch's gate sits at the level the
* bootstrap holds in az at this corner, read from a short transient of clkgen and
* bootstrap loaded with 15 switch gates (R23). Schematic figures.
.param vtap = {vrefn + 8*(vrefp - vrefn)/16}
Vdd vdd 0 {vdd}
Vss vss 0 0
.param tclk = {1/fclk}
.csparam vhalf = {vdd/2}
.csparam tstopb = {3*tclk + 0.2n}
.options method=trap reltol=1e-3

* bias tree from the bench's 50 uA, branch 8 to the preamp
Vbs bsup 0 {vdd}
Ibias bsup ibias {ibias}
Xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib ib9 ib10 ib11 ib12 ib13 ib14 ib15
+ ibl1 ibl2 ibl3 ibl4 ibl5 ibl6 ibl7 ibl ibl9 ibl10 ibl11 ibl12 ibl13 ibl14 ibl15 vdd vss biastree
XMib1 ib1 ib1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib2 ib2 ib2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib3 ib3 ib3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib4 ib4 ib4 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib5 ib5 ib5 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib6 ib6 ib6 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib7 ib7 ib7 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib9 ib9 ib9 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib10 ib10 ib10 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib11 ib11 ib11 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib12 ib12 ib12 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib13 ib13 ib13 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib14 ib14 ib14 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib15 ib15 ib15 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMil1 ibl1 ibl1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil2 ibl2 ibl2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil3 ibl3 ibl3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil4 ibl4 ibl4 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil5 ibl5 ibl5 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil6 ibl6 ibl6 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil7 ibl7 ibl7 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil9 ibl9 ibl9 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil10 ibl10 ibl10 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil11 ibl11 ibl11 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil12 ibl12 ibl12 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil13 ibl13 ibl13 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil14 ibl14 ibl14 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMil15 ibl15 ibl15 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bootstrap level in az: clkgen and bootstrap with 15 VIN switch gates and the 15
* dummies on C-'s bottom plates on vgb
Vrn vrefn 0 {vrefn}
Vck clks 0 PULSE(0 {vdd} 0.2n 50p 50p {tclk/2 - 50p} {tclk})
Rck clks clk 50
Xclk clk az az_b aze aze_b cmp cmp_b lat clkd vdd vss clkgen
* clkgen's held ramp level starts at its reset level (it has no value at t = 0; left
* floating, the operating point failed at ss_cold)
.ic v(xclk.vh)={vdd}
Xboot vrefn az az_b vgb vdd vss bootstrap
XMg1 sw1 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg2 sw2 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg3 sw3 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg4 sw4 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg5 sw5 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg6 sw6 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg7 sw7 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg8 sw8 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg9 sw9 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg10 sw10 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg11 sw11 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg12 sw12 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg13 sw13 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg14 sw14 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMg15 sw15 vgb vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd1 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd2 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd3 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd4 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd5 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd6 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd7 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd8 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd9 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd10 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd11 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd12 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd13 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd14 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgd15 taps vgb taps vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cwvg vgb vss 45f
* VIN through 50 ohm, the tap from a source of the ladder's impedance (~400 ohm at tap 8)
Vvin vins 0 {vtap}
Rvin vins vin 50
Vtp taps 0 {vtap}
Rtp taps tap 400
Vg vgate 0 {vrefn + vdd}
XMs xp vgate vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsp xp vss vin vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMsd xn vgate xn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMspd xn vss xn vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xtna xn tap vdd vss vdd vss tgate
Xtna2 xn tap vdd vss vdd vss tgate
XMtpdn xp vdd xp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtpdp xp vss xp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCp lp_p xp cap_cmim w=8.2u l=8.2u
XCn lp_n xn cap_cmim w=8.2u l=8.2u
Xpa lp_p lp_n outp outn ib ibl vdd vss preamp
* feedback switches closed (aze high); probes between each switch and its gate (lp_p = inp, lp_n = inn)
Xfp outn drv_p vdd vss vdd vss tgate_fb
Xfn outp drv_n vdd vss vdd vss tgate_fb
Vpr_p lp_p drv_p dc 0 ac 0
Vpr_n lp_n drv_n dc 0 ac 0
Ipr_p 0 lp_p dc 0 ac 0
Ipr_n 0 lp_n dc 0 ac 0
* latch load: StrongARM in precharge (lat low) and its SR latch
Xsa outn outp vss sa_p sa_n vdd vss strongarm
Xsr sa_n sa_p q qb vdd vss srlatch
* estimated wire loads as in the slice (R37)
Cwinp lp_p vss 7.3f
Cwinn lp_n vss 7.3f
Cwop outp vss 19f
Cwon outn vss 19f
Cwxp xp vss 21.4f
Cwxn xn vss 21.4f
.control
set num_threads=1
tran 10p $&tstopb
let tazr = -1
let tazf = -1
meas tran tazr when v(az)=$&vhalf rise=2
meas tran tazf when v(az)=$&vhalf fall=1 from=$&tazr
if tazf le tazr
  echo "az_loop: no az pulse in the bootstrap transient"
  quit 1
end
let tmid = (tazr + tazf)/2
meas tran vg_az find v(vgb) at=$&tmid
print vg_az
alter vg dc = $&vg_az
.endc
.include $ROOT/benches/lib/tian_pm.inc
.end
