v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -240 100 -240 {}
L 4 100 -240 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -240 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 100 -200 120 -200 {}
L 4 100 -160 120 -160 {}
L 4 100 -120 120 -120 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 100 80 120 80 {}
L 4 100 120 120 120 {}
L 4 100 160 120 160 {}
L 4 0 -260 0 -240 {}
L 4 0 200 0 220 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ibias dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
B 5 117.5 -202.5 122.5 -197.5 {name=nb dir=out}
B 5 117.5 -162.5 122.5 -157.5 {name=nsink dir=out}
B 5 117.5 -122.5 122.5 -117.5 {name=pb dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=pbgate dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=ncas dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=pcas dir=out}
B 5 117.5 37.5 122.5 42.5 {name=vref_pre dir=out}
B 5 117.5 77.5 122.5 82.5 {name=vref_sh dir=out}
B 5 117.5 117.5 122.5 122.5 {name=ik dir=out}
B 5 117.5 157.5 122.5 162.5 {name=clamp dir=out}
B 5 -2.5 -262.5 2.5 -257.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
T {ibias} -95 -47 0 0 0.2 0.2 {}
T {en} -95 -7 0 0 0.2 0.2 {}
T {nb} 95 -207 0 1 0.2 0.2 {}
T {nsink} 95 -167 0 1 0.2 0.2 {}
T {pb} 95 -127 0 1 0.2 0.2 {}
T {pbgate} 95 -87 0 1 0.2 0.2 {}
T {ncas} 95 -47 0 1 0.2 0.2 {}
T {pcas} 95 -7 0 1 0.2 0.2 {}
T {vref_pre} 95 33 0 1 0.2 0.2 {}
T {vref_sh} 95 73 0 1 0.2 0.2 {}
T {ik} 95 113 0 1 0.2 0.2 {}
T {clamp} 95 153 0 1 0.2 0.2 {}
T {vdd} 5 -237 0 0 0.2 0.2 {}
T {vss} 5 180 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} 105 -255 0 0 0.2 0.2 {}
