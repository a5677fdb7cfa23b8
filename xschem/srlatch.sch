v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {srlatch: NAND SR latch, q = not(s_n and qb), qb = not(r_n and q). s_n low sets q = 1, r_n low resets q = 0,
both high (StrongARM precharge) hold. s_n = strongarm outn, r_n = strongarm outp, so q = 1 when inp > inn.
The inputs drive the bottom NMOS of each stack (source at vss, drain node at 0 V in either state) so the load on
the two StrongARM outputs does not depend on the stored state: with the inputs on the top devices the
state-dependent gate capacitance gave a 7.8 mV memory offset at the StrongARM input.} -420 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p2 lab=s_n}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p3 lab=q}
C {devices/lab_pin.sym} 20 -200 0 1 {name=p4 lab=vdd}
T {1.5u/0.13u: pulls q (~15 fF) to 90 % in ~190 ps after s_n falls at ss_cold,
before lat falls; 0.5u took ~350 ps, past lat (offset sample at ss_cold);
each StrongARM output sees ~4 fF} 60 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPA2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -230 0 1 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=p6 lab=qb}
C {devices/lab_pin.sym} 220 -170 0 1 {name=p7 lab=q}
C {devices/lab_pin.sym} 220 -200 0 1 {name=p8 lab=vdd}
T {1.5u/0.13u feedback, one PMOS row} 260 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p9 lab=q}
C {devices/lab_pin.sym} -20 0 0 0 {name=p10 lab=qb}
C {devices/lab_pin.sym} 20 30 0 1 {name=p11 lab=na}
C {devices/lab_pin.sym} 20 0 0 1 {name=p12 lab=vss}
T {1u/0.13u, stack top (qb)} 60 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 170 0 1 {name=p13 lab=na}
C {devices/lab_pin.sym} -20 200 0 0 {name=p14 lab=s_n}
C {devices/lab_pin.sym} 20 230 0 1 {name=p15 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=p16 lab=vss}
T {1u/0.13u, stack bottom (s_n):
source at vss, state-independent load} 60 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -230 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=p18 lab=r_n}
C {devices/lab_pin.sym} 620 -170 0 1 {name=p19 lab=qb}
C {devices/lab_pin.sym} 620 -200 0 1 {name=p20 lab=vdd}
T {as MPA1 (r_n side, equal load)} 660 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -230 0 1 {name=p21 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=p22 lab=q}
C {devices/lab_pin.sym} 820 -170 0 1 {name=p23 lab=qb}
C {devices/lab_pin.sym} 820 -200 0 1 {name=p24 lab=vdd}
T {as MPA2} 860 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p25 lab=qb}
C {devices/lab_pin.sym} 580 0 0 0 {name=p26 lab=q}
C {devices/lab_pin.sym} 620 30 0 1 {name=p27 lab=nb}
C {devices/lab_pin.sym} 620 0 0 1 {name=p28 lab=vss}
T {as MNA1 (q)} 660 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 170 0 1 {name=p29 lab=nb}
C {devices/lab_pin.sym} 580 200 0 0 {name=p30 lab=r_n}
C {devices/lab_pin.sym} 620 230 0 1 {name=p31 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=p32 lab=vss}
T {as MNA2 (r_n)} 660 175 0 0 0.2 0.2 {}
C {devices/ipin.sym} -380 -300 0 0 {name=p33 lab=s_n}
C {devices/ipin.sym} -380 -280 0 0 {name=p34 lab=r_n}
C {devices/opin.sym} -380 -260 0 1 {name=p35 lab=q}
C {devices/opin.sym} -380 -240 0 1 {name=p36 lab=qb}
C {devices/iopin.sym} -380 -220 0 1 {name=p37 lab=vdd}
C {devices/iopin.sym} -380 -200 0 1 {name=p38 lab=vss}
