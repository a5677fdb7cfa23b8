v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bootstrap: one gate driver for the 15 VIN sampling switches (R1), capped within the kit's ratings (R30).
az low: CB (top/bot) is charged to VDD by MPC and MNB; gate is held at 0 by MNG1-MNG2.
az high: MNXS pulls xg to bot, MPP connects top to gate, MNI lifts bot to vref (VREFN, 0.35 V), so gate =
VREFN + ~0.86 VDD: 1.33 to 1.45 V over the corners, a fixed level, not VIN + VDD. A gate above VIN + VDD
would reach 2.1 V, past a thin-oxide device's 1.6 V gate-to-bulk rating; thick oxide cannot track at
ss_cold (Design failures, item 27). The switch therefore has a PMOS partner for the upper half of the range.
Every node stays below 1.6 V to vss: all devices are thin oxide. CB sets the cap: with k = CB/(CB + C_gate)
near 1 the gate would reach 0.35 + 1.26 = 1.61 V at ff_hot, so CB is ~6 times the gate net, not more.
MPM parks mid at VDD during az so that MNG1 (gate at VDD) sees gate - VDD, not gate.} -700 -520 0 0 0.35 0.35 {}
C {devices/iopin.sym} -900 -250 0 1 {name=p1 lab=vref}
C {devices/ipin.sym} -900 -230 0 0 {name=p2 lab=az}
C {devices/ipin.sym} -900 -210 0 0 {name=p3 lab=az_b}
C {devices/opin.sym} -900 -190 0 0 {name=p4 lab=gate}
C {devices/iopin.sym} -900 -170 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -900 -150 0 1 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -500 0 0 0 {name=CB model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -30 0 1 {name=l7 lab=top}
C {devices/lab_pin.sym} -500 30 0 1 {name=l8 lab=bot}
T {cmim 40x40 um ~2.40 pF: against ~0.4 pF of gate net
(15 switches and dummies, 4u each) leaves ~0.86 VDD} -540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -200 0 0 {name=MPC l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -130 -230 0 1 {name=l9 lab=top}
C {devices/lab_pin.sym} -130 -170 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -170 -200 0 0 {name=l11 lab=gate}
C {devices/lab_pin.sym} -130 -200 0 1 {name=l12 lab=top}
T {16/0.13 ng=4: recharges CB top to VDD in the
half period off; well on top} -190 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPP l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l13 lab=top}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l14 lab=gate}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l15 lab=xg}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 lab=top}
T {20/0.13 ng=5: drives ~150 fF of gate net to VIN+VDD
in < 200 ps (Vgs = -VDD)} 160 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -200 0 0 {name=MPX l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 570 -230 0 1 {name=l17 lab=top}
C {devices/lab_pin.sym} 570 -170 0 1 {name=l18 lab=xg}
C {devices/lab_pin.sym} 530 -200 0 0 {name=l19 lab=gate}
C {devices/lab_pin.sym} 570 -200 0 1 {name=l20 lab=top}
T {1/0.13: parks xg at top when gate is low;
weak, so MNXS wins at turn-on} 510 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 100 0 0 {name=MNB l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -130 70 0 1 {name=l21 lab=bot}
C {devices/lab_pin.sym} -130 130 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -170 100 0 0 {name=l23 lab=az_b}
C {devices/lab_pin.sym} -130 100 0 1 {name=l24 lab=vss}
T {8/0.13 ng=2: grounds CB bottom while az is low} -190 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNI l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 70 0 1 {name=l25 lab=vref}
C {devices/lab_pin.sym} 220 130 0 1 {name=l26 lab=bot}
C {devices/lab_pin.sym} 180 100 0 0 {name=l27 lab=gate}
C {devices/lab_pin.sym} 220 100 0 1 {name=l28 lab=vss}
T {20/0.13 ng=5: lifts bot to VREFN (Vgs ~VDD);
carries CB's share of the gate charge} 160 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=MNX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 570 70 0 1 {name=l29 lab=xg}
C {devices/lab_pin.sym} 570 130 0 1 {name=l30 lab=bot}
C {devices/lab_pin.sym} 530 100 0 0 {name=l31 lab=gate}
C {devices/lab_pin.sym} 570 100 0 1 {name=l32 lab=vss}
T {1/0.13: holds xg at bot (VIN) during az} 510 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNXS l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 70 0 1 {name=l33 lab=xg}
C {devices/lab_pin.sym} 920 130 0 1 {name=l34 lab=bot}
C {devices/lab_pin.sym} 880 100 0 0 {name=l35 lab=az}
C {devices/lab_pin.sym} 920 100 0 1 {name=l36 lab=vss}
T {8/0.13 ng=2: starts the loop: pulls xg to bot (at 0)
when az rises; beats MPX} 860 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 400 0 0 {name=MNG1 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -130 370 0 1 {name=l37 lab=gate}
C {devices/lab_pin.sym} -130 430 0 1 {name=l38 lab=mid}
C {devices/lab_pin.sym} -170 400 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -130 400 0 1 {name=l40 lab=vss}
T {20/0.13 ng=5: cascode: keeps MNG2 at <= VDD;
fall of the gate net in < 100 ps} -190 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNG2 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 370 0 1 {name=l41 lab=mid}
C {devices/lab_pin.sym} 220 430 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l43 lab=az_b}
C {devices/lab_pin.sym} 220 400 0 1 {name=l44 lab=vss}
T {20/0.13 ng=5: pulls the gate net down when az falls} 160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 400 0 0 {name=MPM l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.88p ad=2.88p ps=17.44u pd=17.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 570 370 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 570 430 0 1 {name=l46 lab=mid}
C {devices/lab_pin.sym} 530 400 0 0 {name=l47 lab=az_b}
C {devices/lab_pin.sym} 570 400 0 1 {name=l48 lab=vdd}
T {12/0.13 ng=3: holds mid at VDD during az: MNG1 then
sees gate - VDD = VIN; also pre-lifts gate} 510 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNXP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 370 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 920 430 0 1 {name=l50 lab=xg}
C {devices/lab_pin.sym} 880 400 0 0 {name=l51 lab=az_b}
C {devices/lab_pin.sym} 920 400 0 1 {name=l52 lab=vss}
T {2/0.13: lifts xg toward VDD when az falls:
opens MPP early, less fight with MNG} 860 445 0 0 0.2 0.2 {}
