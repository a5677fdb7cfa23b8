v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ladder_seg: one of the 16 segments of the reference ladder (tap k-1 = lo to tap k = hi)
and the decoupling of tap k. 16 x 25 ohm between VREFP 0.85 V and VREFN 0.35 V draws
about 1.25 mA (0.62 mW from the references), so the references need a source of 1 ohm
or less to keep the end taps within about 1 mV.} -420 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=5.9u l=2u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=p10 lab=hi}
C {devices/lab_pin.sym} 0 30 0 1 {name=p11 lab=lo}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R2 w=5.9u l=2u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=p12 lab=hi}
C {devices/lab_pin.sym} 120 30 0 1 {name=p13 lab=lo}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R3 w=5.9u l=2u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 1 {name=p14 lab=hi}
C {devices/lab_pin.sym} 240 30 0 1 {name=p15 lab=lo}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R4 w=5.9u l=2u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=p16 lab=hi}
C {devices/lab_pin.sym} 360 30 0 1 {name=p17 lab=lo}
T {four rppd 5.9u x 2u bars in parallel, b=0: 100 ohm each (typ), 25 ohm the segment.
Every conversion the input capacitors' bottom plates move between VIN and the taps and
push charge into the ladder; the ladder's slowest mode, R C N^2 / pi^2 = 0.3 ns with the
0.5 pF decoupling, brings tap 8 back within 2 mV of its DC value by the next sampling
instant after a full-scale conversion. Four bars also halve the segment mismatch.
Bars, not m=4, so that each draws its own mismatch. Body on vss.} 40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C1 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 1 {name=p3 lab=hi}
C {devices/lab_pin.sym} 0 190 0 1 {name=p4 lab=vss}
T {cap_cmim 18.2u x 18.2u = 0.50 pF (1.5 fF/um2): a 100 fF input capacitor
switched between VIN and the tap moves the tap by < 1/6 of the difference} 40 135 0 0 0.2 0.2 {}
C {devices/iopin.sym} -380 -100 0 1 {name=p5 lab=lo}
C {devices/iopin.sym} -380 -80 0 1 {name=p6 lab=hi}
C {devices/iopin.sym} -380 -60 0 1 {name=p7 lab=vss}
