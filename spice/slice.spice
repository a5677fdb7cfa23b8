* slice: one auto-zeroed comparator of hadal-flash (the block that gets drawn).
* Input offset storage: in az (aze closed) each pair device's drain is tied to its
* own gate, so C+ (to VIN) and C- (to tap k) store VIN - V_az and tap - V_az plus
* the preamp's offset. aze opens first (the sampling instant), then the VIN switch;
* in cmp C+ moves to tap k and v(inp) - v(inn) = alpha (tap_k - VIN_sampled),
* alpha = C / (C + C_par). The StrongARM sees the preamp's outputs crossed so that
* q = 1 when VIN > tap_k (architecture, polarity chain R10).
* Slice k holds ladder segment k, from tap k-1 (tap_lo) to tap k.
* Estimated wire loads are plain capacitors named Cw*, written as estimates until
* the slice is drawn and extracted.
.subckt slice vin vgate tap_lo tap az az_b aze aze_b cmp cmp_b lat ib ibl q vdd vss
* ladder segment k with its tap decoupling
Xseg tap_lo tap vss ladder_seg
* defined start (R18): at t = 0 clk is low, so the slice is in cmp with lat high and
* the SR latch, with no decision yet, has no unique operating point; at ss_cold the
* solver fails on it. It starts resolved to q = 0, with the StrongARM's outputs in the
* state that set it (sa_p low): regenerating at t = 0, the StrongARM left some
* mismatch seeds at ss_cold with no operating point. The first conversion is warm-up.
.ic v(q)=0 v(qb)={vdd} v(sa_p)=0 v(sa_n)={vdd}
* input capacitors: 8.2u x 8.2u cap_cmim ~100 fF each (kT/C 0.2 mV; with the pair's
* Cgs ~25 fF and the switches, alpha ~0.75). Top plate (PLUS) at the preamp gate,
* the bottom plate, with its larger parasitic, on the driven side (bottom-plate sampling).
XCp inp xp cap_cmim w=8.2u l=8.2u
XCn inn xn cap_cmim w=8.2u l=8.2u
* VIN switch: a thin-oxide NMOS with its gate at the bootstrap's fixed 1.33 to 1.45 V
* (VREFN + ~0.86 VDD), beside a thin-oxide PMOS on az_b for the upper half of the
* range: no terminal pair passes 1.6 V (R30), where a gate at VIN + VDD reached 2.1 V.
* 4u/0.13u and 10u/0.13u: 0.34 to 1.0 kOhm at ss_cold over 0.35 to 0.85 V (DC sweep at
* 1.14 V, -40 C; the NMOS alone rises to 3.6 kOhm at 0.7 V), tracking tau <= ~130 ps
* into C+ and its parasitics.
XMs xp vgate vin vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsp xp az_b vin vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* dummies on C-'s bottom plate, gates on vgate and az_b: the switches' gate edges reach
* xn as they reach xp, so the preamp sees them in common mode and does not swing out
* before cmp. The PMOS dummy sets the no-mismatch residual (offset, 0 samples): 10u gave
* -8.2 mV at tt, none +10.3 mV; 5u gives -0.66, -0.06 and +0.02 mV at tt, ss_cold and
* ff_hot. The NMOS dummy matches its switch.
XMsd xn vgate xn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMspd xn az_b xn vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* C+ to tap k in cmp; C- to tap k in az and in cmp through switches driven like C+'s,
* so that tap motion reaches both plates through equal impedances. Each is two tgates
* (8u NMOS, 16u PMOS): at ss_cold and mid-rail (tap 8, 0.6 V of 1.14 V) both halves sit
* near threshold, and with one tgate C+'s plate was still 3 to 10 mV from the tap at
* lat and C-'s 1.4 mV from it at the sampling instant (offset at ss_cold, waveforms);
* two give alpha 0.49 against 0.40 and sigma of the residual 1.43 against 2.23 mV at
* ss_cold (30 seeds).
Xtp xp tap cmp cmp_b vdd vss tgate
Xtp2 xp tap cmp cmp_b vdd vss tgate
Xtna xn tap az az_b vdd vss tgate
Xtna2 xn tap az az_b vdd vss tgate
* dummy of C-'s az switches on C+'s plate, drain and source both on xp: the az edges
* then reach xp as they reach xn. Without it the kick at az's fall differed by 7 mV
* between the plates, and C+'s slow restore at ss_cold carried it to lat. Its size is
* set by the no-mismatch residual (offset, 0 samples) at ss_cold, where the restore is
* slowest: none -7.2 mV, 4u/8u +8.0 mV, 2u/4u -0.19 mV (-0.45 and -0.42 mV at tt and
* ff_hot).
XMtpdn xp az xp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtpdp xp az_b xp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* C-'s cmp switches, as C+'s
Xtnc xn tap cmp cmp_b vdd vss tgate
Xtnc2 xn tap cmp cmp_b vdd vss tgate
* feedback switches: each device's drain to its own gate during aze
Xfp outn inp aze aze_b vdd vss tgate_fb
Xfn outp inn aze aze_b vdd vss tgate_fb
Xpa inp inn outp outn ib ibl vdd vss preamp
* latch inputs crossed: VIN > tap -> inp falls -> outn above outp -> latch outn falls -> q = 1
Xsa outn outp lat sa_p sa_n vdd vss strongarm
Xsr sa_n sa_p q qb vdd vss srlatch
* estimated wire loads (schematic only; removed when the slice is extracted), set to the
* second floorplan's extracted totals (R37: outputs 19 fF, gates 7.1 and 7.3 fF) and, for
* the plates, to the drawing with the tap switches doubled (xp 17.6, xn 21.4 fF), each
* made equal on its pair, the larger of the two, as the mirrored floorplan of the next
* drawing plans them
Cwinp inp vss 7.3f
Cwinn inn vss 7.3f
Cwop outp vss 19f
Cwon outn vss 19f
Cwxp xp vss 21.4f
Cwxn xn vss 21.4f
Cwq q vss 10f
.ends slice
