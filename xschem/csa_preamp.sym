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
L 4 100 -120 100 240 {}
L 4 100 240 -100 240 {}
L 4 -100 240 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 -120 120 -100 120 {}
L 4 -120 160 -100 160 {}
L 4 -120 200 -100 200 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 -40 -140 -40 -120 {}
L 4 -40 240 -40 260 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=in dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=pre dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=pre_hi dir=out}
B 5 -122.5 -42.5 -117.5 -37.5 {name=cf dir=inout}
B 5 -42.5 -142.5 -37.5 -137.5 {name=vdd dir=inout}
B 5 -42.5 257.5 -37.5 262.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=nb dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=nsink dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=pb dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=pbgate dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=ncas dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=pcas dir=in}
T {in} -95 -87 0 0 0.2 0.2 {}
T {cf} -95 -47 0 0 0.2 0.2 {}
T {nb} -95 -7 0 0 0.2 0.2 {}
T {nsink} -95 33 0 0 0.2 0.2 {}
T {pb} -95 73 0 0 0.2 0.2 {}
T {pbgate} -95 113 0 0 0.2 0.2 {}
T {ncas} -95 153 0 0 0.2 0.2 {}
T {pcas} -95 193 0 0 0.2 0.2 {}
T {pre} 95 -87 0 1 0.2 0.2 {}
T {pre_hi} 95 -47 0 1 0.2 0.2 {}
T {vdd} -35 -117 0 0 0.2 0.2 {}
T {vss} -35 220 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} 105 -135 0 0 0.2 0.2 {}
