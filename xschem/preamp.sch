v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {preamp: auto-zeroed preamplifier of one comparator slice.
NMOS pair with rppd loads to VDD; PMOS bleed sources carry 65 of each branch's 80 uA,
so the load drops only 15 uA x 21 k = 0.32 V while the gain gm*(RL||ro) stays (A = gm/ID * ID * RL,
about 9 at tt, >= 7 at 105 C): the az level VDD - I_R*R_L stays >= 0.8 V at ss, 1.14 V, -40 C with tail headroom (R2).
outp rises when inp rises (M1 on inp drains into outn). In az the slice closes outn->inp and outp->inn.
Tail 160 uA mirrored 16:1 from ib (10 uA from the bias tree); bleeds mirrored 13:1 from ibl (5 uA).} -400 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input pair 12u/0.3u (3.6 um2): pair offset sigma ~3 mV (budget 6);\nL = 0.3u raises ro (gain at 105 C) at the cost of Cgs ~25 fF (alpha ~0.75)} 90 -30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {matches M1} 590 -30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M3 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 220 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 lab=g3}
C {devices/lab_pin.sym} 20 280 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l12 lab=vss}
T {tail 160 uA = 16 x M4; W/L 32 keeps Vdsat ~0.12 V\nfor the >= 50 mV margin at ss_cold (R2, R12)} 90 220 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} -200 400 0 0 {name=R3 w=0.5u l=36u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 370 0 1 {name=l41 lab=ib}
C {devices/lab_pin.sym} -200 430 0 1 {name=l42 lab=g3}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C1 w=8.2u l=8.2u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 1 {name=l43 lab=g3}
C {devices/lab_pin.sym} 200 430 0 1 {name=l44 lab=tail}
T {common-mode feedback for auto-zero: the tail follows the input common mode, and C1
couples its steps onto M3's gate, so a common-mode error changes the tail current and
settles in about 0.3 ns instead of RL x C ~ 2 ns (after a full-scale cycle the saturated
outputs sit ~0.1 V low in common mode). R3 (106 k x ~170 fF = 18 ns) passes the bias and
holds no signal; C1 100 fF against M3's ~70 fF gate gives ~0.6 of the tail's motion.
Top plate on g3, bottom plate on the low-impedance tail.} 290 370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 250 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -380 220 0 1 {name=l13 lab=ib}
C {devices/lab_pin.sym} -420 250 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} -380 280 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -380 250 0 1 {name=l16 lab=vss}
T {diode for the 10 uA from the bias tree;\nsame L and finger width as M3} -310 220 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l18 lab=outn}
T {load 21 kOhm: gain ~9 at tt, ~7 at ss and ff at 105 C;\n0.5 um wide to keep its capacitance ~6 fF} 90 -330 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=R2 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l20 lab=outp}
T {matches R1} 590 -330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l22 lab=ibl}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l23 lab=ibl}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l24 lab=vdd}
T {diode for the 5 uA bleed reference; one bleed finger} -310 -330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M6 l=0.5u w=13u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.62p ad=2.62p ps=19.32u pd=19.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l26 lab=ibl}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l27 lab=outn}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l28 lab=vdd}
T {bleed 65 uA = 13 fingers of M5. 1u/0.5u fingers, not 2u/1u:\nits drain and overlap were ~21 of ~55 fF on the output\n(tau 437 to 355 ps at ff_hot, gain 7.32 to 7.09, AC of the preamp)} 1090 -330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M7 l=0.5u w=13u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.62p ad=2.62p ps=19.32u pd=19.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l30 lab=ibl}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l31 lab=outp}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l32 lab=vdd}
T {matches M6} 1590 -330 0 0 0.18 0.18 {}
C {devices/ipin.sym} -700 -300 0 0 {name=p33 lab=inp}
C {devices/ipin.sym} -700 -280 0 0 {name=p34 lab=inn}
C {devices/opin.sym} -700 -260 0 1 {name=p35 lab=outp}
C {devices/opin.sym} -700 -240 0 1 {name=p36 lab=outn}
C {devices/iopin.sym} -700 -220 0 1 {name=p37 lab=ib}
C {devices/iopin.sym} -700 -200 0 1 {name=p38 lab=ibl}
C {devices/iopin.sym} -700 -180 0 1 {name=p39 lab=vdd}
C {devices/iopin.sym} -700 -160 0 1 {name=p40 lab=vss}
