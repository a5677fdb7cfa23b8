* slice_load: what one slice hangs on the shared lines (phases, vgate, VIN, bias), as
* real devices, for the slice benches that hold one full slice at tap 8 and must load
* clkgen, bootstrap and biastree as the converter does (R7). Same devices and sizes as
* slice.spice; the preamp and the latch's signal path are left out, the StrongARM is
* kept whole (its clock load) with its inputs apart so that it decides at once; they sit
* on the supply and the replica level, never on the tap, which in flash4 sees only
* C- and C+ (R22).
.subckt slice_load vin vgate tap az az_b aze aze_b cmp cmp_b lat ib ibl vdd vss
* defined start (R18): the top plates, which float at t = 0, at the auto-zero level,
* and the SR latch resolved as its inputs decide
.ic v(tp)=0.85 v(tn)=0.85 v(q)={vdd} v(qb)=0
XMs xp vgate vin vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dummy on C-'s bottom plate as in slice
XMsd xn vgate xn vss sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XCp tp xp cap_cmim w=8.2u l=8.2u
XCn tn xn cap_cmim w=8.2u l=8.2u
Xtp xp tap cmp cmp_b vdd vss tgate
Xtna xn tap az az_b vdd vss tgate
Xtnc xn tap cmp cmp_b vdd vss tgate
* feedback switches close the top plates onto a diode-connected replica level
Xfp fb tp aze aze_b vdd vss tgate_fb
Xfn fb tn aze aze_b vdd vss tgate_fb
XMd fb fb vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRfb vdd fb vss rppd w=0.5u l=40u m=1 b=0
Xsa vdd fb lat sa_p sa_n vdd vss strongarm
Xsr sa_n sa_p q qb vdd vss srlatch
* the preamp's bias diodes: the bias tree's branch loads
XMib ib ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMibl ibl ibl vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwq q vss 10f
.ends slice_load
