v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -80 120 -80 {}
L 4 -120 80 -100 80 {}
L 4 100 -40 120 -40 {}
L 4 -40 -140 -40 -120 {}
L 4 -40 160 -40 180 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=in dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=pre_hi dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=vref_pre dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=ik dir=inout}
B 5 -122.5 117.5 -117.5 122.5 {name=clamp dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=lp dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=lpg dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=pz dir=out}
B 5 -42.5 -142.5 -37.5 -137.5 {name=vdd dir=inout}
B 5 -42.5 177.5 -37.5 182.5 {name=vss dir=inout}
T {in} -95 -87 0 0 0.2 0.2 {}
T {pre_hi} -95 -47 0 0 0.2 0.2 {}
T {vref_pre} -95 -7 0 0 0.2 0.2 {}
T {ik} -95 33 0 0 0.2 0.2 {}
T {clamp} -95 113 0 0 0.2 0.2 {}
T {lp} 95 -87 0 1 0.2 0.2 {}
T {lpg} -95 73 0 0 0.2 0.2 {}
T {pz} 95 -47 0 1 0.2 0.2 {}
T {vdd} -35 -117 0 0 0.2 0.2 {}
T {vss} -35 140 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} 105 -135 0 0 0.2 0.2 {}
