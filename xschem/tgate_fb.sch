v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tgate_fb: feedback switch of the preamplifier (outn to inp, outp to inn) during aze.
A PMOS alone: at the az level, 0.8 to 0.9 V, an NMOS has under 0.4 V of Vgs and never conducts.
The dummy on the gate side (b) turns on as the switch turns off and takes back the
half of the switch's channel charge, and its overlap charge, that would land on the
floating preamp gate. Ron sets the non-dominant pole Ron*(C + Cgs) of the auto-zero loop (R8).} -400 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=a}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
T {2u/0.13u: Ron ~2.4 kOhm at 0.85 V, tt; a quarter of the\n8u switch's charge, az loop margin still 84 deg at ss_cold} 90 -230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1u/0.13u dummy, drain and source on b: half of M2,\nwhose channel charge splits about evenly between a and b} 90 -30 0 0 0.18 0.18 {}
C {devices/iopin.sym} -700 -300 0 1 {name=p9 lab=a}
C {devices/iopin.sym} -700 -280 0 1 {name=p10 lab=b}
C {devices/ipin.sym} -700 -260 0 0 {name=p11 lab=en}
C {devices/ipin.sym} -700 -240 0 0 {name=p12 lab=enb}
C {devices/iopin.sym} -700 -220 0 1 {name=p13 lab=vdd}
C {devices/iopin.sym} -700 -200 0 1 {name=p14 lab=vss}
