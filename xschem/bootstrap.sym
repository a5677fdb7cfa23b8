v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -40 -100 -40 {}
T {vref} -96 -47 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {az} -96 -7 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {az_b} -96 33 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
T {gate} 96 -7 0 1 0.15 0.15 {}
L 4 0 -100 0 -80 {}
T {vdd} 3 -77 0 0 0.15 0.15 {}
L 4 0 80 0 100 {}
T {vss} 3 65 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vref dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=az dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=az_b dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=gate dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -90 -10 0 0 0.2 0.2 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
