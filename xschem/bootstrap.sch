v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bootstrap: one gate driver for the 15 VIN sampling switches (R1), within the kit's ratings (R30).
az low: CB (top/bot) is charged to VDD by MPC and MNB; gate is held at 0 by MNG1-MNG2; MPX parks xg at top.
az high: MNXS pulls xg to bot (still at 0), MPP connects top to gate, MNI lifts bot to VIN and MPI joins
~0.2 ns later (once the loop has started) for the upper half, so gate = VIN + ~0.9 VDD; MNX holds xg at bot.
gate reaches 2.1 V at 1.26 V: every device with a terminal on gate or xg that can see more than 1.6 V across
a pair is thick oxide (sg13_hv, rated 3.0 V by the kit's check); the thin-oxide devices see <= ~VDD.
The thick-oxide n+ junctions on gate and xg reach 2.1 V to the substrate: the kit's card flags Vdb above 1.6 V,
the process specification rates the junction to 12 V, and the soa row applies 3.0 V there.} -700 -560 0 0 0.35 0.35 {}
C {devices/iopin.sym} -900 -250 0 1 {name=p1 lab=vin}
C {devices/ipin.sym} -900 -230 0 0 {name=p2 lab=az}
C {devices/ipin.sym} -900 -210 0 0 {name=p3 lab=az_b}
C {devices/opin.sym} -900 -190 0 0 {name=p4 lab=gate}
C {devices/iopin.sym} -900 -170 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -900 -150 0 1 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -500 0 0 0 {name=CB model=cap_cmim w=90u l=90u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -30 0 1 {name=l7 lab=top}
C {devices/lab_pin.sym} -500 30 0 1 {name=l8 lab=bot}
T {cmim 90x90 um ~12 pF: charge sharing with
~1.2 pF of gate net leaves ~0.9 VDD} -540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 -200 0 0 {name=Rd w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1250 -230 0 1 {name=l9 lab=az}
C {devices/lab_pin.sym} 1250 -170 0 1 {name=l10 lab=azr}
T {rppd 0.5/8 um ~4.3 kOhm into MNDa/MPDa's
gates: ~0.15 ns before MPI may turn on} 1210 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -200 0 0 {name=MPC l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -130 -230 0 1 {name=l100 lab=top}
C {devices/lab_pin.sym} -130 -170 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} -170 -200 0 0 {name=l102 lab=gate}
C {devices/lab_pin.sym} -130 -200 0 1 {name=l103 lab=top}
T {16/0.13 ng=4: recharges CB top to VDD in the
half period off; well on top; pairs <= VDD} -190 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPP l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l104 lab=top}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l105 lab=gate}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l106 lab=xg}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l107 lab=top}
T {20/0.13 ng=5: gate to top (Vgs = -0.9 VDD,
xg at bot); ~1.2 pF in < 250 ps} 160 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -200 0 0 {name=MPX l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 570 -230 0 1 {name=l108 lab=top}
C {devices/lab_pin.sym} 570 -170 0 1 {name=l109 lab=xg}
C {devices/lab_pin.sym} 530 -200 0 0 {name=l110 lab=gate}
C {devices/lab_pin.sym} 570 -200 0 1 {name=l111 lab=top}
T {1/1: weak keeper of xg at top while gate
is low; MNXS overrides it} 510 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 100 0 0 {name=MNB l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -130 70 0 1 {name=l112 lab=bot}
C {devices/lab_pin.sym} -130 130 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} -170 100 0 0 {name=l114 lab=az_b}
C {devices/lab_pin.sym} -130 100 0 1 {name=l115 lab=vss}
T {8/0.13 ng=2: grounds CB bottom while az is low} -190 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MNI l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X
as=17.1p ad=15.2p ps=101.24u pd=86.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 70 0 1 {name=l116 lab=vin}
C {devices/lab_pin.sym} 220 130 0 1 {name=l117 lab=bot}
C {devices/lab_pin.sym} 180 100 0 0 {name=l118 lab=gate}
C {devices/lab_pin.sym} 220 100 0 1 {name=l119 lab=vss}
T {thick 80/0.45 ng=16: lifts bot to VIN in the
lower half (Vgs ~0.9 VDD; body effect at the top)} 160 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 100 0 0 {name=MNX l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 570 70 0 1 {name=l120 lab=xg}
C {devices/lab_pin.sym} 570 130 0 1 {name=l121 lab=bot}
C {devices/lab_pin.sym} 530 100 0 0 {name=l122 lab=gate}
C {devices/lab_pin.sym} 570 100 0 1 {name=l123 lab=vss}
T {thick 4/0.45: holds xg at bot during az} 510 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MNXS l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
as=7.74p ad=4.56p ps=39.68u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 70 0 1 {name=l124 lab=xg}
C {devices/lab_pin.sym} 920 130 0 1 {name=l125 lab=bot}
C {devices/lab_pin.sym} 880 100 0 0 {name=l126 lab=az}
C {devices/lab_pin.sym} 920 100 0 1 {name=l127 lab=vss}
T {thick 24/0.45 ng=4: starts the loop, xg to bot
(at 0) when az rises; xg reaches 2.1 V as az falls} 860 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 100 0 0 {name=MPI l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
as=8.8p ad=7.6p ps=52.4u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1270 70 0 1 {name=l128 lab=bot}
C {devices/lab_pin.sym} 1270 130 0 1 {name=l129 lab=vin}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l130 lab=mpig}
C {devices/lab_pin.sym} 1270 100 0 1 {name=l131 lab=vin}
T {40/0.13 ng=10: bot to VIN in the upper half,
where MNI has least overdrive; well on VIN, since
bot dips ~0.35 V below 0 as the gate net charges} 1210 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 400 0 0 {name=MNG1 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -130 370 0 1 {name=l132 lab=gate}
C {devices/lab_pin.sym} -130 430 0 1 {name=l133 lab=mid}
C {devices/lab_pin.sym} -170 400 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} -130 400 0 1 {name=l135 lab=vss}
T {thick 40/0.45 ng=8: cascode, keeps MNG2 at <= VDD;
drain on gate (2.1 V)} -190 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNG2 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.4p ad=4.4p ps=26.2u pd=26.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 370 0 1 {name=l136 lab=mid}
C {devices/lab_pin.sym} 220 430 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l138 lab=az_b}
C {devices/lab_pin.sym} 220 400 0 1 {name=l139 lab=vss}
T {20/0.13 ng=5: pulls the gate net down when az falls} 160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 400 0 0 {name=MPM l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.88p ad=2.88p ps=17.44u pd=17.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 570 370 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 570 430 0 1 {name=l141 lab=mid}
C {devices/lab_pin.sym} 530 400 0 0 {name=l142 lab=az_b}
C {devices/lab_pin.sym} 570 400 0 1 {name=l143 lab=vdd}
T {12/0.13 ng=3: holds mid at VDD during az:
MNG1 then sees gate - VDD = VIN} 510 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MNXP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 370 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 920 430 0 1 {name=l145 lab=xg}
C {devices/lab_pin.sym} 880 400 0 0 {name=l146 lab=az_b}
C {devices/lab_pin.sym} 920 400 0 1 {name=l147 lab=vss}
T {thick 4/0.45: lifts xg toward VDD when az falls,
opens MPP early; xg reaches 2.1 V} 860 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 700 0 0 {name=MNDa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -130 670 0 1 {name=l148 lab=azd_b}
C {devices/lab_pin.sym} -130 730 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} -170 700 0 0 {name=l150 lab=azr}
C {devices/lab_pin.sym} -130 700 0 1 {name=l151 lab=vss}
T {0.5/0.13: az delay, first inverter} -190 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MPDa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 670 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 220 730 0 1 {name=l153 lab=azd_b}
C {devices/lab_pin.sym} 180 700 0 0 {name=l154 lab=azr}
C {devices/lab_pin.sym} 220 700 0 1 {name=l155 lab=vdd}
T {1/0.13} 160 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 700 0 0 {name=MNDb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 570 670 0 1 {name=l156 lab=azd}
C {devices/lab_pin.sym} 570 730 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 530 700 0 0 {name=l158 lab=azd_b}
C {devices/lab_pin.sym} 570 700 0 1 {name=l159 lab=vss}
T {1/0.13: second inverter} 510 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MPDb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 670 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 920 730 0 1 {name=l161 lab=azd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l162 lab=azd_b}
C {devices/lab_pin.sym} 920 700 0 1 {name=l163 lab=vdd}
T {2/0.13} 860 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 1000 0 0 {name=MNNa l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -130 970 0 1 {name=l164 lab=mpig}
C {devices/lab_pin.sym} -130 1030 0 1 {name=l165 lab=nn}
C {devices/lab_pin.sym} -170 1000 0 0 {name=l166 lab=az}
C {devices/lab_pin.sym} -130 1000 0 1 {name=l167 lab=vss}
T {4/0.13: NAND(az, azd) drives MPI's
~0.1 pF gate} -190 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNNb l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 970 0 1 {name=l168 lab=nn}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l170 lab=azd}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l171 lab=vss}
T {4/0.13} 160 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1000 0 0 {name=MPNa l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 570 970 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 570 1030 0 1 {name=l173 lab=mpig}
C {devices/lab_pin.sym} 530 1000 0 0 {name=l174 lab=az}
C {devices/lab_pin.sym} 570 1000 0 1 {name=l175 lab=vdd}
T {4/0.13: turns MPI off as az falls,
before MNB grounds bot} 510 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPNb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 970 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l177 lab=mpig}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l178 lab=azd}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l179 lab=vdd}
T {4/0.13} 860 1045 0 0 0.2 0.2 {}
