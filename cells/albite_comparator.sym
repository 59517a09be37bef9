v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 0 140 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=clk dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=enable dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=q dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {inp} -115 -66 0 0 0.2 0.2 {}
T {inn} -115 -26 0 0 0.2 0.2 {}
T {clk} -115 14 0 0 0.2 0.2 {}
T {enable} -115 54 0 0 0.2 0.2 {}
T {q} 105 -6 0 1 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {@symname} -60 -140 0 0 0.25 0.25 {}
T {@name} 130 -120 0 0 0.2 0.2 {}
